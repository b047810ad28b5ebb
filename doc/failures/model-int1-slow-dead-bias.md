# The first integrator's DC gain read zero at the slow corner

With every leaf up to the first integrator extracted, the operating point of benches/model_int1.sp at the slow corner failed in gmin and source stepping, and ngspice's default transient operating point (10 us) ended with the bias master loop at zero current: the virtual grounds sat at 0.04 V and the DC gain read -0.0024, so the model and modulator benches stopped with "int1 DC gain -0.00237 is not above 1" (`.ci/run` on commit f76959d). The zero-current state is a resting state of the self-biased loop, which the start-up injector leaves only in a transient of tens of microseconds. The deck now sets a transient operating point of 500 us in 1 us steps, as mult_dc does (`optran 0 1 1 1u 500u 0`), and gmin stepping then completes: the gain reads 9094.9 at slow (9090 on the schematic core) and 7425.45 at tt, the same as without the option (single runs of the deck from the CI folders).
