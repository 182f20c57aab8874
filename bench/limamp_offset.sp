Khurail limiting post-amplifier: input offset at the middle of the input common-mode range

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
iref vdd iref 10u
xbias iref nbias ncas vdd 0 vdd 0 bias

* INPUT
* 300 ohm stands for each TIA's output impedance.
vcm cm 0 0.95
vd diff 0 dc 0
ep inp_src cm diff 0 0.5
en inn_src cm diff 0 -0.5
rsp inp_src inp 300
rsn inn_src inn 300

* POST-AMPLIFIER
xdut inp inn outp outn cm_out cm_out nbias vdd 0 vdd 0 limamp
cw_outp outp 0 10f
cw_outn outn 0 10f

* The comparator is left out: its gates draw no DC current, and in evaluation its latch made each
* point of the sweep about 50 times slower.

.control
set num_threads=1
alter vcm dc = 0.95
dc vd -0.05 0.05 0.0005
let out = v(outp) - v(outn)
meas dc flip when out=0 cross=1
let offset_mv = -1e3 * flip
print offset_mv
.endc
.end
