# Modulator transient three times slower in the cold

At -40 C a 20 us excerpt of the modulator transient took 102 s at the slow corner against 35 s at tt, with the same number of time points (8,150) and iterations. ngspice's `rusage all` put the difference in the matrix factorisation (58 s against 3.2 s), and the fill-in of the sparse matrix had grown from 1,996 to 14,998 non-zeros. In the cold a pivot falls below the default absolute pivot tolerance of 1e-13, and Sparse then reorders the matrix once, into an order with seven times the fill-in that it keeps for the rest of the run. The pivot tolerance was set to 1e-20 in the configuration's spice options. The same excerpt then took 33 s at the slow corner, with 1,988 fill-ins, the same bits and v1 within 13 uV of the default run. pivrel = 1e-5 and gmin = 1e-11 left the fill-in as it was, and KLU ran in 43 s but breaks .noise, which the model bench will need.
