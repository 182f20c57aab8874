Khurail limiting post-amplifier on the slice's own TIAs: response and input noise at 25 uA, code 10

.include $ROOT/netlist/khurail.sp

* SUPPLY
vdd vdd 0 {vdd}

* FRONT END AT CODE 10
vclk10 clk_source10 0 {vdd}
rclk10 clk_source10 clk10 200
ipd10 in10 0 dc 25u ac 1
cpd10 in10 0 200f
iref10 vdd iref10 10u
x10 in10 in10 out10 ref_in10 ref_in10 ref10 clk10 iref10 vdd 0 vdd 0 vdd data10 data_n10 vdd vdd 0 front
cdata10 data10 0 10f
cdata_n10 data_n10 0 10f

* QUIET INPUTS AT CODE 10
* The same front end, with each TIA output tied for AC through 1 F to a source of zero volts DC, so
* that the operating point stays the TIAs' while their noise is shorted out. The noise at lim is then
* the post-amplifier's own, and vquiet refers it to the input as the main TIA's output would.
vclkq clk_sourceq 0 {vdd}
rclkq clk_sourceq clkq 200
ipdq inq 0 dc 25u ac 0
cpdq inq 0 200f
irefq vdd irefq 10u
xq inq inq outq ref_inq ref_inq refq clkq irefq vdd 0 vdd 0 vdd dataq data_nq vdd vdd 0 front
cdataq dataq 0 10f
cdata_nq data_nq 0 10f
cquiet_main outq quiet_main 1
cquiet_dummy refq 0 1
vquiet quiet_main 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* RESPONSE AT 25 UA
ac dec 40 1meg 20g
let ratio = (v(x10.lim_p) - v(x10.lim_n)) / (v(out10) - v(ref10))
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata model_limamp_ac.txt ratio_re ratio_im

* INPUT NOISE AT 25 UA
noise v(xq.lim_p, xq.lim_n) vquiet dec 20 1k 20g
setplot previous
wrdata model_limamp_noise.txt inoise_spectrum
.endc
.end
