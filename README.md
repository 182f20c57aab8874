# Khurail

Khurail is an optical receiver slice on the SKY130 1.8 V devices, for 250 Mb/s and 500 Mb/s. Photocurrent from a 200 fF photodiode enters at `pd_in`, and a retimed NRZ bit leaves at `data`. It must decode 50 uA peak-to-peak with no errors from 1.62 V to 1.98 V and from -40 C to 105 C. The specification sets this at 250 Mb/s, and the project's own rows add 500 Mb/s and 10 uA pp.

A shunt-feedback inverter TIA turns the photocurrent into a voltage. It takes 0.70 mA at tt (`tia_ac`), sized for both rates at 0.72 mA (`sizing/tia_inverter.py`) before the power-down footer under its nfet. A matched dummy TIA, the same cell, whose input is pulled down by a 4-bit current DAC, sets the threshold at mid-eye. A limiting post-amplifier (`limamp`, 0.54 mA at tt) amplifies the difference of the two outputs by about 12 dB into the comparator, keeps the comparator's kickback off the TIAs and sets the slicer's common mode. Its complementary nfet_01v8_lvt and pfet_01v8_lvt input pairs, each with a tail of its own, take the TIAs' whole output range. A thyristor-based dynamic comparator decides between the post-amplifier's outputs `lim_p` and `lim_n`. Its complementary input pairs (nfet_01v8_lvt and pfet_01v8) fire cross-coupled thyristors wherever the common mode sits between the rails, so no level shifter is needed at low supply and cold. A NAND SR latch holds each decision for a clock. The pin `pdn`, low to power down, turns off both TIAs and the post-amplifier, opens every current path of the bias and the DAC while their filter capacitors hold `nbias` and `ncas`, and stops the comparator's clock inside the slice, so that the SR latch holds its last bit (`netlist/pdctl.sp`, transistors like the rest). The comparator follows "A 0.6 V rail-to-rail regenerative comparator with a thyristor-based latch" (section on the proposed comparator).

```
          bench PD (200 fF)                                                         pdn --> [pdctl] <-- bench clk (250 or 500 MHz)
               |                                                                               |  clk_g, stopped in power-down
 pd_in ---+--[tia: main]---- tia_out --> inp +----------+ outp -- lim_p --> inp +------------+  s_n  +----------+
          |                                  |  limamp  |                       | comparator |------>| sr_latch |--> data
         ===  cathode on pd_in               | nfet and |                       | thyristor  |  r_n  |  NAND SR |--> data_n
          |                             inn  | pfet     | outn -- lim_n --> inn +------------+------>+----------+
          |                              ^   | pairs    |
 ref_in --+--[tia: dummy]--- ref_out ----+   +----------+
          |                                       ^ nbias
         === cdum (MIM)                           |
          |                                       |
        [dac] <-- d3 d2 d1 d0 (static pins, code 10 = 25 uA)
          ^ nbias, ncas                           |
        [bias] <-- iref (10 uA from the bench) ---+
```

`pdctl` sends `en`, the buffered `pdn`, and its complement `pd` to the footers, switches and clamps of the TIAs, the post-amplifier, the DAC and the bias. The pins of `khurail` are `pd_in clk iref d3 d2 d1 d0 pdn data data_n vdd vss`.

## Results

The comparator, the TIA (one cell for both TIAs) and the post-amplifier are drawn (`layout/comparator.py`, `layout/tia.py`, `layout/limamp.py`), and every bench of `signoff/khurail.toml` simulates their Magic extractions, capacitance only. The comparator's and the post-amplifier's extractions are simulated with their parallel fingers merged into multi-finger devices by `layout/fingers.py`, which keeps every junction and wiring capacitance (`doc/notes.rst`). The DAC, bias, SR latch and power-down control are simulated from their netlists, with junction areas on every device, and `netlist/khurail.sp` keeps estimated loads for the top-level routes only. The "source" column says which. All figures come from one `signoff run signoff/khurail.toml` (the run that `make test` and CI make), and the last column names the bench. It ends SIGNOFF OPEN: 57 of 59 spec items pass, and the two open items, the post-amplifier's `limamp_gain` (8.40 dB at ff_hot against 12) and `limamp_bandwidth` (568 MHz at tt against 700), are on the pending list (below). A limit marked "own" is the project's, in `signoff/khurail.toml`, and the others are the specification's, locked in `signoff/khurail.limits.toml`. The own targets for the TIA and the power are set for 500 Mb/s and for the post-amplifier's share of the power. The TIA noise figures are estimates from `.noise`, because ngspice has no periodic noise analysis. signoff's own table (`spec/table.md`) labels every row of this configuration "on the schematic", but the decks of the run include the three extracted cells, and its notes list only the DAC, bias, SR latch and power-down control as simulated from SPICE. The specification states the TIA's rows on the schematic. `signoff/khurail.toml` judges them on the extracted TIA, the stricter test, and `signoff/schematic.toml` judges them as stated, with every cell from its netlist (below).

