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
     - CPU time of ``modulator`` in the run-time record.
   * - R9
     - The specification asks for an own script of LU.b and the wide-metal
       rules.
     - none for the design
     - The kit's DRC deck in sign-off holds these rules, so no second checker
       is written. The layout script places ties and spaces wide metal by
       construction.
     - DRC of the drawn multiplier core (not drawn yet).
   * - R10
     - Core devices of about 50 um exceed the characterised length.
     - risks model accuracy
     - Devices longer than 10 um are series stacks of L at most 10 um.
     - The netlists of ``vccs``.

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
