Khurail limiting post-amplifier: gain over the input common mode, bandwidth, swing, noise, current and the common-mode loop

.include $ROOT/bench/limamp_circuit.inc

.control
set num_threads=1
let mv = 1e3

* SUPPLY CURRENT
* Read from a transient, because a failed operating point would silently become one.
tran 0.1n 40n
meas tran idd avg i(vlim) from=30n to=40n
let idd_ma = 1e3 * idd
print idd_ma

* OUTPUT COMMON MODE OVER THE INPUT COMMON MODE, +10 MV
save v(outp) v(outn) v(centre) v(sense)
alter vd dc = 0.01
dc vcm 0.75 1.15 0.05
let up = v(outp) - v(outn)
let cm_out = (v(outp) + v(outn)) / 2
let cm_out_min_v = vecmin(cm_out)
let cm_out_max_v = vecmax(cm_out)
print cm_out_min_v cm_out_max_v

* GAIN OVER THE INPUT COMMON MODE, +-10 MV
alter vd dc = -0.01
dc vcm 0.75 1.15 0.05
let gain = (dc1.up - (v(outp) - v(outn))) / 0.02
let gain_db = db(vecmin(gain))
print gain_db

* SWING WHEN LIMITING, +-300 MV
alter vd dc = 0.3
dc vcm 0.75 1.15 0.05
let high = v(outp) - v(outn)
alter vd dc = -0.3
dc vcm 0.75 1.15 0.05
let low = v(outn) - v(outp)
let swing_mv = mv * min(vecmin(dc3.high), vecmin(low))
print swing_mv

* OUTPUT COMMON MODE AT THE MIDDLE OF THE RANGE
save all
alter vcm dc = 0.95
alter vd dc = 0
op
let cm_out_v = (v(outp) + v(outn)) / 2
print cm_out_v

* BANDWIDTH AT BOTH ENDS AND THE MIDDLE OF THE RANGE
* Each ac run opens a plot of its own, so each corner is kept in a variable.
alter vd dc = 0
alter vcm dc = 0.75
ac dec 40 1meg 20g
let response = db(v(outp) - v(outn))
meas ac midband find response at=1meg
let edge = midband - 3
meas ac corner when response=edge fall=1
set bw_low = $&corner
alter vcm dc = 0.95
ac dec 40 1meg 20g
let response = db(v(outp) - v(outn))
meas ac midband find response at=1meg
let edge = midband - 3
meas ac corner when response=edge fall=1
set bw_middle = $&corner
alter vcm dc = 1.15
ac dec 40 1meg 20g
let response = db(v(outp) - v(outn))
meas ac midband find response at=1meg
let edge = midband - 3
meas ac corner when response=edge fall=1
set bw_high = $&corner
let bw_low_mhz = 1e-6 * $bw_low
let bw_middle_mhz = 1e-6 * $bw_middle
let bw_high_mhz = 1e-6 * $bw_high
let bw_mhz = min(bw_low_mhz, min(bw_middle_mhz, bw_high_mhz))
print bw_low_mhz bw_middle_mhz bw_high_mhz bw_mhz

* NOISE
* Input-referred, integrated from 1 kHz to 1 GHz at the middle of the range; an estimate.
alter vcm dc = 0.95
noise v(outp, outn) vd dec 20 1k 1g
let noise_uv = 1e6 * inoise_total
print noise_uv

* COMMON-MODE LOOP
* Loop gain -v(centre)/v(sense) by voltage injection into the gate of the feedback pair.
alter vd ac = 0
alter vinj ac = 1
alter vcm dc = 0.95
ac dec 40 1k 20g
let loop = -v(centre) / v(sense)
let loop_db = db(loop)
meas ac cm_loop_dc_db find loop_db at=1k
meas ac unity when loop_db=0 fall=1
let loop_phase = 180 / pi * cph(loop)
meas ac phase_at_unity find loop_phase at=unity
let cm_pm_deg = 180 + phase_at_unity
let cm_unity_mhz = 1e-6 * unity
print cm_loop_dc_db cm_unity_mhz cm_pm_deg
.endc
.end
