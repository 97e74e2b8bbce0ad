# FIGURES
# Read by flow/flow.py from the final session, with the routed parasitics of both corners loaded.
set figures $::env(REPORTS_DIR)/figures.rpt
file delete $figures

proc section {file name} {
    set out [open $file a]
    puts $out "== $name"
    close $out
}

proc line {file text} {
    set out [open $file a]
    puts $out $text
    close $out
}

foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        section $figures "$check $corner"
        set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
        line $figures "worst slack $side [format %.4f [expr {$slack * 1e9}]]"
    }
    report_checks -path_delay min_max -scenes $corner -group_path_count 3 -fields {slew cap fanout} \
        -format full_clock_expanded > $::env(REPORTS_DIR)/paths_$corner.rpt
}

# UNCLOCKED REGISTERS
# A clock that stops short of its registers leaves them untimed, and their slack would read as met.
section $figures "unclocked"
set unclocked 0
foreach pin [all_registers -clock_pins] {
    if {[llength [get_property $pin clocks]] == 0} { incr unclocked }
}
line $figures "registers $unclocked of [llength [all_registers -clock_pins]]"

# RELEASE GATE
# The pin where the SDC stops the reference must still hang on the port's own net.
section $figures "release"
set constraints [open $::env(RESULTS_DIR)/6_1_fill.sdc]
set text [read $constraints]
close $constraints
foreach {match name} [regexp -all -inline -line {^set_sense -type clock -stop_propagation .*\[get_pins \{(\S+)\}\]$} $text] {
    line $figures "pin $name net [get_full_name [get_nets -of_objects [get_pins $name]]]"
}

# SIZE
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set core [$block getCoreArea]
section $figures "size"
line $figures "cells $cells"
line $figures "area_um2 [format %.1f $area]"
line $figures "core_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]"
