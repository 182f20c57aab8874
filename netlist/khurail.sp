* Khurail receiver slice: main and dummy TIA, threshold DAC, bias, limiting post-amplifier, thyristor comparator, SR latch
* and power-down control.

* FRONT END
* Both TIA gates are ports, so that a bench can open either loop between in and gate. The main TIA
* has a supply port of its own for its current. pdn low powers the slice down.
.subckt front pd_in main_gate tia_out ref_in ref_gate ref_out clk iref d3 d2 d1 d0 pdn data data_n vdd_main vdd vss

* POWER-DOWN CONTROL
xpdctl pdn clk en pd clk_g vdd vss pdctl

* MAIN TIA
xmain pd_in main_gate tia_out en vdd_main vss tia

* DUMMY TIA
xdummy ref_in ref_gate ref_out en vdd vss tia
xcdum ref_in vss sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 $ 169 fF at cap low, with the DAC output 200 fF

* THRESHOLD
xdac ref_in d3 d2 d1 d0 nbias ncas en vdd vss dac
xbias iref nbias ncas en pd vdd vss bias

* POST-AMPLIFIER
xlim tia_out ref_out lim_p lim_n lim_cm lim_cm nbias en pd vdd vss limamp $ cm and sense joined here; a bench opens them

* DECISION
xcomp lim_p lim_n clk_g s_n r_n vdd vss comparator
xlatch s_n r_n data data_n vdd vss sr_latch

* WIRE LOADS
cw_pd_in pd_in vss 5f $ estimated route from the pad to the main TIA's input
cw_ref_in ref_in vss 5f $ estimated route joining the dummy TIA's input, cdum and the DAC output
cw_tia_out tia_out vss 5f $ short route from the TIA to the post-amplifier beside it
cw_ref_out ref_out vss 5f $ as cw_tia_out
cw_lim_p lim_p vss 10f $ the route to the comparator, which the TIA outputs carried before
cw_lim_n lim_n vss 10f $ as cw_lim_p
cw_s_n s_n vss 3f $ estimated route from the comparator to the SR latch
cw_r_n r_n vss 3f $ as cw_s_n
cw_clk_g clk_g vss 3f $ the gate sits beside the comparator's clock input
cw_en en vss 20f $ the route to the footers and switches across the slice
cw_pd pd vss 10f $ the route to the post-amplifier
.ends front

* SLICE
.subckt khurail pd_in clk iref d3 d2 d1 d0 pdn data data_n vdd vss
xfront pd_in pd_in tia_out ref_in ref_in ref_out clk iref d3 d2 d1 d0 pdn data data_n vdd vdd vss front
.ends khurail
