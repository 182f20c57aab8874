Khurail receiver slice datasheet
================================

Khurail is one slice of an optical receiver on the SKY130 1.8 V devices, for 250 Mb/s and 500 Mb/s. Photocurrent from a photodiode enters at ``pd_in``, and a retimed NRZ bit leaves at ``data`` one clock after the rising clock edge that samples it. The slice decodes a 50 uA peak-to-peak PRBS7 signal, and a 10 uA one, with no errors at both rates from 1.62 V to 1.98 V and from -40 C to 105 C.

A shunt-feedback inverter TIA turns the photocurrent into a voltage at ``tia_out``. A matched dummy TIA, whose input is pulled down by a 4-bit current DAC, gives the threshold at ``ref_out``. A limiting post-amplifier amplifies the difference of the two into ``lim_p`` and ``lim_n``, and a thyristor-based dynamic comparator decides between those on each rising clock edge. Its complementary input pairs (nfet_01v8_lvt and pfet_01v8) fire the cross-coupled thyristors wherever the common mode sits between the rails, so no level shifter is needed at low supply and cold. A NAND SR latch holds each decision for a clock. The pin ``pdn``, low to power down, turns off both TIAs and the post-amplifier, opens every current path of the bias and the DAC while their capacitors hold ``nbias`` and ``ncas``, and stops the comparator's clock inside the slice (``pdctl``, whose ``en`` and ``pd`` reach every block), so that ``data`` holds its last bit.

::

          photodiode                                                                pdn --> [pdctl] <-- clk (250 or 500 MHz)
               |                                                                               |  clk_g, stopped in power-down
 pd_in ---+--[tia: main]---- tia_out --> inp +----------+ outp -- lim_p --> inp +------------+  s_n  +----------+
          |                                  |  limamp  |                       | comparator |------>| sr_latch |--> data
                                             | nfet and |                       | thyristor  |  r_n  |  NAND SR |--> data_n
                                        inn  | pfet     | outn -- lim_n --> inn +------------+------>+----------+
                                         ^   | pairs    |
 ref_in --+--[tia: dummy]--- ref_out ----+   +----------+
          |                                       ^ nbias
         === cdum (MIM, stands in for the photodiode)
          |                                       |
        [dac] <-- d3 d2 d1 d0 (static pins, 2.5 uA a step)
          ^ nbias, ncas                           |
        [bias] <-- iref (10 uA) ------------------+

The same cell, ``tia``, serves both TIAs, so their trip points and feedback resistors cancel in the difference. It was re-sized for both rates at 0.72 mA each at tt (``doc/notes.rst``), and takes 0.70 mA with its power-down footer (``tia_ac``). Every figure below names the run that made it and says whether it comes from the schematic, the extracted layout or the model. Only the comparator is drawn. In every run of ``signoff/khurail.toml`` the comparator is its Magic extraction (capacitance only), while the TIAs, DAC, bias, post-amplifier, SR latch and power-down control are their netlists with junction areas and estimated wire loads. signoff's own table labels every row of that configuration "on the schematic", although its decks include the extracted comparator.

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
     - 10 uA sourced into the pin from ``vdd``. The pin sits 0.77 V or more below ``vdd`` (``bias_iref_headroom``), so an on-chip source can deliver it.
   * - ``d3`` ``d2`` ``d1`` ``d0``
     - input
     - Threshold code, static CMOS levels, ``d3`` the MSB. Code 10 (1010) for the 50 uA pp signal.
   * - ``pdn``
     - input
     - Power-down, static CMOS levels, low to power down. In power-down both TIAs, the post-amplifier and its bias branch draw no current, the bias's reference and level paths and the DAC's sinks are open while ``nbias`` and ``ncas`` float on their capacitors, and the comparator's clock is stopped inside the slice, so that ``data`` holds its last bit. ``clk`` may keep running. High, the slice decodes within ``wake_ns`` (section "Power-down and start-up").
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
     - 10 uA into ``iref``; in the power-down and start-up benches, a 100 kohm resistor from ``vdd`` (10 uA at tt, 7.8 uA at ss_cold, 12.2 uA at ff_hot)
   * - output load
     - 10 fF on each of ``data`` and ``data_n``

The crossings of these ranges (res and cap against the process, hot at low supply, cold at high supply, sf and fs at 1.62 V and -40 C) are run by ``make crossings`` outside CI, and ``doc/crossings.rst`` records them. Every row of the TIAs, bias, DAC and comparator that runs there was met at all nine crossings on the extracted comparator, and the chains there made no error. The post-amplifier's nfet tail margin at 0.75 V input common mode (-24.6 mV at ``ss_hot``, -10.6 mV at ``fs_cold_rclow``, -9.3 mV at ``ss_cold_rclow``) and its swing at ``ss_cold_rclow`` (388 mV) are not met there, besides its gain and bandwidth. The ``wake`` and ``startup`` benches run at ``ss_cold_rclow`` and ``ff_hot_rchigh`` and meet their rows there (``doc/crossings.rst``). The model's rows are judged at tt, ss_cold and ff_hot only.

Threshold and the DAC code
--------------------------

The DAC sinks code x 2.5 uA at the dummy TIA's input, so ``ref_out`` rises by the same amount as ``tia_out`` does for that photocurrent, and ``data`` goes high where the photocurrent exceeds the DAC current. For a signal from 0 to Ipp the threshold belongs at Ipp/2, which for 50 uA pp is code 10. Every bench of this datasheet runs at code 10.

Each die adds a threshold error, made of the comparator offset, the main-to-dummy TIA trip-point mismatch and the DAC units' error. The code that best centres a die is round((Ipp/2 - e)/LSB), clipped at 0 and 15, where e is the die's threshold error. At 50 uA pp code 10 leaves 12.5 uA of trim either way, which is 8.4 sigma of the worst corner's threshold spread (1.48 uA at ff_hot). For a small signal the trim range downwards shrinks, because the mid-eye code is small (code 2 at 10 uA pp leaves 5 uA), and a die beyond the reach of the code keeps its whole error. The model below counts that case. The ``chain_small`` and ``chain_small500`` benches run the slice at 10 uA pp and code 2.

Limiting post-amplifier
-----------------------

