Khurail main TIA transimpedance with the 200 fF photodiode, comparator clock low and high

.include $ROOT/netlist/khurail.sp

* FRONT END AT CODE 10
* The comparator's output latch and the SR latch may settle at any of their operating points with the
* clock held. The TIA figures come out the same at each (both decisions were run at tt and ss_cold, and
* the metastable point that sf at 1.62 V and -40 C settles at), because the TIA outputs see only the
* comparator's input pairs.

* SUPPLY
vdd vdd 0 {vdd}
vmain_low vdd vdd_main_low 0
vmain_high vdd vdd_main_high 0

* CLOCK LOW
vclk_low clk_source_low 0 0
rclk_low clk_source_low clk_low 200
ipd_low in_low 0 dc 25u ac 1
cpd_low in_low 0 200f
iref_low vdd iref_low 10u
xlow in_low in_low out_low ref_in_low ref_in_low ref_low clk_low iref_low vdd 0 vdd 0 vdd data_low data_n_low vdd_main_low vdd 0 front
cdata_low data_low 0 10f
cdata_n_low data_n_low 0 10f

* CLOCK HIGH
vclk_high clk_source_high 0 {vdd}
rclk_high clk_source_high clk_high 200
ipd_high in_high 0 dc 25u ac 1
cpd_high in_high 0 200f
iref_high vdd iref_high 10u
xhigh in_high in_high out_high ref_in_high ref_in_high ref_high clk_high iref_high vdd 0 vdd 0 vdd data_high data_n_high vdd_main_high vdd 0 front
cdata_high data_high 0 10f
cdata_n_high data_n_high 0 10f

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
