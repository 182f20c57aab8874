Design notes
============

Failures met while the first-cut slice was designed, each with its cause and fix. Figures are from the schematic.

Steering switch out of saturation
---------------------------------

The DAC's on-switch, with its gate at vdd, needed a Vt above 1 V to stay saturated with ``out`` at 0.7 V. We now run the switch drivers from ``ncas``, with their PMOS wells at ``ncas``, and the switches are nfet_01v8_lvt at W=3, L=0.5.

Cascode level that did not track
--------------------------------

A single diode, or a diode over a triode device, moved ``ncas`` by about 30 mV over the corners where 130 mV was needed, leaving 60 mV of margin at ss_cold. The level is now a cascode-replica diode over a triode device and an 81 kohm res_high_po in series. The smallest margin in ``bias`` is 94, 93 and 79 mV at tt, ss_cold and ff_hot.

Level-branch mirror without headroom
------------------------------------

pfet_01v8 has an abs(Vt) of about 1.1 V at ss_cold, which left the level-branch mirror no headroom at 1.62 V. The mirror uses pfet_01v8_lvt.

Inline comments in netlists
---------------------------

ngspice does not read ``*`` after a device as a comment. In one trial ``... * a reason w=3`` set W to 3 without an error. Every size reason now follows ``$``.

Comparator state with the clock held
------------------------------------

With the clock held, the comparator's output latch and the SR latch have more than one operating point. At sf, 1.62 V, -40 C the first operating-point solve fails in reset and gmin stepping ignores nodesets, so the latches can sit at a metastable point. The TIA figures are the same to every printed digit in either state, because the TIA outputs see only the input pairs, so the TIA benches do not force the state. The check was run at tt, ss_cold and sf_cold.

DAC noise above the estimate
----------------------------

The DAC at code 10 adds a flat 2.6 pA/sqrt(Hz) at the dummy input, about 1.5 times the density of Rf, where half was estimated. The long nfet_01v8 sinks at gm/ID 8 show a noise factor near 2.1 in the kit model. Going to gm/ID 6 would save about 13% and cost about 70 mV of cascode margin, so the sinks were kept. ``tia_noise`` prints ``in_dummy_rms_na`` (121 nA rms at tt, an estimate from ``.noise``), and the model must take that figure.

Decisions that repeated the last one
------------------------------------

The first comparator drove ``s_n`` and ``r_n`` straight from its output latch. At common modes of 0.2 V and vdd-0.2 V every decision repeated the previous one, because the SR latch loads its inputs by its state and that load tipped the output latch. Inverters now buffer ``s_n`` and ``r_n``, and the latch nodes are precharged low with PMOS inputs driven from the o2 nodes.

Slow output latch at ss_cold
----------------------------

An output latch on standard devices took 1.23 ns at ss_cold and high common mode, against the 1.0 ns design budget, because its devices sat near threshold. The latch now uses lvt devices and the clock inverters were doubled, which gives 0.51 to 0.76 ns over the common-mode sweep at ss_cold (``comparator_sweep``).

Thyristors held on through reset
--------------------------------

With larger thyristor devices (PMOS W=6, NMOS W=4) a fired thyristor stayed on against the reset devices, and every offset search ended at the +-40 mV ends of its range. The thyristor devices are kept near 1 um2 so that the reset devices overpower them.

Comparator input capacitance over its budget
--------------------------------------------

In evaluation each comparator input presents 76 to 95 fF, where about 70 fF was budgeted, and the change from reset is 40 to 60 fF, not 14 fF. The input devices are already at the 6 um2 floor for offset. The TIA benches load the TIA with the real comparator at both clock levels, so the TIA rows carry this load.

Input pair shorted in the first drawing
---------------------------------------

LVS found ``inp`` and ``inn`` on one net. The gate stubs of the two pfet pair rows met at the same x on the tracks shared between the rows. There are now four gate tracks between the rows of each pair, and each row reaches only its own two.

Contacts off the manufacturing grid
-----------------------------------

Both decks flagged licon.2, licon.3, ct.1 and ct.2 in the tap columns. The contact centres fell half a 5 nm step off the grid, and rounding gave alternating 0.165 um sizes and spaces. The script now snaps the centre of each contact column before stepping.

Implant gaps and via spacing
----------------------------

Each tap column's nsdm or psdm stopped 0.05 um short of the rail's implant (nsdm.1, psdm.1). The column implant is now carried on to the rail. A tail drain via sat 0.16 um from a pair source via on the same track (via.2), so a via is skipped where another on the same track lies within 0.32 um. A side-net via stood 0.09 um from the end of a pair track of the same net (m2.2), and the mcons at the ends of the tap columns reached the end of their metal1 (m1.5). The side tracks were moved below the pair tracks, and the mcons start 0.06 um in from the ends.

Pair dummies on the tail diffusion
----------------------------------

A dummy finger gate-tied to a rail could not share the end diffusion of a pair row, because that diffusion is ``tailp`` or ``tailn``. The dummy would join two nets and LVS would not drop it as shorted. The dummies are separate islands 0.3 um beyond each row end, with source, drain and gate on the tap column.

Drawn comparator twice as slow
------------------------------

