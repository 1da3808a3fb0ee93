source [file join [file dirname [info script]] draw.tcl]
begin bias

proc track_width {net} {
    if {$net in {vdd vss}} { return 2.0 }
    return 0.4
}

proc riser_width {net} {
    if {$net in {vdd vss}} { return 1.0 }
    return 0.4
}

# segments packed left to right from x, each with its centre appended
proc pack {x segments} {
    set out {}
    foreach seg $segments {
        lassign $seg name device w l strips gates
        set half [expr {[llength $gates] * ($l + 0.38) / 2.0 + 0.2}]
        lappend out [concat $seg [expr {$x + $half}]]
        set x [expr {$x + 2 * $half + 1.0}]
    }
    return $out
}

# Device row: source and drain tracks below, gate tracks above, tap ring round.
# Nets in one slot share a level, so each track is drawn only as far as its
# contacts and risers reach, once the risers are placed.
proc row {group base kind body segments lower upper} {
    global defs
    set rx1 1e9
    set rx2 -1e9
    set wmax 0
    foreach seg $segments {
        lassign $seg name device w l strips gates cx
        set half [expr {[llength $gates] * ($l + 0.38) / 2.0 + 0.2}]
        set rx1 [expr {min($rx1, $cx - $half - 1.8)}]
        set rx2 [expr {max($rx2, $cx + $half + 1.8)}]
        set wmax [expr {max($wmax, $w)}]
    }

    set cursor [expr {$base + 1.1}]
    foreach slot $lower {
        set tw [tcl::mathfunc::max {*}[lmap net $slot {track_width $net}]]
        foreach net $slot { set ty($net) [expr {$cursor + $tw / 2.0}] }
        set cursor [expr {$cursor + $tw + 0.4}]
    }
    set y0 [expr {$cursor + 0.5}]
    set cursor [expr {$y0 + $wmax + 1.3}]
    foreach slot $upper {
        foreach net $slot { set gy($net) [expr {$cursor + 0.2}] }
        set cursor [expr {$cursor + 0.8}]
    }
    set top [expr {$cursor + 0.8}]

    foreach seg $segments {
        lassign $seg name device w l strips gates cx
        set nf [llength $gates]
        set pitch [expr {$l + 0.38}]
        # the generator's origin sits 0.095 um above the centre of the channel
        place [dict get $defs [list $device $w $l $nf]] $name $cx [expr {$y0 + $w / 2.0 + 0.095}]

        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $strips $k]
            set sx [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            rect metal2 [expr {$sx - 0.1}] [expr {$ty($net) - 0.15}] [expr {$sx + 0.1}] [expr {$y0 + 0.2}]
            cut via2 $sx $ty($net)
            lappend ::span($group,$net) $sx
        }
        # The generator's gate vias break metal1 spacing below l = 0.25, so each
        # gate gets a narrow metal1 riser and a via of its own above the contact.
        set yp [expr {$y0 + $w + 0.22}]
        for {set k 0} {$k < $nf} {incr k} {
            set net [lindex $gates $k]
            set gx [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
            rect metal1 [expr {$gx - 0.105}] $yp [expr {$gx + 0.105}] [expr {$yp + 0.57}]
            cut via1 $gx [expr {$yp + 0.42}]
            rect metal2 [expr {$gx - 0.1}] [expr {$yp + 0.27}] [expr {$gx + 0.1}] [expr {$gy($net) + 0.15}]
            cut via2 $gx $gy($net)
            lappend ::span($group,$net) $gx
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
    lappend ::span($group,$body) [expr {$rx1 + 0.3}] [expr {$rx2 - 0.3}]

    foreach net [array names ty] { lappend ::levels($group,$net) [list $ty($net) [track_width $net]] }
    foreach net [array names gy] { lappend ::levels($group,$net) [list $gy($net) 0.4] }
    set ::row_box($group) [list $base $top $rx1 $rx2]
    return $top
}

# a matched mirror unit: two fingers about its drain, a dummy at each end
proc unit {name device drain gate source dummy} {
    return [list $name $device 2 1 [list $source $source $drain $source $source] [list $dummy $gate $gate $dummy]]
}

# output mirrors, one column for each block, pins below
set blocks {lna tia_i tia_q dac_i dac_q cmp_i cmp_q}
set column 8.0
set x_out 4.0
set nout {}
set pout {}
foreach block $blocks k {0 1 2 3 4 5 6} {
    set cx [expr {$x_out + $k * $column}]
    lappend nout [concat [unit MNO$k sg13_lv_nmos ibp_$block ng vss vss] $cx]
    if {$k < 3} { lappend pout [concat [unit MPO$k sg13_lv_pmos ibn_$block pg vdd vdd] $cx] }
}

# The pair: MN1 between the two halves of MN2, MP1 and MP2 as A B B A. Every
# terminal of a dummy finger but its body sits on one net, the source of MN2 or
# the drain of MP1, since lvs drops only dummies shorted that way.
set ncore [pack 0.0 [list \
    {MN2A sg13_lv_nmos 2 1 {src src pg src pg src src} {src ng ng ng ng src}} \
    [unit MN1 sg13_lv_nmos ng ng vss vss] \
    {MN2B sg13_lv_nmos 2 1 {src src pg src pg src src} {src ng ng ng ng src}} \
    {MSS sg13_lv_nmos 2 1 {vss sense vss} {ng ng}} \
    {MSU sg13_lv_nmos 1 0.13 {pg vss} {sense}} \
    {MOFF23 sg13_lv_nmos 1 0.13 {ng vss sense} {enb enb}} \
    {MENN sg13_lv_nmos 0.5 0.13 {enb vss} {en}} \
    {MI12N sg13_lv_nmos 0.5 0.13 {okb vss bias_ok} {oks okb}}]]
set pcore [pack 0.0 [list \
    {MOFF1 sg13_lv_pmos 1 0.13 {pg vdd} {en}} \
    {MP12 sg13_lv_pmos 2 1 {ng ng vdd pg vdd ng ng} {ng pg pg pg pg ng}} \
    [unit MOK sg13_lv_pmos oks pg vdd vdd] \
    {MSL sg13_lv_pmos 0.5 10 {vdd sense} {enb}} \
    {MENP sg13_lv_pmos 1 0.13 {enb vdd} {en}} \
    {MI12P sg13_lv_pmos 1 0.13 {okb vdd bias_ok} {oks okb}} \
    {MDV sg13_lv_pmos 4 0.13 {dtop vdd dtop} {enb enb}}]]

# device cells, each drawn once
set defs [dict create]
foreach seg [concat $nout $pout $ncore $pcore] {
    lassign $seg name device w l strips gates
    set key [list $device $w $l [llength $gates]]
    if {![dict exists $defs $key]} {
        dict set defs $key [generate $device w $w l $l nf [llength $gates] topc 1 botc 0 viagate 0]
    }
}
set short_length 5.56
set long_length 29.06
set rs_length 29
foreach l [list $short_length $long_length $rs_length] {
    dict set defs [list rppd $l] [generate rppd w 1 l $l bar 0 guard 0]
}
foreach size {20 25.46} {
    dict set defs [list cap $size] [generate cap_cmim w $size l $size]
}

# transistor tiers
set top [row nout 0.0 p vss $nout {vss {ibp_lna ibp_tia_i ibp_tia_q ibp_dac_i ibp_dac_q ibp_cmp_i ibp_cmp_q}} {vss ng}]
set top [row pout [expr {$top + 3.0}] n vdd $pout {vdd {ibn_lna ibn_tia_i ibn_tia_q}} {vdd pg}]
set top [row ncore [expr {$top + 3.0}] p vss $ncore {vss src pg ng sense enb okb bias_ok} {vss src ng sense enb en oks okb}]
set top [row pcore [expr {$top + 3.0}] n vdd $pcore {vdd ng pg oks sense enb okb bias_ok dtop} {vdd ng pg en enb oks okb}]

# channel, one track per net
set order {vss vdd pg ng src en enb sense oks okb bias_ok dtop vocm}
set cursor [expr {$top + 1.5}]
foreach net $order {
    set tw [track_width $net]
    set channel($net) [expr {$cursor + $tw / 2.0}]
    set cursor [expr {$cursor + $tw + 0.4}]
}
set channel_top $cursor

# Resistors as one group of 1 um units in two rows, each unit a list of its
# bottom and top nets. Chains alternate their ends, so every joint lies on one
# side; the long row keeps RS among the ROK units and the short row interleaves
# the divider's two legs.
proc chain {prefix nets} {
    set units {}
    for {set k 0} {$k < [llength $nets] - 1} {incr k} {
        set a [lindex $nets $k]
        set b [lindex $nets [expr {$k + 1}]]
        dict set units $prefix[expr {$k + 1}] [expr {$k % 2 ? [list $b $a] : [list $a $b]}]
    }
    return $units
}
set ok_units [chain ROK [list oks {*}[lmap k {1 2 3 4 5 6 7 8 9 10} {string cat ok $k}] vss]]
set top_units [chain RDT [list dtop dt1 dt2 dt3 dt4 dt5 dt6 vocm]]
set bottom_units [chain RDB [list vocm db1 db2 vss]]
set divider [dict merge $top_units $bottom_units]
dict set ok_units RS {src vss}
set long_order {ROK1 ROK2 ROK3 ROK4 ROK5 ROK6 RS ROK7 ROK8 ROK9 ROK10 ROK11}
set short_order {RDT1 RDT2 RDB1 RDT3 RDT4 RDB2 RDT5 RDB3 RDT6 RDT7}

set pitch_r 2.4
set units {}
set x [expr {$x_out - 2.0}]
foreach {names nets l} [list $long_order $ok_units $long_length $short_order $divider $short_length] {
    lappend units [list RDUM[llength $units] vss vss $l $x]
    foreach name $names {
        set x [expr {$x + $pitch_r}]
        lappend units [list $name {*}[dict get $nets $name] [expr {$name eq "RS" ? $rs_length : $l}] $x]
    }
    set x [expr {$x + $pitch_r}]
    lappend units [list RDUM[llength $units] vss vss $l $x]
    set x [expr {$x + 2 * $pitch_r}]
}

# ends that reach a channel track straight down, and joints on bands above and below
foreach u $units {
    lassign $u name bottom top l x
    if {$bottom ni $order} { lappend ends(bottom,$bottom) $x }
    lappend ends(top,$top) $x
}
proc allocate {side} {
    set taken {}
    set out {}
    foreach key [lsort [array names ::ends $side,*]] {
        set net [lindex [split $key ,] 1]
        set xs $::ends($key)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        for {set j 0} {1} {incr j} {
            set free 1
            foreach t $taken {
                lassign $t tj tx1 tx2
                if {$tj == $j && $x1 < $tx2 + 0.4 && $x2 > $tx1 - 0.4} { set free 0 }
            }
            if {$free} { break }
        }
        lappend taken [list $j $x1 $x2]
        dict set out $net [list $j $x1 $x2]
    }
    return $out
}
set below [allocate bottom]
set above [allocate top]
set depth 0
dict for {net t} $below { set depth [expr {max($depth, [lindex $t 0] + 1)}] }
set head_low [expr {$channel_top + 1.5 + 0.8 * $depth}]

# resistor units with their ends joined
set extblock {}
set head_high 0
foreach u $units {
    lassign $u name bottom top l x
    set cy [expr {$head_low + $l / 2.0 + 0.24}]
    set head_high [expr {max($head_high, $cy + $l / 2.0 + 0.24)}]
    place [dict get $defs [list rppd $l]] $name $x $cy
    lappend extblock [list [expr {$x - 0.68}] [expr {$cy - $l / 2.0 - 0.61}] [expr {$x + 0.68}] [expr {$cy + $l / 2.0 + 0.61}]]
}
proc band_y {side j} {
    if {$side eq "bottom"} { return [expr {$::head_low - 1.0 - 0.8 * $j}] }
    return [expr {$::head_high + 1.0 + 0.8 * $j}]
}
foreach u $units {
    lassign $u name bottom top l x
    set cy [expr {$head_low + $l / 2.0 + 0.24}]
    set yb [expr {$cy - $l / 2.0 - 0.24}]
    set yt [expr {$cy + $l / 2.0 + 0.24}]
    if {$bottom in $order} {
        set yc $channel($bottom)
        lappend reach($bottom) $x
    } else {
        set yc [band_y bottom [lindex [dict get $below $bottom] 0]]
    }
    rect metal2 [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yb + 0.1}]
    cut via2 $x $yc
    set yc [band_y top [lindex [dict get $above $top] 0]]
    rect metal2 [expr {$x - 0.15}] [expr {$yt - 0.1}] [expr {$x + 0.15}] [expr {$yc + 0.15}]
    cut via2 $x $yc
}
foreach side {bottom top} {
    dict for {net t} [expr {$side eq "bottom" ? $below : $above}] {
        lassign $t j x1 x2
        set y [band_y $side $j]
        rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
}
set band_top [band_y top [tcl::mathfunc::max {*}[lmap {net t} $above {lindex $t 0}]]]

# metal4 guard list: nothing else may cross a riser, a drop or a via stack
set blocked {}
proc clear {x half y1 y2} {
    foreach b $::blocked {
        lassign $b bx1 by1 bx2 by2
        if {$x + $half + 0.3 > $bx1 && $x - $half - 0.3 < $bx2 && $y2 + 0.3 > $by1 && $y1 - 0.3 < $by2} { return 0 }
    }
    return 1
}
proc block {x half y1 y2} {
    lappend ::blocked [list [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
}

# resistor nets on the upper band go down to the channel at their first unit
dict for {net t} $above {
    if {$net ni $order} { continue }
    set x [tcl::mathfunc::min {*}$ends(top,$net)]
    set y [band_y top [lindex $t 0]]
    rect metal4 [expr {$x - 0.2}] [expr {$channel($net) - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    foreach yv [list $y $channel($net)] { cut via3 $x $yv }
    block $x 0.2 [expr {$channel($net) - 0.2}] [expr {$y + 0.2}]
    lappend reach($net) $x
}

# CVO's two units right of the tiers, below the channel, and CPG right of the
# resistors above it
set x_cap 0
foreach group {nout pout ncore pcore} { set x_cap [expr {max($x_cap, [lindex $row_box($group) 3])}] }
set x_cap [expr {$x_cap + 3.0 + 13.33}]
set x_cpg [expr {round(max($x_cap + 2.73, [lindex $units end 4] + 0.68 + 2.0 + 10.6) * 100) / 100.0}]
set caps [list [list CVO_1 25.46 $x_cap 13.33] \
    [list CVO_2 25.46 $x_cap [expr {13.33 + 26.66 + 2.5}]] \
    [list CPG 20 $x_cpg [expr {$channel_top + 1.5 + 10.6}]]]
foreach c $caps {
    lassign $c name size x y
    place [dict get $defs [list cap $size]] $name $x $y
    set cap_y($name) $y
    set cap_x($name) $x
}
foreach layer {metal5 metal6} {
    rect $layer [expr {$x_cap - 2.0}] $cap_y(CVO_1) [expr {$x_cap + 2.0}] $cap_y(CVO_2)
}

# drops from the plates into the channel, top plates on TopMetal1
proc drop {net layer x ytip} {
    global channel reach
    set yt $channel($net)
    set half [expr {$layer eq "metal6" ? 1.0 : 0.5}]
    rect $layer [expr {$x - $half}] [expr {min($ytip, $yt - $half)}] [expr {$x + $half}] [expr {max($ytip, $yt + $half)}]
    if {$layer eq "metal6"} {
        square via5 $x $yt 0.5
        square metal5 $x $yt 0.8
    }
    cut via4 $x $yt
    square metal4 $x $yt 0.25
    cut via3 $x $yt
    block $x 0.25 [expr {$yt - 0.25}] [expr {$yt + 0.25}]
    lappend reach($net) $x
}
proc free_x {x half y1 y2} {
    for {set j 0} {$j < 200} {incr j} {
        set xt [expr {$x + ($j % 2 ? -1 : 1) * (($j + 1) / 2) * 0.25}]
        if {[clear $xt $half $y1 $y2]} { return $xt }
    }
    error "no room near $x"
}
set cvo_top [expr {$cap_y(CVO_2) + 12.73 - 2.0}]
set cpg_bottom [expr {$cap_y(CPG) - 10.0 + 2.0}]
foreach {net layer x ytip} [list \
    vocm metal6 [expr {$x_cap - 8.0}] $cvo_top \
    vss metal5 [expr {$x_cap + 4.0}] $cvo_top \
    vdd metal6 [expr {$cap_x(CPG) - 5.0}] $cpg_bottom \
    pg metal5 [expr {$cap_x(CPG) + 5.0}] $cpg_bottom] {
    set x [free_x $x 0.8 [expr {$channel($net) - 0.8}] [expr {$channel($net) + 0.8}]]
    drop $net $layer $x $ytip
}

# output pins below their own mirrors
set guard_low -4.0
set pin_low [expr {$guard_low - 1.0}]
foreach block $blocks k {0 1 2 3 4 5 6} {
    set cx [expr {$x_out + $k * $column}]
    foreach {group net x} [list nout ibp_$block [expr {$cx - 1.2}] pout ibn_$block [expr {$cx + 1.2}]] {
        if {![info exists levels($group,$net)]} { continue }
        set y [lindex $levels($group,$net) 0 0]
        rect metal4 [expr {$x - 0.2}] $pin_low [expr {$x + 0.2}] [expr {$y + 0.2}]
        cut via3 $x $y
        block $x 0.2 $pin_low [expr {$y + 0.2}]
        lappend span($group,$net) $x
        set pin_x($net) $x
    }
}

# metal4 risers from each row's tracks up to the channel
foreach group {pcore ncore pout nout} {
    lassign $row_box($group) base row_top rx1 rx2
    foreach key [lsort [array names levels $group,*]] {
        set net [lindex [split $key ,] 1]
        if {$net ni $order} { continue }
        set half [expr {[riser_width $net] / 2.0}]
        set ys [lmap v $levels($key) {lindex $v 0}]
        set low [expr {[tcl::mathfunc::min {*}$ys] - [track_width $net] / 2.0}]
        set high [expr {$channel($net) + [track_width $net] / 2.0}]
        set xs $span($group,$net)
        # on a 50 nm grid, since a via3 that Magic rounds below its size is dropped
        set pref [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) * 10.0) / 20.0}]
        for {set j 0} {$j < 400} {incr j} {
            set x [expr {$pref + ($j % 2 ? -1 : 1) * (($j + 1) / 2) * 0.25}]
            if {$x - $half < $rx1 + 0.8 || $x + $half > $rx2 - 0.8} { continue }
            if {[clear $x $half $low $high]} { break }
        }
        if {$j == 400} { error "no room for the $net riser of the $group row" }
        rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
        block $x $half $low $high
        foreach v [concat $levels($key) [list [list $channel($net) [track_width $net]]]] {
            lassign $v y tw
            rect via3 [expr {$x - $half + 0.1}] [expr {$y - $tw / 2.0 + 0.1}] [expr {$x + $half - 0.1}] [expr {$y + $tw / 2.0 - 0.1}]
        }
        lappend span($group,$net) $x
        lappend reach($net) $x
    }
}

# row tracks as far as their contacts and risers
foreach key [array names levels] {
    lassign [split $key ,] group net
    set x1 [expr {[tcl::mathfunc::min {*}$span($group,$net)] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$span($group,$net)] + 0.25}]
    foreach v $levels($key) {
        lassign $v y tw
        rect metal3 $x1 [expr {$y - $tw / 2.0}] $x2 [expr {$y + $tw / 2.0}]
    }
}

# guard ring round the whole cell
set right 0
foreach group {nout pout ncore pcore} { set right [expr {max($right, [lindex $row_box($group) 3])}] }
set right [expr {max($right, $x_cap + 13.33, $x_cpg + 10.6)}]
foreach u $units { set right [expr {max($right, [lindex $u 4] + 0.7)}] }
set guard_left -4.0
set guard_right [expr {$right + 3.0}]
set guard_high [expr {max($band_top, $cap_y(CPG) + 10.6) + 3.0}]
ring ps $guard_left $guard_low $guard_right $guard_high

# channel tracks, supplies, enable, vocm and bias_ok out to the left edge
set ports {vdd vss en vocm bias_ok}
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
foreach net [array names pin_x] {
    pin $net metal4 [expr {$pin_x($net) - 0.2}] $pin_low [expr {$pin_x($net) + 0.2}] [expr {$pin_low + 0.6}]
}

# the start-up bench probes src by name
set x [tcl::mathfunc::min {*}$reach(src)]
box values [num $x] [num [expr {$channel(src) - 0.2}]] [num [expr {$x + 0.4}]] [num [expr {$channel(src) + 0.2}]]
label src c metal3

finish
