source [file join [file dirname [info script]] draw.tcl]
begin comparator

proc track_width {net} {
    if {$net in {vdd vss}} { return 2.0 }
    return 0.3
}

proc riser_width {net} {
    if {$net in {vdd vss}} { return 1.0 }
    return 0.3
}

proc track {group net y width x1 x2} {
    lappend ::tracks($group) [list $net $y $width $x1 $x2]
}

# Track order nests each pair about the middle of the row, so that every
# track of a pair has the mirror image of its partner's neighbours. The
# buffer outputs stay off the tracks of qn qp and outn outp, which swing the
# other way while the latch decides.
set rank {vss vdd ts clkb clk ref ibp en enb xn outn qn d1 setn inp lp tail lm inn setp d2 qp outp xp}
set mirror {outn outp setn setp qn qp xn xp d1 d2 inp inn lp lm}
proc by_rank {a b} { return [expr {[lsearch $::rank $a] - [lsearch $::rank $b]}] }

proc partner {net} {
    set i [lsearch -exact $::mirror $net]
    if {$i < 0} { return $net }
    return [lindex $::mirror [expr {$i ^ 1}]]
}

# The paired tracks of a stack, with any single net between them, must nest
# about their middle.
proc band {nets} {
    set paired [lmap net $nets {expr {$net in $::mirror ? $net : [continue]}}]
    if {![llength $paired]} { return {} }
    set inner [lrange $nets [lsearch $nets [lindex $paired 0]] [lsearch $nets [lindex $paired end]]]
    foreach a $inner b [lreverse $inner] {
        if {[partner $a] ne $b} { error "tracks $nets do not nest in pairs" }
    }
    return $inner
}

# A narrow body track runs on each side of a band of pairs that the body is
# not part of, so that both tracks of the outer pair see a supply beside them
# and neither sees the clocks.
proc shield {nets body} {
    set band [band $nets]
    if {![llength $band] || $body in $band} { return $nets }
    set first [lsearch $nets [lindex $band 0]]
    return [concat [lrange $nets 0 [expr {$first - 1}]] shield $band shield]
}

# A wire that enters a band of nested pairs runs on through all of it, so that
# both wires of every pair cross the same tracks. The band's far track is
# crossed without a via.
proc through {low high} {
    foreach key [array names ::band] {
        lassign $::band($key) bottom top
        if {($low > $bottom && $low <= $top) || ($high >= $bottom && $high < $top)} {
            set low [expr {min($low, $bottom)}]
            set high [expr {max($high, $top)}]
        }
    }
    return [list $low $high]
}

# Each drain strip serves the fingers on both sides of it, so a drain list such
# as A B B A gives a common-centroid pair, with a dummy finger at each end.
proc fingers {body drains gate_of} {
    set strips [list $body $body]
    set gates [list $body]
    foreach drain $drains {
        lappend strips $drain $body
        lappend gates [dict get $gate_of $drain] [dict get $gate_of $drain]
    }
    lappend strips $body
    lappend gates $body
    return [list $strips $gates]
}

proc repeat {count items} {
    set out {}
    for {set i 0} {$i < $count} {incr i} { lappend out {*}$items }
    return $out
}

# Segments sit side by side in list order. The first $paired of them are
# mirror images in pairs, and their middle goes on the axis.
proc arrange {xc segments {paired 0}} {
    set gap 1.0
    if {$paired == 0} { set paired [llength $segments] }
    set x 0.0
    set centres {}
    foreach seg $segments {
        lassign $seg name device w l strips gates
        set half [expr {[llength $gates] * ($l + 0.38) / 2.0 + 0.2}]
        lappend centres [expr {$x + $half}]
        set x [expr {$x + 2 * $half + $gap}]
        if {[llength $centres] == $paired} { set middle [expr {($x - $gap) / 2.0}] }
    }
    set shift [expr {$xc - $middle}]
    set centres [lmap c $centres {expr {$c + $shift}}]
    return [list $centres [expr {$shift - 1.8}] [expr {$x - $gap + $shift + 1.8}]]
}

