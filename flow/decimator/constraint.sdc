# =============================================================================
# constraint.sdc : timing constraints of the sinc3 decimator
# =============================================================================

current_design sinc3_decimator

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set clock_period 1000.0

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Drivers and loads
# -----------------------------------------------------------------------------
# bit_in comes from the comparator's output shifter, a minimum thin-oxide
# inverter, so a unit buffer stands in for it.

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports bit_in]
set_load 0.010 [all_outputs]

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
# Delays count from the clock edge at the clk port, which also clocks the
# comparator. The bit leaves the comparator 1.8 to 4.4 ns after that edge and
# crosses the output shifter. The maximum takes the loop's own 50 ns bound on
# the comparator plus 10 ns for the shifter and the wire.

set_input_delay -clock clk -min 1.0  [get_ports bit_in]
set_input_delay -clock clk -max 60.0 [get_ports bit_in]

# rst_n is released by a reset synchroniser on the same clock elsewhere in
# the chip.
set_input_delay -clock clk -min 1.0   [get_ports rst_n]
set_input_delay -clock clk -max 100.0 [get_ports rst_n]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
# word and valid are taken by registers of the chip's logic on the same clock.

set_output_delay -clock clk -min 0.0   [all_outputs]
set_output_delay -clock clk -max 200.0 [all_outputs]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05
