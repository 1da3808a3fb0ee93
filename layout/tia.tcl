source [file join [file dirname [info script]] draw.tcl]
begin tia

proc track_width {net} {
    if {$net in {vdd vss}} { return 2.0 }
    return 0.4
}

proc track {group net y width x1 x2} {
    lappend ::tracks($group) [list $net $y $width $x1 $x2]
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

# segment centres, widest on the axis
proc arrange {xc segments} {
    set gap 1.0
    set widest 0
    set halves {}
    foreach seg $segments {
        lassign $seg name device w l strips gates
        lappend halves [expr {[llength $gates] * ($l + 0.38) / 2.0 + 0.2}]
        if {[llength $gates] > [llength [lindex $segments $widest 5]]} { set widest [expr {[llength $halves] - 1}] }
    }
    set centres [lrepeat [llength $segments] $xc]
    set x [expr {$xc - [lindex $halves $widest]}]
    for {set i [expr {$widest - 1}]} {$i >= 0} {incr i -1} {
        set x [expr {$x - $gap - 2 * [lindex $halves $i]}]
        lset centres $i [expr {$x + [lindex $halves $i]}]
    }
    set left [expr {$x - 1.8}]
    set x [expr {$xc + [lindex $halves $widest]}]
    for {set i [expr {$widest + 1}]} {$i < [llength $segments]} {incr i} {
        lset centres $i [expr {$x + $gap + [lindex $halves $i]}]
        set x [expr {$x + $gap + 2 * [lindex $halves $i]}]
    }
    return [list $centres $left [expr {$x + 1.8}]]
}

# device row: drain and source tracks below, gate tracks above, tap ring round
proc row {group xc base kind body segments} {
    global defs
    lassign [arrange $xc $segments] centres rx1 rx2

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

    set cursor [expr {$base + 1.1}]
    foreach net $lower {
        set tw [track_width $net]
        set ty($net) [expr {$cursor + $tw / 2.0}]
        set cursor [expr {$cursor + $tw + 0.4}]
        track $group $net $ty($net) $tw $rx1 $rx2
    }
    set y0 [expr {$cursor + 0.5}]
    set cursor [expr {$y0 + $wmax + 1.3}]
    foreach net $upper {
        set gy($net) [expr {$cursor + 0.2}]
        set cursor [expr {$cursor + 0.8}]
        track $group $net $gy($net) 0.4 $rx1 $rx2
    }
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
            rect metal2 [expr {$sx - 0.1}] [expr {$yt - 0.15}] [expr {$sx + 0.1}] [expr {$y0 + 0.2}]
            cut via2 $sx $yt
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
        if {[info exists gy($body)]} { tie $xs $gy($body) 0.0 }
    }
    return [list $top $rx1 $rx2]
}

# resistor pieces in series, both chain ends at the top
proc chain {name pieces x pitch w l ytop first last} {
    global defs extblock
    set def [dict get $defs [list rppd $w $l]]
    set cy [expr {$ytop - $l / 2.0 - 0.43}]
    set pad [expr {$l / 2.0 + 0.24}]
    for {set k 0} {$k < $pieces} {incr k} {
        set xk [expr {$x + $k * $pitch}]
        place $def ${name}_[expr {$k + 1}] $xk $cy
        lappend extblock [list [expr {$xk - $w / 2.0 - 0.18}] [expr {$cy - $l / 2.0 - 0.61}] \
            [expr {$xk + $w / 2.0 + 0.18}] [expr {$cy + $l / 2.0 + 0.61}]]
        if {$k > 0} {
            set yj [expr {$k % 2 ? $cy - $pad : $cy + $pad}]
            rect metal2 [expr {min($xk, $xk - $pitch) - 0.18}] [expr {$yj - 0.185}] \
                [expr {max($xk, $xk - $pitch) + 0.18}] [expr {$yj + 0.185}]
        }
    }
    set xl [expr {$x + ($pieces - 1) * $pitch}]
    return [list [list $first $x [expr {$cy + $pad}]] [list $last $xl [expr {$cy + $pad}]]]
}

# capacitor pitch and the axis
set pitch 29.0
set xc [expr {15.0 + 2 * $pitch}]

# finger plans of the matched rows
set row_m6 [fingers vdd [concat [repeat 12 outp] [repeat 8 tail] [repeat 12 outn]] {outp ibp tail ibp outn ibp}]
set row_mct [fingers vdd {ctail ctail} {ctail ibp}]
set row_m1 [fingers tail [repeat 4 {xn xp xp xn}] {xn inp xp inn}]
set row_mc [fingers ctail {cmfb cdump cdump cmfb} {cmfb cms cdump vocm}]
set row_mr [fingers vss {inp inn} {inp ibn inn ibn}]
set row_m3 [fingers vss {xn xp xp xn} {xn cmfb xp cmfb}]
set row_m5 [fingers vss {outp outn outn outp} {outp xn outn xp}]

