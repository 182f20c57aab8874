Khurail slice, PRBS7 at 50 uA pp and 250 Mb/s, DAC code 10
.include $ROOT/netlist/khurail.sp

* SUPPLY
vdd vdd 0 {vdd}

* PHOTODIODE
.include $ROOT/bench/prbs7_50ua.inc
cpd pd_in 0 200f

* CLOCK
* The rising edge sits at the centre of the eye at tia_out, 0.3 ns after the bit centre.
vclk clk_source 0 pulse(0 {vdd} 2.25n 100p 100p 1.9n 4n)
rclk clk_source clk 200

* REFERENCE CURRENT
iref vdd iref 10u

* SLICE AT CODE 10
x1 pd_in clk iref vdd 0 vdd 0 vdd data data_n vdd 0 khurail
cdata data 0 10f
cdata_n data_n 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(data) v(x1.tia_out) v(x1.ref_out) v(x1.xfront.lim_p) v(x1.xfront.lim_n) i(vdd)
tran 20p 1084n 0 50p
let diff = v(x1.tia_out) - v(x1.ref_out)
let lim = v(x1.xfront.lim_p) - v(x1.xfront.lim_n)
let supply = -i(vdd)
wrdata chain.txt v(clk) v(data) diff lim supply
.endc
.end
