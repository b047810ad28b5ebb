==========================
Dapwatt crossing record
==========================

The locked corners pair slow MOS with the low supply and the cold, and fast
MOS with the high supply and the heat. The shortest bench of each block, and
the start-up and idle benches of the whole loop, were run once more at
fifteen crossings of the ranges, outside CI, with ``make crossings``
(``python3 benches/crossings.py``). The script writes
build/crossings/crossings.toml from the design's configuration with these
corners alone and runs ``signoff sim`` on it with ``--samples 0``. It carries
the configuration's [vars], [spice], [library] and [[cell]] keys, so every
bench simulates the drawn leaves from build/merged exactly as the sign-off
does.

1 Crossings
===========

The table gives each crossing. Passives are the kit's res, cap and hbt
corners, all three alike.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - avdd
     - dvdd
     - Temperature
     - Passives
   * - slow_hot
     - ss
     - 3.0 V
     - 1.08 V
     - 125 C
     - wcs
   * - fast_cold
     - ff
     - 3.6 V
     - 1.32 V
     - -40 C
     - bcs
   * - fast_hot_low
     - ff
     - 3.0 V
     - 1.08 V
     - 125 C
     - bcs
   * - ss_bcs
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 3.6 V
     - 1.32 V
     - 125 C
     - wcs
   * - sf_cold_low
     - sf
     - 3.0 V
     - 1.08 V
     - -40 C
     - bcs
   * - sf_hot_low
     - sf
     - 3.0 V
     - 1.08 V
     - 125 C
     - bcs
   * - sf_cold_high
     - sf
     - 3.6 V
     - 1.32 V
     - -40 C
     - bcs
   * - sf_hot_high
     - sf
     - 3.6 V
     - 1.32 V
     - 125 C
     - bcs
   * - fs_cold_low
     - fs
     - 3.0 V
     - 1.08 V
     - -40 C
     - bcs
   * - fs_hot_low
     - fs
     - 3.0 V
     - 1.08 V
     - 125 C
     - bcs
   * - fs_cold_high
     - fs
     - 3.6 V
     - 1.32 V
     - -40 C
     - bcs
   * - fs_hot_high
     - fs
     - 3.6 V
     - 1.32 V
     - 125 C
     - bcs
   * - avdd_high_dvdd_low
     - sf
     - 3.6 V
     - 1.08 V
     - -40 C
     - bcs
   * - avdd_low_dvdd_high
     - ss
     - 3.0 V
     - 1.32 V
     - -40 C
     - wcs

The skewed processes (sf is slow NMOS with fast PMOS, fs the reverse) take
bcs passives, the harder corner for them. The DAC current does not move with
the passive corner (bench ``dac_op`` at all sixteen skewed points, for
example 15.73 uA with bcs against 15.75 uA with wcs at fs, 3.0 V, -40 C),
while bcs takes 10% off C1 and C2, so the integrator swing is largest with
bcs. The loop margins and the comparator delay, which wcs would slow, keep
at least 7 degrees and 45 ns of margin at every crossing.

The two crossings with the supplies at opposite ends are placed where each
is hardest. With avdd at 3.6 V and dvdd at 1.08 V the clock shifter's NMOS
pull-downs, driven from dvdd, must overcome its PMOS loads on avdd, and that
is hardest with slow NMOS and fast PMOS in the cold (sf, -40 C). With avdd at
3.0 V and dvdd at 1.32 V the shifters gain drive, so the crossing takes the
analog path's least headroom, the slow corner's ss MOS, -40 C and wcs
passives, with only dvdd moved.

2 Results
=========

