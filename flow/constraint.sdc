# thulc8_logic's timing (rtl/thulc8_logic.sv), read by the ORFS flow (flow/config.mk) and by the
# flow bench's per-corner timing (flow/sta.tcl). Times in ns, loads in pF.
source /opt/signoff/sdc.tcl

# clk: the reference / 2 (125 MHz) from refbuf_a and a TSPC /2 on vdda, never gated (DR-1).
set period 8.0
create_clock -name clk -period $period [get_ports clk]
# tap: the divider's fb / 4 through lvl_up, 62.5 MHz at lock; 80 MHz bounds the VCO's highest
# reachable band (9.6 GHz / 128 = 75 MHz) while the search tries it.
create_clock -name tap -period 12.5 [get_ports tap]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % on every cell and net delay, early and late, clock and data.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers: a TSPC stage for clk, lvl_up's output inverter for tap and the status inputs, the host
# for the register port: each about a 2x buffer, within Liberty's fanout limit of 8.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_max_fanout 8 [current_design]

# Loads: bank, tail and the enables drive the analog cells' inputs, a level shifter's or a CMOS
# gate's (a few fF) over up to some 100 um of wire; rdata and the status go to the host's logic.
# 10 fF for each.
set_load 0.010 [all_outputs]

set status_in [get_ports {phase_ok vi_lo vi_hi pgood_v pgood_d refs_ready}]
set regport_in [get_ports {addr[*] wdata[*] we}]

# Status inputs (lockwin, viwin, the regulators' pgood, vrefs' ready, through lvl_up) are levels
# from analog comparators, asynchronous to clk: each goes straight into a two-flop synchroniser
# (rtl/sync2.sv), which takes any arrival. Their paths keep a bound of half a period from the pin
# to the first flop (the synchroniser sits near its pin, the second flop then has most of the
# cycle to settle) and no hold check: there is no relation to clk to hold.
set_input_delay 0.0 -clock clk $status_in
set_max_delay -ignore_clock_latency 4.0 -from $status_in
set_false_path -hold -from $status_in

# rst_n: the power-on reset from vdda, asserted and released asynchronously to clk and tap (the
# tap domain releases through its own two flops, rtl/tapcount.sv). Bound alike, no hold or removal.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay -ignore_clock_latency $period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# clk <-> tap (rtl/tapcount.sv): start and stop toggles into the tap domain and the done flag back,
# each through two flip-flops, and the frozen count, read only once done has crossed (still for
# many cycles on both sides). Each path keeps a bound of one clk period, and no hold check across.
set_max_delay -ignore_clock_latency $period -from [get_clocks clk] -to [get_clocks tap]
set_max_delay -ignore_clock_latency $period -from [get_clocks tap] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks tap]
set_false_path -hold -from [get_clocks tap] -to [get_clocks clk]

# The register port is synchronous to clk: the host sets addr, wdata and we at clk's falling edge
# (tb/tb_logic.sv: reg_write, reg_read) and reads rdata at the next rising edge. Budgets count from
# the registers' mean clock arrival (/opt/signoff/sdc.tcl: -clock clk before the tree).
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$period / 2 + 0.5}] $regport_in
set_input_delay {*}$outside -min 0.5 $regport_in
set_output_delay {*}$outside -max 1.0 [get_ports {rdata[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {rdata[*]}]

# bank, tail, the enables and the status outputs: flip-flops or a table read from the band (tail),
# into analog cells that no clock samples. Each code must settle within a cycle of its register,
# so that the analog side never sees a mixture of two codes for longer than that: 2 ns kept for
# the wire to the cell and its level shifter.
set analog_out [get_ports {bank[*] tail[*] en_bias en_refs fast byp en_ldo_v en_ldo_d en_vco en_cp
                           hold_vi locked lol status[*]}]
set_output_delay {*}$outside -max 2.0 $analog_out
set_output_delay {*}$outside -min 0.0 $analog_out
