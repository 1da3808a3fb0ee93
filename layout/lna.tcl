source [file join [file dirname [info script]] draw.tcl]
begin lna

proc track_width {net} {
    switch -regexp -- $net {
        {^(source|drain)[pn]$} { return 3.0 }
        {^fold[pn]$} { return 2.0 }
        {^(gate[pn]|vdd|vss)$} { return 1.0 }
        default { return 0.4 }
    }
}

# Each half is drawn at a distance d from the axis, p on the left and n on the
# right, so that every shape of one half has its mirror image in the other.
proc at {d} { return [expr {$::side * $d}] }

proc mrect {layer d1 y1 d2 y2} {
    set x1 [at $d1]
    set x2 [at $d2]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# metals lo to hi over one region, the cuts inset, TopVia1 with its wider enclosure
proc block {d1 y1 d2 y2 lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} { mrect metal$m $d1 $y1 $d2 $y2 }
    for {set m $lo} {$m < $hi} {incr m} {
        set inset [expr {$m == 5 ? 0.4 : 0.1}]
        mrect via$m [expr {min($d1, $d2) + $inset}] [expr {$y1 + $inset}] [expr {max($d1, $d2) - $inset}] [expr {$y2 - $inset}]
    }
}

proc mpin {name layer d1 y1 d2 y2} {
    set x1 [at $d1]
    set x2 [at $d2]
    pin $name $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# segment centres side by side, their middle on xc
proc arrange {xc segments} {
    set gap 1.0
    set x 0.0
    set centres {}
    foreach seg $segments {
        lassign $seg name device w l strips gates
        set half [expr {[llength $gates] * ($l + 0.38) / 2.0 + 0.2}]
        lappend centres [expr {$x + $half}]
        set x [expr {$x + 2 * $half + $gap}]
    }
    set shift [expr {$xc - ($x - $gap) / 2.0}]
    set centres [lmap c $centres {expr {$c + $shift}}]
    return [list $centres [expr {$shift - 1.8}] [expr {$x - $gap + $shift + 1.8}]]
}

# nets in the given order first, the others after them as they came
proc ranked {nets order} {
    set first [lmap net $order {if {$net ni $nets} continue; set net}]
    return [concat $first [lmap net $nets {if {$net in $order} continue; set net}]]
}

# device row: drain and source tracks below, gate tracks above, tap ring round
proc row {group xc base kind body segments {lower_order {}} {upper_order {}}} {
    global defs levels
    lassign [arrange $xc $segments] centres rx1 rx2

    set lower [list $body]
    set upper {}
    set wmax 0
    foreach seg $segments {
        lassign $seg name device w l strips gates
        foreach net $strips { if {$net ni $lower} { lappend lower $net } }
        foreach net $gates { if {$net ni $upper} { lappend upper $net } }
        set wmax [expr {max($wmax, $w)}]
    }
    set lower [ranked $lower $lower_order]
    set upper [ranked $upper $upper_order]

    set cursor [expr {$base + 1.1}]
    foreach net $lower {
        set tw [track_width $net]
        set ty($net) [expr {$cursor + $tw / 2.0}]
        set cursor [expr {$cursor + $tw + 0.4}]
        lappend levels($group,$net) [list $ty($net) $tw]
        rect metal3 $rx1 [expr {$ty($net) - $tw / 2.0}] $rx2 [expr {$ty($net) + $tw / 2.0}]
    }
    set y0 [expr {$cursor + 0.5}]
    set cursor [expr {$y0 + $wmax + 1.3}]
    foreach net $upper {
        set tw [track_width $net]
        set gy($net) [expr {$cursor + $tw / 2.0}]
        set cursor [expr {$cursor + $tw + 0.4}]
        lappend levels($group,$net) [list $gy($net) $tw]
        rect metal3 $rx1 [expr {$gy($net) - $tw / 2.0}] $rx2 [expr {$gy($net) + $tw / 2.0}]
    }
    set top [expr {$cursor + 0.8}]

    foreach seg $segments cx $centres {
        lassign $seg name device w l strips gates
        set nf [llength $gates]
        set pitch [expr {$l + 0.38}]
        # the generator's origin sits 0.095 um above the centre of the channel
        place [dict get $defs [list $device $w $l $nf]] $name $cx [expr {$y0 + $w / 2.0 + 0.095}]

        # wide tracks take a column of cuts under each strip
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            set net [lindex $strips $k]
            set yt $ty($net)
            set tw [track_width $net]
            if {$tw > 0.5} {
                set yb [expr {$yt - $tw / 2.0 + 0.05}]
                # A fold strip ends in the top of its track, which keeps it
                # short beside the drain strips that pass on to theirs.
                if {[string match fold* $net]} { set yb [expr {max($yb, $yt + $tw / 2.0 - 1.05)}] }
                rect via2 [expr {$sx - 0.1}] [expr {$yb + 0.1}] [expr {$sx + 0.1}] [expr {$yt + $tw / 2.0 - 0.15}]
            } else {
                set yb [expr {$yt - 0.15}]
                cut via2 $sx $yt
            }
            rect metal2 [expr {$sx - 0.1}] $yb [expr {$sx + 0.1}] [expr {$y0 + 0.2}]
        }
        # The generator's gate vias break metal1 spacing below l = 0.25, so each
        # gate gets a narrow metal1 riser and a via of its own above the contact.
        set yp [expr {$y0 + $w + 0.22}]
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
            set yt $gy([lindex $gates $k])
            rect metal1 [expr {$gx - 0.105}] $yp [expr {$gx + 0.105}] [expr {$yp + 0.57}]
            cut via1 $gx [expr {$yp + 0.42}]
            rect metal2 [expr {$gx - 0.1}] [expr {$yp + 0.27}] [expr {$gx + 0.1}] [expr {$yt + 0.15}]
            cut via2 $gx $yt
        }
    }

    if {$kind eq "n"} {
        rect nwell [expr {$rx1 - 0.5}] [expr {$base - 0.5}] [expr {$rx2 + 0.5}] [expr {$top + 0.5}]
        ring ns $rx1 $base $rx2 $top
    } else {
        ring ps $rx1 $base $rx2 $top
    }
    set h [expr {max([track_width $body] / 2.0 - 0.3, 0.0)}]
    foreach xs [list [expr {$rx1 + 0.3}] [expr {$rx2 - 0.3}]] {
        tie $xs $ty($body) $h
    }
    return [list $top $rx1 $rx2]
}

