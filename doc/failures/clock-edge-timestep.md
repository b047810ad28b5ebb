# Whole loop stops at a clock edge at 3.6 V

At the crossings with avdd at 3.6 V, -40 C and dvdd at 1.32 V, every bench that runs the whole loop stops 1.6 to 2.6 ns after a rising edge of the clock pin, with "Timestep too small" at an input node (xp, refp or xdut.rvs) and "tran simulation(s) aborted". In the crossing runs of commits ff380aa and 140ed48, startup stops at 50.50 us at fast_cold (ff), 31.50 us at sf_cold_high and 84.50 us at fs_cold_high, and idle at 3.50, 3.50 and 14.50 us at the same three. The crossing avdd_high_dvdd_low differs from sf_cold_high only in dvdd (1.08 V) and runs through, as do all crossings at 3.0 V and those at 125 C. The start-up case at sf, 3.6 V, 125 C that first showed the stop runs through with bcs passives, both cut to 102 us and over the whole 150 us, but the cut deck with typical passives stops at 99.50 us, 2.0 ns after an edge, at node refp.

The step falls to 1e-20 s from the last accepted point, so no shorter step gets past it. The idle deck at fast_cold, cut to 5 us, stops at the 1st to 4th edge in 4 of 6 runs whose only change is the bit load (10.00 to 10.05 fF), and this set was used to bisect. Each change below was run at two to six of those loads.

| Change in the cut idle deck | Runs stopped |
|---|---|
| none | 4 of 6 |
| shift_up replaced by a linear copy of the pin scaled to avdd | 0 of 4 |
| StrongARM clocked by that copy, shift_up kept with a 12 fF load | 0 of 4 |
| first inverter of shift_up ideal | 3 of 4 |
| second inverter of shift_up ideal | 3 of 4 |
| shifter core and output inverter ideal, input inverters kept | 3 of 4 |
| SR latch inputs held, StrongARM outputs loaded alike | 1 of 4 |
| StrongARM input pair as level-1 MOS | 2 of 6 |
| StrongARM tail as level-1 MOS | 2 of 2 |
| StrongARM cross-coupled NMOS as level-1 MOS | 1 of 2 |
| 1 GOhm from the StrongARM tail to ground | 2 of 4 |
| KLU in place of Sparse | 1 of 4 |

Only the changes that give the StrongARM a slow clock edge remove the stop in these cut runs, so the StrongARM's clock edge, about 0.1 ns from 0 to 3.6 V at these corners, was taken as the trigger. Which device and node fail was not found, because the last accepted point lies just before clk_hv rises and no device there is at an unusual bias. The fourth attempt below shows that the stop can come before the StrongARM's clock moves at all.

Four attempts on the whole idle deck at fast_cold (101.5 us) are recorded:

1. A weak shifter output inverter (w = 0.5 um, l = 2 um for both devices), for an edge of about a nanosecond, ran the cut deck through at all four loads but moved the stop of the whole deck from 3.50 us to 77.50 us only. It was taken out again.
2. The StrongARM clocked by the linear copy of the pin (5 ns edges) ran the whole deck through, 101.5 us with no stop, and ran the start-up deck at sf, 3.6 V, 125 C with typical passives through its 102 us. This is a diagnostic and not a circuit.
3. The six changes of the simulator options of the first record of this case (default pivot tolerance, method=trap, pivrel=1e-2, a largest step of 1 ns, abstol=1e-10 with vntol=1e-5, and rshunt=1e12) did not get the deck through, and KLU stopped the cut deck in 1 of 4 runs.
4. An RC after the shifter's output inverter (rppd of 70 squares, about 18 kOhm, into 150 fF of MIM at the StrongARM clock) gives the StrongARM clock a rising edge of 6.1 ns from 10% to 90% at fast_cold (3.96 to 10.02 ns after the pin edge starts, at most 1.28 V/ns). It ran the cut deck through at five of six loads (10.03 fF stopped at 4.50 us), and its results on the whole benches are below. The same RC with 5 ns (l = 58 um) ran the cut deck through at five of five loads, but the whole idle deck stopped at three of three loads (34.01, 82.01 and 100.01 us), each time 8.2 ns after a falling clock edge begins. An RC of 2 ns (l = 23 um) ran the whole idle deck through at 10.04 fF, the only load it was run at.

The runs with the 3 ns RC are from commit 8b7738e, with the drawn leaves extracted and the comparator as a schematic. The whole idle deck at fast_cold was run at six bit loads.

| Bit load | Whole idle deck at fast_cold |
|---|---|
| 10.00 fF (the bench) | through, offset -0.0009% FS |
| 10.01 fF | through |
| 10.02 fF | stopped at 53.50 us |
| 10.03 fF | stopped at 4.50 us |
| 10.04 fF | stopped at 25.50 us |
| 10.05 fF | through |

Every stop came 1.7 to 2.0 ns after a rising edge of the pin begins, with node refp or xp in trouble. At the load of 10.03 fF the last accepted point lies 1.60 ns after the edge begins, with the pin at 0.42 V, while no node of the shifter has moved yet and the StrongARM clock still sits at 0 V. The stop is therefore not made by the StrongARM's clock edge itself, although a sharp edge there makes it come at nearly every edge.

The benches of the crossing record gave these results with the 3 ns RC.

| Bench | Crossing | Result |
|---|---|---|
| idle | fast_cold | through, offset -0.0009% FS |
| idle | sf_cold_high | through, offset 0.0146% FS |
| idle | fs_cold_high | through, offset -0.0261% FS |
| startup | fast_cold | through, settled at 39.4 us, bit mean 0.32, 2.37 mW |
| startup | sf_cold_high | stopped at 74.50 us, 2.0 ns after an edge, node refp |
| startup | fs_cold_high | through, settled at 42.4 us, bit mean 0.36, 2.24 mW |

At the locked corners every row of the modulator bench was met at tt, slow and fast, with a bitstream-mean error of 1.25, 1.19 and 0.07% FS, a model agreement of 0.24, 0.21 and 0.26% FS and a full-scale mapping of 0.702, 0.703 and 0.701. The start-up bench at tt settled at 50.4 us with a bit mean of 0.36 and 1.33 mW.

The RC costs clock-to-q delay: comp_delay gives 5.19, 6.63 and 4.56 ns at tt, slow and fast, against 2.9, 4.1 and 2.4 ns with the inverter alone and 50 ns allowed.

Fix: not found. A slow StrongARM clock edge makes the stop rarer but does not remove it, and the 3 ns RC still stops the start-up bench at sf_cold_high and the idle deck at three of six bit loads at fast_cold. The RC was not kept, because it doubles the clock-to-q delay and mends no case in full, so the circuits are those of the crossing record. The cases stand in the pending list under crossing_clock_edge_stop.
