=============================
Dapwatt mismatch records
=============================

Runs outside CI that hold the offset over more mismatch samples than the
sign-off rows, and the mapping's dependence on the reference. Each section
says whether its figures come from the schematic or the extracted leaves.

1 Loop offset at zero inputs, 10 samples at tt
==============================================

The bench ``idle`` runs the whole modulator at x = y = 0 with inputs through
10 kOhm and prints the mean of clocks 20 to 99, corrected by the charge of C1,
as ``offset_pct``. The charge is read from the voltage across C1 where the
DAC switches after each window edge. ``make idle-mismatch`` runs it on 10
fixed-seed mismatch samples at tt with the row that benches/idle_mismatch.toml
holds (``signoff sim benches/idle_mismatch.toml idle --corner tt --samples
10``). It ran on the circuits of commit 396832e with the window read above
and took 12.6 min wall and 45.4 CPU min on four cores.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Samples
     - Mean
     - Sigma
     - Range
     - |mean| + 3 sigma
   * - idle ``offset_pct``, loop at zero inputs
     - 10
     - +0.015% FS
     - 0.219% FS
     - -0.301 to +0.407% FS
     - 0.67% FS
   * - mult_dc ``offset_pct``, multiplier into the real int1
     - 30
     - +0.02% FS
     - 0.181% FS
     - -0.303 to +0.399% FS
     - 0.57% FS

The nominal loop offset is +0.017% FS, within the +-0.1% FS row. Over
mismatch the loop adds about a fifth to the sigma of the multiplier alone.
The two figures come from different sample counts and seeds, so the
difference is not resolved beyond that. The multiplier's figures come from
``signoff sim signoff/dapwatt.toml mult_dc --corner tt`` on the same circuits.

2 Multiplier offset, 300 samples at the worst corner
====================================================

``make offset-300`` runs ``mult_dc`` with 300 fixed-seed mismatch samples at
the fast corner (ff, 3.6 V, 125 C), whose 30-sample offset of 0.61% FS was the
largest of the three locked corners. It ran as ``signoff sim
signoff/dapwatt.toml mult_dc --corner fast --samples 300`` on the circuits of
commit 396832e, on four cores, in 22 min wall and 64.6 CPU min. The table
gives the figures over the 300 samples, read from each sample's post output.

.. list-table::
   :header-rows: 1

   * - Figure at fast
     - Mean
     - Sigma
     - Range
     - Statistic
     - Row limit
   * - ``offset_pct``
     - +0.001% FS
     - 0.201% FS
     - -0.561 to +0.566% FS
     - |mean| + 3 sigma 0.603% FS
     - 1.0% FS (stretch 0.3%)
   * - ``feedthrough_pct``
     - 0.065% FS
     - 0.038% FS
     - 0.007 to 0.207% FS
     - worst sample 0.207% FS
     - 1.0% FS
   * - ``dac_mapping``
     - 0.7013
     - 0.0029
     - 0.6939 to 0.7089
     - mean +- 3 sigma 0.6924 to 0.7101
     - 0.679 to 0.721

The 300-sample offset, 0.603% FS, agrees with the 30-sample figure of the
sign-off run (0.61% FS) and keeps the 0.75% FS aim of the offset budget. Every
sample stays inside the 1.0% FS limit, and the stretch row of 0.3% FS is
missed, as at 30 samples.

3 Shared-source branches of the drawn core
==========================================

The drawn block joins the eight bottom sources of the core stacks (the
sources of the two end segments in each of the four rows) to vs through a
symmetric tree. Every branch runs 6 um of Metal2, 38.7 um and 10 um of Metal3
and 15 um and 30 um of Metal4, all 1.2 um wide, through 2 via1, 4 via2 and
three stacks of 4 via3. The layout script computes each branch from its own
shapes with the typical sheet resistances of the kit's Magic extraction rules
(Metal1 110 mOhm, Metal2 to Metal4 88 mOhm per square) and 9 Ohm per via cut,
leaving out the source strips inside the devices, which are the same in every
branch. ``$PYTHON_EXE layout/mult_core.py`` printed the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Resistance of each of the eight branches
     - 20.813 Ohm
   * - Largest difference between branches
     - 0.000 Ohm
   * - Offset that the difference implies
     - 0.0000% FS

Each cell's current moves about 63 uS per volt of its own source potential, so
6.4 Ohm of unmatched source wiring would cost 0.1% FS. The figures are drawn
values, not extracted ones, because extraction is capacitance only.

4 Full-scale mapping against the reference span
================================================

I_DAC is taken from the replica core at fixed fractions of the reference
span refp - refn, so it goes as the square of the span while the main core's
gain k does not. The mapping k*0.25 V^2/I_DAC therefore goes as about the
inverse square of the span. ``make ref-span`` runs the bench ``ref_span``
(benches/ref_span.sp on the blocks of mult_dc) at each corner with nominal
devices, as ``signoff sim benches/ref_span.toml ref_span --corner C
--samples 0``. The bench moves refp and refn symmetrically about their mid
level of 1.95 V to spans of 1.188 V and 1.212 V (1.20 V -1% and +1%), and at
each span it takes the DAC sweep and the 9 by 9 grid of mult_dc. The
sensitivity is d ln(figure) / d ln(span) between the two spans. Every cell
of the bench is drawn, so the figures come from the extracted leaves. They
come from commit a567dce.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Mapping at 1.188 V
     - 0.7149
     - 0.7159
     - 0.7134
   * - Mapping at 1.212 V
     - 0.6904
     - 0.6910
     - 0.6889
   * - Sensitivity of the mapping
     - -1.75
     - -1.77
     - -1.75
   * - Sensitivity of I_DAC
     - +1.90
     - +1.93
     - +1.91
   * - Sensitivity of k
     - +0.15
     - +0.16
     - +0.16

The mapping falls short of the inverse square because k also rises with the
span, by about 0.15% for each 1%. The tail of the main core is mirrored from
the bias cell, whose current follows the reference. A reference span that
is 1% low therefore raises the mapping, and the full-scale reading, by about
1.75%. ``make ref-span`` took 175 CPU s over the three corners, of which
ngspice takes 12.2, 14.0 and 9.3 s at tt, slow and fast (each rerun alone
on the deck that signoff composed). The rest is the set-up of each run and
the rebuild of the extracted leaves, on which the target depends.
