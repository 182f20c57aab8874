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

The comparator is drawn (`layout/comparator.py`), and every bench of `signoff/khurail.toml` simulates its Magic extraction, capacitance only. The TIAs, DAC, bias, post-amplifier, SR latch and power-down control are simulated from their netlists, with junction areas on every device and estimated wire loads. The "source" column says which. All figures come from one `signoff run signoff/khurail.toml` (the run that `make test` and CI make), and the last column names the bench. It ends SIGNOFF OPEN: 58 of 60 spec items pass, and the two open items, the post-amplifier's `limamp_gain` (8.40 dB at ff_hot against 12) and `limamp_bandwidth` (668 MHz at tt against 700), are on the pending list (below). A limit marked "own" is the project's, in `signoff/khurail.toml`, and the others are the specification's, locked in `signoff/khurail.limits.toml`. The own targets for the TIA and the power are set for 500 Mb/s and for the post-amplifier's share of the power. The TIA noise figures are estimates from `.noise`, because ngspice has no periodic noise analysis. signoff's own table (`spec/table.md`) labels every row of this configuration "on the schematic", but the decks of the run include the extracted comparator, and its note lists only tia, dac, bias, limamp and sr_latch as simulated from SPICE.

The slice on transistors, PRBS7 over 254 counted bits after 16 of settling. The clock's rising edge sits at mid-eye, 2.30 ns into the bit at 250 Mb/s and 1.40 ns at 500 Mb/s. The eye and power are printed at every corner by each chain bench's post step, also where the row judges tt only.

| figure | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| errors at 250 Mb/s, 50 uA pp, DAC code 10 | 0 | 0 | 0 | 0 | extracted comparator | `chain` |
| errors at 500 Mb/s, 50 uA pp, code 10 | 0 | 0 | 0 | 0 | extracted comparator | `chain500` |
| errors at 250 Mb/s, 10 uA pp, code 2 | 0 | 0 | 0 | 0 | extracted comparator | `chain_small` |
| errors at 500 Mb/s, 10 uA pp, code 2 | 0 | 0 | 0 | 0 | extracted comparator | `chain_small500` |
| bits compared, each chain | 254 min (own at 500 Mb/s and 10 uA pp) | 254 | 254 | 254 | extracted comparator | all four |
| TIA eye at 250 / 500 Mb/s, 50 uA pp (mV) | none | 274.9 / 282.7 | 302.4 / 312.9 | 240.4 / 243.3 | extracted comparator | `chain`, `chain500` |
| slicer eye at 250 / 500 Mb/s, 50 uA pp (mV) | none | 1051 / 1102 | 886 / 988 | 853 / 878 | extracted comparator | `chain`, `chain500` |
| TIA eye at 250 / 500 Mb/s, 10 uA pp (mV) | none | 54.9 / 56.8 | 60.7 / 62.6 | 48.5 / 49.2 | extracted comparator | `chain_small`, `chain_small500` |
| slicer eye at 250 / 500 Mb/s, 10 uA pp (mV) | none | 259.1 / 268.8 | 241.6 / 253.9 | 189.8 / 194.2 | extracted comparator | `chain_small`, `chain_small500` |
| supply power at 250 Mb/s (mW) | 8.5 at tt; own: 5.0 at tt, 8.5 at every corner | 4.00 | 1.92 | 6.71 | extracted comparator | `chain` |
| supply power at 500 Mb/s (mW) | own: 5.5 at tt | 4.47 | 2.21 | 7.33 | extracted comparator | `chain500` |
| supply power at 10 uA pp, 250 / 500 Mb/s (mW) | none | 4.05 / 4.50 | 1.96 / 2.31 | 6.77 / 7.39 | extracted comparator | `chain_small`, `chain_small500` |

The TIA eye is the lowest lit sample less the highest dark sample of `tia_out - ref_out` at the rising clock edges, and the slicer eye the same of `lim_p - lim_n`, the comparator's input.

The blocks. Each delay is read on the output that the input's sign calls for, and a wrong or missing decision counts as a whole 4 ns period.

