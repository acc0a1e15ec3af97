# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/extract.tcl
# with IMSETTLE_LAYOUT (the cell's .mag) and IMSETTLE_FOLDER (scratch) set in the environment

proc fail {message} {
    puts stderr "extract.tcl: $message"
    exit 1
}

if {![info exists env(IMSETTLE_LAYOUT)] || ![info exists env(IMSETTLE_FOLDER)]} {
    fail "IMSETTLE_LAYOUT and IMSETTLE_FOLDER must both be set"
}
set layout $env(IMSETTLE_LAYOUT)
set folder [file normalize $env(IMSETTLE_FOLDER)]
set cell [file rootname [file tail $layout]]

# Magic loads a missing file as a new empty cell, so check first.
if {![file isfile $layout]} {
    fail "$layout: no such layout"
}
file mkdir $folder

# A Tcl error here would leave Magic at its prompt and exit 0, so catch it.
if {[catch {
    load $layout

    # EXTRACTION
    # Without extract path Magic writes the .ext beside the .mag, into the kit.
    extract path $folder
    extract all

    # NETLIST
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -p $folder -o [file join $folder $cell.spice]
} message]} {
    fail "$cell: $message"
}

if {![file isfile [file join $folder $cell.spice]]} {
    fail "$cell: ext2spice wrote no netlist"
}
quit -noprompt
