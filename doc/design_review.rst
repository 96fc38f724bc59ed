Design review
=============

The LNA plan was reviewed twice before design work. The first review is the design review of the plan, with findings R1 to R13. The second is a set of four cases found by reading the plan and the specification, numbered S1 to S4 here. A second round of the design review, with findings R14 to R19, read the first cut after extraction. This table says what each finding is, what we did about it, and which test, bench or run covers it now. Where nothing covers a finding yet, the pending item that stands for it is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 30

   * - Finding
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R1
     - serious
     - A DC-coupled nfet pair at a ``vcm`` near 0.5 V leaves its tail between 0 and -0.08 V, and raising ``vcm`` starves the feedback device of gate drive.
     - The pfet pair is the DC-coupled input pair and the nfet pair is the AC-coupled boost pair. ``vcm`` is made from the bias branch and sat between 0.28 and 0.61 V over the 15 points after extraction, which left the pfet tail at least 0.2 V.
     - Every spec row at the -40 C points in ``signoff run signoff/lna.toml``, and the saturation check of ``crasize model lna`` at all 15 points in CI. That check finds the pfet tail short of saturation at ss and sf, 120 C, where ``vcm`` is highest, and those two points stay pending under ``crasize:equations``.
   * - R2
     - serious
     - A single-ended tap of the first stage sees half the boosted transconductance and passes the tails' noise.
     - The second stage reads X and Y differentially. M5 on X feeds a 1:4 pfet mirror into ``out`` and M6 on Y pulls ``out`` down, so the tails and the common-mode loop cancel at the output.
     - The ``ac`` and ``noise`` benches at 15 points, and ``crasize compare lna`` in CI, whose model reads X and Y differentially and holds gain, band edges and noise to ngspice at tt and 27 C. In its noise breakdown the tails and bias mirrors stay under 1%.
   * - R3
     - serious
     - The input capacitance against the antenna's resistance and inductance sets the phase margin near the crossover, down to 17 degrees in hand models.
     - Cp across Rz, the PTAT reference current, and G near 15.
     - The ``stb`` bench at 15 points and on 30 mismatch samples, reporting the least margin over every unity crossing, and the phase margin of the loop model, which includes the antenna and Cin, held to the ``stb`` bench by ``crasize compare lna``.
   * - R4
     - serious
     - xhigh_po moves Rz Cf/(Ra Ca) from 0.61 to 1.52 over corners and temperature, which breaks the band at ss and -40 C.
     - Rz is high_po.
     - The ``ac`` bench at ss and -40 C and at ff and 120 C. The crossings of passives against transistors are not run by the project (``study:crossings:lna``). The upper band edge fails at fs with low and sf with high resistors and capacitors at 120 C, the lower band edge at sf and ff with high ones at -40 C, and the noise rows fail there as at the locked corners, worst at fs with low ones at 120 C.
   * - R5
     - serious
     - The noise budget does not close at 120 C.
     - None in the first cut. The first-stage tail carries 22.5 times the reference, and both pairs share it.
     - The ``noise`` bench at 15 points, and the noise model held to ``.noise`` by ``crasize compare lna``. The rows that are not met stay pending with their worst figures.
   * - R6
     - serious
     - A pseudo-resistor node charges only a few mV in 1 ms at ss and -40 C.
     - The pseudo-resistors are replaced by bias resistors of a set conductance, and each of their nodes has a power-on bypass switch, closed by a timer that a current mirrored from ``ibias`` charges.
     - The ``startup`` bench at 15 points.
   * - R7
     - serious
     - The first CI time budget was two to four times too low.
     - The first whole ``signoff run`` is timed, and the benches' ``minutes`` come from it.
     - The timing recorded in the LNA design note.
   * - R8
     - moderate
     - Refinement at three points misses the tightest corners.
     - Refinement runs six points.
     - Not built yet (``crasize:refine``).
   * - R9
     - moderate
     - An ac sweep from 10 kHz loses a very low band edge.
     - The ``ac`` bench sweeps from 100 Hz.
     - The ``ac`` bench, and a unit test of the band-edge measure with an edge near the sweep start.
   * - R10
     - moderate
     - The supply ranges summed past 400 uA.
     - The second stage takes 56 uA at fs and 120 C on the schematic, and the bias branches take 2.25 times the reference, the reference included.
     - The ``op`` bench at 15 points and on 30 mismatch samples.
   * - R11
     - minor
     - The lowest resistance of the feedback device is at ff and -40 C, not at ff and 120 C.
     - The design note names the corner that measures highest in f_low.
     - The ``ac`` bench at ff and -40 C.
   * - R12
     - minor
     - The boost-pair fault raises the pair noise by only about 14%.
     - None to the design. The fault has entries on both noise rows.
     - The ``[[fault]]`` entries in ``signoff/lna.toml``.
   * - R13
     - minor
     - The dynamic-range stretch row is out of reach, about 59 dB against 70.
     - None. The row is stretch, measured and printed.
     - The ``dr`` bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 35 30 30

   * - Case
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - S1
     - The power-on bypass opens before the bias current exists, since the bench's ideal reference is present at t = 0 and the chip's is not.
     - The bypass timer is charged by a current mirrored from ``ibias``, so it cannot run out before the reference starts. The reference generator may start up to 100 us after the supply ramp begins.
     - The ``startup`` bench, which holds ``ibias`` at zero for those 100 us.
   * - S2
     - No bench judges the stability of the first stage's common-mode loop, which is closed inside the block.
     - The loop is the split nfet tail whose gates sit on X and Y. MIM capacitors from X and Y to ``vss`` set its crossover below the pole at the tail node.
     - The ``cmloop`` bench, which breaks the loop at the tail gates in the extracted netlist, and its own row ``cm_phase_margin`` at 15 points. The ``cmkick`` bench, a fine-step transient that kicks X and Y together in the closed loop, and its own row ``cm_kick_us`` at 15 points.
   * - S3
     - The startup figure can pass while the boost pair's gates are still far apart, which costs gain-bandwidth for tens of ms.
     - The bypass timer runs longer than the output takes to settle through the feedback device, so ``in`` has settled when the boost gates are released. The settle figure waits for ``vcm`` and the boost-gate difference as well as ``out``.
     - The ``startup`` bench, whose ``settle_us`` is the latest of the three settle times. The same bench prints when ``por`` opens the bypass, and the own row ``release_us`` holds that to the start-up limit at 15 points, so a timer that runs long or never opens fails.
   * - S4
     - The supply row counts only the reference current from an exact ideal source, not the generator's own current or its tolerance.
     - Not fixed. The reference generator is part of the brown-out monitor in the next release, and its tolerance and own current are specified there.
     - Nothing yet. It stays open under ``bom:*``.

