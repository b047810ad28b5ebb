# Whole loop stops at a clock edge at fast and cold

At the crossing fast_cold (ff MOS, 3.6 V, -40 C, bcs passives) the bench idle stops at 4.50 us, a rising clock edge, with "Timestep too small ... trouble with node refp" and "tran simulation(s) aborted", so it gives no figure (`python3 benches/crossings.py idle`). The other four crossings and the locked corners run through.

The same deck, cut to 10 us, was run with ngspice alone with one change each. Every one of these stopped at a clock edge (1.5, 2.5 or 3.5 us) at node refp or xp: the default pivot tolerance in place of pivtol=1e-20, method=trap, pivrel=1e-2, a largest step of 1 ns, and abstol=1e-10 with vntol=1e-5. A shunt of 1 TOhm from every node to ground (`rshunt=1e12`) ran through the 10 us, but in the whole bench it only moved the stop to 45.50 us, again at a clock edge and at node refp (`python3 benches/crossings.py idle` with the option in the configuration), so it was taken out again. Both nodes named sit at the input of the IP behind a resistor from an ideal source (100 Ohm and 10 kOhm), and the step falls to 1e-20 s at the edge, which points to a discontinuity in a device that switches with the clock. Which device it is was not found.

Fix: not found. The case stands in the pending list under crossing_runs.
