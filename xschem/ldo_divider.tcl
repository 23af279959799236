# writes ldo_divider.sch: two equal strings of res_high_po units, vout to fb and fb to gnd, with Cff
# tclsh xschem/ldo_divider.tcl ?folder?

set folder [file dirname [info script]]
if {[llength $argv]} {
    set folder [lindex $argv 0]
}

set units 16
set pitch 120
set upper_x 0
set lower_x 600
set rail [expr {$units * $pitch + 120}]

set lines {}
lappend lines "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"
lappend lines "T {feedback divider} -400 -300 0 0 0.4 0.4 {}"
lappend lines "T {written by xschem/ldo_divider.tcl, edit the script and rerun it} -400 -250 0 0 0.2 0.2 {}"

# a string of count units drawn downwards at x, flipped to put the bodies on the right; returns
# the y of its foot
proc string_of_units {prefix x count flip} {
    global pitch rail
    upvar lines lines
    set body [expr {$flip ? $x + 20 : $x - 20}]
    set bus [expr {$flip ? $x + 80 : $x - 80}]
    for {set index 1} {$index <= $count} {incr index} {
        set y [expr {$index * $pitch}]
        lappend lines "C {sky130_fd_pr/res_high_po.sym} $x $y 0 $flip {name=r_${prefix}_$index W=1.41 L=46.3}"
        lappend lines "N $body $y $bus $y {}"
        if {$index < $count} {
            lappend lines "N $x [expr {$y + 30}] $x [expr {$y + $pitch - 30}] {}"
            lappend lines "C {lab_wire.sym} $x [expr {$y + $pitch / 2}] 0 $flip {name=l_${prefix}_$index sig_type=std_logic lab=${prefix}_$index}"
        }
    }
    lappend lines "N $bus $pitch $bus $rail {}"
    return [expr {$count * $pitch + 30}]
}

# ports and rails
set right [expr {$lower_x + 600}]
lappend lines "C {iopin.sym} -400 -120 0 1 {name=p_vout lab=vout}"
lappend lines "C {iopin.sym} $right 0 0 0 {name=p_fb lab=fb}"
lappend lines "C {iopin.sym} -400 $rail 0 1 {name=p_gnd lab=gnd}"
lappend lines "N -400 $rail [expr {$right - 100}] $rail {}"

# upper string from vout, sensed at the pin
lappend lines "T {upper string, units of 10.9 kohm} [expr {$upper_x + 40}] 40 0 0 0.2 0.2 {}"
lappend lines "N -400 -120 $upper_x -120 {}" "N $upper_x -120 $upper_x [expr {$pitch - 30}] {}"
set bottom [string_of_units top $upper_x $units 0]

# lower string, matched to the upper one
lappend lines "T {lower string, matched to the upper} [expr {$lower_x - 40}] 40 0 1 0.2 0.2 {}"
set foot [string_of_units bot $lower_x $units 1]
lappend lines "N $lower_x $foot $lower_x $rail {}"

# fb from the foot of the upper string to the head of the lower one and the port
set riser [expr {($upper_x + $lower_x) / 2}]
lappend lines "N $upper_x $bottom $upper_x [expr {$bottom + 40}] {}"
lappend lines "N $upper_x [expr {$bottom + 40}] $riser [expr {$bottom + 40}] {}"
lappend lines "N $riser [expr {$bottom + 40}] $riser 0 {}"
lappend lines "N $riser 0 $lower_x 0 {}" "N $lower_x 0 $lower_x [expr {$pitch - 30}] {}"
lappend lines "N $lower_x 0 [expr {$right - 300}] 0 {}" "N [expr {$right - 300}] 0 $right 0 {}"

# feed-forward capacitor across the upper string
lappend lines "C {sky130_fd_pr/cap_mim_m3_1.sym} $riser -60 2 0 {name=c_ff W=22.2 L=22.2 MF=1}"
lappend lines "T {1 pF carries vout steps to fb} [expr {$riser + 30}] -110 0 0 0.15 0.15 {}"
lappend lines "N $upper_x -120 $riser -120 {}" "N $riser -120 $riser -90 {}" "N $riser -30 $riser 0 {}"

set handle [open [file join $folder ldo_divider.sch] w]
puts $handle [join $lines \n]
close $handle
