Khurail main and dummy TIA input-referred noise, an estimate from .noise, comparator clock low and high

* FRONT END
* Main and dummy TIA as in the slice, both loading one comparator, whose decisions the SR latch holds.
* With the clock held, the comparator's output latch and the SR latch may settle at any of their
* operating points. The TIA figures come out the same at each (both decisions were run at tt and
* ss_cold, and the metastable point that sf at 1.62 V and -40 C settles at), because the TIA outputs
* see only the comparator's input pairs.
.subckt front main_in main_gate main_out ref_in ref_gate ref_out clk vdd_main vdd vss
xmain main_in main_gate main_out vdd_main vss tia
cpd main_in vss 200f $ bench photodiode, cathode on main_in
xdummy ref_in ref_gate ref_out vdd vss tia
xcdum ref_in vss sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 $ 169 fF at cap low, 200 fF with the DAC output
iref vdd iref 10u
xbias iref nbias ncas vdd vss bias
xdac ref_in vdd vss vdd vss nbias ncas vdd vss dac $ code 10, 25 uA
xcomp main_out ref_out clk s_n r_n vdd vss comparator
xlatch s_n r_n data data_n vdd vss sr_latch
cdata data vss 10f
cdata_n data_n vss 10f

* WIRE LOADS
cw_pd_in main_in vss 5f
cw_ref_in ref_in vss 5f
cw_tia_out main_out vss 10f
cw_ref_out ref_out vss 10f
cw_s_n s_n vss 3f
cw_r_n r_n vss 3f
.ends front

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK LOW
vclk_low clk_source_low 0 0
rclk_low clk_source_low clk_low 200
ipd_low in_low 0 dc 25u ac 1
itest_low ref_in_low 0 dc 0 ac 0
xlow in_low in_low out_low ref_in_low ref_in_low ref_low clk_low vdd vdd 0 front

* CLOCK HIGH
vclk_high clk_source_high 0 {vdd}
rclk_high clk_source_high clk_high 200
ipd_high in_high 0 dc 25u ac 1
itest_high ref_in_high 0 dc 0 ac 0
xhigh in_high in_high out_high ref_in_high ref_in_high ref_high clk_high vdd vdd 0 front

.control
set num_threads=1

* MIDBAND TRANSIMPEDANCE
ac dec 10 1meg 1meg
let zt_main_low = mag(v(out_low))
let zt_main_high = mag(v(out_high))
alter @ipd_low[acmag] = 0
alter @ipd_high[acmag] = 0
alter @itest_low[acmag] = 1
alter @itest_high[acmag] = 1
ac dec 10 1meg 1meg
let zt_dummy_low = mag(v(ref_low))
let zt_dummy_high = mag(v(ref_high))

* OUTPUT NOISE, 1 kHz TO 1 GHz
* The bench's photocurrent and reference current carry no noise in ngspice. The poly resistor, the
* devices and the DAC do, and the resistor's share of the main TIA's output noise is printed to show it.
noise v(out_low) ipd_low dec 20 1k 1g 1
let rms = onoise_total / ac1.zt_main_low
set main_low = "$&rms"
let rf_noise_pct = 100 * (onoise_total_r.xlow.xmain.xrf.rbody^2 + onoise_total_r.xlow.xmain.xrf.rhead^2) / onoise_total^2
print rf_noise_pct
noise v(out_high) ipd_high dec 20 1k 1g
let rms = onoise_total / ac1.zt_main_high
set main_high = "$&rms"
noise v(ref_low) itest_low dec 20 1k 1g
let rms = onoise_total / ac2.zt_dummy_low
set dummy_low = "$&rms"
noise v(ref_high) itest_high dec 20 1k 1g
let rms = onoise_total / ac2.zt_dummy_high
set dummy_high = "$&rms"

let in_rms_na = 1e9 * max($main_low, $main_high)
let in_dummy_rms_na = 1e9 * max($dummy_low, $dummy_high)
print in_rms_na in_dummy_rms_na
.endc
.end
