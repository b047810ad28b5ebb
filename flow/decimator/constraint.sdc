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
# inverter, so a unit buffer stands in for it. chop_en comes from a register
# of the chip's logic, which a unit buffer also stands for.

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {bit_in chop_en}]
set_load 0.010 [get_ports {word* valid}]

# chop drives the input inverter of the modulator's shift_up, 2.5 um2 of
# thick-oxide gate, about 12 fF with its overlap, plus the wire.
set_load 0.015 [get_ports chop]

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
# Delays count from the clock edge at the clk port, which is driven by the
# same net as the modulator's clk pin, with no skew between the two. The bit
# pin follows that edge by 1.98 to 4.62 ns (bench comp_delay, 50% of clk to
# 50% of bit on 10 fF, both edges, tt, slow and fast). Each bound takes the
# worst of the three corners for its check, since the standard-cell corners
# are not tied to the modulator's: the largest for setup and the smallest for
# hold, rounded outward.

set_input_delay -clock clk -min 1.9 [get_ports bit_in]
set_input_delay -clock clk -max 4.7 [get_ports bit_in]

# rst_n is released by a reset synchroniser on the same clock elsewhere in
# the chip.
set_input_delay -clock clk -min 1.0   [get_ports rst_n]
set_input_delay -clock clk -max 100.0 [get_ports rst_n]

# chop_en comes from a register of the chip on the same clock.
set_input_delay -clock clk -min 1.0   [get_ports chop_en]
set_input_delay -clock clk -max 100.0 [get_ports chop_en]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
# word and valid are taken by registers of the chip's logic on the same clock.

set_output_delay -clock clk -min 0.0   [get_ports {word* valid}]
set_output_delay -clock clk -max 200.0 [get_ports {word* valid}]

# chop must reach the modulator's chop pin within 10 ns of the clock edge, so
# that the choppers switch next to the DAC step of the same edge. The output
# delay of 990 ns leaves exactly those 10 ns of the 1000 ns period.
set_output_delay -clock clk -min 0.0   [get_ports chop]
set_output_delay -clock clk -max 990.0 [get_ports chop]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05
