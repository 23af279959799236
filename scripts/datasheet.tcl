# doc/datasheet.rst and its plots

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/sim.tcl
source $root/scripts/pool.tcl
source $root/scripts/tables.tcl
source $root/scripts/compare.tcl
package require json
package require csv

set parallel_runs 4
set work $root/build/datasheet
set model_corner tt
set hazard_volts 1.435
set colours {tt #1f5fbf ss_cold #2e8b3e ss_hot #c83232 ff_cold #8a4fb0}

# plot benches, each a copy of a deck with wrdata lines added after an anchor line of its control
# block, and the fast step at every corner
set step_run {bench step_fast range fast anchor "tran 2n 36u" lines {"wrdata step.txt v(vout)"}}
set plot_runs {
    loop {bench stb corner tt range fast anchor "let loop_phase = 180/pi*cph(loop)" lines {"wrdata loop_{$step}.txt loop_db loop_phase"}}
    psrr_slow {bench psrr corner tt range slow anchor "let rejection = -20*log10(mag(v(vout)))" lines {"wrdata rejection.txt rejection"}}
    psrr_fast {bench psrr corner tt range fast anchor "let rejection = -20*log10(mag(v(vout)))" lines {"wrdata rejection.txt rejection"}}
    psrr_slow_hot {bench psrr corner ss_hot range slow anchor "let rejection = -20*log10(mag(v(vout)))" lines {"wrdata rejection.txt rejection"}}
    psrr_fast_hot {bench psrr corner ss_hot range fast anchor "let rejection = -20*log10(mag(v(vout)))" lines {"wrdata rejection.txt rejection"}}
    noise {bench noise corner tt range fast anchor "noise v(vout) v_ref_source dec 40 100 1meg" lines {"setplot noise1" "wrdata density.txt onoise_spectrum"}}
    startup {bench startup corner tt range fast anchor "tran 10n 100u" lines {"wrdata startup_{$resistive}.txt v(vout) v(vin)"}}
}

proc relative {path} {
    return [string map [list $::root/ ""] $path]
}

proc required_text {path hint} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no [relative $path] ($hint)"
    }
    return [read_file $path]
}

# a deck with lines added after its anchor line, which must appear once
proc add_lines {deck anchor lines} {
    set out {}
    set found 0
    foreach line [split $deck \n] {
        lappend out $line
        if {[string trim $line] eq $anchor} {
            lappend out {*}$lines
            incr found
        }
    }
    if {$found != 1} {
        error "$found lines \"$anchor\" in the deck, expected one"
    }
    return [join $out \n]
}

proc corner_settings {corners name range} {
    if {![dict exists $corners $name]} {
        error "no corner $name in signoff/ldo.limits.toml"
    }
    set corner [dict get $corners $name]
    return [dict create corner [dict get $corner process] passives [dict get $corner passives] \
        temp [dict get $corner temp] vin [dict get $corner vdd] rng [dict get {slow 0 fast 1} $range] \
        swaps [extracted_swaps]]
}

proc prepare_plot_run {name run corners} {
    global work
    set folder $work/$name
    file delete -force $folder
    set bench [dict get $run bench]
    prepare_deck $bench [corner_settings $corners [dict get $run corner] [dict get $run range]] $folder
    set deck [add_lines [read_file $folder/deck.sp] .control {"set wr_singlescale" "set wr_vecnames"}]
    if {[catch {add_lines $deck [dict get $run anchor] [dict get $run lines]} deck]} {
        error "benches/$bench.sp: $deck"
    }
    write_file $folder/deck.sp $deck
    return [list $folder {ngspice -b deck.sp} $folder/run.log]
}

# every ngspice job side by side: the plot benches and a comparison worker a corner
proc run_benches {corners} {
    global root work plot_runs step_run parallel_runs
    file mkdir $work $root/build/compare
    set runs {}
    foreach name [dict keys $corners] {
        dict set runs step_$name [dict merge $step_run [dict create corner $name]]
    }
    set runs [dict merge $runs $plot_runs]
    # the comparison workers are the longest jobs, so they start first
    set jobs {}
    set names {}
    foreach name [dict keys $corners] {
        file delete -force $root/build/compare/$name/figures.txt
        lappend jobs [list $root [list [info nameofexecutable] $root/scripts/compare.tcl -corner $name] \
            $root/build/compare/$name.log]
        lappend names compare $name
    }
    foreach {name run} $runs {
        lappend jobs [prepare_plot_run $name $run $corners]
        lappend names plot $name
    }
    set statuses [run_pool $jobs $parallel_runs]

    set figures {}
    set comparison {}
    foreach {kind name} $names status $statuses {
        if {$kind eq "plot"} {
            set bench [dict get $runs $name bench]
            set log [finished_log $bench $work/$name $status "ngspice exited with an error"]
            dict set figures $name [bench_values $log [dict get $::bench_figures $bench]]
        } else {
            set folder $root/build/compare/$name
            if {$status || [catch {read_corner_figures $folder/figures.txt} values]} {
                set log [split [string trim [read_file $root/build/compare/$name.log]] \n]
                error "comparison at $name failed: [lindex $log end]; see build/compare/$name.log"
            }
            dict set comparison $name $values
        }
    }
    return [list $figures $comparison]
}

# plots

proc gnuplot_preamble {name {height 440}} {
    return [join [list \
        "set terminal png size 800,$height font \"DejaVu Sans,10\" noenhanced notruecolor" \
        "set output \"$name.png\"" \
        "set grid lc rgb \"#d8d8d8\"" \
        "set key top right box lc rgb \"#a0a0a0\""] \n]
}

proc gnuplot {name script {height 440}} {
    global work
    write_file $work/$name.gp "[gnuplot_preamble $name $height]\n$script\n"
    set here [pwd]
    cd $work
    set status [catch {exec gnuplot $name.gp 2>@1} message]
    cd $here
    if {$status} {
        error "gnuplot failed on $name.gp: $message"
    }
    if {![file exists $work/$name.png]} {
        error "gnuplot wrote no $name.png"
    }
    return $work/$name.png
}

proc step_plot {corners} {
    global colours
    set panels {}
    foreach {edge title key} {20 "0.5 to 10 mA in 100 ns" bottom 30 "10 to 0.5 mA in 100 ns" top} {
        set curves {}
        foreach name $corners {
            lappend curves "\"step_$name/step.txt\" every ::1 using (\$1*1e6 - $edge):2 with lines lw 2 lc rgb \"[dict get $colours $name]\" title \"$name\""
        }
        lappend panels "set title \"$title\"" "set key $key right" "plot [join $curves {, }]"
    }
    return [join [concat {
        "set multiplot layout 1,2"
        "set xlabel \"time after the edge (us)\""
        "set ylabel \"vout (V)\""
        "set xrange [-0.2:2]"
    } $panels {"unset multiplot"}] \n]
}