Every figure comes from one nominal run (no mismatch) with the eight drawn
leaves (mult_core, mult_replica, mult_tail, bias, dac, ota, icmfb and
int1_cap) extracted and merged, capacitance only, and the comparator, its
level shifters and the second integrator's passives as schematics. The
benches mult_dc, dac_op, int1_loop, int2_loop, bias_loop, comp_delay and
startup ran on commit ff380aa, and mult_sat and idle on commit 140ed48,
whose circuits are the same. The start-up swing peaks were read again from
the same records once they covered the last 50 clocks (commit ff248c6). The
start-up figures were read again from the same records once the bench
bounded both integrator outputs at the OTAs' measured linear range of
2.05 V in place of 1.2 V and 1.0 V (Dapwatt mismatch records, section 5),
with the post-processing of commit 3bc7ca4. The
limits in the last column are those of the sign-off rows of the same
figures. The table was printed from the run folders by
``python3 benches/crossings.py --table``, which stars a figure outside its
row's limit and writes "stopped" for a bench that stopped before it printed
the figure.

The first table holds the five crossings of ss and ff MOS.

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
   * - mult_dc full-scale mapping
     - 0.702
     - 0.702
     - 0.702
     - 0.704
     - 0.701
     - 0.679 to 0.721
   * - mult_dc k, uA/V2
     - 16.1
     - 46.6
     - 19.0
     - 38.4
     - 19.0
     - (none)
   * - mult_sat M_A overdrive, V
     - 0.207
     - 0.305
     - 0.225
     - 0.281
     - 0.226
     - at least 0.12
   * - mult_sat M_A saturation margin, V
     - 0.126
     - 0.133
     - 0.127
     - 0.133
     - 0.127
     - at least 0.025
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
     - 0.012
     - 0.014
     - 0.009
     - at most 1
   * - int1_loop phase margin, differential, deg
     - 66.5
     - 83.2
     - 63.5
     - 78.7
     - 68.8
     - at least 55
   * - int1_loop phase margin, common mode, deg
     - 70.1
     - 64.5
     - 66.0
     - 67.5
     - 71.4
     - at least 55
   * - int2_loop phase margin, differential, deg
     - 75.5
     - 70.3
     - 71.7
     - 71.1
     - 75.1
     - at least 55
   * - int2_loop phase margin, common mode, deg
     - 76.5
     - 84.7
     - 72.7
     - 82.3
     - 77.9
     - at least 55
   * - bias_loop largest abs(T) of the master loop
     - 0.280
     - 0.402
     - 0.334
     - 0.408
     - 0.301
     - at most 0.5
   * - comp_delay clock to q, ns
     - 4.42
     - 1.83
     - 3.06
     - 4.03
     - 2.40
     - at most 50
   * - comp_delay decisions right
     - 1
     - 1
     - 1
     - 1
     - 1
     - at least 1
   * - startup settling time, us
     - 77.4
     - stopped
     - 54.4
     - 51.4
     - 51.4
     - at most 100
   * - startup settled
     - 1
     - stopped
     - 1
     - 1
     - 1
     - at least 1
   * - startup bitstream mean
     - 0.360
     - stopped
     - 0.360
     - 0.360
     - 0.320
     - 0.25 to 0.45
   * - startup unit current, uA
     - 2.87
     - stopped
     - 3.38
     - 6.83
     - 3.44
     - at least 2
   * - startup power, mW
     - 0.69
     - stopped
     - 0.81
     - 1.61
     - 0.98
     - at most 3
   * - startup largest abs(v1), V
     - 0.39
     - stopped
     - 0.62
     - 1.21
     - 0.43
     - (none)
   * - startup largest abs(v2), V
     - 0.30
     - stopped
     - 0.57
     - 1.12
     - 0.31
     - (none)
   * - idle loop offset, % FS
     - -0.0015
     - stopped
     - 0.0005
     - -0.0007
     - 0.0189
     - -0.1 to 0.1

