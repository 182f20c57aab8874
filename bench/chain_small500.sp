Khurail slice, PRBS7 at 10 uA pp and 500 Mb/s, DAC code 2
.include $ROOT/netlist/khurail.sp

* PHOTODIODE
.include $ROOT/bench/prbs7_10ua_500.inc

* CLOCK
* Full rate, 50% duty. The rising edge sits at the centre of the eye at tia_out, 0.4 ns after the bit centre.
vclk clk_source 0 pulse(0 {vdd} 1.35n 100p 100p 0.9n 2n)

* SLICE AT CODE 2
x1 pd_in clk iref 0 0 vdd 0 vdd data data_n vdd 0 khurail

* TRANSIENT
.csparam step=10p
.csparam stop=542n
.csparam largest=25p

.include $ROOT/bench/chain_slice.inc
.end