proc loop_plot {light full} {
    set curves {}
    foreach {step title colour} [list $light "0.05 mA" #1f5fbf $full "10 mA" #c83232] {
        lappend curves [list "loop/loop_$step.txt" $title $colour]
    }
    set lines {
        "set multiplot layout 2,1"
        "set logscale x"
        "set format x \"%.0s%c\""
        "set xrange [1:1e9]"
        "set lmargin 10"
    }
    foreach {column label} {2 "loop gain (dB)" 3 "loop phase (deg)"} {
        set plots {}
        foreach curve $curves {
            lassign $curve path title colour
            lappend plots "\"$path\" every ::1 using 1:$column with lines lw 2 lc rgb \"$colour\" title \"$title\""
        }
        lappend lines "set ylabel \"$label\"" "set xlabel \"frequency (Hz)\"" "plot [join $plots {, }]"
    }
    lappend lines "unset multiplot"
    return [join $lines \n]
}

proc rejection_plot {} {
    return [join {
        "set logscale x"
        "set format x \"%.0s%c\""
        "set xlabel \"frequency (Hz)\""
        "set ylabel \"supply rejection (dB)\""
        "set key bottom left"
        "plot \"psrr_slow/rejection.txt\" every ::1 using 1:2 with lines lw 2 lc rgb \"#1f5fbf\" title \"slow range, 2 mA, tt\", \\"
        "     \"psrr_fast/rejection.txt\" every ::1 using 1:2 with lines lw 2 lc rgb \"#c83232\" title \"fast range, 10 mA, tt\", \\"
        "     \"psrr_slow_hot/rejection.txt\" every ::1 using 1:2 with lines lw 2 dt 2 lc rgb \"#1f5fbf\" title \"slow range, 2 mA, ss_hot\", \\"
        "     \"psrr_fast_hot/rejection.txt\" every ::1 using 1:2 with lines lw 2 dt 2 lc rgb \"#c83232\" title \"fast range, 10 mA, ss_hot\""
    } \n]
}

proc noise_plot {} {
    return [join {
        "set logscale xy"
        "set format x \"%.0s%c\""
        "set xlabel \"frequency (Hz)\""
        "set ylabel \"output noise (nV/sqrt(Hz))\""
        "unset key"
        "plot \"noise/density.txt\" every ::1 using 1:($2*1e9) with lines lw 2 lc rgb \"#1f5fbf\" notitle"
    } \n]
}

proc startup_plot {} {
    return [join {
        "set xlabel \"time (us)\""
        "set ylabel \"voltage (V)\""
        "set xrange [0:20]"
        "set yrange [0:2]"
        "set key bottom right"
        "plot \"startup/startup_0.txt\" every ::1 using ($1*1e6):3 with lines lw 2 lc rgb \"#808080\" title \"vin\", \\"
        "     \"startup/startup_0.txt\" every ::1 using ($1*1e6):2 with lines lw 2 lc rgb \"#1f5fbf\" title \"vout, 0.05 mA\", \\"
        "     \"startup/startup_1.txt\" every ::1 using ($1*1e6):2 with lines lw 2 lc rgb \"#c83232\" title \"vout, 10 mA resistive\""
    } \n]
}

proc model_step_plot {folder} {
    return [join [list \
        "set datafile separator \",\"" \
        "set xlabel \"time (us)\"" \
        "set ylabel \"vout (V)\"" \
        "set key bottom right" \
        "plot \"$folder/step_transistors.csv\" skip 1 using (\$1*1e6):2 with lines lw 2 lc rgb \"#c83232\" title \"transistors\", \\" \
        "     \"$folder/step_model.csv\" skip 1 using (\$1*1e6):2 with lines lw 2 dt 2 lc rgb \"#1f5fbf\" title \"model\""] \n]
}

proc readout_plot {folder} {
    return [join [list \
        "set datafile separator \",\"" \
        "set xlabel \"pulse\"" \
        "set ylabel \"dip below the settled output (mV)\"" \
        "set yrange \[0:*\]" \
        "unset key" \
        "plot \"$folder/readout.csv\" skip 1 using 1:2 with points pt 7 ps 0.4 lc rgb \"#1f5fbf\" notitle"] \n]
}

# model run

# name = value lines, where a line of another form or a value that is no number fails
proc parse_assignments {text source} {
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] || ![is_number $value]} {
            error "unreadable line $number in $source: $line"
        }
        dict set values $name $value
    }
    if {![dict size $values]} {
        error "$source holds no figures"
    }
    return $values
}

# a header line, then rows of numbers separated by commas, each with the given count of fields
proc parse_series {text source count} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "$source holds no rows"
    }
    set header [split [lindex $lines 0] ,]
    if {[llength $header] != $count || [is_number [string trim [lindex $header 0]]]} {
        error "$source has no header of $count fields"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != $count} {
            error "unreadable line $number in $source: $line"
        }
        foreach field $fields {
            if {![is_number [string trim $field]]} {
                error "unreadable line $number in $source: $line"
            }
        }
        lappend rows $fields
    }
    return $rows
}

# the one figure whose name matches, with the unit from its last word
proc figure_like {values pattern} {
    set names [lsearch -all -inline -regexp [dict keys $values] $pattern]
    if {[llength $names] != 1} {
        error "[llength $names] model figures match $pattern, expected one"
    }
    set name [lindex $names 0]
    return [list $name [dict get $values $name] [lindex [split $name _] end]]
}

set model_figures {undershoot_model_mv undershoot_transistors_mv model_err_pct overshoot_model_mv
    overshoot_transistors_mv model_overshoot_err_pct readout_pulses readout_worst_dip_mv readout_settled_err_mv}

proc read_model {folder} {
    global model_figures
    set source [relative $folder]/figures.txt
    set values [parse_assignments [required_text $folder/figures.txt "run make model"] $source]
    foreach name $model_figures {
        if {![dict exists $values $name]} {
            error "$source has no $name"
        }
    }
    set model [dict create figures $values]
    dict set model width [figure_like $values {^readout_.*width}]
    dict set model period [figure_like $values {^readout_.*period}]
    set fitted {}
    dict for {name value} $values {
        if {$name ni $model_figures && $name ne [lindex [dict get $model width] 0]
                && $name ne [lindex [dict get $model period] 0]} {
            lappend fitted $name $value
        }
    }
    if {![llength $fitted]} {
        error "$source has no fitted parameters"
    }
    dict set model fitted $fitted

    foreach name {step_model step_transistors} {
        set rows [parse_series [required_text $folder/$name.csv "run make model"] [relative $folder]/$name.csv 2]
        if {[llength $rows] < 10} {
            error "[relative $folder]/$name.csv holds [llength $rows] points"
        }
    }
    set dips [parse_series [required_text $folder/readout.csv "run make model"] [relative $folder]/readout.csv 2]
    if {[llength $dips] != [dict get $values readout_pulses]} {
        error "[relative $folder]/readout.csv holds [llength $dips] pulses, figures.txt [dict get $values readout_pulses]"
    }
    return $model
}

