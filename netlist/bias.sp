* Wide-swing cascoded NMOS bias mirror for the threshold DAC.
* In power-down (en low, pd high) the reference and level branches are opened at their feet, the filter
* is parted from iref, and nbias and ncas float on their capacitors, so that the levels are held.
.subckt bias iref nbias ncas en pd vdd vss

* REFERENCE BRANCH
* Four copies of the DAC unit sink and cascode carry the 10 uA, so the mirror ratio is 4:1 by construction.
xrefcas1 iref ncas refmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the DAC cascode
xrefcas2 iref ncas refmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the DAC cascode
xrefcas3 iref ncas refmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the DAC cascode
xrefcas4 iref ncas refmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the DAC cascode
xrefsink1 refmid iref refsrc vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of the DAC unit sink
xrefsink2 refmid iref refsrc vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of the DAC unit sink
xrefsink3 refmid iref refsrc vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of the DAC unit sink
xrefsink4 refmid iref refsrc vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of the DAC unit sink
xreffoot refsrc en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 um a unit sink, as the DAC's footer, so that both drops match; with the input switch, holds nbias in power-down

* NBIAS FILTER
* With the reference branch open, iref rises to the reference's source; the switch keeps it off nbias.
xfsn iref en filtin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ filter switch; carries no DC current, so its few kohm only add to xrfilt
xfsp iref pd filtin vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its complement, at the least lvt length: at ss_cold iref sits near 0.9 V, where the nfet alone hardly conducts
xrfilt filtin nbias vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm keeps the filter capacitor out of the reference loop
xcnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, kT/C of 91 uV, 0.07% of a unit's current; beside the sinks' 1.3 pF of gate, about a quarter of what a restart charges

* CASCODE LEVEL BRANCH
* The branch runs at 10 uA, four times the DAC unit's current through four copies of each device, so
* that a restart charges ncas within tens of nanoseconds.
xfeed1 pgate nbias feedsrc vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ unit sink copy, 2.5 uA
xfeed2 pgate nbias feedsrc vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ unit sink copy, 2.5 uA
xfeed3 pgate nbias feedsrc vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ unit sink copy, 2.5 uA
xfeed4 pgate nbias feedsrc vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ unit sink copy, 2.5 uA
xfeedfoot feedsrc en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xreffoot, opens the level branch in power-down
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four times the 2.5 uA design, gm/ID 10.5, lvt for headroom at 1.62 V
xpmirror ncas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches the diode, VDSAT 0.15 V at tt
xpgup pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the mirror's gate to vdd in power-down, so that xpmirror is off and not leaking into ncas
xlevel1 ncas ncas levelmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the DAC cascode so ncas tracks its VGS
xlevel2 ncas ncas levelmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the DAC cascode
xlevel3 ncas ncas levelmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the DAC cascode
xlevel4 ncas ncas levelmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the DAC cascode
* The level sits one cascode VGS above a triode FET and a poly resistor in series. The resistor's share stays near 0.19 V over corners while the FET's grows with the sink VDSAT, so the sink VDS runs from 0.26 V at ss_cold to 0.35 V at ff_hot (bias bench, code 15).
xdrop levelmid ncas dropmid vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=4.00 ps=4.00 $ triode, 0.15 V at tt; four times the 2.5 uA design's 0.42 um
xrdrop dropmid dropfoot vss sky130_fd_pr__res_high_po w=0.35 l=18 $ about 19 kohm, 0.19 V at 10 uA; at l=20 the level sat 21 mV higher, and the on-switch margin at code 15 was -0.95 mV at ff_hot_rchigh (make crossings)
xdropfoot dropfoot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the level's path to vss in power-down, so that ncas is held; about 2 mV at 10 uA
xcncas ncas vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF; with the cascode and switch gates on it, charged from 0.05 to 1 V in about 35 ns by the 10 uA (wake bench, tt)

* WIRE LOADS
cwrefmid refmid vss 2f $ estimated route joining the four reference cascodes and sinks
cwpgate pgate vss 2f $ estimated route joining the level mirror's gates and feeds
cwlevelmid levelmid vss 0.5f $ the short joint under the level cascodes
cwdropmid dropmid vss 1f $ the joint between the triode FET and the drop resistor's head
cwfiltin filtin vss 0.5f $ the switch sits at the filter resistor's head
cwrefsrc refsrc vss 1f $ the footer sits under the reference sinks
cwfeedsrc feedsrc vss 1f $ as cwrefsrc
cwdropfoot dropfoot vss 0.5f $ the joint between the drop resistor and its footer
.ends bias
