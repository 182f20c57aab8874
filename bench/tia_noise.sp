Khurail main and dummy TIA input-referred noise, an estimate from .noise, comparator clock low and high

.include $ROOT/netlist/khurail.sp

* FRONT END AT CODE 10
* The comparator's output latch and the SR latch may settle at any of their operating points with the
* clock held. The TIA figures come out the same at each (both decisions were run at tt and ss_cold, and
* the metastable point that sf at 1.62 V and -40 C settles at), because the TIA outputs see only the
* comparator's input pairs.

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK LOW
vclk_low clk_source_low 0 0
rclk_low clk_source_low clk_low 200
ipd_low in_low 0 dc 25u ac 1
itest_low ref_in_low 0 dc 0 ac 0
cpd_low in_low 0 200f
iref_low vdd iref_low 10u
xlow in_low in_low out_low ref_in_low ref_in_low ref_low clk_low iref_low vdd 0 vdd 0 vdd data_low data_n_low vdd vdd 0 front
cdata_low data_low 0 10f
cdata_n_low data_n_low 0 10f

* CLOCK HIGH
vclk_high clk_source_high 0 {vdd}
rclk_high clk_source_high clk_high 200
ipd_high in_high 0 dc 25u ac 1
itest_high ref_in_high 0 dc 0 ac 0
cpd_high in_high 0 200f
iref_high vdd iref_high 10u
xhigh in_high in_high out_high ref_in_high ref_in_high ref_high clk_high iref_high vdd 0 vdd 0 vdd data_high data_n_high vdd vdd 0 front
cdata_high data_high 0 10f
cdata_n_high data_n_high 0 10f

* DAC AT CODE 10
* Its output noise current, held at 0.7 V, printed beside the dummy TIA's input-referred noise, which
* includes it. The sense source's current reaches dac_noise at 1 V per A.
iref_dac vdd iref_dac dc 10u ac 1
xbias_dac iref_dac nbias_dac ncas_dac vdd 0 vdd 0 bias
xdac_dac out_dac vdd 0 vdd 0 nbias_dac ncas_dac vdd vdd 0 dac
vhold_dac hold_dac 0 0.7
vsense_dac out_dac hold_dac 0
hdac_noise dac_noise 0 vsense_dac 1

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
* devices and the DAC do; bench/tia_rf_noise.sp prints the resistor's share on the schematic.
noise v(out_low) ipd_low dec 20 1k 1g
let rms = onoise_total / ac1.zt_main_low
set main_low = "$&rms"
noise v(out_high) ipd_high dec 20 1k 1g
let rms = onoise_total / ac1.zt_main_high
set main_high = "$&rms"
noise v(ref_low) itest_low dec 20 1k 1g
let rms = onoise_total / ac2.zt_dummy_low
set dummy_low = "$&rms"
noise v(ref_high) itest_high dec 20 1k 1g
let rms = onoise_total / ac2.zt_dummy_high
set dummy_high = "$&rms"

noise v(dac_noise) iref_dac dec 20 1k 1g
let dac_rms_na = 1e9 * onoise_total

let in_rms_na = 1e9 * max($main_low, $main_high)
let in_dummy_rms_na = 1e9 * max($dummy_low, $dummy_high)
print in_rms_na in_dummy_rms_na dac_rms_na
.endc
.end