proc repeat {count items} {
    set out {}
    for {set i 0} {$i < $count} {incr i} { lappend out {*}$items }
    return $out
}

# Finger plans. In m2 the strips between the fold strips take the drain and vss
# in turn, so that every fold strip has one output finger and one dump finger
# beside it. Segment 1 is the pairs around fold strips 9, 25 and 41. The n half
# takes the plan reversed, which keeps the two halves mirror images.
proc plan {half} {
    set m1 [list [concat [repeat 16 [list source$half fold$half]] source$half] [repeat 32 gate$half]]
    set strips {}
    for {set k 0} {$k <= 48} {incr k} {
        lappend strips [expr {$k % 2 ? "fold$half" : ($k % 4 ? "vss" : "drain$half")}]
    }
    set gates {}
    for {set k 0} {$k < 48} {incr k} {
        set output [expr {($k + $k % 2) % 4 == 0}]
        set first [expr {$k in {8 9 24 25 40 41}}]
        lappend gates [lindex {gate_dump vdd gate_out ibp} [expr {2 * $output + $first}]]
    }
    if {$half eq "n"} {
        set strips [lreverse $strips]
        set gates [lreverse $gates]
    }
    return [list $m1 [list $strips $gates]]
}

# low_gain's inverter, the two groups' NAND2, inverter, transmission gate and
# pull-up, and the bias legs, in three rows above the output capacitors
set bias_n {
    {MBN sg13_lv_nmos 1 0.13 {vss ibn} {ibn}}
    {MNOFF sg13_lv_nmos 1 0.13 {vss ibn} {enb}}
    {MENN sg13_lv_nmos 0.5 0.13 {vss enb} {en}}
    {MBS sg13_lv_nmos 5 0.13 {vss ibp vss ibp vss} {ibn ibn ibn ibn}}
}
set logic_n {
    {MLOW_N sg13_lv_nmos 0.5 0.13 {vss low_gain_b} {low_gain}}
    {MOUT_NAND_EN_N sg13_lv_nmos 1 0.13 {out_middle out_off} {en}}
    {MOUT_NAND_LOW_N sg13_lv_nmos 1 0.13 {vss out_middle} {low_gain_b}}
    {MOUT_ON_N sg13_lv_nmos 0.5 0.13 {vss out_on} {out_off}}
    {MOUT_PASS_N sg13_lv_nmos 4 0.13 {gate_out ibp gate_out ibp gate_out} {out_on out_on out_on out_on}}
    {MDUMP_PASS_N sg13_lv_nmos 4 0.13 {gate_dump ibp gate_dump ibp gate_dump} {dump_on dump_on dump_on dump_on}}
    {MDUMP_ON_N sg13_lv_nmos 0.5 0.13 {vss dump_on} {dump_off}}
    {MDUMP_NAND_LOW_N sg13_lv_nmos 1 0.13 {vss dump_middle} {low_gain}}
    {MDUMP_NAND_EN_N sg13_lv_nmos 1 0.13 {dump_middle dump_off} {en}}
}
set logic_p {
    {MLOW_P sg13_lv_pmos 1 0.13 {vdd low_gain_b} {low_gain}}
    {MOUT_NAND_EN_P sg13_lv_pmos 1 0.13 {vdd out_off} {en}}
    {MOUT_NAND_LOW_P sg13_lv_pmos 1 0.13 {vdd out_off} {low_gain_b}}
    {MOUT_ON_P sg13_lv_pmos 1 0.13 {vdd out_on} {out_off}}
    {MOUT_PASS_P sg13_lv_pmos 4 0.13 {ibp gate_out ibp gate_out ibp gate_out ibp gate_out ibp} {out_off out_off out_off out_off out_off out_off out_off out_off}}
    {MOUT_PULL sg13_lv_pmos 2 0.13 {vdd gate_out} {out_on}}
    {MBP sg13_lv_pmos 4.6 0.13 {vdd ibp vdd ibp vdd} {ibp ibp ibp ibp}}
    {MPOFF sg13_lv_pmos 1 0.13 {vdd ibp} {en}}
    {MENP sg13_lv_pmos 1 0.13 {vdd enb} {en}}
    {MDUMP_PULL sg13_lv_pmos 2 0.13 {vdd gate_dump} {dump_on}}
    {MDUMP_PASS_P sg13_lv_pmos 4 0.13 {ibp gate_dump ibp gate_dump ibp gate_dump ibp gate_dump ibp} {dump_off dump_off dump_off dump_off dump_off dump_off dump_off dump_off}}
    {MDUMP_ON_P sg13_lv_pmos 1 0.13 {vdd dump_on} {dump_off}}
    {MDUMP_NAND_LOW_P sg13_lv_pmos 1 0.13 {vdd dump_off} {low_gain}}
    {MDUMP_NAND_EN_P sg13_lv_pmos 1 0.13 {vdd dump_off} {en}}
}

