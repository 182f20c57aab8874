* Limiting post-amplifier: complementary input pairs stacked on one current, a differential resistive load and
* common-mode feedback. The load's centre tap cm and the feedback pair's input sense are joined one level up.
* In power-down (en low, pd high) the bias branch is opened and every tail's gate is pulled to its rail.
.subckt limamp inp inn outp outn cm sense nbias en pd vdd vss

* BIAS BRANCH
* Four copies of the DAC unit sink take 10 uA from nbias, so the tails follow the slice's reference current.
xfeed1 pdiode nbias feedsrc vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ DAC unit sink copy, 2.5 uA
xfeed2 pdiode nbias feedsrc vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ DAC unit sink copy, 2.5 uA
xfeed3 pdiode nbias feedsrc vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ DAC unit sink copy, 2.5 uA
xfeed4 pdiode nbias feedsrc vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ DAC unit sink copy, 2.5 uA
xfeedfoot feedsrc en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 um a unit sink, as the bias's footers; opens the branch in power-down
xpdiode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one pfet tail finger at 10 uA
xpcopy ndiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xpdiode
xndiode ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one nfet tail finger at 10 uA, wide for a low VDSAT

* POWER-DOWN CLAMPS
* With the branch open the diodes' gates would drift towards their rails only as fast as leakage lets them,
* and the tails, 15 to 55 times the diodes, would leak in proportion; the clamps take them there at once.
xpdup pdiode en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width: no current in either state, only the gate to turn off
xnddn ndiode pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, as xpdup
xncmdn ncm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, as xpdup; the feedback tail's gate
xrefhead vrtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ opens the vref divider; about 0.8 mV at its 3 uA, 0.2 mV at vref: at W = 2 the 1 mV at vref took the nfet tail margin below 0 at ss_cold

* TAILS
xtp tailp pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=220 l=0.5 nf=10 ad=31.9 as=38.28 pd=222.9 ps=267.48 $ 55 fingers of xpdiode, 0.55 mA; wide for 0.1 V VDSAT at ss_cold
xtn tailn ndiode vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ 15 fingers of xndiode, 0.15 mA; the feedback adds the rest
xtc tailn ncm vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=12 ad=26.1 as=30.45 pd=183.48 ps=213.06 $ 0 to 0.45 mA from the feedback

* INPUT PAIRS
* Each device of a pair is two instances, so that each draws its own mismatch.
xn1a outn inp tailn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 8 um2 a half, 1.9 mV pair sigma; L=0.5 for the lower Vt at ss_cold
xn1b outn inp tailn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as xn1a
xn2a outp inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as xn1a
xn2b outp inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as xn1a
xp1a outn inp tailp vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 nf=8 ad=3.77 as=4.7125 pd=28.32 ps=35.4 $ 9.1 um2 a half, 3.6 mV pair sigma; weak inversion for gain alone at ss_cold
xp1b outn inp tailp vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 nf=8 ad=3.77 as=4.7125 pd=28.32 ps=35.4 $ as xp1a
xp2a outp inn tailp vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 nf=8 ad=3.77 as=4.7125 pd=28.32 ps=35.4 $ as xp1a
xp2b outp inn tailp vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 nf=8 ad=3.77 as=4.7125 pd=28.32 ps=35.4 $ as xp1a

* KEEPERS
* The stacked current must pass both pairs' rails. Where a pair runs out of headroom, its tail's current
* reaches the outputs through a keeper pair instead, split equally, so that no tail starves.
xkp1 tailp vkp outp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ weak inversion, VSG near xkpdiode's
xkp2 tailp vkp outn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ as xkp1
xkn1 outp vkn tailn vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ weak inversion, VGS near xkndiode's
xkn2 outn vkn tailn vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ as xkn1

* KEEPER LEVELS
* Each keeper gate sits an lvt VGS and a resistor drop inside its rail, so that the keepers take over
* just before the tail runs out of headroom, at every corner.
xkpdiode kpd kpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, tracks the keepers' VSG
xrkp_1 kpd rkp_1 vss sky130_fd_pr__res_high_po w=0.35 l=16.76 $ 65 kohm in four segments, 0.33 V at 5 uA; 0.2 V starved the pfet tail at ss_cold. 70 um of body less three added heads of 0.984 um
xrkp_2 rkp_1 rkp_2 vss sky130_fd_pr__res_high_po w=0.35 l=16.76 $ as xrkp_1
xrkp_3 rkp_2 rkp_3 vss sky130_fd_pr__res_high_po w=0.35 l=16.76 $ as xrkp_1
xrkp_4 rkp_3 vkp vss sky130_fd_pr__res_high_po w=0.35 l=16.76 $ as xrkp_1
xkpsink vkp ndiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half an nfet tail finger, 5 uA
xknsource vkn pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a pfet tail finger, 5 uA
xrkn_1 vkn rkn_1 vss sky130_fd_pr__res_high_po w=0.35 l=11.76 $ 22.5 kohm in two segments, 0.11 V at 5 uA; 0.18 V robbed the nfet pair of 3 dB at ss_cold, and at L = 24 in one piece the nfet tail margin there read -0.024 mV. 24.5 um less one added head
xrkn_2 rkn_1 knd vss sky130_fd_pr__res_high_po w=0.35 l=11.76 $ as xrkn_1
xkndiode knd knd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, tracks the keepers' VGS

