# Khurail

Khurail is a 250 Mb/s optical receiver slice on the SKY130 1.8 V devices. Photocurrent from a 200 fF photodiode enters at `pd_in`, and a retimed NRZ bit leaves at `data`. It must decode 50 uA peak-to-peak with no errors from 1.62 V to 1.98 V and from -40 C to 105 C.

A shunt-feedback inverter TIA turns the photocurrent into a voltage. A matched dummy TIA, whose input is pulled down by a 4-bit current DAC, sets the threshold at mid-eye. A thyristor-based dynamic comparator decides between the two outputs. Its complementary input pairs (nfet_01v8_lvt and pfet_01v8) fire cross-coupled thyristors wherever the common mode sits between the rails, so no level shifter is needed at low supply and cold. A NAND SR latch holds each decision for a clock. The comparator follows "A 0.6 V rail-to-rail regenerative comparator with a thyristor-based latch" (section on the proposed comparator).

```
          bench PD (200 fF)                                    bench clk (250 MHz)
               |                                                     |
 pd_in ---+--[tia: main]---- tia_out ----> inp +------------+  s_n  +----------+
          |                                    | comparator |------>| sr_latch |--> data
         ===  cathode on pd_in                 | thyristor  |  r_n  |  NAND SR |--> data_n
          |                               inn  +------------+------>+----------+
          |                                 ^
 ref_in --+--[tia: dummy]--- ref_out -------+
          |
         === cdum (MIM)
          |
        [dac] <-- d3 d2 d1 d0 (static pins, code 10 = 25 uA)
          ^ nbias, ncas
        [bias] <-- iref (10 uA from the bench)
```

## Results

The comparator is drawn (`layout/comparator.py`), and every bench of `signoff/khurail.toml` simulates its Magic extraction, capacitance only. The TIAs, DAC, bias and SR latch are simulated from their netlists, with junction areas on every device and estimated wire loads. The "source" column says which. All figures come from one `signoff run signoff/khurail.toml` (the run that `make test` and CI make), and the last column names the bench. The eye and the power at ss_cold and ff_hot are printed by the same run's `chain` post step, although only the power at tt has a limit. The TIA noise figures are estimates from `.noise`, because ngspice has no periodic noise analysis. signoff's own table (`spec/table.md`) labels every row of this configuration "on the schematic", but the decks of the run include the extracted comparator, and its note lists only tia, dac, bias and sr_latch as simulated from SPICE.

| figure | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| PRBS7 errors over 254 bits, DAC code 10 | 0 | 0 | 0 | 0 | extracted comparator | `chain` |
| eye at the slicer input (mV) | none | 168.6 | 188.9 | 145.4 | extracted comparator | `chain` |
| supply power (mW) | 8.5 at tt | 7.14 | 2.12 | 14.20 | extracted comparator | `chain` |
| TIA transimpedance (dBohm) | 66 min | 70.56 | 71.54 | 69.28 | schematic TIA, extracted comparator as load | `tia_ac` |
| TIA bandwidth (MHz) | 180 min | 1028 | 1141 | 868 | schematic TIA, extracted comparator as load | `tia_ac` |
| TIA supply current (mA) | none | 1.844 | 0.533 | 3.413 | schematic | `tia_ac` |
| main loop phase margin (deg) | 45 min | 82.0 | 72.1 | 89.3 | schematic TIA, extracted comparator as load | `tia_loop` |
| dummy loop phase margin (deg) | 45 min | 83.0 | 73.4 | 90.1 | schematic TIA, extracted comparator as load | `tia_loop` |
| TIA input noise, estimate (nA rms) | 200 max | 77.0 | 75.3 | 84.3 | schematic TIA, extracted comparator as load | `tia_noise` |
| dummy input noise at code 10, estimate (nA rms) | none | 121.5 | 117.1 | 129.1 | schematic TIA, extracted comparator as load | `tia_noise` |
| comparator wrong decisions at `data` | 0 | 0 | 0 | 0 | extracted | `comparator` |
| delay at 10 mV, CM 0.2 V (ns) | 2.0 max | 0.674 | 0.936 | 0.599 | extracted | `comparator` |
| delay at 10 mV, CM vdd/2 (ns) | 2.0 max | 0.600 | 0.945 | 0.485 | extracted | `comparator` |
| delay at 10 mV, CM vdd-0.2 V (ns) | 2.0 max | 0.602 | 0.910 | 0.509 | extracted | `comparator` |
| worst delay, CM 0.2 V to vdd-0.2 V in 50 mV steps (ns) | 2.0 max | 0.674 | 1.204 | 0.599 | extracted | `comparator_sweep` |
| comparator offset sigma, 30 samples (mV) | 8 max | 3.99 | 3.88 | not required | extracted | `offset` |
| comparator offset with no mismatch (mV) | -2 to 2 | 0.13 | -0.01 | 0.30 | extracted | `offset` |

The eye is the lowest lit sample less the highest dark sample of `tia_out - ref_out` at the rising clock edges. Each delay is read on the output that the input's sign calls for, and a wrong or missing decision counts as a whole 4 ns period. The bias rows are the design's own: `iref` must sit 0.3 V or more below vdd, so that an on-chip source can deliver the reference, and every DAC and mirror device must stay saturated with the DAC output at 0.7 V.

