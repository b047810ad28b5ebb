==========================
Dapwatt crossing record
==========================

The locked corners pair slow MOS with the low supply and the cold, and fast
MOS with the high supply and the heat. The shortest bench of each block was
run once more at five crossings of the ranges, outside CI, with
``make crossings`` (``python3 benches/crossings.py``), which writes
build/crossings/crossings.toml from the design's configuration with these
corners alone and runs ``signoff sim`` on it with ``--samples 0``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - avdd
     - Temperature
     - Passives (res, cap, hbt)
   * - slow_hot
     - ss
     - 3.0 V
     - 125 C
     - wcs
   * - fast_cold
     - ff
     - 3.6 V
     - -40 C
     - bcs
   * - fast_hot_low
     - ff
     - 3.0 V
     - 125 C
     - bcs
   * - ss_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 3.6 V
     - 125 C
     - wcs

Every figure comes from the schematic, nominal devices (no mismatch), on the
circuits of commit 396832e. The limits in the last column are
those of the sign-off rows of the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_hot
     - fast_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
     - Row limit
   * - mult_dc deviation from k*x*y, % FS
     - 0.57
     - 0.87
     - 0.56
     - 0.91
     - 0.56
     - at most 1.5
   * - mult_dc M_A overdrive, V
     - 0.207
     - 0.305
     - 0.225
     - 0.281
     - 0.226
     - at least 0.12
   * - mult_dc M_A saturation margin, V
     - 0.126
     - 0.133
     - 0.127
     - 0.134
     - 0.127
     - at least 0.025
   * - mult_dc k, uA/V2
     - 16.1
     - 46.6
     - 19.0
     - 38.4
     - 19.0
     - (none)
   * - mult_dc full-scale mapping
     - 0.702
     - 0.702
     - 0.702
     - 0.704
     - 0.701
     - 0.679 to 0.721
   * - dac_op I_DAC, uA
     - 5.72
     - 16.58
     - 6.75
     - 13.64
     - 6.76
     - (none)
   * - dac_op current lost with outputs 0.3 V high, %
     - 0.016
     - 0.008
     - 0.011
     - 0.014
     - 0.009
     - at most 1.0
   * - int1_loop phase margin, differential, deg
     - 68.8
     - 86.6
     - 66.3
     - 82.0
     - 71.1
     - at least 55
   * - int1_loop phase margin, common mode, deg
     - 72.5
     - 66.3
     - 68.7
     - 69.2
     - 73.7
     - at least 55
   * - int2_loop phase margin, differential, deg
     - 76.8
     - 72.0
     - 73.3
     - 72.9
     - 76.5
     - at least 55
   * - int2_loop phase margin, common mode, deg
     - 78.4
     - 86.7
     - 74.9
     - 84.3
     - 79.7
     - at least 55
   * - bias_loop largest |T| of the master loop
     - 0.265
     - 0.378
     - 0.318
     - 0.386
     - 0.285
     - at most 0.5
   * - comp_delay clock to q, ns
     - 4.39
     - 1.82
     - 3.05
     - 4.01
     - 2.39
     - at most 50
   * - comp_delay decisions right
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

The bench ``idle``, the whole loop at zero inputs, was run again at the
crossings once its window read the voltage across C1 where the DAC switches
(``python3 benches/crossings.py idle``, on the same circuits). It read
+0.0000% FS at slow_hot, -0.0199% at fast_hot_low, -0.0005% at ss_bcs and
+0.0011% at ff_wcs, within the +-0.1% FS of its row. Its run at fast_cold
stops at 4.50 us, a clock edge, with "Timestep too small ... trouble with node
refp" and "tran simulation(s) aborted", so the bench raises and gives no
figure. Six changes of the simulator options were tried and none ran the
bench through (see the design-failure note on the stop at fast and cold); the
cause is not found and the pending list holds the case. The benches
``dac_op`` and ``comp_delay`` were run again at every crossing after their
figures moved from the decks into tested Python, and gave the figures of the
table to the digits shown. Apart from these, no block stopped working and no
row was missed at a crossing, so no case was added as an own
row. The offset and feedthrough rows need mismatch samples and
were not run at the crossings; their nominal figures are zero by symmetry. The
replica outputs routp and routn move from 1.58 V (ss_bcs) to 2.53 V (ff_wcs)
against their 2.0 V design level, as at the locked corners; the pending list
holds that.
