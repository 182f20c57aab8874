Khurail drawn post-amplifier alone: differential bandwidth with the comparator's input as load

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
* A DAC unit's sink as a diode at its 2.5 uA sets nbias, as the slice's reference does.
ibias vdd nbias 2.5u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38

* INPUT
* 300 ohm stands for each TIA's output impedance.
vcm cm_in 0 0.95
vd diff 0 dc 0 ac 1
ep inp_src cm_in diff 0 0.5
em inn_src cm_in diff 0 -0.5
rsp inp_src inp 300
rsn inn_src inn 300

* POST-AMPLIFIER
* cm and sense joined, as in the slice; en high, pd low.
xdut inp inn outp outn centre centre nbias vdd 0 vdd 0 limamp

* COMPARATOR INPUT
* w = l = 7.4 gives 115 fF at typical cap: the comparator's input with its route.
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4

.control
set num_threads=1
set worst = 1e12
foreach level 0.75 0.95 1.15
  alter vcm dc = $level
  ac dec 40 1meg 20g
  let response = db(v(outp) - v(outn))
  meas ac midband find response at=1meg
  let edge = midband - 3
  let corner = 0
  meas ac corner when response=edge fall=1
  let worst = min($worst, corner)
  set worst = "$&worst"
end
let bw_mhz = 1e-6 * $worst
print bw_mhz
.endc
.end
