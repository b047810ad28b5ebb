=========================
Dapwatt run-time record
=========================

1 Modulator bench
=================

The modulator bench runs the multiplier grid, the DAC operating point and one
440 us transient of the whole modulator, each on one ngspice thread. Its CPU
time was read as the user time of ``signoff sim signoff/dapwatt.toml modulator
--corner C`` on the 8-core development machine, while other simulations shared
the cores. The table gives the figures and the run behind each.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU time
     - Run
   * - tt
     - 11 min 24 s
     - ``signoff sim signoff/dapwatt.toml modulator --corner tt``, bench with
       the integrators started at their common mode
   * - slow
     - 36 min 22 s
     - ``signoff sim signoff/dapwatt.toml modulator --corner slow``, same bench
   * - fast
     - 11 min 28 s
     - ``signoff sim signoff/dapwatt.toml modulator --corner fast``, same bench

The slow corner exceeds the 15 minute budget of the plan and uses most of the
bench allowance of 45 minutes. It is slower because of its temperature, not its process. A
20 us excerpt of the same transient took 35 s at tt and 27 C, 31 s at ss and
27 C, and 94 to 96 s at -40 C with either process, with about the same number
of time points (7,300 to 8,400) in each. The cost of each time point is what
grows in the cold.

Looser tolerances were tried on the same excerpt. ``reltol=1e-3`` cut the time
by a factor of five but stopped with "timestep too small" at tt and at slow, so
the configuration keeps ``reltol=1e-4``.

2 Whole sign-off
================

One ``signoff run signoff/dapwatt.toml``, as ``.ci/run`` calls it on a fresh
clone, took 38 min of wall time and 99 min of CPU time on the 8-core
development machine, with one more simulation running beside it. The
slow-corner modulator transient is its longest item.
