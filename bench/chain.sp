Khurail slice, PRBS7 at 50 uA pp and 250 Mb/s, DAC code 10
.include $ROOT/netlist/khurail.sp

* PHOTODIODE
.include $ROOT/bench/prbs7_50ua.inc

* CLOCK
* The rising edge sits at the centre of the eye at tia_out, 0.3 ns after the bit centre.
vclk clk_source 0 pulse(0 {vdd} 2.25n 100p 100p 1.9n 4n)

* SLICE AT CODE 10
x1 pd_in clk iref vdd 0 vdd 0 vdd data data_n vdd 0 khurail

* TRANSIENT
.csparam step=20p
.csparam stop=1084n
.csparam largest=50p

.include $ROOT/bench/chain_slice.inc
.end