# cases outside the specification

set outside_header case,condition,corner,vout_during_v,vout_peak_v,vout_after_v,recovers,hazard

proc parse_outside {text source} {
    global outside_header
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "# written by make outside (scripts/outside.tcl)"} {
        error "$source does not begin with its generator line"
    }
    if {[lindex $lines 1] ne $outside_header} {
        error "$source has no header $outside_header"
    }
    set cases {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 8} {
            error "unreadable line $number in $source: $line"
        }
        lassign $fields name condition corner during peak after recovers hazard
        if {![numeric_words [list $during $peak $after] 3]} {
            error "unreadable line $number in $source: $line"
        }
        if {$recovers ni {yes no}} {
            error "unreadable line $number in $source: $line"
        }
        if {$name eq ""} {
            error "unreadable line $number in $source: $line"
        }
        lappend cases [dict create case $name condition $condition corner $corner during $during \
            peak $peak after $after recovers $recovers hazard $hazard]
    }
    if {![llength $cases]} {
        error "$source holds no cases"
    }
    return $cases
}

# signoff/pending as key -> reason
proc parse_pending {text} {
    set pending {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "unreadable line in signoff/pending: $line"
        }
        dict set pending $key $reason
    }
    return $pending
}

# sign-off reports

# [[spec]] rows of a configuration and of the files it includes, in the order that its report lists them
proc config_rows {path} {
    global root
    set text [required_text $root/$path "a sign-off configuration"]
    set rows {}
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set rows [config_rows $included]
    }
    foreach table [read_tables $root/$path spec] {
        set row [dict create file $path]
        foreach key {name about figure} {
            if {![dict exists $table $key]} {
                error "a \[\[spec\]\] row in $path has no $key"
            }
            dict set row $key [dict get $table $key]
        }
        lappend rows $row
    }
    return $rows
}

# spec/values.csv as name -> list of {where value netlist}
proc parse_values {text source} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$source has no header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "unreadable line $number in $source: $line"
        }
        lassign $fields name where value unit netlist
        if {$name eq "" || $where eq "" || ![is_number $value] || $netlist eq ""} {
            error "unreadable line $number in $source: $line"
        }
        dict lappend values $name [list $where $value $netlist]
    }
    if {![dict size $values]} {
        error "$source holds no values"
    }
    return $values
}

set table_header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"

# spec/table.md as a list of rows, each {about limit worst unit where least greatest status}
proc parse_table {text source} {
    global table_header
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne $table_header} {
        error "$source has no header $table_header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [lrange [split $line |] 1 end-1]
        if {![string match |*| $line] || [llength $cells] != 8} {
            error "unreadable line $number in $source: $line"
        }
        set row {}
        foreach key {about limit worst unit where least greatest status} cell $cells {
            dict set row $key [string trim $cell]
        }
        lappend rows $row
    }
    return $rows
}

# one report: its verdict, its configuration's rows joined with the table and the values by name,
# and the report's own checks
proc read_report {name} {
    global root
    set folder $root/build/signoff/$name
    set hint "run make test, or signoff run signoff/$name.toml"
    set source [relative $folder]
    set text [required_text $folder/report.json $hint]
    if {[catch {json::json2dict $text} report]} {
        error "unreadable $source/report.json: $report"
    }
    foreach key {verdict figures checks} {
        if {![dict exists $report $key]} {
            error "$source/report.json has no $key"
        }
    }
    if {![dict exists $report checks spec items]} {
        error "$source/report.json has no spec check"
    }
    set table [parse_table [required_text $folder/spec/table.md $hint] $source/spec/table.md]
    set values [parse_values [required_text $folder/spec/values.csv $hint] $source/spec/values.csv]

    set items {}
    foreach item [dict get $report checks spec items] {
        dict set items [dict get $item name] $item
    }
    set config [config_rows signoff/$name.toml]
    if {[llength $config] != [llength $table]} {
        error "$source/spec/table.md has [llength $table] rows and signoff/$name.toml [llength $config]"
    }
    set rows {}
    foreach row $config line $table {
        if {[dict get $row about] ne [dict get $line about]} {
            error "$source/spec/table.md does not follow signoff/$name.toml at [dict get $row name]"
        }
        set row [dict merge $line $row]
        set row_name [dict get $row name]
        dict set row values {}
        if {[dict exists $values $row_name]} {
            dict set row values [dict get $values $row_name]
        }
        if {[dict exists $items $row_name pending]} {
            dict set row pending [dict get $items $row_name pending]
        }
        lappend rows $row
    }
    return [dict create name $name verdict [dict get $report verdict] rows $rows report $report]
}

proc drawn_leaves {} {
    global root
    if {![regexp {(?n)^cells\s*=\s*\[([^\]]*)\]} [read_file $root/signoff/core.toml] -> listed]} {
        error "no cells list in signoff/core.toml"
    }
    return [regexp -all -inline {[A-Za-z_]\w*} $listed]
}

# the view of a whole-circuit row: the drawn leaves are extracted unless the report lists one of them
# among the leaves it simulated from their SPICE netlists
proc circuit_view {report} {
    set notes {}
    if {[dict exists $report checks spec notes]} {
        set notes [dict get $report checks spec notes]
    }
    foreach note $notes {
        if {[regexp {^(.*): simulated from the SPICE netlist, with no layout extracted$} $note -> cells]} {
            foreach cell [drawn_leaves] {
                if {$cell in [split [string map {" " ""} $cells] ,]} {
                    return schematic
                }
            }
        }
    }
    return "extracted leaves"
}

proc figure_tag {row netlist view} {
    if {[lindex [split [dict get $row figure] .] 0] eq "model"} {
        return model
    }
    switch -- $netlist {
        layout {return extracted}
        schematic - configured {return $view}
    }
    error "row [dict get $row name] has a value on an unknown netlist $netlist"
}

# {low high} of a limit such as "at least 1.365, at most 1.435", empty on an open side
proc limit_bounds {text} {
    set low ""
    set high ""
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> value] && [is_number $value]} {
            set low $value
        } elseif {[regexp {^at most (\S+)$} $part -> value] && [is_number $value]} {
            set high $value
        } else {
            error "unreadable limit: $text"
        }
    }
    return [list $low $high]
}