The second holds the four crossings of sf MOS.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold_low
     - sf_hot_low
     - sf_cold_high
     - sf_hot_high
     - Row limit
   * - mult_dc deviation from k*x*y, % FS
     - 0.90
     - 0.57
     - 0.90
     - 0.57
     - at most 1.5
   * - mult_dc full-scale mapping
     - 0.704
     - 0.702
     - 0.703
     - 0.701
     - 0.679 to 0.721
   * - mult_dc k, uA/V2
     - 40.2
     - 16.7
     - 40.2
     - 16.7
     - (none)
   * - mult_sat M_A overdrive, V
     - 0.286
     - 0.210
     - 0.286
     - 0.211
     - at least 0.12
   * - mult_sat M_A saturation margin, V
     - 0.133
     - 0.126
     - 0.133
     - 0.126
     - at least 0.025
   * - dac_op I_DAC, uA
     - 14.28
     - 5.94
     - 14.29
     - 5.95
     - (none)
   * - dac_op current lost with outputs 0.3 V high, %
     - 0.013
     - 0.016
     - 0.009
     - 0.012
     - at most 1
   * - int1_loop phase margin, differential, deg
     - 80.5
     - 62.9
     - 80.6
     - 62.9
     - at least 55
   * - int1_loop phase margin, common mode, deg
     - 66.9
     - 65.4
     - 66.7
     - 65.4
     - at least 55
   * - int2_loop phase margin, differential, deg
     - 71.2
     - 72.6
     - 71.3
     - 72.6
     - at least 55
   * - int2_loop phase margin, common mode, deg
     - 83.1
     - 71.9
     - 83.1
     - 71.9
     - at least 55
   * - bias_loop largest abs(T) of the master loop
     - 0.406
     - 0.324
     - 0.384
     - 0.323
     - at most 0.5
   * - comp_delay clock to q, ns
     - 3.42
     - 3.82
     - 2.39
     - 2.90
     - at most 50
   * - comp_delay decisions right
     - 1
     - 1
     - 1
     - 1
     - at least 1
   * - startup settling time, us
     - 47.4
     - 61.4
     - stopped
     - 51.4
     - at most 100
   * - startup settled
     - 1
     - 1
     - stopped
     - 1
     - at least 1
   * - startup bitstream mean
     - 0.360
     - 0.360
     - stopped
     - 0.400
     - 0.25 to 0.45
   * - startup unit current, uA
     - 7.15
     - 2.98
     - stopped
     - 3.02
     - at least 2
   * - startup power, mW
     - 1.68
     - 0.71
     - stopped
     - 0.86
     - at most 3
   * - startup largest abs(v1), V
     - 1.23
     - 0.50
     - stopped
     - 0.52
     - (none)
   * - startup largest abs(v2), V
     - 1.23
     - 0.50
     - stopped
     - 0.46
     - (none)
   * - idle loop offset, % FS
     - 0.0002
     - 0.0002
     - stopped
     - 0.0208
     - -0.1 to 0.1

The third holds the four crossings of fs MOS.

