Khurail comparator clock-to-output delay against overdrive at common mode vdd/2, around the run's own offset

.include $ROOT/netlist/sr_latch.sp

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
.csparam stop=5.95n

.include $ROOT/bench/overdrive_body.inc
.end
