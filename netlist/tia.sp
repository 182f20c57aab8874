* Shunt-feedback inverter TIA; the inverter gate is a port of its own so that a bench can open the loop.
.subckt tia in gate out vdd vss

* INVERTER
xn out gate vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ gm/ID 5.6 at 78 uA/um, VGS 0.87 V (gmid.py, tt): 1.84 mA
xp out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ L=0.35 least allowed; 31 uA/um at VSG 0.94 V (gmid.py, tt) puts Vm at 0.86 V

* FEEDBACK
xrf out in vss sky130_fd_pr__res_high_po w=1.41 l=15 $ 3.73 kohm at tt; 3.35 kohm with A of 6.7 keeps 69.3 dBohm at ff_hot
xcf out in sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, 16 fF with Cgd, for 67 deg at ss, 1.62 V, -40 C, res and cap low

* WIRE LOADS
cw_gate gate vss 3f
cw_out out vss 3f
.ends tia
