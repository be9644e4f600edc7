# cal_switch layout

set out $env(LAYOUT_OUT)
units microns
snap internal
drc off
load cal_switch -silent
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# The 0.45 um gates have pads too small for the 0.3 um patches of draw.tcl, and
# the 0.5 um devices have stripes too short for them, so this cell joins every
# terminal with 0.2 um metal: a via on the pad or stripe itself, a Metal3 patch
# long enough for the minimum area, and a thin Metal4 stub to its track.
proc tcut {via lo hi x y} {
    rect $lo [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    rect $hi [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    rect $via [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc tstub {x y1 y2} {
    rect m4 [expr {$x-0.1}] [expr {min($y1,$y2)-0.15}] [expr {$x+0.1}] [expr {max($y1,$y2)+0.15}]
    tcut via3 m3 m4 $x $y2
}
# Via stack at x y with its Metal3 patch from y + lo to y + hi
proc tup {x y ybus lo hi} {
    rect m3 [expr {$x-0.1}] [expr {$y+$lo}] [expr {$x+0.1}] [expr {$y+$hi}]
    tcut via2 m2 m3 $x $y
    tcut via3 m3 m4 $x $y
    tstub $x $y $ybus
}
# Stripe k, or the gate pad, to the track at ybus
proc s2t {name k ybus} {
    set dir [expr {$ybus > [sy $name 1] ? 1 : -1}]
    tup [sx $name $k] [sy $name $dir] $ybus -0.36 0.36
}
proc g2t {name ybus} {
    global D
    set dir [expr {$ybus > $D($name,cy) ? 1 : -1}]
    set hi [expr {-$dir * 0.62}]
    tup [gx $name 0] [gy $name $dir] $ybus [expr {min($hi, $dir * 0.1)}] [expr {max($hi, $dir * 0.1)}]
}
# Gate pad to the track at ybus through a Metal3 jog to x
proc g2tx {name ybus x} {
    global D
    set dir [expr {$ybus > $D($name,cy) ? 1 : -1}]
    set xg [gx $name 0]
    set y [gy $name $dir]
    tcut via2 m2 m3 $xg $y
    rect m3 [expr {min($xg,$x)-0.25}] [expr {$y-0.15}] [expr {max($xg,$x)+0.1}] [expr {$y+0.15}]
    tcut via3 m3 m4 $x $y
    tstub $x $y $ybus
}
# Minimum Metal2 area: the pads of a 0.45 um gate get a wider tab clear of
# the stripe ends, and the stripes of a 0.5 um device widen outwards
proc m2area {name} {
    global D
    set cx $D($name,cx)
    set cy $D($name,cy)
    set w $D($name,w)
    if {$D($name,pitch) < 1.0} {
        foreach dir {1 -1} {
            set y1 [expr {$cy + $dir * ($w / 2.0 + 0.25)}]
            set y2 [expr {$cy + $dir * ($w / 2.0 + 0.5)}]
            rect m2 [expr {$cx-0.3}] [expr {min($y1,$y2)}] [expr {$cx+0.3}] [expr {max($y1,$y2)}]
        }
    }
    if {$w < 1.0} {
        foreach k {0 1} {
            set x [sx $name $k]
            set out [expr {$x < $cx ? -0.3 : 0.3}]
            rect m2 [expr {min($x-0.1*$out/0.3,$x+$out)}] [expr {$cy-0.22}] [expr {max($x-0.1*$out/0.3,$x+$out)}] [expr {$cy+0.22}]
        }
    }
}
proc track {net y x1 x2} {
    bus $y $x1 $x2
    box [expr {min($x1,$x2)}]um [expr {$y-0.15}]um [expr {max($x1,$x2)}]um [expr {$y+0.15}]um
    label $net c m3
}

# ---------------------------------------------------------------- floorplan
# Side a (inm) above the axis and side b (inp) mirrored below it. Each side has
# its NMOS row next to the axis and its PMOS row outside, with the nets between
# the rows on Metal3 tracks. The gate net stays at the left: both switches and
# their dummies feed one bus on the axis out to the gate pin.
set yN 2.8
set yP 12.2
set xT 0.0                 ;# switch devices
set xD 1.5                 ;# charge dummy
set x1 3.2                 ;# dummy driver
set x2 5.6                 ;# second inverter, en
set x3 8.0                 ;# first inverter, en_b
set x4 11.6                ;# feedback PMOS and its NMOS
set x5 15.2                ;# input PMOS and its NMOS
set xA 18.2                ;# en_inm across to side b
set xB 19.0                ;# en_inp across to side a
set xV 19.8                ;# vdd between the two n-wells
set xL -3.4
set xR 20.6

set rL -2.4
set rR 17.6
set rN [expr {$yN + 3.2}]            ;# substrate ring, both NMOS rows
set rPb [expr {$yP - 3.82}]          ;# n-well ring, PMOS row
set rPt [expr {$yP + 3.82}]

set P 0.6
# The switch drives take the tracks nearest their devices, which keeps their
# stubs beside the gate line short.
set tEn [expr {$yN + 3.0}]
set tDum [expr {$tEn + $P}]
set tNor [expr {$tEn + 2*$P}]
set tEno [expr {$tEn + 3*$P}]
set tOpen [expr {$tEn + 4*$P}]
set tIn [expr {$tEn + 5*$P}]
set tEnb [expr {$tEn + 6*$P}]
set tStack [expr {$yP + 1.2}]

# ---------------------------------------------------------------- one side
# s is 1 for side a and -1 for side b; other is the opposite side's name
proc side {s in other ctl} {
    global yN yP xT xD x1 x2 x3 x4 x5 xA xB xR
    set n [expr {$s * $yN}]
    set p [expr {$s * $yP}]
    foreach v {tEn tDum tEnb tNor tEno tOpen tIn tStack rPt} {set $v [expr {$s * [set ::$v]}]}

    # Place the switch pair, the dummy beside the NMOS, and the latch
    dev Mtg_${in}_p sg13_hv_pmos 4 0.45 1 $xT $p
    dev Mtg_${in}_n sg13_hv_nmos 4 0.45 1 $xT $n
    dev Mdum_${in} sg13_hv_nmos 1.75 0.45 1 $xD $n
    dev Mdum_${in}_inv_p sg13_hv_pmos 1 0.45 1 $x1 $p
    dev Mdum_${in}_inv_n sg13_hv_nmos 0.5 0.45 1 $x1 $n
    dev Minv_${in}_p sg13_hv_pmos 1 0.45 1 $x2 $p
    dev Minv_${in}_n sg13_hv_nmos 0.5 1 1 [expr {$x2 - 0.275}] $n
    dev Minv_${in}_b_p sg13_hv_pmos 1 0.45 1 $x3 $p
    dev Minv_${in}_b_n sg13_hv_nmos 0.5 0.45 1 $x3 $n
    dev Mnor_${in}_fb sg13_hv_pmos 0.5 4 1 $x4 $p
    dev Mnor_${in}_nb sg13_hv_nmos 0.5 0.45 1 $x4 $n
    dev Mnor_${in}_in sg13_hv_pmos 0.5 0.45 1 $x5 $p
    dev Mnor_${in}_na sg13_hv_nmos 0.5 0.45 1 $x5 $n

    foreach d [list Mtg_${in}_p Mtg_${in}_n Mdum_${in} Mdum_${in}_inv_p Mdum_${in}_inv_n Minv_${in}_p Minv_${in}_n Minv_${in}_b_p Minv_${in}_b_n Mnor_${in}_fb Mnor_${in}_nb Mnor_${in}_in Mnor_${in}_na] {m2area $d}

    # Join the switch pair: input on the left stripes, gate on the right
    s2t Mtg_${in}_p 0 $tIn
    s2t Mtg_${in}_n 0 $tIn
    s2t Mtg_${in}_p 1 0
    s2t Mtg_${in}_n 1 0
    g2t Mtg_${in}_n $tEn
    g2t Mtg_${in}_p $tEnb

    # Tie both dummy stripes to the gate bus
    s2t Mdum_${in} 0 0
    s2t Mdum_${in} 1 0
    g2t Mdum_${in} $tDum

    # Wire the inverters: sources to the rails, gates and drains to their tracks
    foreach {col gate drain} [list Mdum_${in}_inv $tEn $tDum Minv_${in} $tEnb $tEn Minv_${in}_b $tNor $tEnb] {
        s2t ${col}_p 0 $rPt
        s2t ${col}_n 0 0
        g2t ${col}_p $gate
        if {$col eq "Minv_${in}"} {
            g2tx ${col}_n $gate $x2
        } else {
            g2t ${col}_n $gate
        }
        s2t ${col}_p 1 $drain
        s2t ${col}_n 1 $drain
    }

    # Wire the NOR: stacked PMOS through the stack track, NMOS in parallel
    s2t Mnor_${in}_in 0 $rPt
    s2t Mnor_${in}_in 1 $tStack
    s2t Mnor_${in}_fb 0 $tStack
    s2t Mnor_${in}_fb 1 $tNor
    s2t Mnor_${in}_nb 1 $tNor
    s2t Mnor_${in}_na 1 $tNor
    s2t Mnor_${in}_nb 0 0
    s2t Mnor_${in}_na 0 0
    g2t Mnor_${in}_fb $tEno
    g2t Mnor_${in}_nb $tEno
    g2t Mnor_${in}_in $tOpen
    g2t Mnor_${in}_na $tOpen

    # Run the tracks
    track en_${in} $tEn $xT [expr {$s > 0 ? $xA : $xB}]
    track dum_${in} $tDum $xD [sx Mdum_${in}_inv_n 1]
    track en_${in}_b $tEnb $xT [sx Minv_${in}_b_n 1]
    track nor_${in} $tNor [gx Minv_${in}_b_n 0] [sx Mnor_${in}_na 1]
    track en_${other} $tEno $x4 [expr {$s > 0 ? $xB : $xA}]
    track $ctl $tOpen $x5 $xR
    track $in $tIn [sx Mtg_${in}_n 0] $xR
    track stack_${in} $tStack [sx Mnor_${in}_fb 0] [sx Mnor_${in}_in 1]
    bus $rPt [sx Mdum_${in}_inv_p 0] $xR
}

side 1 inm inp open
side -1 inp inm open_n

# ---------------------------------------------------------------- wells and rings
# NMOS rows of both sides in one substrate ring on vss
box ${rL}um [expr {-$rN}]um ${rR}um ${rN}um
sg13g2::subconn_guard_draw
# Each PMOS row in its own n-well ring on vdd
foreach s {1 -1} {
    set b [expr {$s * $rPb}]
    set t [expr {$s * $rPt}]
    rect nwell $rL [expr {min($b,$t)}] $rR [expr {max($b,$t)}]
    box ${rL}um [expr {min($b,$t)}]um ${rR}um [expr {max($b,$t)}]um
    sg13g2::nwell_draw
    ring13 [expr {$x1 - 0.2}] $t
    ring13 [expr {$rR - 1.0}] $t
}
ring13 $rR 0

# ---------------------------------------------------------------- axis and crossings
# Gate bus on the left of the axis, vss bus on the right
bus 0 $xL [sx Mdum_inm 1]
bus 0 [sx Mdum_inm_inv_n 0] $xR

# en of each side across to the other side's NOR
foreach {x y1 y2} [list $xA $tEn [expr {-$tEno}] $xB [expr {-$tEn}] $tEno] {
    tcut via3 m3 m4 $x $y1
    tstub $x $y1 $y2
}
trunk $xV $rPt [expr {-$rPt}]

# ---------------------------------------------------------------- ports
# gate alone on the left edge, towards trim_core's inm pin; the rest on the right
pin gate m3 [expr {$xL-0.25}] -0.15 [expr {$xL+0.25}] 0.15
foreach {net y} [list vdd $rPt inm $tIn open $tOpen vss 0 open_n [expr {-$tOpen}] inp [expr {-$tIn}]] {
    pin $net m3 [expr {$xR-0.25}] [expr {$y-0.15}] [expr {$xR+0.25}] [expr {$y+0.15}]
}

select top cell
gds write $out/cal_switch.gds
quit -noprompt
