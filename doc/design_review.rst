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
     - The netlists of ``mult_core`` and ``mult_replica``.

2 Review of the first cut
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
     - ``pivtol=1e-20`` removed the cold reorder; see the run-time record.
     - Not covered: the whole run still exceeds 30 minutes on 8 cores, and
       the aim stands in the pending list as ``ci_time_aim``.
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

3 Review of the built specification
===================================

With every binding row met at three corners, the IP was read and run again as
a designer at a tape-out review, as a new integrator and as a fresh sign-off
run would. The findings below are answered, except the stop at a clock edge
(G2), whose cause is narrowed but not mended. Every run named here simulates
the drawn leaves extracted, with the comparator as a schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Finding
     - Change
     - Covered by
   * - G1
     - Start-up at fs MOS, 3.0 V, -40 C read 120.4 us against 100 us. The
       loop ran, but I_DAC follows k to 15.7 uA there, and v1 and v2 passed
       the bench's bounds of 1.2 V and 1.0 V, which came from no
       measurement.
     - The bench ``int_swing`` measures each OTA's linear range at 3.0 V,
       the differential output at which its loaded DC gain falls to half its
       value at zero: at least 2.067 V (int1) and 2.093 V (int2) over tt,
       ss -40 C, ff 125 C and fs -40 C. The start-up bench bounds both
       outputs at 2.05 V, and a record that stops before its power window is
       refused.
     - ``make swing`` on commit a1a0689 (Dapwatt mismatch records, section
       5). ``startup`` at the fs crossing with bcs passives: 47.4 us; at tt,
       slow and fast 50.4, 59.4 and 44.4 us (commit b409d5b). The four cold
       crossings that missed with the old bounds settle in 42.4 to 51.4 us
       (crossing record).
   * - G2
     - ``startup`` at sf MOS, 3.6 V, 125 C stopped at a clock edge.
     - It recurs in ``startup`` and ``idle`` at the three crossings with
       avdd 3.6 V, dvdd 1.32 V and -40 C. A bisection on the cut idle deck
       points at the StrongARM's clock edge of about 0.1 ns. An RC of about
       3 ns on that clock ran five of six cases through and met every row of
       ``modulator`` at tt, slow and fast, but still stopped, once before the
       StrongARM's clock moved, so it was not kept. The cause is not found
       after four recorded attempts.
     - Open: crossing record, section 3, the design-failure note on the
       stop at a clock edge, and the pending row
       ``crossing_clock_edge_stop``.
   * - G3
     - The crossing record left out sf and fs and the opposite supplies, and
       its generator did not carry the keys of the drawn leaves.
     - ``benches/crossings.py`` carries [vars] and every [[cell]], adds sf
       and fs at both ends of supply and temperature with bcs passives and
       avdd and dvdd at opposite ends, runs ``startup``, ``idle`` and
       ``mult_sat`` besides the short benches, and prints the record's table
       from the runs.
     - ``make crossings`` on commits ff380aa and 140ed48 (crossing record,
       fifteen crossings); ``tests/test_crossings.py``.
   * - G4
     - The bandwidth of the power measurement was nowhere stated, and the
       README said ripple power is kept.
     - The bench ``bandwidth`` drives every pin through 10 kOhm into the
       multiplier on the real first integrator, and the own row
       ``product_bandwidth`` holds the loss at 100 kHz to at most 2%. The
       README and datasheet give the measured response.
     - ``bandwidth`` at tt, slow and fast on commit 126f476: 13.8 to 18.6 pF
       a pin, \|Hx*Hy\| 0.988, 0.76 and 0.46 at 100 kHz, 500 kHz and 1 MHz
       at tt, loss at 100 kHz 1.17 to 1.35%.
   * - G5
     - Full scale and overload were never run, and the model had no swing
       limit.
     - ``make full-scale`` runs the modulator at +-FS, 30 clocks at 1.5 FS
       and the return to +0.5 FS at three corners. The model clips each
       integrator at 2.05 V, the OTAs' measured range.
     - ``make full-scale`` on commit e97963c (Dapwatt mismatch records,
       section 6): corrected errors within 0.42% FS at +-FS, recovery in 14
       to 31 clocks. ``tests/test_model.py`` and ``tests/test_overload.py``:
       an overload clips and recovers. ``model`` at tt: 53.69 dB.
   * - G6
     - ``make modulator`` stopped on a fresh clone because no target built
       the layout, ran 25 CPU minutes in silence and left its summary in a
       log.
     - Every target that simulates depends on ``make extracted``, which
       draws every leaf and merges its extraction; ``make gds`` says what to
       set when the kit's Python is missing. ``make modulator`` prints the
       bench's summary at the end. The README gives the CPU time of each main
       target.
     - ``make test`` in ``.ci/run`` on commit 4451b2b, which builds the layouts
       through the same targets; the README's table of target times.
   * - G7
     - Documents stated figures that no longer held: a saturation margin of
       at least 56 mV, a common-mode mapping of 0.677 and 2.4%, a pending row
       that did not exist, review sections with no source, F10 marked
       covered, a run-time table older than the extracted core, and a node
       shunt that the options no longer hold.
     - The margin statement and the review section without a source are
       removed, the pending row of the common-mode mapping and the run-time
       tables are read again from the run below, F10 names its open aim, and
       the records name the options as they stand.
     - ``.ci/run`` on commit 4451b2b: the README and datasheet tables name it.
   * - G8
     - The datasheet lacked the reference sensitivity, the clock-to-bit delay,
       the supply currents and the reset release, the decimator flow assumed
       an input delay of 1.0 ns, and the first word after reset carried the
       input register's reset value.
     - ``make ref-span`` moves the reference span by +-1%; ``comp_delay``
       prints the clock-to-bit delay on the bit's 10 fF; the flow's input
       delays of bit_in come from it; the first sample after reset is zero
       in the RTL; the datasheet gives the figures and the synchroniser on
       rst_n.
     - ``make ref-span`` on commit a567dce: sensitivity -1.745 to -1.773.
       ``comp_delay`` on commit a567dce: 1.98 to 4.62 ns. ``decimator_flow``
       on commit 789f9c5 with input delays of 1.9 and 4.7 ns: setup slack
       798.77 ns, hold 0.117 ns. cocotb ``words_after_reset`` in
       ``decimator_bench``. ``startup`` on commit 86ef18d: dvdd 55 to
       103 nA.
   * - G9
     - The datasheet gave start-up for a prompt clock alone, and a cold
       start-up miss gone with the measured bounds.
     - Sections 3, 4 and 5.2 state the clock's start and crossing
       figures.
     - No run; the held clock has no figure.