# device row: drain and source tracks below, gate tracks above, tap ring round
proc row {group xc base kind body segments paired} {
    global defs
    lassign [arrange $xc $segments $paired] centres rx1 rx2

    set lower [list $body]
    set upper {}
    set wmax 0
    foreach seg $segments {
        lassign $seg name device w l strips gates
        foreach net $strips { if {$net ni $lower} { lappend lower $net } }
        foreach net $gates { if {$net ni $upper && $net ne $body} { lappend upper $net } }
        if {$body in $gates} { set has_body_gate 1 }
        set wmax [expr {max($wmax, $w)}]
    }
    if {[info exists has_body_gate]} { lappend upper $body }
    set lower [shield [lsort -command by_rank $lower] $body]
    set upper [shield [lsort -command by_rank $upper] $body]

    set lower_band [band $lower]
    set cursor [expr {$base + 1.1}]
    foreach net $lower {
        set tw [track_width $net]
        set ty($net) [expr {$cursor + $tw / 2.0}]
        set cursor [expr {$cursor + $tw + ($tw > 0.3 ? 1.0 : 0.4)}]
        track $group [expr {$net eq "shield" ? $body : $net}] $ty($net) $tw $rx1 $rx2
    }
    set y0 [expr {$cursor + 0.5}]
    set cursor [expr {$y0 + $wmax + 1.3}]
    set upper_band [band $upper]
    foreach net $upper {
        set gy($net) [expr {$cursor + 0.2}]
        set cursor [expr {$cursor + 0.8}]
        track $group [expr {$net eq "shield" ? $body : $net}] $gy($net) 0.3 $rx1 $rx2
    }
    if {[llength $lower_band]} { set ::band($group,lower) [list $ty([lindex $lower_band 0]) $ty([lindex $lower_band end])] }
    if {[llength $upper_band]} { set ::band($group,upper) [list $gy([lindex $upper_band 0]) $gy([lindex $upper_band end])] }
    set top [expr {$cursor + 0.8}]

    foreach seg $segments cx $centres {
        lassign $seg name device w l strips gates
        set nf [llength $gates]
        set pitch [expr {$l + 0.38}]
        # the generator's origin sits 0.095 um above the centre of the channel
        place [dict get $defs [list $device $w $l $nf]] $name $cx [expr {$y0 + $w / 2.0 + 0.095}]

        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            set yt $ty([lindex $strips $k])
            lappend ::span($group,[lindex $strips $k]) $sx
            set yb [lindex [through $yt $y0] 0]
            rect metal2 [expr {$sx - 0.1}] [expr {$yb - 0.15}] [expr {$sx + 0.1}] [expr {$y0 + 0.2}]
            cut via2 $sx $yt
        }
        # The generator's gate vias break metal1 spacing below l = 0.25, so each
        # gate gets a narrow metal1 riser and a via of its own above the contact.
        set yp [expr {$y0 + $w + 0.22}]
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
            set yt $gy([lindex $gates $k])
            lappend ::span($group,[lindex $gates $k]) $gx
            set ye [lindex [through $yp $yt] 1]
            rect metal1 [expr {$gx - 0.105}] $yp [expr {$gx + 0.105}] [expr {$yp + 0.57}]
            cut via1 $gx [expr {$yp + 0.42}]
            rect metal2 [expr {$gx - 0.1}] [expr {$yp + 0.27}] [expr {$gx + 0.1}] [expr {$ye + 0.15}]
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
        if {[info exists gy($body)]} { tie $xs $gy($body) 0.0 }
    }
    lappend ::span($group,$body) $rx1 $rx2
    return [list $top $rx1 $rx2]
}

# The latch is drawn about x = 0. Every segment on the left has its mirror on
# the right with the nets of each pair exchanged (qn qp, d1 d2, setn setp,
# outn outp, xn xp), so both sides of every node pair see the same wiring.
set xc 0.0

set row_m1 [fingers tail [repeat 4 {lm lp lp lm}] {lm inp lp inn}]
set row_mi {{ts d1 ts d2 ts} {lp lp lm lm}}