``limamp`` (``netlist/limamp.sp``) sits between the TIAs and the comparator. It keeps the comparator's kickback off the TIA outputs, sets the slicer's common mode apart from the TIAs' trip point, and divides the comparator's offset and noise by its gain. Complementary nfet_01v8_lvt and pfet_01v8_lvt input pairs, each with a tail of its own, are stacked on one current into 1.3 kohm loads, so that one pair carries the gain where the other runs out of headroom (about 0.79 V to 1.14 V of input common mode at ss_cold). Keeper pairs carry a tail's current past a pair with no headroom. A feedback pair compares the loads' centre tap with a reference a quarter of the way from an lvt VGS to vdd and sets the nfet tail's current. The tails mirror a branch of the block's own, fed from ``nbias`` by four copies of the DAC's unit sink, so its current follows the slice's reference and nothing is self-biased.

.. list-table:: Cell pins
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - direction
     - function
   * - ``inp``, ``inn``
     - input
     - ``tia_out`` and ``ref_out``
   * - ``outp``, ``outn``
     - output
     - ``lim_p`` and ``lim_n``, to the comparator's ``inp`` and ``inn``
   * - ``cm``, ``sense``
     - output, input
     - the loads' centre tap and the feedback pair's gate, joined in ``front``; a bench opens the common-mode loop between them
   * - ``nbias``
     - input
     - the bias's DAC gate level
   * - ``en``, ``pd``
     - input
     - power-down, from ``pdctl``: ``en`` low and ``pd`` high open the bias branch and pull every tail's gate to its rail
   * - ``vdd``, ``vss``
     - supply
     - the slice's supply and ground

.. list-table:: Post-amplifier bench (``bench/limamp.sp``, ``bench/limamp_offset.sp``), schematic post-amplifier, extracted comparator in evaluation as load, 300 ohm source per input
   :header-rows: 1

   * - figure
     - limit (own)
     - tt
     - ss_cold
     - ff_hot
   * - gain, worst over an input common mode of 0.75 V to 1.15 V at +-10 mV (dB)
     - 12 min
     - 11.91
     - 11.01
     - **8.40, not met**
   * - -3 dB bandwidth, worst of common modes 0.75, 0.95 and 1.15 V (MHz)
     - 700 min
     - **668, not met**
     - **685, not met**
     - 706
   * - output swing when limiting at +-300 mV, differential (mV)
     - 400 min
     - 754
     - 532
     - 554
   * - each tail's VDS less VDSAT where its pair carries the gain (mV)
     - 0 min
     - 4.14
     - 1.07
     - 11.2
   * - output common mode over the input common-mode sweep (V)
     - none
     - 0.921 to 0.973
     - 0.905 to 0.965
     - 0.943 to 0.996
   * - input noise, 1 kHz to 1 GHz, estimate (uV rms)
     - 200 max
     - 122.9
     - 144.0
     - 144.0
   * - supply current (mA)
     - 0.6 max at tt
     - 0.539
     - 0.484
     - 0.574
   * - common-mode loop phase margin (deg)
     - 45 min
     - 56.5
     - 55.5
     - 60.2
   * - input offset sigma, 30 samples (mV)
     - 6 max, tt and ss_cold
     - 2.17
     - 3.30
     - not required

The output common mode stays above the comparator's slow region (0.65 V to 0.75 V at ss_cold) at every corner. The pfet tail's margin is not judged: over the sweep the pfet pair never carries the larger gm, and the bench prints 1e4 mV for it. The gain at ff_hot and the bandwidth at tt and ss_cold are not met after six designs (``doc/notes.rst``). Larger loads would raise the gain and lower the bandwidth, and more current is outside the 0.6 mA budget. Both rows stay on ``signoff/pending`` with these figures. The chains decide with no error at every corner through it, at both rates and at 10 uA pp.

.. image:: limamp_curve.png

The post-amplifier on the slice's own TIAs at code 10, from the model bench (``bench/model_limamp_dc.sp`` and ``bench/model_limamp.sp``, schematic, extracted comparator): on the left, its DC transfer as the main TIA's photocurrent is swept from 0 to 50 uA, which moves the input common mode as in the chain; on the right, its small-signal response at 25 uA with the one-pole fit that the model uses. At the threshold its gain is 13.0, 11.5 and 12.0 dB at tt, ss_cold and ff_hot, above the bench's worst over the whole common-mode sweep, and the fitted pole sits at 709, 711 and 749 MHz.

Results
-------

