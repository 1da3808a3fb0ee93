# start from an empty cell, not from the last run's .mag
proc begin {cell} {
    set ::cell $cell
    file delete -force $cell.mag
    load $cell
    drc off
    snap internal
}

proc num {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [num $x1] [num $y1] [num $x2] [num $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc cut {layer x y} { square $layer $x $y 0.1 }

proc pin {name layer x1 y1 x2 y2} {
    box values [num $x1] [num $y1] [num $x2] [num $y2]
    label $name c $layer
    port make
}

# via stack from metal $lo up to metal $hi on square pads
proc stack {x y lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} { square metal$m $x $y 0.2 }
    for {set m $lo} {$m < $hi} {incr m} { cut via$m $x $y }
}

# tap strip with contacts and metal1: ns for a well tie, ps for a substrate tie
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}d $x1 $y1 $x2 $y2
    rect ${kind}c [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect metal1 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
    } else {
        rect metal1 [expr {$x1 + 0.05}] $y1 [expr {$x2 - 0.05}] $y2
    }
}

proc ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tap $kind $x1 [expr {$y2 - 0.6}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + 0.6}] $y2
    tap $kind [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# ring metal1 up to a metal3 track
proc tie {x y h} {
    rect via1 [expr {$x - 0.1}] [expr {$y - $h - 0.1}] [expr {$x + 0.1}] [expr {$y + $h + 0.1}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - $h - 0.2}] [expr {$x + 0.2}] [expr {$y + $h + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - $h - 0.1}] [expr {$x + 0.1}] [expr {$y + $h + 0.1}]
}

# The kit's generator makes a device cell and places one instance of it. Only
# that scratch instance is a child of the cell while the devices are made, so
# generate every device before the first placement.
proc generate {device args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device scratch {*}$args
    set def [lindex [cellname list children $::cell] 0]
    select cell scratch
    delete
    return $def
}

# The generator centres a device's box on its origin, so the channel sits 0.095 um
# off the origin, away from the side that carries the gate contact.
proc place {def name x y {flip ""}} {
    if {$flip eq ""} {
        getcell $def child 0 0 parent [num $x] [num $y]
    } else {
        getcell $def $flip child 0 0 parent [num $x] [num $y]
    }
    identify $name
}

proc gds_record {type data} {
    return [binary format SuSu [expr {[string length $data] + 4}] $type]$data
}

proc gds_string {type text} {
    if {[string length $text] % 2} { append text "\0" }
    return [gds_record $type $text]
}

# one cell of bare rectangles on a layer that Magic cannot draw
proc marker_gds {file cell layer boxes} {
    set stamp [binary format Su12 {2025 1 1 0 0 0 2025 1 1 0 0 0}]
    set data [gds_record 0x0002 [binary format Su 600]]
    append data [gds_record 0x0102 $stamp] [gds_string 0x0206 $cell]
    append data [gds_record 0x0305 [binary format H* 3E4189374BC6A7EF3944B82FA09B5A51]]
    append data [gds_record 0x0502 $stamp] [gds_string 0x0606 $cell]
    foreach b $boxes {
        lassign [lmap v $b {expr {round($v * 1000)}}] x1 y1 x2 y2
        append data [gds_record 0x0800 ""]
        append data [gds_record 0x0D02 [binary format S $layer]] [gds_record 0x0E02 [binary format S 0]]
        append data [gds_record 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append data [gds_record 0x1100 ""]
    }
    append data [gds_record 0x0700 ""] [gds_record 0x0400 ""]
    set f [open $file wb]
    puts -nonewline $f $data
    close $f
}

# Magic writes rppd without EXTBlock, so the blocks come from a small GDS cell
# that Magic reads and writes back as it stands.
proc extblock {boxes} {
    set marker ${::cell}_extblock
    marker_gds $marker.gds $marker 111 $boxes
    gds readonly true
    gds read $marker.gds
    load $::cell
    box 0 0 0 0
    getcell $marker child 0 0 parent 0 0
}

proc finish {} {
    save $::cell
    gds write $::cell
    quit -noprompt
}
