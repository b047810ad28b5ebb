=============================
Dapwatt design review record
=============================

1 Review of the plan
====================

The plan was reviewed before design work by reviewers who had the requirements
and the plan alone. They worked concrete cases by hand through headroom, range,
stability, start-up and run time, and reported only faults they could show.
Every fix below is in the plan, and no limit was eased. The table gives each
failing case, its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The complementary DAC sources I from one side and sinks I from the
       other, so its differential current is twice the half current, and the
       +0.5 FS mean would read 0.175 instead of 0.35.
     - blocks bitstream
     - I_DAC is the differential current and each half carries I_DAC/2. C1 is
       sized for the full differential step.
     - ``dac_op`` and the DAC operating point inside ``modulator`` print both
       halves; ``modulator`` at tt.
   * - R2
     - A resistor tail lets the core overdrive a0 collapse to 0.29 V at the
       slow corner, and the grid deviation reaches 1.1 to 1.6% FS.
     - blocks linearity at slow
     - The main tail mirrors the master current, so a0*c0 is fixed and vs
       absorbs VT. The tail holds down to vs = 0.20 V.
     - ``mult_dc`` prints ``vs_v`` and ``ma_overdrive_v`` beside
       ``deviation_pct``.
   * - R3
     - With a resistor tail at the fast corner, the compensator current grows
       to six times FS and the offset to about 1.1% FS.
     - blocks offset at fast
     - The master-current tail keeps the ratio of compensator current to FS.
     - The offset row, 30 samples at each corner.
   * - R4
     - The follower body effect makes k 0.6 to 0.75 of K, so FS is 5 to 7 uA
       and the offset terms sum past 1% FS.
     - blocks offset
     - Every % FS figure uses the measured k. Larger core, follower and
       compensator devices; compensator swapping is the fallback.
     - ``mult_dc`` prints ``k_ua_per_v2``; the offset row.
   * - R5
     - M_A of the worst cell enters triode at the fast corner.
     - risks linearity
     - M_AS K_S at least 40 K and the y common mode 0.75 V above x.
     - ``mult_dc`` prints ``ma_sat_margin_v`` at x = y = +-0.55 V.
   * - R6
     - A 200-clock window mean carries up to 2.2% FS of integrator residue, so
       two independent window means can differ by more than 2% FS.
     - risks bitstream and agreement
     - The bitstream budget reserves the residue, the test point is the
       0.5 FS grid product of least deviation, and the agreement compares
       means corrected by the first-integrator charge.
     - ``modulator`` prints counts, v1 at window ends and corrected means;
       ``tests/test_loop_windows.py`` runs an ideal loop with a known answer.
   * - R7
     - A 50 us start-up record cannot show settling against a 100 us limit,
       and power was read while the loops settled.
     - risks startup and power
     - 150 us record, clock 20 us after the supplies, a strict definition of
       settled, power from the last 20 whole clocks.
     - ``startup`` at every corner.
   * - R8
     - Fault reruns were left out of the run-time budget.
     - costs CI time
     - SNDR moved to the short ``model`` bench, faults aim at short benches,
       ``modulator`` gets a 45 minute allowance and a maximum time step.
     - CPU time of ``modulator`` in the run-time record. The model fault
       ``int2_zero_resistor`` reruns the short bench ``model``; a single run
       of the faulted copy at tt gave an SNDR of -3.27 dB.
   * - R9
     - The specification asks for an own script of LU.b and the wide-metal
       rules.
     - none for the design
     - The kit's DRC deck in sign-off holds these rules, so no second checker
       is written. The layout script places ties and spaces wide metal by
       construction.
     - DRC of the drawn multiplier core in ``signoff run
       signoff/mult_core.toml`` (zero violations, ``.ci/run`` on commit
       40f11d2), whose layout fault ``core_ptap_rows`` the deck's LU.b
       catches. The own script is not written and stands in the pending
       list.
   * - R10
     - Core devices of about 50 um exceed the characterised length.
     - risks model accuracy
     - Devices longer than 10 um are series stacks of L at most 10 um.
     - The netlists of ``vccs`` and ``mult_core``.