# rows: tap ring, body net, segments
set rows [dict create]
dict set rows output [list p vss [list \
    {MOFF89 sg13_lv_nmos 2 0.13 {outp vss outn} {enb enb}} \
    [list M5 sg13_lv_nmos 4 0.18 {*}$row_m5] \
    {MENN sg13_lv_nmos 0.5 0.13 {enb vss dsw} {en en}}]]
dict set rows mirror [list p vss [list \
    {MNB sg13_lv_nmos 2 1 {ibn vss} {ibn}} \
    {MOFF23 sg13_lv_nmos 1 0.13 {ibn vss cmfb} {enb enb}} \
    {MC3 sg13_lv_nmos 4 2.5 {vss cmfb vss} {cmfb cmfb}} \
    [list MR sg13_lv_nmos 4 1 {*}$row_mr] \
    [list M3 sg13_lv_nmos 5 2.5 {*}$row_m3] \
    {MC4 sg13_lv_nmos 4 2.5 {vss cdump vss} {cdump cdump}} \
    {MOFF45 sg13_lv_nmos 1 0.13 {xn vss xp} {enb enb}} \
    {MOFF67 sg13_lv_nmos 2 0.13 {inp vss inn} {enb enb}}]]
dict set rows sense [list n ctail [list [list MC sg13_lv_pmos 4 0.5 {*}$row_mc]]]
dict set rows input [list n tail [list \
    {MH1 sg13_lv_pmos 6 0.25 {tail xn tail} {vclamp vclamp}} \
    [list M1 sg13_lv_pmos 30 1 {*}$row_m1] \
    {MH2 sg13_lv_pmos 6 0.25 {tail xp tail} {vclamp vclamp}}]]
dict set rows load [list n vdd [list \
    {MPB sg13_lv_pmos 6.8 0.3 {ibp vdd} {ibp}} \
    [list MCT1 sg13_lv_pmos 6.8 0.3 {*}$row_mct] \
    [list M6 sg13_lv_pmos 8.5 0.3 {*}$row_m6] \
    [list MCT2 sg13_lv_pmos 6.8 0.3 {*}$row_mct] \
    {MENP sg13_lv_pmos 1 0.13 {enb vdd ibp} {en en}}]]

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
foreach {w l} {0.5 48 2 7.55 2 8 0.5 24} {
    dict set defs [list rppd $w $l] [generate rppd w $w l $l bar 0 guard 0]
}
foreach size {25.8 24.3 30} {
    dict set defs [list cap $size] [generate cap_cmim w $size l $size]
}

# lower tier
proc extent {group} {
    lassign [dict get $::rows $group] kind body segments
    lassign [arrange 0.0 $segments] centres left right
    return [list $left $right]
}
proc place_row {group xc base} {
    lassign [dict get $::rows $group] kind body segments
    set ::row_box($group) [row $group $xc $base $kind $body $segments]
    return [lindex $::row_box($group) 0]
}
set tops {}
lappend tops [place_row input $xc 0.0]
lassign [extent sense] left right
set x_sense [expr {[lindex $row_box(input) 1] - 3.5 - $right}]
lappend tops [place_row sense $x_sense 0.0]
lassign [extent output] left right
set x_output [expr {[lindex $row_box(input) 2] + 3.5 - $left}]
lappend tops [place_row output $x_output 0.0]

# middle tier
set base [expr {[tcl::mathfunc::max {*}$tops] + 3.0}]
lassign [extent mirror] left right
set base [place_row mirror [expr {$xc - ($left + $right) / 2.0}] $base]

# upper tier
set base [expr {$base + 3.0}]
set band_top [place_row load $xc $base]

