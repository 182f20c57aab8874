Khurail comparator at +10 mV and -10 mV, common mode swept from 0.2 V to vdd-0.2 V in 50 mV steps

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
* Each common mode holds for two cycles, one of each sign, and steps in the reset phase. Steps
* above vdd-0.2 V repeat that value, so that one list serves every supply. Cycle 0 is not counted.
vcm cm 0 pwl(0 0.2
+ 12.95n 0.2 13.05n {min(0.25, vdd-0.2)}
+ 20.95n {min(0.25, vdd-0.2)} 21.05n {min(0.30, vdd-0.2)}
+ 28.95n {min(0.30, vdd-0.2)} 29.05n {min(0.35, vdd-0.2)}
+ 36.95n {min(0.35, vdd-0.2)} 37.05n {min(0.40, vdd-0.2)}
+ 44.95n {min(0.40, vdd-0.2)} 45.05n {min(0.45, vdd-0.2)}
+ 52.95n {min(0.45, vdd-0.2)} 53.05n {min(0.50, vdd-0.2)}
+ 60.95n {min(0.50, vdd-0.2)} 61.05n {min(0.55, vdd-0.2)}
+ 68.95n {min(0.55, vdd-0.2)} 69.05n {min(0.60, vdd-0.2)}
+ 76.95n {min(0.60, vdd-0.2)} 77.05n {min(0.65, vdd-0.2)}
+ 84.95n {min(0.65, vdd-0.2)} 85.05n {min(0.70, vdd-0.2)}
+ 92.95n {min(0.70, vdd-0.2)} 93.05n {min(0.75, vdd-0.2)}
+ 100.95n {min(0.75, vdd-0.2)} 101.05n {min(0.80, vdd-0.2)}
+ 108.95n {min(0.80, vdd-0.2)} 109.05n {min(0.85, vdd-0.2)}
+ 116.95n {min(0.85, vdd-0.2)} 117.05n {min(0.90, vdd-0.2)}
+ 124.95n {min(0.90, vdd-0.2)} 125.05n {min(0.95, vdd-0.2)}
+ 132.95n {min(0.95, vdd-0.2)} 133.05n {min(1.00, vdd-0.2)}
+ 140.95n {min(1.00, vdd-0.2)} 141.05n {min(1.05, vdd-0.2)}
+ 148.95n {min(1.05, vdd-0.2)} 149.05n {min(1.10, vdd-0.2)}
+ 156.95n {min(1.10, vdd-0.2)} 157.05n {min(1.15, vdd-0.2)}
+ 164.95n {min(1.15, vdd-0.2)} 165.05n {min(1.20, vdd-0.2)}
+ 172.95n {min(1.20, vdd-0.2)} 173.05n {min(1.25, vdd-0.2)}
+ 180.95n {min(1.25, vdd-0.2)} 181.05n {min(1.30, vdd-0.2)}
+ 188.95n {min(1.30, vdd-0.2)} 189.05n {min(1.35, vdd-0.2)}
+ 196.95n {min(1.35, vdd-0.2)} 197.05n {min(1.40, vdd-0.2)}
+ 204.95n {min(1.40, vdd-0.2)} 205.05n {min(1.45, vdd-0.2)}
+ 212.95n {min(1.45, vdd-0.2)} 213.05n {min(1.50, vdd-0.2)}
+ 220.95n {min(1.50, vdd-0.2)} 221.05n {min(1.55, vdd-0.2)}
+ 228.95n {min(1.55, vdd-0.2)} 229.05n {min(1.60, vdd-0.2)}
+ 236.95n {min(1.60, vdd-0.2)} 237.05n {min(1.65, vdd-0.2)}
+ 244.95n {min(1.65, vdd-0.2)} 245.05n {min(1.70, vdd-0.2)}
+ 252.95n {min(1.70, vdd-0.2)} 253.05n {min(1.75, vdd-0.2)}
+ 260.95n {min(1.75, vdd-0.2)} 261.05n {vdd-0.2})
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
tran 5p 270.2n 0 10p
wrdata comparator_sweep.txt v(clk) v(inp_src) v(inn_src) v(s_n) v(r_n) v(data) v(vdd)
.endc
.end
