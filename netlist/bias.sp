* Wide-swing cascoded NMOS bias mirror for the threshold DAC.
.subckt bias iref nbias ncas vdd vss

* REFERENCE BRANCH
* Four copies of the DAC unit sink and cascode carry the 10 uA, so the mirror ratio is 4:1 by construction.
xrefcas1 iref ncas refmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the DAC cascode
xrefcas2 iref ncas refmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the DAC cascode
xrefcas3 iref ncas refmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the DAC cascode
xrefcas4 iref ncas refmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the DAC cascode
xrefsink1 refmid iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of the DAC unit sink
xrefsink2 refmid iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of the DAC unit sink
xrefsink3 refmid iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of the DAC unit sink
xrefsink4 refmid iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of the DAC unit sink

* NBIAS FILTER
xrfilt iref nbias vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm keeps the filter capacitor out of the reference loop
xcnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, kT/C of 45 uV rms at the DAC gates

* CASCODE LEVEL BRANCH
xfeed pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ unit sink copy, 2.5 uA for the level branch
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 10.5 from sizing/gmid.py at tt, lvt for headroom at 1.62 V
xpmirror ncas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the diode, VDSAT 0.15 V at tt
xlevel ncas ncas levelmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the DAC cascode so ncas tracks its VGS
* The level sits one cascode VGS above a triode FET and a poly resistor in series. The resistor's share stays near 0.21 V over corners while the FET's grows with the sink VDSAT, so the sink VDS runs from 0.28 V at ss_cold to 0.35 V at ff_hot.
xdrop levelmid ncas dropmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode, 0.15 V at tt
xrdrop dropmid vss vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 81 kohm, 0.21 V at 2.6 uA
xcncas ncas vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF for the cascode and switch gates

* WIRE LOADS
cwrefmid refmid vss 2f
cwpgate pgate vss 2f
cwlevelmid levelmid vss 0.5f
cwdropmid dropmid vss 1f
.ends bias