# Resistor chains beside the load row. The long ones stay in 48 um pieces: with
# 24 um pieces the ss_cold operating point fell back to ngspice's transient op.
set extblock {}
set ytop [expr {max($band_top - 0.5, 47.0)}]
set band_top [expr {max($band_top, $ytop + 0.5)}]
set ends {}
lappend ends {*}[chain RFP 2 1.5 3.5 2 7.55 $ytop inp fbn]
lappend ends {*}[chain RSN 2 8.5 1.6 0.5 48 $ytop fbn cms]
lappend ends {*}[chain RD1 4 12.1 1.6 0.5 48 $ytop vdd vclamp]
lappend ends {*}[chain RZP 2 30.0 3.5 2 8 $ytop outp zp]
lappend ends {*}[chain RSV 2 19.0 1.6 0.5 24 $ytop cms vocm]
lappend ends {*}[chain RFN 2 [expr {2 * $xc - 1.5}] -3.5 2 7.55 $ytop inn fbp]
lappend ends {*}[chain RSP 2 [expr {2 * $xc - 8.5}] -1.6 0.5 48 $ytop fbp cms]
lappend ends {*}[chain RD2 4 [expr {2 * $xc - 12.1}] -1.6 0.5 48 $ytop vclamp dsw]
lappend ends {*}[chain RZN 2 [expr {2 * $xc - 30.0}] -3.5 2 8 $ytop outn zn]

# channel, one track per net
set order {vss vdd ibp ibn en enb vocm tail ctail cmfb cdump vclamp dsw outp outn cms inp inn xn xp zp zn fbn fbp}
set cursor [expr {$band_top + 1.5}]
foreach net $order {
    set tw [track_width $net]
    set channel($net) [expr {$cursor + $tw / 2.0}]
    set cursor [expr {$cursor + $tw + 0.4}]
}
set ya [expr {$cursor + 1.5}]

foreach end $ends {
    lassign $end net x y
    set yt $channel($net)
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
    cut via2 $x $yt
    lappend reach($net) $x
}

# capacitor array
proc centre {col row} {
    global pitch ya
    return [list [expr {15.0 + $col * $pitch}] [expr {$ya + 15.0 + $row * $pitch}]]
}
proc unit {name size col row} {
    global defs
    place [dict get $defs [list cap $size]] $name {*}[centre $col $row]
}
for {set r 0} {$r < 4} {incr r} {
    unit CFP_[expr {$r + 1}] 25.8 0 $r
    unit CFN_[expr {$r + 1}] 25.8 4 $r
}
set k 0
for {set r 1} {$r < 4} {incr r} {
    for {set c 1} {$c < 4} {incr c} { unit CIN_[incr k] 24.3 $c $r }
}
# the miller units are wider than the pitch allows, so they lean towards the free middle column
lassign [centre 1 0] x y
place [dict get $defs {cap 30}] CCP [expr {$x + 1.5}] $y
lassign [centre 3 0] x y
place [dict get $defs {cap 30}] CCN [expr {$x - 1.5}] $y

# top plates on TopMetal1, bottom plates on Metal5
proc strap {layers a b} {
    lassign [centre {*}$a] x1 y1
    lassign [centre {*}$b] x2 y2
    foreach layer $layers {
        if {$x1 == $x2} {
            rect $layer [expr {$x1 - 2.0}] $y1 [expr {$x1 + 2.0}] $y2
        } else {
            rect $layer $x1 [expr {$y1 - 2.0}] $x2 [expr {$y1 + 2.0}]
        }
    }
}
for {set r 0} {$r < 3} {incr r} {
    strap {metal6 metal5} [list 0 $r] [list 0 [expr {$r + 1}]]
    strap {metal6 metal5} [list 4 $r] [list 4 [expr {$r + 1}]]
}
for {set r 1} {$r < 4} {incr r} {
    strap metal6 [list 0 $r] [list 1 $r]
    strap {metal6 metal5} [list 1 $r] [list 2 $r]
    strap {metal6 metal5} [list 2 $r] [list 3 $r]
    if {$r < 3} {
        foreach c {1 2 3} { strap {metal6 metal5} [list $c $r] [list $c [expr {$r + 1}]] }
    }
    # inn from the CIN bottom plates to the CFN top plates
    lassign [centre 3 $r] x y
    rect metal5 [expr {$x + 12.0}] [expr {$y - 1.5}] [expr {$x + 15.0}] [expr {$y + 1.5}]
    rect metal6 [expr {$x + 13.7}] [expr {$y - 1.8}] [expr {$x + 18.0}] [expr {$y + 1.8}]
    square via5 [expr {$x + 14.45}] $y 0.5
}

