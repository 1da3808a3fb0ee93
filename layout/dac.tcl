source [file join [file dirname [info script]] draw.tcl]
begin dac

# device cells
set unit [generate sg13_lv_pmos w 1 l 3 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set dummy [generate sg13_lv_pmos w 1 l 3 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
foreach w {0.5 1 2 4} {
    set switch($w) [generate sg13_lv_nmos w $w l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
}
set inverter_n [generate sg13_lv_nmos w 0.3 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set inverter_p [generate sg13_lv_pmos w 0.6 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set off [generate sg13_lv_pmos w 0.5 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]

# common-centroid plan of the current sources, top row first
# digits are bits, D the mirror diode, X the centring unit
set plan {
    {5 D 4 3 5 5 5 4 5}
    {4 5 2 5 4 5 4 D 3}
    {5 3 5 3 5 D 5 2 5}
    {5 1 4 5 0 4 5 D 4}
    {4 D 5 4 X 5 4 1 5}
    {5 2 5 D 5 3 5 3 5}
    {3 D 4 5 4 5 2 5 4}
    {5 4 5 5 5 3 4 D 5}
}

set pitch_x 4.6
set pitch_y 4.0
set columns 11
set rows 10
for {set c 0} {$c < $columns} {incr c} { set x($c) [expr {$c * $pitch_x}] }
for {set r 0} {$r < $rows} {incr r} { set y($r) [expr {$r * $pitch_y}] }
set spine -2.6
set track_pitch 0.5

# each bit's drain net leaves the array on a metal4 column above its steering pair
set nets {u0 u1 u2 u3 u4 u5 ux}
set net_of {0 u0 1 u1 2 u2 3 u3 4 u4 5 u5 X ux D ibp}
foreach net $nets {
    set k [lsearch $nets $net]
    set column_x($net) $x([expr {$k + 2}])
    set top($net) -100
}

# unit array with its dummy ring
set count(D) 0
for {set r 0} {$r < $rows} {incr r} {
    set yr $y($r)
    set row_plan {}
    if {$r >= 1 && $r <= 8} { set row_plan [lindex $plan [expr {8 - $r}]] }

    # metal3 tracks of the drain nets in this row, centred on the row
    set row_nets {}
    foreach code {5 4 3 2 1 0 X} {
        if {$code in $row_plan} { lappend row_nets [dict get $net_of $code] }
    }
    set n [llength $row_nets]
    foreach net $row_nets {
        set i [lsearch $row_nets $net]
        set track($net) [expr {$yr + ($i - ($n - 1) / 2.0) * $track_pitch}]
        rect metal3 [expr {$x(1) - 2.0}] [expr {$track($net) - 0.14}] [expr {$x(9) + 0.5}] [expr {$track($net) + 0.14}]
        cut via3 $column_x($net) $track($net)
        if {$track($net) > $top($net)} { set top($net) $track($net) }
    }

    for {set c 0} {$c < $columns} {incr c} {
        set xc $x($c)
        cut via1 [expr {$xc + 1.69}] $yr
        if {$row_plan eq {} || $c == 0 || $c == $columns - 1} {
            # dummy with gate and drain tied to its source
            place $dummy DUM_${r}_$c $xc [expr {$yr - 0.095}]
            rect metal1 [expr {$xc - 1.82}] [expr {$yr - 0.80}] [expr {$xc + 1.82}] [expr {$yr - 0.64}]
            rect metal1 [expr {$xc - 1.82}] [expr {$yr - 0.80}] [expr {$xc - 1.56}] [expr {$yr - 0.30}]
            rect metal1 [expr {$xc + 1.56}] [expr {$yr - 0.80}] [expr {$xc + 1.82}] [expr {$yr - 0.30}]
            continue
        }
        set code [lindex $row_plan [expr {$c - 1}]]
        set net [dict get $net_of $code]
        if {$code eq "D"} {
            # diode unit, drain straight up to the gate strip
            place $unit MD_[incr count(D)] $xc [expr {$yr + 0.095}]
            rect metal1 [expr {$xc - 1.82}] [expr {$yr + 0.30}] [expr {$xc - 1.56}] [expr {$yr + 0.70}]
            continue
        }
        if {$code eq "X"} { set name MUX } else { set name MU$code }
        if {![info exists count($code)]} { set count($code) 0 }
        place $unit ${name}_[incr count($code)] $xc [expr {$yr + 0.095}]

        # drain stub to the track of its bit
        set xd [expr {$xc - 1.69}]
        set low [expr {min($yr, $track($net)) - 0.25}]
        set high [expr {max($yr, $track($net)) + 0.25}]
        rect metal2 [expr {$xd - 0.15}] $low [expr {$xd + 0.15}] $high
        cut via1 $xd $yr
        cut via2 $xd $track($net)
    }

    # gate strip of the row
    if {$row_plan ne {}} {
        rect metal1 [expr {$spine - 0.15}] [expr {$yr + 0.64}] [expr {$x(9) + 1.48}] [expr {$yr + 0.84}]
    }
}

# gate spine and supply columns
rect metal1 [expr {$spine - 0.15}] -1.2 [expr {$spine + 0.15}] [expr {$y(8) + 0.84}]
set ring_low [expr {$y(0) - 1.9}]
set ring_high [expr {$y(9) + 1.9}]
for {set c 0} {$c < $columns} {incr c} {
    set xs [expr {$x($c) + 1.69}]
    rect metal2 [expr {$xs - 0.15}] [expr {$ring_low - 0.25}] [expr {$xs + 0.15}] [expr {$ring_high + 0.25}]
    cut via1 $xs $ring_low
    cut via1 $xs $ring_high
}

# well tie ring around the array
set ring_left [expr {$spine - 1.0}]
set ring_right [expr {$x(10) + 2.9}]
rect nwell [expr {$ring_left - 0.7}] [expr {$ring_low - 0.7}] [expr {$ring_right + 0.7}] [expr {$ring_high + 0.7}]
tap ns [expr {$ring_left - 0.3}] [expr {$ring_low - 0.3}] [expr {$ring_right + 0.3}] [expr {$ring_low + 0.3}]
tap ns [expr {$ring_left - 0.3}] [expr {$ring_high - 0.3}] [expr {$ring_right + 0.3}] [expr {$ring_high + 0.3}]
tap ns [expr {$ring_left - 0.3}] [expr {$ring_low - 0.3}] [expr {$ring_left + 0.3}] [expr {$ring_high + 0.3}]
tap ns [expr {$ring_right - 0.3}] [expr {$ring_low - 0.3}] [expr {$ring_right + 0.3}] [expr {$ring_high + 0.3}]

# steering pairs, positive switch on the right, both drains facing the pair's centre
set widths {0.5 0.5 0.5 1 2 4 0.5}
set inputs {b0 b1 b2 b3 b4 b5 centre}
set bottom -10.0
set drain_y -9.75
set gate_y -10.8
set outp_y -4.6
set outn_y -3.8
set tap_y -11.7
set edge_right 52.5
for {set k 0} {$k < 7} {incr k} {
    set net [lindex $nets $k]
    set xp $column_x($net)
    set w [lindex $widths $k]
    set yc [expr {$bottom + $w / 2.0 - 0.095}]
    if {$k < 6} {
        set positive MP$k
        set negative MN$k
    } else {
        set positive MPX
        set negative MDX
    }
    place $switch($w) $negative [expr {$xp - 0.9}] $yc h
    place $switch($w) $positive [expr {$xp + 0.9}] $yc

    # shared drain down from the array
    rect metal1 [expr {$xp - 0.775}] -9.95 [expr {$xp + 0.775}] -9.55
    stack $xp $drain_y 1 4
    rect metal4 [expr {$xp - 0.15}] [expr {$drain_y - 0.2}] [expr {$xp + 0.15}] [expr {$top($net) + 0.15}]

    # sources up to the output buses
    set xs [expr {$xp + 1.155}]
    cut via1 $xs $drain_y
    rect metal2 [expr {$xs - 0.15}] [expr {$drain_y - 0.2}] [expr {$xs + 0.15}] [expr {$outp_y + 0.15}]
    cut via2 $xs $outp_y

    set xs [expr {$xp - 1.155}]
    if {$k < 6} {
        cut via1 $xs $drain_y
        rect metal2 [expr {$xs - 0.15}] [expr {$drain_y - 0.2}] [expr {$xs + 0.15}] [expr {$outn_y + 0.15}]
        cut via2 $xs $outn_y
    } else {
        rect metal1 [expr {$xp - 1.9}] -9.95 [expr {$xp - 1.025}] -9.55
        rect metal1 [expr {$xp - 1.9}] [expr {$tap_y + 0.25}] [expr {$xp - 1.6}] -9.55
    }

    # gates down to their inputs
    rect metal1 [expr {$xp + 0.77}] [expr {$gate_y - 0.2}] [expr {$xp + 1.03}] -10.14
    stack [expr {$xp + 0.9}] $gate_y 1 3
    rect metal1 [expr {$xp - 1.03}] [expr {$gate_y - 0.2}] [expr {$xp - 0.77}] -10.14
    stack [expr {$xp - 0.9}] $gate_y 1 2
}
# output buses, side by side and of one length
set bus_left [expr {$column_x(u0) - 1.5}]
rect metal3 $bus_left [expr {$outp_y - 0.2}] $edge_right [expr {$outp_y + 0.2}]
rect metal3 $bus_left [expr {$outn_y - 0.2}] $edge_right [expr {$outn_y + 0.2}]
pin outp metal3 [expr {$edge_right - 0.4}] [expr {$outp_y - 0.2}] $edge_right [expr {$outp_y + 0.2}]
pin outn metal3 [expr {$edge_right - 0.4}] [expr {$outn_y - 0.2}] $edge_right [expr {$outn_y + 0.2}]

# local inverters and the power-down switch
set guard_left -25.9
set guard_right 51.5
set guard_low -20.1
set guard_high 40.0
set edge_low -20.6
set yp -15.0
set yn -17.6
set rail_y -13.3
set strap_x 46.0

# inverter well, its tie and a strap to the array's ring
rect nwell [expr {$x(1) - 1.2}] -15.8 [expr {$strap_x + 1.0}] -12.7
tap ns [expr {$x(1) - 0.9}] [expr {$rail_y - 0.3}] [expr {$strap_x + 0.5}] [expr {$rail_y + 0.3}]
rect metal2 [expr {$strap_x - 0.15}] [expr {$rail_y - 0.15}] [expr {$strap_x + 0.15}] [expr {$ring_low + 0.15}]
cut via1 $strap_x $rail_y
cut via1 $strap_x $ring_low

for {set k 0} {$k < 7} {incr k} {
    set xp $column_x([lindex $nets $k])
    set input [lindex $inputs $k]
    if {$k < 6} { set suffix $k } else { set suffix X }
    place $inverter_p MIP$suffix $xp [expr {$yp - 0.095}]
    place $inverter_n MIN$suffix $xp [expr {$yn + 0.095}]

    # input to both gates and up to the positive switch
    rect metal1 [expr {$xp - 0.13}] [expr {$yn + 0.29}] [expr {$xp + 0.13}] [expr {$yp - 0.44}]
    rect metal1 [expr {$xp - 0.13}] -16.5 [expr {$xp + 1.1}] -16.1
    stack [expr {$xp + 0.9}] -16.3 1 3
    rect metal3 [expr {$xp + 0.75}] $edge_low [expr {$xp + 1.05}] [expr {$gate_y + 0.2}]
    pin $input metal3 [expr {$xp + 0.75}] $edge_low [expr {$xp + 1.05}] [expr {$edge_low + 0.4}]

    # sources to the rails
    rect metal1 [expr {$xp + 0.125}] $yp [expr {$xp + 0.385}] [expr {$rail_y + 0.25}]
    rect metal1 [expr {$xp + 0.125}] [expr {$guard_low + 0.5}] [expr {$xp + 0.385}] $yn

    # output to the negative switch; the narrow drain's metal1 is too short
    # to enclose a via, so that via sits on a pad just below it
    set xd [expr {$xp - 0.255}]
    rect metal1 [expr {$xd - 0.15}] [expr {$yn - 0.3}] [expr {$xd + 0.15}] [expr {$yn + 0.1}]
    cut via1 $xd [expr {$yn - 0.1}]
    cut via1 $xd $yp
    rect metal2 [expr {$xd - 0.15}] [expr {$yn - 0.35}] [expr {$xd + 0.15}] -12.15
    rect metal2 [expr {$xp - 1.05}] -12.45 [expr {$xd + 0.15}] -12.15
    rect metal2 [expr {$xp - 1.05}] -12.45 [expr {$xp - 0.75}] [expr {$gate_y + 0.2}]
}

# power-down switch
set xo $x(1)
place $off MOFF $xo [expr {$yp - 0.095}]
rect metal1 [expr {$xo - 0.13}] -16.5 [expr {$xo + 0.13}] [expr {$yp - 0.39}]
rect metal1 [expr {$xo - 0.13}] -16.5 [expr {$xo + 1.1}] -16.1
stack [expr {$xo + 0.9}] -16.3 1 3
rect metal3 [expr {$xo + 0.75}] $edge_low [expr {$xo + 1.05}] -16.1
pin en metal3 [expr {$xo + 0.75}] $edge_low [expr {$xo + 1.05}] [expr {$edge_low + 0.4}]
rect metal1 [expr {$xo + 0.125}] $yp [expr {$xo + 0.385}] [expr {$rail_y + 0.25}]

# reference line from the power-down switch to the gate spine
set xd [expr {$xo - 0.255}]
cut via1 $xd $yp
rect metal2 [expr {$xd - 0.15}] [expr {$yp - 0.15}] [expr {$xd + 0.15}] -2.75
rect metal2 [expr {$spine - 0.15}] -3.05 [expr {$xd + 0.15}] -2.75
rect metal2 [expr {$spine - 0.15}] -3.05 [expr {$spine + 0.15}] -0.85
cut via1 $spine -1.0
pin ibp metal2 [expr {$spine - 0.15}] -3.05 [expr {$spine + 0.15}] -2.75

# gate capacitor, top plate to the spine through its own via stack
set xcap -14.1
set ycap 18.0
box values [num [expr {$xcap - 9.6}]] [num [expr {$ycap - 9.6}]] [num [expr {$xcap - 9.6}]] [num [expr {$ycap - 9.6}]]
magic::gencell sg13g2::cap_cmim CG w 18 l 18
rect metal6 [expr {$xcap + 7.0}] [expr {$ycap - 1.0}] [expr {$spine + 1.5}] [expr {$ycap + 1.0}]
rect metal5 [expr {$spine - 1.0}] [expr {$ycap - 0.8}] [expr {$spine + 1.0}] [expr {$ycap + 0.8}]
rect via5 [expr {$spine - 0.5}] [expr {$ycap - 0.5}] [expr {$spine + 0.5}] [expr {$ycap + 0.5}]
stack $spine $ycap 1 4
rect via4 [expr {$spine - 0.1}] [expr {$ycap - 0.1}] [expr {$spine + 0.1}] [expr {$ycap + 0.1}]

# bottom plate to the well tie ring
set ytab 6.5
rect metal5 [expr {$xcap - 1.0}] [expr {$ytab - 0.5}] [expr {$xcap + 1.0}] [expr {$ycap - 9.5}]
stack $xcap $ytab 1 5
rect metal1 [expr {$xcap - 0.3}] [expr {$ytab - 0.25}] [expr {$ring_left - 0.05}] [expr {$ytab + 0.25}]

# substrate ties: guard ring and a strip between switches and inverters
tap ps $guard_left $guard_low $guard_right [expr {$guard_low + 0.6}]
tap ps $guard_left [expr {$guard_high - 0.6}] $guard_right $guard_high
tap ps $guard_left $guard_low [expr {$guard_left + 0.6}] $guard_high
tap ps [expr {$guard_right - 0.6}] $guard_low $guard_right $guard_high
tap ps $guard_left [expr {$tap_y - 0.3}] $guard_right [expr {$tap_y + 0.3}]

# supply labels
pin vdd metal1 [expr {$ring_left - 0.25}] [expr {$ring_high - 0.25}] [expr {$ring_left + 0.25}] [expr {$ring_high + 0.25}]
pin vss metal1 [expr {$guard_left + 0.05}] [expr {$guard_low + 0.05}] [expr {$guard_left + 0.55}] [expr {$guard_low + 0.55}]

finish