| figure | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| TIA supply current (mA) | own: 0.8 at tt | 0.697 | 0.222 | 1.230 | schematic | `tia_ac` |
| TIA transimpedance (dBohm) | 66 min; own: 72 min | 74.97 | 75.89 | 73.71 | schematic TIA, post-amplifier as load | `tia_ac` |
| TIA bandwidth (MHz) | 180 min; own: 360 min | 755 | 699 | 716 | schematic TIA, post-amplifier as load | `tia_ac` |
| main loop phase margin (deg) | 45 min | 70.0 | 64.2 | 78.0 | schematic TIA, post-amplifier as load | `tia_loop` |
| dummy loop phase margin (deg) | 45 min | 71.3 | 65.3 | 79.1 | schematic TIA, post-amplifier as load | `tia_loop` |
| TIA input noise, estimate (nA rms) | 200 max; own: 100 max | 69.5 | 64.8 | 75.2 | schematic TIA, post-amplifier as load | `tia_noise` |
| post-amplifier gain, worst over input CM 0.75 to 1.15 V (dB) | own: 12 min | 11.91 | 11.01 | **8.40, not met** | schematic post-amplifier, extracted comparator as load | `limamp` |
| post-amplifier bandwidth (MHz) | own: 700 min | **668, not met** | **685, not met** | 706 | schematic post-amplifier, extracted comparator as load | `limamp` |
| post-amplifier swing when limiting (mV) | own: 400 min | 754 | 532 | 554 | schematic post-amplifier, extracted comparator as load | `limamp` |
| post-amplifier tail VDS less VDSAT (mV) | own: 0 min | 4.14 | 1.07 | 11.2 | schematic post-amplifier, extracted comparator as load | `limamp` |
| post-amplifier input noise to 1 GHz, estimate (uV rms) | own: 200 max | 122.9 | 144.0 | 144.0 | schematic post-amplifier, extracted comparator as load | `limamp` |
| post-amplifier supply current (mA) | own: 0.6 max at tt | 0.539 | 0.484 | 0.574 | schematic post-amplifier, extracted comparator as load | `limamp` |
| post-amplifier common-mode loop phase margin (deg) | own: 45 min | 56.5 | 55.5 | 60.2 | schematic post-amplifier, extracted comparator as load | `limamp` |
| post-amplifier offset sigma, 30 samples (mV) | own: 6 max | 2.17 | 3.30 | not required | schematic post-amplifier, extracted comparator as load | `limamp_offset` |
| comparator wrong decisions at `data` | 0 | 0 | 0 | 0 | extracted | `comparator` |
| delay at 10 mV, CM 0.2 V (ns) | 2.0 max | 0.674 | 0.936 | 0.599 | extracted | `comparator` |
| delay at 10 mV, CM vdd/2 (ns) | 2.0 max | 0.600 | 0.945 | 0.485 | extracted | `comparator` |
| delay at 10 mV, CM vdd-0.2 V (ns) | 2.0 max | 0.602 | 0.910 | 0.509 | extracted | `comparator` |
| worst delay, CM 0.2 V to vdd-0.2 V in 50 mV steps (ns) | own: 2.0 max | 0.674 | 1.204 | 0.599 | extracted | `comparator_sweep` |
| comparator offset sigma, 30 samples (mV) | 8 max | 3.99 | 3.88 | not required | extracted | `offset` |
| comparator offset with no mismatch (mV) | own: -2 to 2 | 0.13 | -0.01 | 0.30 | extracted | `offset` |
| `iref` headroom (V) | own: 0.3 min | 0.997 | 0.777 | 1.217 | schematic | `bias` |
| smallest saturation margin, codes 0, 10, 15 (mV) | own: 0 min | 80.1 | 71.5 | 79.3 | schematic | `bias` |

The post-amplifier's gain at ff_hot and its bandwidth at tt and ss_cold are not met after six designs (`doc/notes.rst`): larger loads would trade the one for the other, and more current is outside its 0.6 mA budget. Both stay on the pending list with these figures, and the chains decide with no error through it at every corner, both rates and both signal levels. Its output common mode stays between 0.905 and 0.996 V over the input common-mode sweep at the three corners, above the comparator's slow region. The pfet tail's margin is not judged, since over the sweep the pfet pair never carries the larger gm.