4 Review of the plan for the drawn blocks
========================================

The plan for the drawn blocks and the two modes was read against the
specification, the circuits and the sign-off rules. The findings below concern
the drawn blocks and the chopped mode; P3, on power-down, belongs to that
mode, which is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Finding
     - Change
     - Covered by
   * - P1
     - A lean offset bench with ideal virtual grounds and a servo would bring
       back the stand-ins that F1 removed.
     - ``mult_dc`` and its lean deck ``mult_offset.sp`` keep the real first
       integrator, DAC and bias, and the offset is judged extracted once all
       of them are drawn.
     - ``signoff run signoff/mult_core.toml`` in ``.ci/run`` on commit
       4451b2b: every cell of the bench drawn and extracted, |mean| + 3 sigma 0.44, 0.41
       and 0.50% FS at tt, slow and fast over 30 samples.
   * - P2
     - Every chopped check of the plan ran at zero inputs, where a chopper
       that swaps the wrong way or not at all changes nothing, since
       swapping y = 0 does nothing.
     - ``mult_chop``, the nominal bench on the circuit of ``mult_dc`` with
       the real chopper drive, takes the zero point and the +0.5 FS test point (x = 0.5 V, y = 0.25 V) in
       both chopper states, and the own row
       ``chopped_gain`` holds the chopped step to within 0.5% of the plain
       one. The chopped transient of the whole modulator (bench
       ``chopped``, row ``chopped_loop``) runs at the +0.5 FS test point.
       The planted fault ``chop_out_straight`` wires the output chopper's
       crossed pair straight in its layout and schematic alike.
     - ``.ci/run`` on commit c7cd277: ``chopped_gain`` met at the three
       corners in ``mult_chop`` with the real drive (at most 0.0000004%), ``chopped_loop`` -0.084% FS at tt, and the
       fault ``chop_out_straight`` caught, its chopped gain reading -100% at the
       three corners (run of eb06341, where ``mult_sat`` took the states with
       the gates held by ideal sources, and a copy at tt on ``mult_chop``). The
       residual at zero inputs runs outside CI (``make chop-residual``,
       Dapwatt mismatch records, section 7).
   * - P4
     - The run time of the drawn neighbourhood was not measured, and CI on 2
       cores had about 35 CPU minutes left.
     - The drawn leaves are simulated from their extractions with parallel
       fingers merged, the mult_core configuration runs the lean offset deck,
       the device margins of ``mult_dc`` run in the nominal bench
       ``mult_sat``, series resistor segments are joined in the netlists,
       and the loop offset at zero inputs, the DAC current scatter and the
       common-mode tolerance rows run outside CI (``make outside-ci``). Each
       step is measured in the run-time record.
     - Run-time record, sections 2 and 4: 191.4 CPU minutes for the whole
       ``.ci/run`` on commit b07c698, within the budget of 200.
   * - P5
     - The drawing order left vccs under mult_replica and the comparator's
       children as undrawn cells under drawn parents.
     - mult_replica is drawn flat, so vccs leaves the cell list. The
       choppers chop_in and chop_out are drawn as leaves of their own and
       keyed in every configuration whose benches hold them, with
       signoff/chop.toml for their own row. Their drive chop_drive, the
       comparator and their children are not drawn yet and stay listed.
     - The cell lists of every configuration; pending rows
       ``comparator_leaves``, ``chop_drive_leaf`` and
       ``int1:spec:int1_pm_drawn``.