All figures come from one ``signoff run signoff/khurail.toml`` (the run that ``make test`` and CI make, here the clean-clone ``.ci/run`` with power-down), with the comparator extracted. It ended SIGNOFF OPEN: 58 of 60 spec items, 2 of 2 goals and 3 of 3 planted faults. The two open items are the post-amplifier's ``limamp_gain`` and ``limamp_bandwidth``, which stay on ``signoff/pending`` (below, under "Not met, not built"). The table below is generated from that run's ``values.csv`` by ``doc/datasheet_rows.py`` (``make datasheet``). A sigma row gives the sigma of its 30 samples at each corner, and a sample row without a statistic gives its worst sample. The least margin is the smallest distance to the limit over the corners, so it is negative for a row that is missed. Stretch rows gate nothing.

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
     - 4.005
     - not required
     - not required
     - 4.495 mW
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
     - 74.97
     - 75.89
     - 73.71
     - 7.712 dBohm
     - schematic TIA, post-amplifier as load
   * - ``tia_bandwidth``
     - Main TIA with the 200 fF photodiode, schematic: -3 dB bandwidth of the transimpedance
     - at least 180 MHz
     - 755.3
     - 699.4
     - 716.5
     - 519.4 MHz
     - schematic TIA, post-amplifier as load
   * - ``tia_noise``
     - Main TIA, schematic, an estimate: output noise from .noise integrated to 1 GHz over the midband transimpedance
     - at most 200 nA rms
     - 69.45
     - 64.84
     - 75.25
     - 124.8 nA rms
     - schematic TIA, post-amplifier as load, estimate
   * - ``tia_phase_margin``
     - Main TIA feedback loop with the 200 fF photodiode: phase margin of the loop gain
     - at least 45 deg
     - 70.04
     - 64.17
     - 77.99
     - 19.17 deg
     - schematic TIA, post-amplifier as load
   * - ``dummy_phase_margin``
     - Dummy TIA feedback loop with its input capacitor and the DAC: phase margin of the loop gain
     - at least 45 deg
     - 71.32
     - 65.29
     - 79.14
     - 20.29 deg
     - schematic TIA, post-amplifier as load
   * - ``model_eye``
     - Model against transistors: vertical eye opening at the slicer input, magnitude of the difference
     - at most 15 %
     - 5.325
     - 8.547
     - 2.981
     - 6.453 %
     - model against transistors, extracted comparator
   * - ``sensitivity (stretch)``
     - Model: photocurrent for a bit error ratio of 1e-12 after trim; the worst corner is the row's worst value
     - at most 20 uA pp
     - 3.48
     - 3.2
     - 3.69
     - 16.31 uA pp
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
     - 4.466
     - not required
     - not required
     - 1.034 mW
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
   * - ``limamp_gain``
     - Post-amplifier: small-signal differential gain, worst over an input common mode from 0.75 V to 1.15 V at +-10 mV
     - at least 12 dB
     - 11.91
     - 11.01
     - 8.396
     - -3.604 dB
     - schematic post-amplifier, extracted comparator as load
   * - ``limamp_bandwidth``
     - Post-amplifier: -3 dB bandwidth, worst of input common modes 0.75, 0.95 and 1.15 V
     - at least 700 MHz
     - 667.6
     - 685.1
     - 705.9
     - -32.38 MHz
     - schematic post-amplifier, extracted comparator as load
   * - ``limamp_swing``
     - Post-amplifier: differential output swing when limiting at +-300 mV in, worst over the input common-mode range
     - at least 400 mV
     - 754.1
     - 532.1
     - 554.2
     - 132.1 mV
     - schematic post-amplifier, extracted comparator as load
   * - ``limamp_tail_margin``
     - Post-amplifier: each tail's VDS less VDSAT, worst over the input common-mode range where its pair has the larger gm
     - at least 0 mV
     - 4.14
     - 1.07
     - 11.24
     - 1.07 mV
     - schematic post-amplifier, extracted comparator as load
   * - ``limamp_offset``
     - Post-amplifier: input offset at an input common mode of 0.95 V, sigma of 30 fixed-seed mismatch samples
     - at most 6 mV
     - 2.171
     - 3.302
     - not required
     - 2.698 mV
     - schematic post-amplifier, extracted comparator as load
   * - ``limamp_noise``
     - Post-amplifier: input-referred noise from .noise, integrated from 1 kHz to 1 GHz at an input common mode of 0.95 V; an estimate
     - at most 200 uV
     - 122.9
     - 144
     - 144
     - 55.98 uV
     - schematic post-amplifier, extracted comparator as load
   * - ``limamp_current``
     - Post-amplifier: supply current
     - at most 0.6 mA
     - 0.5391
     - not required
     - not required
     - 0.06086 mA
     - schematic post-amplifier, extracted comparator as load
   * - ``limamp_cm_phase_margin``
     - Post-amplifier: phase margin of the common-mode feedback loop, opened at the feedback pair's gate
     - at least 45 deg
     - 56.48
     - 55.53
     - 60.23
     - 10.53 deg
     - schematic post-amplifier, extracted comparator as load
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
     - 74.97
     - 75.89
     - 73.71
     - 7.712 dBohm
     - schematic TIA, post-amplifier as load
   * - ``tia_loop_closed_bandwidth``
     - Main TIA in the loop bench with the injection zeroed: -3 dB bandwidth
     - at least 180 MHz
     - 755.3
     - 699.4
     - 716.5
     - 519.4 MHz
     - schematic TIA, post-amplifier as load
   * - ``tia_current``
     - Main TIA supply current at its mid-eye operating point (25 uA)
     - at most 0.8 mA
     - 0.6971
     - not required
     - not required
     - 0.1029 mA
     - schematic TIA, post-amplifier as load
   * - ``tia_gain_design``
     - Main TIA with the 200 fF photodiode, schematic: midband transimpedance, design target
     - at least 72 dBohm
     - 74.97
     - 75.89
     - 73.71
     - 1.712 dBohm
     - schematic TIA, post-amplifier as load
   * - ``tia_bandwidth_500``
     - Main TIA with the 200 fF photodiode, schematic: -3 dB bandwidth, 0.7 of 500 Mb/s with margin for the drawn Rf
     - at least 360 MHz
     - 755.3
     - 699.4
     - 716.5
     - 339.4 MHz
     - schematic TIA, post-amplifier as load
   * - ``tia_noise_design``
     - Main TIA, schematic, an estimate: output noise from .noise integrated to 1 GHz over the midband transimpedance, design target
     - at most 100 nA rms
     - 69.45
     - 64.84
     - 75.25
     - 24.75 nA rms
     - schematic TIA, post-amplifier as load, estimate
   * - ``power_design``
     - Supply power of the whole slice at 250 Mb/s, design target
     - at most 5 mW
     - 4.005
     - not required
     - not required
     - 0.9951 mW
     - transistors, extracted comparator
   * - ``power_corners``
     - Supply power of the whole slice at 250 Mb/s, at every corner
     - at most 8.5 mW
     - 4.005
     - 1.917
     - 6.712
     - 1.788 mW
     - transistors, extracted comparator
   * - ``bias_iref_headroom``
     - Bias mirror with 10 uA from vdd into iref: vdd less V(iref), so that an on-chip source can deliver the reference
     - at least 0.3 V
     - 0.9967
     - 0.7769
     - 1.217
     - 0.4769 V
     - schematic
   * - ``bias_cascode_margin``
     - DAC at codes 0, 10 and 15 with its output at 0.7 V: smallest VDS - VDSAT over the unit sinks, cascodes, on-switches and mirror devices
     - at least 0 mV
     - 80.07
     - 71.45
     - 79.35
     - 71.45 mV
     - schematic
   * - ``dac_dnl``
     - DAC with its bias, output at 0.7 V, all 16 codes: largest differential non-linearity, endpoint LSB
     - at most 0.5 LSB
     - 6.215e-07
     - 6.646e-07
     - 9.939e-05
     - 0.4999 LSB
     - schematic
   * - ``dac_inl``
     - DAC with its bias, output at 0.7 V, all 16 codes: largest integral non-linearity against the endpoint line
     - at most 1 LSB
     - 2.314e-06
     - 2.673e-06
     - 0.0001428
     - 0.9999 LSB
     - schematic
   * - ``dac_dnl_mismatch``
     - As dac_dnl, each of 30 fixed-seed mismatch samples (worst of 30 samples)
     - at most 0.5 LSB
     - 0.1209
     - 0.1421
     - 0.1088
     - 0.3579 LSB
     - schematic
   * - ``dac_inl_mismatch``
     - As dac_inl, each of 30 fixed-seed mismatch samples (worst of 30 samples)
     - at most 1 LSB
     - 0.06046
     - 0.07103
     - 0.05453
     - 0.929 LSB
     - schematic
   * - ``model_early_eye``
     - Model against transistors: vertical eye opening at the slicer input (lim_p - lim_n) 0.5 ns into the bit, magnitude of the difference
     - at most 15 %
     - 2.606
     - 8.209
     - 4.928
     - 6.791 %
     - model against transistors, extracted comparator
   * - ``model_tia_eye``
     - Model against transistors: vertical eye opening at the post-amplifier's input (tia_out - ref_out) at the clock edge, magnitude of the difference
     - at most 15 %
     - 1.06
     - 0.9394
     - 0.6988
     - 13.94 %
     - model against transistors, extracted comparator
   * - ``model_tia_early_eye``
     - Model against transistors: vertical eye opening at the post-amplifier's input (tia_out - ref_out) 0.6 ns into the bit, where its tt eye is about half open, magnitude of the difference
     - at most 15 %
     - 2.19
     - 3.758
     - 0.2178
     - 11.24 %
     - model against transistors, extracted comparator
   * - ``model_small_eye``
     - Model against transistors at 10 uA pp and DAC code 2, where the post-amplifier is nearly linear: vertical eye opening at the slicer input at the clock edge, magnitude of the difference
     - at most 15 %
     - 0.3868
     - 0.9482
     - 0.2175
     - 14.05 %
     - model against transistors, extracted comparator
   * - ``threshold_sigma``
     - Slice at DAC code 10 on transistors: photocurrent at which data flips, less 25 uA, sigma of 30 fixed-seed mismatch samples
     - at most 2.5 uA
     - 0.6699
     - 0.7002
     - 0.7738
     - 1.726 uA
     - transistors, extracted comparator
   * - ``sensitivity_die (stretch)``
     - Model, each of 30 mismatch samples with its own threshold search, trim code and residual: photocurrent for a bit error ratio of 1e-12; the worst die (worst of 30 samples)
     - at most 20 uA pp
     - 4.64
     - 4.15
     - 5.07
     - 14.93 uA pp
     - model
   * - ``model_eye_500``
     - Model against transistors at 500 Mb/s: vertical eye opening at the slicer input at the clock edge, magnitude of the difference
     - at most 15 %
     - 2.724
     - 6.609
     - 2.573
     - 8.391 %
     - model against transistors, extracted comparator
   * - ``model_early_eye_500``
     - Model against transistors at 500 Mb/s: vertical eye opening at the slicer input 0.5 ns (0.25 UI) into the bit, magnitude of the difference
     - at most 15 %
     - 8.131
     - 2.339
     - 4.875
     - 6.869 %
     - model against transistors, extracted comparator
   * - ``sensitivity_500``
     - Model at 500 Mb/s, die with no mismatch after trim: photocurrent for a bit error ratio of 1e-12, counting a level as failing where the comparator's delay at its overdrive, from the 500 MHz fit, exceeds the window until reset less the SR latch's set time, or the slowest decision that the 500 MHz overdrive bench saw set the latch
     - at most 10 uA pp
     - 3.58
     - 3.3
     - 3.83
     - 6.17 uA pp
     - model
   * - ``wake_ns``
     - From pdn rising, with nbias and ncas starting at 0 V, to the clock edge that samples the first of 16 consecutive correct bits
     - at most 200 ns
     - 2.26
     - 126.3
     - 30.26
     - 73.74 ns
     - transistors, extracted comparator
   * - ``wake_held_ns``
     - As wake_ns, after 10 us of power-down from a running slice, with the levels held on their capacitors
     - at most 200 ns
     - 2.26
     - 38.26
     - 30.26
     - 161.7 ns
     - transistors, extracted comparator
   * - ``wake_threshold_ns``
     - From pdn rising, with nbias and ncas starting at 0 V, to the clock edge of the first dark bit from which tia_out - ref_out is below zero at every dark bit
     - at most 200 ns
     - 90.26
     - 142.3
     - 66.26
     - 57.74 ns
     - transistors, extracted comparator
   * - ``wake_held_threshold_ns``
     - As wake_threshold_ns, after 10 us of power-down from a running slice
     - at most 200 ns
     - 30.26
     - 30.26
     - 30.26
     - 169.7 ns
     - transistors, extracted comparator
   * - ``startup_threshold_ns``
     - As startup_ns, to the clock edge of the first dark bit from which tia_out - ref_out is below zero at every dark bit
     - at most 200 ns
     - 70.41
     - 118.4
     - 42.41
     - 81.59 ns
     - transistors, extracted comparator
   * - ``pd_current``
     - Supply current in power-down, the reference resistor's included: the supply charge over 1 us ending 10 ns before pdn rises, integrated in the transient, over 1 us
     - at most 1 uA
     - 0.06687
     - not required
     - not required
     - 0.9331 uA
     - transistors, extracted comparator
   * - ``pd_current_corners (stretch)``
     - As pd_current, printed at every corner
     - at most 1 uA
     - 0.06687
     - 0.00459
     - 10.47
     - -9.472 uA
     - transistors, extracted comparator
   * - ``startup_ns``
     - From the end of a 0 to vdd supply ramp of 100 ns, every node starting at 0 V, to the clock edge that samples the first of 16 consecutive correct bits
     - at most 200 ns
     - 2.41
     - 114.4
     - 2.41
     - 85.59 ns
     - transistors, extracted comparator