The first drawing had 284 fF of wiring, with the thyristors, resets and output latch in bands above and below the pairs and their nets on 20 to 30 um vertical lines. The common-mode sweep at ss_cold went from 0.756 ns on the schematic to 1.434 ns extracted. These devices now sit beside the pairs, over and under the middle channel that carries all their nets. The wiring fell to 238 fF (245 fF after the balancing below) and the sweep's worst delay to 1.197 ns at 0.70 V (``signoff sim signoff/khurail.toml comparator_sweep --corner ss_cold``, extracted). That is still above the 1.0 ns design budget, though well inside the 2.0 ns limit, and every decision sets the SR latch. Zeroing the wiring of any one net group (ap/an, o1, o2 or the clocks) in a copy of the extracted netlist saved only 0.13 to 0.17 ns, so the rest of the gap is not in the routes.

Lane coupling that decided every bit one way
--------------------------------------------

In the second drawing the middle-channel lanes ran in the order clki, ap, an, clkb. ``ap`` coupled mostly to clki and ``an`` mostly to clkb (3 fF against 0.3 fF), and 33 decisions of the comparator bench went to ``s_n`` whatever the sign. Spacing the lanes apart only brought it to 26. ``ap`` and ``an`` now swap lanes at the axis, so each sees both clock lanes alike, and the bench gives no wrong decision, with a nominal offset of 0.19 mV at ss_cold (``signoff sim signoff/khurail.toml offset --corner ss_cold --samples 0``, extracted, on that drawing).

Systematic offset of the drawing at ff_hot
------------------------------------------

The first drawing that met the delay had a nominal offset of 2.08 mV at ff_hot, against the +-2 mV of ``comparator_offset_nominal`` (1.04 mV at tt, 0.19 mV at ss_cold). In copies of the extracted netlist whose couplings were averaged with their mirror twins, the offset fell to 0.07 mV with every coupling averaged and to 0.01 mV with only the couplings of ``ap`` and ``an`` to the non-clock nets averaged. About 1.6 mV of it came from 0.03 fF more on ``ap``-``o2p`` than on ``an``-``o2n``. The output latch decides early at ff_hot, so it is very sensitive to its own load. The cause was the pair lines at the sides: ``o2p``'s line ended one track nearer the latch lanes than ``o2n``'s, and the input lines had the same shift. A latch crossing where one net stepped twice and the other once added about 0.06 fF to the rails on one side.

Each pair line and input line now covers all four track levels on both sides, with a via on each, although each side joins only two. The input gate tracks alternate between the rows, and the short drain tracks run to the row ends so that the clock trunks cross both twins alike. In the latch crossing each net steps once over a swap track of its own, and the clkb trunk loops round the crossing. The nominal offset is now 0.13, -0.01 and 0.30 mV at tt, ss_cold and ff_hot, and the sweep's worst delay at ss_cold rose by 7 ps to 1.204 ns (both extracted, ``signoff sim``). Of the 11 drawings tried, one that met the row only through cancelling errors was set aside.

Two-pole fit that came out unstable
-----------------------------------

The first fit of Zt0, wn and Q refused every TIA response as not a stable two-pole. The columns of its least-squares problem held 1, s and s^2 at up to 10 GHz, some 20 decades apart, so the solver dropped the small ones. The frequency is now scaled by the top of the band before the solve. The fit returns a known Q and wn within 1% (``tests/test_model.py``).

Early eye with the clock-low fit
--------------------------------

Fitted to the main TIA's response with the comparator clock low, the model put the eye 0.4 ns into the bit at 116.4 mV against 97.3 mV on the transistors at ss_cold (20% high), and 7% high at tt. The bit's edge passes while the comparator evaluates, because the clock falls only 0.3 ns into the bit, and the input pairs load ``tia_out`` more then. Fitted to the clock-high response the model gives 102.3 mV (5.2%), which is what the ``model`` bench uses. Both fits were made from ``bench/model_tia.sp`` and the chain run at each corner (``signoff sim signoff/khurail.toml chain --corner ss_cold``), schematic TIA and extracted comparator.

Circuit fault that the model must follow
----------------------------------------

With the TIA's feedback resistor drawn four times long, the transistor eye 0.4 ns into the bit is closed (-321 mV at tt, -410 mV at ss_cold), and the model bench stopped because a relative error from a closed eye was refused. signoff counts a stopped bench as no catch. The error is now taken over the magnitude of the transistor eye, so a closed eye compares too, and only an eye of exactly zero is refused. The planted fault is then caught by ``model_early_eye`` at 19.1% at ss_cold, where the lit level compresses (``signoff run signoff/khurail.toml``, faults). The settled eye missed by only 8.1% there, so ``model_eye`` alone would not have caught it. Leaving ``cf`` out was tried first and is not a catch, because the model follows it: early-eye errors of 1.8, 4.1 and 1.0% at tt, ss_cold and ff_hot (``signoff sim signoff/khurail.toml model --samples 0`` on a patched copy).

Threshold error with no mismatch at ss_cold
-------------------------------------------

