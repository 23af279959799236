# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo_ea.tcl </dev/null

source [file join [file dirname [info script]] geometry.tcl]

# ldo_ea finger widths and lengths, and the pitch of its metal2 tracks
array set ea {
    pair_width 20
    pair_length 1
    load_width 2.5
    load_length 1
    cross_width 1
    copy_width 1.25
    copy_length 1.5
    short_length 0.5
    side_diode_width 2
    threshold_width 3
    fast_length 0.15
    pull_sense_width 0.5
    push_sense_width 0.55
    mirror_length 1
    pull_diode_width 4
    pull_width 3.6
    clamp_width 3
    clamp_length 1
    follower_width 1
    clamp_pfet_length 2
    clamp_mirror_width 2
    clamp_source_width 1
    added_width 2
    replica_fingers 6
    limit_width 11
    sink_width 1
    sink_length 8
    tail_width 1
    tail_length 4
    track 1.0
}


# ldo_ea
# The pfets share one n-well row on top, gates contacted upward and drains
# downward. Under the track channel the ABBA input pair takes the left. On the
# right the sensing and clamp nfets stand in one row with their gate pads in
# line, raised into the channel, with the added tails and their replica close
# under them. The pull mirror keeps the lower row beside them. The limits and
# the clamp sink sit below, and the long tail and the ibn diode fill two rows at
# the bottom whose contacts face each other across one channel.