The slice on transistors, PRBS7 over 254 counted bits after 16 of settling. The clock's rising edge sits at mid-eye, 2.30 ns into the bit at 250 Mb/s and 1.40 ns at 500 Mb/s. The eye and power are printed at every corner by each chain bench's post step, also where the row judges tt only.

| figure | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| errors at 250 Mb/s, 50 uA pp, DAC code 10 | 0 | 0 | 0 | 0 | extracted TIA, post-amplifier, comparator | `chain` |
| errors at 500 Mb/s, 50 uA pp, code 10 | 0 | 0 | 0 | 0 | extracted TIA, post-amplifier, comparator | `chain500` |
| errors at 250 Mb/s, 10 uA pp, code 2 | 0 | 0 | 0 | 0 | extracted TIA, post-amplifier, comparator | `chain_small` |
| errors at 500 Mb/s, 10 uA pp, code 2 | 0 | 0 | 0 | 0 | extracted TIA, post-amplifier, comparator | `chain_small500` |
| bits compared, each chain | 254 min (own at 500 Mb/s and 10 uA pp) | 254 | 254 | 254 | extracted TIA, post-amplifier, comparator | all four |
| TIA eye at 250 / 500 Mb/s, 50 uA pp (mV) | none | 275.4 / 282.6 | 308.6 / 311.0 | 240.4 / 243.5 | extracted TIA, post-amplifier, comparator | `chain`, `chain500` |
| slicer eye at 250 / 500 Mb/s, 50 uA pp (mV) | none | 1052 / 1101 | 899 / 969 | 847 / 874 | extracted TIA, post-amplifier, comparator | `chain`, `chain500` |
| TIA eye at 250 / 500 Mb/s, 10 uA pp (mV) | none | 55.1 / 56.8 | 62.4 / 62.0 | 48.4 / 49.3 | extracted TIA, post-amplifier, comparator | `chain_small`, `chain_small500` |
| slicer eye at 250 / 500 Mb/s, 10 uA pp (mV) | none | 261.9 / 269.1 | 240.9 / 248.9 | 189.2 / 193.7 | extracted TIA, post-amplifier, comparator | `chain_small`, `chain_small500` |
| largest disturbance of the TIA difference within a bit, 250 / 500 Mb/s, 50 uA pp (mV) | none | 3.51 / 4.47 | 2.88 / 4.78 | 2.82 / 3.59 | extracted TIA, post-amplifier, comparator | `chain`, `chain500` |
| supply power at 250 Mb/s (mW) | 8.5 at tt; own: 5.0 at tt, 8.5 at every corner | 4.00 | 1.92 | 6.72 | extracted TIA, post-amplifier, comparator | `chain` |
| supply power at 500 Mb/s (mW) | own: 5.5 at tt | 4.46 | 2.20 | 7.34 | extracted TIA, post-amplifier, comparator | `chain500` |
| supply power at 10 uA pp, 250 / 500 Mb/s (mW) | none | 4.05 / 4.50 | 1.96 / 2.31 | 6.78 / 7.40 | extracted TIA, post-amplifier, comparator | `chain_small`, `chain_small500` |

The TIA eye is the lowest lit sample less the highest dark sample of `tia_out - ref_out` at the rising clock edges, and the slicer eye the same of `lim_p - lim_n`, the comparator's input. The disturbance is the largest excursion of `tia_out - ref_out` from its value at a rising clock edge before the next edge, over the periods whose bit and both neighbours are equal, so that no data edge moves it. It is the comparator's kickback that reaches the TIAs through the post-amplifier, about 70 mV at ss_cold and 500 Mb/s before the post-amplifier stood between them.

The blocks. Each delay is read on the output that the input's sign calls for, and a wrong or missing decision counts as a whole 4 ns period.

