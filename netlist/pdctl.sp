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
* m, the gate's enable, is set as soon as pd falls, and cleared only while clk_g is low. It does not
* clear at once, and once its clear has begun nothing holds clk off: pdn falling shortly before a
* rising clk edge can pass a shortened pulse to clk_g, and the SR latch then holds either the last
* whole decision or the bit of that shortened evaluation. A wake-up may start the first evaluation
* late, inside a clock-high phase; the wake rows count bits from there. Set without waiting for clk, m
* is 1 in an operating point with the clock held high, so that the benches' AC and noise runs see the
* comparator in evaluation. No node that vdd drives follows clk in power-down: clk reaches gates and
* the pass gate's open diffusions only, so a running clock draws no supply current then.
xup m pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets m while not powered down; nothing pulls m down then
xdn1 m gn md vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears m only while clk_g is low
xdn2 md pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ and powered down
xmn mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, static
xmp mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
* The keeper holds m low in power-down and high while a power-down waits for clk_g to fall. Its low
* side is cut while not powered down, so that it never fights xup: a keeper that xup's stack had to
* overpower held m at 0.6 V at ss_cold, and the clock never started.
xkn m mb kx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long and weak: it only holds m
xkc kx pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on only while powered down
xkp m mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, long, so that the nfet stack above overpowers it at every corner

* CLOCK PASS GATE
* clk reaches the comparator through a transmission gate, on while m is high, and clk_g is held low
* while it is off. From clk to clk_g into 15 fF at tt it takes 9 ps rising and 27 ps falling; a gate of
* logic (a NAND and an inverter) took 78 and 99 ps, which moved the comparator's reset kick on the
* post-amplifier's outputs into the early eye.
xtgn clk_g m clk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W = 4, so that the pass gate adds little delay to the clock source's 200 ohm
xtgp clk_g mb clk vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the nfet, for equal rise and fall
xgoff clk_g mb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the comparator in reset while the gate is off
* gn is high while clk_g is low: it lets the nfet stack clear m.
xgnn gn clk_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width: it drives one gate
xgnp gn clk_g vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* WIRE LOADS
cw_m m vss 0.5f $ estimated route of the enable between its stacks, keeper and the pass gate's gates
cw_gn gn vss 0.5f $ estimated route from the small inverter to xdn1's gate
cw_kx kx vss 0.2f $ the short joint between the keeper's two nfets
.ends pdctl