# device cells, each drawn once
set defs [dict create]
set sizes {{sg13_lv_nmos 4 0.13 32} {sg13_lv_pmos 4 0.13 48}}
foreach seg [concat $bias_n $logic_n $logic_p] {
    lassign $seg name device w l strips gates
    set size [list $device $w $l [llength $gates]]
    if {$size ni $sizes} { lappend sizes $size }
}
# The cascode's strips take their vias in the bottom quarter only. Metal2 over
# the whole of each strip added 12 fF to the 29 fF from drain to fold, which in
# the low setting bypasses the dump fingers.
foreach size $sizes {
    lassign $size device w l nf
    set vias [expr {$size eq {sg13_lv_pmos 4 0.13 48} ? {viasrc +25 viadrn +25} : {}}]
    dict set defs $size [generate $device w $w l $l nf $nf topc 1 botc 0 viagate 0 {*}$vias]
}
foreach l {19 57} {
    dict set defs [list rppd $l] [generate rppd w 0.5 l $l bar 0 guard 0]
}
# units of at most 30 um: cin and cout are two each, cbp two as well
foreach size {26.16 25.46 26 12} {
    dict set defs [list cap $size] [generate cap_cmim w $size l $size]
}

# Distances from the axis: the cascode inside the pair, Cex outside it, and
# above them the output capacitor inside the input capacitor, Rh and Rb
# between the two. The cascode row grew towards the axis, so its outer side,
# the pair and the drain's pad stay where they were.
set ring2 [expr {48 * 0.51 / 2.0 + 2.0}]
set ring1 [expr {32 * 0.51 / 2.0 + 2.0}]
set cx2 [expr {33.74 - $ring2}]
set cx1 [expr {$cx2 + $ring2 + 3.5 + $ring1}]
set d_drain 25.62
set d_cex [expr {$cx1 + $ring1 + 2.0 + 6.6}]
set y_cex 7.2
set d_out [expr {13.6 + 4.07 + 13.33}]
set d_in [expr {$d_out + 13.33 + 4.0 + 13.68}]
set d_rh [expr {$d_out + 14.3}]
set d_rb [expr {$d_rh + 2.0}]
set edge 80.5

