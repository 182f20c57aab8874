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

The same cell, ``tia``, serves both TIAs, so their trip points and feedback resistors cancel in the difference. It was re-sized for both rates at 0.72 mA each at tt (``doc/notes.rst``), and takes 0.70 mA with its power-down footer (``tia_ac``). Every figure below names the run that made it and says whether it comes from the schematic, the extracted layout or the model. The comparator, the TIA and the post-amplifier are drawn. In every run of ``signoff/khurail.toml`` they are their Magic extractions (capacitance only; the comparator's and the post-amplifier's with their parallel fingers merged by ``layout/fingers.py``), while the DAC, bias, SR latch and power-down control are their netlists with junction areas on every device, and ``netlist/khurail.sp`` adds estimated loads for the top-level routes. signoff's own table labels every row of that configuration "on the schematic", although its decks include the extracted cells. ``signoff/schematic.toml`` keeps every cell schematic for the TIA's rows as the specification states them and for the figures read by device name.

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

.. list-table:: Post-amplifier benches (``bench/limamp.sp``, ``bench/limamp_offset.sp`` and, on the schematic in ``signoff/schematic.toml``, ``bench/limamp_margin.sp``), extracted post-amplifier, extracted comparator in evaluation as load, 300 ohm source per input
   :header-rows: 1

   * - figure
     - limit (own)
     - tt
     - ss_cold
     - ff_hot
   * - gain, worst over an input common mode of 0.75 V to 1.15 V at +-10 mV (dB)
     - 12 min
     - **11.91, not met**
     - **10.92, not met**
     - **8.40, not met**
   * - -3 dB bandwidth, worst of common modes 0.75, 0.95 and 1.15 V (MHz)
     - 700 min
     - **568, not met**
     - **574, not met**
     - **602, not met**
   * - output swing when limiting at +-300 mV, differential (mV)
     - 400 min
     - 754
     - 541
     - 552
   * - each tail's VDS less VDSAT where its pair carries the gain, schematic (mV)
     - 0 min
     - 4.13
     - 1.09
     - 11.2
   * - output common mode over the input common-mode sweep (V)
     - none
     - 0.921 to 0.973
     - 0.907 to 0.969
     - 0.942 to 0.994
   * - input noise, 1 kHz to 1 GHz, estimate (uV rms)
     - 200 max
     - 124.2
     - 145.1
     - 146.1
   * - supply current (mA)
     - 0.6 max at tt
     - 0.539
     - 0.495
     - 0.566
   * - common-mode loop phase margin (deg)
     - 45 min
     - 58.6
     - 57.9
     - 61.9
   * - input offset sigma, 30 samples (mV)
     - 6 max, tt and ss_cold
     - 1.89
     - 2.79
     - not required

The output common mode stays above the comparator's slow region (0.65 V to 0.75 V at ss_cold) at every corner. The pfet tail's margin is not judged: over the sweep the pfet pair never carries the larger gm, and the bench prints 1e4 mV for it. The gain and the bandwidth are not met at any corner after six designs and three attempts on the drawn cell (``doc/notes.rst``). Larger loads would raise the gain and lower the bandwidth, and more current is outside the 0.6 mA budget. Drawn, each output carries about 35 fF of wiring, where the schematic's estimate was 5 fF, and the bandwidth fell from 668, 685 and 706 MHz. Both rows stay on ``signoff/pending`` with these figures. The chains decide with no error at every corner through it, at both rates and at 10 uA pp.

.. image:: limamp_curve.png

The post-amplifier on the slice's own TIAs at code 10, from the model bench (``bench/model_limamp_dc.sp`` and ``bench/model_limamp.sp``, schematic, extracted comparator): on the left, its DC transfer as the main TIA's photocurrent is swept from 0 to 50 uA, which moves the input common mode as in the chain; on the right, its small-signal response at 25 uA with the one-pole fit that the model uses. At the threshold its gain is 13.0, 11.5 and 12.0 dB at tt, ss_cold and ff_hot, above the bench's worst over the whole common-mode sweep, and the fitted pole sits at 709, 711 and 749 MHz.

Results
-------