| figure | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| TIA supply current (mA) | own: 0.8 at tt | 0.697 | 0.218 | 1.235 | extracted TIA | `tia_ac` |
| TIA transimpedance (dBohm) | 66 min; own: 72 min | 74.97 | 75.89 | 73.71 | extracted TIA, extracted post-amplifier as load | `tia_ac` |
| TIA bandwidth (MHz) | 180 min; own: 360 min | 704 | 638 | 679 | extracted TIA, extracted post-amplifier as load | `tia_ac` |
| main loop phase margin (deg) | 45 min | 69.4 | 63.3 | 77.4 | extracted TIA, extracted post-amplifier as load | `tia_loop` |
| dummy loop phase margin (deg) | 45 min | 70.5 | 64.0 | 78.4 | extracted TIA, extracted post-amplifier as load | `tia_loop` |
| TIA input noise, estimate (nA rms) | 200 max; own: 100 max | 67.0 | 61.1 | 73.6 | extracted TIA, extracted post-amplifier as load | `tia_noise` |
| post-amplifier gain, worst over input CM 0.75 to 1.15 V (dB) | own: 12 min | **11.91, not met** | **10.92, not met** | **8.40, not met** | extracted post-amplifier, extracted comparator as load | `limamp` |
| post-amplifier bandwidth (MHz) | own: 700 min | **568, not met** | **574, not met** | **602, not met** | extracted post-amplifier, extracted comparator as load | `limamp` |
| post-amplifier swing when limiting (mV) | own: 400 min | 754 | 541 | 552 | extracted post-amplifier, extracted comparator as load | `limamp` |
| post-amplifier tail VDS less VDSAT (mV) | own: 0 min | 4.13 | 1.09 | 11.2 | schematic, every cell from its netlist | `limamp_margin` in `signoff/schematic.toml` |
| post-amplifier input noise to 1 GHz, estimate (uV rms) | own: 200 max | 124.2 | 145.1 | 146.1 | extracted post-amplifier, extracted comparator as load | `limamp` |
| post-amplifier supply current (mA) | own: 0.6 max at tt | 0.539 | 0.495 | 0.566 | extracted post-amplifier, extracted comparator as load | `limamp` |
| post-amplifier common-mode loop phase margin (deg) | own: 45 min | 58.6 | 57.9 | 61.9 | extracted post-amplifier, extracted comparator as load | `limamp` |
| post-amplifier offset sigma, 30 samples (mV) | own: 6 max | 1.89 | 2.79 | not required | extracted post-amplifier | `limamp_offset` |
| comparator wrong decisions at `data` | 0 | 0 | 0 | 0 | extracted | `comparator` |
| delay at 10 mV, CM 0.2 V (ns) | 2.0 max | 0.673 | 0.917 | 0.604 | extracted | `comparator` |
| delay at 10 mV, CM vdd/2 (ns) | 2.0 max | 0.600 | 0.925 | 0.490 | extracted | `comparator` |
| delay at 10 mV, CM vdd-0.2 V (ns) | 2.0 max | 0.602 | 0.887 | 0.514 | extracted | `comparator` |
| worst delay, CM 0.2 V to vdd-0.2 V in 50 mV steps (ns) | own: 2.0 max | 0.673 | 1.173 | 0.604 | extracted | `comparator_sweep` |
| comparator offset sigma at common mode vdd/2, 30 samples (mV) | 8 max | 3.56 | 3.88 | not required | extracted | `offset` |
| comparator offset with no mismatch (mV) | own: -2 to 2 | 0.17 | 0.01 | 0.30 | extracted | `offset` |
| `iref` headroom (V) | own: 0.3 min | 0.997 | 0.777 | 1.217 | schematic | `bias` |
| smallest saturation margin, codes 0, 10, 15 (mV) | own: 0 min | 80.1 | 71.5 | 79.3 | schematic | `bias` |

The post-amplifier's gain and bandwidth are not met after six designs and three attempts on the drawn cell (`doc/notes.rst`): larger loads would trade the one for the other, and more current is outside its 0.6 mA budget. Drawn, each output carries about 35 fF of wiring against the 5 fF estimated before, and the bandwidth fell from 668, 685 and 706 MHz on the schematic. Both stay on the pending list with these figures, and the chains decide with no error through it at every corner, both rates and both signal levels. Its output common mode stays between 0.907 and 0.994 V over the input common-mode sweep at the three corners, above the comparator's slow region. The pfet tail's margin is not judged, since over the sweep the pfet pair never carries the larger gm.

