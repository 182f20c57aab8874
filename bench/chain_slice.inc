* Body of the chain benches. The deck that includes it gives the photocurrent, the clock source
* clk_source, the slice x1 with its DAC code, and the transient's step, stop and largest step.

* SUPPLY
vdd vdd 0 {vdd}

* PHOTODIODE AND CLOCK
cpd pd_in 0 200f
rclk clk_source clk 200

* REFERENCE CURRENT
iref vdd iref 10u

* OUTPUT LOAD
cdata data 0 10f
cdata_n data_n 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(data) v(x1.tia_out) v(x1.ref_out) v(x1.xfront.lim_p) v(x1.xfront.lim_n) i(vdd)
tran $&step $&stop 0 $&largest
let diff = v(x1.tia_out) - v(x1.ref_out)
let lim = v(x1.xfront.lim_p) - v(x1.xfront.lim_n)
let supply = -i(vdd)
wrdata chain.txt v(clk) v(data) diff lim supply
.endc
