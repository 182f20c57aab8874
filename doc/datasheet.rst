Khurail receiver slice datasheet
================================

Khurail is one slice of an optical receiver on the SKY130 1.8 V devices, for 250 Mb/s and 500 Mb/s. Photocurrent from a photodiode enters at ``pd_in``, and a retimed NRZ bit leaves at ``data`` one clock after the rising clock edge that samples it. The slice decodes a 50 uA peak-to-peak PRBS7 signal, and a 10 uA one, with no errors at both rates from 1.62 V to 1.98 V and from -40 C to 105 C.

A shunt-feedback inverter TIA turns the photocurrent into a voltage at ``tia_out``. A matched dummy TIA, whose input is pulled down by a 4-bit current DAC, gives the threshold at ``ref_out``. A thyristor-based dynamic comparator decides between the two on each rising clock edge. Its complementary input pairs (nfet_01v8_lvt and pfet_01v8) fire the cross-coupled thyristors wherever the common mode sits between the rails, so no level shifter is needed at low supply and cold. A NAND SR latch holds each decision for a clock.

::

          photodiode                                     clk (250 or 500 MHz)
               |                                                     |
 pd_in ---+--[tia: main]---- tia_out ----> inp +------------+  s_n  +----------+
          |                                    | comparator |------>| sr_latch |--> data
                                               | thyristor  |  r_n  |  NAND SR |--> data_n
                                          inn  +------------+------>+----------+
                                            ^
 ref_in --+--[tia: dummy]--- ref_out -------+
          |
         === cdum (MIM, stands in for the photodiode)
          |
        [dac] <-- d3 d2 d1 d0 (static pins, 2.5 uA a step)
          ^ nbias, ncas
        [bias] <-- iref (10 uA)

The same cell, ``tia``, serves both TIAs, so their trip points and feedback resistors cancel in the difference. It was re-sized for both rates at 0.72 mA each at tt (``doc/notes.rst``). Every figure below names the run that made it and says whether it comes from the schematic, the extracted layout or the model. Only the comparator is drawn. In every run of ``signoff/khurail.toml`` the comparator is its Magic extraction (capacitance only), while the TIAs, DAC, bias and SR latch are their netlists with junction areas and estimated wire loads. signoff's own table labels every row of that configuration "on the schematic", although its decks include the extracted comparator.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - pin
     - direction
     - function and levels
   * - ``pd_in``
     - input
     - Photodiode cathode (anode on ``vss``). Light pulls current out of the pin. Designed for 200 fF of photodiode and 0 to 50 uA. The pin rests near the inverter trip point, 0.86 V at tt (``python3 sizing/tia_inverter.py``, schematic TIA).
   * - ``clk``
     - input
     - 250 MHz or 500 MHz (one clock a bit), 50% duty, rail to rail, driven here through 200 ohm with 100 ps edges. The comparator evaluates while ``clk`` is high. The rising edge must sit at the centre of the eye at ``tia_out``: mid-swing 2.30 ns after the start of the bit at 250 Mb/s and 1.40 ns at 500 Mb/s in every bench.
   * - ``iref``
     - input
     - 10 uA sourced into the pin from ``vdd``. The pin sits 0.78 V or more below ``vdd`` (``bias_iref_headroom``), so an on-chip source can deliver it.
   * - ``d3`` ``d2`` ``d1`` ``d0``
     - input
     - Threshold code, static CMOS levels, ``d3`` the MSB. Code 10 (1010) for the 50 uA pp signal.
   * - ``data``, ``data_n``
     - output
     - Retimed bit and its complement, CMOS levels. ``data`` is high for light. Each is valid from one clock-to-output delay plus the latch after the sampling edge until the next one, and drives 10 fF in every bench.
   * - ``vdd``, ``vss``
     - supply
     - 1.62 V to 1.98 V, and ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - supply
     - 1.62 V to 1.98 V
   * - temperature
     - -40 C to 105 C
   * - process corners signed off
     - tt at 1.8 V and 27 C; ss at 1.62 V and -40 C with res and cap high (ss_cold); ff at 1.98 V and 105 C with res and cap low (ff_hot)
   * - bit rate and clock
     - 250 Mb/s with a 250 MHz clock, or 500 Mb/s with a 500 MHz clock
   * - photocurrent
     - 0 (dark) to 50 uA (lit), linear edges of 150 ps 10-90%
   * - photodiode
     - 200 fF
   * - reference current
     - 10 uA into ``iref``
   * - output load
     - 10 fF on each of ``data`` and ``data_n``