2 Second review
===============

A second reading of the plan and the specification raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A bias loop resting at zero current leaves every common-mode node
       still, so a loose settling test and an upper power limit both pass on a
       dead circuit.
     - blocks startup
     - ``startup`` counts the loops settled only with the common modes at
       their targets, the unit bias current within 5% of its operating-point
       value and the bitstream mean at its design value, after a 10 us supply
       ramp. Own rows bound the unit current and the mean.
     - ``startup`` rows ``startup_unit_current`` and ``startup_bit_mean``;
       ``tests/test_startup.py`` judges a dead record, which must not settle.
   * - S2
     - Offset and feedthrough are asked on the extracted core, but one models
       configuration would judge them on the schematic.
     - blocks offset and feedthrough
     - The drawn core gets an analog configuration of its own with DRC, LVS
       and the extracted offset and feedthrough rows; linearity stays on the
       schematic. Until then both rows are judged on the schematic, and the
       drawn core with its configuration stands in the pending list.
     - Pending list, ``mult_core_layout``.
   * - S3
     - Input and reference levels were given at the typical corner only, so a
       bench could retune them per corner, and no tolerance was stated.
     - risks linearity and saturation margin
     - The levels are fixed at every corner and supply, with a tolerance of
       +-50 mV on each input common mode. ``mult_dc`` runs at the tolerance
       limits, including the smallest gap between y and x. There M_A sat
       22 mV in triode at tt, so M_AS was widened to W/L 72, which leaves at
       least 56 mV at every corner.
     - Own rows ``linearity_cm_tolerance`` and ``margin_cm_tolerance``.

3 Review of the first cut
=========================

