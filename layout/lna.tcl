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

# device row: drain and source tracks below, gate tracks above, tap ring round
proc row {group xc base kind body segments} {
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

# finger plans: sources on the outer strips of m1, drains on those of m2
proc plan {half} {
    set m1 [list [concat [repeat 16 [list source$half fold$half]] source$half] [repeat 32 gate$half]]
    set m2 [list [concat [repeat 12 [list drain$half fold$half]] drain$half] [repeat 24 ibp]]
    return [list $m1 $m2]
}

# device cells, each drawn once
set defs [dict create]
foreach {device w l nf} {sg13_lv_nmos 4 0.13 32 sg13_lv_pmos 4 0.13 24 sg13_lv_nmos 1 0.13 1
        sg13_lv_nmos 0.5 0.13 1 sg13_lv_pmos 0.87 0.13 1 sg13_lv_pmos 1 0.13 1} {
    dict set defs [list $device $w $l $nf] [generate $device w $w l $l nf $nf topc 1 botc 0 viagate 0]
}
foreach l {19 57} {
    dict set defs [list rppd $l] [generate rppd w 0.5 l $l bar 0 guard 0]
}
# units of at most 30 um: cin and cout are two each, cbp two as well
foreach size {26.16 25.46 26 12} {
    dict set defs [list cap $size] [generate cap_cmim w $size l $size]
}

# distances from the axis: the cascode inside the pair, Cex outside it, and
# above them the output capacitor inside the input capacitor, Rh and Rb
# between the two
set ring2 [expr {24 * 0.51 / 2.0 + 2.0}]
set ring1 [expr {32 * 0.51 / 2.0 + 2.0}]
set cx2 [expr {17.5 + $ring2}]
set cx1 [expr {$cx2 + $ring2 + 3.5 + $ring1}]
set d_cex [expr {$cx1 + $ring1 + 2.0 + 6.6}]
set y_cex 7.2
set d_out [expr {13.6 + 4.07 + 13.33}]
set d_in [expr {$d_out + 13.33 + 4.0 + 13.68}]
set d_rh [expr {$d_out + 14.3}]
set d_rb [expr {$d_rh + 2.0}]
set edge 80.5

# input pair, folded cascode and the bias rows
set extblock {}
foreach half {p n} s {-1 1} {
    set side $s
    lassign [plan $half] m1 m2
    set box(m2$half) [row m2$half [at $cx2] 0.0 n vdd [list [list M2$half sg13_lv_pmos 4 0.13 {*}$m2]]]
    set box(m1$half) [row m1$half [at $cx1] 0.0 p vss [list [list M1$half sg13_lv_nmos 4 0.13 {*}$m1]]]
}
set box(biasn) [row biasn -7.75 0.0 p vss {
    {MBN sg13_lv_nmos 1 0.13 {vss ibn} {ibn}}
    {MNOFF sg13_lv_nmos 1 0.13 {vss ibn} {enb}}
    {MENN sg13_lv_nmos 0.5 0.13 {vss enb} {en}}
}]
set box(biasp) [row biasp 7.75 0.0 n vdd {
    {MBP sg13_lv_pmos 0.87 0.13 {vdd ibp} {ibp}}
    {MPOFF sg13_lv_pmos 1 0.13 {vdd ibp} {en}}
    {MENP sg13_lv_pmos 1 0.13 {vdd enb} {en}}
}]

# channel, one track per net, above the device rows
set band_top [tcl::mathfunc::max {*}[lmap {k v} [array get box] {lindex $v 0}]]
set cursor [expr {$band_top + 1.2}]
foreach net {vss vdd ibp ibn en enb vocm} {
    set tw [track_width $net]
    set channel($net) [expr {$cursor + $tw / 2.0}]
    set cursor [expr {$cursor + $tw + 0.5}]
}
set channel_top [expr {$cursor - 0.5}]
set guard_left [expr {-$edge + 1.4}]
foreach net {vss vdd ibp ibn en vocm} {
    set h [expr {[track_width $net] / 2.0}]
    rect metal3 [expr {-$edge}] [expr {$channel($net) - $h}] [expr {-$guard_left}] [expr {$channel($net) + $h}]
}
rect metal3 -5.5 [expr {$channel(enb) - 0.2}] 5.5 [expr {$channel(enb) + 0.2}]

# capacitor rows above the channel
set yc0 [expr {$channel_top + 2.5 + 13.68}]
set yc1 [expr {$yc0 + 29.5}]
set yc2 [expr {$yc1 + 29.5}]

# metal4 riser from the given levels of one net up to its channel track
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

foreach {net x} {vss -11.0 ibn -9.5 en -6.5 enb -5.0} { riser $net $x $levels(biasn,$net) }
foreach {net x} {vdd 11.0 ibp 9.5 en 6.5 enb 5.0} { riser $net $x $levels(biasp,$net) }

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

    # fold node across the gap between the rows, out to its pin below
    mrect metal3 $m2_outer $fold_low $m1_inner $fold_high
    set d_fold [expr {($m2_outer + $m1_inner) / 2.0}]
    block [expr {$d_fold - 0.9}] [expr {$fold_low + 0.1}] [expr {$d_fold + 0.9}] [expr {$fold_high - 0.1}] 3 6
    mrect metal6 [expr {$d_fold - 0.9}] -8.0 [expr {$d_fold + 0.9}] $fold_high
    mpin fold$half metal6 [expr {$d_fold - 0.9}] -8.0 [expr {$d_fold + 0.9}] -4.0

    # source strap wide from the strips up to its pad below the pair
    block [expr {$cx1 - 8.8}] [expr {$source_low + 0.1}] [expr {$cx1 + 8.4}] [expr {$source_high - 0.1}] 3 6
    mrect metal6 [expr {$cx1 - 9.3}] -8.0 [expr {$cx1 + 8.7}] $source_high
    mpin source$half metal6 [expr {$cx1 - 9.3}] -8.0 [expr {$cx1 + 8.7}] -4.0

    # cascode drain to its pad and up to the output capacitor, on the level of the source track
    block [expr {$cx2 - 6.22}] [expr {$source_low + 0.1}] [expr {$cx2 + 6.22}] [expr {$source_high - 0.1}] 3 6
    mrect metal6 [expr {$cx2 - 7.12}] -8.0 [expr {$cx2 + 7.28}] $source_high
    mrect metal6 [expr {$d_out - 9.0}] 0.0 [expr {$d_out - 3.0}] [expr {$yc0 - 10.0}]
    mpin drain$half metal6 [expr {$cx2 - 7.12}] -8.0 [expr {$cx2 + 7.28}] -4.0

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
    riser vdd [at [expr {$cx2 - 3.0}]] [list [list [expr {$top - 0.3}] 0.4]]
    riser ibp [at [expr {$cx2 + 3.0}]] $levels(m2$half,ibp)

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

foreach net {vss vdd ibp ibn en vocm} {
    set h [expr {[track_width $net] / 2.0}]
    pin $net metal3 [expr {-$edge}] [expr {$channel($net) - $h}] [expr {-$edge + 0.6}] [expr {$channel($net) + $h}]
}

finish
