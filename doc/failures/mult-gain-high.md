# Multiplier gain above target with W/L 0.27

With M_A and M_B at W/L 0.271 and a 75 uA tail, k came to 29.7 uA/V2 and I_U to 5.34 uA, 7% above the 5 uA that the other blocks assume. The kit's VT at the core's VSB is lower than the sizing assumed (0.66 V, not 0.75 V), so a 70 uA tail already gives an M_A overdrive of 0.54 V rather than 0.40 V. The core segments were lengthened to 9.1 um (W/L 0.256) and the tail set to 14 units of I_U, which gives k = 28.1 uA/V2, I_U = 5.03 uA and a grid deviation of 0.67% FS.