Power-down and start-up, on transistors (schematic TIAs, DAC, bias, post-amplifier, SR latch and power-down control, extracted comparator), PRBS7 at 50 uA pp, 250 Mb/s and code 10, with the reference through 100 kohm from vdd and a clock that follows the supply. Each time runs to the clock edge that samples the first of 16 consecutive correct bits, or, in a threshold row, the first dark bit from which `tia_out - ref_out` stays below zero at every dark bit, so that the DAC's threshold has risen. Both benches draw 2.5 uA from `pd_in` with a lit bit's sign, about three sigma of the threshold error, so that a dark bit is not read right by the slicer's offset alone.

| figure | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| wake from `nbias`, `ncas` at 0 V (ns) | own: 200 max | 2.26 | 126.26 | 30.26 | schematic slice, extracted comparator | `wake` |
| the same, threshold risen (ns) | own: 200 max | 90.26 | 142.26 | 66.26 | schematic slice, extracted comparator | `wake` |
| wake after 10 us of power-down (ns) | own: 200 max | 2.26 | 38.26 | 30.26 | schematic slice, extracted comparator | `wake` |
| the same, threshold risen (ns) | own: 200 max | 30.26 | 30.26 | 30.26 | schematic slice, extracted comparator | `wake` |
| start-up after a 100 ns supply ramp from 0 V (ns) | own: 200 max | 2.41 | 114.41 | 2.41 | schematic slice, extracted comparator | `startup` |
| the same, threshold risen (ns) | own: 200 max | 70.41 | 118.41 | 42.41 | schematic slice, extracted comparator | `startup` |
| supply current in power-down (uA) | own: 1 max at tt; printed at every corner (stretch) | 0.067 | 0.0046 | **10.47, stretch not met** | schematic slice, extracted comparator | `wake` |

At tt and ff_hot the first 16 bits after a wake from 0 V, and at tt and ff_hot those after a start-up, come right before the DAC's threshold has risen, because the half-biased post-amplifier leans toward a zero by more than the stand-in; the threshold rows do not rest on that. The first dark bit of a burst is bit 7, at 30.26 ns, so the held levels give the threshold from the first dark bit. At ff_hot, 105 C, the held levels leak up to near vdd over the 10 us, the first seven (lit) bits after that wake read dark, and the power-down current is leakage of 10.47 uA (`doc/notes.rst`); the pending list holds it as `pd_current_hot`.

The bias rows: `iref` must sit 0.3 V or more below vdd, so that an on-chip source can deliver the reference, and every DAC and mirror device must stay saturated with the DAC output at 0.7 V.

The model of the chain (`khurail/model.py`, run by the `model` command bench) takes its parameters from block simulations at the same corner and mismatch sample: a two-pole fit of the TIA difference's AC response, the post-amplifier's DC transfer curve and a one-pole fit of its response, `.noise` estimates of both TIAs, the post-amplifier and the comparator's pre-amplifier, the slice's threshold found on transistors, the trim code that best centres it, and the comparator's delay against overdrive at a 250 MHz and a 500 MHz clock. Its eye is compared with the transistor chain's at the slicer input (`lim_p - lim_n`) at the clock edge and 0.5 ns into the bit, at the TIA difference (`tia_out - ref_out`) at the clock edge and 0.6 ns into the bit, where the TIA's poles set it, and at the slicer input at 10 uA pp, where the post-amplifier is nearly linear. The comparator's noise counts divided by the post-amplifier's gain. At 500 Mb/s a level also counts as an error where the comparator, at the overdrive left after noise and carried through the post-amplifier's curve, would decide later than the window until reset less the SR latch's set time (2.8 to 3.1 mV needed, from `bench/overdrive500.sp`).

