Design review
=============

The plan was reviewed before any design work, by reading and hand calculation.
Findings T1 to T10 come from a later review of the first design and of the
revised noise and layout plan, U1 to U6 from a review of the plan beyond the
specification, and V1 to V6 from a review of the ratio modes and the clock
guard's window. Each finding below is a failing case, with its
fix and the run that covers it. A run marked *not yet run* does not exist in the project yet
and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, -40 C and 1.62 V, standard 1.8 V switches passing 0.9 V sit below
       threshold, so the reset, steering and excitation switches would need
       hundreds of microns.
     - serious
     - vcm is 0.6 V. Switches near vcm are lvt transmission gates, and the
       switch to vexc is an lvt PMOS in its own n-well at vexc.
     - ``switches`` bench at ss_cold and ff_hot with the real drivers (rows
       ``ron_steer`` and ``ron_exc``)
   * - R2
     - A 4 pF sensor overranges at ss_hot, where Rc rises 17% and a coarse
       cycle moves 21.4 fC at Vtap = 0.4 V.
     - serious
     - Vtap is 0.45 V, giving 24.1 fC a cycle at ss_hot.
     - ``model`` bench at every corner, overrange flag and last coarse cycle
       at 4 pF (``ovr_4pf``, ``last_coarse_4pf``), and the ``mismatch`` bench
       with each sample's offsets at tt; ``make overrange``, 4 pF at ss_hot on
       the extracted core, 0.089% FS with ovr low
   * - R3
     - Coarse stopping two edges after the registered flip leaves 48 to 64
       fine units, which fills the dwell.
     - serious
     - Coarse stops one edge after the edge that registers the flip.
     - logic testbench, Cx swept across one coarse unit at 0.5, 2, 3.5 and
       4 pF with the integrator's lag
   * - R4
     - The noise budget left out the sampling bandwidths. A follower in reset
       freezes 65 uV on the summing node.
     - serious
     - 8 kohm in the reset path, 10 nV/rtHz input noise, bandwidth held to 12
       to 16 MHz.
     - ``.noise`` of the integrator in reset and integrating, printed by the
       ``stability`` bench at every corner, and the ``model`` bench's noise
       row with each sampled term at every corner
   * - R5
     - A reset switch of a few hundred ohms to 2 kohm puts the cable behind a
       lag network in the loop and leaves 40 to 42 degrees of margin.
     - serious
     - The reset path is 8 kohm or more at its lowest corner.
     - ``stability`` bench, both configurations, Cx 0.5 and 4.4 pF, every
       corner
   * - R6
     - The amplifier offset does not cancel through the taps and the fine
       paths' capacitance (1.7 to 3.1 fF with 3 mV).
     - moderate
     - Amplifier offset budgeted at 1.5 mV, comparator at 3 mV, both carried
       in the model.
     - ``mismatch`` bench, 12 samples at tt, with the tap, comparator and
       fine-path terms (row ``error_mismatch``); ``make vdump-offset``, 2 pF
       at tt with vdump moved 3 mV both ways, against the model's exchange
       term
   * - R7
     - At the low capacitor corner 8.8 pF drawn is 7.8 pF, so 4.4 pF swings
       the output 0.51 V.
     - moderate
     - The feedback capacitor is drawn as 9.9 pF.
     - ``swing`` bench in ``make crossings``, 4.4 pF at 1.62 V with cap low,
       -40 and 125 C, 0.452 V of swing (doc/crossings.md)
   * - R8
     - A clocked latch draws about 1 uA in power-down, the comparator's whole
       share of a budget summing to exactly 5 uA.
     - moderate
     - The comparator gates its clock with en. The budget is 3.5 uA.
     - ``powerdown`` bench at ff_hot with the clock running, reference current
       printed beside it
   * - R9
     - A 40-cycle wait lets the first conversion start before the bias
       settles, and a miss pushes the wake-up to 54 us.
     - moderate
     - The sequencer waits 70 cycles. The start-up bench prints the time to
       99.9%.
     - ``convert`` bench from power-down at every corner, ``startup`` bench;
       ``make second-conversion`` at ss_cold, both codes 1099.5
   * - R10
     - The counter total is twice the ideal code, so a measurement written to
       the formula reads 100% error.
     - minor
     - The output code is half the total, with one fractional bit.
     - known-answer tests of the error measurement, in which the doubled code
       fails
   * - R11
     - A plain reset switch leaks at 125 C into the summing node with the sign
       of the signal.
     - moderate
     - The reset switch is a T switch whose middle node is held at vcm when
       open.
     - ``convert`` bench at ff_hot, and the model's leakage term
       (``error_leakage_codes`` of the ``model`` bench) from the current into
       the summing node against the output, at every corner
   * - R12
     - A fault on the model would rerun a whole conversion at every corner.
     - minor
     - Agreement is its own bench, so model faults stay short.
     - CI time printed by ``.ci/run``. The ``agreement`` bench holds the
       transistor conversion, and the planted fault ``amp_bias_one_unit``
       reruns only the ``model`` bench
   * - S1
     - A decision acts half a cycle after it is taken and the integrator lags
       about another half, so the fine loop reacts one cycle late and can end
       the dwell 1.8 units from balance in each half.
     - serious
     - Each half's result is the mean of the running count over the last 12
       dwell cycles. The sweep leaves 0.427 code at worst, against 1.902
       codes with the count at the end of the dwell.
     - logic testbench sweep (row ``dwell_error``, at most 0.5 code), and
       ``make logic-plain`` for the record with the count at the end
   * - S2
     - Near 0 pF both halves measure only the offsets, so the total can be
       negative, and an unsigned reading of code turns -1 into 32767.
     - moderate
     - code is two's complement with one fractional bit, as stated in the
       ports table.
     - logic testbench, 0 pF case with feedthrough that makes the total
       negative (row ``logic_bench``)
   * - T1
     - The stability bench's noise, integrated from 1 kHz to 1 GHz, counts
       bandwidth that no sample sees and cannot judge the noise row.
     - serious
     - The ``model`` bench builds the estimate from the spectra with the
       conversion's own sampling, term by term.
     - ``model`` bench, ``noise_ff`` and each term at every corner (row
       ``noise``)
   * - T2
     - The amplifier's input-referred white noise is about 35 nV/rtHz, with
       81% of the noise power in the folding sinks.
     - serious
     - The sinks carry 1.87 kohm source resistors, the input pair runs at
       gm/ID 14 with 120 uA, and the pair's transconductance sets the noise
       (10.1 nV/rtHz at tt).
     - ``stability`` bench, ``noise_in_nv`` at every corner (row
       ``input_noise``, at most 15 nV/rtHz), and the ``model`` bench's noise
       row
   * - T3
     - The midpoint of the last six counts moves with the last decision or
       two, so decision noise enters each half nearly whole.
     - serious
     - Each half's result becomes the mean of the running count over the last
       12 dwell cycles.
     - logic testbench sweep (row ``dwell_error``), and the ``model`` bench's
       decision term with the averaging gain of the behavioural dwell
   * - T4
     - The reset loop has 50.0 degrees at ff_hot on the schematic, and the
       drawn core adds capacitance inside that loop.
     - moderate
     - The resized amplifier gives at least 66 degrees in reset on the
       schematic, and the loop is shown on the extracted core.
     - signoff/core.toml, row ``core_phase_margin`` (``core_loop`` bench) on
       the extracted core at every corner
   * - T5
     - The gain and stability benches instantiate blocks inside the drawn
       cell, so they stay schematic figures, and lose their wire loads.
     - moderate
     - The README tags them as schematic figures. The extracted core's loop
       is solved from its closed-loop responses at sum and out.
     - ``core_loop`` bench in signoff/core.toml, every corner
   * - T6
     - Magic's netlist has one transistor a gate stripe, and the extracted
       linearity run outgrows its budget.
     - moderate
     - One extracted conversion was timed first (7 min 51 s), and the
       extracted netlist is simulated with its fingers merged
       (layout/merge_fingers.py).
     - linearity on the extracted core, 13 min 56 s on one thread; CI time
       printed by ``.ci/run``
   * - T7
     - The ideal code's Rc was measured on a schematic replica of the coarse
       path, while the code comes from the drawn resistors.
     - serious
     - Rc is taken from the mean tap currents of the drawn core during the
       conversion, times 17/16 for the fine path's share.
     - ``convert`` and ``linearity`` benches on the extracted core; the
       known-answer tests of the tap-current measurement
   * - T8
     - Reset release freezes the island's charge Csum v_sum + Cf (v_sum -
       v_out), not the summing node's voltage on 22 pF.
     - moderate
     - The reset term is ``.noise`` of (1 + Csum/Cf) v_sum - v_out in reset,
       which carries the reset resistor's kT Cf.
     - ``model`` bench, ``noise_reset_ff`` at every corner
   * - T9
     - Flicker between about 6 and 400 kHz neither cancels between the halves
       nor averages in the window.
     - moderate
     - The flicker excess is weighted with the real sample times of both
       halves.
     - ``model`` bench, ``noise_flicker_ff`` at every corner
   * - T10
     - A transient holds only the injected noise, and a right estimate then
       predicts a spread below the code's step, so the seeded cross-check
       cannot agree as first stated.
     - moderate
     - A scaled, shaped source in series with the amplifier's vcm input on a
       schematic copy, half results at full width, compared with the model's
       terms for that source alone.
     - ``make noise-check``, 24 conversions at tt, recorded in
       doc/noise_check.md (spread 1.12 times the model's, within 30%)
   * - U1
     - Both circuit faults patch the bias netlist, which no bench reaches once
       the bias is simulated from its extraction.
     - serious
     - A fault in a drawn block patches its drawing script, and its netlist
       where LVS must still match, and is built with ``make layout extracted``.
     - The faults check of signoff/tutis.toml with the bias drawn:
       ``startup_device_open`` moves xmst's drain to an unused net in
       layout/tutis_bias.py and in the netlist, and ``amp_bias_one_unit``
       opens the drains of three of the four amplifier units there, and
       both are caught (the ``.ci/run`` of b6193fa, faults 5 of 5)
   * - U2
     - Run one after another, the macro's conversions and the leaves' checks
       push CI past 30 minutes.
     - serious
     - The macro is judged by one conversion at tt, and the configurations run
       side by side.
     - ``.ci/run`` builds every layout and extraction once, runs the seven
       configurations side by side with all but signoff/tutis.toml at a lower
       priority, and prints its time and processor time: 3837 s and 394
       minutes in the run of d7164a7, more than eight cores can do in 30
       minutes, so the aim is missed and stands in ``signoff/pending``
   * - U3
     - A change of diff inside a conversion mixes the modes and gives a wrong
       code flagged valid.
     - serious
     - diff is registered only in the first cycle of a conversion, while reset
       is closed.
     - ``logic`` bench, diff changed at every cycle of eight conversions; the
       planted fault ``logic_diff_immediate``
   * - U4
     - The steering PMOS is off at vcm, so sizing it cannot balance the
       NMOS's charge, and the drive breaks before it makes at connect but
       makes before it breaks at release.
     - serious
     - Both edges of a steering pair make before they break, so every gate
       moves while the same switch holds the path end. The path ends' trunks
       sit between static nets, and each path's dump transistors come first in
       their rows, so the complementary lines couple equally to the path end.
       The switch rows' tracks are sorted by phase behind the body's track, so
       that no phase line runs beside another of its own pair.
     - ``model`` bench, ``injection_fine`` and ``injection_coarse`` at every
       corner; ``mismatch`` bench, ``error_mismatch_margin``; ``convert``,
       ``error_margin``
   * - U5
     - The comparator's row decides about vcm, so a harmless systematic offset
       of the drawn latch would fail a good comparator.
     - moderate
     - Find the threshold by bisection and decide at +-50 uV about it, and
       print the systematic offset.
     - ``comparator`` bench in signoff/comparator.toml and signoff/tutis.toml,
       on the extracted comparator at every corner (12 of 12 decisions at every corner in that run; the offset is 0.33 to 0.75 mV, and its 0.5 mV budget stands in ``signoff/pending``)
   * - U6
     - A clock that stops inside a conversion leaves the steered path
       integrating, and the code is wrong but flagged valid.
     - serious
     - A clock guard (tutis_clockguard) steers every path to the dump node
       while no edge has come for about 300 ns, and holds clk_lost until the
       next reset, and the logic ends that conversion with err high.
     - ``clockguard`` bench at every corner; ``convert_stop`` at tt; the
       clock-stop cases of the ``logic`` bench
   * - V1
     - A high phase stretched from 50 to about 170 ns in the coarse phase ends
       the conversion 0.35% FS off at tt and 0.37% at ff_hot, with err low,
       because the guard tripped only after 230 to 431 ns.
     - serious
     - The guard has one timer for each clock level, charged from poly while
       the clock holds that level, so it trips once a phase lasts 93 to
       171 ns over the corners and the fastest crossing. The clock's phases
       are specified at 40 to 60 ns with no missing edge, with the error per
       nanosecond of a shorter stretch.
     - ``clockguard`` bench at every corner (``guard_trip``,
       ``guard_trip_min``, ``guard_false_trips``); ``make guard-fastest`` at
       ff, -40 C, 1.98 V with low passives; ``make stretch`` at tt, a phase
       stretched to 300 ns (err high, the next clean) and one by 20 ns
   * - V2
     - A differential gap sensor's sum a + b moves with the position, so a sum
       converted one time in 16 and averaged over four reads 0.267 against 0.25
       after a move from centre to (2.5, 1.5) pF.
     - serious
     - In the (a - b) / (a + b) mode the logic converts a alone and b alone in
       turn, and each ratio comes from a conversion and the one before it.
     - ``logic`` bench, the moving gap sensor, each ratio checked against its
       two conversions; ``model`` bench, ``ratio_error_model`` and
       ``ratio_drift`` for (2.5, 1.5) pF
   * - V3
     - An opened reference or a denominator that ended with err stays in the
       mean of four, so numerators read up to four times high, unflagged.
     - serious
     - Each denominator is judged alone (below 256 codes, ovr, err, or more
       than 4 codes from the mean) and kept out of the mean, the next
       conversion is a denominator again, two rejected ones that agree restart
       the mean, and a numerator without a mean saturates with ovr.
     - ``logic`` bench, the opened, small, overranged, clock-stopped and
       stepped references; the planted fault ``ratio_flagged_denominator``
   * - V4
     - With LSB 2^-14 a quotient of 2 or more wraps, so 3.5 pF over 1.5 pF
       reads -1.67 with ovr low.
     - serious
     - ratio[15:0] has LSB 2^-13 (-4 to +4), and a quotient of 4 or more in
       size saturates with ovr, decided before the divide.
     - ``logic`` bench, quotients of 2, 3.99, 4.5 and 5
   * - V5
     - A conversion of a + b could step up to 8 pF, past the integrator's
       rated swing, with ovr set only at the coarse cut.
     - checked, not a fault for one electrode
     - No conversion steps both electrodes together, so each half carries one
       electrode of at most 4 pF.
     - Conversions of the extracted core at that review, outside the project's
       make targets: 4.5 and 5 pF at tt gave 0.090 and 0.065% FS, 5 pF at
       ff_hot 0.075% FS, 4.7 and 5.2 pF at ff, 1.62 V, 125 C with resistors
       and capacitors low 0.092 and 0.076% FS, each with ovr low. The
       ``logic`` bench checks the electrode that every ratio conversion steps.
   * - V6
     - A transistor ratio at every corner adds about 70 minutes of conversions
       to CI.
     - serious
     - The transistor ratio runs at tt only and the model judges the other
       corners. The linearity bench runs its three conversions side by side.
     - ``convert_ratio`` at tt (``ratio_transistors``); ``ci elapsed``
       printed by .ci/run
