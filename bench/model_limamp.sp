Khurail limiting post-amplifier on the slice's own TIAs: DC transfer at codes 10 and 2, response and input noise at 25 uA

.include $ROOT/netlist/khurail.sp

* SUPPLY
vdd vdd 0 {vdd}

* FRONT END AT CODE 10
* The main TIA's photocurrent is swept from dark to 50 uA, so that the post-amplifier sees the
* common mode and the differences that the TIAs give it in the chain.
vclk10 clk_source10 0 {vdd}
rclk10 clk_source10 clk10 200
ipd10 in10 0 dc 25u ac 1
cpd10 in10 0 200f
iref10 vdd iref10 10u
x10 in10 in10 out10 ref_in10 ref_in10 ref10 clk10 iref10 vdd 0 vdd 0 data10 data_n10 vdd vdd 0 front
cdata10 data10 0 10f
cdata_n10 data_n10 0 10f

* FRONT END AT CODE 2
vclk2 clk_source2 0 {vdd}
rclk2 clk_source2 clk2 200
ipd2 in2 0 dc 5u ac 0
cpd2 in2 0 200f
iref2 vdd iref2 10u
x2 in2 in2 out2 ref_in2 ref_in2 ref2 clk2 iref2 0 0 vdd 0 data2 data_n2 vdd vdd 0 front
cdata2 data2 0 10f
cdata_n2 data_n2 0 10f

* QUIET INPUTS AT CODE 10
* The same front end, with each TIA output tied for AC through 1 F to a source of zero volts DC, so
* that the operating point stays the TIAs' while their noise is shorted out. The noise at lim is then
* the post-amplifier's own, and vquiet refers it to the input as the main TIA's output would.
vclkq clk_sourceq 0 {vdd}
rclkq clk_sourceq clkq 200
ipdq inq 0 dc 25u ac 0
cpdq inq 0 200f
irefq vdd irefq 10u
xq inq inq outq ref_inq ref_inq refq clkq irefq vdd 0 vdd 0 dataq data_nq vdd vdd 0 front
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

* DC TRANSFER, CODE 10
dc ipd10 0 50u 0.5u
let tia = v(out10) - v(ref10)
let lim = v(x10.lim_p) - v(x10.lim_n)
wrdata model_limamp_dc10.txt tia lim

* DC TRANSFER, CODE 2
dc ipd2 0 10u 0.1u
let tia = v(out2) - v(ref2)
let lim = v(x2.lim_p) - v(x2.lim_n)
wrdata model_limamp_dc2.txt tia lim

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