| figure | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| slicer eye at the clock edge, 250 Mb/s, model against transistors (%) | 15 max | 5.32 | 8.55 | 2.98 | model, extracted comparator | `model` |
| slicer eye 0.5 ns into the bit, 250 Mb/s (%) | own: 15 max | 2.61 | 8.21 | 4.93 | model, extracted comparator | `model` |
| TIA eye at the clock edge, 250 Mb/s (%) | own: 15 max | 1.06 | 0.94 | 0.70 | model, extracted comparator | `model` |
| TIA eye 0.6 ns into the bit, 250 Mb/s (%) | own: 15 max | 2.19 | 3.76 | 0.22 | model, extracted comparator | `model` |
| slicer eye at the clock edge, 250 Mb/s, 10 uA pp, code 2 (%) | own: 15 max | 0.39 | 0.95 | 0.22 | model, extracted comparator | `model` |
| slicer eye at the clock edge, 500 Mb/s (%) | own: 15 max | 2.72 | 6.61 | 2.57 | model, extracted comparator | `model` |
| slicer eye 0.5 ns (0.25 UI) into the bit, 500 Mb/s (%) | own: 15 max | 8.13 | 2.34 | 4.87 | model, extracted comparator | `model` |
| threshold error sigma, 30 samples (uA) | own: 2.5 max | 0.67 | 0.70 | 0.77 | transistors, extracted comparator | `model` |
| DAC largest DNL, worst of 30 samples (LSB) | own: 0.5 max | 0.121 | 0.142 | 0.109 | schematic | `dac` |
| DAC largest INL, worst of 30 samples (LSB) | own: 1 max | 0.060 | 0.071 | 0.055 | schematic | `dac` |
| sensitivity after trim, 250 Mb/s, die with no mismatch (uA pp) | 20 max, stretch | 3.48 | 3.20 | 3.69 | model | `model` |
| sensitivity after trim, 250 Mb/s, worst of 30 dies (uA pp) | own: 20 max, stretch | 4.64 | 4.15 | 5.07 | model | `model` |
| sensitivity after trim, 500 Mb/s, die with no mismatch (uA pp) | own: 10 max | 3.58 | 3.30 | 3.83 | model | `model` |

The early eye at 500 Mb/s and ss_cold, which missed by 66.6% at the TIA outputs before the post-amplifier stood between them and the comparator's kicks, is within 2.34% at the slicer input, and the TIA difference's early eye at 500 Mb/s is within 7.4% there (printed by the bench, no row). The threshold spread fell from 1.10, 0.96 and 1.48 uA before the post-amplifier because the comparator's offset is divided by the post-amplifier's gain, and the post-amplifier's own offset (2.2 to 3.3 mV sigma) is smaller.

`doc/datasheet.rst` gives every row at every corner with its margin, the power at every corner at both rates, the distributions, the DAC linearity, the delay against overdrive at both clocks and the model's parameters and poles. Its row table is generated from the run by `make datasheet`.

The comparator is also signed off as a block in `signoff/comparator.toml` (kind analog): zero DRC errors in KLayout and Magic, an LVS match in netgen, and a delay at 10 mV and mid-supply of 0.600, 0.945 and 0.485 ns at tt, ss_cold and ff_hot on its extraction, which ends SIGNOFF PASS. The cell is 37.1 um by 38.6 um (1431 um2) with 245 fF of extracted wiring. The kit's front-end rules, which signoff's DRC leaves out, are checked by `make frontend-drc` (0 markers).

The crossings of the corners (res and cap against the process, hot at low supply, cold at high supply, sf and fs at 1.62 V and -40 C) are run by `make crossings` outside CI and recorded in `doc/crossings.rst` (75 runs, 37.1 min): every row of the TIAs, bias, DAC and comparator is met at all nine crossings, the main loop's phase margin is 57.7 degrees at its worst (`ss_cold_rclow`, against the project's 55) and the TIA bandwidth 493 MHz at its lowest (`ff_hot_rchigh`), and the chains there made no error. The power-down benches run at `ss_cold_rclow` and `ff_hot_rchigh`: the wake from 0 V takes 110.26 and 2.26 ns (threshold risen at 114.26 and 86.26 ns), the wake after 10 us of power-down 42.26 and 82.26 ns, and the start-up 90.41 and 2.41 ns (threshold at 102.41 and 54.41 ns), all within 200 ns. The post-amplifier misses there: besides its gain and bandwidth, its nfet tail's margin at 0.75 V input common mode (-24.6 mV at `ss_hot`, -10.6 mV at `fs_cold_rclow`, -9.3 mV at `ss_cold_rclow`) and its swing at `ss_cold_rclow` (388 mV against 400), which the pending list holds as `limamp_crossings`. Design failures and their fixes are in `doc/notes.rst`, and the design review with the run that covers each finding is in `doc/design_review.rst`.

