Khurail limiting post-amplifier on the slice's own TIAs: DC transfer at codes 10 and 2

.include $ROOT/netlist/khurail.sp

* SUPPLY
vdd vdd 0 {vdd}

* FRONT END
* The main TIA's photocurrent is swept from dark to the lit level, so that the post-amplifier sees the
* common mode and the differences that the TIAs give it in the chain. vd3 sets the code: 10 (1010)
* for 50 uA pp, then 2 (0010) for 10 uA pp. One front end a deck, since each point of a sweep
* solves the whole circuit.
vclk clk_source 0 {vdd}
rclk clk_source clk 200
ipd in 0 dc 25u
cpd in 0 200f
iref vdd iref 10u
vd3 d3 0 {vdd}
x1 in in out ref_in ref_in ref clk iref d3 0 vdd 0 vdd data data_n vdd vdd 0 front
cdata data 0 10f
cdata_n data_n 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* CODE 10
dc ipd 0 50u 0.5u
let tia = v(out) - v(ref)
let lim = v(x1.lim_p) - v(x1.lim_n)
wrdata model_limamp_dc10.txt tia lim

* CODE 2
alter vd3 dc = 0
dc ipd 0 10u 0.1u
let tia = v(out) - v(ref)
let lim = v(x1.lim_p) - v(x1.lim_n)
wrdata model_limamp_dc2.txt tia lim
.endc
.end
