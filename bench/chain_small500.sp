Khurail slice, PRBS7 at 10 uA pp and 500 Mb/s, DAC code 2
.include $ROOT/netlist/khurail.sp

* SUPPLY
vdd vdd 0 {vdd}

* PHOTODIODE
.include $ROOT/bench/prbs7_10ua_500.inc
cpd pd_in 0 200f

* CLOCK
* Full rate, 50% duty. The rising edge sits at the centre of the eye at tia_out, 0.4 ns after the bit centre.
vclk clk_source 0 pulse(0 {vdd} 1.35n 100p 100p 0.9n 2n)
rclk clk_source clk 200

* REFERENCE CURRENT
iref vdd iref 10u

* SLICE AT CODE 2
x1 pd_in clk iref 0 0 vdd 0 vdd data data_n vdd 0 khurail
cdata data 0 10f
cdata_n data_n 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(data) v(x1.tia_out) v(x1.ref_out) v(x1.xfront.lim_p) v(x1.xfront.lim_n) i(vdd)
tran 10p 542n 0 25p
let diff = v(x1.tia_out) - v(x1.ref_out)
let lim = v(x1.xfront.lim_p) - v(x1.xfront.lim_n)
let supply = -i(vdd)
wrdata chain.txt v(clk) v(data) diff lim supply
.endc
.end