* COMMON-MODE FEEDBACK
* An nfet pair compares the centre tap with vref. The sense side's current, mirrored and 11.25 times larger,
* joins the nfet tail. vref is a quarter of the way from an lvt VGS to vdd, 0.84 to 0.97 V over the corners,
* which keeps the comparator out of its slow region at ss_cold and the pfet pair out of triode at ff_hot.
xrref1_1 vrtop rref1_1 vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ 0.27 Mohm in sixteen segments, 287 um of body less fifteen added heads
xrref1_2 rref1_1 rref1_2 vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ as xrref1_1
xrref1_3 rref1_2 rref1_3 vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ as xrref1_1
xrref1_4 rref1_3 rref1_4 vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ as xrref1_1
xrref1_5 rref1_4 rref1_5 vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ as xrref1_1
xrref1_6 rref1_5 rref1_6 vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ as xrref1_1
xrref1_7 rref1_6 rref1_7 vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ as xrref1_1
xrref1_8 rref1_7 rref1_8 vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ as xrref1_1
xrref1_9 rref1_8 rref1_9 vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ as xrref1_1
xrref1_10 rref1_9 rref1_10 vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ as xrref1_1
xrref1_11 rref1_10 rref1_11 vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ as xrref1_1
xrref1_12 rref1_11 rref1_12 vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ as xrref1_1
xrref1_13 rref1_12 rref1_13 vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ as xrref1_1
xrref1_14 rref1_13 rref1_14 vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ as xrref1_1
xrref1_15 rref1_14 rref1_15 vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ as xrref1_1
xrref1_16 rref1_15 vref vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ as xrref1_1
xrref2_1 vref rref2_1 vss sky130_fd_pr__res_high_po w=0.35 l=15.18 $ a quarter of the divider in six segments, 96 um less five added heads
xrref2_2 rref2_1 rref2_2 vss sky130_fd_pr__res_high_po w=0.35 l=15.18 $ as xrref2_1
xrref2_3 rref2_2 rref2_3 vss sky130_fd_pr__res_high_po w=0.35 l=15.18 $ as xrref2_1
xrref2_4 rref2_3 rref2_4 vss sky130_fd_pr__res_high_po w=0.35 l=15.18 $ as xrref2_1
xrref2_5 rref2_4 rref2_5 vss sky130_fd_pr__res_high_po w=0.35 l=15.18 $ as xrref2_1
xrref2_6 rref2_5 knd vss sky130_fd_pr__res_high_po w=0.35 l=15.18 $ as xrref2_1
xtea tailea ndiode vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four nfet tail fingers, 40 uA, so that xncm's pole sits well above the loop's unity gain
xeas pm sense tailea vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ weak inversion for loop gain
xear vdd vref tailea vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ as xeas
xpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirror for the sense side
xpmc ncm pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xpm
xncm ncm ncm vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ xtc is 11.25 times larger
xccm1 cm vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 $ a quarter of 4 pF, dominant pole of the common-mode loop; 0.5 pF left it ringing; the kit's MIM is at most 30 um a side
xccm2 cm vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 $ as xccm1
xccm3 cm vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 $ as xccm1
xccm4 cm vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 $ as xccm1
xccmos vss cm vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=4 nf=6 ad=34.8 as=34.8 pd=242 ps=242 $ about 7 pF of gate, inverted at cm, beside the MIM; with 4 pF alone the output common mode wandered 180 mV with the bit pattern at ss_cold and the loop had 36 degrees

* LOAD
xrp outp cm vss sky130_fd_pr__res_high_po w=1.41 l=5.4 $ 1.3 kohm, 728 MHz at ss_cold with the comparator as load
xrn outn cm vss sky130_fd_pr__res_high_po w=1.41 l=5.4 $ as xrp

.ends limamp
