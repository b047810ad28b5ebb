=============================
Dapwatt mismatch records
=============================

Runs outside CI that hold the offset over more mismatch samples than the
sign-off rows. Every figure comes from the schematic.

1 Loop offset at zero inputs, 10 samples at tt
==============================================

The bench ``idle`` runs the whole modulator at x = y = 0 with inputs through
10 kOhm and prints the charge-corrected mean of clocks 20 to 99 as
``offset_pct``. It ran on 10 fixed-seed mismatch samples at tt with the row
that benches/idle_mismatch.toml now holds, as
``signoff sim ... idle --corner tt --samples 10`` (``make idle-mismatch``
runs the same row), on the circuits of commit 396832e.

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
     - +0.03% FS
     - 0.246% FS
     - -0.358 to +0.479% FS
     - 0.77% FS
   * - mult_dc ``offset_pct``, multiplier into the real int1
     - 30
     - +0.02% FS
     - 0.181% FS
     - -0.303 to +0.399% FS
     - 0.57% FS

The loop figure exceeds the multiplier figure, and its nominal value
(-0.208% FS) misses the +-0.1% FS row: the window from clock 20 takes in the
last excursion of the loop's start (see the design-failure note on the idle
start excursion), which may add a scatter of its own to each sample; the two
were not separated. The multiplier's figures come from ``signoff sim
signoff/dapwatt.toml mult_dc --corner tt`` on the same circuits.

2 Multiplier offset, 300 samples at the worst corner
====================================================

``make offset-300`` runs ``mult_dc`` with 300 samples at the fast corner,
the worst of the locked corners in the earlier sign-off runs. It has not run
on the present core; the pending list holds it.