# rows: tap ring, body net, segments, how many of them are mirrored pairs
set rows [dict create]
dict set rows latch_n [list p vss {
    {MLN34 sg13_lv_nmos 1 0.13 {vss xn outn} {outp setn}}
    {MBN2 sg13_lv_nmos 0.5 0.13 {setn vss} {qn}}
    {MR13 sg13_lv_nmos 1 0.26 {qn vss d1} {clkb clkb}}
    {MY sg13_lv_nmos 4 1 {vss qn vss qp vss} {qp qp qn qn}}
    {MR42 sg13_lv_nmos 1 0.26 {d2 vss qp} {clkb clkb}}
    {MBN1 sg13_lv_nmos 0.5 0.13 {vss setp} {qp}}
    {MLN12 sg13_lv_nmos 1 0.13 {outp xp vss} {setp outn}}
    {MCKN sg13_lv_nmos 0.5 0.13 {vss clkb} {clk}}
} 7]
dict set rows latch_p [list n vdd [list \
    {MLP34 sg13_lv_pmos 1 0.13 {vdd outn vdd} {setn outp}} \
    [list MIL sg13_lv_pmos 4 1.2 {*}$row_mi] \
    {MBP2 sg13_lv_pmos 1 0.13 {setn vdd} {qn}} \
    {MX1 sg13_lv_pmos 4 1 {d1 qn d1} {qp qp}} \
    {MX2 sg13_lv_pmos 4 1 {d2 qp d2} {qn qn}} \
    {MBP1 sg13_lv_pmos 1 0.13 {vdd setp} {qp}} \
    [list MIR sg13_lv_pmos 4 1.2 {*}$row_mi] \
    {MLP12 sg13_lv_pmos 1 0.13 {vdd outp vdd} {outn setp}} \
    {MC sg13_lv_pmos 1 0.3 {vdd ts} {clkb}} \
    {MCKP sg13_lv_pmos 1 0.13 {vdd clkb} {clk}}] 8]
dict set rows input [list n tail [list [list M12 sg13_lv_pmos 4 0.5 {*}$row_m1]] 0]
dict set rows bias [list n vdd {
    {MOFF sg13_lv_pmos 0.5 0.13 {vdd ref} {en}}
    {MBT sg13_lv_pmos 2 0.5 {ref vdd tail vdd tail vdd tail} {ref ref ref ref ref ref}}
    {MS sg13_lv_pmos 2 0.13 {ibp ref} {enb}}
    {MENP sg13_lv_pmos 1 0.13 {vdd enb} {en}}
} 0]
dict set rows enable [list p vss {
    {MENN sg13_lv_nmos 0.5 0.13 {vss enb} {en}}
} 0]

# device cells, each drawn once
set defs [dict create]
dict for {group r} $rows {
    foreach seg [lindex $r 2] {
        lassign $seg name device w l strips gates
        set key [list $device $w $l [llength $gates]]
        if {![dict exists $defs $key]} {
            dict set defs $key [generate $device w $w l $l nf [llength $gates] topc 1 botc 0 viagate 0]
        }
    }
}
set resistor [generate rppd w 1 l 38 bar 0 guard 0]

proc extent {group} {
    lassign [dict get $::rows $group] kind body segments paired
    lassign [arrange 0.0 $segments $paired] centres left right
    return [list $left $right]
}
proc place_row {group xc base} {
    lassign [dict get $::rows $group] kind body segments paired
    set ::row_box($group) [row $group $xc $base $kind $body $segments $paired]
    return [lindex $::row_box($group) 0]
}

# latch rows
set top [place_row latch_n $xc 0.0]
set top [place_row latch_p $xc [expr {$top + 3.0}]]
set latch_right [expr {max([lindex $row_box(latch_n) 2], [lindex $row_box(latch_p) 2])}]
set latch_left [expr {min([lindex $row_box(latch_n) 1], [lindex $row_box(latch_p) 1])}]

# Channel, one track per net. The preamplifier outputs and the latch outputs
# share a track each, split at the axis, lp and outn on the left. The inputs
# both run out to the left edge, so they take two neighbouring tracks of one
# length at the top, where only their own risers end, with vss between them
# and the clock.
set order {{lp lm} {outn outp} vdd en enb ibp clk vss tail inp inn}
set cursor [expr {$top + 1.5}]
foreach slot $order {
    set tw [tcl::mathfunc::max {*}[lmap net $slot {track_width $net}]]
    foreach net $slot { set channel($net) [expr {$cursor + $tw / 2.0}] }
    set cursor [expr {$cursor + $tw + 0.4}]
}
set order [concat {*}$order]
set band(channel) [list $channel(inp) $channel(inn)]

# preamplifier rows above the channel
set base [expr {$cursor + 1.5}]
set top [place_row input $xc $base]
lassign [extent bias] left right
set x_bias [expr {[lindex $row_box(input) 2] + 3.5 - $left}]
set top [expr {max($top, [place_row bias $x_bias $base])}]