Four planted faults guard the design. `tests/cases/fault_dac_cascode_gate.patch` wires the DAC unit's cascode gate to `nbias`, and the `bias_cascode_margin` row catches it (-147 mV at ff_hot). `tests/cases/fault_rf_four_times.patch` draws the TIA feedback resistor four times long (104 um for 26 um), and the `model_tia_early_eye` row, at the TIA difference, catches it at 57.7% at ss_cold. `tests/cases/fault_level_branch_on.patch` ties the gate of the bias's level-branch footer to vdd, so that the branch keeps drawing current in power-down, and `pd_current` catches it (36.2 uA at tt). `tests/cases/fault_o1p_route_short.patch` stops an `o1p` route of the pfet pair short of its last two drain strips, and LVS in `signoff/comparator.toml` catches it.

`signoff/pending`, which CI prints, holds six rows: the post-amplifier's `limamp_gain` and `limamp_bandwidth` with their best figures and reasons; its misses at the crossings outside CI (`limamp_crossings`); the power-down current at ff_hot, which the stretch row `pd_current_corners` prints and no limit holds (`pd_current_hot`); the drawn front end, not built yet; and signoff's DRC, which leaves out the kit's front-end rules, so that `make frontend-drc` stands in.

CI (`.ci/run`) on a clean clone of the final circuits and benches, with an empty HOME, took 181.4 CPU-minutes of user and system time (177 min 58 s user, 3 min 25 s system) in 36 min 59 s of wall time, against the project's budget of 200 CPU-minutes. It ended SIGNOFF OPEN with 58 of 60 spec items and 3 of 3 planted faults, and its `values.csv` is identical to that of the run before it, which made the figures above (183.9 CPU-minutes, with `make crossings` running beside it); the two differ only in measurement code that samples each burst once and in a column the wake benches no longer write. Power-down added the `wake` bench at three corners (each a 10.7 us transient at steps of at most 50 ps), the `startup` bench and the level-branch fault's `wake` run to the 111.1 CPU-minutes of the last run before it. The `model` bench, over its 93 dies, and `limamp_offset`, over its 60 samples, are still the largest. The first clean-clone run with power-down failed (`doc/notes.rst`), and a second was stopped once the post-amplifier's tail margin and the model's closed-eye case needed changes.

## Plots

The plots come from the run folders of the last `signoff run signoff/khurail.toml` (`make test` makes one), and `make plots` remakes them with `doc/plots.py`.

![Slicer input eye, transistors and model](doc/eye_model.png)

The eye at the slicer input, `lim_p - lim_n`, over the 254 counted bits of the model bench's chain runs at each corner and at 250 Mb/s (above) and 500 Mb/s (below), with the extracted comparator, folded about each rising clock edge, beside the model's prediction through the TIA fit and the post-amplifier's curve and pole. The dotted line is the early instant, 0.5 ns into the bit. The bumps after the edge are the comparator's kickback on the post-amplifier's outputs, which the model leaves out; they settle before the next edge at both rates. The transistor levels also spread with the bit pattern, at the clock edge by 92 mV for light and 81 mV for dark at ss_cold in the run before power-down (not read again from this one), as the post-amplifier's output common mode moves (`doc/notes.rst`), and overshoot after each transition; the model's levels are flat.

![Post-amplifier transfer curve and response](doc/limamp_curve.png)

The post-amplifier on the slice's own TIAs at code 10 (model bench, schematic, extracted comparator): its DC transfer as the main TIA's photocurrent is swept from 0 to 50 uA, as the model carries it, and its small-signal response at 25 uA with the one-pole fit (709, 711 and 749 MHz at tt, ss_cold and ff_hot).

![Wake-up from power-down](doc/wake.png)

The `wake` bench of the run at tt, ss_cold and ff_hot (transistors, extracted comparator): `nbias` and `ncas` (above) and `tia_out - ref_out` (below) after `pdn` rises, from 0 V (left) and after 10 us of power-down (right), with the wake time dotted. From 0 V, `ncas` waits for `nbias` to pass the level branch's threshold, and the dark bits' difference turns negative as the DAC comes up. After the power-down at ff_hot the levels start near vdd, and the over-driven DAC pulls the first lit bits below zero.

![TIA transimpedance](doc/tia_zt.png)

The main TIA's transimpedance with the 200 fF photodiode and the post-amplifier's input as load (comparator clock high) at tt, ss_cold and ff_hot, from the model bench's AC runs (schematic TIA, extracted comparator), with the fitted two-pole response dashed.

