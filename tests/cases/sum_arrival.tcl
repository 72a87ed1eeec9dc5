# SN arrival of one FAx1 with CI rising, A high and B low, and a chosen load on CON. The caller sets library,
# netlist, con_load_ff and sn_load_ff before this file is sourced.
read_liberty $library
read_verilog $netlist
link_design fax1_con_load

# OpenSTA keeps the arcs without when beside the conditional ones under case analysis unless told, and those hold
# the slowest side state, so turn them off to time the arcs of this state.
set sta_cond_default_arcs_enabled 0

# side inputs and the edge
set_case_analysis 1 [get_ports A]
set_case_analysis 0 [get_ports B]
set_input_delay 0 [get_ports CI]
set_input_transition 20 [get_ports CI]

# loads
set_load $con_load_ff [get_ports CON]
set_load $sn_load_ff [get_ports SN]

report_checks -unconstrained -rise_from [get_ports CI] -rise_to [get_ports SN] -format json