# how far a value lies inside its limits, negative outside
proc margin {value bounds} {
    lassign $bounds low high
    set margins {}
    if {$low ne ""} {
        lappend margins [expr {$value - $low}]
    }
    if {$high ne ""} {
        lappend margins [expr {$high - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# least, worst at the typical corner, and greatest of {where value ...} entries. The worst is the one
# nearest a limit, and a row that never ran at that corner has no typical value.
proc spread {entries bounds {typical tt}} {
    if {![llength $entries]} {
        error "no values"
    }
    set least ""
    set greatest ""
    set worst ""
    foreach entry $entries {
        lassign $entry where value
        if {![is_number $value]} {
            error "not a number: $value"
        }
        if {$least eq "" || $value < $least} {
            set least $value
        }
        if {$greatest eq "" || $value > $greatest} {
            set greatest $value
        }
        if {[string trimright [lindex [split $where] 0] ,] eq $typical
                && ($worst eq "" || [margin $value $bounds] < [margin $worst $bounds])} {
            set worst $value
        }
    }
    return [list $least $worst $greatest]
}

proc shown {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %.5g $value]
}

proc condition_words {where} {
    set words {}
    foreach word [split $where] {
        set comma [expr {[string index $word end] eq "," ? "," : ""}]
        set word [string trimright $word ,]
        if {[regexp {^rng=([01])$} $word -> range]} {
            set word [lindex {slow fast} $range]
        } elseif {[regexp {^vdd=(\S+)$} $word -> volts]} {
            set word "[format %.2f $volts] V"
        } elseif {[regexp {^temp=(\S+)$} $word -> degrees]} {
            set word "$degrees C"
        }
        lappend words $word$comma
    }
    return [join $words]
}

proc limit_words {text unit} {
    lassign [limit_bounds $text] low high
    if {$low ne "" && $high ne ""} {
        return "$low to $high $unit"
    }
    return "$text $unit"
}

proc status_words {row} {
    set status [string map {" on the schematic" ""} [dict get $row status]]
    if {[dict exists $row pending]} {
        append status ", pending"
    }
    return $status
}

# one table row: parameter, least, worst at tt, greatest, unit, limit, where the worst lies, status, source
proc characteristic_row {row run view} {
    set unit [dict get $row unit]
    set entries [dict get $row values]
    if {![llength $entries]} {
        return [list [dict get $row about] "" "" "" $unit [limit_words [dict get $row limit] $unit] "" \
            [status_words $row] $run]
    }
    lassign [spread $entries [limit_bounds [dict get $row limit]]] least typical greatest
    set tags {}
    foreach entry $entries {
        set tag [figure_tag $row [lindex $entry 2] $view]
        if {$tag ni $tags} {
            lappend tags $tag
        }
    }
    return [list [dict get $row about] [shown $least] [shown $typical] [shown $greatest] $unit \
        [limit_words [dict get $row limit] $unit] [condition_words [dict get $row where]] \
        [status_words $row] "$run, [join $tags { and }]"]
}

# README parts that the datasheet shares

proc readme_diagram {text} {
    if {![regexp {```\n(.*?)\n```} $text -> diagram]} {
        error "README.md has no block diagram"
    }
    return $diagram
}

# the rows of the markdown table under a README heading
proc readme_table {text heading} {
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "## *" $line]} {
            set inside [expr {$line eq "## $heading"}]
            continue
        }
        if {$inside && [string match |*| $line] && ![string match |---* $line]} {
            set cells {}
            foreach cell [lrange [split $line |] 1 end-1] {
                lappend cells [string trim $cell]
            }
            lappend rows $cells
        }
    }
    if {[llength $rows] < 2} {
        error "README.md has no table under $heading"
    }
    return $rows
}

# text