Power-down and start-up, on transistors (extracted TIAs, post-amplifier and comparator, schematic DAC, bias, SR latch and power-down control), PRBS7 at 50 uA pp, 250 Mb/s and code 10, with the reference through 100 kohm from vdd and a clock that follows the supply. Each time runs to the clock edge that samples the first of 16 consecutive correct bits, or, in a threshold row, the first dark bit from which `tia_out - ref_out` stays below zero at every dark bit, so that the DAC's threshold has risen. Both benches draw 2.5 uA from `pd_in` with a lit bit's sign, about three sigma of the threshold error, so that a dark bit is not read right by the slicer's offset alone.

| figure | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| wake from `nbias`, `ncas` at 0 V (ns) | own: 200 max | 2.26 | 126.26 | 26.26 | extracted TIAs, post-amplifier, comparator | `wake` |
| the same, threshold risen (ns) | own: 200 max | 90.26 | 142.26 | 66.26 | extracted TIAs, post-amplifier, comparator | `wake` |
| wake after 10 us of power-down (ns) | own: 200 max | 2.26 | 42.26 | 58.26 | extracted TIAs, post-amplifier, comparator | `wake` |
| the same, threshold risen (ns) | own: 200 max | 30.26 | 30.26 | 30.26 | extracted TIAs, post-amplifier, comparator | `wake` |
| start-up after a 100 ns supply ramp from 0 V (ns) | own: 200 max | 2.41 | 114.41 | 34.41 | extracted TIAs, post-amplifier, comparator | `startup` |
| the same, threshold risen (ns) | own: 200 max | 70.41 | 118.41 | 42.41 | extracted TIAs, post-amplifier, comparator | `startup` |
| supply current in power-down (uA) | own: 1 max at tt; printed at every corner (stretch) | 0.067 | 0.0050 | **10.06, stretch not met** | extracted TIAs, post-amplifier, comparator | `wake` |

At tt and ff_hot the first 16 bits after a wake from 0 V, and at tt and ff_hot those after a start-up, come right before the DAC's threshold has risen, because the half-biased post-amplifier leans toward a zero by more than the stand-in; the threshold rows do not rest on that. The first dark bit of a burst is bit 7, at 30.26 ns, so the held levels give the threshold from the first dark bit. At ff_hot, 105 C, the held levels leak up to near vdd over the 10 us, the first lit bits after that wake read dark until the over-driven DAC recovers (58.26 ns with the drawn cells, 30.26 ns before), and the power-down current is leakage of 10.06 uA (`doc/notes.rst`); the pending list holds it as `pd_current_hot`.

The bias rows: `iref` must sit 0.3 V or more below vdd, so that an on-chip source can deliver the reference, and every DAC and mirror device must stay saturated with the DAC output at 0.7 V.

The model of the chain (`khurail/model.py`, run by the `model` command bench) takes its parameters from block simulations at the same corner and mismatch sample: a two-pole fit of the TIA difference's AC response, the post-amplifier's DC transfer curve and a one-pole fit of its response, `.noise` estimates of both TIAs, the post-amplifier and the comparator's pre-amplifier, the slice's threshold found on transistors, the trim code that best centres it, and the comparator's delay against overdrive at a 250 MHz and a 500 MHz clock. Its eye is compared with the transistor chain's at the slicer input (`lim_p - lim_n`) at the clock edge and 0.5 ns into the bit, at the TIA difference (`tia_out - ref_out`) at the clock edge and 0.6 ns into the bit, where the TIA's poles set it, and at the slicer input at 10 uA pp, where the post-amplifier is nearly linear. The comparator's noise counts divided by the post-amplifier's gain. At 500 Mb/s a level also counts as an error where the comparator, at the overdrive left after noise and carried through the post-amplifier's curve, would decide later than the window until reset less the SR latch's set time (2.8 to 3.1 mV needed, from `bench/overdrive500.sp`).

