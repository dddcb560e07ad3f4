# ==============================================================================
# sta.tcl
# Worst slacks of the routed controller at one corner
# ==============================================================================
# flow/run.sh sets KEARAM_LIBERTY, KEARAM_NETLIST, KEARAM_SPEF and KEARAM_SDC.

proc stop {message} {
    puts stderr "sta.tcl: $message"
    exit 1
}

# The replica ends a read through rd_en's asynchronous clear, so that arc
# is timed too (OpenSTA leaves clear arcs out by default).
set sta_preset_clear_arcs_enabled 1

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

read_liberty $::env(KEARAM_LIBERTY)
read_verilog $::env(KEARAM_NETLIST)
link_design kearam_ctrl
read_sdc $::env(KEARAM_SDC)
read_spef $::env(KEARAM_SPEF)
set_propagated_clock [get_clocks clk]

# The figures' derate, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

with_output_to_variable setup_report { check_setup -verbose }
if {[string trim $setup_report] ne ""} {
    puts $setup_report
    stop "check_setup is not clean"
}

# The clock tree's load cells drive no net, so they may stand unannotated.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
    stop "the SPEF annotates some nets in part"
}
if {![regexp {Found (\d+) unannotated drivers\.\n(.*?)Found} $annotation -> count listed]} {
    stop "unreadable annotation report"
}
if {[llength $listed] != $count} {
    stop "annotation report lists [llength $listed] drivers for $count"
}
foreach pin_name $listed {
    set net [get_nets -quiet -of_objects [get_pins $pin_name]]
    if {$net ne "" && $net ne "NULL"} {
        stop "the SPEF leaves the net of $pin_name unannotated"
    }
}

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

puts [format "setup_ns = %.4f" [worst_slack -max]]
puts [format "hold_ns = %.4f" [worst_slack -min]]