proc wrap {text {indent ""}} {
    set lines {}
    set line $indent
    foreach word [split $text] {
        if {$word eq ""} {
            continue
        }
        if {$line ne $indent && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $indent
        }
        if {$line eq $indent} {
            append line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return "[join $lines \n]\n"
}

proc heading {title mark} {
    return "$title\n[string repeat $mark [string length $title]]\n"
}

proc figure_block {png caption} {
    return ".. figure:: $png\n\n[wrap $caption {   }]"
}

proc literal_block {text} {
    set lines {}
    foreach line [split $text \n] {
        lappend lines [string trimright "   $line"]
    }
    return "::\n\n[join $lines \n]\n"
}

proc percent_range {values} {
    return "[format %.0f [tcl::mathfunc::min {*}$values]] to [format %.0f [tcl::mathfunc::max {*}$values]]%"
}

# phase margin of each load of the stb run, from its log lines
proc load_margins {log} {
    set margins {}
    foreach {line step margin} [regexp -all -inline -line {^load step (\d+): pm (\S+) deg} $log] {
        dict set margins $step $margin
    }
    return $margins
}

# sections

set characteristic_header {Parameter Min Typ Max Unit Limit "Worst at" Status From}

proc characteristic_tables {report config_file} {
    set run "signoff run signoff/[dict get $report name].toml"
    set view [circuit_view [dict get $report report]]
    set groups {}
    foreach row [dict get $report rows] {
        dict lappend groups [expr {[dict get $row file] eq $config_file ? "own" : "locked"}] \
            [characteristic_row $row $run $view]
    }
    return $groups
}

proc verdict_words {report} {
    set run "``signoff run signoff/[dict get $report name].toml``"
    switch -- [dict get $report verdict] {
        PASS {return "$run ends with SIGNOFF PASS."}
        OPEN {return "$run ends with SIGNOFF OPEN, so every check that it fails stands in signoff/pending (see Not met)."}
    }
    error "[dict get $report name] report ends with SIGNOFF [dict get $report verdict]"
}

proc goal_words {report} {
    set report_data [dict get $report report]
    if {![dict exists $report_data checks goals items]} {
        error "build/signoff/[dict get $report name]/report.json has no goals check"
    }
    set words {}
    foreach item [dict get $report_data checks goals items] {
        if {[dict get $item name] ne "vout_total_error"} {
            continue
        }
        if {![regexp {^(\S+) \(at most (\S+)\)$} [dict get $item text] -> value limit] || ![is_number $value]} {
            error "unreadable goal vout_total_error: [dict get $item text]"
        }
        lappend words "The output error goal, the larger offset of the output from 1.400 V plus 3 sigma of\
            mismatch, reaches [format %.1f [expr {1000 * $value}]] mV over the four corners against\
            [format %.0f [expr {1000 * $limit}]] mV ([dict get $item status], signoff run\
            signoff/[dict get $report name].toml, extracted leaves)."
    }
    if {![llength $words]} {
        error "build/signoff/[dict get $report name]/report.json has no goal vout_total_error"
    }
    return [join $words]
}

proc layout_rows {core} {
    set report [dict get $core report]
    set rows {}
    foreach cell [drawn_leaves] {
        set row [list $cell]
        if {![dict exists $report figures $cell.area_um2] || ![dict exists $report figures $cell.wiring_fF]} {
            error "build/signoff/core/report.json has no area or wiring of $cell"
        }
        lappend row [format %.0f [dict get $report figures $cell.area_um2]]
        foreach check {drc lvs} {
            set found ""
            if {[dict exists $report checks $check items]} {
                foreach item [dict get $report checks $check items] {
                    if {[dict get $item name] eq $cell} {
                        set found "[dict get $item text] ([dict get $item status])"
                    }
                }
            }
            if {$found eq ""} {
                error "build/signoff/core/report.json has no $check item for $cell"
            }
            lappend row $found
        }
        lappend row [format %.0f [dict get $report figures $cell.wiring_fF]]
        lappend rows $row
    }
    return $rows
}

# each leaf's area and the total against the architecture's budget for the five leaves
proc area_rows {layout} {
    set budget 30000.0
    set rows {}
    set total 0.0
    foreach row $layout {
        set area [lindex $row 1]
        set total [expr {$total + $area}]
        lappend rows [list [lindex $row 0] $area [format "%.1f%%" [expr {100.0 * $area / $budget}]]]
    }
    lappend rows [list "Total, against [format %.0f $budget] um2" [format %.0f $total] \
        [format "%.1f%%" [expr {100.0 * $total / $budget}]]]
    return $rows
}

# the model's undershoot and overshoot error at each corner, with the undershoot row's limit
proc agreement_rows {ldo corners} {
    set found {}
    foreach row [dict get $ldo rows] {
        set name [dict get $row name]
        if {$name ni {model_agreement model_overshoot_agreement}} {
            continue
        }
        dict set found $name limit [limit_words [dict get $row limit] [dict get $row unit]]
        foreach entry [dict get $row values] {
            lassign $entry where value
            dict set found $name [lindex [split $where] 0] $value
        }
    }
    set rows {}
    foreach corner [dict keys $corners] {
        set line [list $corner]
        foreach name {model_agreement model_overshoot_agreement} {
            if {![dict exists $found $name]} {
                error "signoff/ldo.toml has no row $name"
            }
            if {![dict exists $found $name $corner]} {
                error "build/signoff/ldo/spec/values.csv has no $name at $corner"
            }
            lappend line [format %.1f [dict get $found $name $corner]]
        }
        lappend rows [concat $line [list [dict get $found model_agreement limit]]]
    }
    return $rows
}

proc outside_words {cases} {
    global hazard_volts
    set rows {}
    set hazards {}
    foreach case $cases {
        lappend rows [list [dict get $case case] [dict get $case condition] [dict get $case corner] \
            [format %.3f [dict get $case during]] [format %.3f [dict get $case peak]] \
            [format %.3f [dict get $case after]] [dict get $case recovers] \
            [expr {[dict get $case hazard] eq "" ? "none" : [dict get $case hazard]}]]
        set highest [tcl::mathfunc::max [dict get $case during] [dict get $case peak] [dict get $case after]]
        if {([dict get $case hazard] ne "") != ($highest > $hazard_volts)} {
            error "doc/outside.csv: case [dict get $case case] [expr {[dict get $case hazard] eq "" ? "names no hazard" : "names a hazard"}] with vout up to [format %.3f $highest] V"
        }
        if {$highest > $hazard_volts} {
            lappend hazards "In the case [dict get $case case] ([dict get $case condition], [dict get $case corner])\
                vout reaches [format %.3f $highest] V, above the $hazard_volts V upper limit of the output."
        }
    }
    if {![llength $hazards]} {
        lappend hazards "No case drives vout above $hazard_volts V."
    }
    return [list $rows [join $hazards]]
}

proc pending_rows {ldo core pending} {
    set rows {}
    set listed {}
    foreach report [list $ldo $core] {
        foreach row [dict get $report rows] {
            set key [dict get $report name]:spec:[dict get $row name]
            set missed [string match missed* [dict get $row status]]
            if {![dict exists $pending $key] && !$missed} {
                continue
            }
            set reached ""
            if {[dict get $row worst] ne ""} {
                set reached "[dict get $row worst] [dict get $row unit] at [condition_words [dict get $row where]]"
            }
            set reason [expr {[dict exists $pending $key] ? [dict get $pending $key] : "stretch row, gates nothing"}]
            lappend rows [list [dict get $row about] $reached [limit_words [dict get $row limit] [dict get $row unit]] $reason]
            lappend listed $key
        }
    }
    dict for {key reason} $pending {
        if {$key ni $listed} {
            lappend rows [list $key "" "" $reason]
        }
    }
    return $rows
}

proc document {parts} {
    global characteristic_header
    dict with parts {}
    set extracted "with every leaf extracted from its layout"
    set text ""

    append text [heading "slofast-ldo datasheet" =] \n
    append text [wrap "slofast-ldo is an output-capacitorless low-dropout regulator on SKY130 for the analog supply\
        of a CMOS image sensor. It makes 1.400 V within 35 mV, untrimmed, from a 1.70 to 1.95 V rail, and recovers\
        from bursts of column loads with only the 100 pF of on-chip load capacitance. A static pin selects the slow\
        range (0.05 to 2 mA, standby) or the fast range (0.05 to 10 mA, readout)."] \n
    append text [wrap "The error amplifier is a current-mirror OTA on an nfet_01v8_lvt pair with a cross-coupled\
        PMOS gain-boost load. It drives the gate (pg) of a segmented pfet_01v8 pass device, a res_high_po divider\
        returns half of the output to it, and a Miller network from pg to vout (Cc with Rz, and a direct Cd) splits\
        the poles. Two added tail transistors close positive-feedback loops that carry a fraction of a microampere\
        at balance. A follower holds each sensing node about 0.1 V below the gate voltage at which its tail carries\
        1 uA, from a replica of the added tail biased from ibn. Once one side of the amplifier carries more than 1.5\
        times the other side's current, that side's sensing diode conducts, the tail current regenerates, and the\
        amplifier pushes or pulls extra current at pg until the loop's gain falls or a series limit caps it. The\
        preload's switch ramps over some 100 ns when the range changes. The fast range adds a 30 uA preload at vout, which keeps the pass device out of deep weak\
        inversion, and raises the amplifier's bias by a sixth."] \n
    append text [literal_block $diagram] \n

    append text [heading Pins -] \n
    append text [list_table Pins [lindex $pins 0] [lrange $pins 1 end]] \n

    append text [heading "Operating conditions" -] \n
    append text [list_table "Operating conditions" {Parameter Min Typ Max Unit} {
        {"Input supply, vin" 1.70 1.80 1.95 V}
        {"Temperature" -20 27 85 C}
        {"Load current, slow range" 0.05 "" 2 mA}
        {"Load current, fast range" 0.05 "" 10 mA}
        {"Reference, vref" "" 0.700 "" V}
        {"Bias current sunk at ibias" "" 1.00 "" uA}
        {"Load capacitance at vout, on chip" "" 100 "" pF}
    }] \n
    append text [wrap "Every testbench drives vref from 0.700 V through 10 kOhm with 1 pF at the pin, ibias from\
        1.00 uA with 10 MOhm and 1 pF in parallel, vin through 0.1 Ohm and range through 1 kOhm. The load capacitance\
        is a cap_mim_m3_1 of 100 pF. The range pin is static and is changed only between modes (0 V selects the slow\
        range, vin the fast range)."] \n
    set corner_rows {}
    dict for {name corner} $corners {
        lappend corner_rows [list $name [dict get $corner process] "[format %.2f [dict get $corner vdd]] V" \
            "[dict get $corner temp] C" [dict get $corner passives]]
    }
    append text [wrap "Sign-off runs four corners. Sign-off runs each row at all four unless the\
        row names fewer, and a row with samples over 30 fixed-seed mismatch samples."] \n
    append text [list_table "Corners" {Corner Process vin Temperature Passives} $corner_rows] \n
    append text [wrap "Fast transistors at 85 C are inside the operating conditions but not among these corners.\
        The output is highest there (slow range, light load, 1.95 V), above the highest value given here."] \n

    append text [heading "Electrical characteristics" -] \n
    append text [wrap "Every figure below is from ``signoff run signoff/ldo.toml`` $extracted by Magic\
        (capacitance only), each transistor's parallel fingers joined into one instance by scripts/fingers.tcl, and\
        the wire loads between the blocks estimated in spice/ldo_loop.spice (40 fF on pg, 15 fF on ibn, vref and fb,\
        60 fF on vout and 0.15 Ohm on each rail), since no top cell joins the leaves yet. The tables call this view\
        the extracted leaves. Min and Max span every corner, condition and mismatch sample of a row, Typ is the\
        worst value at tt, and Worst at names the condition of the value that the row is judged on. A row with a\
        statistic over its samples (3 sigma about the mean, or sigma) lists the statistic in place of the samples.\
        Stretch rows gate nothing."] \n
    append text [wrap "[verdict_words $ldo] [verdict_words $core]"] \n
    set ldo_groups [characteristic_tables $ldo signoff/ldo.toml]
    append text [list_table "Rows of the specification" $characteristic_header [dict get $ldo_groups locked]] \n
    append text [wrap "During the 1 us fall itself the output moves several times further than its settled change,\
        and no row limits that excursion."] \n
    append text [list_table "Rows of the design reviews" $characteristic_header [dict get $ldo_groups own]] \n
    append text [wrap [goal_words $ldo]] \n
    set core_groups [characteristic_tables $core signoff/core.toml]
    append text [wrap "Each drawn leaf has its own rows, on that extracted leaf alone at the four corners\
        (``signoff run signoff/core.toml``)."] \n
    append text [list_table "Rows of the drawn leaves" $characteristic_header [dict get $core_groups own]] \n

    append text [heading "Layout" -] \n
    append text [wrap "Every leaf is drawn in Magic by its own script in layout/ with the PDK's device generators.\
        ``signoff run signoff/core.toml`` runs DRC (Magic and KLayout), LVS against the xschem netlists with netgen,\
        and extraction of capacitance."] \n
    append text [list_table "Drawn leaves (signoff run signoff/core.toml, extracted)" \
        {Cell "Area (um2)" DRC LVS "Wiring capacitance (fF)"} $layout] \n
    append text [list_table "Area (signoff run signoff/core.toml)" {Cell "Area (um2)" "Share of the budget"} \
        [area_rows $layout]] \n
    append text [figure_block leaves_layout.png "The five leaves side by side at one scale, from the GDS that\
        ``make extracted`` writes (layout/leaves.py in KLayout). They are not yet joined by a top cell."] \n
    append text [figure_block ldo_pass_layout.png "ldo_pass (layout/ldo_pass.tcl). The 16 segments stand in one row\
        with the pg bus above and below it, every drain climbs to the vout rail at the top and every source drops\
        to the vin rail at the bottom, each rail in metal2 and metal3, inside an n-tap ring on vin and a p-tap ring\
        on gnd."] \n
    append text [figure_block ldo_ea_layout.png "ldo_ea (layout/ldo_ea.tcl). The pfets share the n-well on vin\
        at the top, the input pair is the row of tall fingers on the left (A A B B B B A A with a dummy at each\
        end), the added tails and their series limits stand under the sensing diodes on the right, and the fixed\
        tail and the ibn diode are the two rows at the bottom."] \n
    append text [figure_block ldo_miller_layout.png "ldo_miller (layout/ldo_miller.tcl). Cd and Rz share the\
        left column and the two Cc units stand in a row to its right, every bottom plate on vout."] \n
    append text [figure_block ldo_divider_layout.png "ldo_divider (layout/ldo_divider.tcl). The 32 units of\
        both strings are interleaved A B B A in one row with a shorted dummy at each end, inside the guard ring on\
        gnd, and Cff stands to the right beside fb."] \n
    append text [figure_block ldo_bias_layout.png "ldo_bias (layout/ldo_bias.tcl). The pfet mirror\
        is one row at the top, R R O O F F F O O R R between the cascode bias diode and the soft-start source, with\
        its cascodes in the same order below it. The five rows of nfet units hold the 30 preload fingers point\
        symmetric about m_in at the centre of the middle row, and the ramp capacitor, the range inverter and the\
        switches stand at the right end."] \n

    append text [heading "Typical characteristics" -] \n
    append text [wrap "The plots are from copies of the sign-off testbenches that ``make datasheet`` runs $extracted,\
        as ``make sim VIEW=extracted`` runs them, at tt unless a corner is named. Each copy adds only wrdata lines\
        to its control block, so it prints the same figures as the testbench, and the captions quote them."] \n
    set steps {}
    foreach name [dict keys $corners] {
        set values [dict get $figures step_$name]
        lappend steps "$name [format %.1f [dict get $values undershoot]] / [format %.1f [dict get $values overshoot]] mV"
    }
    append text [figure_block load_step.png "Fast-range load step, 0.5 to 10 mA and back with 100 ns edges, at\
        the four corners (benches/step_fast.sp, make datasheet, extracted leaves). Undershoot / overshoot: [join $steps {, }]."] \n
    set margins [load_margins $stb_log]
    foreach step {0 5} {
        if {![dict exists $margins $step]} {
            error "the stb run printed no phase margin at load step $step"
        }
    }
    append text [figure_block loop_gain.png "Main loop gain and phase at the fb break in the fast range, at 0.05\
        and 10 mA, tt (benches/stb.sp, make datasheet, extracted leaves). The phase margin is\
        [format %.1f [dict get $margins 0]] deg at 0.05 mA and [format %.1f [dict get $margins 5]] deg at 10 mA,\
        and the lowest over the six loads of the run is [format %.1f [dict get $figures loop pm_min]] deg."] \n
    append text [figure_block supply_rejection.png "Supply rejection at full load, tt and ss_hot, the corner\
        with the least (benches/psrr.sp, make datasheet, extracted leaves). At 100 kHz it is\
        [format %.1f [dict get $figures psrr_slow psrr_100k]] dB in the slow range at 2 mA and\
        [format %.1f [dict get $figures psrr_fast psrr_100k]] dB in the fast range at 10 mA at tt, and\
        [format %.1f [dict get $figures psrr_slow_hot psrr_100k]] and\
        [format %.1f [dict get $figures psrr_fast_hot psrr_100k]] dB at ss_hot. At 10 kHz and 1 MHz it is\
        [format %.1f [dict get $figures psrr_slow_hot psrr_10k]] and\
        [format %.1f [dict get $figures psrr_slow_hot psrr_1m]] dB in the slow range at ss_hot."] \n
    append text [figure_block output_noise.png "Output noise density in the fast range at 10 mA, tt, with the\
        reference source's 10 kOhm included (benches/noise.sp, make datasheet, extracted leaves). The noise from\
        100 Hz to 1 MHz is [format %.1f [dict get $figures noise noise_uv]] uVrms."] \n
    append text [figure_block startup.png "Start-up as vin ramps from 0 to 1.80 V in 10 us from 1 us, in the fast\
        range at 0.05 mA and with a 10 mA resistive load, tt (benches/startup.sp, make datasheet, extracted leaves).\
        The output stays within 1.400 V +-35 mV from\
        [format %.1f [dict get $figures startup t_start]] us after the ramp starts, and its highest value is\
        [format %.3f [dict get $figures startup vout_peak]] V while vout follows vin up."] \n

    append text [heading "Comparison without the positive-feedback devices" -] \n
    append text [wrap "``make compare`` runs the fast step at the four corners on the schematic netlists of the\
        design and of three copies of ldo_ea. The first copy lacks every element with a terminal on a net that\
        serves only the loops (the sensing and gate nets of both tails, their series limits, the side copies and\
        any clamp net). The second has its fixed tail scaled until ldo_ea draws the design's supply current\
        from vin at rest in the fast range at 0.5 mA. The third is scaled in the same way after its\
        cross-coupled load is widened from the design's k = [format %.1f $compare_ratio] to k = 0.5, its size before\
        the late bursts set the smaller one. The main loop of every copy is probed at the fb break\
        (benches/stb.sp) in the fast range from 0.05 to 10 mA, and an equal-supply copy is judged against only\
        with at least $compare_limit deg of phase margin. At each corner the advantage is taken against the valid\
        copy with the smaller undershoot, for both edges: $compare_choice. There the design's undershoot is\
        $compare_under below that copy's, and its overshoot $compare_over below."] \n
    append text [list_table "Fast step, 0.5 to 10 mA in 100 ns (make compare, schematic)" \
        [concat [list Corner Figure] [dict values $::circuits]] $comparison_rows] \n
    append text [wrap "The ``compare`` bench of ``signoff run signoff/ldo.toml`` runs the same comparison on the\
        sign-off netlist, with every leaf extracted, and the rows advantage_undershoot and advantage_overshoot\
        judge its advantage against the copy chosen by the same rule: $extracted_choice. Each excursion is\
        given as undershoot / overshoot in mV, with the copy's phase margin."] \n
    append text [list_table "Fast step against the equal-supply copies (signoff run signoff/ldo.toml, extracted leaves)" \
        {Corner Design "Equal supply, k = 0.2" "Equal supply, k = 0.5" "Judged against" "Undershoot advantage (%)"\
        "Overshoot advantage (%)"} $extracted_rows] \n

    append text [heading "Behavioural model" -] \n
    append text [wrap "The real-number SystemVerilog model runs in Verilator. Its amplifier (the class-A stage\
        and both added tails), pass device, passives and ground current are fitted from block simulations at\
        each corner, and the model bench of ``signoff run signoff/ldo.toml`` compares its fast-range\
        undershoot and overshoot with those of the extracted leaves at each corner."] \n
    append text [list_table "Model undershoot and overshoot against the transistors (signoff run signoff/ldo.toml, model and extracted leaves)" \
        {Corner "Undershoot error (%)" "Overshoot error (%)" Limit} $agreement] \n
    set model_values [dict get $model figures]
    append text [wrap "At tt, ``make model CORNER=tt`` gives an undershoot of\
        [format %.1f [dict get $model_values undershoot_model_mv]] mV for the model and\
        [format %.1f [dict get $model_values undershoot_transistors_mv]] mV for the transistors, an error of\
        [format %.1f [dict get $model_values model_err_pct]]%, and an overshoot of\
        [format %.1f [dict get $model_values overshoot_model_mv]] mV against the transistors'\
        [format %.1f [dict get $model_values overshoot_transistors_mv]] mV, an error of\
        [format %.1f [dict get $model_values model_overshoot_err_pct]]%. Both are held to 20%."] \n
    append text [figure_block model_step.png "Fast-range load step at tt, model against transistors (make model\
        CORNER=tt)."] \n
    lassign [dict get $model width] width_name width width_unit
    lassign [dict get $model period] period_name period period_unit
    append text [wrap "The model also records a readout of [format %.0f [dict get $model_values readout_pulses]]\
        column pulses of [shown $width] $width_unit every [shown $period] $period_unit, which is too long for\
        a transistor run in CI. The deepest dip is [format %.1f [dict get $model_values readout_worst_dip_mv]] mV,\
        and the worst settled error [format %.2f [dict get $model_values readout_settled_err_mv]] mV (make model\
        CORNER=tt, model)."] \n
    append text [figure_block readout.png "Dip of vout at each pulse of the readout record, tt (make model\
        CORNER=tt, model)."] \n
    set fitted_rows {}
    foreach {name value} [dict get $model fitted] {
        lappend fitted_rows [list $name [shown $value]]
    }
    append text [list_table "Fitted parameters at tt (make model CORNER=tt)" {Parameter Value} $fitted_rows] \n

    append text [heading "Behaviour outside the specification" -] \n
    lassign $outside outside_rows hazards
    append text [wrap "``make outside`` runs the whole circuit through cases that the specification leaves open\
        and records each in doc/outside.csv: the output during the case, its peak, the output after normal\
        conditions return, and whether it recovers. A hazard is an output above the specification's\
        $::hazard_volts V. $hazards"] \n
    append text [list_table "Cases outside the specification (make outside)" \
        {Case Condition Corner "vout during (V)" "vout peak (V)" "vout after (V)" Recovers Hazard} $outside_rows] \n

    append text [heading "Not met" -] \n
    append text [wrap "These rows and parts are not met or not built. Each pending item stands in signoff/pending\
        with its reason, and a row's figure is its worst value in the last sign-off report."] \n
    append text [list_table "Not met" {Item "Figure reached" Limit Reason} $pending_rows]
    return $text
}

# the copy judged against at each corner, which must exist, as corner -> circuit
proc reference_copies {comparison limit run} {
    set chosen {}
    dict for {name figures} $comparison {
        set circuit [reference_copy $figures $limit]
        if {$circuit eq ""} {
            error "$run at $name: no equal-supply copy reaches $limit deg of phase margin"
        }
        dict set chosen $name $circuit
    }
    return $chosen
}

# which copy serves which corners, in words
proc choice_words {comparison chosen} {
    set groups {}
    dict for {name circuit} $chosen {
        dict lappend groups [format %.1f [dict get $comparison $name $circuit cross_ratio]] $name
    }
    set parts {}
    dict for {ratio names} $groups {
        set corners [expr {[llength $names] > 1 ? "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
            : [lindex $names 0]}]
        lappend parts "k = $ratio at $corners"
    }
    return [join $parts "; "]
}

proc comparison_words {comparison limit} {
    set chosen [reference_copies $comparison $limit "make compare"]
    set under {}
    set over {}
    dict for {name figures} $comparison {
        set circuit [dict get $chosen $name]
        lappend under [advantage_pct [dict get $figures design undershoot] [dict get $figures $circuit undershoot]]
        lappend over [advantage_pct [dict get $figures design overshoot] [dict get $figures $circuit overshoot]]
    }
    set ratio [dict get [lindex [dict values $comparison] 0] design cross_ratio]
    return [list [percent_range $under] [percent_range $over] [choice_words $comparison $chosen] $ratio]
}

# the compare bench of the last sign-off run at each corner, as corner -> circuit -> figure -> value
proc extracted_comparison {corners} {
    global root
    set comparison {}
    foreach name [dict keys $corners] {
        set path $root/build/signoff/ldo/spec/compare/$name/command.log
        set text [required_text $path "run make test, or signoff run signoff/ldo.toml"]
        if {[catch {printed_comparison $text} figures]} {
            error "[relative $path]: $figures"
        }
        dict set comparison $name $figures
    }
    return $comparison
}

proc extracted_rows {comparison limit} {
    set chosen [reference_copies $comparison $limit "the compare bench"]
    set rows {}
    dict for {name figures} $comparison {
        set row [list $name [format "%.1f / %.1f" [dict get $figures design undershoot] [dict get $figures design overshoot]]]
        foreach circuit {wide wide_k05} {
            lappend row [format "%.1f / %.1f, %.1f deg" [dict get $figures $circuit undershoot] \
                [dict get $figures $circuit overshoot] [dict get $figures $circuit pm_min]]
        }
        set circuit [dict get $chosen $name]
        lappend row "k = [format %.1f [dict get $figures $circuit cross_ratio]]"
        foreach figure {undershoot overshoot} {
            lappend row [format %.1f [advantage_pct [dict get $figures design $figure] [dict get $figures $circuit $figure]]]
        }
        lappend rows $row
    }
    return [list $rows [choice_words $comparison $chosen]]
}

proc main {} {
    global root work model_corner
    file mkdir $work
    set corners [read_corners $root/signoff/ldo.limits.toml]

    # inputs, before any run
    set ldo [read_report ldo]
    set core [read_report core]
    set pending [parse_pending [required_text $root/signoff/pending "the pending list"]]
    set outside [outside_words [parse_outside [required_text $root/doc/outside.csv "run make outside"] doc/outside.csv]]
    set model_folder $root/build/model/$model_corner
    set model [read_model $model_folder]
    set readme [required_text $root/README.md "the README"]
    set agreement [agreement_rows $ldo $corners]
    set limit [stability_limit $root/signoff/ldo.limits.toml]
    lassign [extracted_rows [extracted_comparison $corners] $limit] extracted_rows extracted_choice

    # benches and plots
    lassign [run_benches $corners] figures comparison
    gnuplot load_step [step_plot [dict keys $corners]]
    gnuplot loop_gain [loop_plot 0 5] 560
    gnuplot supply_rejection [rejection_plot]
    gnuplot output_noise [noise_plot]
    gnuplot startup [startup_plot]
    set model_relative [string map [list $root/build/ ../] $model_folder]
    gnuplot model_step [model_step_plot $model_relative]
    gnuplot readout [readout_plot $model_relative]
    set leaves [drawn_leaves]
    foreach cell $leaves {
        set gds $root/build/extracted/$cell.gds
        required_text $gds "run make extracted"
        if {[catch {exec klayout -zz -r $root/layout/picture.py -rd gds=$gds -rd png=$work/${cell}_layout.png 2>@1} message]} {
            error "klayout failed on layout/picture.py for $cell: $message"
        }
    }
    if {[catch {exec klayout -zz -r $root/layout/leaves.py -rd folder=$root/build/extracted -rd cells=$leaves \
            -rd png=$work/leaves_layout.png 2>@1} message]} {
        error "klayout failed on layout/leaves.py: $message"
    }

    lassign [comparison_words $comparison $limit] compare_under compare_over compare_choice compare_ratio
    set text [document [dict create diagram [readme_diagram $readme] pins [readme_table $readme Ports] \
        corners $corners ldo $ldo core $core layout [layout_rows $core] figures $figures \
        stb_log [read_file $work/loop/run.log] comparison_rows [comparison_rows $corners $comparison $limit] \
        compare_under $compare_under compare_over $compare_over compare_choice $compare_choice \
        compare_ratio $compare_ratio compare_limit $limit extracted_rows $extracted_rows \
        extracted_choice $extracted_choice agreement $agreement model $model \
        outside $outside pending_rows [pending_rows $ldo $core $pending]]]

    # doc/ changes only once everything has been made
    write_file $work/datasheet.rst $text
    set written {datasheet.rst load_step.png loop_gain.png supply_rejection.png output_noise.png startup.png
        model_step.png readout.png leaves_layout.png}
    foreach cell $leaves {
        lappend written ${cell}_layout.png
    }
    foreach name $written {
        file copy -force $work/$name $root/doc/$name
        puts "wrote doc/$name"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    if {[catch main message]} {
        puts stderr "make datasheet: $message"
        exit 1
    }
}