The crossings of these ranges (res and cap against the process, hot at low supply, cold at high supply, sf and fs at 1.62 V and -40 C) are run by ``make crossings`` outside CI, and ``doc/crossings.rst`` records them. Every row that runs there was met at all nine crossings on the extracted comparator. The model's rows are judged at tt, ss_cold and ff_hot only.

Threshold and the DAC code
--------------------------

The DAC sinks code x 2.5 uA at the dummy TIA's input, so ``ref_out`` rises by the same amount as ``tia_out`` does for that photocurrent, and ``data`` goes high where the photocurrent exceeds the DAC current. For a signal from 0 to Ipp the threshold belongs at Ipp/2, which for 50 uA pp is code 10. Every bench of this datasheet runs at code 10.

Each die adds a threshold error, made of the comparator offset, the main-to-dummy TIA trip-point mismatch and the DAC units' error. The code that best centres a die is round((Ipp/2 - e)/LSB), clipped at 0 and 15, where e is the die's threshold error. At 50 uA pp code 10 leaves 12.5 uA of trim either way, which is 8.4 sigma of the worst corner's threshold spread (1.48 uA at ff_hot). For a small signal the trim range downwards shrinks, because the mid-eye code is small (code 2 at 10 uA pp leaves 5 uA), and a die beyond the reach of the code keeps its whole error. The model below counts that case. The ``chain_small`` and ``chain_small500`` benches run the slice at 10 uA pp and code 2.

Results
-------

All figures come from one ``signoff run signoff/khurail.toml`` (the run that ``make test`` and CI make), with the comparator extracted. It ended SIGNOFF OPEN: 41 of 42 spec items, 2 of 2 goals and 2 of 2 planted faults. The one open item is ``model_early_eye_500`` at ss_cold, which stays on ``signoff/pending`` (below, under "Not met, not built"). The table below is generated from that run's ``values.csv`` by ``doc/datasheet_rows.py`` (``make datasheet``). A sigma row gives the sigma of its 30 samples at each corner, and a sample row without a statistic gives its worst sample. The least margin is the smallest distance to the limit over the corners, so it is negative for a row that is missed. Stretch rows gate nothing.

.. begin rows generated by doc/datasheet_rows.py

Run: ``signoff run signoff/khurail.toml``, verdict OPEN.