All figures come from one ``signoff run signoff/khurail.toml`` (the run that ``make test`` and CI make, here the clean-clone ``.ci/run`` of the drawn signal path), with the TIA, post-amplifier and comparator extracted. It ended SIGNOFF OPEN: 57 of 59 spec items, 2 of 2 goals and 3 of 3 planted faults. The two open items are the post-amplifier's ``limamp_gain`` and ``limamp_bandwidth``, which stay on ``signoff/pending`` (below, under "Not met, not built"). The locked TIA rows' texts say "schematic", as the specification states them; here they are judged on the extracted TIA, the stricter test, and ``signoff/schematic.toml`` judges them on the schematic (SIGNOFF PASS: transimpedance 74.97, 75.89 and 73.71 dBohm, bandwidth 761, 706 and 721 MHz, noise 69.6, 65.1 and 75.4 nA rms, phase margin 70.0, 64.2 and 78.0 degrees main and 71.3, 65.3 and 79.1 dummy at tt, ss_cold and ff_hot). The table below is generated from that run's ``values.csv`` by ``doc/datasheet_rows.py`` (``make datasheet``). A sigma row gives the sigma of its 30 samples at each corner, and a sample row without a statistic gives its worst sample. The least margin is the smallest distance to the limit over the corners, so it is negative for a row that is missed. Stretch rows gate nothing.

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
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``prbs7``
     - Whole slice on transistors with the extracted comparator, PRBS7 at 50 uA pp and 250 Mb/s, one fixed DAC code: bit errors
     - at most 0 bits
     - 0
     - 0
     - 0
     - 0 bits
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``prbs7_bits``
     - Bits compared against PRBS7 in the same run: two whole patterns
     - at least 254 bits
     - 254
     - 254
     - 254
     - 0 bits
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``power``
     - Supply power of the whole slice at 250 Mb/s
     - at most 8.5 mW
     - 4.004
     - not required
     - not required
     - 4.496 mW
     - transistors, extracted TIA, post-amplifier and comparator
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
     - 0.9175
     - 0.6041
     - 1.083 ns
     - extracted comparator
   * - ``comparator_delay_mid``
     - Extracted comparator at 10 mV differential, common mode vdd/2: clock-to-output delay, worse sign
     - at most 2 ns
     - 0.6002
     - 0.9249
     - 0.4903
     - 1.075 ns
     - extracted comparator
   * - ``comparator_delay_high``
     - Extracted comparator at 10 mV differential, common mode vdd-0.2 V: clock-to-output delay, worse sign
     - at most 2 ns
     - 0.6018
     - 0.8873
     - 0.5143
     - 1.113 ns
     - extracted comparator
   * - ``comparator_offset``
     - Comparator input offset before trim, sigma of 30 fixed-seed mismatch samples
     - at most 8 mV
     - 3.556
     - 3.877
     - not required
     - 4.123 mV
     - extracted comparator
   * - ``tia_gain``
     - Main TIA with the 200 fF photodiode, schematic: midband transimpedance
     - at least 66 dBohm
     - 74.97
     - 75.89
     - 73.71
     - 7.709 dBohm
     - extracted TIA, extracted post-amplifier as load
   * - ``tia_bandwidth``
     - Main TIA with the 200 fF photodiode, schematic: -3 dB bandwidth of the transimpedance
     - at least 180 MHz
     - 703.9
     - 637.9
     - 679
     - 457.9 MHz
     - extracted TIA, extracted post-amplifier as load
   * - ``tia_noise``
     - Main TIA, schematic, an estimate: output noise from .noise integrated to 1 GHz over the midband transimpedance
     - at most 200 nA rms
     - 66.99
     - 61.1
     - 73.64
     - 126.4 nA rms
     - extracted TIA, extracted post-amplifier as load, estimate
   * - ``tia_phase_margin``
     - Main TIA feedback loop with the 200 fF photodiode: phase margin of the loop gain
     - at least 45 deg
     - 69.43
     - 63.26
     - 77.35
     - 18.26 deg
     - extracted TIA, extracted post-amplifier as load
   * - ``dummy_phase_margin``
     - Dummy TIA feedback loop with its input capacitor and the DAC: phase margin of the loop gain
     - at least 45 deg
     - 70.49
     - 63.98
     - 78.38
     - 18.98 deg
     - extracted TIA, extracted post-amplifier as load
   * - ``model_eye``
     - Model against transistors: vertical eye opening at the slicer input, magnitude of the difference
     - at most 15 %
     - 5.133
     - 7.99
     - 3.026
     - 7.01 %
     - model against transistors, extracted TIA, post-amplifier and comparator
   * - ``sensitivity (stretch)``
     - Model: photocurrent for a bit error ratio of 1e-12 after trim; the worst corner is the row's worst value
     - at most 20 uA pp
     - 3.43
     - 3.16
     - 3.61
     - 16.39 uA pp
     - model
   * - ``prbs7_500``
     - Whole slice on transistors with the extracted TIAs, post-amplifier and comparator, PRBS7 at 50 uA pp and 500 Mb/s, DAC code 10: bit errors
     - at most 0 bits
     - 0
     - 0
     - 0
     - 0 bits
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``prbs7_500_bits``
     - Bits compared against PRBS7 in the 500 Mb/s run: two whole patterns
     - at least 254 bits
     - 254
     - 254
     - 254
     - 0 bits
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``power_500``
     - Supply power of the whole slice at 500 Mb/s
     - at most 5.5 mW
     - 4.465
     - not required
     - not required
     - 1.035 mW
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``prbs7_small``
     - Whole slice on transistors with the extracted TIAs, post-amplifier and comparator, PRBS7 at 10 uA pp and 250 Mb/s, DAC code 2: bit errors
     - at most 0 bits
     - 0
     - 0
     - 0
     - 0 bits
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``prbs7_small_500``
     - Whole slice on transistors with the extracted TIAs, post-amplifier and comparator, PRBS7 at 10 uA pp and 500 Mb/s, DAC code 2: bit errors
     - at most 0 bits
     - 0
     - 0
     - 0
     - 0 bits
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``limamp_gain``
     - Post-amplifier: small-signal differential gain, worst over an input common mode from 0.75 V to 1.15 V at +-10 mV
     - at least 12 dB
     - 11.91
     - 10.92
     - 8.399
     - -3.601 dB
     - extracted post-amplifier, extracted comparator as load
   * - ``limamp_bandwidth``
     - Post-amplifier: -3 dB bandwidth, worst of input common modes 0.75, 0.95 and 1.15 V
     - at least 700 MHz
     - 568.2
     - 574.4
     - 601.7
     - -131.8 MHz
     - extracted post-amplifier, extracted comparator as load
   * - ``limamp_swing``
     - Post-amplifier: differential output swing when limiting at +-300 mV in, worst over the input common-mode range
     - at least 400 mV
     - 754.2
     - 541.3
     - 551.9
     - 141.3 mV
     - extracted post-amplifier, extracted comparator as load
   * - ``limamp_offset``
     - Post-amplifier: input offset at an input common mode of 0.95 V, sigma of 30 fixed-seed mismatch samples
     - at most 6 mV
     - 1.887
     - 2.789
     - not required
     - 3.211 mV
     - extracted post-amplifier
   * - ``limamp_noise``
     - Post-amplifier: input-referred noise from .noise, integrated from 1 kHz to 1 GHz at an input common mode of 0.95 V; an estimate
     - at most 200 uV
     - 124.2
     - 145.1
     - 146.1
     - 53.9 uV
     - extracted post-amplifier, extracted comparator as load
   * - ``limamp_current``
     - Post-amplifier: supply current
     - at most 0.6 mA
     - 0.5391
     - not required
     - not required
     - 0.06086 mA
     - extracted post-amplifier, extracted comparator as load
   * - ``limamp_cm_phase_margin``
     - Post-amplifier: phase margin of the common-mode feedback loop, opened at the feedback pair's gate
     - at least 45 deg
     - 58.58
     - 57.89
     - 61.9
     - 12.89 deg
     - extracted post-amplifier, extracted comparator as load
   * - ``comparator_offset_nominal``
     - Comparator input offset with no mismatch, common mode vdd/2
     - -2 to 2 mV
     - 0.166
     - 0.009766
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
     - 1.173
     - 0.6041
     - 0.8274 ns
     - extracted comparator
   * - ``tia_loop_closed_gain``
     - Main TIA in the loop bench with the injection zeroed: midband transimpedance
     - at least 66 dBohm
     - 74.97
     - 75.89
     - 73.71
     - 7.709 dBohm
     - extracted TIA, extracted post-amplifier as load
   * - ``tia_loop_closed_bandwidth``
     - Main TIA in the loop bench with the injection zeroed: -3 dB bandwidth
     - at least 180 MHz
     - 703.9
     - 637.9
     - 679
     - 457.9 MHz
     - extracted TIA, extracted post-amplifier as load
   * - ``tia_current``
     - Main TIA supply current at its mid-eye operating point (25 uA)
     - at most 0.8 mA
     - 0.6971
     - not required
     - not required
     - 0.1029 mA
     - extracted TIA, extracted post-amplifier as load
   * - ``tia_gain_design``
     - Main TIA with the 200 fF photodiode, extracted: midband transimpedance, design target
     - at least 72 dBohm
     - 74.97
     - 75.89
     - 73.71
     - 1.709 dBohm
     - extracted TIA, extracted post-amplifier as load
   * - ``tia_bandwidth_500``
     - Main TIA with the 200 fF photodiode, extracted: -3 dB bandwidth, 0.7 of 500 Mb/s
     - at least 360 MHz
     - 703.9
     - 637.9
     - 679
     - 277.9 MHz
     - extracted TIA, extracted post-amplifier as load
   * - ``tia_noise_design``
     - Main TIA, extracted, an estimate: output noise from .noise integrated to 1 GHz over the midband transimpedance, design target
     - at most 100 nA rms
     - 66.99
     - 61.1
     - 73.64
     - 26.36 nA rms
     - extracted TIA, extracted post-amplifier as load, estimate
   * - ``power_design``
     - Supply power of the whole slice at 250 Mb/s, design target
     - at most 5 mW
     - 4.004
     - not required
     - not required
     - 0.9956 mW
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``power_corners``
     - Supply power of the whole slice at 250 Mb/s, at every corner
     - at most 8.5 mW
     - 4.004
     - 1.92
     - 6.715
     - 1.785 mW
     - transistors, extracted TIA, post-amplifier and comparator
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
     - 3.219
     - 7.428
     - 4.403
     - 7.572 %
     - model against transistors, extracted TIA, post-amplifier and comparator
   * - ``model_tia_eye``
     - Model against transistors: vertical eye opening at the post-amplifier's input (tia_out - ref_out) at the clock edge, magnitude of the difference
     - at most 15 %
     - 0.4903
     - 0.1838
     - 0.4748
     - 14.51 %
     - model against transistors, extracted TIA, post-amplifier and comparator
   * - ``model_tia_early_eye``
     - Model against transistors: vertical eye opening at the post-amplifier's input (tia_out - ref_out) 0.6 ns into the bit, where its tt eye is about half open, magnitude of the difference
     - at most 15 %
     - 2.584
     - 5.301
     - 0.07942
     - 9.699 %
     - model against transistors, extracted TIA, post-amplifier and comparator
   * - ``model_small_eye``
     - Model against transistors at 10 uA pp and DAC code 2, where the post-amplifier is nearly linear: vertical eye opening at the slicer input at the clock edge, magnitude of the difference
     - at most 15 %
     - 0.6303
     - 0.4568
     - 0.4401
     - 14.37 %
     - model against transistors, extracted TIA, post-amplifier and comparator
   * - ``threshold_sigma``
     - Slice at DAC code 10 on transistors: photocurrent at which data flips, less 25 uA, sigma of 30 fixed-seed mismatch samples
     - at most 2.5 uA
     - 0.8431
     - 0.8258
     - 0.9646
     - 1.535 uA
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``sensitivity_die (stretch)``
     - Model, each of 30 mismatch samples with its own threshold search, trim code and residual: photocurrent for a bit error ratio of 1e-12; the worst die (worst of 30 samples)
     - at most 20 uA pp
     - 4.55
     - 4.05
     - 4.72
     - 15.28 uA pp
     - model
   * - ``model_eye_500``
     - Model against transistors at 500 Mb/s: vertical eye opening at the slicer input at the clock edge, magnitude of the difference
     - at most 15 %
     - 6.552
     - 9.532
     - 5.71
     - 5.468 %
     - model against transistors, extracted TIA, post-amplifier and comparator
   * - ``model_early_eye_500``
     - Model against transistors at 500 Mb/s: vertical eye opening at the slicer input 0.5 ns (0.25 UI) into the bit, magnitude of the difference
     - at most 15 %
     - 6.968
     - 5.167
     - 4.412
     - 8.032 %
     - model against transistors, extracted TIA, post-amplifier and comparator
   * - ``sensitivity_500``
     - Model at 500 Mb/s, die with no mismatch after trim: photocurrent for a bit error ratio of 1e-12, counting a level as failing where the comparator's delay at its overdrive, from the 500 MHz fit, exceeds the window until reset less the SR latch's set time, or the slowest decision that the 500 MHz overdrive bench saw set the latch
     - at most 10 uA pp
     - 3.52
     - 3.27
     - 3.75
     - 6.25 uA pp
     - model
   * - ``wake_ns``
     - From pdn rising, with nbias and ncas starting at 0 V, to the clock edge that samples the first of 16 consecutive correct bits
     - at most 200 ns
     - 2.26
     - 126.3
     - 26.26
     - 73.74 ns
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``wake_held_ns``
     - As wake_ns, after 10 us of power-down from a running slice, with the levels held on their capacitors
     - at most 200 ns
     - 2.26
     - 42.26
     - 58.26
     - 141.7 ns
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``wake_threshold_ns``
     - From pdn rising, with nbias and ncas starting at 0 V, to the clock edge of the first dark bit from which tia_out - ref_out is below zero at every dark bit
     - at most 200 ns
     - 90.26
     - 142.3
     - 66.26
     - 57.74 ns
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``wake_held_threshold_ns``
     - As wake_threshold_ns, after 10 us of power-down from a running slice
     - at most 200 ns
     - 30.26
     - 30.26
     - 30.26
     - 169.7 ns
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``startup_threshold_ns``
     - As startup_ns, to the clock edge of the first dark bit from which tia_out - ref_out is below zero at every dark bit
     - at most 200 ns
     - 70.41
     - 118.4
     - 42.41
     - 81.59 ns
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``pd_current``
     - Supply current in power-down, the reference resistor's included: the supply charge over the 1 us ending 10 ns before pdn rises, integrated in the transient, divided by 1 us
     - at most 1 uA
     - 0.06722
     - not required
     - not required
     - 0.9328 uA
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``pd_current_corners (stretch)``
     - As pd_current, printed at every corner
     - at most 1 uA
     - 0.06722
     - 0.00495
     - 10.06
     - -9.061 uA
     - transistors, extracted TIA, post-amplifier and comparator
   * - ``startup_ns``
     - From the end of a 0 to vdd supply ramp of 100 ns, every node starting at 0 V, to the clock edge that samples the first of 16 consecutive correct bits
     - at most 200 ns
     - 2.41
     - 114.4
     - 34.41
     - 85.59 ns
     - transistors, extracted TIA, post-amplifier and comparator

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
     - 4.46
     - 4.05
     - 4.50
     - 0.697
   * - ss_cold
     - 1.92
     - 2.20
     - 1.96
     - 2.31
     - 0.218
   * - ff_hot
     - 6.72
     - 7.34
     - 6.78
     - 7.40
     - 1.235

