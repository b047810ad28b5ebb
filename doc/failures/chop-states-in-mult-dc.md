# Chopper states in every mult_dc sample cost 15 CPU minutes

The chopper states were first taken in mult_dc itself: two more sweeps, the zero point and the +0.5 FS test point in phase A and phase B. Each sweep starts from a fresh operating point, which the kit's MOS reach only by gmin stepping, and the two added about 5 s to a run (14.7 s against 9.8 s, nominal run at tt, with other simulations beside it). mult_dc runs about 93 times in each of the dapwatt and bias configurations, so the sweeps would have cost some 15 CPU minutes of CI's budget of 200.

Fix: the sweeps moved to a nominal bench, first mult_sat and then mult_chop of its own, which runs once a corner on the same circuit with the real chopper drive in place of the ideal gate sources that the first cut used. The row chopped_gain reads mult_chop, and the static chopped offset over 30 samples runs in make chop-residual beside the residual it belongs to. The DC figures of mult_dc and its samples' mismatch are those of the plain deck again, since the choppers sit last in benches/mult_dc.spice and leave every other instance its draw.