| figure | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| slicer eye at the clock edge, 250 Mb/s, model against transistors (%) | 15 max | 5.13 | 7.99 | 3.03 | model against the extracted slice | `model` |
| slicer eye 0.5 ns into the bit, 250 Mb/s (%) | own: 15 max | 3.22 | 7.43 | 4.40 | model against the extracted slice | `model` |
| TIA eye at the clock edge, 250 Mb/s (%) | own: 15 max | 0.49 | 0.18 | 0.47 | model against the extracted slice | `model` |
| TIA eye 0.6 ns into the bit, 250 Mb/s (%) | own: 15 max | 2.58 | 5.30 | 0.08 | model against the extracted slice | `model` |
| slicer eye at the clock edge, 250 Mb/s, 10 uA pp, code 2 (%) | own: 15 max | 0.63 | 0.46 | 0.44 | model against the extracted slice | `model` |
| slicer eye at the clock edge, 500 Mb/s (%) | own: 15 max | 6.55 | 9.53 | 5.71 | model against the extracted slice | `model` |
| slicer eye 0.5 ns (0.25 UI) into the bit, 500 Mb/s (%) | own: 15 max | 6.97 | 5.17 | 4.41 | model against the extracted slice | `model` |
| threshold error sigma, 30 samples (uA) | own: 2.5 max | 0.84 | 0.83 | 0.96 | transistors, extracted TIAs, post-amplifier, comparator | `model` |
| DAC largest DNL, worst of 30 samples (LSB) | own: 0.5 max | 0.121 | 0.142 | 0.109 | schematic | `dac` |
| DAC largest INL, worst of 30 samples (LSB) | own: 1 max | 0.060 | 0.071 | 0.055 | schematic | `dac` |
| sensitivity after trim, 250 Mb/s, die with no mismatch (uA pp) | 20 max, stretch | 3.43 | 3.16 | 3.61 | model | `model` |
| sensitivity after trim, 250 Mb/s, worst of 30 dies (uA pp) | own: 20 max, stretch | 4.55 | 4.05 | 4.72 | model | `model` |
| sensitivity after trim, 500 Mb/s, die with no mismatch (uA pp) | own: 10 max | 3.52 | 3.27 | 3.75 | model | `model` |

The early eye at 500 Mb/s and ss_cold, which missed by 66.6% at the TIA outputs before the post-amplifier stood between them and the comparator's kicks, is within 5.17% at the slicer input, and the TIA difference's early eye at 500 Mb/s is within 11.0% there (printed by the bench, no row). The threshold spread fell from 1.10, 0.96 and 1.48 uA before the post-amplifier because the comparator's offset is divided by the post-amplifier's gain, and the post-amplifier's own offset (1.9 to 2.8 mV sigma) is smaller. The model's one-pole fit of the drawn post-amplifier sits at 603, 598 and 638 MHz (709, 711 and 749 MHz on the schematic).

`doc/datasheet.rst` gives every row at every corner with its margin, the power at every corner at both rates, the distributions, the DAC linearity, the delay against overdrive at both clocks and the model's parameters and poles. Its row table is generated from the run by `make datasheet`.

Each drawn cell is also signed off as a block in a configuration of kind analog: zero DRC errors in KLayout and Magic, an LVS match in netgen, its LEF (written by its layout script) and one row on the cell alone, on Magic's extraction. The kit's front-end rules, which signoff's DRC leaves out, are checked over all three by `make frontend-drc` (0 markers).

| cell | size (um) | area (um2) | extracted wiring (fF) | row on the cell alone | limit | tt | ss_cold | ff_hot | verdict |
|---|---|---|---|---|---|---|---|---|---|
| `comparator` | 37.1 by 38.6 | 1431 | 245 | delay at 10 mV, mid-supply (ns) | 2.0 max | 0.600 | 0.945 | 0.485 | `signoff/comparator.toml` SIGNOFF PASS |
| `tia` | 11.6 by 30.6 | 354 | 30.8 | bandwidth with the 200 fF photodiode and 155 fF of MIM for the post-amplifier's input (MHz) | own: 360 min | 754 | 630 | 731 | `signoff/tia.toml` SIGNOFF PASS |
| `limamp` | 99.4 by 129.5 | 12865 | 706 | bandwidth with 115 fF of MIM on each output (MHz) | own: 700 min | **592, not met** | **514, not met** | **686, not met** | `signoff/limamp.toml` SIGNOFF OPEN |

The post-amplifier's pairs are common-centroid (ABBA over BAAB with end dummies) and its halves' routes equal by construction, because capacitance-only extraction cannot see an offset from unequal routes. `make limamp-rc`, outside CI, extracts it with resistance and prints its offset with no mismatch: 0.0097 mV at tt and 0.0263 mV at ss_cold (`doc/notes.rst`). Its bandwidth row is not met: on that bench the schematic itself reaches only 619 MHz at ss_cold, and each drawn output carries about 35 fF of wiring; three attempts are recorded in `doc/notes.rst`.

