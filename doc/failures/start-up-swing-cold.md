# Start-up misses its settling time at the cold crossings with bcs passives

At four crossings at -40 C with bcs passives the start-up bench gives a settling time above its limit of 100 us, while the loop runs: ss_bcs 135.4 us, sf_cold_low 141.0 us (not settled by the end of the record), fs_cold_low 134.4 us and avdd_high_dvdd_low 117.4 us (crossing runs of commit ff380aa). The bitstream settles by 21 to 28 us at all four, with a mean of 0.36, and the common modes are at their targets. The integrator outputs still leave the bench's bounds of 1.2 V (v1) and 1.0 V (v2) at 5 to 10 of the once-a-clock samples up to 125 to 149 us, with the largest |v1| of 1.21 to 1.37 V and |v2| of 1.05 to 1.23 V over the last 50 clocks.

I_DAC follows k and is 13.6 to 15.7 uA in the cold (6.0 to 6.8 uA at 125 C), and bcs takes 10% off C1 and C2, so the integrator steps are the largest of the ranges here. The same crossings at 125 C and the ss crossing at -40 C with wcs passives settle in 51 to 77 us.

The first case seen was fs MOS, 3.0 V, -40 C with typical passives (120.4 us, v1 1.26 V and v2 1.11 V). Neither bound of the bench came from a measurement of the OTAs.

Fix: the OTAs' linear range was measured at 3.0 V at tt, ss -40 C, ff 125 C and fs -40 C (bench int_swing, make swing, Dapwatt mismatch records, section 5): the loaded DC gain keeps half its value at zero output up to 2.067 V differential for int1 and 2.093 V for int2 at worst, and it falls steeply beyond. The start-up bench now bounds both outputs at 2.05 V, the least range rounded down, and the same figure clips the model and judges the recovery after an overload. The same records then settle in 51.4 us (ss_bcs), 47.4 us (sf_cold_low), 47.4 us (fs_cold_low) and 42.4 us (avdd_high_dvdd_low). tt, slow and fast read 50.4, 59.4 and 44.4 us (single runs of commit b409d5b).
