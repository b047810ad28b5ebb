=========================
Dapwatt run-time record
=========================

1 Modulator bench
=================

The modulator bench runs the multiplier grid, the DAC operating point, the
model's block simulations and one 440 us transient of the whole modulator,
each on one ngspice thread. The table gives its time at each corner in the
``.ci/run`` of commit 4451b2b, read as the span of its bench folder's files,
with every drawn leaf extracted and eight simulations sharing the 8 cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Time
     - Run
   * - tt
     - 36.0 min
     - ``.ci/run`` of commit 4451b2b, leaves extracted, comparator schematic
   * - slow
     - 36.0 min
     - same run
   * - fast
     - 34.7 min
     - same run

The paragraphs below record the first runs on the schematic, where the slow
corner took 36 min 22 s against 11 min 24 s at tt and 11 min 28 s at fast
(``signoff sim signoff/dapwatt.toml modulator --corner C``, schematic, before
the pivot tolerance below).

That slow corner exceeded the 15 minute budget of the plan. It was slower
because of its temperature, not its process. A
20 us excerpt of the same transient took 35 s at tt and 27 C, 31 s at ss and
27 C, and 94 to 96 s at -40 C with either process, with about the same number
of time points (7,300 to 8,400) in each. The cost of each time point is what
grows in the cold.

Looser tolerances were tried on the same excerpt. ``reltol=1e-3`` cut the time
by a factor of five but stopped with "timestep too small" at tt and at slow, so
the configuration keeps ``reltol=1e-4``.

What makes a cold time point expensive was read with ngspice's ``rusage all``
on the same 20 us excerpt: the same number of time points and iterations at
both temperatures, but 58 s of matrix factorisation at -40 C against 3.2 s at
tt, with 14,998 fill-ins against 1,996. In the cold one pivot falls below the
default absolute pivot tolerance of 1e-13, and Sparse reorders the matrix once
into an order with seven times the fill-in, which it keeps for the rest of the
run. Device count and the device models are the same at both temperatures.
Each attempt below ran alone on one ngspice thread on the 8-core development
machine; CPU time is ngspice's own.

.. list-table::
   :header-rows: 1

   * - Attempt on the 20 us excerpt
     - Corner
     - CPU time
     - Result
   * - default options (``method=gear reltol=1e-4``)
     - slow, -40 C
     - 101.6 s
     - reference, 14,998 fill-ins
   * - default options
     - tt, -40 C
     - 130 s
     - the cold alone causes it
   * - ``reltol=1e-3``
     - slow and tt
     - (stopped)
     - "timestep too small"; rejected
   * - ``pivrel=1e-5``
     - slow
     - 114.7 s
     - fill-in unchanged; rejected
   * - ``gmin=1e-11``
     - slow
     - 119.6 s
     - fill-in unchanged; rejected
   * - KLU solver
     - slow
     - 43 s
     - rejected: a global option, and it breaks the ``.noise`` analysis that
       the model bench needs
   * - ``pivtol=1e-20``
     - slow
     - 33.0 s
     - 1,988 fill-ins, same bits, v1 within 13 uV; kept
   * - ``pivtol=1e-20``
     - tt
     - 33.7 s (34.7 s before)
     - same bits, v1 within 1.5 uV

The configuration's spice options carry ``pivtol=1e-20`` from the commit that
adds this record.

2 Whole sign-off
================

The latest ``.ci/run``, on a fresh clone of commit ba51e1e with HOME empty,
ended with exit code 0 in 31.1 min of wall time and 142.5 min of CPU time
(user 140.7 min, system 1.8 min, read with ``/usr/bin/time`` around
``.ci/run``), on the 8 cores of the development machine with nothing else
running. Its circuits, benches and configurations are those of c7cd277,
which it changes in documents alone, and every verdict is as in the run
below. It took 54.7 CPU minutes less than that run; the cause was not
examined, so the budget is still judged on the larger figure of c7cd277.

The ``.ci/run`` before it, on a fresh clone of commit c7cd277 with HOME empty,
ended with exit code 0 in 41.4 min of wall time and 197.2 min of CPU time
(user 195.6 min, system 1.6 min, read with ``/usr/bin/time`` around
``bash .ci/run``), on the 8 cores of the development machine with nothing
else running. Against the run of eb06341 below it takes the chopper states
in ``mult_chop`` with the real drive, and computes the figures of
``chop_switch``, ``chop_edge`` and the chopped windows in tested Python.
Every verdict is as in that run. The figures of ``chop_edge`` and
``chopped_gain`` come from the new code; the plain rows read the same to
the digits printed, apart from the model's SNDR, which moves by up to
0.007 dB with the grid's last digits now that the DC decks tie the chopper
gates instead of driving them from ideal sources. The 9 CPU minutes above
the run of eb06341 are more than the single runs below account for (well
under one minute); the cause was not examined, and the budget is judged on
this larger figure, 2.8 minutes under 200.

