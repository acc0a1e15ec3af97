if {$argc < 3} {
    error "usage: tcl yosys/map.tcl TOP DESIGN.v LIBERTY..."
}
set top [lindex $argv 0]
set design [lindex $argv 1]
set libraries [lrange $argv 2 end]

# Internal storage cells, memories included
set storage {
    t:$_DFF* t:$_SDFF* t:$_ALDFF* t:$_DLATCH* t:$_SR_* t:$_FF_
    t:$dff t:$dffe t:$adff t:$adffe t:$sdff t:$sdffe t:$sdffce t:$dffsr t:$dffsre
    t:$aldff t:$aldffe t:$dlatch t:$adlatch t:$dlatchsr t:$sr t:$ff t:$mem*
}

# Instance, type and Q net of each selected cell, from the RTLIL dump
proc cells_of {selection} {
    set text [yosys tee -q -s result.string dump {*}$selection]
    set cells {}
    set cell {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*cell\s+(\S+)\s+(\S+)\s*$} $line -> type name]} {
            set cell [list [string trimleft $name "\\"] [string trimleft $type "\\"] -]
        } elseif {[llength $cell] && [regexp {^\s*connect\s+\\Q\s+(.+?)\s*$} $line -> net]} {
            lset cell 2 [string map {"\\" ""} $net]
        } elseif {[llength $cell] && [regexp {^\s*end\s*$} $line]} {
            lappend cells $cell
            set cell {}
        }
    }
    return $cells
}

proc count_of {selection} {
    set text [yosys tee -q -s result.string select -count {*}$selection]
    if {![regexp {^\s*(\d+) objects\.\s*$} $text -> count]} {
        error "select -count printed '$text'"
    }
    return $count
}

# READ AND ELABORATE
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys proc
yosys flatten
yosys hierarchy -top $top
yosys opt_clean
yosys simplemap

# REGISTERS BEFORE MAPPING
foreach cell [cells_of $storage] {
    puts "register [join $cell { }]"
}
set registers [count_of $storage]

# MAPPING
set arguments {}
foreach library $libraries {
    lappend arguments -liberty $library
}
yosys dfflibmap {*}$arguments
yosys opt_clean

# CELLS AFTER MAPPING
foreach cell [cells_of t:*] {
    puts "cell [lindex $cell 0] [lindex $cell 1]"
}
foreach cell [cells_of $storage] {
    puts "unmapped [join $cell { }]"
}
puts "done $registers [count_of t:*] [count_of $storage]"
