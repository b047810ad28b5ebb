# Start-up at fs MOS, 3.0 V, -40 C judged against unmeasured swing bounds

The start-up bench at the crossing of fs MOS, 3.0 V and -40 C gave settle_us = 120.4, the whole record after the supply ramp, against the limit of 100. The loop ran (bit mean 0.36, common modes settled by 56 us), but the bench required |v1| <= 1.2 V and |v2| <= 1.0 V to the end of the record, and v1 reached 1.26 V and v2 1.11 V. I_DAC follows k and is 15.7 uA there against 10.1 uA at tt, while C1 and C2 are fixed, so each clock moves v1 by some 0.8 V instead of 0.5 V. Neither bound came from a measurement of the OTAs.

The OTAs' linear range was measured at 3.0 V at every MOS corner and at that crossing (bench int_swing): the loaded DC gain keeps half its value at zero output up to 2.067 V differential for int1 and 2.093 V for int2 at worst. The start-up bench now bounds both outputs at 2.05 V, the least range rounded down, and the same figure clips the model and judges the recovery after an overload.

With bcs passives at that crossing (C1 and C2 10% low, the largest swing), the start-up record reaches 1.37 V on v1 and 1.24 V on v2 once settled, and reads settle_us = 47.4 with the new bounds against 134.4 with the old ones (startup at fs MOS, 3.0 V, -40 C, leaves extracted, comparator schematic). tt, slow and fast read as before.