.. list-table::
   :header-rows: 1
   :widths: 16 28 10 8 8 8 8 14

   * - row
     - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
     - least margin
     - source
   * - ``prbs7_typical``
     - Whole slice on transistors, PRBS7 at 50 uA pp and 250 Mb/s, one fixed DAC code: bit errors
     - at most 0 bits
     - 0
     - not required
     - not required
     - 0 bits
     - transistors, extracted comparator
   * - ``prbs7``
     - Whole slice on transistors with the extracted comparator, PRBS7 at 50 uA pp and 250 Mb/s, one fixed DAC code: bit errors
     - at most 0 bits
     - 0
     - 0
     - 0
     - 0 bits
     - transistors, extracted comparator
   * - ``prbs7_bits``
     - Bits compared against PRBS7 in the same run: two whole patterns
     - at least 254 bits
     - 254
     - 254
     - 254
     - 0 bits
     - transistors, extracted comparator
   * - ``power``
     - Supply power of the whole slice at 250 Mb/s
     - at most 8.5 mW
     - 3.089
     - not required
     - not required
     - 5.411 mW
     - transistors, extracted comparator
   * - ``comparator_decisions``
     - Extracted comparator at +10 mV and -10 mV differential, common modes 0.2 V, vdd/2 and vdd-0.2 V: wrong decisions, read at the SR latch output
     - at most 0 decisions
     - 0
     - 0
     - 0
     - 0 decisions
     - extracted comparator
   * - ``comparator_delay_low``
     - Extracted comparator at 10 mV differential, common mode 0.2 V: clock-to-output delay, worse sign
     - at most 2 ns
     - 0.6735
     - 0.9364
     - 0.5987
     - 1.064 ns
     - extracted comparator
   * - ``comparator_delay_mid``
     - Extracted comparator at 10 mV differential, common mode vdd/2: clock-to-output delay, worse sign
     - at most 2 ns
     - 0.6002
     - 0.9447
     - 0.485
     - 1.055 ns
     - extracted comparator
   * - ``comparator_delay_high``
     - Extracted comparator at 10 mV differential, common mode vdd-0.2 V: clock-to-output delay, worse sign
     - at most 2 ns
     - 0.6018
     - 0.9096
     - 0.509
     - 1.09 ns
     - extracted comparator
   * - ``comparator_offset``
     - Comparator input offset before trim, sigma of 30 fixed-seed mismatch samples
     - at most 8 mV
     - 3.991
     - 3.882
     - not required
     - 4.009 mV
     - extracted comparator
   * - ``tia_gain``
     - Main TIA with the 200 fF photodiode, schematic: midband transimpedance
     - at least 66 dBohm
     - 74.99
     - 75.91
     - 73.75
     - 7.75 dBohm
     - schematic TIA, extracted comparator as load
   * - ``tia_bandwidth``
     - Main TIA with the 200 fF photodiode, schematic: -3 dB bandwidth of the transimpedance
     - at least 180 MHz
     - 821.1
     - 757.1
     - 741.9
     - 561.9 MHz
     - schematic TIA, extracted comparator as load
   * - ``tia_noise``
     - Main TIA, schematic, an estimate: output noise from .noise integrated to 1 GHz over the midband transimpedance
     - at most 200 nA rms
     - 67.45
     - 65.74
     - 72.83
     - 127.2 nA rms
     - schematic TIA, extracted comparator as load, estimate
   * - ``tia_phase_margin``
     - Main TIA feedback loop with the 200 fF photodiode: phase margin of the loop gain
     - at least 45 deg
     - 72.75
     - 65.12
     - 80.65
     - 20.12 deg
     - schematic TIA, extracted comparator as load
   * - ``dummy_phase_margin``
     - Dummy TIA feedback loop with its input capacitor and the DAC: phase margin of the loop gain
     - at least 45 deg
     - 74.51
     - 67.22
     - 81.79
     - 22.22 deg
     - schematic TIA, extracted comparator as load
   * - ``model_eye``
     - Model against transistors: vertical eye opening at the slicer input, magnitude of the difference
     - at most 15 %
     - 0.09635
     - 0.3347
     - 0.2754
     - 14.67 %
     - model against transistors, extracted comparator
   * - ``sensitivity (stretch)``
     - Model: photocurrent for a bit error ratio of 1e-12 after trim; the worst corner is the row's worst value
     - at most 20 uA pp
     - 3.43
     - 2.97
     - 3.72
     - 16.28 uA pp
     - model
   * - ``prbs7_500``
     - Whole slice on transistors with the extracted comparator, PRBS7 at 50 uA pp and 500 Mb/s, DAC code 10: bit errors
     - at most 0 bits
     - 0
     - 0
     - 0
     - 0 bits
     - transistors, extracted comparator
   * - ``prbs7_500_bits``
     - Bits compared against PRBS7 in the 500 Mb/s run: two whole patterns
     - at least 254 bits
     - 254
     - 254
     - 254
     - 0 bits
     - transistors, extracted comparator
   * - ``power_500``
     - Supply power of the whole slice at 500 Mb/s
     - at most 5.5 mW
     - 3.545
     - not required
     - not required
     - 1.955 mW
     - transistors, extracted comparator
   * - ``prbs7_small``
     - Whole slice on transistors with the extracted comparator, PRBS7 at 10 uA pp and 250 Mb/s, DAC code 2: bit errors
     - at most 0 bits
     - 0
     - 0
     - 0
     - 0 bits
     - transistors, extracted comparator
   * - ``prbs7_small_500``
     - Whole slice on transistors with the extracted comparator, PRBS7 at 10 uA pp and 500 Mb/s, DAC code 2: bit errors
     - at most 0 bits
     - 0
     - 0
     - 0
     - 0 bits
     - transistors, extracted comparator
   * - ``comparator_offset_nominal``
     - Comparator input offset with no mismatch, common mode vdd/2
     - -2 to 2 mV
     - 0.127
     - -0.009766
     - 0.3027
     - 1.697 mV
     - extracted comparator
   * - ``comparator_cm_decisions``
     - Comparator at +10 mV and -10 mV, common mode swept from 0.2 V to vdd-0.2 V in 50 mV steps: wrong decisions, read at the SR latch output
     - at most 0 decisions
     - 0
     - 0
     - 0
     - 0 decisions
     - extracted comparator
   * - ``comparator_cm_delay``
     - Comparator at 10 mV, common mode swept from 0.2 V to vdd-0.2 V in 50 mV steps: worst clock-to-output delay
     - at most 2 ns
     - 0.6735
     - 1.204
     - 0.5987
     - 0.7964 ns
     - extracted comparator
   * - ``tia_loop_closed_gain``
     - Main TIA in the loop bench with the injection zeroed: midband transimpedance
     - at least 66 dBohm
     - 74.99
     - 75.91
     - 73.75
     - 7.75 dBohm
     - schematic TIA, extracted comparator as load
   * - ``tia_loop_closed_bandwidth``
     - Main TIA in the loop bench with the injection zeroed: -3 dB bandwidth
     - at least 180 MHz
     - 821.1
     - 757.1
     - 741.9
     - 561.9 MHz
     - schematic TIA, extracted comparator as load
   * - ``tia_current``
     - Main TIA supply current at its mid-eye operating point (25 uA)
     - at most 0.8 mA
     - 0.7188
     - not required
     - not required
     - 0.08117 mA
     - schematic TIA, extracted comparator as load
   * - ``tia_gain_design``
     - Main TIA with the 200 fF photodiode, schematic: midband transimpedance, design target
     - at least 72 dBohm
     - 74.99
     - 75.91
     - 73.75
     - 1.75 dBohm
     - schematic TIA, extracted comparator as load
   * - ``tia_bandwidth_500``
     - Main TIA with the 200 fF photodiode, schematic: -3 dB bandwidth, 0.7 of 500 Mb/s with margin for the drawn Rf
     - at least 360 MHz
     - 821.1
     - 757.1
     - 741.9
     - 381.9 MHz
     - schematic TIA, extracted comparator as load
   * - ``tia_noise_design``
     - Main TIA, schematic, an estimate: output noise from .noise integrated to 1 GHz over the midband transimpedance, design target
     - at most 100 nA rms
     - 67.45
     - 65.74
     - 72.83
     - 27.17 nA rms
     - schematic TIA, extracted comparator as load, estimate
   * - ``power_design``
     - Supply power of the whole slice at 250 Mb/s, design target
     - at most 5 mW
     - 3.089
     - not required
     - not required
     - 1.911 mW
     - transistors, extracted comparator
   * - ``power_corners``
     - Supply power of the whole slice at 250 Mb/s, at every corner
     - at most 8.5 mW
     - 3.089
     - 1.128
     - 5.782
     - 2.718 mW
     - transistors, extracted comparator
   * - ``bias_iref_headroom``
     - Bias mirror with 10 uA from vdd into iref: vdd less V(iref), so that an on-chip source can deliver the reference
     - at least 0.3 V
     - 0.9981
     - 0.7785
     - 1.218
     - 0.4785 V
     - schematic
   * - ``bias_cascode_margin``
     - DAC at codes 0, 10 and 15 with its output at 0.7 V: smallest VDS - VDSAT over the unit sinks, cascodes, on-switches and mirror devices
     - at least 0 mV
     - 94.14
     - 93.32
     - 79.17
     - 79.17 mV
     - schematic
   * - ``dac_dnl``
     - DAC with its bias, output at 0.7 V, all 16 codes: largest differential non-linearity, endpoint LSB
     - at most 0.5 LSB
     - 8.912e-07
     - 7.177e-07
     - 0.0004122
     - 0.4996 LSB
     - schematic
   * - ``dac_inl``
     - DAC with its bias, output at 0.7 V, all 16 codes: largest integral non-linearity against the endpoint line
     - at most 1 LSB
     - 3.694e-06
     - 2.863e-06
     - 0.0005726
     - 0.9994 LSB
     - schematic
   * - ``dac_dnl_mismatch``
     - As dac_dnl, each of 30 fixed-seed mismatch samples (worst of 30 samples)
     - at most 0.5 LSB
     - 0.09042
     - 0.1035
     - 0.07886
     - 0.3965 LSB
     - schematic
   * - ``dac_inl_mismatch``
     - As dac_inl, each of 30 fixed-seed mismatch samples (worst of 30 samples)
     - at most 1 LSB
     - 0.05212
     - 0.06285
     - 0.05009
     - 0.9372 LSB
     - schematic
   * - ``model_early_eye``
     - Model against transistors: vertical eye opening at the slicer input 0.5 ns into the bit, magnitude of the difference
     - at most 15 %
     - 3.966
     - 14.58
     - 1.847
     - 0.4164 %
     - model against transistors, extracted comparator
   * - ``threshold_sigma``
     - Slice at DAC code 10 on transistors: photocurrent at which data flips, less 25 uA, sigma of 30 fixed-seed mismatch samples
     - at most 2.5 uA
     - 1.099
     - 0.9553
     - 1.481
     - 1.019 uA
     - transistors, extracted comparator
   * - ``sensitivity_die (stretch)``
     - Model, each of 30 mismatch samples with its own threshold search, trim code and residual: photocurrent for a bit error ratio of 1e-12; the worst die (worst of 30 samples)
     - at most 20 uA pp
     - 4.55
     - 4.05
     - 4.85
     - 15.15 uA pp
     - model
   * - ``model_eye_500``
     - Model against transistors at 500 Mb/s: vertical eye opening at the slicer input at the clock edge, magnitude of the difference
     - at most 15 %
     - 3.444
     - 2.533
     - 2.309
     - 11.56 %
     - model against transistors, extracted comparator
   * - ``model_early_eye_500``
     - Model against transistors at 500 Mb/s: vertical eye opening at the slicer input 0.5 ns (0.25 UI) into the bit, magnitude of the difference
     - at most 15 %
     - 3.854
     - 66.57
     - 3.662
     - -51.57 %
     - model against transistors, extracted comparator
   * - ``sensitivity_500``
     - Model at 500 Mb/s, die with no mismatch after trim: photocurrent for a bit error ratio of 1e-12, counting a level as failing where the comparator's delay at its overdrive, from the 500 MHz fit, exceeds the window until reset less the SR latch's set time, or the slowest decision that the 500 MHz overdrive bench saw set the latch
     - at most 10 uA pp
     - 3.94
     - 3.46
     - 4.3
     - 5.7 uA pp
     - model

