Khurail main TIA transimpedance with the 200 fF photodiode, comparator clock low and high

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
vmain_low vdd vdd_main_low 0
vmain_high vdd vdd_main_high 0

* CLOCK LOW
vclk_low clk_source_low 0 0
rclk_low clk_source_low clk_low 200
ipd_low in_low 0 dc 25u ac 1
xlow in_low in_low out_low ref_in_low ref_in_low ref_low clk_low vdd_main_low vdd 0 front

* CLOCK HIGH
vclk_high clk_source_high 0 {vdd}
rclk_high clk_source_high clk_high 200
ipd_high in_high 0 dc 25u ac 1
xhigh in_high in_high out_high ref_in_high ref_in_high ref_high clk_high vdd_main_high vdd 0 front

.control
set num_threads=1
op
let idd_ma = 1e3 * max(i(vmain_low), i(vmain_high))
print idd_ma

ac dec 40 100k 100g
let zt_low = db(v(out_low))
let zt_high = db(v(out_high))
meas ac mid_low find zt_low at=1meg
meas ac mid_high find zt_high at=1meg
meas ac top_low max zt_low
meas ac top_high max zt_high
let edge_low = mid_low - 3
let edge_high = mid_high - 3
meas ac fall_low when zt_low=edge_low fall=1
meas ac fall_high when zt_high=edge_high fall=1

let zt_dbohm = min(mid_low, mid_high)
let bw_mhz = 1e-6 * min(fall_low, fall_high)
let peaking_db = max(top_low - mid_low, top_high - mid_high)
print zt_dbohm bw_mhz peaking_db
.endc
.end