The slice's threshold with no mismatch sits 0.44 uA low at ss_cold, about 1.6 mV at the slicer, while the ``offset`` bench gives -0.01 mV there. At an operating point of ``bench/threshold.sp`` with 25 uA the TIA outputs differ by only 0.32 mV, so the rest comes from the decision inside the slice, where the common mode is about 0.885 V and the inputs are driven by the TIAs rather than through 300 ohm at vdd/2. It is well inside the trim range and is carried by the model as part of each die's threshold error.

TIA re-sized for both rates
---------------------------

The first TIA took 1.84 mA at tt for a bandwidth of 868 MHz or more, nearly five times what 250 Mb/s needs, and left no room in the power limit for a post-amplifier. We scaled the inverter down by about 2.6 (nfet_01v8_lvt W=9, pfet_01v8_lvt W=24) and lengthened Rf to 26 um (6.27 kohm at tt), keeping ``cf``. The smaller gates also take about 100 fF off the input, so the bandwidth fell by less than Rf grew. ``sizing/tia_inverter.py`` prints the operating point and the design targets at the corners and the worst crossings. The same cell with a narrower Rf (0.69 um by 12.7 um) gave the same figures to within 0.3 dB and 40 MHz and was not kept, and a 0.60 mA variant (W=7.5 and 20) left only 3 degrees over the 55 degree target at ``ss_cold_rclow`` (``signoff sim`` of ``tia_ac``, ``tia_loop`` and ``tia_noise`` at the corners and crossings, schematic TIA, extracted comparator).

Early instant on the eye's crossing
-----------------------------------

After the re-size the early-eye rows still compared the eyes 0.4 ns into the bit. There the transistor eye at tt was only 8% open (22.9 mV of 280 mV at 250 Mb/s), so the relative error measured the timing of the eye's crossing and read 35.4, 27.5 and 18.9% at tt, ss_cold and ff_hot, although the fitted Zt(s) followed the AC response to within 0.6 ps of group delay at tt and the model eye was within 4% one step later. The early instant now sits 0.5 ns into the bit at both rates, where the tt eye is about half open again (47% at 250 Mb/s and 49% at 500 Mb/s), as the early-eye row was placed for the first TIA. Figures from ``signoff sim signoff/khurail.toml model --samples 0`` at each corner with the eye read offline at 0.1 ns steps from its chain records (schematic TIA, extracted comparator).

Kickback in the early eye at 500 Mb/s
-------------------------------------

At ss_cold and 500 Mb/s the transistor eye early in the bit is much smaller than the model's, while the settled eyes differ by 2.5% (320.4 mV on transistors, 312.3 mV in the model). The comparator decides about 0.95 ns after the rising edge there and the clock falls at 1.0 ns, so both kicks land 0.35 to 0.4 ns into the next bit, and the re-sized TIA, with about 2.4 kohm at its output at ss_cold, settles them slowly. After a dark decision the slicer input sits about 44 mV below the model at that instant. The model leaves kickback out. Three attempts were recorded, all with the ``model`` bench's runs at ss_cold (schematic TIA, extracted comparator):

* early instant 0.4 ns (0.2 UI) into the bit: model -25.9 mV against -79.7 mV on transistors, 67.5%;
* 0.5 ns into the bit, where the tt eye is half open: 94.3 mV against 56.6 mV, 66.6%;
* 0.5 ns into the bit with Zt(s) fitted to the clock-low response, since that instant falls after the clock's falling edge: 142.3 mV, 151%.

The row ``model_early_eye_500`` stays on the pending list with 66.6% at ss_cold. It is met at tt and ff_hot. The limiting post-amplifier, which keeps the comparator's kickback off the TIA outputs, is the fix. With the post-amplifier in the path the row compares the slicer input, and it is met: 8.48, 2.95 and 5.19% at tt, ss_cold and ff_hot (clean-clone ``signoff run signoff/khurail.toml``).

Clock phase at 500 Mb/s
-----------------------

The 500 Mb/s clock first rose 1.25 ns into the bit, the centre of the eye on the first TIA. On the re-sized TIA the centre of the open span of the folded eye moved to 1.38 to 1.40 ns at tt, so the clock source now starts at 1.35 ns (mid-swing at 1.40 ns). At 250 Mb/s the centre moved from 2.30 to 2.38 ns, but the transistor eye at tt changes by under 0.4% over the 0.4 ns before the edge (280.4 mV at the edge), so the clock was left at 2.25 ns (mid-swing 2.30 ns).

Main job on a fresh clone
-------------------------

On a fresh clone with an empty HOME, ``make chain`` ran ``signoff sim`` before any GDS existed, and every row read "layout of comparator: there is no file build/gds/comparator.gds", because the comparator's extraction is part of every bench and only ``make test`` drew it. ``make chain`` now depends on ``make layout``, and ``.ci/run`` runs ``make chain`` exactly as the README gives it, before ``make test``, so that a main job that needs something not yet built fails CI. In the clean-clone ``.ci/run`` it drew the comparator and ran the chain at tt with no error.

Limiting post-amplifier
-----------------------

The post-amplifier took six designs. Each was run with ``signoff sim signoff/khurail.toml limamp`` at tt, ss_cold and ff_hot (schematic post-amplifier, extracted comparator in evaluation as load).

