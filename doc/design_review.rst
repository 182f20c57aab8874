Design review
=============

The plan of the slice was read against the specification before design work, with hand calculation and no simulation, and a second reading added DR13. A review of the landed slice then added DR14 to DR23, which are all fixed below. A review of the plan beyond the specification (the TIA re-sized for 250 and 500 Mb/s, a limiting post-amplifier, power-down and start-up) added DR24 to DR30. A reading of the plan for the drawn front end and threshold control against the landed benches and signoff's rules for drawn cells added DR31 to DR35. Each finding gives its fix and the bench or run that covers it. Benches are in ``bench/`` and run in CI through ``signoff``, and a run outside CI is named as a make target or script. Unless a row says otherwise, a figure below comes from the ``signoff run signoff/khurail.toml`` that CI makes, with the comparator extracted, and from DR31 on with the TIA and post-amplifier extracted as well.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DR1
     - serious
     - With the inverter gate and Rf joined inside ``tia``, no bench could open the loop, so the phase margin rows could not be judged on the shipped cell.
     - ``tia`` has a ``gate`` port, and ``in`` and ``gate`` are joined one level up.
     - ``tia_loop`` opens the shipped cell between ``in`` and ``gate``. With the injection zeroed it prints ``closed_zt_dbohm`` and ``closed_bw_mhz``, and the goals ``loop_gain_match_db`` and ``loop_bandwidth_match_mhz`` hold them to ``tia_ac``.
   * - DR2
     - serious
     - Input devices of 2 um2 put the comparator offset near 7.7 mV sigma, so a 30-sample sigma reads over the 8 mV limit about one time in three.
     - Input devices of 6 um2 or more, thyristor devices of 1 um2 or more, against a 4.5 mV budget. The extra input capacitance is counted at ``tia_out``.
     - ``offset`` row, 30 samples at tt and ss_cold (3.99 and 3.88 mV, extracted comparator). Outside CI, ``make crossings`` draws 300 samples at both: 3.42 and 3.36 mV, extracted.
   * - DR3
     - serious
     - With standard devices Vtn + abs(Vtp) is about 1.6 V at ss and -40 C, so the TIA inverter starves at 1.62 V.
     - The TIA inverter uses nfet_01v8_lvt and pfet_01v8_lvt.
     - ``sizing/tia_inverter.py`` prints the current and Vtn + abs(Vtp) at tt, ss_cold and ff_hot. ``tia_ac`` prints ``idd_ma`` at every corner.
   * - DR4
     - moderate
     - The TIA loop is worst at ss, 1.62 V, -40 C with res low (largest A and Rout, smallest Rf), where Q reaches about 1.2 without feedback capacitance.
     - ``cf`` across Rf, with Cgd counted in it, sized at that crossing.
     - ``tia_loop`` at the crossing ``ss_cold_rclow`` in ``make crossings``: 65.0 degrees main and 65.8 degrees dummy, schematic TIA with the extracted comparator as load.
   * - DR5
     - moderate
     - A decision near 1.9 ns meets the 2.0 ns delay row at ``s_n`` and ``r_n`` but is reset before the SR latch sets.
     - The comparator is designed to 1.0 ns at ss_cold, and decisions are counted at ``data`` with the sign alternating each cycle.
     - ``comparator`` row ``comparator_decisions`` (``wrong`` at ``data``).
   * - DR6
     - moderate
     - At ss_cold the chain common mode is about 0.79 V, where the pfet_01v8 pair is off and a short lvt pair has about 50 mV of overdrive.
     - The lvt pair is drawn at L of 0.5 to 1 um and sized for its current at ss_cold.
     - ``comparator`` at ss_cold, and the common-mode sweep of DR13.
   * - DR7
     - moderate
     - A stacked diode cascode puts ``iref`` above the 1.62 V supply at ss_cold, which an ideal bench source hides.
     - Wide-swing cascode with ``iref`` at one VGS and ``ncas`` from its own branch.
     - ``bias`` rows ``bias_iref_headroom`` and ``bias_cascode_margin`` (codes 0, 10 and 15) at every corner.
   * - DR8
     - moderate
     - Near the sensitivity point the mid-eye code is 2, so the trim cannot remove a large negative offset, yet every die was given a half-LSB residual.
     - The model clips the trim at codes 0 and 15 and takes the residual from the offset distribution.
     - ``tests/test_model.py``: an offset of -15 mV at 2.5 kohm raises the threshold by 6 uA, which code 0 leaves as a 1 uA residual at 10 uA pp, and the sensitivity is worse than for a centred die. The ``model`` bench trims each of 30 dies at every corner (row ``sensitivity_die``).
   * - DR9
     - minor
     - ``.ac`` and ``.noise`` hold the clock at one level, while the comparator input capacitance differs by about 14 fF between reset and evaluation. The top-level route had no wire load.
     - TIA benches run at both clock levels and print the worse. ``khurail.sp`` has a WIRE LOADS section.
     - ``tia_ac`` and ``tia_loop``.
   * - DR10
     - minor
     - The dummy TIA is noisier than the main one because the DAC sinks and the mirror add noise at its input.
     - ``in_dummy_rms_na`` from ``.noise`` at code 10, with ``nbias`` and ``ncas`` decoupled.
     - ``tia_noise``.
   * - DR11
     - minor
     - ``cdum`` follows the cap corner while the bench photodiode does not, so at cap low the dummy input is lighter and its Q higher.
     - ``cdum`` is sized, and the dummy margin budgeted, at cap low.
     - ``dummy_phase_margin`` at ff_hot (cap low).
   * - DR12
     - minor
     - The trim range was overstated as more than 5 sigma. It is 37.5 mV at tt and 31 mV at ff_hot, 4.7 and 3.9 sigma of the 8 mV limit.
     - Statement corrected. The range is about 7 sigma of the 4.5 mV budget.
     - None needed.
   * - DR13
     - moderate
     - At ss_cold both input pairs are weakest near 0.66 V common mode (60 to 70 mV of overdrive each), so the decision can take several ns there while the rows at 0.2 V, mid-supply and vdd-0.2 V all pass.
     - Both pairs are sized for the slowest common mode of a sweep from 0.2 V to vdd-0.2 V in 50 mV steps.
     - ``comparator_sweep`` rows ``comparator_cm_decisions`` and ``comparator_cm_delay`` at every corner (worst 1.204 ns at 0.70 V, ss_cold, extracted). Outside CI, ``make crossings`` gave 0.947 ns at ``sf_cold_rclow`` and 0.816 ns at ``fs_cold_rclow`` with no wrong decision, extracted.
   * - DR14
     - serious
     - ``tia_ac``, ``tia_noise`` and ``tia_loop`` each defined their own copy of the front end, so a change to ``cdum`` in the slice left the TIA and phase margin rows judging the old circuit.
     - The front end is defined once, as ``front`` in ``netlist/khurail.sp``, with both TIA gates as ports. ``khurail`` instantiates it with the joins, and every bench includes that file.
     - ``tia_ac``, ``tia_noise`` and ``tia_loop`` run on the included level, and the goals ``loop_gain_match_db`` and ``loop_bandwidth_match_mhz`` still hold. In a copy with ``cdum`` cut to 5 x 5 um, ``signoff sim signoff/khurail.toml tia_loop --corner tt`` moved the dummy loop's unity-gain frequency from 0.86 to 1.23 GHz, schematic.
   * - DR15
     - moderate
     - The crossings were run once with hand-made model headers and no script, so they could not be rerun on the extracted comparator.
     - ``make crossings`` runs ``sizing/crossings.py``, which drives ``signoff sim`` on ``crossings/khurail.toml``. That configuration includes ``signoff/khurail.toml`` and adds the crossing corners.
     - ``make crossings`` on the extracted comparator (58 runs with the DAC bench, 24.4 min), recorded in ``doc/crossings.rst``: every row met at all nine crossings.
   * - DR16
     - moderate
     - The offset row judges the sigma of 30 samples only. A drawn comparator with one route heavier than its twin has a systematic offset that moves every sample alike and eats the trim range unseen.
     - Row ``comparator_offset_nominal``, the offset with no mismatch, between -2 and +2 mV at every corner.
     - ``offset`` with no mismatch at tt, ss_cold and ff_hot in ``signoff run signoff/khurail.toml``: 0.13, -0.01 and 0.30 mV, extracted comparator. The first drawing gave 2.08 mV at ff_hot and was balanced (``doc/notes.rst``).
   * - DR17
     - serious
     - The decision threshold is the comparator offset plus the main-to-dummy TIA trip-point mismatch plus the DAC units' error, but only the comparator's part was measured.
     - ``bench/threshold.sp`` finds the photocurrent at which ``data`` flips, with the front end at code 10, by a binary search of one decision per trial (15 trials, 6 nA bracket). The ``model`` bench runs it on each die, and the model takes the die's threshold error from it.
     - Row ``threshold_sigma`` (model.threshold_error_ua, 30 samples at every corner, at most 2.5 uA): 0.67, 0.70 and 0.77 uA at tt, ss_cold and ff_hot with the post-amplifier in the path. ``tests/test_threshold.py``.
   * - DR18
     - moderate
     - The DAC's steps were judged at codes 0, 10 and 15 only, so a non-monotonic step between them would pass and stall a trim search.
     - ``bench/dac.sp`` steps through all 16 codes with the output at 0.7 V, and ``khurail/dac.py`` gives the endpoint LSB, DNL and INL.
     - Rows ``dac_dnl`` and ``dac_inl`` at every corner, and ``dac_dnl_mismatch`` and ``dac_inl_mismatch`` on each of 30 samples at every corner: worst 0.142 LSB DNL and 0.071 LSB INL (ss_cold). ``tests/test_dac.py``.
   * - DR19
     - minor
     - Supply power was bound at tt only, so a user sizing a supply could not see its range.
     - The datasheet states the power at every corner.
     - ``chain`` prints ``power_mw`` at every corner: 4.00, 1.92 and 6.71 mW (``doc/datasheet.rst``).
   * - DR20
     - moderate
     - The delay was read at the first fall of ``s_n`` or ``r_n``, so a comparator deciding the wrong way every cycle still printed about 0.4 ns.
     - The delay is read on the output that the input's sign calls for, and a wrong or missing decision counts as a whole clock period.
     - ``tests/test_comparator.py``: a record whose outputs are swapped reads 4 ns at every common mode, and a wrong or missing cycle counts a period in both the comparator and the sweep figures.
   * - DR21
     - serious
     - The settled eye at 250 Mb/s is 50 uA times Zt, so ``model_eye`` judges the DC gain alone. A model with its poles three times too low still agreed.
     - Row ``model_early_eye`` compares model and transistors early in the bit, first 0.4 ns and now 0.5 ns into it at the slicer input, and ``model_tia_early_eye`` 0.6 ns into it at the TIA difference, each where the transistor eye at tt is about half open (``doc/notes.rst``). The model fits a two-pole Zt(s) to the clock-high AC response. The planted fault ``fault_rf_four_times.patch`` draws Rf four times long.
     - ``model_early_eye``: 2.61, 8.21 and 4.93%, ``model_tia_early_eye``: 2.19, 3.76 and 0.22% at tt, ss_cold and ff_hot, against 15%. ``tests/test_model.py``: poles three times too low close that eye by more than half. The planted fault is caught by ``model_tia_early_eye``, 57.7% at ss_cold.
   * - DR22
     - serious
     - Rows with no ``samples`` run with mismatch off, so the model's nominal run saw a threshold error of zero and would have given every die a residual of zero width.
     - The ``model`` bench runs on every die of the rows with samples: threshold search, trim code clipped at 0 and 15, residual and that die's sensitivity. The nominal run adds the chain and gives the eye rows and the nominal die's sensitivity.
     - Rows ``threshold_sigma`` and ``sensitivity_die`` (stretch), 30 samples at every corner: worst die 4.64, 4.15 and 5.07 uA pp at tt, ss_cold and ff_hot.
   * - DR23
     - moderate
     - ``.noise`` has no meaningful operating point for the dynamic comparator, since with the clock high the pre-amplifier outputs sit at the rails and with it low the tails are off.
     - ``bench/comparator_noise.sp`` reads Tint from a transient at zero input, holds o1p, o1n, o2p and o2n of a second instance at their mid-integration levels with the tails on, and integrates the input-referred ``.noise`` to 1/(2 Tint). Labelled an estimate.
     - The ``model`` bench prints ``noise_comparator_uv``: 135, 136 and 180 uV rms at tt, ss_cold and ff_hot (estimate). ``tests/test_comparator_noise.py``.
   * - DR24
     - serious
     - A wake-up within 200 ns cannot be met once the bias has been off, because ``ncas`` charges from the 2.5 uA level branch into 1 pF and ``nbias`` recovers through 21 kohm and 2 pF. A supply ramp of the first slice gave its first correct bit 0.44 us after the ramp.
     - The pin ``pdn`` (``netlist/pdctl.sp``): footers under both TIAs' nfets, the post-amplifier's bias branch, the bias's reference and level branches and the DAC's sinks; a transmission gate parts ``iref`` from the ``nbias`` filter; the level mirror's gate and the post-amplifier's bias nodes go to their rails; the comparator's clock passes a transmission gate inside the slice, whose enable is set as soon as ``pdn`` rises and cleared only while the gated clock is low. ``xcnbias`` and ``xcncas`` float and hold the levels. For a restart from 0 V the level branch runs at 10 uA through four copies of each device, with ``xcncas`` at 0.25 pF and ``xcnbias`` at 0.5 pF. The post-amplifier's bias branch is its own (DR25).
     - ``wake`` bench (``bench/wake.sp``), from ``nbias`` and ``ncas`` at 0 V, then after 10 us of power-down, PRBS7 at 50 uA pp, code 10, a 2.5 uA offset stand-in on ``pd_in``: first of 16 consecutive correct bits at 2.26, 126.26 and 30.26 ns from 0 V and 2.26, 38.26 and 30.26 ns after the power-down at tt, ss_cold and ff_hot (``wake_ns``, ``wake_held_ns``, own limit 200 ns); the DAC's threshold above the dark level at 90.26, 142.26 and 66.26 ns from 0 V (``wake_threshold_ns``). ``startup`` bench, a 100 ns supply ramp from 0 V: 2.41, 114.41 and 2.41 ns, threshold at 70.41, 118.41 and 42.41 ns (``startup_ns``, ``startup_threshold_ns``). ``make crossings`` runs both at ``ss_cold_rclow`` and ``ff_hot_rchigh`` (``doc/crossings.rst``). After the change the noise, threshold and DAC rows hold: ``tia_noise`` prints the DAC's noise at code 10 beside the dummy TIA's (102.6 and 110.5 nA rms at tt), and the ``model`` bench's threshold and sensitivity rows are in the run. ``tests/test_wake.py``.
   * - DR25
     - serious
     - With Zt near 7 kohm the post-amplifier's input common mode at ss_cold runs from about 0.79 V to 1.14 V, where a single tailed pair starves or turns off.
     - Complementary nfet_01v8_lvt and pfet_01v8_lvt input pairs (``netlist/limamp.sp``), each with a tail of its own, stacked on one current with keeper pairs that carry a tail's current past a pair with no headroom, and common-mode feedback into the nfet tail. The tails mirror a branch of the post-amplifier's own, fed by four copies of the DAC's unit sink from ``nbias``, so nothing is self-biased. Each input device is two instances, sized for a 6 mV offset budget.
     - ``limamp`` bench, input common mode swept from 0.75 V to 1.15 V at +-10 mV with the extracted comparator in evaluation as load: worst gain 11.91, 11.01 and 8.40 dB at tt, ss_cold and ff_hot against the project's 12 dB, not met and on the pending list (six designs in ``doc/notes.rst``); each tail's VDS less VDSAT where its pair carries the gain, 4.14, 1.07 and 11.2 mV (met); output common mode 0.905 to 0.996 V over the sweep and the corners, above the comparator's slow region. ``limamp_offset``: 2.17 and 3.30 mV sigma at tt and ss_cold (30 samples). ``make crossings`` runs the bench at the nine crossings: at the cold crossings the nfet tail's margin at 0.75 V input common mode is -9.3 mV at ``ss_cold_rclow`` and -10.6 mV at ``fs_cold_rclow`` (met at ``sf_cold_rclow`` and ``sf_cold_rchigh``), and -24.6 mV at ``ss_hot``; the swing is 388 mV at ``ss_cold_rclow``; these stay on the pending list as ``limamp_crossings`` (``doc/notes.rst``). ``prbs7_small_500``: no error at any corner.
   * - DR26
     - serious
     - Once the post-amplifier clips, the locked eye row compares clip levels, so a TIA model 30% low in Zt and the planted Rf fault pass.
     - The model carries the post-amplifier as its DC transfer curve from a sweep at the same corner (``bench/model_limamp_dc.sp``) and a one-pole fit of its response (``khurail/model.py``, ``LimitingStage``). The locked rows compare ``lim_p - lim_n``; ``model_tia_eye`` and ``model_tia_early_eye`` compare ``tia_out - ref_out``; ``model_small_eye`` compares the slicer input at 10 uA pp and code 2. Sensitivity is computed at the post-amplifier's input, with the comparator's noise divided by its gain and its own noise added.
     - ``model`` bench: ``model_eye`` 5.32, 8.55 and 2.98%, ``model_tia_eye`` 1.06, 0.94 and 0.70%, ``model_tia_early_eye`` 2.19, 3.76 and 0.22%, ``model_small_eye`` 0.39, 0.95 and 0.22% at tt, ss_cold and ff_hot. ``fault_rf_four_times.patch`` is caught by ``model_tia_early_eye``, 57.7% at ss_cold (faults check of the run). ``tests/test_model.py``: a TIA model with Zt 30% low misses the TIA-output rows by more than 15% on a synthetic chain where the true model is within 1%.
   * - DR27
     - serious
     - The post-amplifier needs about 0.6 mA at tt for 12 dB into the comparator at ff_hot, which did not fit in the power limit beside the first TIAs' 1.84 mA each.
     - The TIA is re-sized to 0.72 mA at tt (nfet_01v8_lvt W=9, pfet_01v8_lvt W=24, Rf 6.27 kohm). The post-amplifier takes 0.54 mA at tt with 1.3 kohm loads, and the TIA rows are rerun with its input as load.
     - ``limamp_current`` 0.539 mA at tt (0.484 and 0.574 mA at ss_cold and ff_hot). ``limamp_bandwidth`` 668, 685 and 706 MHz at tt, ss_cold and ff_hot against the project's 700 MHz, not met at tt and ss_cold and on the pending list; the gain at ff_hot (DR25) is the other half of the same trade. TIA rows with the post-amplifier as load: bandwidth 755, 699 and 716 MHz, phase margin 70.0, 64.2 and 78.0 degrees. ``power_design`` 4.00 mW at tt against 5.0 mW; ``power_corners`` 1.92 and 6.71 mW at ss_cold and ff_hot against 8.5 mW.
   * - DR28
     - moderate
     - At 500 MHz the output latch's least-width reset devices get 1.0 ns instead of 2.0 ns, so decisions, offset and the delay fit measured at 250 MHz may not hold.
     - The model bench runs the overdrive bench at a 500 MHz clock (``bench/overdrive500.sp``) and takes the 500 Mb/s delay fit, the SR latch's set time and the window until reset from it. The chains run at 500 Mb/s at 50 and 10 uA pp.
     - ``model`` bench: 500 MHz fit t0 0.611, 0.952 and 0.492 ns and tau 38, 80 and 37 ps at tt, ss_cold and ff_hot, equal to the 250 MHz fit within 1 ps. Rows ``prbs7_500`` and ``prbs7_small_500`` with no error at every corner and at the crossings ``ss_cold_rclow`` and ``ss_hot`` (``make crossings``). ``sensitivity_500``: 3.58, 3.30 and 3.83 uA pp.
   * - DR29
     - moderate
     - With the ideal 10 uA bench reference, power-down either keeps 10 uA flowing or drives ``iref`` to tens of volts.
     - Both power-down benches take the reference through 100 kohm from vdd (10 uA at tt), and ``pdn`` opens the reference branch at its footer, so ``iref`` rises to vdd and the resistor carries almost nothing.
     - ``wake`` bench, the supply's charge over 1 us of power-down, integrated in the transient, the resistor's current included: 0.067 uA at tt against the project's 1 uA (``pd_current``), 0.0046 uA at ss_cold and 10.47 uA at ff_hot (``pd_current_corners``, a stretch row; leakage at 105 C, ``doc/notes.rst``). ``fault_level_branch_on.patch``, the level branch's footer on vdd, is caught by ``pd_current`` (36.2 uA at tt, faults check of the run).
   * - DR30
     - minor
     - Thirty dies of the model at 500 Mb/s would add about 38 CPU-minutes.
     - The 500 Mb/s model rows run on the die with no mismatch. CI is held to 200 CPU-minutes, measured on a clean clone.
     - ``.ci/run`` on a clean clone with an empty HOME, with power-down: 181.4 CPU-minutes of user and system time (177 min 58 s user, 3 min 25 s system) in 36 min 59 s of wall time; the run before it, of the same circuits, took 183.9 CPU-minutes with ``make crossings`` running beside it. The run before power-down took 111.1 CPU-minutes (18 min 33 s of wall time), with ``model`` 48.4 min over 93 dies and ``limamp_offset`` 24.7 min over 60 runs by the summed times of their run folders; power-down adds the ``wake`` bench at three corners, ``startup`` and the level-branch fault's ``wake`` run. An earlier clean-clone run with the post-amplifier took 374.7 CPU-minutes, before the model's post-amplifier deck was split (``doc/notes.rst``). With the TIA and post-amplifier drawn, the clean-clone ``.ci/run`` took 122.5 CPU-minutes (119 min 36 s user, 2 min 52 s system, 32 min 38 s of wall time, with ``make crossings`` beside it for its first 20 minutes), because the slice simulates the comparator's and post-amplifier's extractions with their fingers merged and ``bench/limamp_offset.sp`` leaves out the comparator (``doc/notes.rst``); the longest benches by their run folders were ``model`` (73.3 min), ``wake`` (18.9 min) and ``limamp_offset`` (13.1 min). The final clean-clone run, of the same circuits with its figures identical, took 111.9 CPU-minutes (109 min 13 s user, 2 min 41 s system, 25 min 35 s of wall time), with ``model`` 44.2 min, ``wake`` 18.8 min and ``limamp_offset`` 8.1 min.
   * - DR31
     - serious
     - Once a cell is drawn, signoff renumbers its devices, so a bench that reads a device by name stops with "no such vector": ``bench/tia_noise.sp`` read the Rf noise share from ``onoise_total_r.xlow.xmain.xrf.rbody``, which would void the locked ``tia_noise`` row, and ``bench/limamp.sp`` read the tails' VDS and VDSAT.
     - No bench of ``signoff/khurail.toml`` that simulates a drawn cell reads a device by name. The Rf noise share (``bench/tia_rf_noise.sp``) and the post-amplifier's tail margins (``bench/limamp_margin.sp``, row ``limamp_tail_margin``) move to ``signoff/schematic.toml``, a configuration of kind models in which every cell stays schematic, which also holds the TIA's rows on the schematic under their own names at the specification's limits. ``bench/bias.sp`` still reads the DAC's and bias's devices by name, which holds until those cells are drawn.
     - ``signoff run signoff/khurail.toml`` with the TIA and post-amplifier drawn, and ``signoff run signoff/schematic.toml`` (SIGNOFF PASS): ``limamp_tail_margin`` 4.13, 1.09 and 11.2 mV at tt, ss_cold and ff_hot on the schematic. The TIA's rows there: transimpedance 74.97, 75.89 and 73.71 dBohm, bandwidth 761, 706 and 721 MHz, noise 69.6, 65.1 and 75.4 nA rms, phase margin 70.0, 64.2 and 78.0 degrees (dummy 71.3, 65.3 and 79.1), against 704, 638 and 679 MHz and 63.3 degrees at ss_cold on the extracted TIA in ``signoff/khurail.toml``.
   * - DR32
     - serious
     - A planted fault that patches only a netlist stops acting once its cell is drawn, because the slice simulates the extraction of the unchanged GDS: ``rf_four_times`` would leave the model rows unmoved.
     - ``fault_rf_four_times.patch`` patches ``RF_LENGTH`` in ``layout/tia.py`` (26 to 104 um) and Rf's ``l`` in ``netlist/tia.sp`` together, and the fault rebuilds the GDS (``build = "python3 layout/tia.py build/gds/tia.gds"``). The TIA keeps Magic's own extraction in the slice, so that the rebuilt GDS alone carries the fault.
     - Faults check of ``signoff run signoff/khurail.toml`` in the clean-clone ``.ci/run``: ``model_tia_early_eye`` 50.3% at ss_cold with the fault (5.2% at tt and ff_hot), against 5.30% without it; before the TIA was drawn, 57.7%.
   * - DR33
     - serious
     - The assembled slice cannot pass LVS while ``front`` in ``netlist/khurail.sp`` holds the estimated route capacitors, since signoff's LVS refuses a schematic with ideal elements, and deleting them strips the route loads from every row.
     - Not built yet. Before the slice is assembled, the route estimates move to a bench-side wrapper that the benches include and the slice's schematic does not. The drawn cells' own wire loads are gone from ``netlist/tia.sp`` and ``netlist/limamp.sp`` already, and ``netlist/khurail.sp`` keeps only those of the top-level routes.
     - Not built yet; ``signoff/pending`` lists it under ``frontend_layout``.
   * - DR34
     - serious
     - The post-amplifier's drawn offset is invisible, because extraction is capacitance only: unequal source routes (10 squares of li1 against 1 at 0.15 mA, about 17 mV) would change no figure, and a gain row on its own does not depend on the load it is given.
     - Each input pair is drawn ABBA over BAAB, each row the other turned half a turn with the halves exchanged, so that both halves meet the same strips, tracks and trunks. ``make limamp-rc`` extracts the post-amplifier with resistance (``layout/limamp_rc.toml``, outside ``signoff/``) and prints its offset with no mismatch. The block-alone row is its bandwidth with 115 fF of MIM on each output (``signoff/limamp.toml``).
     - ``make limamp-rc``: 0.0097 mV at tt and 0.0263 mV at ss_cold with resistance, under 1e-10 mV capacitance only (``doc/notes.rst``). ``limamp_drawn_bandwidth`` 592, 514 and 686 MHz at tt, ss_cold and ff_hot against 700 MHz, not met and on the pending list.
   * - DR35
     - serious
     - The threshold search's midpoint code can sit a whole LSB from mid-eye: with 2.5 uA steps at 10 uA pp, a die at +2.475 uA offset finds codes 3 and 0 and rounds 1.5 to 2.
     - Not built yet. The search needs the fifth DAC bit and resolves the midpoint to half an LSB, and the model takes the search's residual.
     - Not built yet; to be reviewed again when threshold control is planned in full.
