# int_swing: operating point with the comparator at balance, and a loaded AC read

The first deck of the OTA range bench stepped the output with `alter` and ran an operating point and a 10 Hz AC run at each level. Every operating point is solved from scratch with the 500 us transient that the bias loop needs, and the first level (-2.4 V) stopped at refp with 'timestep too small'. The bench now solves one operating point at zero output and walks outwards with two DC sweeps, each point starting from its neighbour.

That operating point still failed at tt while the comparator loaded v2: with v2 held at zero by the DC path, the StrongARM rests at its balance point and gmin stepping, source stepping and the transient all failed (a copy without the comparator converged in 21 s of CPU time, and one with v2 held 8 mV off converged in 5 s). The comparator's gates draw no DC current, so it was left out of the bench.

An AC run through the 1 kOhm DC paths read an OTA gain of 95 at tt against 7400 from the sweep, because the path loads the output into its own virtual ground. Along the DC sweep the path carries only the constant DAC and R2 currents, so the slope of output against input is the loaded DC gain, and the AC read was removed. The first row of each sweep, solved from scratch, sits about 20 uV off the continued rows beside it and is dropped.
