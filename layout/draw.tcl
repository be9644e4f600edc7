# Drawing helpers shared by the block scripts in layout/ (sourced by each).
# Metal3 runs horizontal and Metal4 vertical, so that a stub crosses a bus
# without touching it. The kit's FET PCells put vias up to Metal2 on every
# stripe and gate pad (viasrc, viadrn, viagate), where sd2bus and g2bus start.
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# A cut of 0.2 um (one via) centred at x y, with both metals around it
proc cut {via lo hi x y} {
    rect $lo [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]
    rect $hi [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]
    rect $via [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# Metal2 terminal up to Metal4 at x y
proc up24 {x y} {
    cut via2 m2 m3 $x $y
    cut via3 m3 m4 $x $y
}
# Horizontal Metal3 bus at y from x1 to x2
proc bus {y x1 x2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    rect m3 [expr {$x1-0.25}] [expr {$y-0.15}] [expr {$x2+0.25}] [expr {$y+0.15}]
}
# Vertical Metal4 from y1 to y2 at x, with a via3 onto the bus at y2
proc stub {x y1 y2} {
    if {$y1 < $y2} {set lo $y1; set hi $y2} else {set lo $y2; set hi $y1}
    rect m4 [expr {$x-0.15}] [expr {$lo-0.15}] [expr {$x+0.15}] [expr {$hi+0.15}]
    cut via3 m3 m4 $x $y2
}
# Vertical Metal4 trunk at x through every bus y given, with a via3 onto each
proc trunk {x args} {
    set ys [lsort -real $args]
    stub $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys {cut via3 m3 m4 $x $y}
}
# Ring contact (Metal1, 0.16 um wide) up to Metal3 at x y
proc ring13 {x y} {
    rect m1 [expr {$x-0.2}] [expr {$y-0.25}] [expr {$x+0.2}] [expr {$y+0.25}]
    cut via1 m1 m2 $x $y
    cut via2 m2 m3 $x $y
}
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
}

# Place a kit PCell with the given parameters centred at cx cy, and return its box
proc place {name type cx cy args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set bb [box values]
    set dx [expr {$cx - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set dy [expr {$cy - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    set bb [box values]
    select clear
    return $bb
}

# Place a kit FET centred at cx cy; flip = 1 mirrors it left to right.
# Records its terminal geometry in the array D(name,...).
proc dev {name type w l nf cx cy {flip 0}} {
    global D
    place $name $type $cx $cy w $w l $l nf $nf m 1 guard 0
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    set D($name,cx) $cx
    set D($name,cy) $cy
    set D($name,w) $w
    set D($name,nf) $nf
    set D($name,pitch) [expr {$l + 0.38}]
    set D($name,flip) $flip
}
# x of source/drain stripe k (0 .. nf, left to right before a flip), x of gate finger j
proc sx {name k} {
    global D
    set x [expr {($k - $D($name,nf) / 2.0) * $D($name,pitch)}]
    if {$D($name,flip)} {set x [expr {-$x}]}
    return [expr {$D($name,cx) + $x}]
}
proc gx {name j} {
    global D
    set x [expr {($j - ($D($name,nf) - 1) / 2.0) * $D($name,pitch)}]
    if {$D($name,flip)} {set x [expr {-$x}]}
    return [expr {$D($name,cx) + $x}]
}
# y of the via on a stripe, towards the top (dir 1) or bottom (dir -1)
proc sy {name dir} {
    global D
    set off [expr {$D($name,w) / 2.0 - 0.5}]
    if {$off < 0} {set off 0}
    return [expr {$D($name,cy) + $dir * $off}]
}
# y of the gate pad, top (1) or bottom (-1)
proc gy {name dir} {
    global D
    return [expr {$D($name,cy) + $dir * ($D($name,w) / 2.0 + 0.22)}]
}
# Stripe k of a device to the bus at ybus (above or below the device)
proc sd2bus {name k ybus} {
    set dir [expr {$ybus > [sy $name 1] ? 1 : -1}]
    set x [sx $name $k]
    set y [sy $name $dir]
    up24 $x $y
    stub $x $y $ybus
}
# Gate finger j of a device to the bus at ybus, through the pad on that side
proc g2bus {name j ybus} {
    set dir [expr {$ybus > [sy $name 1] ? 1 : -1}]
    set x [gx $name $j]
    set y [gy $name $dir]
    cut via2 m2 m3 $x $y
    rect m3 [expr {$x-0.25}] [expr {$y-0.15}] [expr {$x+0.25}] [expr {$y+0.15}]
    cut via3 m3 m4 $x $y
    stub $x $y $ybus
}
# Every terminal of a dummy to the bus at ybus
proc dummy2bus {name ybus} {
    global D
    for {set k 0} {$k <= $D($name,nf)} {incr k} {sd2bus $name $k $ybus}
    for {set j 0} {$j < $D($name,nf)} {incr j} {g2bus $name $j $ybus}
}

# Append rectangles (x1 y1 x2 y2 in um) on layer/0 to a cell of a written GDS.
# Magic writes rppd without EXTBlock (111/0), which the kit's deck and the
# extraction need to see the resistor, so each script adds it after gds write.
proc gds_real {bytes} {
    binary scan $bytes cu8 b
    set v 0.0
    for {set i 1} {$i < 8} {incr i} {set v [expr {$v * 256 + [lindex $b $i]}]}
    set e [expr {([lindex $b 0] & 0x7f) - 64}]
    set v [expr {$v / pow(2, 56) * pow(16, $e)}]
    return [expr {[lindex $b 0] & 0x80 ? -$v : $v}]
}
proc gds_add_boxes {file cell layer boxes} {
    set f [open $file rb]
    set data [read $f]
    close $f
    set pos 0
    set here ""
    set at -1
    while {$pos < [string length $data]} {
        binary scan $data @${pos}Su len
        binary scan $data @[expr {$pos+2}]Su kind

        # Stop at zero padding, which would otherwise never advance
        if {$len < 4} break
        if {$kind == 0x0305} {
            set um [expr {[gds_real [string range $data [expr {$pos+12}] [expr {$pos+19}]]] * 1e6}]
        }
        if {$kind == 0x0606} {
            set here [string trimright [string range $data [expr {$pos+4}] [expr {$pos+$len-1}]] "\0"]
        }
        if {$kind == 0x0700 && $here eq $cell} {set at $pos}
        incr pos $len
    }
    if {$at < 0} {error "no structure $cell in $file"}
    set add ""
    foreach b $boxes {
        lassign [lmap v $b {expr {round($v / $um)}}] x1 y1 x2 y2
        append add [binary format SS 4 0x0800] [binary format SSS 6 0x0D02 $layer] \
            [binary format SSS 6 0x0E02 0] \
            [binary format SSI10 44 0x1003 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]] \
            [binary format SS 4 0x1100]
    }
    set f [open $file wb]
    puts -nonewline $f [string range $data 0 [expr {$at-1}]]$add[string range $data $at end]
    close $f
}