Second round of the design review
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 30

   * - Finding
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R14
     - serious
     - Every bench feeds ``ibias`` from an exact PTAT source, and the upper band edge and the supply current hold only for a reference between 0.04% low and 0.8% high.
     - ``ibias`` is specified as 10 uA at 27 C, proportional to absolute temperature, within 3%. Every bench scales its reference by ``iref_scale`` from one shared file, which the rows set to 0.97 and 1.03. With the reference 3% high the supply current of 4ccc46b exceeded its limit at fs and ff, 120 C. The refinement held the rows, and on its sizes the supply current meets its limit with the reference 3% high (``doc/sizing.md``, section Sign-off of the refined sizes). The section Reference tolerance and output wiring of the LNA design note gives the figures.
     - The own rows ``iref_band_high``, ``iref_phase_margin``, ``iref_supply_current``, ``iref_noise_1mhz`` and ``iref_noise_10mhz`` at both ends of the tolerance, each at the corners and temperature where it is tightest, and a test in ``tests/test_reference.py`` that every bench with a reference source takes the scale. Both noise rows fail and are pending under ``lna:spec:iref_*``.
   * - R15
     - serious
     - ``vtune`` can only tune down from the rail, and at 1.15 V the feedback time constant outlasts the power-on timer.
     - Not fixed. Mf's overdrive at the rail was measured at the 15 points (87 mV at ss and 120 C), and a lower ``vcm``, a replica gate drive and a body tied to the source were each tried on the schematic. None gives a real overdrive at 120 C, since ``vcm`` plus Mf's threshold lies within 0.1 V of the rail and ``vcm`` can't fall at fs and 120 C without starving M1. ``doc/lna.md`` gives the figures. ``vtune`` has a stated range of 0.95 to 1.2 V with the nominal at the rail, so it tunes only down.
     - The ``tune`` bench and the own rows ``vtune_down``, ``vtune_up``, ``vtune_gain_mid``, ``vtune_band_low``, ``vtune_band_high``, ``vtune_phase_margin`` and ``vtune_startup`` at every point. ``vtune_up``, ``vtune_band_high`` and ``vtune_startup`` fail and are pending under ``lna:spec:vtune_*``.
   * - R16
     - serious
     - A closed-loop gain 10% higher moves the upper band edge at ss and 120 C below 30 MHz.
     - G is unchanged. Wire resistance is now in every figure, since extraction with resistance is the extraction of record, and the band edge at ss and 120 C is 32.0 MHz after the changes that ``doc/lna.md`` lists.
     - The ``band_high`` row at 15 points on the netlist with wire resistance, and ``iref_band_high`` with the reference 3% low and high. G is held within 14 to 16 by the gain knob of ``crasize refine lna``, whose range is 14 to 16.
   * - R17
     - moderate
     - About 20 fF of wiring on ``out`` takes the whole phase margin at ff and -40 C.
     - Not needed so far. The stb bench adds ``cwire`` on ``out``, and with 50 fF the least margin, at ff and -40 C, rose a little on the netlist with wire resistance, since the crossover fell. The section Reference tolerance and output wiring of the LNA design note gives the figures. The largest load that keeps 55 degrees is not measured yet.
     - The own row ``wiring_phase_margin``, the stb bench with 50 fF added to the load at every point.
   * - R18
     - moderate
     - Nothing resets the power-on timer after a supply dip or a short power cycle.
     - A supply detector inside the block holds the timer node at ``vss`` through the net ``rst`` while ``vdd`` is low but still supplies it, or while ``ibias`` is missing, as the section Supply dip and power cycle of the LNA design note describes. The brown-out monitor will drive ``rst`` later.
     - The ``dip`` and ``cycle`` benches and their own rows ``dip_settle_us``, ``dip_release_us``, ``dip_timer_start``, ``cycle_settle_us``, ``cycle_release_us`` and ``cycle_timer_start`` at every point, and a test in ``tests/test_dip.py`` that runs both decks on the schematic at ss and -40 C.
   * - R19
     - moderate
     - The boost-gate bias resistors rectify an overload and leave the boost currents apart for about 10 ms.
     - Not fixed, since the bench did not call for it. After the specified burst of 100 mV at 3 MHz for 10 us, the gain is back within 0.5 dB and ``gb1 - gb2`` within 5 mV after at most 125 us, at ss and fs, 120 C, so the bias element was kept. The rectification is real for longer bursts: after 1 ms of overload at ss and 120 C on the schematic, ``gb1 - gb2`` is still 6.1 mV off 2 ms later.
     - The ``overload`` bench and its own row ``overload_recovery_us`` at every point. The 1 ms burst is a listed miss in ``tests/test_overload.py``.
