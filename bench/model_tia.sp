Khurail main and dummy TIA responses and output noise for the model, comparator clock low and high

.include $ROOT/netlist/khurail.sp

* FRONT END AT CODE 10
* The main TIA sits at mid-eye (25 uA), and the DAC sinks its 25 uA at the dummy's input.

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* TRANSIMPEDANCE
ac dec 40 1meg 20g
let main_low_re = real(v(out_low))
let main_low_im = imag(v(out_low))
let main_high_re = real(v(out_high))
let main_high_im = imag(v(out_high))
* The post-amplifier couples each input to the other through its shared tails, so the dummy's output
* moves with the main TIA's signal; the difference is what the post-amplifier amplifies.
let diff_high_re = real(v(out_high) - v(ref_high))
let diff_high_im = imag(v(out_high) - v(ref_high))
wrdata model_main.txt main_low_re main_low_im main_high_re main_high_im diff_high_re diff_high_im

alter @ipd_low[acmag] = 0
alter @ipd_high[acmag] = 0
alter @itest_low[acmag] = 1
alter @itest_high[acmag] = 1
ac dec 40 1meg 20g
let dummy_low_re = real(v(ref_low))
let dummy_low_im = imag(v(ref_low))
let dummy_high_re = real(v(ref_high))
let dummy_high_im = imag(v(ref_high))
wrdata model_dummy.txt dummy_low_re dummy_low_im dummy_high_re dummy_high_im

* OUTPUT NOISE SPECTRA, CLOCK HIGH
* Written as densities, so that the model integrates them over the comparator's noise bandwidth.
noise v(out_high) ipd_high dec 20 1k 20g
setplot previous
wrdata model_noise_main_high.txt onoise_spectrum
noise v(ref_high) itest_high dec 20 1k 20g
setplot previous
wrdata model_noise_dummy_high.txt onoise_spectrum
.endc
.end