The ``.ci/run`` before that, on a fresh clone of commit eb06341 with HOME empty,
ended with exit code 0 in 39.6 min of wall time and 188.1 min of CPU time
(user 186.7 min, system 1.5 min, read with ``/usr/bin/time`` around
``bash .ci/run``), on the 8 cores of the development machine with nothing
else running. It adds chopped mode: the choppers chop_in and chop_out in
every bench that holds the multiplier, their own configuration chop.toml
(DRC, LVS, extraction, one row and one layout fault), the chopper states in
``mult_sat``, the benches ``chop_edge`` and ``chopped``, the model's chopped
SNDR, the decimator's chop tests and output, and the planted fault
``chop_out_straight``. The bench ``chopped``, one transient of 298.5 us at
tt, took 19.5 min beside the three ``modulator`` transients of 29 to 30 min
each (span of its bench folder's files in the run of 524b0dc). The
modulator configuration's spec check took 1965 s and its fault check, now
with four faults, 136 s. Every row reads as in the run of 524b0dc.

After that run the chopper states moved from ``mult_sat``, where ideal
sources held the gates, to a nominal bench of their own, ``mult_chop``,
with the real chopper drive, and the figures of ``chop_switch`` and
``chop_edge`` moved from the decks' control blocks to dapwatt/chopper.py.
No whole ``.ci/run`` was made on those commits. In single runs at tt with
other simulations beside them, ``mult_sat`` took 6 s without the chopper
sweeps against 14 s with them, and ``mult_chop`` 13 s, so the three corners
and the fault that runs ``mult_chop`` add well under one CPU minute to the
188.1 of eb06341; the run of c7cd277 above measured the whole.

The ``.ci/run`` before it, on a fresh clone of commit 524b0dc, took 38.3 min
and 179.5 CPU min but ended with exit code 2: the two planted faults that
rebuild the layouts ran side by side, and the kit's PCell library, which
writes its preprocessed modules under fixed names in the temporary folder,
stopped one build (design-failure note on the PCell temporary files). That
fault's simulations never ran, so its CPU time is not a measure of the
whole. Commit eb06341 gives each layout process a temporary folder of its
own and changes nothing else. The chopper states had first been taken in
every ``mult_dc`` sample, about 5 s a run over some 186 runs; they moved to
the nominal bench ``mult_sat`` before either run (design-failure note on the
chopper states in mult_dc).

The ``.ci/run`` before those, on a fresh clone of commit abb3f9d with HOME empty,
ended with exit code 0 in 42.4 min of wall time and 178.8 min of CPU time
(user 177.1 min, system 1.7 min, read with ``/usr/bin/time`` around
``bash .ci/run``), on the 8 cores of the development machine with one
single run of ``make full-scale``'s bench at tt beside it for its first 30
minutes. Against the run of ed594f0 below, the bandwidth figures and the
OTA range are computed in tested Python, the clock edges of ``comp_delay``
are found by one helper, and the multiplier grid of the command benches
runs through one helper. Every verdict is as in that run, and the rows'
figures read the same at every corner.

The ``.ci/run`` before it, on a fresh clone of commit ed594f0 with HOME empty,
ran on the 8 cores of the development machine with nothing else running. It
ended with exit code 0 in 39.7 min of wall time and 176.1 min of CPU time
(user 174.3 min, system 1.8 min, read with ``/usr/bin/time`` around
``bash .ci/run``). Against the run of b07c698 below it adds the bench
``bandwidth`` at three corners, the clock-to-bit delay of ``comp_delay``, the
clipping of the model and the decimator's test of the words after reset, and
the start-up bench bounds the integrator outputs at the OTAs' measured
range. The modulator configuration's spec check took 1926 s and its fault
check 158 s. The verdicts are those of the run below, with 31 spec items in
the modulator configuration, and every figure that both runs print is the
same apart from the start-up time at fast (44.4 against 50.4 us, from the
new bound) and the decimator's slacks (798.77 and 0.117 ns, from the
measured input delays). The run took 15 CPU minutes less than that of
b07c698 although it adds checks; the cause was not examined, so the budget
is judged on the larger of the two figures.

