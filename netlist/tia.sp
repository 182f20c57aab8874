* Shunt-feedback inverter TIA; the inverter gate is a port of its own so that a bench can open the loop.
* A footer under the nfet, on while en is high, turns the TIA off in power-down.
.subckt tia in gate out en vdd vss

* INVERTER
xn out gate foot vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ 80 uA/um: 0.72 mA at tt, A of 6.6 at ff_hot (tia_inverter.py)
xp out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ L=0.35 least allowed; W puts Vm at 0.86 V at tt and 0.71 V at sf_cold, above the DAC's 0.7 V

* POWER-DOWN FOOTER
* A footer rather than a header: its drop raises the trip point, away from the DAC's 0.7 V, where a header would lower it.
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ standard Vt for low leakage in power-down; about 10 ohm, 7 mV at 0.72 mA

* FEEDBACK
xrf out in vss sky130_fd_pr__res_high_po w=1.41 l=26 $ 6.27 kohm at tt; 5.16 kohm at ss, res low, -40 C keeps 73.3 dBohm
xcf out in sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, 12 fF with Cgd, for 59 deg at ss, 1.62 V, -40 C, res and cap low; 485 MHz at ff, res and cap high

.ends tia
