# Start-up misses its settling time at the cold crossings with bcs passives

At four crossings at -40 C with bcs passives the start-up bench gives a settling time above its limit of 100 us, while the loop runs: ss_bcs 135.4 us, sf_cold_low 141.0 us (not settled by the end of the record), fs_cold_low 134.4 us and avdd_high_dvdd_low 117.4 us (crossing runs of commit ff380aa). The bitstream settles by 21 to 28 us at all four, with a mean of 0.36, and the common modes are at their targets. The integrator outputs still leave the bench's bounds of 1.2 V (v1) and 1.0 V (v2) at 5 to 10 of the once-a-clock samples up to 125 to 149 us, with the largest |v1| of 1.21 to 1.37 V and |v2| of 1.05 to 1.23 V over the last 50 clocks.

I_DAC follows k and is 13.6 to 15.7 uA in the cold (6.0 to 6.8 uA at 125 C), and bcs takes 10% off C1 and C2, so the integrator steps are the largest of the ranges here. The same crossings at 125 C and the ss crossing at -40 C with wcs passives settle in 51 to 77 us.

Fix: open. C1 and C2 must be sized for the largest I_DAC over the ranges, or the swing bounds set from the OTAs' measured linear range at 3.0 V and stated; the start-up crossings are then run again.