The ``.ci/run`` before it, on a fresh clone of commit b07c698 with HOME empty,
ran on the 8 cores of the development machine with nothing else running. It
ended with exit code 0 in 43.1 min of wall time and 191.4 min of CPU time
(user 189.5 min, system 1.9 min, read with ``/usr/bin/time`` around
``bash .ci/run``). Against the run of 4451b2b below, the two common-mode
tolerance rows run outside CI (``make outside-ci``), and int1.toml checks
only its own three leaves. Every verdict is as in that run, and every figure
that both runs print is the same.

The ``.ci/run`` before it, on a fresh clone of commit 4451b2b with HOME empty,
ran on the 8 cores of the development machine with nothing else running. It
ended with exit code 0 in 47.2 min of wall time and 204.9 min of CPU time
(user 203.0 min, system 1.9 min, read with ``/usr/bin/time`` around
``bash .ci/run``). That was 4.9 min above the 200 CPU minutes that keep a
2-core machine within CI's 120 minutes. Every leaf up to the first integrator is
drawn and simulated extracted in every configuration, and the loop offset at
zero inputs and the DAC current scatter run outside CI (``make outside-ci``).
The table gives each configuration's share, read from its log.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Checks and time
   * - bias
     - DRC, LVS and extraction of its 8 leaves in 50, 14 and 14 s, spec 26 s (``mult_dc`` at three corners), SIGNOFF PASS
   * - dac
     - DRC, LVS and extraction of its 3 leaves in 28, 8 and 7 s, spec 11 s, SIGNOFF PASS
   * - dapwatt
     - spec 32 of 32 items in 2334 s, faults 3 of 3 caught in 170 s, SIGNOFF PASS
   * - int1
     - DRC, LVS and extraction of 8 leaves in 43, 17 and 17 s, spec 39 s with ``int1_pm_drawn`` open as listed, layout fault caught in 16 s, SIGNOFF OPEN
   * - mult_core
     - DRC, LVS and extraction of 8 leaves in 56, 15 and 15 s, spec 100 s (93 runs of the lean offset deck), layout fault caught in 38 s, SIGNOFF PASS

