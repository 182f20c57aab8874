Khurail receiver slice datasheet
================================

Khurail is one slice of a 250 Mb/s optical receiver on the SKY130 1.8 V devices. Photocurrent from a photodiode enters at ``pd_in``, and a retimed NRZ bit leaves at ``data`` one clock after the rising clock edge that samples it. The slice decodes a 50 uA peak-to-peak PRBS7 signal with no errors from 1.62 V to 1.98 V and from -40 C to 105 C.

A shunt-feedback inverter TIA turns the photocurrent into a voltage at ``tia_out``. A matched dummy TIA, whose input is pulled down by a 4-bit current DAC, gives the threshold at ``ref_out``. A thyristor-based dynamic comparator decides between the two on each rising clock edge. Its complementary input pairs (nfet_01v8_lvt and pfet_01v8) fire the cross-coupled thyristors wherever the common mode sits between the rails, so no level shifter is needed at low supply and cold. A NAND SR latch holds each decision for a clock.

::

          photodiode                                             clk (250 MHz)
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

Every figure below names the run that made it and says whether it comes from the schematic, the extracted layout or the model. Only the comparator is drawn. In every run of ``signoff/khurail.toml`` the comparator is its Magic extraction (capacitance only), while the TIAs, DAC, bias and SR latch are their netlists with junction areas and estimated wire loads. signoff's own table labels every row of that configuration "on the schematic", although its decks include the extracted comparator.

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
     - Photodiode cathode (anode on ``vss``). Light pulls current out of the pin. Designed for 200 fF of photodiode and 0 to 50 uA. The pin rests near the inverter trip point, 0.85 V at tt with 50 uA (operating point of the ``chain`` run, schematic TIA).
   * - ``clk``
     - input
     - 250 MHz, 50% duty, rail to rail, driven here through 200 ohm with 100 ps edges. The comparator evaluates while ``clk`` is high. The rising edge must sit at the centre of the eye at ``tia_out``, 2.3 ns after the start of the bit in every bench.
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
     - 250 Mb/s, 250 MHz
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

Each die adds a threshold error, made of the comparator offset, the main-to-dummy TIA trip-point mismatch and the DAC units' error. The code that best centres a die is round((Ipp/2 - e)/LSB), clipped at 0 and 15, where e is the die's threshold error. At 50 uA pp code 10 leaves 12.5 uA of trim either way, which is 5.9 sigma of the worst corner's threshold spread. For a small signal the trim range downwards shrinks, because the mid-eye code is small (code 2 at 10 uA pp leaves 5 uA), and a die beyond the reach of the code keeps its whole error. The model below counts that case.

Results
-------

All figures come from one ``signoff run signoff/khurail.toml`` (the run that ``make test`` and CI make), with the comparator extracted. It ended SIGNOFF PASS: 28 of 28 spec items, 2 of 2 goals and 2 of 2 planted faults. The table below is generated from that run's ``values.csv`` by ``doc/datasheet_rows.py`` (``make datasheet``). A sigma row gives the sigma of its 30 samples at each corner, and a sample row without a statistic gives its worst sample. The least margin is the smallest distance to the limit over the corners, so it is negative for a row that is missed. Stretch rows gate nothing.

.. begin rows generated by doc/datasheet_rows.py

