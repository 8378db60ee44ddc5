# Times in ps and capacitances in fF, as the asap7 platform wants. Names are
# the flat names of the synthesised netlist.

# CLOCKS
# REF at 400 MHz. TDC_Q is captured at REF falling and the filter's
# registers load at REF falling, so the half-cycle paths between the two
# edges of ref_clk are real and stay timed as they are.
create_clock -name ref_clk -period 2500 [get_ports ref_clk]
# DIV at 1 GHz covers the highest frequency that band search visits at the
# fast corner divided by 14.
create_clock -name div_clk -period 1000 [get_ports div_clk]

# 5 % on every cell and wire delay, data and clock, at both libraries.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# INPUTS
# The analog macro and the register port drive about as a small buffer.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]

# TDC_Q: every latch has resolved about 0.5 ns after REF rises, and the
# latches clear as the lines fall, 0.4 ns after REF falls at typical (the
# delayed reset is RC, 0.64 times that with R and C at -20 %, so 250 ps is
# kept for hold at the capture edge).
set_input_delay -clock ref_clk -max 500 [get_ports {tdc_q[*]}]
set_input_delay -clock ref_clk -clock_fall -min 250 -add_delay [get_ports {tdc_q[*]}]

# Register port, synchronous to REF: a fifth of the cycle outside.
set_input_delay -clock ref_clk -max 500 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock ref_clk -min 0 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_output_delay -clock ref_clk 500 [get_ports {reg_rdata[*]}]

# rst_n is asynchronous. The DIV domain releases it through its reset
# synchronisers, whose outputs are timed as recovery and removal.
set_false_path -from [get_ports rst_n]

# MUX_STATE comes from the clock mux, unrelated to either clock, and goes
# only to the two-flop synchroniser registers.bypass_sync.
set_false_path -from [get_ports mux_state]

# OUTPUTS
# The control outputs drive the macro's code inputs through about a small
# buffer (the flow buffers every port), loaded by the macro's pin and wire.
set kadra_controls [get_ports {band[*] fine[*] trim[*] dco_en dll_en bypass}]
set_load 2 [all_outputs]
# Codes to the macro settle before the next REF rising edge, where the
# conversion that sees them starts: FINE, loaded at REF falling, in half a
# cycle, the others in a whole one.
set_output_delay -clock ref_clk 0 $kadra_controls
# The divider takes DIVN at a DIV edge for its next period.
set_output_delay -clock div_clk 100 [get_ports {divn[*]}]
# Status flags, each in the domain that drives it.
set_output_delay -clock ref_clk 500 [get_ports {locked lost_lock freq_alarm cal_fail}]
set_output_delay -clock div_clk 200 [get_ports ref_lost]

# CROSSINGS BETWEEN ref_clk AND div_clk
# The two clocks are unrelated. Every data path from one to the other ends
# in a two-flop synchroniser, in the first stage of a Gray-coded count's
# sampler (gray_crossing: watchdog.ref_crossing, div_activity,
# counter.div_count, monitor.div_crossing), in the DIVN bus that the DIV
# side takes only when two samples agree (divn_meta), or at divn through
# slip_later, which is stable a REF cycle before its toggle is seen. Each
# such path is held to one DIV period of data path, without clock latency,
# so a Gray bus's bits stay within one code of each other at the sampler
# and a bus sample settles within the agreement it relies on. A crossing
# that the RTL adds later is bounded the same way, never left out. Hold has
# no meaning between unrelated clocks.
set_max_delay 1000 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# Single-bit synchronisers' first stages: the slip request into the DIV
# domain and its acknowledgement back.
set_false_path -to [get_cells -quiet {slip_sync[0]* ack_sync[0]*}]
# The watchdog's flag enters the REF domain asynchronously by design: it
# sets lost_set through the flop's asynchronous set, which switches FINE to
# the held code while REF may have stopped, and it reaches the REF-domain
# synchronisers (lost_sync, registers.ref_lost_sync). Only the flag itself
# launches these paths; the REF-clocked paths out of lost_set stay timed.
set_false_path -from [get_cells -quiet {watchdog.ref_lost$*}] -to [get_clocks ref_clk]
