current_design pll_control

# CLOCKS
create_clock -name reference -period 10.0 [get_ports reference]

# The divided clock is the oscillator divided by 32 in the macro's cml_divider and tspc_divider. The
# top band reaches about 3.7 GHz at the fast corner (3.49 GHz at typical and 6 % more), so its
# shortest period is 8.6 ns. In lock its edge meets pfd_reference, which follows the reference port
# by the replica delay, 0.51 to 0.86 ns from the fast to the slow corner.
create_clock -name divided -period 8.6 [get_ports divided]
set_clock_latency -source -min 0.51 [get_clocks divided]
set_clock_latency -source -max 0.86 [get_clocks divided]

# In lock the divided edge may sit up to 20 ps either side of pfd_reference, and the rest of the
# 50 ps covers jitter and supply noise on both trees.
set_clock_uncertainty 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CROSSINGS
# Every crossing ends in a two-flop synchroniser. The wrap count is Gray-coded, so each bit is held
# to one divided period, which keeps the skew across the bus under one count.
set_max_delay -ignore_clock_latency 8.6 -from [get_clocks reference] -to [get_clocks divided]
set_max_delay -ignore_clock_latency 8.6 -from [get_clocks divided] -to [get_clocks reference]
set_false_path -hold -from [get_clocks reference] -to [get_clocks divided]
set_false_path -hold -from [get_clocks divided] -to [get_clocks reference]

# ASYNCHRONOUS INPUTS
# The reset is released through a synchroniser in each domain, and the divider state is read only
# while the gate is shut.
set asynchronous [get_ports {reset_n state[*]}]
set_input_delay 0 -clock reference $asynchronous
set_max_delay -ignore_clock_latency 10.0 -from $asynchronous
set_false_path -hold -from $asynchronous

# REGISTER PORT
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready pslverr locked cal_fail frequency_error reference_lost}]
set_input_delay -max 3.0 -clock reference $bus_inputs
set_input_delay -min 0.0 -clock reference $bus_inputs
set_output_delay -max 3.0 -clock reference $bus_outputs
set_output_delay -min 0.0 -clock reference $bus_outputs

# MACRO PINS
# Every enable, band and gate pin settles 2 ns before the reference edge that follows its launch.
set macro_pins [get_ports {bias_enable precharge fll_enable sspd_enable gate out_enable band[*] pump_gain[*]}]
set_output_delay -max 2.0 -clock reference $macro_pins
set_output_delay -min 0.0 -clock reference $macro_pins

# DISCRIMINATOR CLEARS
# The macro has no Liberty, so each clear's round trip is cut at the block's ports and budgeted.
set clears [get_ports {activity_clear lol_clear}]
set flags  [get_ports {activity lol}]
set clear_launch_min 0.25   ;# clear rise at its port after the falling edge at the reference port
set clear_launch_max 2.50
set macro_min 0.00          ;# clear port to flag port, until the macro's clear-to-output is measured
set macro_max 0.35

set_min_delay $clear_launch_min -fall_from [get_clocks reference] -rise_to $clears
set_max_delay $clear_launch_max -fall_from [get_clocks reference] -rise_to $clears

# The cleared flag comes back no earlier than this, and the capture flops on the same edge must hold
# past it. A flag sets up to 1.5 ns after the rising edge and is read at the falling edge.
set_input_delay -clock reference -clock_fall -fall -min [expr {$clear_launch_min + $macro_min}] $flags
set_input_delay -clock reference -clock_fall -fall -max [expr {$clear_launch_max + $macro_max}] $flags -add_delay
set_input_delay -clock reference -rise -min 0.0 $flags -add_delay
set_input_delay -clock reference -rise -max 1.5 $flags -add_delay

# RELEASE GATE
# Each clear falls with the reference through one gate. The clock stops at that gate's reference
# input, so the input is no sink of the balanced tree, and the reference reaches the clears as data
# within 0.3 ns. flow/cts.tcl keeps the input on the port's own net. The pin is found from the clear
# ports backwards, where the clear logic meets the clock's own net or the inverter of the
# falling-edge flops. Every other input on those nets must keep the clock, the inverter's above all.
proc release_pins {ports clock_port} {
    set clock_net [get_full_name [get_nets [get_full_name $clock_port]]]
    set stops {}
    foreach cell [all_registers -cells] { dict set stops [get_full_name $cell] 1 }
    set network {}
    foreach cell [get_fanin -to [all_registers -clock_pins] -flat -only_cells] {
        dict set network [get_full_name $cell] 1
    }
    set found {}
    set pending {}
    foreach port $ports {
        lappend pending {*}[get_pins -quiet -of_objects [get_nets [get_full_name $port]] -filter "direction == output"]
    }
    while {[llength $pending] > 0} {
        set pending [lassign $pending driver]
        set name [get_full_name [get_cells -of_objects $driver]]
        if {[dict exists $stops $name]} continue
        dict set stops $name 1
        foreach input [get_pins -of_objects [get_cells $name] -filter "direction == input"] {
            set net [get_nets -quiet -of_objects $input]
            if {$net eq ""} continue
            set sources [get_pins -quiet -of_objects $net -filter "direction == output"]
            set from_port [expr {[get_full_name $net] eq $clock_net}]
            set from_network 0
            foreach source $sources {
                if {[dict exists $network [get_full_name [get_cells -of_objects $source]]]} { set from_network 1 }
            }
            if {[llength [get_property $input clocks]] > 0 && ($from_port || $from_network)} {
                lappend found $input
            } else {
                lappend pending {*}$sources
            }
        }
    }
    return $found
}

set release [release_pins $clears [get_ports reference]]
if {[llength $release] == 0} {
    error "no release gate found between the reference and the clears"
}
set_sense -type clock -stop_propagation -clocks [get_clocks reference] $release
set_max_delay 0.30 -rise_from [get_ports reference] -fall_to $clears

# The reference's own fall never raises a clear. The flop that arms the clear toggles on that same
# edge, behind the tree, so the gate's other input still holds the clear low when the reference falls.
set_false_path -fall_from [get_ports reference] -through $release -rise_to $clears
