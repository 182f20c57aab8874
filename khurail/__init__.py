"""Khurail receiver slice: stimulus and measurements for the ngspice benches."""