`signoff/schematic.toml` (kind models) keeps every cell schematic and ends SIGNOFF PASS: the TIA's rows as the specification states them (transimpedance 74.97, 75.89 and 73.71 dBohm, bandwidth 761, 706 and 721 MHz, noise 69.6, 65.1 and 75.4 nA rms, phase margin 70.0, 64.2 and 78.0 degrees main and 71.3, 65.3 and 79.1 dummy at tt, ss_cold and ff_hot), and the post-amplifier's tail margins (`limamp_tail_margin`, 4.13, 1.09 and 11.2 mV), which are read by device name and so cannot run on a drawn cell, whose devices signoff renumbers.

The crossings of the corners (res and cap against the process, hot at low supply, cold at high supply, sf and fs at 1.62 V and -40 C) are run by `make crossings` outside CI and recorded in `doc/crossings.rst` (93 runs, 19.9 min, on the drawn cells): every row of the TIAs, bias, DAC and comparator is met at all nine crossings, the main loop's phase margin is 57.2 degrees at its worst (`ss_cold_rclow`, against the project's 55) and the TIA bandwidth 469 MHz at its lowest (`ff_hot_rchigh`), and the chains there made no error. The power-down benches run at `ss_cold_rclow` and `ff_hot_rchigh`: the wake from 0 V takes 118.26 and 30.26 ns (threshold risen at 114.26 and 86.26 ns), the wake after 10 us of power-down 42.26 and 82.26 ns, and the start-up 90.41 and 2.41 ns (threshold at 102.41 and 54.41 ns), all within 200 ns. The post-amplifier misses there: besides its gain and bandwidth, its nfet tail's margin at 0.75 V input common mode (-24.6 mV at `ss_hot`, -10.6 mV at `fs_cold_rclow`, -9.3 mV at `ss_cold_rclow`, schematic) and its swing (388 mV at `sf_cold_rclow` and 396 mV at `ss_cold_rclow` against 400), which the pending list holds as `limamp_crossings`. Design failures and their fixes are in `doc/notes.rst`, and the design review with the run that covers each finding is in `doc/design_review.rst`.

Five planted faults guard the design. `tests/cases/fault_dac_cascode_gate.patch` wires the DAC unit's cascode gate to `nbias`, and the `bias_cascode_margin` row catches it (-147 mV at ff_hot). `tests/cases/fault_rf_four_times.patch` draws the TIA feedback resistor four times long (104 um for 26 um) in `layout/tia.py` and `netlist/tia.sp` together, the fault rebuilds the TIA's GDS, and the `model_tia_early_eye` row, at the TIA difference, catches it at 50.3% at ss_cold. `tests/cases/fault_level_branch_on.patch` ties the gate of the bias's level-branch footer to vdd, so that the branch keeps drawing current in power-down, and `pd_current` catches it (36.2 uA at tt). `tests/cases/fault_o1p_route_short.patch` stops an `o1p` route of the pfet pair short of its last two drain strips, and LVS in `signoff/comparator.toml` catches it. `tests/cases/fault_tia_footer_shorted.patch` draws the TIA footer's vss straps on every strip, which ties `foot` to vss, and LVS in `signoff/tia.toml` catches it.

`signoff/pending`, which CI prints, holds seven rows: the post-amplifier's `limamp_gain` and `limamp_bandwidth` in the slice and `limamp_drawn_bandwidth` on the cell alone, with their best figures and reasons; its misses at the crossings outside CI (`limamp_crossings`); the power-down current at ff_hot, which the stretch row `pd_current_corners` prints and no limit holds (`pd_current_hot`); the rest of the drawn front end (the DAC, bias, SR latch and power-down control, and the slice assembled), not built yet; and signoff's DRC, which leaves out the kit's front-end rules, so that `make frontend-drc` stands in.

