# figures of the finished layout, read by measure/flow_report.py

set results $::env(RESULTS_DIR)
set libs $::env(PLATFORM_DIR)/lib

read_db $results/6_final.odb
define_corners slow fast typ
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $libs/sg13g2_stdcell_typ_1p20V_25C.lib
read_spef $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# constraints complete
set setup_log $::env(REPORTS_DIR)/kengro_check_setup.rpt
check_setup -verbose > $setup_log
set handle [open $setup_log]
set setup_lines [llength [regexp -all -inline {\S[^\n]*} [read $handle]]]
close $handle
puts "constraint_warnings = $setup_lines"

# slack and electrical limits at each corner
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts "${corner}_setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_scene $scene max]]]"
    puts "${corner}_hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]"

    set limit_log $::env(REPORTS_DIR)/kengro_limits_$corner.rpt
    report_check_types -max_slew -max_capacitance -max_fanout -violators -scenes $corner > $limit_log
    set handle [open $limit_log]
    set violated [regexp -all {VIOLATED} [read $handle]]
    close $handle
    puts "${corner}_limit_violations = $violated"
}

# routing
puts "antenna_violations = [check_antennas]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial]} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "unrouted_nets = $unrouted"

# cells without fillers
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set units [[ord::get_db_tech] getDbUnitsPerMicron]
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f [expr {$area / $units / $units}]]"
set die [[ord::get_db_block] getDieArea]
puts "die_area_um2 = [format %.1f [expr {double([$die dx]) * [$die dy] / $units / $units}]]"

# power at typical, strobe at the 256 ns laser period
create_clock -name strobe -period 256.0 [get_ports strobe]
set_propagated_clock [get_clocks strobe]
puts "typ_power = [sta::design_power [sta::find_scene typ]]"

# again with the activity of the gate-level conversions
read_vcd -scope rtl_activity/ctrl $::env(ACTIVITY_VCD)
set activity_log $::env(REPORTS_DIR)/kengro_activity.rpt
report_activity_annotation -report_unannotated > $activity_log
set handle [open $activity_log]
set activity_text [read $handle]
close $handle
if {![regexp -line {^unannotated\s+(\d+)$} $activity_text -> unannotated]} {
    set unannotated unknown
}
puts "vcd_unannotated_pins = $unannotated"
puts "typ_power_vcd = [sta::design_power [sta::find_scene typ]]"