1. Separate nfet and pfet pairs, each with its own tail and its own Thevenin load to a divider. The output common mode wandered from 0.7 to 1.0 V over the corners and input common modes, into the comparator's slow region at ss_cold, and the divider alone drew 0.6 mA.
2. Both pairs stacked on one current, with the output common mode set by an inverter. The two tails' currents differ by about 70 uA across the corners, and with no feedback that difference pulled the common mode to 0.27 V.
3. Stacked pairs with common-mode feedback into the nfet tail and keeper pairs that carry a tail's current past a pair with no headroom, at 0.35 mA. Gain 10 to 13 dB; the hand sizing had read the pairs' gm twice too high, from strong-inversion equations for devices in weak inversion.
4. The same at 0.5 to 0.55 mA with wider pairs: gain 11.9, 11.1 and 8.3 dB at tt, ss_cold and ff_hot, but the nfet tail's margin was -31 mV at ss_cold and the common-mode loop had 4 degrees of phase margin. A 2 pF pole capacitor and a 40 uA feedback pair raised it to 32 to 35 degrees. A feedback pair in strong inversion lost the common mode (1.28 V).
5. The nfet tail's diode widened to W = 4 for a lower VDSAT, and the pole capacitor made 4 pF: the tail margin is 3.5 mV at tt and 0.06 mV at ss_cold, and the common-mode phase margin 35.7 to 40.1 degrees. Gain and bandwidth did not move: 11.90, 11.09 and 8.40 dB, 667, 685 and 706 MHz.
6. With design 5 in the slice, the locked ``model_eye`` row missed at ss_cold: 15.95% (transistor eye 831.7 mV at the slicer input, model 964.4 mV). The slicer input's clipped levels at the clock edge spread from 405 to 524 mV for light and from -414 to -523 mV for dark, with the bit pattern. Each bit moves the post-amplifier's input common mode by half the TIA swing (0.872 V dark, 1.028 V lit), the nfet tail's node follows it (0.17 to 0.31 V, where the tail has almost no margin at ss_cold), and the output common mode wandered from 0.835 to 1.015 V, too fast for the slow common-mode loop to hold and too slow to settle within a bit. The clipped level is larger where the output common mode is lower (correlation -0.92 for light bits and 0.87 for dark ones). We read the tail's changing current as the cause, without a separate run to show it. In runs of the chain deck alone at ss_cold, 8 pF and 16 pF of MIM at the centre tap brought the wander down to 0.856 to 0.986 V and 0.868 to 0.973 V and the transistor eye up to 856 and 884 mV, and the ``limamp`` bench gave 49.7 and 64.0 degrees of common-mode phase margin. The design adds about 7 pF of nfet_01v8_lvt gate (W = 240, L = 4) beside the 4 pF MIM, where it fits under it: common-mode phase margin 56.5, 55.5 and 60.2 degrees at tt, ss_cold and ff_hot, and ``model_eye`` 5.4, 8.8 and 3.2% (``signoff sim signoff/khurail.toml limamp`` and ``model --samples 0`` at each corner on a copy with the change). Gain and bandwidth are unchanged.

The gain falls most at ff_hot, where the resistors are at their low corner and the load is smaller, and where the pairs, near weak inversion, give less gm for their current at 105 C. A larger gain at the same current needs larger loads, which takes the bandwidth at tt and ss_cold further below 700 MHz, and more current is outside the 0.6 mA budget. The gain and bandwidth rows stay on the pending list with these figures. The pfet tail's margin reads the sentinel 1e4 mV: over the sweep the pfet pair never carries the larger gm, so no point is taken for it.

Model's TIA fit with the post-amplifier as load
-----------------------------------------------

With the post-amplifier in the path, the model's TIA was first fitted to the main TIA's response alone, as before, and the model's early eye at ``tia_out - ref_out`` missed by 63% at tt. The main and dummy TIAs now share the post-amplifier's input pairs and tails, so a photocurrent step moves ``ref_out`` too. The two-pole fit is now taken on the difference ``tia_out - ref_out`` (``diff_high`` in ``bench/model_tia.sp``), and the TIA early eye at tt is within 4.6% (``signoff sim signoff/khurail.toml model --samples 0``, schematic TIA and post-amplifier, extracted comparator).

Early instant of the TIA difference
-----------------------------------

With the post-amplifier's input pairs on the TIA outputs, the TIA difference opens later: at 0.5 ns into the bit the transistor eye of ``tia_out - ref_out`` at tt was 73.4 mV of 281 mV, and at ss_cold 21.7 mV of 310 mV, right at its crossing, where the model's 16.8 mV put ``model_tia_early_eye`` at 22.9% for an absolute difference of 4.9 mV. As for the first early instant, the TIA difference is now compared where its tt eye is about half open again, 0.6 ns into the bit: 163.4 mV at tt, and 2.2, 3.5 and 0.3% at tt, ss_cold and ff_hot. The slicer input, which follows through the post-amplifier, keeps 0.5 ns: at 0.6 ns its eye crosses zero at ff_hot (-10.9 mV). Figures from ``signoff sim signoff/khurail.toml model --samples 0`` at each corner with the eyes read offline at 0.1 ns steps from the chain and eye records (schematic TIA and post-amplifier, extracted comparator).

CPU time of the post-amplifier's model runs
-------------------------------------------

