# Planted sum-of-squares fault stops the grid instead of failing it

The planted fault vccs_follower_gate ties the gate of follower M_BS to vc, so every cell of the multiplier gives a sum of squares with no product term. Once mult_dc loaded the multiplier with the real first integrator, the fault drove int1 to a rail at most grid points. The operating point of those points failed direct iteration, gmin stepping and source stepping, and ngspice's transient operating point, which runs 10 us in steps of 100 ns by default, stopped with "timestep too small" (at vx = 0.125 V, vy = -0.5 V at tt, at node xbias.u1). The grid gave no value at tt and slow, so the linearity row reported no figure rather than a failure, and the fault check did not count the fault as caught. Only the fast corner gave a figure (13.27% FS).

Raising the iteration limits and the gmin and source steps made it worse: the first grid point failed as well.

Fix: the mult_dc deck sets `optran 1 1 1 1u 500u 0`, a transient operating point of 500 us in steps of 1 us, long enough for the railed integrator and the bias loop to come to rest. The design's own figures at tt are unchanged to every printed digit (k 28.2918 uA/V2, deviation 0.695797% FS, `signoff sim signoff/dapwatt.toml mult_dc --corner tt --samples 0`), since its points converge before the transient operating point is tried. With the fault patched into a copy, the linearity row now reads 7.43% FS at tt, 12.49% at slow and 13.27% at fast against its 1.5% limit (same command at each corner, schematic). At slow every point of the faulted grid needs the transient operating point, so that run takes about 12 CPU minutes.