# input pair and folded cascode
set extblock {}
foreach half {p n} s {-1 1} {
    set side $s
    lassign [plan $half] m1 m2
    set box(m2$half) [row m2$half [at $cx2] 0.0 n vdd [list [list M2$half sg13_lv_pmos 4 0.13 {*}$m2]] \
        [list vdd drain$half vss fold$half] {ibp gate_out gate_dump vdd}]
    set box(m1$half) [row m1$half [at $cx1] 0.0 p vss [list [list M1$half sg13_lv_nmos 4 0.13 {*}$m1]]]
}

# channel, one track per net, above the device rows; the logic's own nets
# run between the rows above the output capacitors only
set band_top [tcl::mathfunc::max {*}[lmap {k v} [array get box] {lindex $v 0}]]
set cursor [expr {$band_top + 1.2}]
set long_nets {vss vdd ibp ibn en low_gain vocm gate_out gate_dump}
set short_nets {enb low_gain_b out_off out_on dump_off dump_on}
foreach net {vss vdd ibp ibn en low_gain enb vocm gate_out gate_dump low_gain_b out_off out_on dump_off dump_on} {
    set tw [track_width $net]
    set channel($net) [expr {$cursor + $tw / 2.0}]
    set cursor [expr {$cursor + $tw + 0.5}]
}
set channel_top [expr {$cursor - 0.5}]
set guard_left [expr {-$edge + 1.4}]
foreach net $long_nets {
    set h [expr {[track_width $net] / 2.0}]
    rect metal3 [expr {-$edge}] [expr {$channel($net) - $h}] [expr {-$guard_left}] [expr {$channel($net) + $h}]
}
foreach net $short_nets {
    rect metal3 -44.5 [expr {$channel($net) - 0.2}] 44.5 [expr {$channel($net) + 0.2}]
}

# capacitor rows above the channel
set yc0 [expr {$channel_top + 2.5 + 13.68}]
set yc1 [expr {$yc0 + 29.5}]
set yc2 [expr {$yc1 + 29.5}]

# metal4 riser from the given levels of one net up or down to its channel track
proc riser {net x levels} {
    lappend levels [list $::channel($net) [track_width $net]]
    set low 1e9
    set high -1e9
    foreach v $levels {
        lassign $v y tw
        rect via3 [expr {$x - 0.1}] [expr {$y - $tw / 2.0 + 0.1}] [expr {$x + 0.1}] [expr {$y + $tw / 2.0 - 0.1}]
        set low [expr {min($low, $y - $tw / 2.0)}]
        set high [expr {max($high, $y + $tw / 2.0)}]
    }
    rect metal4 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
}

