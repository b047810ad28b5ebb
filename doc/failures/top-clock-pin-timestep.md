# Whole-modulator transient stalls at clock edges

The first transients of the whole modulator stopped with "timestep too small" 1.5 to 2 ns after a clock edge began, at a different edge in each run, whatever integration method, tolerance, Newton limit or maximum step was tried. A comparator-only deck with the same step settings showed it too, after 200 to 290 us. Slower clock edges, an ideal clock driver and more wire load on the clock pin and the shifter nodes each moved the stall but did not remove it. Only replacing the two thin-oxide input inverters of the clock shifter with thick-oxide ones removed it, so the thin-oxide model in this region is the likely cause. The shifter input now uses sg13_hv devices on dvdd, and the comparator keeps a 50 fF estimated clock-wire load on its clk input.