![Comparator delay against overdrive](doc/delay_overdrive.png)

The comparator's delay against overdrive beyond its offset, worse sign, at a 250 MHz and a 500 MHz clock (the model bench's overdrive runs, extracted comparator), with the fit t0 + tau ln(10 mV / Vod) that the model uses at each rate. The two clocks give the same delays to within 0.3 ps.

![Offset and threshold distributions](doc/offset_threshold.png)

![Comparator layout](doc/comparator_layout.png)

The comparator as drawn by `layout/comparator.py`. The pfet input pair (above) and the lvt nfet pair (below) are common-centroid, ABBA over BAAB, with a dummy at each end of each row. The thyristors, resets, output latch and output inverters sit beside the pairs, mirrored about the vertical axis, where clk, clkb and clki run on metal3. `make plots` remakes it from the GDS with KLayout.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. It runs Magic, netgen and KLayout for the drawn comparator.
- ngspice 45 and the SKY130 PDK (sky130A) under `$PDK_ROOT`.
- KLayout, for the front-end DRC (`make frontend-drc`), and a Python with its `klayout` module (`$PYTHON_EXE`) for the layout picture.
- Python 3.11 with the packages pinned in `requirements.txt` (`make setup` installs them, gdstk among them). The plots in `doc/` also need matplotlib.

## Use

The main job draws the comparator, whose extraction the benches simulate, then runs the whole slice at 250 Mb/s at tt and prints the errors, the bits compared, the power and the eye:

    make chain

The same slice at 500 Mb/s, after `make chain` (or `make layout`) has drawn the comparator:

    signoff sim signoff/khurail.toml chain500 --corner tt

The tests draw the comparator, run the front-end DRC on it, run pytest on the measurement code and then `signoff run`, whole, on each configuration in `signoff/`:

    make test

Both targets install the pinned Python packages first. `make layout` writes `build/gds/comparator.gds`, `make frontend-drc` checks it against the kit's front-end rules, `make datasheet` writes the datasheet's row table from the last signoff run, `make tables` sweeps the gm/ID, TIA and delay tables out of the kit into `build/tables/`, and `make crossings` runs the block benches, three chains, the power-down and start-up benches and the 300-sample offsets at the crossing corners of `crossings/khurail.toml`.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block, written directly as a netlist, and `khurail.sp` with the front end and the slice |
| `bench/` | ngspice testbenches, one for each group of rows |
| `layout/` | the comparator's gdstk script, its picture and the front-end DRC |
| `khurail/` | PRBS7 stimulus, the measurements that read ngspice output, and the model with its command bench |
| `sizing/` | gm/ID, delay and crossing sweeps out of the kit |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `crossings/` | the configuration with the crossing corners, kept out of CI |
| `tests/` | pytest on the measurements and the front-end DRC; planted faults in `tests/cases/` |
| `doc/` | datasheet, design review, design notes, crossings and plots |

The PRBS7 photocurrents in `bench/` (`prbs7_50ua.inc` and `prbs7_10ua.inc` at 250 Mb/s, `prbs7_50ua_500.inc` and `prbs7_10ua_500.inc` at 500 Mb/s, and `prbs7_wake.inc`, two 50 uA pp bursts for the wake-up bench) are generated by `python3 -m khurail.stimulus bench` (`make stimulus`), and a test checks that they match.

## Logic

The slice has no digital logic. The DAC code and `pdn` come from static pins, the clock and the reference current come from the bench, and the sequential elements are the transistor-level SR latch and the clock gate's enable. The check's logic rows (reset test, flow, slack and a logic fault) therefore have nothing to judge. The power-down control (`netlist/pdctl.sp`) is transistors in the analog slice, not a logic block: a buffer of `pdn` and a pass gate on the clock whose enable is set as soon as `pdn` rises and cleared only while the gated clock is low, so that by design a power-down does not cut an evaluation short (a wake-up may start the first one late, which the wake rows count); no bench moves `pdn` against the clock edge to show it. Start-up is shown by the rows `startup_ns` and `startup_threshold_ns` (a 0 to vdd supply ramp of 100 ns, with every node at 0 V) and the wake-up from power-down by `wake_ns`, `wake_held_ns` and their threshold rows (Results).