The power columns come from the ``chain``, ``chain500``, ``chain_small`` and ``chain_small500`` benches of the run above. The TIA currents are the main TIA's supply current at the operating point with 25 uA of photocurrent (``tia_ac``, extracted TIA). The two TIAs take most of the power (2.5 of 4.00 mW at tt), and their current spreads over the corners because the inverters use the low-Vt devices to keep their gain at 1.62 V and -40 C. The post-amplifier adds 0.97 mW at tt (0.539 mA, ``limamp``), and 1.00 mW is left under ``power_design``. At 500 Mb/s the comparator and latch switch twice as often, which adds about 0.47 mW at tt and 0.62 mW at ff_hot.

Power-down and start-up
-----------------------

``pdn`` low opens a footer under each TIA's nfet, the post-amplifier's bias branch and the bias's reference and level branches, and the common footer under the DAC's sinks; it parts ``iref`` from the ``nbias`` filter, pulls the level mirror's gate and the post-amplifier's bias nodes to their rails, and stops the comparator's clock inside the slice (``netlist/pdctl.sp``). The clock passes to the comparator through a transmission gate whose enable is set as soon as ``pdn`` rises and cleared only while the gated clock is low; a wake-up may start the first evaluation late. The enable does not clear at once, and once its clear has begun nothing holds the clock off: a fall of ``pdn`` shortly before a rising clock edge can pass a shortened pulse to the comparator, and ``data`` then holds either the last whole decision or the bit of that shortened evaluation. The pass gate delays the clock by 9 ps rising and 27 ps falling at tt into 15 fF (an ngspice run of the ``pdctl`` schematic alone on the kit's models, outside CI). ``nbias`` and ``ncas`` float on ``xcnbias`` (0.5 pF) and ``xcncas`` (0.25 pF). For a restart from 0 V the level branch runs at 10 uA, four times the DAC unit's current.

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
     - 26.26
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
     - 34.41
   * - the same: the DAC's threshold above the dark level (ns)
     - 200
     - 70.41
     - 118.41
     - 42.41
   * - supply current in power-down (uA)
     - 1 at tt; printed at every corner
     - 0.067
     - 0.0050
     - 10.06, not limited