CI (`.ci/run`) on a clean clone of the drawn signal path, with an empty HOME, took 111.9 CPU-minutes of user and system time (109 min 13 s user, 2 min 41 s system) in 25 min 35 s of wall time, against the project's budget of 200 CPU-minutes (`git clone . /tmp/x && cd /tmp/x && time bash .ci/run`, commit a4c2a8a). It ended with `signoff/comparator.toml`, `signoff/tia.toml` and `signoff/schematic.toml` at SIGNOFF PASS, `signoff/khurail.toml` at SIGNOFF OPEN with 57 of 59 spec items and 3 of 3 planted faults, and `signoff/limamp.toml` at SIGNOFF OPEN on `limamp_drawn_bandwidth`. The figures above come from the clean-clone run before it (commit d0ca2a5, 122.5 CPU-minutes with `make crossings` beside it), whose `values.csv` of every configuration is identical; the two differ in shared layer names of the layout scripts (the same GDS), the LEF's FOREIGN line, the fault patches' context and the chain rows' texts. By the summed times of their run folders the longest benches were `model` (44.2 min over 390 runs), `wake` (18.8 min over 3) and `limamp_offset` (8.1 min over 60). The run before the drawn cells took 181.4 CPU-minutes. Two changes more than paid for them: the slice simulates the comparator's and the post-amplifier's extractions with their fingers merged (a chain at tt in 0.9 min against 3.9 min with one device a finger), and `bench/limamp_offset.sp` leaves out the comparator, whose latch in evaluation made each point of its DC sweep far slower and draws no DC current (`doc/notes.rst`).

## Plots

The plots come from the run folders of the last `signoff run signoff/khurail.toml` (`make test` makes one), and `make plots` remakes them with `doc/plots.py`.

![Slicer input eye, transistors and model](doc/eye_model.png)

The eye at the slicer input, `lim_p - lim_n`, over the 254 counted bits of the model bench's chain runs at each corner and at 250 Mb/s (above) and 500 Mb/s (below), with the extracted TIAs, post-amplifier and comparator, folded about each rising clock edge, beside the model's prediction through the TIA fit and the post-amplifier's curve and pole. The dotted line is the early instant, 0.5 ns into the bit. The bumps after the edge are the comparator's kickback on the post-amplifier's outputs, which the model leaves out; they settle before the next edge at both rates. The transistor levels also spread with the bit pattern, at the clock edge by 92 mV for light and 81 mV for dark at ss_cold in the run before power-down (not read again from this one), as the post-amplifier's output common mode moves (`doc/notes.rst`), and overshoot after each transition; the model's levels are flat.

![Post-amplifier transfer curve and response](doc/limamp_curve.png)

The post-amplifier on the slice's own TIAs at code 10 (model bench, extracted TIAs, post-amplifier and comparator): its DC transfer as the main TIA's photocurrent is swept from 0 to 50 uA, as the model carries it, and its small-signal response at 25 uA with the one-pole fit (603, 598 and 638 MHz at tt, ss_cold and ff_hot).

![Wake-up from power-down](doc/wake.png)

The `wake` bench of the run at tt, ss_cold and ff_hot (transistors, extracted TIAs, post-amplifier and comparator): `nbias` and `ncas` (above) and `tia_out - ref_out` (below) after `pdn` rises, from 0 V (left) and after 10 us of power-down (right), with the wake time dotted. From 0 V, `ncas` waits for `nbias` to pass the level branch's threshold, and the dark bits' difference turns negative as the DAC comes up. After the power-down at ff_hot the levels start near vdd, and the over-driven DAC pulls the first lit bits below zero.

![TIA transimpedance](doc/tia_zt.png)

The main TIA's transimpedance with the 200 fF photodiode and the post-amplifier's input as load (comparator clock high) at tt, ss_cold and ff_hot, from the model bench's AC runs (extracted TIA, post-amplifier and comparator), with the fitted two-pole response dashed.

![Comparator delay against overdrive](doc/delay_overdrive.png)

The comparator's delay against overdrive beyond its offset, worse sign, at a 250 MHz and a 500 MHz clock (the model bench's overdrive runs, extracted comparator with its fingers merged), with the fit t0 + tau ln(10 mV / Vod) that the model uses at each rate. The two fits agree to within 0.2 ps.

![Offset and threshold distributions](doc/offset_threshold.png)

![Comparator layout](doc/comparator_layout.png)

![TIA layout](doc/tia_layout.png)

The TIA as drawn by `layout/tia.py`: Rf straight up the left side with `cf` beside its `in` head, the nfet and its footer side by side over the vss tap, the pfet above them.

![Post-amplifier layout](doc/limamp_layout.png)

The post-amplifier as drawn by `layout/limamp.py`: the core rows about the vertical axis (tails, pairs, keepers and loads), the bias and common-mode feedback to the left, and the MIM units of the common-mode loop and the MOS capacitor to the right.