.. list-table::
   :header-rows: 1

   * - Figure
     - fs_cold_low
     - fs_hot_low
     - fs_cold_high
     - fs_hot_high
     - Row limit
   * - mult_dc deviation from k*x*y, % FS
     - 0.88
     - 0.57
     - 0.88
     - 0.57
     - at most 1.5
   * - mult_dc full-scale mapping
     - 0.703
     - 0.702
     - 0.703
     - 0.701
     - 0.679 to 0.721
   * - mult_dc k, uA/V2
     - 44.3
     - 18.1
     - 44.3
     - 18.1
     - (none)
   * - mult_sat M_A overdrive, V
     - 0.298
     - 0.220
     - 0.298
     - 0.220
     - at least 0.12
   * - mult_sat M_A saturation margin, V
     - 0.133
     - 0.127
     - 0.133
     - 0.127
     - at least 0.025
   * - dac_op I_DAC, uA
     - 15.73
     - 6.45
     - 15.75
     - 6.47
     - (none)
   * - dac_op current lost with outputs 0.3 V high, %
     - 0.014
     - 0.013
     - 0.008
     - 0.012
     - at most 1
   * - int1_loop phase margin, differential, deg
     - 81.1
     - 62.5
     - 81.2
     - 62.5
     - at least 55
   * - int1_loop phase margin, common mode, deg
     - 65.5
     - 65.4
     - 65.2
     - 65.5
     - at least 55
   * - int2_loop phase margin, differential, deg
     - 70.1
     - 71.6
     - 70.2
     - 71.6
     - at least 55
   * - int2_loop phase margin, common mode, deg
     - 83.9
     - 72.2
     - 84.0
     - 72.2
     - at least 55
   * - bias_loop largest abs(T) of the master loop
     - 0.443
     - 0.321
     - 0.384
     - 0.320
     - at most 0.5
   * - comp_delay clock to q, ns
     - 3.14
     - 3.49
     - 2.13
     - 2.63
     - at most 50
   * - comp_delay decisions right
     - 1
     - 1
     - 1
     - 1
     - at least 1
   * - startup settling time, us
     - 47.4
     - 61.4
     - stopped
     - 51.4
     - at most 100
   * - startup settled
     - 1
     - 1
     - stopped
     - 1
     - at least 1
   * - startup bitstream mean
     - 0.360
     - 0.360
     - stopped
     - 0.360
     - 0.25 to 0.45
   * - startup unit current, uA
     - 7.88
     - 3.24
     - stopped
     - 3.28
     - at least 2
   * - startup power, mW
     - 1.86
     - 0.78
     - stopped
     - 0.94
     - at most 3
   * - startup largest abs(v1), V
     - 1.37
     - 0.70
     - stopped
     - 0.58
     - (none)
   * - startup largest abs(v2), V
     - 1.09
     - 0.65
     - stopped
     - 0.54
     - (none)
   * - idle loop offset, % FS
     - 0.0223
     - 0.0036
     - stopped
     - 0.0009
     - -0.1 to 0.1

The last holds the two crossings with the supplies at opposite ends.

.. list-table::
   :header-rows: 1

   * - Figure
     - avdd_high_dvdd_low
     - avdd_low_dvdd_high
     - Row limit
   * - mult_dc deviation from k*x*y, % FS
     - 0.90
     - 0.91
     - at most 1.5
   * - mult_dc full-scale mapping
     - 0.703
     - 0.703
     - 0.679 to 0.721
   * - mult_dc k, uA/V2
     - 40.2
     - 38.4
     - (none)
   * - mult_sat M_A overdrive, V
     - 0.286
     - 0.281
     - at least 0.12
   * - mult_sat M_A saturation margin, V
     - 0.133
     - 0.133
     - at least 0.025
   * - dac_op I_DAC, uA
     - 14.29
     - 13.65
     - (none)
   * - dac_op current lost with outputs 0.3 V high, %
     - 0.009
     - 0.014
     - at most 1
   * - int1_loop phase margin, differential, deg
     - 80.6
     - 87.5
     - at least 55
   * - int1_loop phase margin, common mode, deg
     - 66.7
     - 67.2
     - at least 55
   * - int2_loop phase margin, differential, deg
     - 71.3
     - 76.6
     - at least 55
   * - int2_loop phase margin, common mode, deg
     - 83.1
     - 88.5
     - at least 55
   * - bias_loop largest abs(T) of the master loop
     - 0.384
     - 0.393
     - at most 0.5
   * - comp_delay clock to q, ns
     - 3.42
     - 2.84
     - at most 50
   * - comp_delay decisions right
     - 1
     - 1
     - at least 1
   * - startup settling time, us
     - 42.4
     - 59.4
     - at most 100
   * - startup settled
     - 1
     - 1
     - at least 1
   * - startup bitstream mean
     - 0.360
     - 0.360
     - 0.25 to 0.45
   * - startup unit current, uA
     - 7.24
     - 6.85
     - at least 2
   * - startup power, mW
     - 2.03
     - 1.61
     - at most 3
   * - startup largest abs(v1), V
     - 1.26
     - 0.83
     - (none)
   * - startup largest abs(v2), V
     - 1.05
     - 0.58
     - (none)
   * - idle loop offset, % FS
     - -0.0008
     - -0.0009
     - -0.1 to 0.1