foreach half {p n} s {-1 1} {
    set side $s
    lassign [lindex $levels(m1$half,source$half) 0] y_source tw_source
    lassign [lindex $levels(m1$half,fold$half) 0] y_fold tw_fold
    lassign [lindex $levels(m1$half,gate$half) 0] y_gate tw_gate
    set source_low [expr {$y_source - $tw_source / 2.0}]
    set source_high [expr {$y_source + $tw_source / 2.0}]
    set fold_low [expr {$y_fold - $tw_fold / 2.0}]
    set fold_high [expr {$y_fold + $tw_fold / 2.0}]
    set gate_low [expr {$y_gate - $tw_gate / 2.0}]
    set gate_high [expr {$y_gate + $tw_gate / 2.0}]
    set m1_inner [expr {$cx1 - $ring1}]
    set m1_outer [expr {$cx1 + $ring1}]
    set m2_outer [expr {$cx2 + $ring2}]

    # Fold node across the gap between the rows, out to its pin below. The
    # cascode's fold track sits above its dump track, higher than the pair's,
    # so the link steps down clear of the dump track's end.
    lassign [lindex $levels(m2$half,fold$half) 0] y_fold2 tw_fold2
    mrect metal3 $m2_outer [expr {$y_fold2 - $tw_fold2 / 2.0}] $m1_inner [expr {$y_fold2 + $tw_fold2 / 2.0}]
    mrect metal3 [expr {$m2_outer + 0.5}] $fold_low $m1_inner $fold_high
    set d_fold [expr {($m2_outer + $m1_inner) / 2.0}]
    block [expr {$d_fold - 0.9}] [expr {$fold_low + 0.1}] [expr {$d_fold + 0.9}] [expr {$fold_high - 0.1}] 3 6
    mrect metal6 [expr {$d_fold - 0.9}] -8.0 [expr {$d_fold + 0.9}] $fold_high
    mpin fold$half metal6 [expr {$d_fold - 0.9}] -8.0 [expr {$d_fold + 0.9}] -4.0

    # source strap wide from the strips up to its pad below the pair
    block [expr {$cx1 - 8.8}] [expr {$source_low + 0.1}] [expr {$cx1 + 8.4}] [expr {$source_high - 0.1}] 3 6
    mrect metal6 [expr {$cx1 - 9.3}] -8.0 [expr {$cx1 + 8.7}] $source_high
    mpin source$half metal6 [expr {$cx1 - 9.3}] -8.0 [expr {$cx1 + 8.7}] -4.0

    # cascode drain to its pad and up to the output capacitor, on the level of the source track
    block [expr {$d_drain - 6.22}] [expr {$source_low + 0.1}] [expr {$d_drain + 6.22}] [expr {$source_high - 0.1}] 3 6
    mrect metal6 [expr {$d_drain - 7.12}] -8.0 [expr {$d_drain + 7.28}] $source_high
    mrect metal6 [expr {$d_out - 9.0}] 0.0 [expr {$d_out - 3.0}] [expr {$yc0 - 10.0}]
    mpin drain$half metal6 [expr {$d_drain - 7.12}] -8.0 [expr {$d_drain + 7.28}] -4.0

    # Cex beside the pair, its bottom plate on the source track and its top
    # plate on the gate track, both fed from the outer side of m1
    place [dict get $defs {cap 12}] CEX$half [at $d_cex] $y_cex
    set plate [expr {$d_cex - 6.6}]
    mrect metal3 $m1_outer $source_low [expr {$plate}] $source_high
    block [expr {$m1_outer + 0.25}] [expr {$source_low + 0.1}] $plate [expr {$source_high - 0.1}] 3 5
    mrect metal3 $m1_outer $gate_low [expr {$plate + 0.15}] $gate_high
    block [expr {$m1_outer + 0.25}] $gate_low [expr {$plate + 0.15}] [expr {$gate_high + 0.8}] 3 6
    mrect metal6 [expr {$m1_outer + 0.25}] [expr {$y_cex - 5.8}] [expr {$d_cex + 5.8}] [expr {$gate_high + 0.8}]
    mpin gate$half metal6 [expr {$d_cex - 4.0}] [expr {$y_cex - 4.0}] [expr {$d_cex + 4.0}] [expr {$y_cex + 4.0}]

    # The rings tie up from their top sides, clear of the source and drain
    # straps that fill Metal4 over the lower tracks.
    lassign $box(m1$half) top
    stack [at $cx1] [expr {$top - 0.3}] 1 4
    riser vss [at $cx1] [list [list [expr {$top - 0.3}] 0.4]]
    lassign $box(m2$half) top
    stack [at [expr {$cx2 - 3.0}]] [expr {$top - 0.3}] 1 4
    riser vdd [at [expr {$cx2 - 3.0}]] [list [list [expr {$top - 0.3}] 0.4] [lindex $levels(m2$half,vdd) 1]]

    # cascode gate lines, and the dump strips' vss, inside the cascode row
    riser ibp [at 14.0] $levels(m2$half,ibp)
    riser gate_out [at 12.5] $levels(m2$half,gate_out)
    riser gate_dump [at 11.0] $levels(m2$half,gate_dump)
    foreach d {9.5 6.5} { riser vss [at $d] [list [lindex $levels(m2$half,vss) 0]] }

    # output capacitor, two units in a column, top plates on the cascode drain
    place [dict get $defs {cap 25.46}] COUT${half}_1 [at $d_out] $yc0
    place [dict get $defs {cap 25.46}] COUT${half}_2 [at $d_out] $yc1
    mrect metal6 [expr {$d_out - 2.0}] $yc0 [expr {$d_out + 2.0}] $yc1
    mrect metal5 [expr {$d_out - 2.0}] $yc0 [expr {$d_out + 2.0}] $yc1

    # input capacitor, two units in a column at the outer edge
    place [dict get $defs {cap 26.16}] CIN${half}_1 [at $d_in] $yc0
    place [dict get $defs {cap 26.16}] CIN${half}_2 [at $d_in] $yc1
    mrect metal6 [expr {$d_in - 2.0}] $yc0 [expr {$d_in + 2.0}] $yc1
    mrect metal5 [expr {$d_in - 2.0}] $yc0 [expr {$d_in + 2.0}] $yc1
    set ym [expr {($yc0 + $yc1) / 2.0}]
    mrect metal6 $d_in [expr {$ym - 2.0}] $edge [expr {$ym + 2.0}]
    mpin rf$half metal6 [expr {$edge - 2.0}] [expr {$ym - 2.0}] $edge [expr {$ym + 2.0}]
    mrect metal5 [expr {$d_in + 13.0}] [expr {$yc0 - 1.0}] $edge [expr {$yc0 + 1.0}]
    block [expr {$d_in + 14.9}] [expr {$yc0 - 1.0}] $edge [expr {$yc0 + 1.0}] 5 6
    mpin in$half metal6 [expr {$d_in + 14.9}] [expr {$yc0 - 1.0}] $edge [expr {$yc0 + 1.0}]

    # output pin above the output capacitor
    set yo [expr {$yc1 + 14.3}]
    mrect metal5 [expr {$d_out - 3.0}] [expr {$yc1 + 13.0}] [expr {$d_out + 3.0}] [expr {$yo + 2.0}]
    block [expr {$d_out - 3.0}] $yo [expr {$d_out + 3.0}] [expr {$yo + 2.0}] 5 6
    mpin out$half metal6 [expr {$d_out - 3.0}] $yo [expr {$d_out + 3.0}] [expr {$yo + 2.0}]

    # Rh between the capacitor columns, vocm at its foot and the output at its
    # head beside the upper output unit
    set cy [expr {$yc1 + 13.0 - 28.74}]
    place [dict get $defs {rppd 57}] RH$half [at $d_rh] $cy
    lappend extblock [list [expr {[at $d_rh] - 0.43}] [expr {$cy - 29.11}] [expr {[at $d_rh] + 0.43}] [expr {$cy + 29.11}]]
    set foot [expr {$cy - 28.74}]
    mrect metal2 [expr {$d_rh - 0.15}] [expr {$channel(vocm) - 0.15}] [expr {$d_rh + 0.15}] [expr {$foot + 0.1}]
    cut via2 [at $d_rh] $channel(vocm)
    stack [at $d_rh] [expr {$cy + 28.74}] 2 5
    mrect metal5 [expr {$d_out + 13.0}] [expr {$cy + 28.54}] [expr {$d_rh + 0.2}] [expr {$cy + 28.94}]

    # Rb from the bias line to the input capacitor's bottom plate
    set cy [expr {$yc0 - 3.0}]
    place [dict get $defs {rppd 19}] RB$half [at $d_rb] $cy
    lappend extblock [list [expr {[at $d_rb] - 0.43}] [expr {$cy - 10.11}] [expr {[at $d_rb] + 0.43}] [expr {$cy + 10.11}]]
    set foot [expr {$cy - 9.74}]
    mrect metal2 [expr {$d_rb - 0.15}] [expr {$channel(ibn) - 0.15}] [expr {$d_rb + 0.15}] [expr {$foot + 0.1}]
    cut via2 [at $d_rb] $channel(ibn)
    stack [at $d_rb] [expr {$cy + 9.74}] 2 5
    mrect metal5 [expr {$d_rb - 0.2}] [expr {$cy + 9.54}] [expr {$d_in - 13.0}] [expr {$cy + 9.94}]
}