Run: ``signoff run signoff/khurail.toml``, verdict PASS.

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
     - 7.137
     - not required
     - not required
     - 1.363 mW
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
     - 70.56
     - 71.54
     - 69.28
     - 3.28 dBohm
     - schematic TIA, extracted comparator as load
   * - ``tia_bandwidth``
     - Main TIA with the 200 fF photodiode, schematic: -3 dB bandwidth of the transimpedance
     - at least 180 MHz
     - 1028
     - 1141
     - 868.2
     - 688.2 MHz
     - schematic TIA, extracted comparator as load
   * - ``tia_noise``
     - Main TIA, schematic, an estimate: output noise from .noise integrated to 1 GHz over the midband transimpedance
     - at most 200 nA rms
     - 76.96
     - 75.29
     - 84.26
     - 115.7 nA rms
     - schematic TIA, extracted comparator as load, estimate
   * - ``tia_phase_margin``
     - Main TIA feedback loop with the 200 fF photodiode: phase margin of the loop gain
     - at least 45 deg
     - 81.97
     - 72.05
     - 89.28
     - 27.05 deg
     - schematic TIA, extracted comparator as load
   * - ``dummy_phase_margin``
     - Dummy TIA feedback loop with its input capacitor and the DAC: phase margin of the loop gain
     - at least 45 deg
     - 83.03
     - 73.42
     - 90.08
     - 28.42 deg
     - schematic TIA, extracted comparator as load
   * - ``model_eye``
     - Model against transistors: vertical eye opening at the slicer input, magnitude of the difference
     - at most 15 %
     - 0.06124
     - 0.09982
     - 0.1212
     - 14.88 %
     - model against transistors, extracted comparator
   * - ``sensitivity (stretch)``
     - Model: photocurrent for a bit error ratio of 1e-12 after trim; the worst corner is the row's worst value
     - at most 20 uA pp
     - 3.71
     - 2.96
     - 4.16
     - 15.84 uA pp
     - model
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
     - 70.56
     - 71.54
     - 69.28
     - 3.28 dBohm
     - schematic TIA, extracted comparator as load
   * - ``tia_loop_closed_bandwidth``
     - Main TIA in the loop bench with the injection zeroed: -3 dB bandwidth
     - at least 180 MHz
     - 1028
     - 1141
     - 868.2
     - 688.2 MHz
     - schematic TIA, extracted comparator as load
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
     - Model against transistors: vertical eye opening at the slicer input 0.4 ns into the bit, magnitude of the difference
     - at most 15 %
     - 2.402
     - 5.161
     - 1.487
     - 9.839 %
     - model against transistors, extracted comparator
   * - ``threshold_sigma``
     - Slice at DAC code 10 on transistors: photocurrent at which data flips, less 25 uA, sigma of 30 fixed-seed mismatch samples
     - at most 2.5 uA
     - 1.391
     - 1.281
     - 2.126
     - 0.3743 uA
     - transistors, extracted comparator
   * - ``sensitivity_die (stretch)``
     - Model, each of 30 mismatch samples with its own threshold search, trim code and residual: photocurrent for a bit error ratio of 1e-12; the worst die (worst of 30 samples)
     - at most 20 uA pp
     - 5.09
     - 4.26
     - 5.67
     - 14.33 uA pp
     - model

.. end rows generated by doc/datasheet_rows.py

Supply power
------------

The specification bounds the power at tt only (8.5 mW). A supply must carry the whole range, so the ``chain`` run prints it at every corner. It is the mean supply power over the 254 counted bits of PRBS7 at 250 Mb/s, extracted comparator.

.. list-table::
   :header-rows: 1

   * - corner
     - power (mW)
     - main TIA current (mA)
   * - tt
     - 7.14
     - 1.844
   * - ss_cold
     - 2.12
     - 0.533
   * - ff_hot
     - 14.20
     - 3.413

The TIA currents are the main TIA's supply current at the operating point with 25 uA of photocurrent (``tia_ac``, schematic). The two TIAs take almost all of the power, and their current spreads widely over the corners because the inverters use the low-Vt devices to keep their gain at 1.62 V and -40 C.

Offset and threshold
--------------------

.. image:: offset_threshold.png

The comparator's input offset is found by a binary search of the input at which ``data`` flips (``offset``, common mode vdd/2, extracted comparator). Its sigma over 30 fixed-seed mismatch samples is 3.99 mV at tt and 3.88 mV at ss_cold, against the 8 mV of the specification, and 3.42 mV and 3.36 mV over 300 samples (``make crossings``). With no mismatch it is 0.13, -0.01 and 0.30 mV at tt, ss_cold and ff_hot.