The largest magnitudes of v1 and v2 are taken from the once-a-clock samples
of the two integrator outputs over the last 50 clocks of the start-up record. The bench's settling
check bounds them at the OTAs' linear range of 2.05 V, measured at 3.0 V
over the MOS corners and the fs crossing, and their limits come from no
other row.

3 Figures not met
=================

Every figure that was printed meets its row. With the bounds of 1.2 V and
1.0 V that the start-up bench held before, the settling time was missed at
four crossings, all at -40 C with bcs passives: ss_bcs 135.4 us,
sf_cold_low 141.0 us (not settled by the end of the record), fs_cold_low
134.4 us and avdd_high_dvdd_low 117.4 us, against 100 us. The loop ran at
all four, with the bitstream settled by 21 to 28 us, but I_DAC is 13.6 to
15.7 uA in the cold while bcs takes 10% off C1 and C2, so v1 reached 1.37 V
and v2 1.23 V. Those bounds came from no measurement. The OTAs keep half
their gain at zero up to 2.067 V (int1) and 2.093 V (int2) at 3.0 V, and
with the bound at 2.05 V the same records settle in 51.4, 47.4, 47.4 and
42.4 us. The design-failure note on start-up in the cold gives the
figures.

The benches that stopped are listed below. Each stopped 1.6 to 2.6 ns after a
rising edge of the clock pin with "Timestep too small", so it gave no figure:

.. list-table::
   :header-rows: 1

   * - Crossing
     - startup stopped at
     - idle stopped at
   * - fast_cold
     - 50.50 us (node xp)
     - 3.50 us (node xp)
   * - sf_cold_high
     - 31.50 us (node refp)
     - 3.50 us (node refp)
   * - fs_cold_high
     - 84.50 us (node refp)
     - 14.50 us (node xp)

All of them have avdd at 3.6 V and dvdd at 1.32 V. The same crossing with
dvdd at 1.08 V (avdd_high_dvdd_low) runs through both benches. The start-up
deck at sf, 3.6 V, 125 C, cut to 102 us, stops at 99.50 us with typical
passives and runs through with bcs, also over the whole 150 us. A bisection
on the idle deck at fast_cold, cut to 5 us, points at the StrongARM's sharp
clock edge. With the StrongARM clocked by a linear copy of the pin (5 ns
edges) the whole idle deck at fast_cold and the cut start-up deck at sf with
typical passives run through, and a weaker shifter output only moves the
idle stop from 3.50 us to 77.50 us. An RC of about 3 ns on the StrongARM's
clock ran five of the six stopped cases through, but start-up at
sf_cold_high still stopped at 74.50 us, and the idle deck at fast_cold at
three of six bit loads, once before the StrongARM's clock had moved. The
cause was not found, the RC was not kept, and the circuits are those of the
table. The design-failure note on the stop at a clock edge gives the
bisection and the four attempts.

The offset and feedthrough rows need mismatch samples and were not run at
the crossings; their nominal figures are zero by symmetry. The replica
outputs routp and routn move from 1.39 V (avdd_low_dvdd_high) to 2.58 V
(sf_hot_high) against their 2.0 V design level, as at the locked corners,
and the pending list holds that.

4 Run time
==========

The runs of this record took about 237 minutes of simulation in all, each
ngspice run on one thread with up to three running at once on the shared
8-core development machine, read as the span of each run's log. Start-up took
113 minutes over the fifteen crossings (at most 11.4 minutes a run) and idle
104 minutes (at most 9.8 minutes a run). The seven short benches took 20
minutes together. The record runs outside CI and adds nothing to its budget.
