# Slack, area and power of the routed logic at one corner

# One corner a session, because a session with several corners mixes
# their latencies on the divided clocks.
read_liberty $::env(REPORT_LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# worst slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# cells and area, physical-only cells left out
set logic_cells 0
set logic_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[regexp {__(fill|tap|decap|diode)} [$master getName]]} { continue }
    incr logic_cells
    set logic_area [expr {$logic_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set die [[ord::get_db_block] getDieArea]
puts "report: cells $logic_cells"
puts "report: cell_area_um2 [format %.1f $logic_area]"
puts "report: die_um [format %.2f [ord::dbu_to_microns [$die dx]]] [format %.2f [ord::dbu_to_microns [$die dy]]]"

# take the switching activity of a gate-level run in tracking for the power
if {[info exists ::env(ACTIVITY_VCD)]} {
    read_vcd -scope $::env(ACTIVITY_SCOPE) $::env(ACTIVITY_VCD)
}
report_power -digits 6
