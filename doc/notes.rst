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
