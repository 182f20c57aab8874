Khurail comparator at +10 mV and -10 mV, common modes 0.2 V, vdd/2 and vdd-0.2 V, decisions at the SR latch

.include $ROOT/netlist/sr_latch.sp

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
* The sign alternates every cycle, so that each decision must flip the latch. The common mode
* steps after cycles 6 and 12; cycle 0 settles from the operating point and is not counted.
vcm cm 0 pwl(0 0.2 28.95n 0.2 29.05n {vdd/2} 52.95n {vdd/2} 53.05n {vdd-0.2})
vdiff_p inp_src cm pulse(-5m 5m 0.95n 100p 100p 3.9n 8n)
vdiff_n cm inn_src pulse(-5m 5m 0.95n 100p 100p 3.9n 8n)

* TIA output impedance and route
rsrc_p inp_src inp 300
rsrc_n inn_src inn 300
cw_inp inp 0 10f
cw_inn inn 0 10f

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
rclk clk_src clk 200

* COMPARATOR AND LATCH
xdut inp inn clk s_n r_n vdd 0 comparator
cw_s_n s_n 0 3f
cw_r_n r_n 0 3f
xlatch s_n r_n data data_n vdd 0 sr_latch
cdata data 0 10f
cdata_n data_n 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(inp_src) v(inn_src) v(s_n) v(r_n) v(data) v(vdd)
tran 5p 78.2n 0 10p
wrdata comparator.txt v(clk) v(inp_src) v(inn_src) v(s_n) v(r_n) v(data) v(vdd)
.endc
.end