Source: the ``wake`` and ``startup`` benches of the run above (extracted TIAs, post-amplifier and comparator, schematic DAC, bias, SR latch and power-down control).

The first burst of the ``wake`` bench opens with seven lit bits, so its first dark bit is bit 7, sampled 30.26 ns after ``pdn`` rises; a threshold figure of 30.26 ns means that the threshold stood above the dark level from the first dark bit. At tt and ff_hot the first 16 bits after a wake from 0 V or a start-up are right before the DAC's threshold has risen: the half-biased post-amplifier leans toward a zero by more than the 14 mV that the 2.5 uA give at the TIA outputs. That lean is a property of this design at these corners, not a margin that the rows rely on, and the threshold rows hold the wake-up to 200 ns without it. At ss_cold the slower restart of ``nbias`` through the reference resistor and ``xrfilt`` sets both figures: ``ncas``, and with it the DAC, waits for ``nbias`` to reach the level branch's threshold. After 10 us of power-down at ss_cold the levels are held, and the 42.26 ns are the post-amplifier's own restart (38.26 ns with the schematic TIAs and post-amplifier). At ff_hot the held levels leak upward, to 1.98 V and 1.95 V by the end of the power-down; the DAC then sinks far more than 25 uA at first, the lit bits read dark, and the wake takes 58.26 ns, against 30.26 ns with the schematic TIAs and post-amplifier; the threshold row there is 30.26 ns either way (``doc/notes.rst``). The cause of the longer held wake with the drawn cells was not traced.

