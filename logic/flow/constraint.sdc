# ----------------------------------------------------------------------------
# constraint.sdc   Channel retimer timing constraints
# ----------------------------------------------------------------------------

current_design chan_retimer

# clock
# clk16 is f0/16 from the CML-to-CMOS converter, 7987.2 MHz / 16.
create_clock -name clk16 -period 2.003205 [get_ports clk16]

# drives and loads
# sg13g2_buf_4 stands in for the converter's output and the user's drivers.
# The 10 fF load is a level shifter's input gates and its short wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk16 rst_n chan[*]}]
set_load 0.010 [get_ports {sideband direct}]

# select inputs
# chan[1:0] come from an sg13g2_dfrbp_1 in the user's logic on the rising
# clk16 edge. Late: 0.50 ns clock to output at the slow corner into 50 fF,
# plus 0.30 ns of wire and buffering. Early: 0.11 ns clock to output at the
# fast corner into 2 fF, with no credit taken for the wire.
set_input_delay -max 0.80 -clock clk16 [get_ports {chan[*]}]
set_input_delay -min 0.11 -clock clk16 [get_ports {chan[*]}]

# reset
# rst_n is asynchronous and comes with no clock, so it gets no input delay.
# Its path to the reset pins is bounded to half a cycle instead, recovery
# time included, so that both registers see a release at nearly the same
# time. The removal side is cut because the release has no launching edge.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# controls to the level shifters
# Both controls must settle within the cycle that launched them, because the
# next rising edge may launch the next select. The 0.3 ns keeps the wire to
# the shifters inside that cycle. The early bound keeps both from moving
# before the edge reaches the port.
set_output_delay -max 0.30 -clock clk16 [get_ports {sideband direct}]
set_output_delay -min 0.00 -clock clk16 [get_ports {sideband direct}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
