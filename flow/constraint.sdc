# pll_logic constraints

# Port budgets against the registers' mean clock arrival; before the tree it
# gives plain '-clock NAME'
source /opt/signoff/sdc.tcl

# Clocks
create_clock -name fb -period 6.5 [get_ports clk_fb]
create_clock -name ref -period 8.0 [get_ports clk_ref]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate of 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port groups
set bus_inputs [get_ports {addr[*] wdata[*] wr}]
set fb_outputs [get_ports {p[*] s[*] code[*]}]
set window_outputs [get_ports {fcount_gate fcount_clear}]
set ref_outputs [get_ports {rdata[*] bias_en vco_en band[*] preset cp_en cp_code[*] trim[*]
                            dtc_en locked lms_fail}]
set fb_side [at_mean_arrival fb]
set ref_side [at_mean_arrival ref]

# Analog side, fb domain: bbpd_q changes just after the fb edge it judges
# and is taken at the next
set_input_delay {*}$fb_side -max 2.0 [get_ports bbpd_q]
set_input_delay {*}$fb_side -min 0.1 [get_ports bbpd_q]

# The counter loads P and S at the next div edge, about 3 ns after the 1.5 ns
# that the logic may take from fb to its outputs; the DTC code likewise
set_output_delay {*}$fb_side -max 5.0 $fb_outputs
set_output_delay {*}$fb_side -min 0.0 $fb_outputs

# Register bus and settings, ref domain
set_input_delay {*}$ref_side -max 3.0 $bus_inputs
set_input_delay {*}$ref_side -min 0.1 $bus_inputs
set_output_delay {*}$ref_side -max 4.0 $ref_outputs
set_output_delay {*}$ref_side -min 0.0 $ref_outputs

# Band search reads fcount on the ref edge after the one that closes its
# window: the gate leaves within 1.5 ns and the ripple counter settles within
# 1.5 ns more
set_output_delay {*}$ref_side -max 6.5 $window_outputs
set_output_delay {*}$ref_side -min 0.0 $window_outputs
set_input_delay {*}$ref_side -max 3.0 [get_ports {fcount_count[*]}]
set_input_delay {*}$ref_side -min 0.1 [get_ports {fcount_count[*]}]

# rst_n asserts at once and is released through reset_sync in each domain,
# so its arrival only needs a bound
set_input_delay {*}$ref_side 0.0 [get_ports rst_n]
set_max_delay 6.5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Crossings from ref to fb. The settings change only while the loop is open
# and reach fb through two-flop synchronisers, and g_scaled is held while its
# load toggle crosses. The window request and the reference beat leave on
# ref's falling edge, half a period from the locked fb edge. None is a
# synchronous path, so none is timed against the ref edge or checked for
# hold. Each keeps a bound of one fb period, so that placement cannot stretch
# it past what the synchroniser allows.
set ref_to_fb_sync [get_pins {settings_synchroniser.meta*/D load_synchroniser.meta*/D
                              counts.request_synchroniser.meta*/D counts.beat_synchroniser.meta*/D}]
set_max_delay 6.5 -ignore_clock_latency -from [get_clocks ref] -to $ref_to_fb_sync
set_false_path -hold -from [get_clocks ref] -to $ref_to_fb_sync

# Handshake data from ref to fb, taken two fb edges after its toggle
set_max_delay 6.5 -ignore_clock_latency -from [get_cells scale.g_scaled*] -to [get_clocks fb]
set_false_path -hold -from [get_cells scale.g_scaled*] -to [get_clocks fb]

# Crossings from fb to ref: the reference watchdog and the acknowledge go
# through two-flop synchronisers, and the held counts stay put until the
# acknowledge has crossed. They are bounded by the ref period.
set fb_to_ref_sync [get_pins {alive_synchroniser.meta*/D lock.acknowledge_synchroniser.meta*/D}]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks fb] -to $fb_to_ref_sync
set_false_path -hold -from [get_clocks fb] -to $fb_to_ref_sync

# Handshake data from fb to ref, taken two ref edges after its acknowledge
set_max_delay 8.0 -ignore_clock_latency -from [get_cells counts.held_*] -to [get_clocks ref]
set_false_path -hold -from [get_cells counts.held_*] -to [get_clocks ref]

# bbpd_q is also sampled in the ref domain through a two-flop synchroniser
set_max_delay 8.0 -ignore_clock_latency -from [get_ports bbpd_q] -to [get_pins sign_synchroniser.meta*/D]
set_false_path -hold -from [get_ports bbpd_q] -to [get_pins sign_synchroniser.meta*/D]

# locked drops with the fb domain's watchdog without waiting for ref, so that
# part of it is asynchronous to the ref budget of the port
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks fb] -to [get_ports locked]
set_false_path -hold -from [get_clocks fb] -to [get_ports locked]
