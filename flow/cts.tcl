# RELEASE GATE
# The tree builder gives the release gate's reference input a root buffer or two of its own, and the
# port buffers sit between the gate and the clears. At the slow corner they cost 0.15 and 0.14 ns,
# which the clears' 0.3 ns cannot carry, so they are taken out again. The gate's input then hangs on
# the reference port's net, and the gate drives both clear ports itself.
set constraints [open $::env(RESULTS_DIR)/3_place.sdc]
set text [read $constraints]
close $constraints
set stopped [regexp -all -inline -line {^set_sense -type clock -stop_propagation .*\[get_pins \{(\S+)\}\]$} $text]
if {[llength $stopped] == 0} {
    error "3_place.sdc stops the clock at no pin"
}

proc take_out_buffer {net what} {
    set driver [$net getFirstOutput]
    if {$driver eq "NULL"} {
        error "$what has no driver"
    }
    set name [[$driver getInst] getName]
    if {![get_property [get_lib_cells -of_objects [get_cells $name]] is_buffer]} {
        error "$what is driven by $name, which is no buffer"
    }
    puts "Removing $name in front of $what"
    remove_buffers [get_cells $name]
    if {[[ord::get_db_block] findInst $name] ne "NULL"} {
        error "$name in front of $what stays in"
    }
}

set block [ord::get_db_block]
set port_net [[$block findBTerm reference] getNet]
foreach {line name} $stopped {
    set pin [$block findITerm $name]
    if {$pin eq "NULL"} {
        error "the release pin $name is gone"
    }
    while {[$pin getNet] ne $port_net} {
        take_out_buffer [$pin getNet] "the release pin $name"
    }
    set gate [$pin getInst]
    foreach port {activity_clear lol_clear} {
        while {[[[[$block findBTerm $port] getNet] getFirstOutput] getInst] ne $gate} {
            take_out_buffer [[$block findBTerm $port] getNet] "the port $port"
        }
    }
}