.. end rows generated by doc/datasheet_rows.py

Supply power
------------

The specification bounds the power at tt only (8.5 mW). The project's own rows add 5.0 mW at tt at 250 Mb/s (``power_design``, which leaves room for the post-amplifier), 8.5 mW at every corner at 250 Mb/s (``power_corners``) and 5.5 mW at tt at 500 Mb/s (``power_500``). A supply must carry the whole range, so each chain run prints its power at every corner. It is the mean supply power over the 254 counted bits of PRBS7, extracted comparator.

.. list-table::
   :header-rows: 1

   * - corner
     - 250 Mb/s, 50 uA pp (mW)
     - 500 Mb/s, 50 uA pp (mW)
     - 250 Mb/s, 10 uA pp (mW)
     - 500 Mb/s, 10 uA pp (mW)
     - main TIA current (mA)
   * - tt
     - 3.09
     - 3.55
     - 3.12
     - 3.58
     - 0.719
   * - ss_cold
     - 1.13
     - 1.48
     - 1.14
     - 1.48
     - 0.226
   * - ff_hot
     - 5.78
     - 6.40
     - 5.85
     - 6.48
     - 1.288

The power columns come from the ``chain``, ``chain500``, ``chain_small`` and ``chain_small500`` benches of the run above. The TIA currents are the main TIA's supply current at the operating point with 25 uA of photocurrent (``tia_ac``, schematic). The two TIAs take most of the power (2.6 of 3.09 mW at tt), and their current spreads over the corners because the inverters use the low-Vt devices to keep their gain at 1.62 V and -40 C. At 500 Mb/s the comparator and latch switch twice as often, which adds about 0.46 mW at tt and 0.62 mW at ff_hot.