.. end rows generated by doc/datasheet_rows.py

Supply power
------------

The specification bounds the power at tt only (8.5 mW). The project's own rows add 5.0 mW at tt at 250 Mb/s (``power_design``, which the post-amplifier's current is budgeted inside), 8.5 mW at every corner at 250 Mb/s (``power_corners``) and 5.5 mW at tt at 500 Mb/s (``power_500``). A supply must carry the whole range, so each chain run prints its power at every corner. It is the mean supply power over the 254 counted bits of PRBS7, extracted comparator.

.. list-table::
   :header-rows: 1

   * - corner
     - 250 Mb/s, 50 uA pp (mW)
     - 500 Mb/s, 50 uA pp (mW)
     - 250 Mb/s, 10 uA pp (mW)
     - 500 Mb/s, 10 uA pp (mW)
     - main TIA current (mA)
   * - tt
     - 4.00
     - 4.47
     - 4.05
     - 4.50
     - 0.697
   * - ss_cold
     - 1.92
     - 2.21
     - 1.96
     - 2.31
     - 0.222
   * - ff_hot
     - 6.71
     - 7.33
     - 6.77
     - 7.39
     - 1.230

The power columns come from the ``chain``, ``chain500``, ``chain_small`` and ``chain_small500`` benches of the run above. The TIA currents are the main TIA's supply current at the operating point with 25 uA of photocurrent (``tia_ac``, schematic). The two TIAs take most of the power (2.5 of 4.00 mW at tt), and their current spreads over the corners because the inverters use the low-Vt devices to keep their gain at 1.62 V and -40 C. The post-amplifier adds 0.97 mW at tt (0.539 mA, ``limamp``), and 1.00 mW is left under ``power_design``. At 500 Mb/s the comparator and latch switch twice as often, which adds about 0.47 mW at tt and 0.62 mW at ff_hot.

