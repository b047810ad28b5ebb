=============================
Dapwatt mismatch records
=============================

Runs outside CI that hold the offset over more mismatch samples than the
sign-off rows, the mapping's dependence on the reference, the linear range
of the integrator OTAs, the whole modulator at full scale and in overload,
and the residual offset of chopped mode. The figures of sections 1 and 2
come from the schematic, and the others say whether they come from the drawn values or the extracted leaves.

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

5 Linear range of the integrator OTAs
=====================================

The bench ``int_swing`` (benches/int_swing.sp) holds both integrators as the
modulator does: int1 on the multiplier at zero inputs and the DAC at bit 1,
int2 on int1. A source and 1 kOhm across each integrating capacitor set the
differential outputs, and a DC sweep steps them from zero to +-2.6 V in
20 mV steps. These paths carry only the constant DAC and R2 currents, so the
slope of each OTA's output against its own differential input along the
sweep is its DC gain with its real load. The linear range is the output, of
either sign, at which that gain has fallen to half its value at zero output,
and the lesser of the two signs is printed as ``int1_range_v`` and
``int2_range_v``. The comparator is left out of the bench because its
StrongARM gates draw no DC current.

The outputs swing least on the low supply, so ``make swing`` runs the bench
at 3.0 V for each MOS corner and at the crossing of fs MOS and the cold, with
bcs passives there for the largest swing (benches/swing.toml). Every run
used nominal devices on the circuits of commit 161e4b9 and took 31 to 58 s
of CPU time (``signoff sim benches/swing.toml int_swing``, deck of commit
559f254).

.. list-table::
   :header-rows: 1

   * - Corner at 3.0 V
     - int1 gain at zero
     - int1 range (-, +)
     - int2 gain at zero
     - int2 range (-, +)
   * - tt, 27 C, typical
     - 6850
     - 2.164, 2.117 V
     - 8184
     - 2.138, 2.138 V
   * - ss, -40 C, wcs (slow)
     - 9358
     - 2.121, 2.092 V
     - 11125
     - 2.103, 2.103 V
   * - ff, 125 C, bcs
     - 4134
     - 2.182, 2.067 V
     - 5104
     - 2.148, 2.144 V
   * - fs, -40 C, bcs
     - 8095
     - 2.112, 2.081 V
     - 9789
     - 2.093, 2.093 V

The least ranges are 2.067 V for int1 and 2.093 V for int2. Rounded down to
50 mV, 2.05 V for both is the swing bound of the start-up bench, the limit
of the integrators in the recovery of ``make full-scale`` and the clipping
of the model (dapwatt/swing.py). At tt and 3.3 V the ranges read 2.117 and
2.141 V, as at 3.0 V, so the range is set by the output going down towards
its sink device and not by avdd. At tt the gain of int1 stays within 5% of
its value at zero up to 1.2 V and then falls steeply, to a sixth of it
0.3 V beyond the edge.


6 Full scale and overload
=========================

The bench ``full_scale`` (benches/full_scale.py with
benches/full_scale_tran.sp) runs the whole modulator with inputs through
10 kOhm in one transient of 400 clocks, in four phases:

.. list-table::
   :header-rows: 1

   * - Clocks
     - Input
     - Product
     - Read
   * - 0 to 119
     - x = y = +0.5 V
     - +FS
     - mean of clocks 20 to 119
   * - 120 to 239
     - x = +0.5 V, y = -0.5 V
     - -FS
     - mean of clocks 140 to 239
   * - 240 to 269
     - x = y = +0.612 V
     - +1.5 FS
     - mean of the 30 clocks
   * - 270 to 399
     - x = +0.5 V, y = +0.25 V
     - +0.5 FS
     - recovery, and the mean of clocks 300 to 399

Each window mean is corrected by the charge of C1 as in the modulator bench
and compared with k*x*y/I_DAC, with k the best fit of the 9 by 9 grid and
I_DAC from the DAC's operating point at the same corner. The loop has
recovered at the first clock after the overload from which both integrator
outputs stay within their linear range of 2.05 V (section 5) to the end of
the record and every 20-clock mean of d lies within 0.2 of the prediction,
the rule by which the start-up bench judges the bitstream. Each largest
output is taken over the whole record of its phase.

``make full-scale`` runs the three locked corners side by side
(``signoff sim benches/swing.toml full_scale --corner C``). The runs below
were made on the circuits of commit 161e4b9 with the bench of commit
e97963c, leaves extracted and the comparator as a schematic, nominal
devices. They took 33.6, 33.9 and 28.6 CPU min at tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Full-scale mean k*0.25 V^2/I_DAC
     - 0.7025
     - 0.7032
     - 0.7010
   * - +FS mean, plain and corrected
     - +0.7000, +0.7012
     - +0.7000, +0.7003
     - +0.7000, +0.7010
   * - +FS corrected error
     - -0.18% FS
     - -0.42% FS
     - +0.00% FS
   * - -FS mean, plain and corrected
     - -0.7000, -0.7014
     - -0.7000, -0.7004
     - -0.7000, -0.7012
   * - -FS corrected error
     - +0.15% FS
     - +0.40% FS
     - -0.04% FS
   * - Largest \|v1\|, \|v2\| at +FS
     - 0.74, 0.93 V
     - 0.80, 0.87 V
     - 0.56, 0.75 V
   * - Largest \|v1\|, \|v2\| at -FS, after the step from +FS
     - 1.27, 1.86 V
     - 1.40, 1.94 V
     - 0.54, 0.63 V
   * - Mean over the 30 clocks at 1.5 FS
     - +0.867
     - +0.867
     - +0.867
   * - Largest \|v1\|, \|v2\| in the overload
     - 1.81, 3.28 V
     - 2.36, 2.98 V
     - 1.89, 3.57 V
   * - Clocks to recover after the overload
     - 20
     - 14
     - 31
   * - +0.5 FS corrected error, clocks 300 to 399
     - +0.21% FS
     - +0.28% FS
     - +0.17% FS