The first clean-clone ``.ci/run`` with the post-amplifier took 374.7 CPU-minutes (54 min 38 s of wall time), against the budget of 200. By the times of its run folders, the model bench's post-amplifier deck took 265 minutes over its 93 runs, about 2.9 minutes each, in two DC sweeps of a deck that held three whole front ends. The same deck took about 10 s when run by hand, and 160 s with the ``.spiceinit`` that signoff writes for its runs, whose ``set ngbehavior=hsa`` alone made the difference (the deck run with each of its four settings in turn). The deck is now split: the DC transfer curves, which only the die with no mismatch uses for its eyes, run in ``bench/model_limamp_dc.sp`` on one front end whose code is changed between the sweeps (33 s with signoff's settings), and every die runs only the response and noise deck (about 2 s). The curves on the die with no mismatch came out the same as before at tt, to 1e-9.

Post-amplifier at the crossings
-------------------------------

``make crossings`` runs the ``limamp`` bench at the nine crossings (schematic post-amplifier, extracted comparator). Besides the gain and bandwidth, which miss at most crossings as at the corners, three rows that hold at tt, ss_cold and ff_hot miss there: the nfet tail's margin at an input common mode of 0.75 V, the low end of the sweep, is -24.6 mV at ``ss_hot``, -10.6 mV at ``fs_cold_rclow`` and -9.3 mV at ``ss_cold_rclow``, and the limiting swing is 388 mV at ``ss_cold_rclow`` (the run with power-down; -24.9, -11.3, -9.7 mV and 385 mV before it), where the load resistors are at their low corner, against 400 mV. At ``ss_hot`` the margin was +7.5 mV from 0.80 V up in the run before power-down. No design change was tried for them: widening the nfet tails for a lower VDSAT also loads the common-mode loop's mirror node, whose phase margin (55.5 degrees at ss_cold) was the last fix, and larger loads for the swing cost bandwidth. They stay on the pending list as ``limamp_crossings``.

Filter switch of an nfet alone
------------------------------

The first power-down switch between ``iref`` and the ``nbias`` filter was an nfet_01v8 alone, gate on ``en``. At ss_cold ``iref`` sits near 0.9 V, where an nfet with its gate at 1.62 V hardly conducts, and the ``bias`` bench at ss_cold read an ``iref`` headroom of -2.5 V. A pfet_01v8_lvt at the least lvt length, gate on ``pd``, now conducts beside it: headroom 0.997, 0.777 and 1.217 V at tt, ss_cold and ff_hot (``signoff sim signoff/khurail.toml bias`` at each corner, schematic).

Clock gate driven from an inverted clock
----------------------------------------

The first clock gate was a latch clocked by an inverter of ``clk``. With the clock running in power-down, that inverter's output toggled from vdd, and the power-down current read 1 to 1.6 uA at tt (``wake`` bench at tt, schematic, with that gate), above the 1 uA of ``pd_current``. In ``netlist/pdctl.sp`` the clock now reaches gates and a pass gate's diffusions only, so that no node that vdd drives follows it in power-down.

Clock-gate keeper that won at ss_cold
-------------------------------------

In the next clock gate, the enable ``m`` was set through a pfet stack that conducted only while ``clk`` was low, and held by a long, narrow keeper (nfet and pfet at W = 0.42, L = 1) that the stack had to overpower. At ss_cold it did not: ``m`` stood at 0.60 V while ``clk`` was low, fell back to 0 V while it was high, and the comparator's clock never started, so the ``wake`` bench found no 16 correct bits at ss_cold (``signoff sim signoff/khurail.toml wake --corner ss_cold``, schematic). The keeper's low side now goes through an nfet that conducts only in power-down, so that nothing fights the device that sets ``m``.

Clock gate that held the comparator in reset
--------------------------------------------

That gate passed the clock through a NAND and an inverter, and its enable could rise only while ``clk`` was low. In the first clean-clone ``.ci/run`` with it, ``model_early_eye`` missed at every corner (27.7% at tt, 37.9% at ff_hot), ``model_early_eye_500`` at tt and ff_hot, and ``limamp_tail_margin`` at ss_cold by 2.5 uV. The model's early eye at tt had moved from -454 to -355 mV, with the transistors' from -468 to -492 mV. The AC and noise runs hold the clock high in an operating point, where an enable that waits for a low clock took its low state, so the comparator sat in reset as the post-amplifier's load: the post-amplifier's fitted pole read 1004 MHz at tt against 709 MHz before, in a ``model`` run with the same enable and the pass gate below. The gate also delayed the comparator's clock by 78 ps rising and 99 ps falling at tt into 15 fF (an ngspice run of that gate's schematic alone on the kit's models). The enable is now set as soon as ``pd`` falls, and cleared only while the gated clock is low, and the clock passes a transmission gate (9 and 27 ps). A wake-up may now start the first evaluation late. A power-down can still cut the last one short: the enable does not clear at once, and once its clear has begun nothing holds the clock off, so a fall of ``pdn`` shortly before a rising clock edge can pass a shortened pulse to the comparator, and ``data`` then holds either the last whole decision or the bit of that shortened evaluation. The gate is not changed for this. The tail margin came from the post-amplifier's new vref header: at W = 2 it took about 1 mV off vref, and at W = 8 the margin at ss_cold is +0.041 mV (``signoff sim signoff/khurail.toml limamp --corner ss_cold``).