Power-down and start-up
-----------------------

``pdn`` low opens a footer under each TIA's nfet, the post-amplifier's bias branch and the bias's reference and level branches, and the common footer under the DAC's sinks; it parts ``iref`` from the ``nbias`` filter, pulls the level mirror's gate and the post-amplifier's bias nodes to their rails, and stops the comparator's clock inside the slice (``netlist/pdctl.sp``). The clock passes to the comparator through a transmission gate whose enable is set as soon as ``pdn`` rises and cleared only while the gated clock is low, so that by design a power-down does not cut an evaluation short and the SR latch holds the last whole decision; a wake-up may start the first evaluation late. No bench moves ``pdn`` against the clock edge to show it. The pass gate delays the clock by 9 ps rising and 27 ps falling at tt into 15 fF (an ngspice run of the ``pdctl`` schematic alone on the kit's models, outside CI). ``nbias`` and ``ncas`` float on ``xcnbias`` (0.5 pF) and ``xcncas`` (0.25 pF). For a restart from 0 V the level branch runs at 10 uA, four times the DAC unit's current.

Two benches time the wake-up, both at code 10 with PRBS7 at 50 uA pp and 250 Mb/s, the reference current through 100 kohm from ``vdd`` and a clock that follows the supply. ``wake`` (``bench/wake.sp``) raises ``pdn`` with ``nbias`` and ``ncas`` at 0 V, runs 80 bits, powers down for 10 us and wakes again, with the light dark in power-down and a PRBS7 burst from each rising ``pdn``. ``startup`` (``bench/startup.sp``) ramps the supply from 0 V to vdd in 100 ns with every node at 0 V and ``pdn`` tied to the supply. Each times the first of 16 consecutive correct bits at ``data``, from the rising ``pdn`` or from the end of the ramp (99.9% of vdd), to the clock edge that samples it. Both benches also draw 2.5 uA from ``pd_in``, the sign of a lit bit (one LSB, about three sigma of the threshold error), as a die whose offset leans toward a one: until the DAC's current has risen, the TIA difference at a dark bit is near zero, and the slicer's offset would decide it. The threshold rows time the DAC itself: the clock edge of the first dark bit from which ``tia_out - ref_out`` is below zero at every dark bit to the end of the burst. The power-down current is the supply's charge over 1 us ending 10 ns before the second rising ``pdn``, which the bench integrates in the transient, divided by 1 us, with the reference resistor's current included.

.. list-table::
   :header-rows: 1

   * - figure
     - limit (own)
     - tt
     - ss_cold
     - ff_hot
   * - wake from ``nbias`` and ``ncas`` at 0 V: first of 16 correct bits (ns)
     - 200
     - 2.26
     - 126.26
     - 30.26
   * - the same: the DAC's threshold above the dark level (ns)
     - 200
     - 90.26
     - 142.26
     - 66.26
   * - wake after 10 us of power-down: first of 16 correct bits (ns)
     - 200
     - 2.26
     - 38.26
     - 30.26
   * - the same: the DAC's threshold above the dark level (ns)
     - 200
     - 30.26
     - 30.26
     - 30.26
   * - start-up after a 100 ns supply ramp: first of 16 correct bits (ns)
     - 200
     - 2.41
     - 114.41
     - 2.41
   * - the same: the DAC's threshold above the dark level (ns)
     - 200
     - 70.41
     - 118.41
     - 42.41
   * - supply current in power-down (uA)
     - 1 at tt; printed at every corner
     - 0.067
     - 0.0046
     - 10.47, not limited

Source: the ``wake`` and ``startup`` benches of the run above (schematic TIAs, DAC, bias, post-amplifier, SR latch and power-down control, extracted comparator).

The first burst of the ``wake`` bench opens with seven lit bits, so its first dark bit is bit 7, sampled 30.26 ns after ``pdn`` rises; a threshold figure of 30.26 ns means that the threshold stood above the dark level from the first dark bit. At tt and ff_hot the first 16 bits after a wake from 0 V or a start-up are right before the DAC's threshold has risen: the half-biased post-amplifier leans toward a zero by more than the 14 mV that the 2.5 uA give at the TIA outputs. That lean is a property of this design at these corners, not a margin that the rows rely on, and the threshold rows hold the wake-up to 200 ns without it. At ss_cold the slower restart of ``nbias`` through the reference resistor and ``xrfilt`` sets both figures: ``ncas``, and with it the DAC, waits for ``nbias`` to reach the level branch's threshold. After 10 us of power-down at ss_cold the levels are held, and the 38.26 ns are the post-amplifier's own restart. At ff_hot the held levels leak upward, to 1.98 V and 1.95 V by the end of the power-down; the DAC then sinks far more than 25 uA at first, the seven lit bits read dark, and the wake takes 30.26 ns (``doc/notes.rst``).