# Load resistors mirrored about the axis beside the latch, lp on the left and
# lm on the right, their lp and lm ends at the top below the channel's lowest
# track, one 38 um piece each so that no extra head resistance enters the load.
set guard_low -3.0
set x_r [expr {max($latch_right, $xc - $latch_left) + 3.0}]
set ytop [expr {$channel(lp) - 2.0}]
set cy [expr {$ytop - 19.0 - 0.43}]
if {$cy - 19.43 < $guard_low + 2.0} { error "load resistors reach the guard ring" }
set head [expr {19.0 + 0.24}]
set extblock {}
foreach name {R1 R2} x [list [expr {$xc + $x_r}] [expr {$xc - $x_r}]] net {lm lp} {
    place $resistor $name $x $cy
    lappend extblock [list [expr {$x - 0.68}] [expr {$cy - 19.61}] [expr {$x + 0.68}] [expr {$cy + 19.61}]]
    set yt $channel($net)
    rect metal2 [expr {$x - 0.15}] [expr {$cy + $head - 0.1}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
    cut via2 $x $yt
    lappend reach($net) $x
    rect metal2 [expr {$x - 0.15}] [expr {$guard_low + 0.1}] [expr {$x + 0.15}] [expr {$cy - $head + 0.1}]
    cut via1 $x [expr {$guard_low + 0.3}]
}

# enable nmos right of the loads, level with the latch's pmos row
lassign [extent enable] left right
set x_enable [expr {$xc + $x_r + 3.7 - $left}]
place_row enable $x_enable [expr {[lindex $row_box(latch_n) 0] + 3.0}]

# metal4 risers, each joining one net's tracks in the rows it serves
set blocked {}
proc clear {net x half y1 y2} {
    foreach b $::blocked {
        lassign $b bnet bx1 by1 bx2 by2
        if {$bnet ne $net && $x + $half + 0.3 > $bx1 && $x - $half - 0.3 < $bx2 && $y2 + 0.3 > $by1 && $y1 - 0.3 < $by2} { return 0 }
    }
    return 1
}
proc riser {net x_pref groups} {
    global tracks channel row_box
    set levels {}
    set touched {}
    set x1 -1e9
    set x2 1e9
    foreach group $groups {
        foreach t $tracks($group) {
            lassign $t tnet y tw
            if {$tnet eq $net} {
                lappend levels [list $y $tw]
                lappend touched $group
            }
        }
        set x1 [expr {max($x1, [lindex $row_box($group) 1] + 0.8)}]
        set x2 [expr {min($x2, [lindex $row_box($group) 2] - 0.8)}]
    }
    if {[info exists channel($net)]} { lappend levels [list $channel($net) [track_width $net]] }
    set half [expr {[riser_width $net] / 2.0}]
    set low [expr {[tcl::mathfunc::min {*}[lmap v $levels {expr {[lindex $v 0] - [lindex $v 1] / 2.0}}]]}]
    set high [expr {[tcl::mathfunc::max {*}[lmap v $levels {expr {[lindex $v 0] + [lindex $v 1] / 2.0}}]]}]
    set centres [lmap v $levels {lindex $v 0}]
    lassign [through [tcl::mathfunc::min {*}$centres] [tcl::mathfunc::max {*}$centres]] band_low band_high
    set low [expr {min($low, $band_low - 0.15)}]
    set high [expr {max($high, $band_high + 0.15)}]
    set step [expr {$x_pref < $::xc ? -0.25 : 0.25}]
    for {set j 0} {$j < 80} {incr j} {
        set x [expr {$x_pref + ($j % 2 ? -1 : 1) * (($j + 1) / 2) * $step}]
        if {$x - $half < $x1 || $x + $half > $x2} { continue }
        if {[clear $net $x $half $low $high]} { break }
    }
    if {$j == 80} { error "no room for the $net riser in $groups" }
    rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    lappend ::blocked [list $net [expr {$x - $half}] $low [expr {$x + $half}] $high]
    set vx [expr {max($half - 0.1, 0.1)}]
    foreach v $levels {
        lassign $v y tw
        set vy [expr {max($tw / 2.0 - 0.1, 0.1)}]
        rect via3 [expr {$x - $vx}] [expr {$y - $vy}] [expr {$x + $vx}] [expr {$y + $vy}]
    }
    lappend ::reach($net) $x
    foreach group $touched { lappend ::span($group,$net) $x }
    return $x
}

proc mirrored_risers {left right offset groups} {
    set x_left [riser $left [expr {$::xc - $offset}] $groups]
    set x_right [riser $right [expr {$::xc + $offset}] $groups]
    if {abs($x_left + $x_right - 2 * $::xc) > 0.001} { error "the $left and $right risers are not mirrored" }
}

# Latch risers in mirrored pairs. The clock nets get a riser on each side as
# well, since a single one would cross only the right-hand wires of the pairs.
foreach {left right offset} {lp lm 1 qn qp 2 d1 d2 3 setn setp 4 outn outp 5 vss vss 7.0 vdd vdd 8.5 clkb clkb 9.7 clk clk 10.5} {
    mirrored_risers $left $right $offset {latch_n latch_p}
}

# preamplifier risers down to the channel
foreach {left right offset} {lp lm 1 tail tail 2 inp inn 3} {
    mirrored_risers $left $right $offset input
}
foreach net {vdd ibp en tail ref enb} offset {0.0 -1.5 1.5 3.0 -3.0 4.5} {
    riser $net [expr {$x_bias + $offset}] bias
}
foreach net {vss en enb} offset {0.0 -1.1 1.1} {
    riser $net [expr {$x_enable + $offset}] enable
}

# Row tracks run only as far as their contacts and risers, and each track of a
# pair also covers its partner's mirror image. A single net other than the body
# covers its own mirror image within the row, so that it crosses the wires of
# both halves alike.
foreach group {latch_n latch_p input} {
    foreach {a b} $mirror {
        if {![info exists span($group,$a)] || ![info exists span($group,$b)]} { continue }
        set reflected_a [lmap x $span($group,$a) {expr {2 * $xc - $x}}]
        set reflected_b [lmap x $span($group,$b) {expr {2 * $xc - $x}}]
        lappend span($group,$a) {*}$reflected_b
        lappend span($group,$b) {*}$reflected_a
    }
    lassign [dict get $rows $group] kind body
    lassign $row_box($group) row_top rx1 rx2
    foreach net [lsort -unique [lmap t $tracks($group) {lindex $t 0}]] {
        if {$net eq $body || $net in $mirror} { continue }
        set reflected [lmap x $span($group,$net) {expr {min(max(2 * $xc - $x, $rx1 + 0.6), $rx2 - 0.6)}}]
        lappend span($group,$net) {*}$reflected
    }
}
foreach group [dict keys $rows] {
    foreach t $tracks($group) {
        lassign $t net y tw
        set x1 [expr {[tcl::mathfunc::min {*}$span($group,$net)] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$span($group,$net)] + 0.25}]
        rect metal3 $x1 [expr {$y - $tw / 2.0}] $x2 [expr {$y + $tw / 2.0}]
    }
}