The power-down current at ff_hot, 105 C, is leakage that no row limits: ``pd_current`` holds 1 uA at tt, and ``pd_current_corners``, a stretch row, prints it at every corner. ``doc/notes.rst`` gives what is known of its source.

.. image:: wake.png
   :alt: nbias, ncas and the TIA difference after each rising pdn

The ``wake`` bench of the run above at tt, ss_cold and ff_hot: ``nbias`` and ``ncas`` (above) and ``tia_out - ref_out`` (below) after the first rising ``pdn``, from 0 V (left), and after 10 us of power-down (right), with the wake time dotted.

Offset and threshold
--------------------

.. image:: offset_threshold.png

The comparator's input offset is found by a binary search of the input at which ``data`` flips (``offset``, common mode vdd/2, extracted comparator with its fingers merged). Its sigma over 30 fixed-seed mismatch samples is 3.56 mV at tt and 3.88 mV at ss_cold, against the 8 mV of the specification, and 3.52 mV and 3.76 mV over 300 samples (``make crossings``). At common modes of 0.2 V and vdd-0.2 V, where one input pair alone conducts, the offset sigma is above 8 mV. With no mismatch it is 0.17, 0.01 and 0.30 mV at tt, ss_cold and ff_hot. On Magic's netlist with one device a finger the same figures were 3.99 and 3.88 mV over 30 samples, 3.42 and 3.36 mV over 300, and 0.13, -0.01 and 0.30 mV (``doc/notes.rst``).