Wake-up figure that rested on the offset's sign
-----------------------------------------------

The first ``wake`` runs at tt gave 2.25 ns from 0 V with a time step of at most 50 ps and 70.25 ns with at most 200 ps. The first dark bits after a wake come while the DAC's current is still near zero, so the TIA difference at them is near zero and the slicer's offset decides them, and a change in the time step changed it. Both benches now draw 2.5 uA from ``pd_in`` (one DAC LSB, about three sigma of the threshold error), the sign that a lit bit has, so that a dark bit reads right only once the DAC has risen past it or the slicer leans the other way by more than 14 mV at the TIA outputs. The half-biased post-amplifier does lean so at tt and ff_hot: those wake times are 2.26 and 30.26 ns. The rows ``wake_threshold_ns``, ``wake_held_threshold_ns`` and ``startup_threshold_ns`` therefore time the DAC's threshold itself, from the TIA difference at every dark bit's clock edge, which the slicer's offset does not move (90.26, 142.26 and 66.26 ns from 0 V at tt, ss_cold and ff_hot, ``signoff sim signoff/khurail.toml wake`` at each corner, schematic).

Held levels that leak upward at ff_hot
--------------------------------------

Over 10 us of power-down at ff_hot, ``nbias`` rose from 0.79 V to 1.98 V and ``ncas`` from 1.14 V to 1.95 V (``wake`` bench, ff_hot, schematic): nothing below them conducts while the reference, level and DAC paths are open, and the devices above them leak at 105 C. We read the leak as coming through the filter switch's pfet from ``iref`` and through the level mirror's pfet from vdd, without a run that splits it. The wake after that power-down restarts from above, with every sink over-driven for a while, so the first seven (lit) bits read dark and the wake takes 30.26 ns, as from 0 V. It is within the 200 ns row, and no change was tried; a stacked header above the level mirror and a standard-Vt filter pfet would cut the leak, at some headroom at 1.62 V.

Power-down current at ff_hot
----------------------------

