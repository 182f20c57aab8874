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

Every figure below is from the schematic (no block is drawn yet), with estimated wire loads and junction areas on every device. All come from one `signoff run signoff/khurail.toml` (the run that `make test` and CI make), and the last column names the bench. The eye and the power at ss_cold and ff_hot are printed by the same run's `chain` post step, although only the power at tt has a limit. The TIA noise figures are estimates from `.noise`, because ngspice has no periodic noise analysis.

| figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| PRBS7 errors over 254 bits, DAC code 10 | 0 | 0 | 0 | 0 | `chain` |
| eye at the slicer input (mV) | none | 168.6 | 188.7 | 145.6 | `chain` |
| supply power (mW) | 8.5 at tt | 7.03 | 2.02 | 14.06 | `chain` |
| TIA transimpedance (dBohm) | 66 min | 70.56 | 71.54 | 69.28 | `tia_ac` |
| TIA bandwidth (MHz) | 180 min | 1001 | 1140 | 851 | `tia_ac` |
| TIA supply current (mA) | none | 1.844 | 0.533 | 3.413 | `tia_ac` |
| main loop phase margin (deg) | 45 min | 83.7 | 74.3 | 90.4 | `tia_loop` |
| dummy loop phase margin (deg) | 45 min | 84.8 | 75.7 | 91.2 | `tia_loop` |
| TIA input noise, estimate (nA rms) | 200 max | 76.4 | 74.5 | 83.9 | `tia_noise` |
| dummy input noise at code 10, estimate (nA rms) | none | 120.7 | 116.0 | 128.5 | `tia_noise` |
| comparator wrong decisions at `data` | 0 | 0 | 0 | 0 | `comparator` |
| delay at 10 mV, CM 0.2 V (ns) | 2.0 max | 0.419 | 0.547 | 0.381 | `comparator` |
| delay at 10 mV, CM vdd/2 (ns) | 2.0 max | 0.383 | 0.548 | 0.320 | `comparator` |
| delay at 10 mV, CM vdd-0.2 V (ns) | 2.0 max | 0.365 | 0.506 | 0.321 | `comparator` |
| worst delay, CM 0.2 V to vdd-0.2 V in 50 mV steps (ns) | 2.0 max | 0.419 | 0.756 | 0.381 | `comparator_sweep` |
| comparator offset sigma, 30 samples (mV) | 8 max | 2.69 | 2.43 | not required | `offset` |

The eye is the lowest lit sample less the highest dark sample of `tia_out - ref_out` at the rising clock edges. The bias rows are the design's own: `iref` must sit 0.3 V or more below vdd, so that an on-chip source can deliver the reference, and every DAC and mirror device must stay saturated with the DAC output at 0.7 V.

| figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| `iref` headroom (V) | 0.3 min | 0.998 | 0.778 | 1.218 | `bias` |
| smallest saturation margin, codes 0, 10, 15 (mV) | 0 min | 94.1 | 93.3 | 79.2 | `bias` |
| DAC step (uA) | none | 2.492 | 2.491 | 2.491 | `bias` |

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints. The comparator layout, its extraction, the model and the planted faults are among them, so every comparator and chain row is judged on the schematic for now.

## Plots

![Slicer input eye at tt](doc/eye_tt.png)

The eye is `tia_out - ref_out` over the 254 counted bits of the `chain` run at tt, schematic, folded about each rising clock edge. The bumps just after the edge are the comparator's kickback, which settles long before the next edge.

![TIA transimpedance](doc/tia_zt.png)

The main TIA's transimpedance with the 200 fF photodiode and the comparator input as load (clock low), from the `.ac` runs of `doc/plots.py` at tt, ss_cold and ff_hot, schematic. `make plots` remakes both pictures after `make chain`.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 and the SKY130 PDK (sky130A) under `$PDK_ROOT`.
- Python 3.11 with the packages pinned in `requirements.txt` (`make setup` installs them). The plots in `doc/` also need matplotlib.

## Use

The main job runs the whole slice at tt and prints the errors, the bits compared, the power and the eye:

    make chain

The tests run pytest on the measurement code and then `signoff run`, whole, on each configuration in `signoff/`:

    make test

Both targets install the pinned Python packages first. `make tables` sweeps the gm/ID, TIA and delay tables out of the kit into `build/tables/`, and `make crossings` runs the comparator common-mode sweep at ss_cold, sf_cold and fs_cold.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block, written directly as a netlist, and the slice `khurail.sp` |
| `bench/` | ngspice testbenches, one for each group of rows |
| `khurail/` | PRBS7 stimulus and the measurements that read ngspice output |
| `sizing/` | gm/ID, delay and crossing sweeps out of the kit |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |

`bench/prbs7_50ua.inc` is generated by `python3 -m khurail.stimulus` (`make stimulus`), and a test checks that it matches.

## Logic

The slice has no digital logic. The DAC code comes from static pins, the clock and the reference current come from the bench, and the only sequential element is the transistor-level SR latch. The check's logic rows (reset test, flow, slack and a logic fault) therefore have nothing to judge. No block is self-biased: the bias takes its current from the bench and each TIA's operating point is set by its own feedback, so there is no start-up row.