The first cut, every block on transistors as a schematic at three corners,
was reviewed after it landed by reading its cells, benches, measurement code,
tests and pending list and by running it as a new user would. The table gives
each finding, the change that answers it and the run that covers it. The
figures named here come from the schematic, in single-bench runs at tt
(``signoff sim signoff/dapwatt.toml BENCH --corner tt``) on the circuits of
commit 396832e, with the window read of the C1 voltage for ``idle`` and
``modulator``; the other corners are judged by the whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Finding
     - Change
     - Covered by
   * - F1
     - The multiplier rows were measured with an ideal buffer and a
       behavioural common-mode servo, and the loop's own offset was never run.
     - ``mult_dc`` loads the multiplier with the real int1 (OTA, icmfb, C1),
       closed at DC by an rppd pair across C1. A bench ``idle`` runs the whole
       modulator at zero inputs and prints the charge-corrected mean.
     - ``mult_dc``: offset 0.57% FS at tt over 30 samples. ``idle``:
       +0.017% FS at tt (row ``idle_offset``, +-0.1%), read from the voltage
       across C1 at the DAC's switching (see the design-failure note on the
       idle offset read). Own row ``modulator_corrected_error``: +0.24% FS at
       tt.
   * - F2
     - Resistance in the shared source net is invisible to the extracted
       offset.
     - The drawn block joins the eight bottom sources through a symmetric
       tree, and its script prints the resistance of every branch.
     - ``$PYTHON_EXE layout/mult_core.py`` (``make gds`` in ``.ci/run`` on
       commit 40f11d2): 20.813 Ohm in each branch, a difference of 0 Ohm and
       0% FS, in the mismatch record. The extracted block carries the offset
       rows of both configurations in the same run.
   * - F3
     - The offset margin was thin.
     - Core devices from 764 to 1560 um2 each, compensator rppd from 14080 to
       28090 um2 a side.
     - ``mult_dc`` 30 samples at each corner in the sign-off run, and 300
       samples at fast (``make offset-300``): 0.603% FS, in the mismatch
       record. The compensators are drawn in the common-centroid block with
       the core; with the block extracted, ``signoff run
       signoff/mult_core.toml`` and in ``signoff run signoff/dapwatt.toml``
       reads 0.54, 0.50 and 0.60% FS at tt, slow and fast over 30 samples
       (other cells on the schematic), in ``.ci/run`` on commit 40f11d2.
   * - F4
     - Offset, feedthrough, deviation and the phase margins came from
       untested ``.control`` code.
     - The decks write their sweeps; ``dapwatt/grid.py``,
       ``dapwatt/loop.py``, ``dapwatt/comparator.py`` and ``dapwatt/dac.py``
       compute the figures as the benches' ``post``.
     - ``tests/test_grid.py`` and ``tests/test_loop.py``: known offset,
       square term and feedthrough; analytic loops with known margins and two
       crossings in both orders; garbled and short sweeps fail.
       ``tests/test_comparator.py`` and ``tests/test_dac.py``: known delays
       and currents; a missing edge, a flipped decision, swapped outputs and
       short records fail.
   * - F5
     - Start-up and the small benches printed figures that nothing judged.
     - Rows ``startup_settled``, ``comp_decisions``, ``comp_clock_to_q`` and
       ``dac_mapping_corner``; settle_us times the bitstream too.
     - ``startup`` at tt: settled, 49.4 us. ``comp_delay`` at tt: decisions
       right, 2.89 ns. ``tests/test_startup.py`` fails each condition alone.
   * - F6
     - An aborted or short transient could pass the modulator bench.
     - ``spice.run`` raises on abort lines; records are read by column name
       and must reach their last read point; the transients run past it.
     - ``tests/test_spice.py`` and ``tests/test_bitstream.py``, also for a
       reversed supply and swapped phases.
   * - F7
     - The loop benches did not load each block with its next stage.
     - int1 loaded by the real int2, inputs through 10 kOhm; int2 loaded by
       the real comparator with its clock low and high, the worse kept. The
       stand-ins that stay are stated in the decks.
     - ``int1_loop`` at tt: 77.6 and 72.0 deg; ``int2_loop`` at tt: 75.0 and
       82.8 deg.
   * - F8
     - The main command ended in an error with no summary, and the README
       lacked what an integrator needs.
     - The modulator bench ends with a summary, now with the model means and
       ``agreement_pct``; the README gives the transfer function, sign, bench
       conditions and an instantiation example.
     - ``make modulator``, which ends without an error (single run at tt,
       agreement 0.24% FS).
   * - F9
     - The pending list missed items; the DAC was not on rppd.
     - DAC sources and their bias diodes degenerated with rppd; pending rows
       for the rule script and the crossings.
     - ``dac_op`` at tt: sigma/mean 0.45% over 30 samples (row
       ``dac_current_scatter``); ``mult_dc``: mapping 0.694 to 0.711 over
       30 samples (row ``dac_mapping``).
   * - F10
     - CI missed its 30-minute aim through the cold modulator transient.
     - ``pivtol=1e-20``; see the run-time record.
     - Run-time record.
   * - F11
     - The bias master loop was a feedback loop that no bench showed.
     - ``bias_loop`` breaks it at rvs with double injection.
     - ``bias_loop`` at tt: largest |T| 0.316, row ``bias_master_gain``.
   * - F12
     - The window read of the loop benches took v1, the OTA output, at the
       clock edge. v1 steps with the virtual ground at every DAC reversal,
       and the DAC switches about 10 ns after the edge, so ``idle`` read
       -0.208% FS at tt.
     - The benches read the voltage across C1 where the ramps of the old
       and the new bit meet.
     - ``idle`` at tt, slow and fast: +0.017, +0.002 and -0.001% FS.
       ``tests/test_bitstream.py``: a DAC 10 ns late, and a read at the edge
       that misses it.
   * - F13
     - With the real int1 in ``mult_dc``, the planted sum-of-squares fault
       stopped the grid's operating point at tt and slow, so the fault gave
       no figure and was not caught.
     - ``mult_dc`` allows a transient operating point of 500 us.
     - The fault check of the sign-off run. Single runs of the faulted copy:
       linearity 7.43, 12.49 and 13.27% FS at tt, slow and fast.
