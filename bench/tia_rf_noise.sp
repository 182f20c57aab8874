Khurail main TIA, schematic: the feedback resistor's share of the output noise, comparator clock low

.include $ROOT/netlist/khurail.sp

* SUPPLY
vdd vdd 0 {vdd}

* FRONT END AT CODE 10
vclk clk 0 0
ipd in 0 dc 25u ac 1
cpd in 0 200f
iref vdd iref 10u
x1 in in out ref_in ref_in ref clk iref vdd 0 vdd 0 vdd data data_n vdd vdd 0 front
cdata data 0 10f
cdata_n data_n 0 10f

.control
set num_threads=1
* The resistor's body and heads are read by name, which only the schematic keeps.
noise v(out) ipd dec 20 1k 1g 1
let rf_noise_pct = 100 * (onoise_total_r.x1.xmain.xrf.rbody^2 + onoise_total_r.x1.xmain.xrf.rhead^2) / onoise_total^2
print rf_noise_pct
.endc
.end