The whole threshold of the slice is found by the same kind of search on the photocurrent, with the front end at code 10 and the decision read at ``data`` (``bench/threshold.sp``, run by the model bench on each die). Its error from 25 uA has a sigma over 30 samples of 1.39, 1.28 and 2.13 uA at tt, ss_cold and ff_hot, against the project's 2.5 uA, with means of -0.43, -0.57 and -0.77 uA. The worst sample lies at -5.17 uA (ff_hot). With no mismatch it is -0.10, -0.44 and +0.04 uA. The DAC's own spread at code 10 is 0.18 uA sigma (``signoff sim signoff/khurail.toml dac --corner tt --samples 30``, code 10 read from each sample's table), so most of the threshold spread comes from the comparator and the two TIAs.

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

The overdrive bench first finds the run's own offset and then applies 3 to 100 mV beyond it on either side, one decision from a fresh operating point each, common mode vdd/2, extracted comparator. The delay runs from the rising clock edge to the fall of the output that the sign calls for, and the worse side is plotted. The model fits t(Vod) = t0 + tau ln(10 mV/Vod).

.. list-table::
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

The specification allows 2.0 ns. We design to 1.0 ns at ss_cold so that the SR latch sets before reset, and the 3 mV delay at ss_cold is 45 ps over that budget, while the common-mode sweep's worst is 1.204 ns at 0.70 V. Every decision in both benches set the latch.

The model
---------

``khurail/model.py`` holds the model's equations, and the ``model`` command bench (``khurail/model_bench.py``) takes its parameters from block simulations at the corner and mismatch sample that signoff sets. Nothing is read from another bench's run.

* TIA. A two-pole transimpedance Zt(s) = Zt0 / (1 + s/(Q wn) + s^2/wn^2), fitted by least squares to the main and dummy TIAs' AC responses down to 10 dB below the midband (``bench/model_tia.sp``, front end at code 10 and 25 uA, clock high). The bit's edge passes while the comparator evaluates, so the fit uses the clock-high response.
* Noise, all estimates from ``.noise``. The output noise of each TIA is integrated up to the comparator's noise bandwidth, 1/(2 Tint). The comparator's input noise comes from ``.noise`` on its pre-amplifier held at its mid-integration levels with the tails on (``bench/comparator_noise.sp``), over the same bandwidth. Tint is read from a transient at zero input, from the clock edge until o1p or o1n crosses vdd/2.
* Threshold and trim. The threshold search above, on the same die, then the trim code of the section on the DAC code and the residual that it leaves.
* Eye. The chain's PRBS7 current, with its 150 ps edges, through Zt(s) of the main TIA, sampled at the chain's clock edges and at an early instant 1.9 ns before them (0.4 ns into the bit). The transistor eye is read at the same instants from the chain run.
* Sensitivity. The least peak-to-peak photocurrent above which every level, in 0.01 uA steps, reaches Q = 7.03 (bit error ratio 1e-12). Q is the half eye less the residual threshold after trim, over the rms sum of both TIAs' and the comparator's noise, all referred to the TIA input. The eye's share of the signal is taken from the model eye at 50 uA.

.. list-table:: Model parameters, nominal runs
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
   * - main TIA Zt0 (dBohm)
     - 70.56
     - 71.54
     - 69.28
   * - main TIA fn (GHz) and Q
     - 1.362, 0.581
     - 1.122, 0.720
     - 1.488, 0.486
   * - dummy TIA fn (GHz) and Q
     - 1.340, 0.566
     - 1.061, 0.697
     - 1.519, 0.480
   * - Tint (ns)
     - 0.298
     - 0.628
     - 0.179
   * - comparator input noise, estimate (uV rms)
     - 135
     - 136
     - 180
   * - main TIA input noise to 1/(2 Tint), estimate (nA rms)
     - 102
     - 64
     - 132
   * - dummy TIA input noise at code 10, estimate (nA rms)
     - 150
     - 103
     - 179
   * - total noise at the slicer, estimate (uV rms)
     - 626
     - 477
     - 670

The dummy TIA is noisier than the main one because the ten DAC units at code 10 add their noise at its input. The main TIA's figures here differ from the ``tia_noise`` row (77, 75 and 84 nA), which integrates to 1 GHz with the clock low. In the comparator noise bench the held pre-amplifier levels fall slightly outside the rails at tt and ff_hot (o2 at 1.837 V against 1.8 V at tt), because the middle of Tint lies in the reset devices' clock feedthrough. In a run of ``bench/comparator_noise.sp`` at tt with the held levels set by hand to 0.3 V and 1.5 V (extracted comparator), the estimate moved by under 5%.

Model against transistors
-------------------------

.. image:: eye_model.png

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - eye at the clock edge, transistors / model (mV)
     - 168.6 / 168.7
     - 188.9 / 188.8
     - 145.4 / 145.6
   * - difference (limit 15%)
     - 0.06%
     - 0.10%
     - 0.12%
   * - eye 0.4 ns into the bit, transistors / model (mV)
     - 96.5 / 98.8
     - 97.3 / 102.3
     - 74.1 / 75.2
   * - difference (limit 15%)
     - 2.4%
     - 5.2%
     - 1.5%

The settled eye is 50 uA times Zt0, so it checks only the gain. At the early instant the transistor eye at tt is 57% open, and there the model's poles set the figure. A model with its poles three times too low closes that eye by more than half (``tests/test_model.py``). The model does not follow the comparator's kickback, which is visible after each clock edge in the plot and settles long before the next one.

Sensitivity after trim
----------------------

.. list-table::
   :header-rows: 1

   * - figure (model)
     - tt
     - ss_cold
     - ff_hot
   * - sensitivity, die with no mismatch (uA pp)
     - 3.71
     - 2.96
     - 4.16
   * - its trim code and residual (uA)
     - 1, 0.54
     - 1, 0.58
     - 1, 0.46
   * - sensitivity, worst of 30 dies (uA pp)
     - 5.09
     - 4.26
     - 5.67

Each die's sensitivity uses its own threshold search, trim code and noise runs. The stretch limit is 20 uA pp at the worst corner, and the worst die of the worst corner (ff_hot) needs 5.67 uA pp. Near these levels the mid-eye code is 0 or 1, so the trim can lower the threshold by at most 2.5 uA. A die whose error lies above that keeps its residual, which is why the worst dies sit above the die with no mismatch. The model takes its eye share and noise at the 50 uA operating point and the nominal 2.5 uA LSB for every code. It does not model the TIA's operating point at a small signal.

Transimpedance
--------------

.. image:: tia_zt.png

The main TIA's transimpedance with the 200 fF photodiode and the comparator input as load (clock high), from the model bench's AC runs, with the fitted two-pole response. The fit uses the band down to 10 dB below the midband, so above about 3 GHz it falls faster than the circuit, which does not matter for the eye.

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
     - ``model_early_eye``, 19.1% at ss_cold, where the large swing compresses and the model's linear fit cannot follow
   * - ``fault_o1p_route_short.patch``: an ``o1p`` route stops short of two drain strips
     - LVS in ``signoff/comparator.toml``

Not met, not built
------------------

* Every row of the specification and of the project is met. The sensitivity rows are stretch rows and are met too.
* signoff's DRC leaves out the kit's front-end rules, so ``signoff/pending`` keeps a 'tool:' row, and ``make frontend-drc`` stands in (0 markers).
* Only the comparator is drawn. The TIAs, DAC, bias and SR latch are simulated from their netlists with estimated wire loads.
* The slice has no logic. The DAC code comes from static pins, the clock and reference current come from the bench, and the only sequential element is the transistor-level SR latch, so there is no logic bench, flow, slack or logic fault to judge.
* Noise figures are estimates from ``.noise``, because ngspice has no periodic noise analysis and its devices are silent in transient.
