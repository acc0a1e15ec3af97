# The caller sets libraries (a list of Liberty files), design (tcl/paths.v), clock_slew and
# clock_period in ns, and then sources this file in sta.

proc fail {message} {
    puts stderr "paths.tcl: $message"
    exit 1
}

foreach name {libraries design clock_slew clock_period} {
    if {![info exists $name]} {
        fail "$name is not set"
    }
}

# READ AND LINK
foreach library $libraries {
    read_liberty $library
}
read_verilog $design
link_design paths
set_cmd_units -time ns

# OpenSTA links a cell that no library holds as a black box with only a warning, and its pins then
# load nothing.
foreach instance [get_cells *] {
    set cell [get_property $instance ref_name]
    if {[llength [get_lib_cells -quiet */$cell]] == 0} {
        fail "no library holds $cell of [get_full_name $instance]"
    }
}

# CONSTRAINTS
# The clock is propagated over ideal wires, so every register sees the input transition. An ideal
# clock would take set_clock_transition instead, which defaults to zero.
create_clock -name CLK -period $clock_period [get_ports CLK]
set_propagated_clock [get_clocks CLK]
set_input_transition $clock_slew [get_ports CLK]
set_case_analysis 1 [get_ports {GATE RESET_B SET_B}]

# PATHS
# The flops and the latch carry setup and hold tables, so the paths to U2/D, U3/D and S1/D are
# constrained; -unconstrained keeps a path that no check constrains in the list as well.
# The latch output is read on the path to U3/D, because OpenSTA finds no path that ends at L1/Q.
set lines {}
foreach endpoint {U2/D U3/D S1/D} {
    foreach edge {rise fall} {
        set ends [find_timing_paths -${edge}_to [get_pins $endpoint] -unconstrained -path_delay max]
        if {[llength $ends] != 1} {
            fail "[llength $ends] paths end at $endpoint $edge, not one"
        }
        set line "path $endpoint $edge"
        foreach point [get_property [lindex $ends 0] points] {
            append line " [get_full_name [get_property $point pin]] [get_property $point arrival]"
        }
        lappend lines $line
    }
}

# CLOCK AT EACH REGISTER
# Read after the paths, because OpenSTA crashes on an arrival property read before the timing is
# updated.
foreach pin {U1/CLK U2/CLK U3/CLK R1/CLK S1/CLK} {
    set object [get_pins $pin]
    lappend lines "clock $pin [get_property $object arrival_max_rise] [get_property $object slew_max_rise]"
}

puts [join $lines "\n"]
puts "done [llength $lines]"
