* Power-down control: the pdn pin buffered to both polarities, and a latched gate that stops the
* comparator's clock. pdn is low to power down; en follows pdn and pd is its complement.
.subckt pdctl pdn clk en pd clk_g vdd vss

* PDN BUFFER
* pdn is a static CMOS level; the buffer's speed matters only against the 200 ns wake.
xpdn pd pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the post-amplifier's clamps, its vref header and xenn, about 15 fF
xpdp pd pdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
xenn en pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the footers and switches of the TIAs, DAC, bias and post-amplifier, about 0.25 pF, in under 1 ns
xenp en pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for equal edges

* CLOCK GATE
* m, the gate's enable, may rise only while clk is low and fall only while clk_g is low, so that pdn
* changing during an evaluation neither cuts it short nor starts one late: the SR latch is left holding
* the last whole decision. No node that vdd drives follows clk in power-down: clk reaches gates only, so
* a running clock draws no supply current then.
xup2 mu pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets m while not powered down
xup1 m clk mu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ and only while clk is low
xdn1 m gn md vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears m only while clk_g is low
xdn2 md pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ and powered down
xmn mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, static
xmp mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
* The keeper's low side is cut while clk is low, when the pfet stack may set m, so that the stack never
* fights it: a long nfet keeper alone held m at 0.6 V against the stack at ss_cold, and the clock never started.
xkn m mb kx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long and weak: it only holds m
xkc kx clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on only while clk is high
xkp m mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long, so that the nfet stack above overpowers it at every corner
* AND of clk and m: a NAND with clk on the output side of its stack, the faster input, then an inverter.
xap1 gn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as strong as the stack below
xap2 gn m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xap1
xan1 gn clk ax vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, each as wide as the inverter's nfet
xan2 ax m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xan1
xgn clk_g gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the comparator's clock input, whose first inverter is 2 and 4 um wide
xgp clk_g gn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for equal edges

* WIRE LOADS
cw_m m vss 0.5f
cw_gn gn vss 1f
cw_kx kx vss 0.2f
.ends pdctl
