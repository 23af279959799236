# types out an xschem leaf cell (.sch and .sym) from a device list in cells/NAME.tcl
# usage: tclsh scripts/schematic.tcl cells/ldo_pass.tcl xschem

set kit_symbols $env(PDK_ROOT)/sky130A/libs.tech/xschem/sky130_fd_pr
set xschem_devices /usr/local/share/xschem/xschem_library/devices
if {[info exists env(XSCHEM_SHAREDIR)]} {
    set xschem_devices $env(XSCHEM_SHAREDIR)/xschem_library/devices
}

proc symbol_path {symbol} {
    global kit_symbols xschem_devices
    foreach folder [list $kit_symbols $xschem_devices] {
        if {[file exists $folder/$symbol.sym]} {
            return $folder/$symbol.sym
        }
    }
    error "no symbol $symbol"
}

proc symbol_library {symbol} {
    global kit_symbols
    if {[file exists $kit_symbols/$symbol.sym]} {
        return sky130_fd_pr/$symbol.sym
    }
    return $symbol.sym
}

# pin name -> {x y} at the centre of each pin box
proc symbol_pins {symbol} {
    set handle [open [symbol_path $symbol]]
    set text [read $handle]
    close $handle
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $line -> x1 y1 x2 y2 name]} {
            dict set pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    return $pins
}

set cell_name ""
set cell_ports {}
set devices {}
set group ""

proc cell {name ports} {
    set ::cell_name $name
    set ::cell_ports $ports
}

proc group {title} {
    set ::group $title
}

proc device {name symbol pins parameters reason} {
    set connections {}
    foreach pair $pins {
        lassign [split $pair =] pin net
        dict set connections $pin $net
    }
    lappend ::devices [list $name $symbol $connections $parameters $reason $::group]
}

proc number {value} {
    if {$value == int($value)} {
        return [expr {int($value)}]
    }
    return $value
}

proc write_schematic {path source} {
    global cell_name cell_ports devices
    set out [open $path w]
    puts $out "v {xschem version=3.4.7 file_version=1.2}"
    puts $out "G {}\nK {}\nV {}\nS {}\nE {}"
    puts $out "T {typed out by scripts/schematic.tcl from cells/[file tail $source]} 0 -160 0 0 0.3 0.3 {}"
    set y -80
    foreach port $cell_ports {
        puts $out "C {iopin.sym} -200 $y 0 0 {name=p_$port lab=$port}"
        set y [expr {$y + 40}]
    }
    set column 0
    set row 0
    set previous ""
    set label 0
    foreach entry $devices {
        lassign $entry name symbol pins parameters reason group
        if {$group ne $previous} {
            if {$previous ne ""} {
                incr row
                set column 0
            }
            set previous $group
            puts $out "T {$group} 0 [expr {$row * 240 - 70}] 0 0 0.3 0.3 {}"
        }
        set x [expr {$column * 320}]
        set y0 [expr {$row * 240}]
        set attributes "name=$name $parameters"
        puts $out "C {[symbol_library $symbol]} $x $y0 0 0 {$attributes}"
        set offsets [symbol_pins $symbol]
        dict for {pin net} $pins {
            if {![dict exists $offsets $pin]} {
                error "$name: $symbol has no pin $pin"
            }
            lassign [dict get $offsets $pin] dx dy
            puts $out "C {lab_pin.sym} [number [expr {$x + $dx}]] [number [expr {$y0 + $dy}]] 0 0 {name=l[incr label] sig_type=std_logic lab=$net}"
        }
        if {[dict size $pins] != [dict size $offsets]} {
            error "$name: $symbol has pins [dict keys $offsets], given [dict keys $pins]"
        }
        puts $out "T {$reason} $x [expr {$y0 + 50}] 0 0 0.15 0.15 {}"
        incr column
        if {$column == 6} {
            incr row
            set column 0
        }
    }
    close $out
}

proc write_symbol {path} {
    global cell_name cell_ports
    set out [open $path w]
    set height [expr {[llength $cell_ports] * 20 + 20}]
    puts $out "v {xschem version=3.4.7 file_version=1.2}"
    puts $out "G {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}"
    puts $out "B 4 -60 -20 60 [expr {$height - 20}] {}"
    set y 0
    foreach port $cell_ports {
        puts $out "L 4 -80 $y -60 $y {}"
        puts $out "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$port dir=inout}"
        puts $out "T {$port} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        incr y 20
    }
    puts $out "T {@symname} -50 -40 0 0 0.25 0.25 {}"
    puts $out "T {@name} 0 -60 0 0 0.2 0.2 {}"
    close $out
}

lassign $argv source folder
source $source
write_schematic $folder/$cell_name.sch $source
write_symbol $folder/$cell_name.sym
