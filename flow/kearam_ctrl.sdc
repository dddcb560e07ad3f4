# ==============================================================================
# kearam_ctrl.sdc
# Timing constraints of the cycle controller
# ==============================================================================
# Times are in ns from the macro's clk pin.

set clk_period 10.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
# iso_n and rdone come from the macro's analog blocks, taken as the kit's
# weakest buffer. Each output carries its wire estimate and the next stage's
# gates.

set processor_inputs [get_ports {ce we addr[*] din[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_2 $processor_inputs
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {iso_n rdone}]
set_load 0.015 [all_outputs]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# The processor's flops and logic take up to half the cycle, and the
# macro's inputs are held 0.5 ns after the edge.
set_input_delay -clock clk -max 5.0 $processor_inputs
set_input_delay -clock clk -min 0.5 $processor_inputs

# rst_n leaves the processor's reset synchronizer at a rising edge.
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# The analog timing below was probed in a copy of the access bench, with
# the extracted core, at ff_hot, ss_hot and ss_cold.

# ce rises between a rising edge and 5 ns before the next one (ce setup),
# and iso_n follows it 1.37 ns (ff_hot, standby strike bench) to 3.09 ns
# (ss_hot) later.
set_input_delay -clock clk -max 8.1 [get_ports iso_n]
set_input_delay -clock clk -min 1.3 [get_ports iso_n]

# rdone rises 0.74 ns (ff_hot) to 1.72 ns (ss_cold) after the edge of a
# read and falls 1.72 ns to 3.74 ns (ss_hot) after it, once precharge has
# restored the replica bitline.
set_input_delay -clock clk -rise -max 2.0 [get_ports rdone]
set_input_delay -clock clk -rise -min 0.7 [get_ports rdone]
set_input_delay -clock clk -fall -max 4.0 [get_ports rdone]
set_input_delay -clock clk -fall -min 1.7 [get_ports rdone]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# The read budget gives the clock tree and the flops 0.80 ns from the clk
# pin to addr_q and rd_en. wr_en rises within 1.00 ns of the rising edge,
# which keeps the write pulse above 4 ns, and falls within 1.00 ns of the
# falling edge. din_q has to settle no later than wr_en. Each bound counts
# from its launching edge.

# The outputs are timed against clk_pin, the same edge seen by the analog
# periphery. A bound counts from the edge that starts the access, so jitter
# moves both of its ends and no uncertainty applies.
create_clock -name clk_pin -period $clk_period
set_clock_uncertainty -setup 0.0 -from [get_clocks clk] -to [get_clocks clk_pin]
set_clock_uncertainty -hold  0.0 -from [get_clocks clk] -to [get_clocks clk_pin]

set_output_delay -clock clk_pin 0.0 [all_outputs]
set_max_delay 0.80 -from [get_clocks clk] -to [get_ports {addr_q[*] rd_en}]
set_max_delay 1.00 -from [get_clocks clk] -to [get_ports {din_q[*] wr_en}]

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

# The replica ends a read through rd_en's asynchronous clear. rd_en must
# fall within 0.60 ns of rdone's latest rise, as the transistor-level
# controller does in 0.46 ns at ss_cold. The clear has no hold requirement.
set_max_delay [expr {2.0 + 0.60}] -from [get_ports rdone] -to [get_ports rd_en]
set_false_path -hold -from [get_ports rdone] -to [get_ports rd_en]

# rst_n and iso_n clear every flop at once. The clear has no deadline at the
# outputs, since the access it cuts is abandoned, and no flop takes what a
# cleared flop passes on. Their release is still timed at the clear pins.
set_false_path -from [get_ports {rst_n iso_n}] -through [all_registers -output_pins]

# iso_n can rise near a falling edge. t_neg then takes t_pos, which the same
# clear holds at 0 until the next rising edge, so t_neg stays at 0 either way.
set_false_path -from [get_ports iso_n] -to [all_registers -fall_clock clk -async_pins]