The whole threshold of the slice is found by the same kind of search on the photocurrent, with the front end at code 10 and the decision read at ``data`` (``bench/threshold.sp``, run by the model bench on each die). Its error from 25 uA has a sigma over 30 samples of 0.84, 0.83 and 0.96 uA at tt, ss_cold and ff_hot, against the project's 2.5 uA, with means of -0.15, -0.20 and -0.24 uA (read from each die's ``command.log``). The worst sample lies at -2.47 uA (ss_cold). With no mismatch it is -0.09, -0.13 and -0.11 uA. With the schematic TIAs and post-amplifier the sigma was 0.67, 0.70 and 0.77 uA. Before the post-amplifier the sigma was 1.10, 0.96 and 1.48 uA: the comparator's offset now counts divided by the post-amplifier's gain, and the post-amplifier's own offset sigma is 1.89 and 2.79 mV at tt and ss_cold (``limamp_offset``, extracted). The DAC's own spread at code 10 is 0.18 uA sigma (``signoff sim signoff/khurail.toml dac --corner tt --samples 30``, code 10 read from each sample's table).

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

The overdrive bench first finds the run's own offset and then applies 3 to 100 mV beyond it on either side, one decision from a fresh operating point each, common mode vdd/2, extracted comparator. It runs with a 250 MHz clock (``bench/overdrive.sp``) and with a 500 MHz clock (``bench/overdrive500.sp``), both in the ``model`` bench. The plot is from the run above, with the comparator's fingers merged, and the tables below from the run before the TIA and post-amplifier were drawn, on Magic's comparator netlist with one device a finger. In the run above the 250 MHz fit is t0 0.607, 0.926 and 0.496 ns and tau 35.3, 74.5 and 38.3 ps at tt, ss_cold and ff_hot, and the 500 MHz fit is the same within 0.2 ps of t0 and 0.1 ps of tau. The delay runs from the rising clock edge to the fall of the output that the sign calls for, and the worse side is plotted. The model fits t(Vod) = t0 + tau ln(10 mV/Vod) at each clock.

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

The specification allows 2.0 ns. We design to 1.0 ns at ss_cold so that the SR latch sets before reset, and the 3 mV delay at ss_cold is 45 ps over that budget, while the common-mode sweep's worst is 1.173 ns (1.204 ns on the netlist with one device a finger). Every decision in the three benches set the latch.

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
     - 75.00
     - 75.92
     - 73.74
   * - main TIA fn (MHz) and Q
     - 664, 0.763
     - 545, 0.860
     - 741, 0.662
   * - TIA difference Zt0 (dBohm), fn (MHz) and Q, as the model uses it
     - 75.00, 574, 0.821
     - 75.93, 481, 0.892
     - 73.73, 629, 0.736
   * - TIA difference poles (MHz)
     - -350 +/- 455j
     - -270 +/- 399j
     - -427 +/- 462j
   * - dummy TIA fn (MHz) and Q
     - 643, 0.736
     - 500, 0.827
     - 755, 0.648
   * - post-amplifier gain at the threshold, response fit / curve (dB)
     - 13.01 / 12.96
     - 11.63 / 11.58
     - 12.03 / 11.96
   * - post-amplifier pole (MHz)
     - 603
     - 598
     - 638
   * - Tint (ns)
     - 0.298
     - 0.616
     - 0.180
   * - comparator input noise, estimate (uV rms)
     - 136
     - 135
     - 180
   * - post-amplifier input noise to 1/(2 Tint), estimate (uV rms)
     - 160
     - 126
     - 229
   * - main TIA input noise to 1/(2 Tint), estimate (nA rms)
     - 77
     - 57
     - 95
   * - dummy TIA input noise at code 10, estimate (nA rms)
     - 116
     - 90
     - 136
   * - total noise at the post-amplifier's input, estimate (uV rms)
     - 797
     - 679
     - 838

Source: the model bench's nominal runs in the run above (extracted TIAs, post-amplifier and comparator).

The dummy TIA is noisier than the main one because the ten DAC units at code 10 add their noise at its input. The main TIA's figures here differ from the ``tia_noise`` row (67.0, 61.1 and 73.6 nA), which integrates to 1 GHz with the clock low. The comparator's noise, divided by the post-amplifier's gain, adds only about 30 to 45 uV rms to the total. In the comparator noise bench the held pre-amplifier levels fall slightly outside the rails at tt and ff_hot, because the middle of Tint lies in the reset devices' clock feedthrough. In a run of ``bench/comparator_noise.sp`` at tt on the first TIA with the held levels set by hand to 0.3 V and 1.5 V (extracted comparator), the estimate moved by under 5%.

Model against transistors
-------------------------

.. image:: eye_model.png

.. list-table:: Model bench, nominal runs (extracted TIAs, post-amplifier and comparator)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - 250 Mb/s, slicer input: eye at the clock edge, transistors / model (mV)
     - 1052 / 1106
     - 899 / 971
     - 847 / 873
   * - difference (``model_eye``, limit 15%)
     - 5.13%
     - 7.99%
     - 3.03%
   * - 250 Mb/s, slicer input: eye 0.5 ns into the bit, transistors / model (mV)
     - -616 / -597
     - -700 / -648
     - -427 / -408
   * - difference (``model_early_eye``, limit 15%)
     - 3.22%
     - 7.43%
     - 4.40%
   * - 250 Mb/s, TIA difference: eye at the clock edge, transistors / model (mV)
     - 275.4 / 276.8
     - 308.6 / 309.1
     - 240.4 / 241.5
   * - difference (``model_tia_eye``, limit 15%)
     - 0.49%
     - 0.18%
     - 0.47%
   * - 250 Mb/s, TIA difference: eye 0.6 ns into the bit, transistors / model (mV)
     - 123.5 / 120.3
     - 69.8 / 66.1
     - 117.6 / 117.5
   * - difference (``model_tia_early_eye``, limit 15%)
     - 2.58%
     - 5.30%
     - 0.08%
   * - 250 Mb/s, 10 uA pp, code 2, slicer input: eye at the clock edge, transistors / model (mV)
     - 261.9 / 260.3
     - 240.9 / 239.8
     - 189.2 / 188.3
   * - difference (``model_small_eye``, limit 15%)
     - 0.63%
     - 0.46%
     - 0.44%
   * - 500 Mb/s, slicer input: eye at the clock edge, transistors / model (mV)
     - 1101 / 1029
     - 969 / 877
     - 874 / 824
   * - difference (``model_eye_500``, limit 15%)
     - 6.55%
     - 9.53%
     - 5.71%
   * - 500 Mb/s, slicer input: eye 0.5 ns (0.25 UI) into the bit, transistors / model (mV)
     - -641 / -596
     - -683 / -648
     - -427 / -408
   * - difference (``model_early_eye_500``, limit 15%)
     - 6.97%
     - 5.17%
     - 4.41%

A negative early eye is closed: at 0.5 ns into the bit the slicer input is still crossing, and the row compares the magnitudes. The TIA difference is compared 0.6 ns into the bit, where its tt eye is about half open; at 0.5 ns it was at its crossing at ss_cold (``doc/notes.rst``). The settled TIA eye is 50 uA times Zt0, so it checks the gain, and the early TIA eye checks the poles: a model with its poles three times too low closes that eye by more than half, and one with Zt 30% low misses both TIA rows by more than 15% (``tests/test_model.py``). At the slicer input the post-amplifier clips at 50 uA pp, so the 10 uA pp row, where it is nearly linear, is the one that follows the TIA's gain through it.

The model does not follow the comparator's kickback on the post-amplifier's outputs, visible after each clock edge in the plot, which settles before the next edge at both rates. The transistor levels at the slicer input also move with the bit pattern: at ss_cold by 92 mV for light and 81 mV for dark at the clock edge in the run before power-down (schematic post-amplifier, not read again since), as the post-amplifier's output common mode follows its input common mode, which moves by half the TIA swing with each bit, faster than the common-mode loop. The model's levels come from the DC curve and are flat, while the transistor eye is set by its worst bits, so the spread narrows it against the model. A 4 pF loop capacitor alone left the row at 15.95% (``doc/notes.rst``). ``doc/notes.rst`` also records why the early instants sit where they do.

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

Each die's sensitivity uses its own threshold search, trim code and noise runs, at the post-amplifier's input. The stretch limit at 250 Mb/s is 20 uA pp at the worst corner, and the worst die of the worst corner (ff_hot) needs 4.72 uA pp. The project's ``sensitivity_500`` row allows 10 uA pp on the die with no mismatch, and ff_hot needs 3.75 uA pp. The 500 Mb/s figure now sits only 0.09 to 0.14 uA pp above the 250 Mb/s one (0.5 to 0.6 uA pp before the post-amplifier), because the overdrive that reaches the comparator is the post-amplifier's output, about four times larger for a small signal, against the same 2.8 to 3.1 mV that the comparator needs to decide in time. Near these levels the mid-eye code is 0 or 1, so the trim can lower the threshold by at most 2.5 uA. A die whose error lies above that keeps its residual, which is why the worst dies sit above the die with no mismatch. The model takes its eye share and noise at the 50 uA operating point and the nominal 2.5 uA LSB for every code. The slicer eye at 10 uA pp, code 2, is compared with the transistors in ``model_small_eye`` (0.44 to 0.63%), and ``prbs7_small`` and ``prbs7_small_500`` check 10 uA pp on transistors: no error at any corner, with slicer eyes of 261.9, 240.9 and 189.2 mV at 250 Mb/s and 269.1, 248.9 and 193.7 mV at 500 Mb/s (tt, ss_cold, ff_hot).

Transimpedance
--------------

.. image:: tia_zt.png

The main TIA's transimpedance with the 200 fF photodiode and the post-amplifier's input as load (comparator clock high), from the model bench's AC runs, with the fitted two-pole response of ``tia_out`` alone; the model itself uses the fit of the difference (parameter table above). The fit uses the band down to 10 dB below the midband, so above about 2 GHz it falls faster than the circuit, which matters little for the eye. Zt0, fn and Q at each corner are in the model's parameter table above.

Layout
------

Three cells are drawn, each by a short gdstk script on the shared primitives of ``layout/draw.py``, which also writes each cell's LEF (CLASS BLOCK, each pin on the metal under its label, OBS over the rest). ``make layout`` builds them into ``build/gds/``. Each has a configuration of kind analog that signs it off as a block: DRC in KLayout and Magic, LVS in netgen, extraction, the LEF check and one row on the cell alone. ``make frontend-drc`` runs the kit's front-end rules over all three (0 markers).

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
     - wiring in the extraction (fF)
     - row on the cell alone
     - tt / ss_cold / ff_hot
   * - ``comparator``
     - 37.1 by 38.6
     - 1431
     - 245
     - ``comparator_delay_mid`` (ns, 2.0 max)
     - 0.600 / 0.945 / 0.485
   * - ``tia``
     - 11.6 by 30.6
     - 354
     - 30.8
     - ``tia_drawn_bandwidth`` (MHz, 360 min)
     - 754 / 630 / 731
   * - ``limamp``
     - 99.4 by 129.5
     - 12865
     - 706 (about 35 on each output)
     - ``limamp_drawn_bandwidth`` (MHz, 700 min)
     - **592 / 514 / 686, not met**

Source: ``signoff run`` of ``signoff/comparator.toml``, ``signoff/tia.toml`` and ``signoff/limamp.toml`` in the clean-clone ``.ci/run`` above, on each cell's Magic extraction.

.. image:: comparator_layout.png

The comparator's input pairs are common-centroid with end dummies, the side devices are mirrored about the vertical axis, and the clocks run on the axis.

.. image:: tia_layout.png

The TIA (``layout/tia.py``) serves the main and the dummy TIA. Rf runs straight up the left side as one res_high_po, 1.41 um wide and 26 um long (``RF_LENGTH``), with ``cf``, a MIM whose top plate is on ``out``, beside its ``in`` head. The nfet and its power-down footer sit side by side above the vss tap, with the pfet above them, and the ``gate`` node is two poly bars and two short metal1 straps. ``in`` comes down to a port about 2 um from ``gate``, where the level above joins them. Its row loads the cell with the 200 fF photodiode at 25 uA and, at ``out``, 155 fF of MIM for the post-amplifier's input, the imaginary part of the schematic post-amplifier's input current at 100 MHz with both inputs at 0.95 V.

.. image:: limamp_layout.png

The post-amplifier (``layout/limamp.py``) has its core rows about the vertical axis: the nfet tails, the nfet pair, the nfet keepers, the loads, the pfet keepers, the pfet pair and the pfet tail. The bias branch, keeper levels and common-mode feedback sit to the left, and the four MIM units of ``xccm`` and the MOS capacitor to the right; the kit's front-end rules keep devices from under a MIM. Each input pair is two rows, ABBA over BAAB with dummies at both ends, each row the other turned half a turn with the halves exchanged, so that both halves meet the same strips, tracks and trunks. The divider and keeper-level resistors are series segments that the netlist repeats. The row loads each output with 115 fF of MIM, the comparator's input with its route, and is not met: each output carries about 35 fF of wiring, and the schematic itself reaches only 619 MHz at ss_cold there (``doc/notes.rst``).

Capacitance-only extraction cannot see an offset from unequal routes, so ``make limamp-rc`` extracts the post-amplifier once with resistance (``layout/limamp_rc.toml``, outside ``signoff/``) and prints its offset with no mismatch: 0.0097 mV at tt and 0.0263 mV at ss_cold, against under 1e-10 mV from the capacitance-only extraction. The resistance-extracted runs took 3.6 and 5.4 min.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - fault
     - caught by
   * - ``fault_dac_cascode_gate.patch``: the DAC unit's cascode gate on ``nbias``
     - ``bias_cascode_margin``, -147 mV at ff_hot
   * - ``fault_rf_four_times.patch``: the TIA feedback resistor drawn at four times its length, in ``layout/tia.py`` and ``netlist/tia.sp`` together, the GDS rebuilt
     - ``model_tia_early_eye``, at the TIA difference, 50.3% at ss_cold (5.2% at tt and at ff_hot). The cell's Rf is 104 um long in the patch, 26 um in the design
   * - ``fault_level_branch_on.patch``: the gate of the bias's level-branch footer on vdd, so that the branch draws current in power-down
     - ``pd_current``, 36.2 uA at tt against 1 uA
   * - ``fault_o1p_route_short.patch``: an ``o1p`` route stops short of two drain strips
     - LVS in ``signoff/comparator.toml``
   * - ``fault_tia_footer_shorted.patch``: the TIA footer's vss straps drawn on every strip, which ties ``foot`` to vss
     - LVS in ``signoff/tia.toml`` (``foot`` unmatched)

Not met, not built
------------------

* The post-amplifier's ``limamp_gain`` is not met at any corner (11.91, 10.92 and 8.40 dB at tt, ss_cold and ff_hot against the project's 12 dB), nor its ``limamp_bandwidth`` (568, 574 and 602 MHz against 700 MHz), and on the cell alone ``limamp_drawn_bandwidth`` (592, 514 and 686 MHz against 700 MHz, ``signoff/limamp.toml``, which ends SIGNOFF OPEN for it). They stay on ``signoff/pending`` with these figures after six recorded designs and three attempts on the drawn cell (``doc/notes.rst``). Every other row of the specification and of the project is met at tt, ss_cold and ff_hot, the stretch sensitivity rows among them, besides the stretch row ``pd_current_corners`` at ff_hot (below).
* At the crossings, outside CI, the post-amplifier's nfet tail margin at 0.75 V input common mode is -24.6 mV at ``ss_hot``, -10.6 mV at ``fs_cold_rclow`` and -9.3 mV at ``ss_cold_rclow`` (schematic), and its swing 388 mV at ``sf_cold_rclow`` and 396 mV at ``ss_cold_rclow`` against 400 mV (``doc/crossings.rst``). No design change has been tried for them, and ``signoff/pending`` holds them as ``limamp_crossings``.
* The power-down current at ff_hot, 10.06 uA, is above the 1 uA that ``pd_current`` holds at tt; the stretch row ``pd_current_corners`` prints it and gates nothing, and ``signoff/pending`` lists it as ``pd_current_hot``. It was not broken down by device, and no design change was tried for it (``doc/notes.rst``).
* The DAC, bias, SR latch and power-down control are not drawn yet, and the slice is not assembled and extracted whole; ``signoff/pending`` lists them under ``frontend_layout``. They are simulated from their netlists, and ``netlist/khurail.sp`` holds estimated loads for the top-level routes. ``bench/bias.sp`` reads the DAC's and bias's devices by name, which holds until they are drawn.
* signoff's DRC leaves out the kit's front-end rules, so ``signoff/pending`` keeps a 'tool:' row, and ``make frontend-drc`` stands in (0 markers over the three drawn cells). Its copy of the kit's deck keeps licon.7 off poly-resistor contacts, as the deck's own licon.1 does (``doc/notes.rst``).
* The slice has no logic block. The DAC code and ``pdn`` come from static pins, the clock and reference current come from the bench, and the sequential elements are the transistor-level SR latch and the clock gate's enable, so there is no logic bench, flow, slack or logic fault to judge.
* Noise figures are estimates from ``.noise``, because ngspice has no periodic noise analysis and its devices are silent in transient.
* The model's 500 Mb/s rows run on the die with no mismatch only, and the model's rows are not run at the crossings.
