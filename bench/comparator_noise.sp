Khurail comparator input noise, an estimate from .noise on the pre-amplifier held at its mid-integration levels

* SUPPLY
vdd vdd 0 {vdd}

* INTEGRATION RUN
* Zero differential input, common mode vdd/2, one rising clock edge from the reset operating point.
vcm_run cm_run 0 {vdd/2}
vclk_run clk_source_run 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk_run clk_source_run clk_run 200
xrun cm_run cm_run clk_run s_n_run r_n_run vdd 0 comparator
cw_s_n_run s_n_run 0 3f
cw_r_n_run r_n_run 0 3f

* HELD PRE-AMPLIFIER
* A second instance, clock high, with o1p, o1n, o2p and o2n held by voltage sources on its inner
* nets. The sources start at vdd/2 and are set to the integration run's mid-interval levels before
* the small-signal runs. The inputs drive the gates directly, because the TIA's noise is counted by tia_noise.
* Under mismatch the two instances are two dies, so the estimate is meant for nominal runs.
vcm_held cm_held 0 {vdd/2}
vdiff_p inp_held cm_held dc 0 ac 0.5
vdiff_n cm_held inn_held dc 0 ac 0.5
vclk_held clk_source_held 0 {vdd}
rclk_held clk_source_held clk_held 200
xheld inp_held inn_held clk_held s_n_held r_n_held vdd 0 comparator
cw_s_n_held s_n_held 0 3f
cw_r_n_held r_n_held 0 3f
vhold_o1p xheld.o1p 0 {vdd/2}
vhold_o1n xheld.o1n 0 {vdd/2}
vhold_o2p xheld.o2p 0 {vdd/2}
vhold_o2n xheld.o2n 0 {vdd/2}

* SENSING
* A measurement, not part of the comparator: the CCVS chain gives 1 V per A of the current that
* the held sources take from o1p and give to o2p, less the same on the n side. A positive input
* raises both terms, so the two pairs' signals add.
hsense_o1p sense_1 0 vhold_o1p 1
hsense_o1n sense_2 sense_1 vhold_o1n -1
hsense_o2p sense_3 sense_2 vhold_o2p -1
hsense_o2n sense sense_3 vhold_o2n 1

.control
set num_threads=1

* INTEGRATION TIME
* Tint runs from the clock's rising edge to the first of o1p and o1n at vdd/2, where the thyristors
* have fired. Both sides charge in common mode, so the first one crosses even with zero input.
* The tails turn on some 80 ps after the clock edge, and the middle of Tint can fall in the reset
* devices' clock feedthrough, with o1 held below vss and o2 above vdd (schematic at tt).
save v(vdd) v(clk_run) v(xrun.o1p) v(xrun.o1n) v(xrun.o2p) v(xrun.o2n)
tran 2p 2.9n
let half = v(vdd)[0] / 2
let o1_first = (v(xrun.o1p) + v(xrun.o1n)) / 2 + abs(v(xrun.o1p) - v(xrun.o1n)) / 2
meas tran edge when v(clk_run) = $&half rise=1
meas tran fired when o1_first = $&half rise=1
let tint = fired - edge
let middle = edge + tint / 2
meas tran o1p_mid find v(xrun.o1p) at = $&middle
meas tran o1n_mid find v(xrun.o1n) at = $&middle
meas tran o2p_mid find v(xrun.o2p) at = $&middle
meas tran o2n_mid find v(xrun.o2n) at = $&middle
let o1_level = (o1p_mid + o1n_mid) / 2
let o2_level = (o2p_mid + o2n_mid) / 2
let band = 1 / (2 * tint)
set tint = "$&tint"
set o1_level = "$&o1_level"
set o2_level = "$&o2_level"
set band = "$&band"

* HOLD
alter vhold_o1p dc = $o1_level
alter vhold_o1n dc = $o1_level
alter vhold_o2p dc = $o2_level
alter vhold_o2n dc = $o2_level

* TRANSCONDUCTANCE
* The pairs' parts are kept apart, so that a sign error in the sensing shows as a negative part.
save all
ac dec 20 1k $band
let gm = mag(v(sense))
let gm_p_us = 1e6 * real(i(vhold_o1p) - i(vhold_o1n))[0]
let gm_n_us = 1e6 * real(i(vhold_o2n) - i(vhold_o2p))[0]
set gm_p_us = "$&gm_p_us"
set gm_n_us = "$&gm_n_us"

* INPUT-REFERRED NOISE, 1 kHz TO 1/(2 Tint)
noise v(sense) vdiff_p dec 20 1k $band
setplot noise1
let input_density = onoise_spectrum / ac1.gm
let input_power = integ(input_density * input_density)
let last = length(input_power) - 1
let vn_rms_uv = 1e6 * sqrt(input_power[last])

* TABLE
let tint_ns = 1e9 * $tint
let band_mhz = 1e-6 * $band
echo "name value" > comparator_noise.txt
echo "tint_ns $&tint_ns" >> comparator_noise.txt
echo "o1_level_v $o1_level" >> comparator_noise.txt
echo "o2_level_v $o2_level" >> comparator_noise.txt
echo "band_mhz $&band_mhz" >> comparator_noise.txt
echo "gm_p_us $gm_p_us" >> comparator_noise.txt
echo "gm_n_us $gm_n_us" >> comparator_noise.txt
echo "vn_rms_uv $&vn_rms_uv" >> comparator_noise.txt
.endc
.end