At +-FS the corrected means lie within 0.5% FS of the prediction, so the
bitstream follows the product to full scale. The largest outputs at -FS come
in the first 20 clocks after the step of 2 FS from the first phase; over the
window itself they stay below 0.9 V (v1) and 1.0 V (v2). At 1.5 FS the loop
asks for a mean above 1, the bit stays at 1 after the first clocks, and v2
runs to the rail of int2's OTA, beyond its linear range. Once the input is
back at +0.5 FS, v2 stays on the rail for about nine clocks at tt and the
loop then settles by the clock given in the table. At fast the window of
clocks 300 to 399 opens one clock before the loop has recovered, and v2
reaches 2.18 V in it. The corrected means hold the charge of C1 and read
within 0.3% FS of the product in that window at every corner. The
prediction at 1.5 FS extrapolates the best-fit k beyond the grid and is not
a figure of the multiplier.

7 Residual offset in chopped mode
=================================

Chopped mode swaps y and the multiplier's outputs every 128 clocks, so the
multiplier's static offset alternates in sign and the sinc3 removes it.
What stays is the residual: the switches' own mismatch, the charge of each
chop edge and any offset that does not follow the chop. ``make
chop-residual`` measures it on the whole modulator. It runs ``mult_dc`` and
``mult_chop`` on 30 fixed-seed mismatch samples at tt, chooses the five
samples with the largest plain multiplier offset, and runs the bench
``residual`` (benches/chop_residual.py with benches/chop_residual_tran.sp)
on those five. Each run holds x = y = 0 with inputs through 10 kOhm, reads
a plain window of clocks 20 to 59 with chop low, and then drives chop as the
decimator does from clock 61 for two periods of 256 clocks. The residual is
the mean of d over those 512 clocks, corrected by the charge of C1, in % of
the full scale k*0.25 V^2/I_DAC of the same sample. The static chopped
offset is the mean of the two chopper states at zero inputs in ``mult_chop``
(DC), in % of twice the plain step to the +0.5 FS test point.

The five samples are those of the mult_dc run of the same circuits: the
instances of the top level up to int1 come in the order of
benches/mult_dc.spice, so the kit draws the same mismatch for them. The loop
offsets of the plain window, with the sign and within 0.05% FS of the
multiplier offsets, show that each run holds the multiplier of its sample.
The residual runs were made on the circuits of commit c8ccf7d with its
bench, leaves extracted, the comparator and the chopper drive as
schematics, and took 44 to 45 CPU min a sample, five side by side. The
mult_dc samples and the static chopped offsets come from ``signoff sim
benches/chop_residual.toml mult_dc mult_sat --corner tt`` on commit
e26447d, whose circuits are the same. At that commit the chopper states
were taken in ``mult_sat`` with the gates held at the rails by ideal
sources, before they moved to ``mult_chop`` with the real drive; the
static column was not run again.

.. list-table::
   :header-rows: 1

   * - Sample
     - Multiplier offset, plain
     - Loop offset, plain window
     - Static chopped offset
     - Chopped residual
   * - 15
     - +0.2959% FS
     - +0.2604% FS
     - +0.0012% FS
     - -0.0007% FS
   * - 10
     - +0.2678% FS
     - +0.3092% FS
     - +0.0013% FS
     - +0.0100% FS
   * - 5
     - +0.2674% FS
     - +0.2972% FS
     - +0.0005% FS
     - +0.0038% FS
   * - 30
     - -0.2666% FS
     - -0.2370% FS
     - +0.0007% FS
     - +0.0013% FS
   * - 16
     - +0.1994% FS
     - +0.2012% FS
     - +0.0019% FS
     - +0.0094% FS

Chopping takes the loop offset of these samples from 0.20 to 0.31% FS to at
most 0.010% FS, a fifth of the design target of 0.05% FS, and the largest
residual is about 30 times below the plain offset of its sample. Over all
30 samples the static chopped offset of mult_sat reads at most 0.0029% FS
(mean + 3 sigma, row ``chopped_static_offset`` of
benches/chop_residual.toml, met), so most of the residual in the loop comes
from the dynamic part, the chop edges and the y settling, or from the
reading of the window; these runs do not separate the two. Five samples do not give a sigma; the figure is the
largest of five, not a 3-sigma bound.