The power-down current at ff_hot, 105 C, is leakage that no row limits: ``pd_current`` holds 1 uA at tt, and ``pd_current_corners``, a stretch row, prints it at every corner. ``doc/notes.rst`` gives what is known of its source.

.. image:: wake.png
   :alt: nbias, ncas and the TIA difference after each rising pdn

The ``wake`` bench of the run above at tt, ss_cold and ff_hot: ``nbias`` and ``ncas`` (above) and ``tia_out - ref_out`` (below) after the first rising ``pdn``, from 0 V (left), and after 10 us of power-down (right), with the wake time dotted.

Offset and threshold
--------------------

.. image:: offset_threshold.png

The comparator's input offset is found by a binary search of the input at which ``data`` flips (``offset``, common mode vdd/2, extracted comparator). Its sigma over 30 fixed-seed mismatch samples is 3.99 mV at tt and 3.88 mV at ss_cold, against the 8 mV of the specification, and 3.42 mV and 3.36 mV over 300 samples (``make crossings``). With no mismatch it is 0.13, -0.01 and 0.30 mV at tt, ss_cold and ff_hot.

The whole threshold of the slice is found by the same kind of search on the photocurrent, with the front end at code 10 and the decision read at ``data`` (``bench/threshold.sp``, run by the model bench on each die). Its error from 25 uA has a sigma over 30 samples of 0.67, 0.70 and 0.77 uA at tt, ss_cold and ff_hot, against the project's 2.5 uA, with means of -0.25, -0.28 and -0.22 uA (read from each die's ``command.log``). The worst sample lies at -1.83 uA (ff_hot). With no mismatch it is -0.09, -0.13 and -0.11 uA. Before the post-amplifier the sigma was 1.10, 0.96 and 1.48 uA: the comparator's offset now counts divided by the post-amplifier's gain, and the post-amplifier's own offset sigma is 2.17 and 3.30 mV at tt and ss_cold (``limamp_offset``). The DAC's own spread at code 10 is 0.18 uA sigma (``signoff sim signoff/khurail.toml dac --corner tt --samples 30``, code 10 read from each sample's table).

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
     - 2.490
     - 2.488
     - 2.486
   * - largest abs DNL, no mismatch (LSB)
     - 6e-7
     - 7e-7
     - 1e-4
   * - largest abs INL, no mismatch (LSB)
     - 2e-6
     - 3e-6
     - 1.4e-4
   * - largest abs DNL, worst of 30 samples (LSB)
     - 0.121
     - 0.142
     - 0.109
   * - largest abs INL, worst of 30 samples (LSB)
     - 0.060
     - 0.071
     - 0.055

Every sample is monotonic (its DNL stays above -1 LSB), so a trim search that steps through the codes cannot stall. The worst DNL rose from 0.090, 0.103 and 0.079 LSB with the common power-down footer under the sinks, whose drop grows with the code.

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

* TIA. A two-pole transimpedance Zt(s) = Zt0 / (1 + s/(Q wn) + s^2/wn^2), fitted by least squares down to 10 dB below the midband to the AC response of the difference ``tia_out - ref_out`` for the main TIA's photocurrent (``bench/model_tia.sp``, front end at code 10 and 25 uA, clock high), and to each TIA's own response for the table below. The two TIAs share the post-amplifier's tails, so the photocurrent moves ``ref_out`` too, and a fit of ``tia_out`` alone put the early eye at the TIA 63% high at tt (``doc/notes.rst``). The bit's edge passes while the comparator evaluates, so the fit uses the clock-high response. The bench prints the fitted poles beside the 500 Mb/s eyes.
* Post-amplifier. lim(t) = P(f(x(t))), with x = ``tia_out - ref_out``: f is the DC transfer curve from a sweep of the main TIA's photocurrent at the same corner (``bench/model_limamp_dc.sp``), held at its end values beyond the sweep, and P(s) = 1/(1 + s/wp) is a one-pole fit of its AC response down to 6 dB below the midband (``bench/model_limamp.sp``). The curve is swept on the die with no mismatch, where the eyes are compared; each die takes its own response and noise. The curve is anchored at the TIA difference where the photocurrent equals the DAC's current. For the 10 uA pp eye the curve is swept at code 2.
* Noise, all estimates from ``.noise``. The output noise of each TIA is integrated up to the comparator's noise bandwidth, 1/(2 Tint), and so is the post-amplifier's own input noise, with the TIA outputs shorted for AC. The comparator's noise counts divided by the post-amplifier's small-signal gain. The comparator's input noise comes from ``.noise`` on its pre-amplifier held at its mid-integration levels with the tails on (``bench/comparator_noise.sp``), over the same bandwidth. Tint is read from a transient at zero input, from the clock edge until o1p or o1n crosses vdd/2. The band is set by the comparator's integration and not by the clock, so the same noise serves both rates.
* Threshold and trim. The threshold search above, on the same die, then the trim code of the section on the DAC code and the residual that it leaves.
* Eye. The chain's PRBS7 current, with its 150 ps edges, through Zt(s) and then the post-amplifier, sampled at the chain's clock edges and at an early instant, where the transistor eye at tt is about half open: 0.5 ns into the bit at the slicer input (1.80 ns before the edge at 250 Mb/s, 0.90 ns at 500 Mb/s) and 0.6 ns at the TIA difference, which opens sooner. The transistor eyes of ``lim_p - lim_n`` and ``tia_out - ref_out`` are read at the same instants from the chain run. The 10 uA pp eye at the slicer input, code 2, is compared on the ``chain_small`` run, where the post-amplifier is nearly linear. The 250 Mb/s eyes are compared on every die, and the 500 Mb/s eyes (``bench/chain500.sp`` run inside the model bench) on the die with no mismatch.
* Sensitivity. The least peak-to-peak photocurrent above which every level, in 0.01 uA steps, reaches Q = 7.03 (bit error ratio 1e-12). Q is the half eye less the residual threshold after trim, over the rms sum of both TIAs' noise, the post-amplifier's and the comparator's divided by the post-amplifier's gain, all referred to the main TIA's input through Zt0 of the difference. The eye's share of the signal is taken from the model eye at 50 uA at the same rate. At 500 Mb/s a level also fails where its overdrive at the comparator is below the least overdrive of the 500 MHz clock (section above), so that its decision would come too late for the SR latch. That overdrive is (half eye less residual less 7.03 times the noise) times Zt0 at the post-amplifier's input, carried through the post-amplifier's curve from its threshold, the smaller step of the two signs.

.. list-table:: Model parameters, nominal runs
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
   * - main TIA Zt0 (dBohm)
     - 75.01
     - 75.93
     - 73.75
   * - main TIA fn (MHz) and Q
     - 732, 0.743
     - 607, 0.841
     - 818, 0.638
   * - TIA difference Zt0 (dBohm), fn (MHz) and Q, as the model uses it
     - 75.00, 623, 0.815
     - 75.93, 530, 0.883
     - 73.74, 679, 0.729
   * - TIA difference poles (MHz)
     - -382 +/- 492j
     - -300 +/- 437j
     - -466 +/- 495j
   * - dummy TIA fn (MHz) and Q
     - 711, 0.715
     - 559, 0.801
     - 837, 0.624
   * - post-amplifier gain at the threshold, response fit / curve (dB)
     - 13.01 / 12.95
     - 11.59 / 11.54
     - 12.08 / 12.00
   * - post-amplifier pole (MHz)
     - 709
     - 711
     - 749
   * - Tint (ns)
     - 0.298
     - 0.628
     - 0.179
   * - comparator input noise, estimate (uV rms)
     - 135
     - 136
     - 180
   * - post-amplifier input noise to 1/(2 Tint), estimate (uV rms)
     - 160
     - 125
     - 229
   * - main TIA input noise to 1/(2 Tint), estimate (nA rms)
     - 82
     - 58
     - 103
   * - dummy TIA input noise at code 10, estimate (nA rms)
     - 122
     - 93
     - 144
   * - total noise at the post-amplifier's input, estimate (uV rms)
     - 842
     - 698
     - 890

The dummy TIA is noisier than the main one because the ten DAC units at code 10 add their noise at its input. The main TIA's figures here differ from the ``tia_noise`` row (69, 65 and 75 nA), which integrates to 1 GHz with the clock low. The comparator's noise, divided by the post-amplifier's gain, adds only about 30 to 45 uV rms to the total. In the comparator noise bench the held pre-amplifier levels fall slightly outside the rails at tt and ff_hot, because the middle of Tint lies in the reset devices' clock feedthrough. In a run of ``bench/comparator_noise.sp`` at tt on the first TIA with the held levels set by hand to 0.3 V and 1.5 V (extracted comparator), the estimate moved by under 5%.

Model against transistors
-------------------------

.. image:: eye_model.png

.. list-table:: Model bench, nominal runs (schematic TIAs and post-amplifier, extracted comparator)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - 250 Mb/s, slicer input: eye at the clock edge, transistors / model (mV)
     - 1051 / 1107
     - 886 / 962
     - 853 / 878
   * - difference (``model_eye``, limit 15%)
     - 5.32%
     - 8.55%
     - 2.98%
   * - 250 Mb/s, slicer input: eye 0.5 ns into the bit, transistors / model (mV)
     - -477 / -465
     - -582 / -534
     - -321 / -305
   * - difference (``model_early_eye``, limit 15%)
     - 2.61%
     - 8.21%
     - 4.93%
   * - 250 Mb/s, TIA difference: eye at the clock edge, transistors / model (mV)
     - 274.9 / 277.8
     - 302.4 / 305.2
     - 240.4 / 242.1
   * - difference (``model_tia_eye``, limit 15%)
     - 1.06%
     - 0.94%
     - 0.70%
   * - 250 Mb/s, TIA difference: eye 0.6 ns into the bit, transistors / model (mV)
     - 156.2 / 152.8
     - 114.2 / 109.9
     - 141.3 / 141.0
   * - difference (``model_tia_early_eye``, limit 15%)
     - 2.19%
     - 3.76%
     - 0.22%
   * - 250 Mb/s, 10 uA pp, code 2, slicer input: eye at the clock edge, transistors / model (mV)
     - 259.1 / 260.1
     - 241.6 / 239.3
     - 189.8 / 189.4
   * - difference (``model_small_eye``, limit 15%)
     - 0.39%
     - 0.95%
     - 0.22%
   * - 500 Mb/s, slicer input: eye at the clock edge, transistors / model (mV)
     - 1102 / 1072
     - 988 / 922
     - 878 / 855
   * - difference (``model_eye_500``, limit 15%)
     - 2.72%
     - 6.61%
     - 2.57%
   * - 500 Mb/s, slicer input: eye 0.5 ns (0.25 UI) into the bit, transistors / model (mV)
     - -506 / -465
     - -547 / -534
     - -321 / -305
   * - difference (``model_early_eye_500``, limit 15%)
     - 8.13%
     - 2.34%
     - 4.87%

A negative early eye is closed: at 0.5 ns into the bit the slicer input is still crossing, and the row compares the magnitudes. The TIA difference is compared 0.6 ns into the bit, where its tt eye is about half open; at 0.5 ns it was at its crossing at ss_cold (``doc/notes.rst``). The settled TIA eye is 50 uA times Zt0, so it checks the gain, and the early TIA eye checks the poles: a model with its poles three times too low closes that eye by more than half, and one with Zt 30% low misses both TIA rows by more than 15% (``tests/test_model.py``). At the slicer input the post-amplifier clips at 50 uA pp, so the 10 uA pp row, where it is nearly linear, is the one that follows the TIA's gain through it.

The model does not follow the comparator's kickback on the post-amplifier's outputs, visible after each clock edge in the plot, which settles before the next edge at both rates. The transistor levels at the slicer input also move with the bit pattern: at ss_cold by 92 mV for light and 81 mV for dark at the clock edge, as the post-amplifier's output common mode follows its input common mode, which moves by half the TIA swing with each bit, faster than the common-mode loop. The model's levels come from the DC curve and are flat, while the transistor eye is set by its worst bits, so the spread narrows it against the model. A 4 pF loop capacitor alone left the row at 15.95% (``doc/notes.rst``). ``doc/notes.rst`` also records why the early instants sit where they do.

Sensitivity after trim
----------------------

.. list-table::
   :header-rows: 1

   * - figure (model)
     - tt
     - ss_cold
     - ff_hot
   * - 250 Mb/s: sensitivity, die with no mismatch (uA pp)
     - 3.48
     - 3.20
     - 3.69
   * - its trim code and residual (uA)
     - 1, 0.67
     - 1, 0.77
     - 1, 0.54
   * - 250 Mb/s: sensitivity, worst of 30 dies (uA pp)
     - 4.64
     - 4.15
     - 5.07
   * - 500 Mb/s: sensitivity, die with no mismatch (uA pp)
     - 3.58
     - 3.30
     - 3.83
   * - its trim code and residual (uA)
     - 1, 0.62
     - 1, 0.72
     - 1, 0.47
   * - 500 Mb/s: largest comparator overdrive on the grid, against the least in time (mV)
     - 528 / 2.82
     - 455 / 3.10
     - 437 / 2.87

Each die's sensitivity uses its own threshold search, trim code and noise runs, at the post-amplifier's input. The stretch limit at 250 Mb/s is 20 uA pp at the worst corner, and the worst die of the worst corner (ff_hot) needs 5.07 uA pp. The project's ``sensitivity_500`` row allows 10 uA pp on the die with no mismatch, and ff_hot needs 3.83 uA pp. The 500 Mb/s figure now sits only 0.10 to 0.14 uA pp above the 250 Mb/s one (0.5 to 0.6 uA pp before the post-amplifier), because the overdrive that reaches the comparator is the post-amplifier's output, about four times larger for a small signal, against the same 2.8 to 3.1 mV that the comparator needs to decide in time. Near these levels the mid-eye code is 0 or 1, so the trim can lower the threshold by at most 2.5 uA. A die whose error lies above that keeps its residual, which is why the worst dies sit above the die with no mismatch. The model takes its eye share and noise at the 50 uA operating point and the nominal 2.5 uA LSB for every code. The slicer eye at 10 uA pp, code 2, is compared with the transistors in ``model_small_eye`` (0.22 to 0.95%), and ``prbs7_small`` and ``prbs7_small_500`` check 10 uA pp on transistors: no error at any corner, with slicer eyes of 259.1, 241.6 and 189.8 mV at 250 Mb/s and 268.8, 253.9 and 194.2 mV at 500 Mb/s (tt, ss_cold, ff_hot).

Transimpedance
--------------

.. image:: tia_zt.png

The main TIA's transimpedance with the 200 fF photodiode and the post-amplifier's input as load (comparator clock high), from the model bench's AC runs, with the fitted two-pole response of ``tia_out`` alone; the model itself uses the fit of the difference (parameter table above). The fit uses the band down to 10 dB below the midband, so above about 2 GHz it falls faster than the circuit, which matters little for the eye. Zt0, fn and Q at each corner are in the model's parameter table above.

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
     - ``model_tia_early_eye``, at the TIA difference, 57.7% at ss_cold (5.7% at tt and 6.6% at ff_hot). The cell's Rf is 104 um long in the patch, 26 um in the design. In the same faults run the settled eye at the TIA difference missed by 180%, 2526% and 33% at tt, ss_cold and ff_hot (read from the fault run's ``command.log`` files)
   * - ``fault_level_branch_on.patch``: the gate of the bias's level-branch footer on vdd, so that the branch draws current in power-down
     - ``pd_current``, 36.2 uA at tt against 1 uA
   * - ``fault_o1p_route_short.patch``: an ``o1p`` route stops short of two drain strips
     - LVS in ``signoff/comparator.toml``

