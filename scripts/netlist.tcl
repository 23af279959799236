# netlists each xschem leaf cell as a subcircuit under build/netlist
# tclsh scripts/netlist.tcl ?cell ...?

set root [file normalize [file join [file dirname [info script]] ..]]
set rcfile $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set output $root/build/netlist
file mkdir $output

# xschem exits without a netlist where HOME has no .xschem folder
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir $env(HOME)/.xschem
}

set cells $argv
if {![llength $cells]} {
    foreach path [lsort [glob $root/xschem/*.sch]] {
        lappend cells [file rootname [file tail $path]]
    }
}

set failed 0
foreach cell $cells {
    file delete $output/$cell.spice
    cd $root/xschem
    catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $output -N $cell.spice $cell.sch 2>@1} message
    if {![file exists $output/$cell.spice]
        || ![regexp -line "^\\.subckt $cell " [read [set handle [open $output/$cell.spice]]][close $handle]]} {
        puts "netlist $cell: FAILED $message"
        incr failed
    } else {
        puts "netlist $cell: build/netlist/$cell.spice"
    }
}
exit [expr {$failed > 0}]
