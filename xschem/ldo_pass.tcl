# writes ldo_pass.sch: sixteen equal pass segments between the vin and vout rails
# tclsh xschem/ldo_pass.tcl ?folder?

set folder [file dirname [info script]]
if {[llength $argv]} {
    set folder [lindex $argv 0]
}

set segments 16
set width 72
set fingers 16
set pitch 200
set last [expr {$segments * $pitch + 20}]
set right [expr {$last + 100}]

set lines {}
lappend lines "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"
lappend lines "T {pass device} -300 -300 0 0 0.4 0.4 {}"
lappend lines "T {written by xschem/ldo_pass.tcl, edit the script and rerun it} -300 -250 0 0 0.2 0.2 {}"

# ports and rails
lappend lines "C {iopin.sym} -300 -120 0 1 {name=p_vin lab=vin}"
lappend lines "C {iopin.sym} -300 0 0 1 {name=p_pg lab=pg}"
lappend lines "C {iopin.sym} $right 120 0 0 {name=p_vout lab=vout}"
lappend lines "C {iopin.sym} -300 240 0 1 {name=p_gnd lab=gnd}"
lappend lines "T {gnd takes the p-tap ring around the segments} -280 260 0 0 0.2 0.2 {}"
lappend lines "N -300 -120 $last -120 {}"
lappend lines "N [expr {$pitch + 20}] 120 $right 120 {}"

# segments, sources and bodies on vin
for {set index 1} {$index <= $segments} {incr index} {
    set name m_seg_[format %02d $index]
    set x [expr {$index * $pitch}]
    set drain [expr {$x + 20}]
    lappend lines "C {sky130_fd_pr/pfet_01v8.sym} $x 0 0 0 {name=$name W=$width L=0.15 nf=$fingers}"
    lappend lines "N $drain -120 $drain -30 {}" "N $drain -30 $drain 0 {}" "N $drain 30 $drain 120 {}"
    lappend lines "C {lab_pin.sym} [expr {$x - 20}] 0 0 0 {name=l_pg_$index sig_type=std_logic lab=pg}"
}
lappend lines "T {each segment carries 0.75 mA of the 12 mA at 0.25 V dropout at ss_cold} $pitch 60 0 0 0.2 0.2 {}"

set handle [open [file join $folder ldo_pass.sch] w]
puts $handle [join $lines \n]
close $handle