# guard ring round the whole cell
set guard_left [expr {[tcl::mathfunc::min $latch_left [lindex $row_box(input) 1] [expr {$xc - $x_r - 0.7}]] - 3.0}]
set guard_right [expr {[tcl::mathfunc::max [expr {$xc + $x_r + 0.7}] [lindex $row_box(bias) 2] [lindex $row_box(enable) 2]] + 3.0}]
set guard_high [expr {$top + 3.0}]
ring ps $guard_left $guard_low $guard_right $guard_high

# channel tracks, most ports out to the left edge
# The outputs end in short stubs at the latch, since a run to the edge would
# load the set-reset latch and slow the decision.
set ports {vdd vss en ibp inp inn clk outp outn}
set edge [expr {$guard_left - 1.0}]
set reach(inp) [set reach(inn) [concat $reach(inp) $reach(inn)]]
foreach net $order {
    set tw [track_width $net]
    set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    if {$net in {outn outp}} {
        set x1 [expr {$x1 - 0.6}]
        set x2 [expr {$x2 + 0.6}]
        set pin_x($net) $x1
    } elseif {$net in $ports} {
        set x1 $edge
        set pin_x($net) $edge
    }
    rect metal3 $x1 [expr {$channel($net) - $tw / 2.0}] $x2 [expr {$channel($net) + $tw / 2.0}]
}
tie [expr {$guard_left + 0.3}] $channel(vss) 0.7

extblock $extblock

foreach net $ports {
    set h [expr {[track_width $net] / 2.0}]
    pin $net metal3 $pin_x($net) [expr {$channel($net) - $h}] [expr {$pin_x($net) + 0.6}] [expr {$channel($net) + $h}]
}

finish