The comparator as drawn by `layout/comparator.py`. The pfet input pair (above) and the lvt nfet pair (below) are common-centroid, ABBA over BAAB, with a dummy at each end of each row. The thyristors, resets, output latch and output inverters sit beside the pairs, mirrored about the vertical axis, where clk, clkb and clki run on metal3. `make plots` remakes the three pictures from the GDS with KLayout.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. It runs Magic, netgen and KLayout for the drawn cells.
- ngspice 45 and the SKY130 PDK (sky130A) under `$PDK_ROOT`.
- KLayout, for the front-end DRC (`make frontend-drc`), and a Python with its `klayout` module (`$PYTHON_EXE`) for the layout pictures.
- Python 3.11 with the packages pinned in `requirements.txt` (`make setup` installs them, gdstk among them). The plots in `doc/` also need matplotlib.

## Use

The main job draws the comparator, the TIA and the post-amplifier, whose extractions the benches simulate, then runs the whole slice at 250 Mb/s at tt and prints the errors, the bits compared, the power and the eye:

    make chain

The same slice at 500 Mb/s, after `make chain` (or `make layout`) has drawn the cells:

    signoff sim signoff/khurail.toml chain500 --corner tt

The tests draw the cells, run the front-end DRC on them, run pytest on the measurement code and then `signoff run`, whole, on each configuration in `signoff/`:

    make test

Both targets install the pinned Python packages first. `make layout` writes each drawn cell's GDS and LEF into `build/gds/` and the comparator's and post-amplifier's extractions with their fingers merged into `build/merged/`, `make frontend-drc` checks the cells against the kit's front-end rules, `make limamp-rc` prints the post-amplifier's offset extracted with resistance, `make datasheet` writes the datasheet's row table from the last signoff run, `make tables` sweeps the gm/ID, TIA and delay tables out of the kit into `build/tables/`, and `make crossings` runs the block benches, three chains, the power-down and start-up benches and the 300-sample offsets at the crossing corners of `crossings/khurail.toml`.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block, written directly as a netlist, and `khurail.sp` with the front end and the slice |
| `bench/` | ngspice testbenches, one for each group of rows |
| `layout/` | the gdstk scripts of the comparator, TIA and post-amplifier on shared primitives (`draw.py`, which writes the LEF too), the finger merge, the pictures, the front-end DRC and the post-amplifier's resistance-extraction configuration |
| `khurail/` | PRBS7 stimulus, the measurements that read ngspice output, and the model with its command bench |
| `sizing/` | gm/ID, delay and crossing sweeps out of the kit |
| `signoff/` | the configurations (the slice, the schematic, one for each drawn cell), the locked limits and the pending list |
| `crossings/` | the configuration with the crossing corners, kept out of CI |
| `tests/` | pytest on the measurements and the front-end DRC; planted faults in `tests/cases/` |
| `doc/` | datasheet, design review, design notes, crossings and plots |

The PRBS7 photocurrents in `bench/` (`prbs7_50ua.inc` and `prbs7_10ua.inc` at 250 Mb/s, `prbs7_50ua_500.inc` and `prbs7_10ua_500.inc` at 500 Mb/s, and `prbs7_wake.inc`, two 50 uA pp bursts for the wake-up bench) are generated by `python3 -m khurail.stimulus bench` (`make stimulus`), and a test checks that they match.

## Logic

The slice has no digital logic. The DAC code and `pdn` come from static pins, the clock and the reference current come from the bench, and the sequential elements are the transistor-level SR latch and the clock gate's enable. The check's logic rows (reset test, flow, slack and a logic fault) therefore have nothing to judge. The power-down control (`netlist/pdctl.sp`) is transistors in the analog slice, not a logic block: a buffer of `pdn` and a pass gate on the clock whose enable is set as soon as `pdn` rises and cleared only while the gated clock is low. A wake-up may start the first evaluation late, which the wake rows count. The enable does not clear at once, and once its clear has begun nothing holds the clock off: a fall of `pdn` shortly before a rising clock edge can pass a shortened pulse to the comparator, and `data` then holds either the last whole decision or the bit of that shortened evaluation. Start-up is shown by the rows `startup_ns` and `startup_threshold_ns` (a 0 to vdd supply ramp of 100 ns, with every node at 0 V) and the wake-up from power-down by `wake_ns`, `wake_held_ns` and their threshold rows (Results).
