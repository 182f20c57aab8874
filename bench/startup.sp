Khurail slice starting from a supply ramp of 0 to vdd in 100 ns

* Every node starts at 0 V. The light is PRBS7 from 0, and bits count from the end of the ramp.
.include $ROOT/netlist/khurail.sp

* SUPPLY
vdd vdd 0 pwl(0 0 100n {vdd})

* PHOTODIODE
.include $ROOT/bench/prbs7_50ua.inc
cpd pd_in 0 200f

* OFFSET STAND-IN
* 2.5 uA drawn from pd_in, as in bench/wake.sp, scaled with the supply during the ramp.
boffset pd_in 0 i = 2.5u * v(vdd) / {vdd}

* CLOCK
* The clock follows the supply, as a clock source on the same supply would; pdn is tied to it.
vclku clk_unit 0 pulse(0 1 2.25n 100p 100p 1.9n 4n)
bclk clk_source 0 v = v(vdd) * v(clk_unit)
rclk clk_source clk 200

* REFERENCE CURRENT
* Through a resistor to vdd, 10 uA at tt, as in bench/wake.sp: an ideal source would drive the unbiased
* mirror to tens of volts during the ramp.
rref vdd iref 100k

* SLICE AT CODE 10
x1 pd_in clk iref vdd 0 vdd 0 vdd data data_n vdd 0 khurail
cdata data 0 10f
cdata_n data_n 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(data) v(vdd) v(x1.xfront.nbias) v(x1.xfront.ncas) v(x1.tia_out) v(x1.ref_out)
tran 20p 420n 0 50p
let diff = v(x1.tia_out) - v(x1.ref_out)
wrdata startup.txt v(clk) v(data) v(vdd) v(x1.xfront.nbias) v(x1.xfront.ncas) diff
.endc
.end
