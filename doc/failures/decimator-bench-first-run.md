# Decimator bench: testbench module did not compile

The first run of `decimator_bench` stopped before any test. The cocotb module of the decimator testbench gave max() a generator expression beside the keyword default, which Python refuses unless the generator is in parentheses, so the import failed inside the simulator. cocotb wrote no results file, and the bench exited 1 without printing a figure, as a check that can't run must.

Fix: the deviations from the model mean are collected in a list first, and max() takes the list. The next run of `signoff sim signoff/dapwatt.toml decimator_bench --corner tt` printed failures = 0 and reset_unknowns = 0.
