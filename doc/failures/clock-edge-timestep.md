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

Only the changes that give the StrongARM a slow clock edge remove the stop, so the event is the StrongARM's clock edge, about 0.1 ns from 0 to 3.6 V at these corners. Which device and node fail in it was not found, because the last accepted point lies just before clk_hv rises and no device there is at an unusual bias.

Three attempts on the whole idle deck at fast_cold (101.5 us) are recorded:

1. A weak shifter output inverter (w = 0.5 um, l = 2 um for both devices), for an edge of about a nanosecond, ran the cut deck through at all four loads but moved the stop of the whole deck from 3.50 us to 77.50 us only. It was taken out again.
2. The StrongARM clocked by the linear copy of the pin (5 ns edges) ran the whole deck through, 101.5 us with no stop, and ran the start-up deck at sf, 3.6 V, 125 C with typical passives through its 102 us. This is a diagnostic and not a circuit.
3. The six changes of the simulator options of the first record of this case (default pivot tolerance, method=trap, pivrel=1e-2, a largest step of 1 ns, abstol=1e-10 with vntol=1e-5, and rshunt=1e12) did not get the deck through, and KLU stopped the cut deck in 1 of 4 runs.

Fix: not found. A clock edge into the StrongARM of a few nanoseconds is the lever that the bisection shows. A shifter output stage that gives it at every corner within the 50 ns that the loop allows from edge to DAC switching is not designed yet. The cases stand in the pending list under crossing_runs.