The ``.ci/run`` before it, on a fresh clone of commit 0fc3138, still ran the
idle bench and the DAC current scatter in CI. It ended with exit code 0 in
51.3 min of wall time and 241.9 min of CPU time (user 239.6, system 2.2),
with every configuration at its final verdict: bias, dac, dapwatt and
mult_core SIGNOFF PASS, int1 SIGNOFF OPEN with its one row listed. Its three
idle transients took 8.1, 8.5 and 8.0 min and the 90 samples of ``dac_op``
4.8 min. The run before that, on commit f76959d, was stopped after 70 min:
its model blocks lost the bias at the slow corner (design-failure note on the
first integrator's DC gain at slow), and its simulations shared the cores
with single runs made beside it, so its time is not a measure.

The ``.ci/run`` before the drawn leaves, on a fresh clone of commit d3a7309 with HOME empty,
ran on the 8 cores of the development machine with nothing else running. It
ended with exit code 0 in 37.2 min of wall time and 190.9 min of user CPU
time. The modulator configuration's spec check took 1874 s and its fault
check 131 s, the mult_core configuration's spec check 196 s. Its values file
of the modulator configuration equals that of the run of b81f2eb below, and
so does that of the mult_core configuration. Against the 889c4a3 run below
(45.9 min), the five-sweep ``mult_dc`` saves 8.7 min of wall time; the job
still exceeds the 30-minute aim of Dapwatt Architecture, section 4.5 Run
time, set by the three ``modulator`` transients side by side.

The ``.ci/run`` before it, on a fresh clone of commit b81f2eb with HOME empty,
ran pinned to 2 cores of the development machine (``taskset -c 0,1``), as a
machine of 2 cores would run it; signoff keeps to the affinity and runs two
ngspice at a time. It ended with exit code 0 in 101.3 min of wall time and
192.7 min of user CPU time, within the 120 minutes at which CI stops. The
modulator configuration's spec check took 5207 s and its fault check 179 s,
the mult_core configuration's spec check 664 s, and everything before the
sign-off (packages, gm/ID sweep, layout script, pytest) 15 s. The three
transients of ``modulator`` took about 33 min each, two side by side and the
third beside the shorter benches. Every figure of the results tables equals
that of the run of 889c4a3 to the digits printed. The commit runs
``mult_dc`` as five sweeps (section 3), which halves its CPU time; no run of
this commit on all 8 cores was made; the run of d3a7309 above, whose sources
differ only in the device readouts of ``mult_dc``, took 37.2 min there. An earlier run pinned to 2 cores, on commit
81b5271 with the older ``mult_dc``, was cut off after 79 min, still in the
modulator configuration's spec check, when the machine shut down.

The ``.ci/run`` before it, on a fresh clone of commit 889c4a3, adds the model,
the decimator's benches and its flow to the modulator's configuration. It
took 45.9 min of wall time and 255.1 min of user CPU time for the whole job
on the 8-core development machine, with nothing else running. The modulator
configuration's spec check took 2113 s and its fault check, now with three
faults, 157 s; the mult_core configuration's spec check took 458 s. The
three transients of ``modulator`` ran side by side for 27.5 to 29.9 min of
wall time each, against about 23 min in the run before, because the benches
added here shared the cores with them. The table gives the wall time of the
new benches in the same run, read from the times of their output files.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time
   * - ``model``, each of tt, slow and fast
     - 80 to 96 s
   * - ``decimator_bench``
     - 3 s
   * - ``decimator_flow``, the stock flow to ``finish`` and ``drc`` on 2
       threads, then timing at both corners
     - 184 s

The benches added in this run account for about 17 min of CPU time, the sum
of the wall times above with two threads for the flow, the model blocks that
``modulator`` now simulates (45 s at each corner) and the fault
``int2_zero_resistor``, which reruns ``model`` at three corners. The rest of
the growth from 182 to 255 min comes from the same simulations as before,
which ran slower while more of them shared the cores; the ``modulator``
transients alone took about 15 min more wall time in all. On a machine with
2 cores the measured CPU time needs at least 128 min, beyond the 120 minutes
at which CI stops, so the job stands in the pending list until a run on
2 cores shows its time. The job also exceeds its 30-minute aim on 8 cores,
which the ``modulator`` transient with the extracted core sets.

The ``.ci/run`` before it, on a fresh clone of commit 40f11d2, simulates the
extracted multiplier block in every bench of the modulator's configuration.
It took 33.3 min of wall time and 181.8 min of user CPU time for the whole
job on the 8-core development machine, with nothing else running. The
modulator configuration's spec check took 1657 s, of which the three
transients of the modulator bench, run side by side, took about 23 min of
wall time each; its fault check took 33 s. The mult_core configuration's spec
check took 286 s. The extracted block keeps every finger as a device of its
own, which makes the transient benches about 1.7 times as slow as on the
schematic (idle at tt, 7.4 against 4.3 CPU min, in single runs). On a machine
with 2 cores the same CPU time needs at least 91 min, within the 120 minutes
at which CI stops, but the job exceeds its 30-minute aim on 8 cores.

The ``.ci/run`` before it, on a fresh clone of commit 38acb73, adds the layout
script and ``signoff run signoff/mult_core.toml`` (DRC, LVS, extraction, 90
samples of the extracted block and its layout fault). It took 28.4 min of wall
time and 155 min of user CPU time for the whole job on the 8-core development
machine, with nothing else running. The modulator configuration's spec check
took 1161 s and its fault check 138 s, the mult_core configuration's spec
check 375 s. Why the modulator's fault check took 138 s against 836 s in
the run before was not examined; the fault was caught at every corner
(linearity 7.45 to 31.2% FS). On a machine with 2 cores the same CPU time needs at least
78 min, within the 120 minutes at which CI stops.

One ``.ci/run`` on a fresh clone of commit 8f34002, packages, gm/ID sweep,
pytest and ``signoff run signoff/dapwatt.toml`` with its planted fault, took
34.5 min of wall time on the 8-core development machine and 118.8 min of user
CPU time for the whole job, with two helpers' single runs beside it for part
of the time. The spec check took 1223 s and the fault check 836 s. The fault
check is the larger part of the growth: its faulted copy of ``mult_dc`` now
reaches every grid point through a 500 us transient operating point, which
takes about 12 CPU min at the slow corner alone (see the design-failure note
on the faulted grid).

An earlier ``.ci/run`` on a fresh clone of commit 396832e took 28.8 min of
wall time, and its ``signoff run`` process and children used 125 min of CPU
time, read from /proc while it ran; there the faulted grid stopped early at
two corners. The run before that took 38 min of wall time and 99 min of CPU
time on the first cut, which had a smaller multiplier core, no idle or
bias-loop bench and a single-sample DAC bench. On a machine with 2 cores
119 min of CPU time needs at least 60 min, within the 120 minutes at which CI
stops, but that run exceeded its 30-minute aim on 8 cores.

3 Multiplier DC bench
=====================

``mult_dc`` runs about 100 times in each configuration (30 samples, the
nominal run and the four common-mode points at three corners, and 93 runs in
the mult_core configuration), so the CPU time of one run counts many times
over. Each operating point of the deck costs about 2 s: in the nominal run at
tt the direct iteration failed at 11 of the old deck's 12 analyses and at all
5 of the new one's, and dynamic gmin stepping found the point each time, as
the logs show; the transient operating point stands behind it for the faulted
grid. The deck ran twelve
of them: one at zero inputs, one for each 3-point line and for the DAC, two
for the overdrive points, one for the grid and four for the saturation
points. It now runs five analyses, each a sweep whose later points start from
the point before: the x line from -0.55 to 0.55 V in 50 mV steps, which holds
the zero-input point, the feedthrough points and the overdrive points, with
the device figures saved at every point; the y line; the DAC; the grid; and a
3 by 3 sweep whose corners are the saturation points. The deck writes vgt and
VDS - VDSAT of the four cells into the x-line and saturation files, and
dapwatt/grid.py takes the least at the overdrive and saturation points, where
the deck's control section had taken it before; tests/test_grid.py holds the
known answers.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - CPU time
   * - one nominal run at tt, alone, ngspice's own time (``rusage``)
     - twelve operating points
     - 26.2 s
   * - same
     - five sweeps
     - 12.4 s
   * - ``signoff sim signoff/dapwatt.toml mult_dc --corner tt`` (35 runs on 8
       cores), user time
     - twelve operating points
     - 911 s
   * - same
     - five sweeps
     - 569 s

With the five sweeps the same command at slow and fast took 559 s and 506 s
of user time. The rows read the same to the printed digits or within one in
the fifth: offset 0.53874 (0.53874 before), 0.49971 and 0.60110% FS at tt,
slow and fast, feedthrough 0.150389 (0.15039 before), linearity 0.695801,
overdrive 0.253012 V, saturation margin 0.131334 V (0.131335 before), DAC
mapping 0.71111, and the grid file of the nominal run at tt is the same to
every written digit. With the planted fault ``vccs_follower_gate`` patched
into a copy, the linearity row reads 7.26, 2.31 and 13.28% FS at tt, slow and
fast (``signoff sim signoff/dapwatt.toml mult_dc --corner C --samples 0`` in
the copy), and the faulted grid at slow is the same with the old deck and the
new one. The model bench, which reads the same grid, gives the same SNDR at
tt (53.695 dB).

4 Drawn leaves
==============

Drawing bias, mult_replica, mult_tail, dac, ota, icmfb and int1_cap beside
mult_core multiplies the devices and nodes that every bench simulates. The
remedies of Dapwatt Architecture, section 6.1, were taken as the table
records. The merged netlists came first, because Magic's netlists keep every
finger apart, which had made the transients 1.7 times as slow with mult_core
alone. Single runs were made on the 8-core development machine with other
runs beside them, so their times compare only within a row.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Before
     - After
   * - 1, parallel fingers merged into one device (layout/merge_fingers.py)
     - ``idle`` at tt, ``signoff sim ... --samples 0``, user time, both side
       by side: before, mult_core as Magic's netlist and the other leaves on
       the schematic (commit 03aa1cf); after, every leaf merged
     - 872 s
     - 681 s
   * - same
     - ``startup`` at tt, same pair
     - 935 s
     - 741 s
   * - same
     - first 20 us of the ``modulator`` transient at tt, ngspice alone
       (``rusage``), same pair
     - 170 s, 8,159 time points
     - 134 s, 8,174 time points
   * - 2, a lean ``mult_dc`` deck for mult_core.toml (zero point and grid,
       benches/mult_offset.sp)
     - one run at tt, ngspice alone, leaves merged, segments apart
     - 17.1 s (four sweeps)
     - 13.7 s
   * - 3, the device margins of ``mult_dc`` in a nominal bench ``mult_sat``
     - one run at tt, ngspice alone, same netlists
     - 24.5 s (five sweeps)
     - 17.1 s (four sweeps) and 9.3 s for ``mult_sat``, nominal only
   * - 4, series rppd segments joined
     - one run of ``mult_dc`` at tt, ngspice alone
     - 17.1 s
     - 10.3 s

With the leaves extracted and the segments apart, one ``mult_dc`` run needed
about twice the Newton iterations of the schematic run, because the OTA's
sense divider is drawn as 20 segments a side (design-failure note on
``mult_dc`` with the drawn leaves). Joining the segments in the netlist brings
the DC benches back to about the schematic's time. With the common-mode tolerance rows also outside CI and int1.toml checking
only its own leaves, the whole run of commit b07c698 took 191.4 CPU minutes
(section 2), within the budget of 200. The three ``modulator`` transients
(about 107 min together), the three ``startup`` transients (31 min) and the
93 ``mult_dc`` runs of each of the dapwatt and mult_core configurations set
most of it.