# Gate line bypass capacitors above the input capacitors, gate_out on the p
# side and gate_dump on the n side. Each plate drops to its track in Metal4
# outside the capacitor column.
foreach s {-1 1} net {gate_out gate_dump} name {CGATE_OUT CGATE_DUMP} {
    set side $s
    place [dict get $defs {cap 26}] $name [at $d_in] $yc2

    set y [expr {$yc2 - 6.0}]
    set d 75.7
    mrect metal5 [expr {$d_in + 10.0}] [expr {$y - 0.5}] [expr {$d + 0.25}] [expr {$y + 0.5}]
    cut via4 [at $d] $y
    riser $net [at $d] {}
    mrect metal4 [expr {$d - 0.25}] $channel($net) [expr {$d + 0.25}] [expr {$y + 0.25}]

    set y [expr {$yc2 + 6.0}]
    set d 76.9
    mrect metal6 [expr {$d_in + 10.0}] [expr {$y - 2.0}] [expr {$d + 0.9}] [expr {$y + 2.0}]
    square via5 [at $d] $y 0.5
    square metal5 [at $d] $y 0.8
    cut via4 [at $d] $y
    riser vdd [at $d] {}
    mrect metal4 [expr {$d - 0.25}] $channel(vdd) [expr {$d + 0.25}] [expr {$y + 0.25}]
}