Offset and threshold
--------------------

.. image:: offset_threshold.png

The comparator's input offset is found by a binary search of the input at which ``data`` flips (``offset``, common mode vdd/2, extracted comparator). Its sigma over 30 fixed-seed mismatch samples is 3.99 mV at tt and 3.88 mV at ss_cold, against the 8 mV of the specification, and 3.42 mV and 3.36 mV over 300 samples (``make crossings``). With no mismatch it is 0.13, -0.01 and 0.30 mV at tt, ss_cold and ff_hot.

The whole threshold of the slice is found by the same kind of search on the photocurrent, with the front end at code 10 and the decision read at ``data`` (``bench/threshold.sp``, run by the model bench on each die). Its error from 25 uA has a sigma over 30 samples of 1.10, 0.96 and 1.48 uA at tt, ss_cold and ff_hot, against the project's 2.5 uA, with means of -0.40, -0.48 and -0.66 uA. The worst sample lies at -3.71 uA (ff_hot). With no mismatch it is -0.13, -0.34 and -0.05 uA. The DAC's own spread at code 10 is 0.18 uA sigma (``signoff sim signoff/khurail.toml dac --corner tt --samples 30``, code 10 read from each sample's table), so most of the threshold spread comes from the comparator and the two TIAs.

DAC linearity
-------------

``bench/dac.sp`` holds the DAC output at 0.7 V, the lowest TIA input voltage, and steps through all 16 codes with the bias. The LSB is taken between codes 0 and 15.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - LSB, no mismatch (uA)
     - 2.492
     - 2.491
     - 2.491
   * - largest abs DNL, no mismatch (LSB)
     - 9e-7
     - 7e-7
     - 4e-4
   * - largest abs INL, no mismatch (LSB)
     - 4e-6
     - 3e-6
     - 6e-4
   * - largest abs DNL, worst of 30 samples (LSB)
     - 0.090
     - 0.103
     - 0.079
   * - largest abs INL, worst of 30 samples (LSB)
     - 0.052
     - 0.063
     - 0.050

Every sample is monotonic, so a trim search that steps through the codes cannot stall.

Comparator delay against overdrive
----------------------------------

.. image:: delay_overdrive.png

The overdrive bench first finds the run's own offset and then applies 3 to 100 mV beyond it on either side, one decision from a fresh operating point each, common mode vdd/2, extracted comparator. It runs with a 250 MHz clock (``bench/overdrive.sp``) and with a 500 MHz clock (``bench/overdrive500.sp``), both in the ``model`` bench. The delay runs from the rising clock edge to the fall of the output that the sign calls for, and the worse side is plotted. The model fits t(Vod) = t0 + tau ln(10 mV/Vod) at each clock.

.. list-table:: 250 MHz clock
   :header-rows: 1

   * - corner
     - 3 mV (ns)
     - 10 mV (ns)
     - 100 mV (ns)
     - t0 (ns)
     - tau (ps)
   * - tt
     - 0.659
     - 0.609
     - 0.526
     - 0.611
     - 38.0
   * - ss_cold
     - 1.045
     - 0.956
     - 0.770
     - 0.952
     - 80.1
   * - ff_hot
     - 0.539
     - 0.492
     - 0.410
     - 0.492
     - 37.5

At 500 MHz every delay is within 0.3 ps of the 250 MHz one, and so is the fit (t0 0.611, 0.952 and 0.492 ns, tau 38.0, 80.1 and 37.5 ps), because a decision ends before the clock falls at either rate. The 500 MHz bench also gives what limits a decision there:

.. list-table:: 500 MHz clock
   :header-rows: 1

   * - corner
     - window until reset (ns)
     - SR latch set time (ns)
     - slowest decision seen (ns)
     - least overdrive (mV)
   * - tt
     - 1.591
     - 0.132
     - 0.659
     - 2.82
   * - ss_cold
     - 1.871
     - 0.192
     - 1.045
     - 3.10
   * - ff_hot
     - 1.472
     - 0.102
     - 0.539
     - 2.87

The window runs from the rising clock edge until the comparator's reset pulls the called-for output back through vdd/2, shortest over the decisions. The set time runs from that output's fall through vdd/2 to the crossing of the latch's q and qb, longest over the decisions. The pre-amplifier resets as soon as the clock falls, so the model credits no decision later than the slowest one that the bench saw set the latch. The least overdrive is where the 500 MHz fit reaches the smaller of the window less the set time and that slowest decision, and the model at 500 Mb/s counts a level below it as an error.

The specification allows 2.0 ns. We design to 1.0 ns at ss_cold so that the SR latch sets before reset, and the 3 mV delay at ss_cold is 45 ps over that budget, while the common-mode sweep's worst is 1.204 ns at 0.70 V. Every decision in the three benches set the latch.

The model
---------

``khurail/model.py`` holds the model's equations, and the ``model`` command bench (``khurail/model_bench.py``) takes its parameters from block simulations at the corner and mismatch sample that signoff sets. Nothing is read from another bench's run.

* TIA. A two-pole transimpedance Zt(s) = Zt0 / (1 + s/(Q wn) + s^2/wn^2), fitted by least squares to the main and dummy TIAs' AC responses down to 10 dB below the midband (``bench/model_tia.sp``, front end at code 10 and 25 uA, clock high). The bit's edge passes while the comparator evaluates, so the fit uses the clock-high response. The bench prints the fitted poles of the main TIA beside the 500 Mb/s eyes.
* Noise, all estimates from ``.noise``. The output noise of each TIA is integrated up to the comparator's noise bandwidth, 1/(2 Tint). The comparator's input noise comes from ``.noise`` on its pre-amplifier held at its mid-integration levels with the tails on (``bench/comparator_noise.sp``), over the same bandwidth. Tint is read from a transient at zero input, from the clock edge until o1p or o1n crosses vdd/2. The band is set by the comparator's integration and not by the clock, so the same noise serves both rates.
* Threshold and trim. The threshold search above, on the same die, then the trim code of the section on the DAC code and the residual that it leaves.
* Eye. The chain's PRBS7 current, with its 150 ps edges, through Zt(s) of the main TIA, sampled at the chain's clock edges and at an early instant 0.5 ns into the bit (1.80 ns before the edge at 250 Mb/s, 0.90 ns at 500 Mb/s), where the transistor eye at tt is about half open. The transistor eye is read at the same instants from the chain run. The 250 Mb/s eyes are compared on every die, and the 500 Mb/s eyes (``bench/chain500.sp`` run inside the model bench) on the die with no mismatch.
* Sensitivity. The least peak-to-peak photocurrent above which every level, in 0.01 uA steps, reaches Q = 7.03 (bit error ratio 1e-12). Q is the half eye less the residual threshold after trim, over the rms sum of both TIAs' and the comparator's noise, all referred to the TIA input. The eye's share of the signal is taken from the model eye at 50 uA at the same rate. At 500 Mb/s a level also fails where its overdrive at the slicer, (half eye less residual less 7.03 times the noise) times Zt0, is below the least overdrive of the 500 MHz clock (section above), so that its decision would come too late for the SR latch.

.. list-table:: Model parameters, nominal runs
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
   * - main TIA Zt0 (dBohm)
     - 74.99
     - 75.91
     - 73.75
   * - main TIA fn (MHz) and Q
     - 803, 0.724
     - 657, 0.835
     - 881, 0.630
   * - main TIA poles (MHz)
     - -555 +/- 581j
     - -394 +/- 526j
     - -699 +/- 535j
   * - dummy TIA fn (MHz) and Q
     - 782, 0.697
     - 609, 0.795
     - 901, 0.616
   * - Tint (ns)
     - 0.298
     - 0.628
     - 0.179
   * - comparator input noise, estimate (uV rms)
     - 135
     - 136
     - 180
   * - main TIA input noise to 1/(2 Tint), estimate (nA rms)
     - 81
     - 58
     - 99
   * - dummy TIA input noise at code 10, estimate (nA rms)
     - 125
     - 95
     - 144
   * - total noise at the slicer, estimate (uV rms)
     - 847
     - 711
     - 870

The dummy TIA is noisier than the main one because the ten DAC units at code 10 add their noise at its input. The main TIA's figures here differ from the ``tia_noise`` row (67, 66 and 73 nA), which integrates to 1 GHz with the clock low. In the comparator noise bench the held pre-amplifier levels fall slightly outside the rails at tt and ff_hot, because the middle of Tint lies in the reset devices' clock feedthrough. In a run of ``bench/comparator_noise.sp`` at tt on the first TIA with the held levels set by hand to 0.3 V and 1.5 V (extracted comparator), the estimate moved by under 5%.

Model against transistors
-------------------------

.. image:: eye_model.png

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - 250 Mb/s: eye at the clock edge, transistors / model (mV)
     - 280.4 / 280.7
     - 310.2 / 309.2
     - 242.8 / 243.5
   * - difference (limit 15%)
     - 0.10%
     - 0.33%
     - 0.28%
   * - 250 Mb/s: eye 0.5 ns into the bit, transistors / model (mV)
     - 132.5 / 137.7
     - 82.3 / 94.3
     - 118.5 / 120.7
   * - difference (limit 15%)
     - 4.0%
     - 14.6%
     - 1.8%
   * - 500 Mb/s: eye at the clock edge, transistors / model (mV)
     - 271.5 / 280.9
     - 320.4 / 312.3
     - 238.0 / 243.5
   * - difference (limit 15%)
     - 3.4%
     - 2.5%
     - 2.3%
   * - 500 Mb/s: eye 0.5 ns (0.25 UI) into the bit, transistors / model (mV)
     - 132.6 / 137.7
     - 56.6 / 94.3
     - 116.5 / 120.7
   * - difference (limit 15%)
     - 3.9%
     - 66.6%, not met
     - 3.7%

The settled eye is 50 uA times Zt0, so it checks only the gain. At the early instant the model's poles set the figure. A model with its poles three times too low closes that eye by more than half (``tests/test_model.py``). The model does not follow the comparator's kickback, which is visible after each clock edge in the plot. At 250 Mb/s it has settled by the next bit's early instant. At 500 Mb/s the decision at ss_cold ends about 0.95 ns after the edge and the clock falls at 1.0 ns, so both kicks land 0.35 to 0.4 ns into the next bit, and the re-sized TIA, with about 2.4 kohm at its output at ss_cold, has not settled them by 0.5 ns. The transistor eye there is 38 mV smaller than the model's, and ``model_early_eye_500`` is not met at ss_cold. The early eye at 250 Mb/s at ss_cold (14.6%) is the thinnest margin of the met rows. ``doc/notes.rst`` records the three attempts and why the early instant sits 0.5 ns into the bit.

Sensitivity after trim
----------------------

.. list-table::
   :header-rows: 1

   * - figure (model)
     - tt
     - ss_cold
     - ff_hot
   * - 250 Mb/s: sensitivity, die with no mismatch (uA pp)
     - 3.43
     - 2.97
     - 3.72
   * - its trim code and residual (uA)
     - 1, 0.65
     - 1, 0.67
     - 1, 0.59
   * - 250 Mb/s: sensitivity, worst of 30 dies (uA pp)
     - 4.55
     - 4.05
     - 4.85
   * - 500 Mb/s: sensitivity, die with no mismatch (uA pp)
     - 3.94
     - 3.46
     - 4.30
   * - its trim code and residual (uA)
     - 1, 0.40
     - 1, 0.43
     - 1, 0.30
   * - 500 Mb/s: largest slicer overdrive on the grid, against the least in time (mV)
     - 204 / 2.82
     - 227 / 3.10
     - 176 / 2.87

Each die's sensitivity uses its own threshold search, trim code and noise runs. The stretch limit at 250 Mb/s is 20 uA pp at the worst corner, and the worst die of the worst corner (ff_hot) needs 4.85 uA pp. The project's ``sensitivity_500`` row allows 10 uA pp on the die with no mismatch, and ff_hot needs 4.30 uA pp. At 500 Mb/s the decision time sets the figure at every corner. At the sensitivity the overdrive at the slicer left after 7.03 sigma of noise is just above the 2.8 to 3.1 mV that the comparator needs to decide in time, while Q there is 10.3 to 11.5 (worked by hand from the bench's printed figures), so the 500 Mb/s figure sits 0.5 to 0.6 uA pp above the 250 Mb/s one. Near these levels the mid-eye code is 0 or 1, so the trim can lower the threshold by at most 2.5 uA. A die whose error lies above that keeps its residual, which is why the worst dies sit above the die with no mismatch. The model takes its eye share and noise at the 50 uA operating point and the nominal 2.5 uA LSB for every code. It does not model the TIA's operating point at a small signal, which ``prbs7_small`` and ``prbs7_small_500`` check on transistors at 10 uA pp: no error at any corner, with eyes of 56.4, 62.4 and 49.2 mV at 250 Mb/s and 53.6, 61.9 and 47.7 mV at 500 Mb/s (tt, ss_cold, ff_hot).

Transimpedance
--------------

.. image:: tia_zt.png

The main TIA's transimpedance with the 200 fF photodiode and the comparator input as load (clock high), from the model bench's AC runs, with the fitted two-pole response. The fit uses the band down to 10 dB below the midband, so above about 2 GHz it falls faster than the circuit, which matters little for the eye. Zt0, fn and Q at each corner are in the model's parameter table above.

Layout
------

.. image:: comparator_layout.png

The comparator is drawn by ``layout/comparator.py`` in gdstk: 37.1 um by 38.6 um (1431 um2) with 245 fF of wiring in the Magic extraction of ``signoff run signoff/comparator.toml``. Its input pairs are common-centroid with end dummies, the side devices are mirrored about the vertical axis, and the clocks run on the axis. ``signoff/comparator.toml`` signs it off as a block (DRC, LVS, extraction and its delay row), and ``make frontend-drc`` runs the kit's front-end rules over it.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - fault
     - caught by
   * - ``fault_dac_cascode_gate.patch``: the DAC unit's cascode gate on ``nbias``
     - ``bias_cascode_margin``, -147 mV at ff_hot
   * - ``fault_rf_four_times.patch``: the TIA feedback resistor drawn at four times its length
     - ``model_early_eye``, 42.2% at ss_cold. The cell's Rf is 104 um long in the patch, 26 um in the design. In an earlier run of the model bench alone on a patched copy (``signoff sim signoff/khurail.toml model --samples 0``) the settled eye, ``model_eye``, missed at all three corners as well
   * - ``fault_o1p_route_short.patch``: an ``o1p`` route stops short of two drain strips
     - LVS in ``signoff/comparator.toml``

Not met, not built
------------------

* ``model_early_eye_500`` is not met at ss_cold: 66.6% against 15% (3.9% at tt and 3.7% at ff_hot), because the model leaves out the comparator's kickback, which at 500 Mb/s lands early in the next bit. It stays on ``signoff/pending`` with that figure after three recorded attempts (``doc/notes.rst``). The limiting post-amplifier, which keeps the kickback off the TIA outputs, is the planned fix. Every other row of the specification and of the project is met, the stretch sensitivity rows among them.
* The limiting post-amplifier, power-down and start-up, and the drawn front end, named as later work, are not built yet, and ``signoff/pending`` lists each of them.
* signoff's DRC leaves out the kit's front-end rules, so ``signoff/pending`` keeps a 'tool:' row, and ``make frontend-drc`` stands in (0 markers).
* Only the comparator is drawn. The TIAs, DAC, bias and SR latch are simulated from their netlists with estimated wire loads.
* The slice has no logic. The DAC code comes from static pins, the clock and reference current come from the bench, and the only sequential element is the transistor-level SR latch, so there is no logic bench, flow, slack or logic fault to judge.
* Noise figures are estimates from ``.noise``, because ngspice has no periodic noise analysis and its devices are silent in transient.
* The model's 500 Mb/s rows run on the die with no mismatch only, and the model's rows are not run at the crossings.
