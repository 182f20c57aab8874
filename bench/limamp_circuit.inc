* Circuit of the post-amplifier benches: the cell between 300 ohm sources about vcm, its bias,
* and the comparator in evaluation as its load.

* SUPPLY
* The post-amplifier has a supply source of its own for its current.
vdd vdd 0 {vdd}
vlim vdd vdd_lim 0

* BIAS
iref vdd iref 10u
xbias iref nbias ncas vdd 0 vdd 0 bias

* INPUT
* vd is the differential input, split about the common mode cm; 300 ohm stands for each TIA's output
* impedance, noiseless so that the noise figure is the post-amplifier's own.
vcm cm 0 0.95
vd diff 0 dc 0 ac 1
ep inp_src cm diff 0 0.5
en inn_src cm diff 0 -0.5
rsp inp_src inp 300 noisy=0
rsn inn_src inn 300 noisy=0

* POST-AMPLIFIER
* vinj opens the common-mode loop between the load's centre tap and the feedback pair's input.
xdut inp inn outp outn centre sense nbias vdd 0 vdd_lim 0 limamp
vinj sense centre dc 0 ac 0
cw_outp outp 0 10f
cw_outn outn 0 10f

* COMPARATOR IN EVALUATION
vclk clk_source 0 {vdd}
rclk clk_source clk 200
xcomp outp outn clk s_n r_n vdd 0 comparator
cw_s_n s_n 0 3f
cw_r_n r_n 0 3f