# Logic and bias rows above the output capacitors: the n rows on the p side,
# the p row on the n side, clear of the capacitors' columns
proc span {segments} {
    lassign [arrange 0.0 $segments] centres rx1 rx2
    return [expr {$rx2 - $rx1}]
}
set top_base [expr {$yc1 + 17.0}]
set inner 15.0
set x [expr {-$inner - [span $logic_n] / 2.0}]
set box(logic_n) [row logic_n $x $top_base p vss $logic_n]
set x [expr {[lindex $box(logic_n) 1] - 1.0 - [span $bias_n] / 2.0}]
set box(bias_n) [row bias_n $x $top_base p vss $bias_n]
set x [expr {$inner + [span $logic_p] / 2.0}]
set box(logic_p) [row logic_p $x $top_base n vdd $logic_p]

# Each row's nets drop to the channel side by side from the row's inner end,
# inside 17.5 to 43.5 um from the axis: clear of the cascode's risers and the
# bias capacitors' vias nearer the axis, and of Rh's head further out.
foreach group {logic_n bias_n logic_p} {
    lassign $box($group) top rx1 rx2
    set nets [lsort -unique [lmap key [array names levels $group,*] {
        set net [lindex [split $key ,] 1]
        if {![info exists channel($net)]} continue
        set net
    }]]
    if {$rx2 < 0} {
        set x [expr {min($rx2 - 1.0, -17.5)}]
        set step -0.9
        set last [expr {max($rx1 + 1.0, -43.5)}]
    } else {
        set x [expr {max($rx1 + 1.0, 17.5)}]
        set step 0.9
        set last [expr {min($rx2 - 1.0, 43.5)}]
    }
    foreach net $nets {
        if {($x - $last) * $step > 0} { error "no room for the riser of $net in $group" }
        riser $net $x $levels($group,$net)
        set x [expr {$x + $step}]
    }
}