# drops into the channel
set blocked {}
proc drop {net layer x ytip} {
    global channel blocked reach
    set yt $channel($net)
    if {$layer eq "metal6"} {
        rect metal6 [expr {$x - 1.0}] [expr {$yt - 1.0}] [expr {$x + 1.0}] $ytip
        square via5 $x $yt 0.5
        square metal5 $x $yt 0.8
    } else {
        rect metal5 [expr {$x - 0.5}] [expr {$yt - 0.5}] [expr {$x + 0.5}] $ytip
    }
    cut via4 $x $yt
    square metal4 $x $yt 0.25
    cut via3 $x $yt
    lappend blocked [list [expr {$x - 0.25}] [expr {$yt - 0.25}] [expr {$x + 0.25}] [expr {$yt + 0.25}]]
    lappend reach($net) $x
}
set y25 [expr {$ya + 3.5}]
set y30 [expr {$ya + 1.4}]
set x0 [lindex [centre 0 0] 0]
set x1 [lindex [centre 1 0] 0]
set x3 [lindex [centre 3 0] 0]
set x4 [lindex [centre 4 0] 0]
drop inp metal6 [expr {$x0 - 6.0}] $y25
drop fbn metal5 [expr {$x0 + 6.0}] $y25
drop xn metal6 [expr {$x1 - 6.0}] $y30
drop zp metal5 [expr {$x1 + 6.0}] $y30
drop zn metal5 [expr {$x3 - 6.0}] $y30
drop xp metal6 [expr {$x3 + 6.0}] $y30
drop fbp metal5 [expr {$x4 - 6.0}] $y25
drop inn metal6 [expr {$x4 + 6.0}] $y25

# metal4 risers from each row to the channel
set offset [dict create cms 0 xn -1 xp 1 inp -2 inn 2 outp -3 outn 3 cmfb -4 cdump 4 \
    tail -5 ctail 5 ibp -6 ibn 6 en -7 enb 7 vclamp -8 dsw 8 vocm -9 vdd -11 vss 11]
proc clear {x half y1 y2} {
    foreach b $::blocked {
        lassign $b bx1 by1 bx2 by2
        if {$x + $half + 0.3 > $bx1 && $x - $half - 0.3 < $bx2 && $y2 + 0.3 > $by1 && $y1 - 0.3 < $by2} { return 0 }
    }
    return 1
}
foreach group {load input mirror sense output} {
    lassign $row_box($group) top rx1 rx2
    set centre [expr {($rx1 + $rx2) / 2.0}]
    set nets {}
    foreach t $tracks($group) {
        lassign $t net y tw x1 x2
        lappend levels($group,$net) [list $y $tw]
        if {$net ni $nets} { lappend nets $net }
    }
    foreach net $nets {
        set half [expr {[track_width $net] / 2.0}]
        set low [expr {[tcl::mathfunc::min {*}[lmap v $levels($group,$net) {lindex $v 0}]] - $half}]
        set high [expr {$channel($net) + $half}]
        set step [expr {[dict get $offset $net] < 0 ? -0.25 : 0.25}]
        set pref [expr {$centre + [dict get $offset $net]}]
        for {set j 0} {$j < 400} {incr j} {
            set x [expr {$pref + ($j % 2 ? -1 : 1) * (($j + 1) / 2) * $step}]
            if {$x - $half < $rx1 || $x + $half > $rx2} { continue }
            if {[clear $x $half $low $high]} { break }
        }
        if {$j == 400} { error "no room for the $net riser of the $group row" }
        rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
        lappend blocked [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
        foreach v [concat $levels($group,$net) [list [list $channel($net) [track_width $net]]]] {
            lassign $v y tw
            rect via3 [expr {$x - $half + 0.1}] [expr {$y - $tw / 2.0 + 0.1}] [expr {$x + $half - 0.1}] [expr {$y + $tw / 2.0 - 0.1}]
        }
        lappend reach($net) $x
    }
    foreach t $tracks($group) {
        lassign $t net y tw x1 x2
        rect metal3 $x1 [expr {$y - $tw / 2.0}] $x2 [expr {$y + $tw / 2.0}]
    }
}

# guard ring
set guard_left -1.5
set guard_right [expr {2 * $xc + 1.5}]
set guard_low -4.0
set guard_high [expr {$ya + 4 * $pitch + 1.0}]
ring ps $guard_left $guard_low $guard_right $guard_high

# channel tracks, ports out to the left edge
set ports {vdd vss en ibp ibn vocm inp inn outp outn fbp fbn}
set edge [expr {$guard_left - 1.0}]
foreach net $order {
    set tw [track_width $net]
    set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    if {$net in $ports} { set x1 $edge }
    rect metal3 $x1 [expr {$channel($net) - $tw / 2.0}] $x2 [expr {$channel($net) + $tw / 2.0}]
}
tie [expr {$guard_left + 0.3}] $channel(vss) 0.7

extblock $extblock

foreach net $ports {
    set h [expr {[track_width $net] / 2.0}]
    pin $net metal3 $edge [expr {$channel($net) - $h}] [expr {$edge + 0.6}] [expr {$channel($net) + $h}]
}

finish
