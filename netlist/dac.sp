* Four-bit binary-weighted NMOS current-steering sink, 2.5 uA a unit.

.subckt dac_unit out dump on off nbias ncas src vss

* SINK AND CASCODE
xsink tail nbias src vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ gm/ID 8 from sizing/gmid.py at tt, 5.6 um2 for 1.1 % sigma
xcascode node ncas tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.15 for a high Vt, 0.17 V above the switch VGS at tt

* STEERING PAIR
xon out on node vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ lvt and wide so it saturates with out at 0.7 V
xoff dump off node vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ matches xon so node does not move with the code

* WIRE LOADS
cwtail tail vss 0.5f $ the short joint between a unit's sink and cascode
cwnode node vss 1f $ the joint under a unit's steering pair
.ends dac_unit

.subckt dac out d3 d2 d1 d0 nbias ncas en vdd vss

* POWER-DOWN FOOTER
* Every unit's sink has its source on one footer, which en opens in power-down. The 37.5 uA of the 15
* units flows through it whatever the code, as the reference's 10 uA flows through its own footer.
xfoot src en vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 2 um a unit sink, as the reference footer's 8 um for its four, so that the drops match

* SWITCH DRIVERS
* The drivers run from ncas, not vdd, so a steering switch turned on has its gate at the cascode level and stays saturated.
xinvn3 off3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xinvp3 off3 d3 ncas ncas sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1 for 1.5 nA off leakage from ncas at ff_hot
xbufn3 on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xbufp3 on3 off3 ncas ncas sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1 for 1.5 nA off leakage from ncas at ff_hot

xinvn2 off2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xinvp2 off2 d2 ncas ncas sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1 for 1.5 nA off leakage from ncas at ff_hot
xbufn2 on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xbufp2 on2 off2 ncas ncas sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1 for 1.5 nA off leakage from ncas at ff_hot

xinvn1 off1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xinvp1 off1 d1 ncas ncas sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1 for 1.5 nA off leakage from ncas at ff_hot
xbufn1 on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xbufp1 on1 off1 ncas ncas sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1 for 1.5 nA off leakage from ncas at ff_hot

xinvn0 off0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xinvp0 off0 d0 ncas ncas sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1 for 1.5 nA off leakage from ncas at ff_hot
xbufn0 on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xbufp0 on0 off0 ncas ncas sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1 for 1.5 nA off leakage from ncas at ff_hot

* UNITS
xbit3_1 out vdd on3 off3 nbias ncas src vss dac_unit
xbit3_2 out vdd on3 off3 nbias ncas src vss dac_unit
xbit3_3 out vdd on3 off3 nbias ncas src vss dac_unit
xbit3_4 out vdd on3 off3 nbias ncas src vss dac_unit
xbit3_5 out vdd on3 off3 nbias ncas src vss dac_unit
xbit3_6 out vdd on3 off3 nbias ncas src vss dac_unit
xbit3_7 out vdd on3 off3 nbias ncas src vss dac_unit
xbit3_8 out vdd on3 off3 nbias ncas src vss dac_unit
xbit2_1 out vdd on2 off2 nbias ncas src vss dac_unit
xbit2_2 out vdd on2 off2 nbias ncas src vss dac_unit
xbit2_3 out vdd on2 off2 nbias ncas src vss dac_unit
xbit2_4 out vdd on2 off2 nbias ncas src vss dac_unit
xbit1_1 out vdd on1 off1 nbias ncas src vss dac_unit
xbit1_2 out vdd on1 off1 nbias ncas src vss dac_unit
xbit0_1 out vdd on0 off0 nbias ncas src vss dac_unit

* WIRE LOADS
cwon3 on3 vss 3f $ estimated route to the eight MSB units' switch gates
cwoff3 off3 vss 3f $ as cwon3
cwon2 on2 vss 2f $ estimated route to four units' switch gates
cwoff2 off2 vss 2f $ as cwon2
cwon1 on1 vss 1.5f $ estimated route to two units' switch gates
cwoff1 off1 vss 1.5f $ as cwon1
cwon0 on0 vss 1f $ estimated route to the LSB unit's switch gates
cwoff0 off0 vss 1f $ as cwon0
cwout out vss 3f $ estimated route joining the 15 units' outputs
cwsrc src vss 3f $ the footer's route under the 16 units
.ends dac