# bias capacitors in the middle column: cbn above the channel, cbp above it
place [dict get $defs {cap 26}] CBN 0 $yc0
place [dict get $defs {cap 25.46}] CBP_1 0 $yc1
place [dict get $defs {cap 25.46}] CBP_2 0 $yc2
rect metal6 -2.0 $yc1 2.0 $yc2
rect metal5 -2.0 $yc1 2.0 $yc2

# cbn: ibn from the top plate down in TopMetal1, vss from the bottom plate in Metal5
set x -8.0
rect metal6 [expr {$x - 0.9}] [expr {$channel(ibn) - 0.9}] [expr {$x + 0.9}] [expr {$yc0 - 12.0}]
square via5 $x $channel(ibn) 0.5
square metal5 $x $channel(ibn) 0.8
cut via4 $x $channel(ibn)
square metal4 $x $channel(ibn) 0.25
cut via3 $x $channel(ibn)
set x 8.0
rect metal5 [expr {$x - 0.5}] [expr {$channel(vss) - 0.5}] [expr {$x + 0.5}] [expr {$yc0 - 13.0}]
cut via4 $x $channel(vss)
square metal4 $x $channel(vss) 0.25
cut via3 $x $channel(vss)

# cbp: vdd from the top plate down the left gap in TopMetal1, ibp from the
# bottom plate down the right gap in Metal5
set x -15.64
rect metal6 -12.0 [expr {$yc1 - 2.0}] [expr {$x - 0.9}] [expr {$yc1 + 2.0}]
rect metal6 [expr {$x - 0.9}] [expr {$channel(vdd) - 0.9}] [expr {$x + 0.9}] [expr {$yc1 + 2.0}]
square via5 $x $channel(vdd) 0.5
square metal5 $x $channel(vdd) 0.8
cut via4 $x $channel(vdd)
square metal4 $x $channel(vdd) 0.25
cut via3 $x $channel(vdd)
set x 15.6
rect metal5 12.0 [expr {$yc1 - 2.0}] [expr {$x + 0.5}] [expr {$yc1 + 2.0}]
rect metal5 [expr {$x - 0.5}] [expr {$channel(ibp) - 0.5}] [expr {$x + 0.5}] [expr {$yc1 + 2.0}]
cut via4 $x $channel(ibp)
square metal4 $x $channel(ibp) 0.25
cut via3 $x $channel(ibp)

# guard ring round the core, tied to vss on both sides
set guard_right [expr {-$guard_left}]
set guard_low -2.6
set guard_high [expr {$yc2 + 15.0}]
ring ps $guard_left $guard_low $guard_right $guard_high
tie [expr {$guard_left + 0.3}] $channel(vss) 0.2
tie [expr {$guard_right - 0.3}] $channel(vss) 0.2

extblock $extblock

foreach net {vss vdd ibp ibn en low_gain vocm} {
    set h [expr {[track_width $net] / 2.0}]
    pin $net metal3 [expr {-$edge}] [expr {$channel($net) - $h}] [expr {-$edge + 0.6}] [expr {$channel($net) + $h}]
}

finish