Not met, not built
------------------

* The post-amplifier's ``limamp_gain`` is not met at ff_hot (8.40 dB against the project's 12 dB; 11.91 and 11.01 dB at tt and ss_cold) and its ``limamp_bandwidth`` at tt and ss_cold (668 and 685 MHz against 700 MHz; 706 MHz at ff_hot). Both stay on ``signoff/pending`` with these figures after six recorded designs (``doc/notes.rst``). Every other row of the specification and of the project is met at tt, ss_cold and ff_hot, the stretch sensitivity rows among them, besides the stretch row ``pd_current_corners`` at ff_hot (below), and ``model_early_eye_500``, which missed by 66.6% at ss_cold before the post-amplifier, is met at 2.34%.
* At the crossings, outside CI, the post-amplifier's nfet tail margin at 0.75 V input common mode is -24.6 mV at ``ss_hot``, -10.6 mV at ``fs_cold_rclow`` and -9.3 mV at ``ss_cold_rclow``, and its swing 388 mV at ``ss_cold_rclow`` against 400 mV (``doc/crossings.rst``). No design change has been tried for them, and ``signoff/pending`` holds them as ``limamp_crossings``.
* The power-down current at ff_hot, 10.47 uA, is above the 1 uA that ``pd_current`` holds at tt; the stretch row ``pd_current_corners`` prints it and gates nothing, and ``signoff/pending`` lists it as ``pd_current_hot``. It was not broken down by device, and no design change was tried for it (``doc/notes.rst``).
* The drawn front end, named as later work, is not built yet, and ``signoff/pending`` lists it.
* signoff's DRC leaves out the kit's front-end rules, so ``signoff/pending`` keeps a 'tool:' row, and ``make frontend-drc`` stands in (0 markers).
* Only the comparator is drawn. The TIAs, DAC, bias, post-amplifier, SR latch and power-down control are simulated from their netlists with estimated wire loads.
* The slice has no logic block. The DAC code and ``pdn`` come from static pins, the clock and reference current come from the bench, and the sequential elements are the transistor-level SR latch and the clock gate's enable, so there is no logic bench, flow, slack or logic fault to judge.
* Noise figures are estimates from ``.noise``, because ngspice has no periodic noise analysis and its devices are silent in transient.
* The model's 500 Mb/s rows run on the die with no mismatch only, and the model's rows are not run at the crossings.