``pd_current`` reads 0.067 uA at tt and 0.0046 uA at ss_cold, and 10.47 uA at ff_hot (``wake`` bench, schematic), which ``pd_current_corners`` prints as a stretch row and no limit holds. The bench resistor carries almost none of it there (``iref`` at 1.964 V after 1.6 us of power-down in a debug copy of the bench with the earlier clock gate). We read it as the off-state leakage of the minimum-length pfet_01v8 devices of the comparator, SR latch and power-down control: a lone pfet_01v8 of W = 1 and W = 4, L = 0.15, with full VDS leaks 151 and 267 nA at ff, 1.98 V, 105 C (ngspice operating points on the kit's models), and one of W = 220, L = 0.5, as the post-amplifier's pfet tail, 0.13 nA. A breakdown of the slice's current device by device was not run.

Power-down current from the sampled current
-------------------------------------------

With the clock passing a transmission gate, the mean of the sampled supply current over the power-down window read -0.021 uA at ss_cold (``signoff sim signoff/khurail.toml wake --corner ss_cold``). In a run of the power-down control alone at ss_cold with the clock running, the mean read 25 nA into vdd with a time step of at most 50 ps and 1.9 nA with 10 ps, and 0 with the clock held: ngspice restarts its integration at each clock edge, so the coupling currents that the clock drives through the pass gate's pfet no longer cancel in a mean of the samples. The ``wake`` bench now integrates the supply's charge over the window itself, with the simulator's own steps, which read 0.16 nA with 50 ps in the same run of the control alone. ``pd_current`` is that charge over the window's length: 0.067, 0.0046 and 10.47 uA at tt, ss_cold and ff_hot.

Cascode level at the crossings after the 10 uA level branch
-----------------------------------------------------------

With the level branch at 10 uA and its resistor at 21 kohm (L = 20), ``make crossings`` found the DAC on-switch's margin at code 15 at -0.95 mV at ``ff_hot_rchigh`` (20.5 mV before the power-down change) and the unit sink's at 40.95 mV at ``ss_cold_rclow``: the level sat about 21 mV higher than before at the fast, hot crossing. At L = 18 (about 19 kohm) the two are 23.7 and 26.8 mV, and ``bias_cascode_margin`` is 80.1, 71.5 and 79.3 mV at tt, ss_cold and ff_hot (``signoff sim`` of the ``bias`` bench and a copy of it that prints every device's margin).

Planted Rf fault and a closed model eye
---------------------------------------

In the first clean-clone ``.ci/run`` with power-down, the planted fault ``fault_rf_four_times.patch`` was not counted as caught. At ss_cold, where it had been caught at 57.3%, the model's settled eye under the fault came out closed (-0.28% of the signal), and the model bench stopped on "not a plausible share of the signal" before it printed anything, so ``model_tia_early_eye`` gave no value there. A closed eye is a state that the model can reach, not a broken input: the sensitivity is now left out where the eye is closed, as it already was at 500 Mb/s where no level decides in time, so that the sensitivity rows read as not measured and fail, while the eyes are printed. An eye larger than the signal still stops the bench.

Drawn TIA: pfet strips left open
--------------------------------

The first ``tia`` GDS failed LVS with six pfet_01v8_lvt devices against one and 14 nets against 7, because every pfet strip was a net of its own. The straps began 0.2 um inside the 4 um strips, but on a strip that tall the mcon column, and with it the strip's metal1, ends 0.235 um from the diffusion edge, which left a 0.035 um gap. On the 4.5 and 5 um nfet strips the gap happened to close. Every strap in ``layout/tia.py`` now starts 1 um into its strip.

Drawn TIA: via3 enclosure
-------------------------

The via3 that takes ``out`` from metal3 up to the MIM's top plate on metal4 had 0.07 um of metal3 on every side and failed via3.5 (0.09 um on two adjacent edges) in both the KLayout deck and Magic. The metal3 pad is now 0.09 um round the cut.

licon.7 on poly-resistor contacts
---------------------------------

With its front-end rules on, the kit's KLayout deck flagged all four licon slots of Rf under licon.7, a tap's enclosure of its licon. The slots are the 0.19 by 2.0 um that licon.1b/c require on a poly resistor, and the deck's licon.7 passes only licons that have two opposite edges less than 0.17 um apart, tap or not. The res_high_po_1p41 that the kit's own Magic generator draws gets the same four markers. Narrowing the slots would clear the deck and break licon.1b, so ``layout/frontend_drc.py`` now takes the licons of a poly resistor out of licon.7 in its edited copy of the deck, by the same expression with which the deck's licon.1 takes them out. A licon 0.06 um inside its tap still fails licon.7 (``tests/test_frontend_drc.py``), and the comparator, TIA and post-amplifier show 0 markers.

Drawn post-amplifier
--------------------

- MIM over the MOS capacitor. The kit's deck with front-end rules flags every poly, diffusion, li1 or metal1 edge under a MIM (capm.10), so ``xccmos`` cannot sit under ``xccm``. It stands beside the MIM, and the cell is about 1,100 um2 larger for it.
- MIM size. The kit's MIM is generated up to 30 um a side, so the 44.7 um square ``xccm`` is four 22.35 um units, repeated in ``netlist/limamp.sp`` as ``xccm1`` to ``xccm4`` (the same area, 4.07 pF with the longer perimeter).
- Pair rows of twice the width. LVS gave the nfet halves W = 64 against 32, because ``xn1a`` and ``xn1b`` are two fingers each and four a half. Each nfet row now has four fingers.
- Resistor segments. The divider and keeper-level resistors are too long for one straight piece, and LVS compares the summed length of series segments. Segments that summed to the netlist's length gave the extraction one more pair of heads for each added segment (0.984 um of body each by the kit's model), 4 to 5% more resistance than the netlist, and the keeper levels about 4% higher. ``netlist/limamp.sp`` now repeats the segments, each of the netlist's length less its share of the added heads (``xrref1`` 16 of 17.015 um for 287 um, ``xrref2`` 6 of 15.18 um, ``xrkp`` 4 of 16.76 um, ``xrkn`` 2 of 11.76 um), and the drawn segments are the same. Two 11.76 um segments read 25.33 kohm against 25.34 kohm for one of 24.5 um at tt. The nfet tail margin on the schematic is 1.09 mV at ss_cold (1.07 mV in one piece).
- Strap gaps, resistor implants and island spacing. Straps that started 0.2 um inside a 4 um strip left metal1 slivers (met1.2, met1.6) and now start at the end mcon. RPM, PSDM and NPC drawn for each chain left notches between chains of different lengths (rpm.2, psdm.1), so one rectangle covers the bank. Islands 0.6 um apart left 0.35 um between their nsdm (nsdm.1), so they are now 0.7 um apart.
- Wide diffusion and metal. licon.12 flags diffusion wider than 5.7 um both ways, so the 22 um ``xtp``, the 15 um tail row and the 40 um MOS capacitor are split into islands. The deck measures metal over 3 um wide against the rest at 0.4 um, and a 3.0 um vss bar counted as the rest (m3.3ab, m4.5ab). Both bars are now 3.2 um.
- Latch-up. The MOS capacitor's inner fingers were over 15 um from a p tap (Magic's LU.2), so a tap column stands between its third and fourth fingers.

Drawn post-amplifier bandwidth
------------------------------

``limamp_drawn_bandwidth`` (``signoff/limamp.toml``, at least 700 MHz) loads the extracted cell with 115 fF of kit MIM on each output, the comparator's input with its route, and takes the worst of input common modes 0.75, 0.95 and 1.15 V. It is not met, and it stays on the pending list with its best figure after three attempts:

.. list-table::
   :header-rows: 1

   * - design
     - tt
     - ss_cold
     - ff_hot
     - source
   * - schematic, as drawn
     - 719
     - 619
     - 845
     - ``signoff sim signoff/limamp.toml limamp_drawn --schematic``
   * - first layout, 40.1 fF of wiring on each output
     - 592
     - 512
     - 685
     - extracted, ``signoff run signoff/limamp.toml``
   * - 1: output trunks nearest the core, keepers beside the loads, 35.4 fF on each output
     - 593
     - 516
     - 687
     - extracted, ``signoff run signoff/limamp.toml``
   * - 2: input pairs at half width (nfet W = 8, pfet W = 13 an instance)
     - not read
     - 594
     - 828
     - schematic with 30 fF on each output for the wiring; gain 8.48, 6.31 and 3.95 dB in ``limamp``
   * - 3: loads of 1.1 kohm (l = 4.55)
     - 689
     - 598
     - 803
     - schematic with 30 fF on each output; gain 10.97, 10.14 and 7.69 dB in ``limamp``
   * - 3, with the pfet tail 9% wider (0.58 mA at tt)
     - 695
     - 603
     - 808
     - schematic with 30 fF on each output; gain 11.30, 10.03 and 6.64 dB in ``limamp``
   * - kept, segments repeated in the netlist
     - 592
     - 514
     - 686
     - extracted, ``signoff run signoff/limamp.toml``

Attempts 2 and 3 were runs of copies of ``netlist/limamp.sp`` with ``signoff sim`` of the ``limamp_drawn`` and ``limamp`` benches, and were not drawn. The schematic itself misses 700 MHz at ss_cold on this bench, where the MIM load is at its high corner. At ss_cold the output node holds about 115 fF of MIM at cap high, 35 fF of wiring and the drains of the pairs and keepers behind 1.3 kohm, and 700 MHz needs either about 175 fF in all or loads near 1.1 kohm, which cost 0.9 dB of a gain that is already under 12 dB at every corner. Halving the pairs took them out of weak inversion at the low end of the common-mode range and cost 3.4 dB. The drawn outputs carry about 30 fF more than the schematic's 5 fF estimate, half of it to ``tailp`` and ``tailn`` through the li1 strips of the pair and keeper fingers beside the tail strips. The way out is more gm for the same capacitance, that is current beyond the 0.6 mA budget of ``limamp_current``.

Undecided trials of the 500 MHz offset search
---------------------------------------------

The first run of ``signoff/khurail.toml`` with the drawn cells stopped the model bench at ss_cold: "a trial left data undecided". The 500 MHz overdrive bench searches the comparator's offset by halving from +-40 mV, and at ss_cold its nominal offset was within 10 uV of 0 V. The trials at 0 V and at 19.5 uV left ``data`` and ``data_n`` near 1.0 V when they were read, 0.05 ns before the second rising edge, because the comparator had not resolved so small an input in the 1 ns that the 500 MHz clock gives it. The trial at 39 uV and all above it decided high. An input that leaves the comparator undecided lies at its flip point to within the comparator's resolution in that time, so ``flip_point`` now takes such trials as the flip point, the midpoint of their span, where every one of them lies between the decided trials. An undecided trial outside that bracket still fails the search. The offset at ss_cold is then 9.8 uV, and the model rows at ss_cold are met (``signoff sim signoff/khurail.toml model --corner ss_cold --samples 0``).

Fingers merged for simulation
-----------------------------

With the TIA and post-amplifier drawn, the slice's benches took about four times as long: the post-amplifier's Magic extraction has 142 MOS instances against about 35 in the netlist, and the comparator's 124, one for each finger, and ``chain`` took 11.6 min over its three corners against 3.1 min with the schematic post-amplifier. ``layout/fingers.py`` merges the fingers of one model, width and length between the same nets into one device with nf set, keeping every drain and source area and perimeter on the net it sits on and every wiring capacitance, and ``make layout`` writes the comparator's and the post-amplifier's merged netlists, which ``signoff/khurail.toml`` lists as their extractions (34 and 33 instances). The chain at tt gave the same figures to five digits either way (TIA eye 275.443 mV, slicer eye 1052.2 against 1052.179 mV, power 4.0044 against 4.0045 mW) in 0.9 min against 3.9 min: ``signoff sim`` of ``chain`` at tt on a scratch configuration that listed the merged netlists, against the ``chain`` run at tt of a ``signoff run signoff/khurail.toml`` on Magic's netlists, both on the same loaded machine. The comparator's offset sigma over 30 samples at tt was 3.56 mV merged against 3.99 mV per finger, and its nominal offset 0.166 against 0.127 mV (``signoff sim`` of ``offset`` at tt with ``--samples 30``, each way). The kit draws each device's mismatch with a sigma in 1/sqrt(W L), so a merged device and its fingers carry the same sigma in aggregate, and the two sigmas differ by about the spread of a 30-sample estimate. The TIA keeps Magic's own netlist (16 instances), so that a fault on its layout acts through the rebuilt GDS alone.

Post-amplifier offset bench and its comparator load
---------------------------------------------------

``limamp_offset`` took 32.5 min over its 60 runs in a run of ``signoff/khurail.toml`` before the cells were drawn, about 32 s a run, against 0.8 s for the same DC sweep by hand without the comparator. The comparator sat on the outputs in evaluation, and its latch made each of the sweep's 201 points slow to converge. Its gates draw no DC current, so the bench now leaves it out: the offset at tt with no mismatch is unchanged at 0 mV to 1e-10, and a run takes about 12 s with signoff's settings. With the drawn post-amplifier the 60 runs took 7.8 to 13.1 min by their run folders.
