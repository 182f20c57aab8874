Khurail comparator clock-to-output delay against overdrive at 500 MHz, common mode vdd/2, around the run's own offset

.include $ROOT/netlist/sr_latch.sp

* CLOCK
* 1.0 ns from the rising to the falling edge at vdd/2
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 0.9n 2n)
.csparam stop=3.95n

.include $ROOT/bench/overdrive_body.inc
.end