proc ldo_ea {} {
    global ea
    set lvt sky130_fd_pr__nfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set above {topc 1 botc 0}
    set below {topc 0 botc 1}
    set short $ea(short_length)
    set fast $ea(fast_length)
    set pitch $ea(track)

    # devices
    set pair [island ldo_ea_pair $lvt [list w $ea(pair_width) l $ea(pair_length) nf 8 {*}$below]]
    set dummy [island ldo_ea_dummy $lvt [list w $ea(pair_width) l $ea(pair_length) nf 1 {*}$below]]
    set load [list w $ea(load_width) l $ea(load_length) {*}$above]
    set cross [island ldo_ea_cross $pfet [list w $ea(cross_width) l $ea(load_length) nf 2 {*}$above]]
    set loads [island ldo_ea_loads $pfet [list nf 4 {*}$load]]
    set output [island ldo_ea_output $pfet [list nf 4 {*}$load]]
    set copies [island ldo_ea_copies $pfet [list w $ea(copy_width) l $ea(copy_length) nf 2 {*}$above]]
    set clamp_pfet [list l $ea(clamp_pfet_length) nf 1 {*}$above]
    set clamp_mirror [island ldo_ea_clamp_mirror $pfet [list w $ea(clamp_mirror_width) {*}$clamp_pfet]]
    set clamp_source [island ldo_ea_clamp_source $pfet [list w $ea(clamp_source_width) {*}$clamp_pfet]]
    set side_diode [island ldo_ea_side_diode $nfet [list w $ea(side_diode_width) l $short nf 1 {*}$below]]
    set threshold [island ldo_ea_threshold $nfet [list w $ea(threshold_width) l $short nf 1 {*}$below]]
    set pull_sense [island ldo_ea_pull_sense $lvt [list w $ea(pull_sense_width) l $fast nf 1 {*}$below]]
    set push_sense [island ldo_ea_push_sense $lvt [list w $ea(push_sense_width) l $fast nf 1 {*}$below]]
    set mirror [list l $ea(mirror_length) nf 1 {*}$below]
    set pull_diode [island ldo_ea_pull_diode $nfet [list w $ea(pull_diode_width) {*}$mirror]]
    set pull [island ldo_ea_pull $nfet [list w $ea(pull_width) {*}$mirror]]
    set clamp [island ldo_ea_clamp $nfet [list w $ea(clamp_width) l $ea(clamp_length) nf 1 {*}$below]]
    set follower [island ldo_ea_follower $nfet \
        [list w $ea(follower_width) l $ea(clamp_length) nf 1 {*}$below]]
    set added [list w $ea(added_width) l $fast {*}$above]
    set tails [island ldo_ea_added $lvt [list nf 4 {*}$added]]
    set replica [island ldo_ea_replica $lvt [list nf $ea(replica_fingers) {*}$added]]
    set limits [island ldo_ea_limits $nfet [list w $ea(limit_width) l $short nf 16 {*}$below]]
    set sink [island ldo_ea_sink $nfet [list w $ea(sink_width) l $ea(sink_length) nf 1 {*}$below]]
    set tail [list w $ea(tail_width) l $ea(tail_length) nf 12]
    set upper [island ldo_ea_upper $nfet [list {*}$tail {*}$above]]
    set lower [island ldo_ea_lower $nfet [list {*}$tail {*}$below]]

    cellname create ldo_ea_parts
    load ldo_ea_parts

    # channel tracks, counted up from the top of the pair's contacts, with gnd between
    # side_b and side_a because their coupling slows the loops. Right of the pair the
    # same levels carry other nets: 1 gnd, 4 clamp_ref, 5 the diode and mirror inputs,
    # 6 pg, clamp_gate and clamp_bias.
    set tail_y $pitch
    set side_b_y [expr {2 * $pitch}]
    set gnd_y [expr {3 * $pitch}]
    set side_a_y [expr {4 * $pitch}]
    set upper_b_y [expr {5 * $pitch}]
    set upper_a_y [expr {6 * $pitch}]
    set vin_y [expr {7 * $pitch}]
    set pfet_y [expr {8 * $pitch}]
    for {set index 1} {$index <= 6} {incr index} {
        set level($index) [expr {$index * $pitch}]
    }

    # input pair and its dummies, 0.5 um of field between the diffusions
    set pair [put $pair 0 [expr {-[dict get $pair strip_high]}]]
    set reach [expr {[column $dummy 1] + 0.145}]
    set y [expr {-[dict get $dummy strip_high]}]
    set dummy_left [put $dummy [expr {[column $pair 0] - 0.645 - $reach}] $y]
    set dummy_right [put $dummy [expr {[column $pair 8] + 0.645 + $reach}] $y]
    set left_tap_x [expr {[column $dummy_left 0] - 0.145 - 0.85}]
    set right_tap_x [expr {[column $dummy_right 1] + 0.145 + 0.85}]
    set side_a_x [expr {$left_tap_x - 1.2}]
    set side_b_x [expr {$side_a_x - 1.2}]
    set tail_x [expr {$right_tap_x + 1.0}]
    set join_x [expr {$tail_x + 1.0}]

    # sensing row: each threshold beside its side diode, then the sensing diodes, and
    # the clamp followers with their replica's follower between them. The row is
    # raised until every strip crosses the level 1 track, which shortens the sensing
    # nodes' drops from the copies above and to the added tails below.
    set pad_y [expr {$level(1) - 0.5}]
    set x [expr {$tail_x + 2.3}]
    set side_a_diode [seat $side_diode 0 $x $pad_y]
    set pull_threshold [seat $threshold 0 [expr {[column $side_a_diode 1] + 1.0}] $pad_y]
    set pull_sense [seat $pull_sense 0 [expr {[column $pull_threshold 1] + 0.9}] $pad_y]
    set pull_clamp [seat $clamp 0 [expr {[column $pull_sense 1] + 1.0}] $pad_y]
    set follower [seat $follower 0 [expr {[column $pull_clamp 1] + 1.0}] $pad_y]
    set push_clamp [seat $clamp 0 [expr {[column $follower 1] + 1.0}] $pad_y]
    set push_sense [seat $push_sense 0 [expr {[column $push_clamp 1] + 1.0}] $pad_y]
    set push_threshold [seat $threshold 0 [expr {[column $push_sense 1] + 0.9}] $pad_y]
    set side_b_diode [seat $side_diode 0 [expr {[column $push_threshold 1] + 1.0}] $pad_y]

    # pfet row on one line of drain contacts: the sense copies over the sensing row,
    # each sensing drain straight above its clamp follower's source, the clamp pfets
    # to their left and the output mirrors to their right
    set y [expr {$pfet_y - [dict get $copies strip_low]}]
    set copies_pull [put $copies [expr {[column $pull_clamp 0] - [column $copies 2]}] $y]
    set copies_push [put $copies [expr {[column $push_clamp 1] - [column $copies 0]}] $y]
    set y [expr {$pfet_y - [dict get $loads strip_low]}]
    set loads [put $loads 0 $y]
    set x [expr {[column $loads 0] - 1.29 - [column $cross 2]}]
    set cross [put $cross $x [expr {$pfet_y - [dict get $cross strip_low]}]]
    set x [expr {max([column $copies_push 2] + 1.3, [column $side_b_diode 1] - 0.58)}]
    set output [put $output [expr {$x - [column $output 0]}] $y]
    set x [expr {[column $copies_pull 0] - 1.3 - [column $clamp_source 1]}]
    set clamp_source [put $clamp_source $x [expr {$pfet_y - [dict get $clamp_source strip_low]}]]
    set x [expr {[column $clamp_source 0] - 1.3 - [column $clamp_mirror 1]}]
    set clamp_mirror [put $clamp_mirror $x [expr {$pfet_y - [dict get $clamp_mirror strip_low]}]]

    # pull mirror under the output pfets, pg straight down
    set mirror_y -4.5
    set pull [seat $pull 1 [column $output 4] $mirror_y]
    set pull_diode [seat $pull_diode 1 [expr {[column $pull 0] - 1.0}] $mirror_y]
    set gnd_x [expr {[column $pull 1] + 0.145 + 1.2}]
    set vin_x [expr {$gnd_x - 0.2}]

    # added tails with the clamp replica between them, their upper gate pads 1.4 um
    # under the sensing row, and the pull tail's last two gates under its sensing
    # diode. The tail ends that leave downward sit over limit contacts of their own net.
    set top [expr {$pad_y - 1.4}]
    set y [expr {$top - [dict get $tails pad_high] + [pad $tails]}]
    set x [expr {[finger $pull_sense 0] - [column $tails 3] + [column $tails 4] - [column $limits 1]}]
    set pull_tail [seat $tails 4 [expr {$x + [column $limits 1]}] $y]
    set replica [seat $replica $ea(replica_fingers) [expr {$x + [column $limits 8]}] $y]
    set push_tail [seat $tails 4 [expr {$x + [column $limits 13]}] $y]
    set drain_rail_y [expr {$y + $ea(added_width) / 4.0}]
    set source_rail_y [expr {$y - $ea(added_width) / 4.0}]
    set landing_y [expr {[dict get $replica pad_high] + 0.4}]

    # limits as high as the clamp sink beside them allows. Half a micron higher the
    # sink's gate meets the pair's right dummy and shorts ibn to gnd.
    set y [expr {[dict get $pair pad_low] - 1.9}]
    set limits [put $limits $x [expr {$y - [pad $limits]}]]
    set sink [seat $sink 1 [expr {[column $limits 0] - 0.9}] [pad $limits]]
    set limit_gnd_y [expr {[dict get $limits strip_high] + 0.8}]
    set push_limit_y [expr {$limit_gnd_y + $pitch}]
    set pull_limit_y [expr {$limit_gnd_y + 2 * $pitch}]

    # long tail rows, the right dummy's gate under the gnd spine
    set fb_y [expr {[pad $pair] - 1.2}]
    set tail_pad [expr {min($fb_y - 1.2, [pad $limits] - 1.5)}]
    set x [expr {$gnd_x - [finger $upper 11]}]
    set upper [put $upper $x [expr {$tail_pad - [pad $upper]}]]
    set middle_tail_y [expr {[dict get $upper strip_low] - $pitch}]
    set middle_gnd_y [expr {[dict get $upper strip_low] - 2 * $pitch}]
    set y [expr {[dict get $upper strip_low] - 3 * $pitch - [dict get $lower strip_high]}]
    set lower [put $lower $x $y]
    set bottom_y [expr {[pad $lower] - 1.0}]

    # pair: drains and sources up to the channel, gates down to fb and ref
    foreach index {0 2 4 6 8} {
        strap [column $pair $index] 0 $tail_y
    }
    foreach index {1 7} {
        strap [column $pair $index] 0 $side_a_y
    }
    foreach index {3 5} {
        strap [column $pair $index] 0 $side_b_y
    }
    track [column $pair 0] $tail_x $tail_y
    track $side_a_x [column $pair 7] $side_a_y
    track $side_b_x [column $pair 5] $side_b_y
    bar $pair 0 1
    bar $pair 2 5
    bar $pair 6 7
    foreach index {1 7} {
        strap [column $pair $index] [pad $pair] $fb_y
    }
    track [column $pair 1] [column $pair 7] $fb_y

    # dummies shorted to the p-taps beside them
    foreach island [list $dummy_left $dummy_right] {
        diode $island 0 0
        diode $island 0 1
    }
    foreach {x island index} [list $left_tap_x $dummy_left 0 $right_tap_x $dummy_right 1] {
        tap psd [expr {$x - 0.25}] [dict get $island pad_low] [expr {$x + 0.25}] 0
        rect metal1 $x [dict get $island pad_low] [column $island $index] [dict get $island pad_high]
        strap $x -0.5 $gnd_y
    }

    # pfet sources and drains down to the channel
    foreach {island index} [list $cross 1 $loads 1 $loads 3 $copies_pull 1 $copies_push 1 \
        $output 1 $output 3 $clamp_mirror 1 $clamp_source 0] {
        strap [column $island $index] $pfet_y $vin_y
    }
    foreach {island index} [list $cross 0 $loads 0 $loads 4] {
        strap [column $island $index] $pfet_y $upper_a_y
    }
    foreach {island index} [list $cross 2 $loads 2] {
        strap [column $island $index] $pfet_y $upper_b_y
    }
    foreach {island index track} [list $copies_pull 0 5 $copies_push 2 5 $output 0 6 $output 2 5 \
        $clamp_mirror 0 6 $clamp_source 1 6] {
        strap [column $island $index] $pfet_y $level($track)
    }
    foreach {island index} [list $copies_pull 2 $copies_push 0] {
        set x [column $island $index]
        wire metal1 $x $pfet_y $x [dict get $pull_clamp strip_high] 0.3
    }
    set x [column $output 4]
    wire metal1 $x $pfet_y $x [dict get $pull strip_high] 0.3
    contact via1 $x $level(6)
    track [column $cross 1] $vin_x $vin_y
    track $side_a_x [column $loads 4] $upper_a_y
    track $side_b_x [column $loads 2] $upper_b_y

    # pfet gates up to side_a and side_b, and the load link; the two gate tracks run
    # the whole row, so they are set two pitches apart
    set gate_y [dict get $loads pad_high]
    set gate_a_y [expr {$gate_y + 1.4}]
    set gate_b_y [expr {$gate_a_y + 2 * $pitch}]
    bar $loads 1 2
    bar $output 1 2
    foreach {island index} [list $cross 1 $loads 0 $loads 3 $copies_pull 0 $copies_push 0 $output 0 $output 3] {
        strap [finger $island $index] [pad $island] $gate_a_y
    }
    foreach {island x} [list $loads [column $loads 2] $copies_pull [finger $copies_pull 1] \
        $copies_push [finger $copies_push 1] $output [column $output 2]] {
        strap $x [pad $island] $gate_b_y
    }
    set x [finger $cross 0]
    strap $x [pad $cross] $gate_b_y
    link $x [expr {$gate_y + 0.7}]
    track $side_a_x [finger $output 3] $gate_a_y
    track $side_b_x [column $output 2] $gate_b_y
    foreach {x tracks} [list $side_a_x [list $side_a_y $upper_a_y $gate_a_y] \
        $side_b_x [list $side_b_y $upper_b_y $gate_b_y]] {
        wire metal1 $x [lindex $tracks 0] $x [lindex $tracks end] 0.3
        foreach y $tracks {
            contact via1 $x $y
        }
    }

    # clamp pfet gates on clamp_bias, the mirror's pad row carried over the source
    diode $clamp_mirror 0 0
    lassign [row $clamp_mirror] low high
    set x [finger $clamp_source 0]
    rect metal1 [expr {[finger $clamp_mirror 0] - [dict get $clamp_mirror pad_half]}] $low \
        [expr {$x + 0.15}] $high
    wire metal1 $x [pad $clamp_source] $x $high 0.3

    # n-well and its tap on vin
    set well_y [expr {$gate_b_y + 1.0}]
    tap nsd [expr {$side_b_x - 0.5}] [expr {$well_y - 0.25}] [expr {$vin_x + 0.3}] [expr {$well_y + 0.25}]
    rect nwell [expr {$side_b_x - 0.9}] [expr {$pfet_y - 0.6}] [expr {$vin_x + 0.7}] [expr {$well_y + 0.6}]
    wire metal1 $vin_x $vin_y $vin_x $well_y 0.3
    contact via1 $vin_x $vin_y

    # nfet rows: sources to gnd, the sensing row's by small vias where its strips
    # cross the gnd track, drains up to their tracks
    foreach {island index} [list $side_a_diode 0 $pull_threshold 0 $pull_sense 1 $push_sense 0 \
        $push_threshold 1 $side_b_diode 1] {
        tack [column $island $index] $level(1)
    }
    strap [column $pull 0] [dict get $pull strip_high] $level(1)
    foreach {island index track} [list $side_a_diode 1 5 $side_b_diode 0 5 $pull_diode 0 5 \
        $follower 0 6 $follower 1 4] {
        strap [column $island $index] [dict get $island strip_high] $level($track)
    }
    foreach {island index} [list $pull_clamp 1 $push_clamp 0] {
        strap [column $island $index] [dict get $island strip_high] $vin_y
    }
    track [column $copies_pull 0] [column $side_a_diode 1] $level(5)
    track [column $side_b_diode 0] [column $copies_push 2] $level(5)
    track [column $pull_diode 0] [column $output 2] $level(5)
    track [column $output 0] [column $output 4] $level(6)
    track [column $clamp_source 1] [column $follower 0] $level(6)

    # neighbouring contacts of one net joined over the shorter strip
    foreach {left left_index right right_index} [list $pull_threshold 1 $pull_sense 0 \
        $push_sense 1 $push_threshold 0 $pull_diode 1 $pull 0 $sink 1 $limits 0] {
        set low [expr {max([dict get $left strip_low], [dict get $right strip_low])}]
        set high [expr {min([dict get $left strip_high], [dict get $right strip_high])}]
        rect metal1 [expr {[column $left $left_index] - 0.115}] $low \
            [expr {[column $right $right_index] + 0.115}] $high
    }

    # each threshold to its clamp over the top of the short sensing diode between them
    foreach {left left_index right right_index} [list $pull_threshold 1 $pull_clamp 0 \
        $push_clamp 1 $push_threshold 0] {
        set high [expr {min([dict get $left strip_high], [dict get $right strip_high])}]
        rect metal1 [expr {[column $left $left_index] - 0.115}] [expr {$high - 0.3}] \
            [expr {[column $right $right_index] + 0.115}] $high
    }

    # gate pads: diode ties, and bars across the islands that share a gate
    foreach {left right} [list $side_a_diode $pull_threshold $push_threshold $side_b_diode \
        $pull_diode $pull $pull_clamp $push_clamp $sink $limits] {
        lassign [row $left] low high
        rect metal1 [expr {[finger $left 0] - [dict get $left pad_half]}] $low \
            [expr {[lindex [dict get $right gates] end] + [dict get $right pad_half]}] $high
    }
    diode $side_a_diode 0 1
    diode $side_b_diode 0 0
    diode $pull_sense 0 0
    diode $push_sense 0 1
    diode $pull_diode 0 0
    diode $follower 0 0

    # gnd: the pair's track drops to the right-hand one, which ends on the spine
    track $left_tap_x $join_x $gnd_y
    wire metal1 $join_x $gnd_y $join_x $level(1) 0.3
    contact via1 $join_x $gnd_y
    contact via1 $join_x $level(1)
    track $join_x $gnd_x $level(1)

    # sensing diodes straight down through their links onto the added tails' upper
    # gate bars, which must lie under them
    set pull_x [finger $pull_sense 0]
    set push_x [finger $push_sense 0]
    lassign [row $pull_tail high] bar_low bar_high
    set link_y [expr {([dict get $pull_sense pad_low] + $bar_high) / 2.0}]
    foreach {x island} [list $pull_x $pull_tail $push_x $push_tail] {
        set left [expr {[column $island 0] - 0.45}]
        set right [expr {[finger $island 3] + [dict get $island pad_half] - 0.15}]
        if {$x < $left || $x > $right} {
            error "sensing diode at $x is not over its tail's gate bar ($left to $right)"
        }
        wire metal1 $x $pad_y $x $bar_low 0.3
        link $x $link_y
    }

    # added tails: both pad rows joined round the left end, sources on a lower rail
    # and down to their limits, drains on an upper rail shared with tail
    foreach {island limit_y} [list $pull_tail $pull_limit_y $push_tail $push_limit_y] {
        set x [expr {[column $island 0] - 0.45}]
        foreach {side last} {low 2 high 3} {
            lassign [row $island $side] low high
            rect metal1 [expr {$x - 0.15}] $low [expr {[finger $island $last] + [dict get $island pad_half]}] $high
        }
        wire metal1 $x [lindex [row $island low] 0] $x [lindex [row $island high] 1] 0.3
        foreach index {0 2 4} {
            tack [column $island $index] $source_rail_y
        }
        foreach index {1 3} {
            tack [column $island $index] $drain_rail_y
        }
        wire metal2 [expr {[column $island 0] - 0.16}] $source_rail_y \
            [expr {[column $island 4] + 0.16}] $source_rail_y 0.3
        set x [column $island 4]
        wire metal1 $x [pad $island] $x [dict get $limits strip_high] 0.3
        contact via1 $x $limit_y
    }
    wire metal2 $tail_x $drain_rail_y [expr {[column $push_tail 3] + 0.16}] $drain_rail_y 0.3

    # clamp replica: drains tied into both pad rows, sources on a rail and down to a
    # gnd contact of the limits
    set last $ea(replica_fingers)
    bar $replica 0 [expr {$last - 2}] low
    bar $replica 1 [expr {$last - 1}] high
    for {set index 0} {$index <= $last} {incr index} {
        set x [column $replica $index]
        if {$index % 2} {
            rect metal1 [expr {$x - 0.115}] [dict get $replica pad_low] [expr {$x + 0.115}] [dict get $replica pad_high]
        } else {
            tack $x $source_rail_y
        }
    }
    wire metal2 [expr {[column $replica 0] - 0.16}] $source_rail_y \
        [expr {[column $replica $last] + 0.16}] $source_rail_y 0.3
    set x [column $replica $last]
    wire metal1 $x [pad $replica] $x [dict get $limits strip_high] 0.3
    contact via1 $x $limit_gnd_y

    # limits: drains up to their tracks, sources to gnd, gates on one ibn bar with the sink
    for {set index 0} {$index <= 16} {incr index} {
        set x [column $limits $index]
        if {$index in {1 7 9 15}} {
            set y $pull_limit_y
        } elseif {$index in {3 5 11 13}} {
            set y $push_limit_y
        } else {
            set y $limit_gnd_y
        }
        if {$index in [list 1 13 8]} {
            contact via1 $x $y
        } else {
            strap $x [dict get $limits strip_high] $y
        }
    }
    track [column $limits 1] [column $limits 15] $pull_limit_y
    track [column $limits 3] [column $limits 13] $push_limit_y
    track [column $limits 0] $gnd_x $limit_gnd_y
    set x [column $limits 8]
    wire metal1 $x [pad $limits] $x $tail_pad 0.3

    # clamp_ref from the follower's source down to the replica, and clamp_bias from the
    # clamp mirror down to the sink, both in metal3 over everything else. The sink's
    # via sits on its own strip, since one above it would touch the pair's right dummy.
    lassign [stack {via1 via2} [column $follower 1] $level(4) -0.9 0] ref_x ref_y
    set x [column $replica [expr {$last / 2}]]
    wire metal1 $x $landing_y $x [lindex [row $replica high] 1] 0.3
    lassign [stack {via1 via2} $x $landing_y 0.9 0] x y
    wire metal3 $ref_x $ref_y $ref_x $landing_y
    wire metal3 $x $landing_y $ref_x $landing_y
    lassign [stack {via1 via2} [column $clamp_mirror 0] $level(6) -0.9 0] bias_x bias_y
    set x [column $sink 0]
    set y [expr {([dict get $sink strip_low] + [dict get $sink strip_high]) / 2.0}]
    lassign [stack {via1 via2} $x $y 0.9 0] x y
    wire metal3 $x $y $x $bias_y
    wire metal3 $bias_x $bias_y $x $bias_y

    # gnd spine, a p-tap down the right side that lands on the long tail's dummy gate
    tap psd [expr {$gnd_x - 0.25}] [expr {$tail_pad + 0.6}] [expr {$gnd_x + 0.25}] [expr {$level(1) - 0.8}]
    wire metal1 $gnd_x $tail_pad $gnd_x $level(1) 0.32
    contact via1 $gnd_x $limit_gnd_y
    contact via1 $gnd_x $level(1)

    # long tail rows: ibn bars with the diode's drain, dummies on gnd, contacts joined across
    foreach island [list $upper $lower] {
        bar $island 1 10
        diode $island 5 6
        diode $island 0 0
        diode $island 11 12
    }
    for {set index 0} {$index <= 12} {incr index} {
        set x [column $upper $index]
        wire metal1 $x [dict get $upper strip_low] $x [dict get $lower strip_high] 0.3
        if {$index in {2 4 8 10}} {
            contact via1 $x $middle_tail_y
        } elseif {$index != 6} {
            contact via1 $x $middle_gnd_y
        }
    }
    track [column $upper 0] [column $upper 12] $middle_gnd_y
    track [expr {min($tail_x, [column $upper 2])}] [column $upper 10] $middle_tail_y
    wire metal2 $tail_x $tail_y $tail_x $middle_tail_y 0.4

    # p-tap under the lower row, tied through its dummy gates
    tap psd [column $lower 0] [expr {$bottom_y - 0.25}] [column $lower 12] [expr {$bottom_y + 0.25}]
    foreach index {0 11} {
        set x [finger $lower $index]
        wire metal1 $x [pad $lower] $x $bottom_y 0.3
    }

    # ports in netlist order, then the inner nets that benches probe
    mark vin metal1 [expr {$vin_x - 1.0}] $well_y 1
    mark gnd metal2 [expr {$gnd_x - 1.0}] $level(1) 2
    mark fb metal2 0 $fb_y 3
    mark ref metal1 [column $pair 4] [pad $pair] 4
    mark pg metal2 [finger $output 1] $level(6) 5
    mark ibn metal1 [column $upper 6] [pad $upper] 6
    mark side_a metal2 [column $pair 4] $side_a_y
    mark side_b metal2 [column $pair 4] $side_b_y
    mark tail metal2 [column $pair 4] $tail_y
    mark load_gate metal1 [finger $cross 0] [expr {$gate_y + 0.1}]
    mark side_a_copy metal2 [expr {([column $copies_pull 0] + [column $side_a_diode 1]) / 2.0}] $level(5)
    mark side_b_copy metal2 [expr {([column $side_b_diode 0] + [column $copies_push 2]) / 2.0}] $level(5)
    mark pull_mirror metal2 [expr {([column $pull_diode 0] + [column $output 2]) / 2.0}] $level(5)
    mark pull_sense metal1 $pull_x [expr {$link_y + 0.45}]
    mark push_sense metal1 $push_x [expr {$link_y + 0.45}]
    mark pull_gate metal1 $pull_x [expr {$link_y - 0.45}]
    mark push_gate metal1 $push_x [expr {$link_y - 0.45}]
    mark pull_limit metal2 [column $limits 4] $pull_limit_y
    mark push_limit metal2 [column $limits 4] $push_limit_y
    mark clamp_gate metal2 [expr {([column $follower 0] + [column $clamp_source 1]) / 2.0}] $level(6)
    mark clamp_ref metal2 [expr {[column $follower 1] - 0.45}] $level(4)
    mark clamp_bias metal2 [expr {[column $clamp_mirror 0] + 0.45}] $level(6)

    finish ldo_ea_parts ldo_ea
}

build ldo_ea
