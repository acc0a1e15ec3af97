# tclsh tcl/mtbf.tcl metastability.csv
# prints: cell edge mtbf_recomputed mtbf_written relative_difference

proc fail {message} {
    puts stderr "mtbf.tcl: $message"
    exit 1
}

# Tcl would also read " 1", "Inf", "NaN", "0x10" and "010" (as octal 8), so a field must be a plain
# decimal number within range.
proc number {text} {
    if {![regexp {^[-+]?(0|[1-9][0-9]*)?(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $text] || ![regexp {[0-9]} [regsub {[eE].*} $text ""]]} {
        return 0
    }
    expr {abs(double($text)) <= 1.7976931348623157e308}
}

if {$argc != 1} {
    fail "usage: tclsh tcl/mtbf.tcl metastability.csv"
}
set path [lindex $argv 0]
if {[catch {open $path r} channel]} {
    fail $channel
}
set lines [split [read -nonewline $channel] "\n"]
close $channel

# HEADER
set columns {cell edge t_m tau T0 window_low window_high settled setup S mtbf_300_150 fo4 K}
if {[lindex $lines 0] ne [join $columns ","]} {
    fail "$path: line 1: the header must be [join $columns ,]"
}

# ROWS
set output {}
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set fields [split $line ","]
    if {[llength $fields] != [llength $columns]} {
        fail "$path: line $number: [llength $fields] columns, not [llength $columns]"
    }
    foreach name $columns value $fields {
        set row($name) $value
    }
    if {$row(cell) eq "" || $row(edge) ni {rise fall}} {
        fail "$path: line $number: no cell or no rise or fall edge"
    }
    foreach name [lrange $columns 2 end] {
        if {![number $row($name)]} {
            fail "$path: line $number: $name \"$row($name)\" is not a number"
        }
    }
    if {!($row(tau) > 0) || !($row(T0) > 0)} {
        fail "$path: line $number: tau and T0 must be positive"
    }

    # MTBF at 300 MHz clock and 150 MHz data
    set recomputed [expr {exp($row(S) / $row(tau)) / ($row(T0) * 300e6 * 150e6)}]
    if {![number $recomputed] || !($recomputed > 0)} {
        fail "$path: line $number: MTBF exp($row(S) / $row(tau)) / ($row(T0) * 300e6 * 150e6) is out of range"
    }
    set difference [expr {abs($recomputed - $row(mtbf_300_150)) / $recomputed}]
    lappend output [format "%s %s %.17g %.17g %.17g" $row(cell) $row(edge) $recomputed $row(mtbf_300_150) $difference]
}
if {[llength $output] == 0} {
    fail "$path: no rows under the header"
}
puts [join $output "\n"]
