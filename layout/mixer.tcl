source [file join [file dirname [info script]] draw.tcl]
begin mixer

# The quad is one row of 47 finger places on one pitch, in four segments of 11
# fingers. With 11 fingers each, no unbroken order puts every switch's
# centroid on the axis, so the places at the axis and 12 places either side of
# it stay empty, a diffusion break between two strips of one net. The order
# below gives all four switches the same first and second moments about the
# axis and two fingers each beside a break or an end, and its right half
# mirrors the left with rfp and rfn exchanged, which turns each lop finger into
# a lon finger.
set strips {
    bbn rfp bbp rfn bbn rfp bbp rfn bbn rfn bbp rfp
    rfp bbn rfn bbp rfp bbn rfp bbp rfn bbn rfn bbp
    bbp rfp bbn rfp bbp rfn bbn rfn bbp rfp bbn rfn
    rfn bbp rfp bbn rfp bbp rfn bbn rfp bbp rfn bbn
}

proc gate_between {a b} {
    if {$a eq $b} { return "" }
    if {[lsort [list $a $b]] in {{bbp rfp} {bbn rfn}}} { return lop }
    return lon
}

set places [expr {[llength $strips] - 1}]
set axis [expr {($places - 1) / 2.0}]
set gates {}
for {set k 0} {$k < $places} {incr k} {
    lappend gates [gate_between [lindex $strips $k] [lindex $strips [expr {$k + 1}]]]
}

# a mistyped strip would still pass lvs, so the moments are checked here
foreach switch {{bbp rfp} {bbn rfn} {bbn rfp} {bbp rfn}} {
    set count 0
    set first 0.0
    set second 0.0
    for {set k 0} {$k < $places} {incr k} {
        if {[lsort [lrange $strips $k [expr {$k + 1}]]] ne $switch} { continue }
        incr count
        set first [expr {$first + $k - $axis}]
        set second [expr {$second + ($k - $axis) ** 2}]
    }
    if {![info exists reference]} { set reference $second }
    if {$count != 11 || $first != 0 || $second != $reference} {
        error "switch $switch is off the common centroid"
    }
}

set w 4.0
set l 0.13
set pitch [expr {$l + 0.38}]
set xc 0.0
set half [expr {$places * $pitch / 2.0 + 0.2}]
set rx1 [expr {$xc - $half - 1.8}]
set rx2 [expr {$xc + $half + 1.8}]
set edge_left [expr {$rx1 - 1.0}]
set edge_right [expr {$rx2 + 1.0}]

proc track_width {net} {
    if {$net in {vss lop lon}} { return 0.3 }
    return 0.5
}

# Source and drain tracks below the row and gate tracks above it. Each pair
# nests about its middle with vss on both sides, so that both tracks of a pair
# have the same neighbours.
set cursor 1.1
foreach net {vss rfp bbp bbn rfn vss} {
    set tw [track_width $net]
    lappend lower [list $net [expr {$cursor + $tw / 2.0}]]
    set cursor [expr {$cursor + $tw + 0.4}]
}
set y0 [expr {$cursor + 0.5}]
set cursor [expr {$y0 + $w + 0.6}]
foreach net {vss lop lon vss} {
    set tw [track_width $net]
    lappend upper [list $net [expr {$cursor + $tw / 2.0}]]
    set cursor [expr {$cursor + $tw + 0.4}]
}
set top [expr {$cursor + 0.8}]
foreach t [concat [lrange $lower 1 4] [lrange $upper 1 2]] {
    lassign $t net y
    set track($net) $y
}

# Each segment's end diffusion reaches 0.15 um past its last strip, which leaves
# the minimum active spacing at an empty place of the pitch.
set segment [generate sg13_lv_nmos w $w l $l nf 11 topc 1 botc 0 viagate 0]
for {set s 0} {$s < 4} {incr s} {
    place $segment quad_[expr {$s + 1}] [expr {$xc + (12 * $s + 5.5 - $axis - 0.5) * $pitch}] \
        [expr {$y0 + $w / 2.0 + 0.095}]
}

# Every strip runs down through the whole band to rfp, and every gate up
# through both lo tracks, so that both wires of each pair cross the same tracks.
for {set k 0} {$k <= $places} {incr k} {
    set sx [expr {$xc + ($k - 0.5 - $axis) * $pitch}]
    rect metal2 [expr {$sx - 0.1}] [expr {$track(rfp) - 0.15}] [expr {$sx + 0.1}] [expr {$y0 + 0.2}]
    cut via2 $sx $track([lindex $strips $k])
}

# The generator's own gate vias break metal1 spacing at l = 0.13, so each gate
# has a narrow metal1 riser with its via above the contact.
set yp [expr {$y0 + $w + 0.22}]
for {set k 0} {$k < $places} {incr k} {
    set net [lindex $gates $k]
    if {$net eq ""} { continue }
    set gx [expr {$xc + ($k - $axis) * $pitch}]
    rect metal1 [expr {$gx - 0.105}] $yp [expr {$gx + 0.105}] [expr {$yp + 0.57}]
    cut via1 $gx [expr {$yp + 0.42}]
    rect metal2 [expr {$gx - 0.1}] [expr {$yp + 0.27}] [expr {$gx + 0.1}] [expr {$track(lon) + 0.15}]
    cut via2 $gx $track($net)
}

# substrate ring, tied to every vss track at both sides
ring ps $rx1 0.0 $rx2 $top
foreach t [concat $lower $upper] {
    lassign $t net y
    if {$net ne "vss"} { continue }
    foreach xs [list [expr {$rx1 + 0.3}] [expr {$rx2 - 0.3}]] { tie $xs $y 0.0 }
}

# The rf tracks and the vss tracks beside them run out to both sides, where
# the neighbouring channel's copy of this cell meets them.
foreach t [concat $lower $upper] {
    lassign $t net y
    set h [expr {[track_width $net] / 2.0}]
    if {$t in [concat [lrange $lower 0 1] [lrange $lower 4 5]]} {
        rect metal3 $edge_left [expr {$y - $h}] $edge_right [expr {$y + $h}]
    } else {
        rect metal3 $rx1 [expr {$y - $h}] $rx2 [expr {$y + $h}]
    }
}
foreach net {rfp rfn} {
    pin $net metal3 $edge_left [expr {$track($net) - 0.25}] [expr {$edge_left + 0.6}] [expr {$track($net) + 0.25}]
}
set y_vss [lindex $lower 0 1]
pin vss metal3 $edge_left [expr {$y_vss - 0.15}] [expr {$edge_left + 0.6}] [expr {$y_vss + 0.15}]

# Lo pins at the top and baseband pins at the bottom, on metal4 stubs mirrored
# about the axis. Each stub spans both tracks of its pair.
set offset 2.0
foreach net {lop lon} x [list [expr {$xc - $offset}] [expr {$xc + $offset}]] {
    rect metal4 [expr {$x - 0.25}] [expr {$track(lop) - 0.15}] [expr {$x + 0.25}] [expr {$top + 1.0}]
    cut via3 $x $track($net)
    pin $net metal4 [expr {$x - 0.25}] [expr {$top + 0.4}] [expr {$x + 0.25}] [expr {$top + 1.0}]
}
foreach net {bbp bbn} x [list [expr {$xc - $offset}] [expr {$xc + $offset}]] {
    rect metal4 [expr {$x - 0.25}] -1.0 [expr {$x + 0.25}] [expr {$track(rfn) + 0.25}]
    cut via3 $x $track($net)
    pin $net metal4 [expr {$x - 0.25}] -1.0 [expr {$x + 0.25}] -0.4
}

finish
