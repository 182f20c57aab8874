Khurail main and dummy TIA loop gain, opened between in and gate, comparator clock low and high

.include $ROOT/netlist/khurail.sp

* FRONT END AT CODE 10
* The comparator's output latch and the SR latch may settle at any of their operating points with the
* clock held. The TIA figures come out the same at each (both decisions were run at tt and ss_cold, and
* the metastable point that sf at 1.62 V and -40 C settles at), because the TIA outputs see only the
* comparator's input pairs.

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
vclk_low clk_source_low 0 0
vclk_high clk_source_high 0 {vdd}
rclk_main_low clk_source_low clk_main_low 200
rclk_main_high clk_source_high clk_main_high 200
rclk_dummy_low clk_source_low clk_dummy_low 200
rclk_dummy_high clk_source_high clk_dummy_high 200

* MAIN LOOP
* Voltage injection from in to gate and current injection into in. With both at zero the loop is closed
* and the circuit is that of tia_ac.
ipd_main_low in_low 0 dc 25u ac 0
vinj_main_low gate_low in_low dc 0 ac 1
iinj_main_low 0 in_low dc 0 ac 0
cpd_main_low in_low 0 200f
iref_main_low vdd iref_main_low 10u
xmain_low in_low gate_low out_low ref_in_ml ref_in_ml ref_out_ml clk_main_low iref_main_low vdd 0 vdd 0 vdd data_main_low data_n_main_low vdd vdd 0 front
cdata_main_low data_main_low 0 10f
cdata_n_main_low data_n_main_low 0 10f

ipd_main_high in_high 0 dc 25u ac 0
vinj_main_high gate_high in_high dc 0 ac 1
iinj_main_high 0 in_high dc 0 ac 0
cpd_main_high in_high 0 200f
iref_main_high vdd iref_main_high 10u
xmain_high in_high gate_high out_high ref_in_mh ref_in_mh ref_out_mh clk_main_high iref_main_high vdd 0 vdd 0 vdd data_main_high data_n_main_high vdd vdd 0 front
cdata_main_high data_main_high 0 10f
cdata_n_main_high data_n_main_high 0 10f

* DUMMY LOOP
* The same injection at the dummy input, with the main TIA at its mid-eye 25 uA.
ipd_dummy_low pd_dl 0 25u
vinj_dummy_low rgate_low rin_low dc 0 ac 1
iinj_dummy_low 0 rin_low dc 0 ac 0
cpd_dummy_low pd_dl 0 200f
iref_dummy_low vdd iref_dummy_low 10u
xdummy_low pd_dl pd_dl out_dl rin_low rgate_low rout_low clk_dummy_low iref_dummy_low vdd 0 vdd 0 vdd data_dummy_low data_n_dummy_low vdd vdd 0 front
cdata_dummy_low data_dummy_low 0 10f
cdata_n_dummy_low data_n_dummy_low 0 10f

ipd_dummy_high pd_dh 0 25u
vinj_dummy_high rgate_high rin_high dc 0 ac 1
iinj_dummy_high 0 rin_high dc 0 ac 0
cpd_dummy_high pd_dh 0 200f
iref_dummy_high vdd iref_dummy_high 10u
xdummy_high pd_dh pd_dh out_dh rin_high rgate_high rout_high clk_dummy_high iref_dummy_high vdd 0 vdd 0 vdd data_dummy_high data_n_dummy_high vdd vdd 0 front
cdata_dummy_high data_dummy_high 0 10f
cdata_n_dummy_high data_n_dummy_high 0 10f

.control
set num_threads=1
ac dec 40 100k 100g

alter @vinj_main_low[acmag] = 0
alter @vinj_main_high[acmag] = 0
alter @vinj_dummy_low[acmag] = 0
alter @vinj_dummy_high[acmag] = 0
alter @iinj_main_low[acmag] = 1
alter @iinj_main_high[acmag] = 1
alter @iinj_dummy_low[acmag] = 1
alter @iinj_dummy_high[acmag] = 1
ac dec 40 100k 100g

alter @iinj_main_low[acmag] = 0
alter @iinj_main_high[acmag] = 0
alter @iinj_dummy_low[acmag] = 0
alter @iinj_dummy_high[acmag] = 0
alter @ipd_main_low[acmag] = 1
alter @ipd_main_high[acmag] = 1
ac dec 40 100k 100g

* LOOP GAIN
* Middlebrook's double injection: Tv from the voltage run, Ti from the current run,
* T = (Tv Ti - 1) / (Tv + Ti + 2).
let tv = -ac1.v(in_low) / ac1.v(gate_low)
let ti = (1 + ac2.i(vinj_main_low)) / (-ac2.i(vinj_main_low))
let loop_main_low = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac1.v(in_high) / ac1.v(gate_high)
let ti = (1 + ac2.i(vinj_main_high)) / (-ac2.i(vinj_main_high))
let loop_main_high = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac1.v(rin_low) / ac1.v(rgate_low)
let ti = (1 + ac2.i(vinj_dummy_low)) / (-ac2.i(vinj_dummy_low))
let loop_dummy_low = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac1.v(rin_high) / ac1.v(rgate_high)
let ti = (1 + ac2.i(vinj_dummy_high)) / (-ac2.i(vinj_dummy_high))
let loop_dummy_high = (tv * ti - 1) / (tv + ti + 2)

* PHASE MARGIN
let gain_main_low = db(loop_main_low)
let gain_main_high = db(loop_main_high)
let gain_dummy_low = db(loop_dummy_low)
let gain_dummy_high = db(loop_dummy_high)
let phase_main_low = 180 / pi * cph(loop_main_low)
let phase_main_high = 180 / pi * cph(loop_main_high)
let phase_dummy_low = 180 / pi * cph(loop_dummy_low)
let phase_dummy_high = 180 / pi * cph(loop_dummy_high)
meas ac unity_main_low when gain_main_low=0 fall=1
meas ac unity_main_high when gain_main_high=0 fall=1
meas ac unity_dummy_low when gain_dummy_low=0 fall=1
meas ac unity_dummy_high when gain_dummy_high=0 fall=1
meas ac lag_main_low find phase_main_low at=unity_main_low
meas ac lag_main_high find phase_main_high at=unity_main_high
meas ac lag_dummy_low find phase_dummy_low at=unity_dummy_low
meas ac lag_dummy_high find phase_dummy_high at=unity_dummy_high
let pm_main_deg = 180 + min(lag_main_low, lag_main_high)
let pm_dummy_deg = 180 + min(lag_dummy_low, lag_dummy_high)
print pm_main_deg pm_dummy_deg

* CLOSED LOOP
let zt_low = db(v(out_low))
let zt_high = db(v(out_high))
meas ac mid_low find zt_low at=1meg
meas ac mid_high find zt_high at=1meg
let edge_low = mid_low - 3
let edge_high = mid_high - 3
meas ac fall_low when zt_low=edge_low fall=1
meas ac fall_high when zt_high=edge_high fall=1
let closed_zt_dbohm = min(mid_low, mid_high)
let closed_bw_mhz = 1e-6 * min(fall_low, fall_high)
print closed_zt_dbohm closed_bw_mhz
.endc
.end