| figure | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| `iref` headroom (V) | 0.3 min | 0.998 | 0.778 | 1.218 | schematic | `bias` |
| smallest saturation margin, codes 0, 10, 15 (mV) | 0 min | 94.1 | 93.3 | 79.2 | schematic | `bias` |
| DAC step (uA) | none | 2.492 | 2.491 | 2.491 | schematic | `bias` |

The model of the chain (`khurail/model.py`, run by the `model` command bench) takes its parameters from block simulations at the same corner and mismatch sample: a two-pole fit of each TIA's AC response, `.noise` estimates of both TIAs and of the comparator's pre-amplifier, the slice's threshold found on transistors, and the trim code that best centres it. Its eye is compared with the transistor chain's at the clock edge and 0.4 ns into the bit, where the TIA's poles set it.

| figure | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| eye at the clock edge, model against transistors (%) | 15 max | 0.06 | 0.10 | 0.12 | model, extracted comparator | `model` |
| eye 0.4 ns into the bit, model against transistors (%) | 15 max | 2.4 | 5.2 | 1.5 | model, extracted comparator | `model` |
| threshold error sigma, 30 samples (uA) | 2.5 max | 1.39 | 1.28 | 2.13 | transistors, extracted comparator | `model` |
| DAC largest DNL, worst of 30 samples (LSB) | 0.5 max | 0.090 | 0.103 | 0.079 | schematic | `dac` |
| DAC largest INL, worst of 30 samples (LSB) | 1 max | 0.052 | 0.063 | 0.050 | schematic | `dac` |
| sensitivity after trim, die with no mismatch (uA pp) | 20 max, stretch | 3.71 | 2.96 | 4.16 | model | `model` |
| sensitivity after trim, worst of 30 dies (uA pp) | 20 max, stretch | 5.09 | 4.26 | 5.67 | model | `model` |

`doc/datasheet.rst` gives every row at every corner with its margin, the power at every corner, the distributions, the DAC linearity, the delay against overdrive and the model's parameters. Its row table is generated from the run by `make datasheet`.

The comparator is also signed off as a block in `signoff/comparator.toml` (kind analog): zero DRC errors in KLayout and Magic, an LVS match in netgen, and a delay at 10 mV and mid-supply of 0.600, 0.945 and 0.485 ns at tt, ss_cold and ff_hot on its extraction, which ends SIGNOFF PASS. The cell is 37.1 um by 38.6 um (1431 um2) with 245 fF of extracted wiring. The kit's front-end rules, which signoff's DRC leaves out, are checked by `make frontend-drc` (0 markers).

The crossings of the corners (res and cap against the process, hot at low supply, cold at high supply, sf and fs at 1.62 V and -40 C) are run by `make crossings` outside CI and recorded in `doc/crossings.rst`. Design failures and their fixes are in `doc/notes.rst`, and the design review with the run that covers each finding is in `doc/design_review.rst`.

Three planted faults guard the design. `tests/cases/fault_dac_cascode_gate.patch` wires the DAC unit's cascode gate to `nbias`, and the `bias_cascode_margin` row catches it. `tests/cases/fault_rf_four_times.patch` draws the TIA feedback resistor four times long, which compresses the lit level at ss_cold where the model cannot follow, and the `model_early_eye` row catches it at 19.1%. `tests/cases/fault_o1p_route_short.patch` stops an `o1p` route of the pfet pair short of its last two drain strips, and LVS in `signoff/comparator.toml` catches it.

`signoff/pending`, which CI prints, holds one row: signoff's DRC leaves out the kit's front-end rules, and `make frontend-drc` stands in.

## Plots

The plots come from the run folders of the last `signoff run signoff/khurail.toml` (`make test` makes one), and `make plots` remakes them with `doc/plots.py`.

![Slicer input eye, transistors and model](doc/eye_model.png)

The eye is `tia_out - ref_out` over the 254 counted bits of the model bench's chain run at each corner, with the extracted comparator, folded about each rising clock edge, beside the model's prediction. The bumps just after the edge are the comparator's kickback, which the model leaves out and which settles long before the next edge.

![TIA transimpedance](doc/tia_zt.png)

The main TIA's transimpedance with the 200 fF photodiode and the comparator input as load (clock high) at tt, ss_cold and ff_hot, from the model bench's AC runs (schematic TIA, extracted comparator), with the fitted two-pole response dashed.

![Comparator delay against overdrive](doc/delay_overdrive.png)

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

The main job runs the whole slice at tt and prints the errors, the bits compared, the power and the eye:

    make chain

The tests draw the comparator, run the front-end DRC on it, run pytest on the measurement code and then `signoff run`, whole, on each configuration in `signoff/`:

    make test

Both targets install the pinned Python packages first. `make layout` writes `build/gds/comparator.gds`, `make frontend-drc` checks it against the kit's front-end rules, `make datasheet` writes the datasheet's row table from the last signoff run, `make tables` sweeps the gm/ID, TIA and delay tables out of the kit into `build/tables/`, and `make crossings` runs the block benches, two chains and the 300-sample offsets at the crossing corners of `crossings/khurail.toml`.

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

`bench/prbs7_50ua.inc` is generated by `python3 -m khurail.stimulus` (`make stimulus`), and a test checks that it matches.

## Logic

The slice has no digital logic. The DAC code comes from static pins, the clock and the reference current come from the bench, and the only sequential element is the transistor-level SR latch. The check's logic rows (reset test, flow, slack and a logic fault) therefore have nothing to judge. No block is self-biased: the bias takes its current from the bench and each TIA's operating point is set by its own feedback, so there is no start-up row.
