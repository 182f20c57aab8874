Khurail slice waking from power-down: from nbias and ncas at 0 V, and after 10 us of power-down

* Timing, as in khurail/stimulus.py: pdn rises at 40 ns with nbias and ncas at 0 V, the slice runs 80
* bits, pdn falls at 360 ns, and rises again at 10.36 us for 80 more bits. The light comes in PRBS7
* bursts that start as pdn rises, and is dark in power-down.
.include $ROOT/netlist/khurail.sp

* SUPPLY
vdd vdd 0 {vdd}

* PHOTODIODE
.include $ROOT/bench/prbs7_wake.inc
cpd pd_in 0 200f

* OFFSET STAND-IN
* 2.5 uA drawn from pd_in while pdn is high, the lit level's sign: one DAC LSB, about three sigma of the
* slice's threshold error (threshold_sigma). Dark bits then read right only once the DAC's threshold has
* risen past it, as on a die whose offset leans toward a one. Without it the first dark bits of a wake,
* with the threshold still near 0, would be decided by the sign of this die's offset.
boffset pd_in 0 i = 2.5u * v(pdn_unit)

* CLOCK AND PDN
* Both follow the supply, as a controller on the same supply would drive them. The clock keeps running
* in power-down; the slice stops it inside.
vclku clk_unit 0 pulse(0 1 2.25n 100p 100p 1.9n 4n)
bclk clk_source 0 v = v(vdd) * v(clk_unit)
rclk clk_source clk 200
vpdnu pdn_unit 0 pwl(0 0 40n 0 40.1n 1 360n 1 360.1n 0 10.36u 0 10.3601u 1)
bpdn pdn 0 v = v(vdd) * v(pdn_unit)

* REFERENCE CURRENT
* Through a resistor to vdd, 10 uA at tt: an ideal source would keep flowing in power-down, or drive the
* unbiased mirror to tens of volts. The current follows the corner: 7.8 uA at ss_cold, 12.2 uA at ff_hot.
rref vdd iref 100k

* SUPPLY CHARGE IN POWER-DOWN
* The supply's charge over the 1 us that ends 10 ns before pdn rises again, integrated by the simulator
* with the same steps as the circuit's own charges, so that the clock's coupling through the slice
* cancels over whole cycles. A mean of the sampled current does not: ngspice restarts its integration
* at each clock edge, and in a run of the power-down control alone at ss_cold the mean read 25 nA
* low. Both ends fall 0.25 ns before a rising clock edge, where nothing moves. 1 V on qsup is 1 pC.
bq 0 qsup i = -i(vdd) * (time > 9.35u) * (time < 10.35u)
cq qsup 0 1p
rq qsup 0 1e15

* SLICE AT CODE 10
x1 pd_in clk iref vdd 0 vdd 0 pdn data data_n vdd 0 khurail
cdata data 0 10f
cdata_n data_n 0 10f

* THE BIAS LEVELS START AT 0 V
.ic v(x1.xfront.nbias)=0 v(x1.xfront.ncas)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(data) v(pdn) i(vdd) v(qsup) v(x1.xfront.nbias) v(x1.xfront.ncas) v(x1.tia_out) v(x1.ref_out)
tran 20p 10.68u 0 50p
let diff = v(x1.tia_out) - v(x1.ref_out)
wrdata wake.txt v(clk) v(data) v(pdn) v(qsup) v(x1.xfront.nbias) v(x1.xfront.ncas) diff
.endc
.end
