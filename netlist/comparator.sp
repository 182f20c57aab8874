* Thyristor-based dynamic comparator with complementary input pairs, evaluating while clk is high.
* Topology after "A 0.6 V rail-to-rail regenerative comparator with a thyristor-based latch", section on the proposed comparator.
.subckt comparator inp inn clk s_n r_n vdd vss

* CLOCK INVERTERS
xmc1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.75 ns at ss_cold CM 0.65 V against 0.8 ns at half width
xmc2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for equal edges
xmc3 clki clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the nfet tail and the o2 resets
xmc4 clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the nfet for equal edges

* TAILS
xmtp tailp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 30 mV drop at ss_cold CM 0.65 V, where the pair sets the current
xmtn tailn clki vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ under 10 mV drop at ss_cold CM 0.65 V

* INPUT PAIRS
* The pfet pair charges o1p from inn and o1n from inp, because the higher input gives the lower pfet current.
xmp1 o1p inn tailp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 6 um2 for 3.4 mV pair sigma, L=0.15 for |Vt| 0.93 V against 1.11 V at L=0.5 (gmid.py, ss_cold)
xmp2 o1n inp tailp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xmp1
xmn1 o2p inp tailn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 6 um2 for 3.2 mV pair sigma, L=0.5 for Vt 0.60 V against 0.68 V at L=0.15 (gmid.py, ss_cold)
xmn2 o2n inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as xmn1

* RESET
* A fired thyristor holds itself on, so each reset device must overpower the thyristor device on its node.
xmr1 o1p clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xmt2, a W=6 xmt2 stayed fired through reset
xmr2 o1n clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmr1
xmr3 o2p clki vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers xmt1
xmr4 o2n clki vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmr3

* THYRISTORS
xmt1 o2p o1p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2 for about 2 mV at the input
xmt2 o1p o2p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.05 um2, lvt fires with o2p only 0.59 V down at ss_cold
xmt3 o2n o1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1
xmt4 o1n o2n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmt2

* OUTPUT LATCH
xml1 yp o2p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.4 um2, sigma 4.0 mV against 4.7 mV at half width, 12 samples at ss_cold
xml2 yn o2n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xml1
xml3 ap an yp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, the latch took 1.23 ns at ss_cold on standard devices
xml4 an ap yn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xml3
xml5 ap an vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, as xml3
xml6 an ap vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xml5
xml7 ap clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, a whole reset phase to clear
xml8 an clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xml9 yp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
xml10 yn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width

* OUTPUT INVERTERS
* s_n and r_n are buffered because the SR latch loads them by its state, and that load tipped the bare latch towards its last decision.
xmo1 s_n ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a NAND input and 3 fF of route
xmo2 s_n ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
xmo3 r_n an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmo1
xmo4 r_n an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmo2

.ends comparator
