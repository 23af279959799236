# corner headers for ngspice runs outside signoff

set kit_library $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

proc default_passives {process} {
    return [dict get {tt typical ss high ff low sf typical fs typical} $process]
}

# the cards of one section of the kit's library, with the sections it calls written out
proc library_section {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line -indices -- "^\\.lib $name\[ \t\]*\$" $text start]} {
        error "no section $name in $path"
    }
    set from [expr {[lindex $start 1] + 1}]
    set body [string range $text $from [string first "\n.endl" $text $from]]
    set folder [file dirname $path]
    set cards {}
    foreach line [split $body \n] {
        set words [regsub -all {["']} $line ""]
        if {[string match ".lib *" $line]} {
            lappend cards {*}[library_section $folder/[lindex $words 1] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend cards ".include $folder/[lindex $words 1]"
        } elseif {[string match ".*" $line]} {
            lappend cards $line
        }
    }
    return $cards
}

# models with the passives moved to their own corner, since the kit pairs passive corners with tt only
proc corner_header {process passives temp vdd {seed 0}} {
    global kit_library
    set section $process
    if {$seed > 0} {
        append section _mm
    }
    set text [join [library_section $kit_library $section] \n]
    if {$passives ne "typical"} {
        set text [string map [list res_nom res_$passives cap_nom cap_$passives \
            res_typical__cap_typical res_${passives}__cap_$passives] $text]
    }
    append text "\n.option seed=[expr {max($seed, 1)}]\n.temp $temp\n.param vdd=$vdd\n"
    return $text
}
