# level_up layout

set out $env(LAYOUT_OUT)
units microns
snap internal
drc off
load level_up -silent
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]
# Metal3 horizontal and Metal4 vertical as in draw.tcl

# Outer stripe k to a via stack at x, on a Metal2 strap across the stripe's middle.
# Short devices leave no room for a stack on the stripe beside the gate's stub.
proc side {name k x} {
    global D
    set xs [sx $name $k]
    set y $D($name,cy)
    rect m2 [expr {min($xs,$x)}] [expr {$y-0.25}] [expr {max($xs,$x)}] [expr {$y+0.25}]
    up24 $x $y
    return $y
}
# Gate pad j on side dir (1 top, -1 bottom) extended outwards past the 0.144 um2
# minimum of Metal2; with stack 1 it takes a via stack to Metal4, whose y it returns
proc gpad {name j dir {stack 1}} {
    global D
    set x [gx $name $j]
    set y [gy $name $dir]
    set y1 [expr {$y + $dir*0.1}]
    set y2 [expr {$y + $dir*0.55}]
    set yv [expr {$y + $dir*0.4}]
    if {$D($name,bare)} {
        rect m1 [expr {$x-0.15}] [expr {min($y,$y2)}] [expr {$x+0.15}] [expr {max($y,$y2)}]
        rect via1 [expr {$x-0.1}] [expr {$yv-0.1}] [expr {$x+0.1}] [expr {$yv+0.1}]
        set y1 [expr {$yv - $dir*0.25}]
        set y2 [expr {$yv + $dir*0.25}]
    }
    rect m2 [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}]
    if {!$stack} return
    rect via2 [expr {$x-0.1}] [expr {$yv-0.1}] [expr {$x+0.1}] [expr {$yv+0.1}]
    rect m3 [expr {$x-0.15}] [expr {$yv-0.25}] [expr {$x+0.15}] [expr {$yv+0.25}]
    cut via3 m3 m4 $x $yv
    return $yv
}

# ---------------------------------------------------------------- levels
set P 0.65                 ;# bus pitch
set yN 0.0                 ;# pull-downs and output NMOS
set yP 6.0                 ;# cross-coupled pair and output PMOS
set bY [expr {$yN + 1.8}]
set bN2 [expr {$bY + $P}]
set bN1 [expr {$bN2 + $P}]
set bYb [expr {$bN1 + $P}]
set rVss [expr {$yN - 2.3}]
set bA [expr {$rVss - $P - 0.1}]
set bAb [expr {$bA - $P}]
set rVdd [expr {$yP + 1.9}]
set rVddd [expr {$bAb - $P}]

# ---------------------------------------------------------------- devices
# Mirrored about x = 0: Moy and the a side on the left, Mob and the b side on the right
set xPair 1.7              ;# Mp_a, Mp_b
set xDown 1.15             ;# Mn_a, Mn_b
set xOut 3.905             ;# output inverters
dev Mp_a sg13_hv_pmos 0.5 1 1 [expr {-$xPair}] $yP 1
dev Mp_b sg13_hv_pmos 0.5 1 1 $xPair $yP
dev Mn_a sg13_hv_nmos 2 0.45 2 [expr {-$xDown}] $yN
dev Mn_b sg13_hv_nmos 2 0.45 2 $xDown $yN 1
dev Moy_p sg13_hv_pmos 2 0.45 1 [expr {-$xOut}] $yP 1
dev Moy_n sg13_hv_nmos 1 0.45 1 [expr {-$xOut}] $yN 1
dev Mob_p sg13_hv_pmos 2 0.45 1 $xOut $yP
dev Mob_n sg13_hv_nmos 1 0.45 1 $xOut $yN

# Input inverter on vddd, clear of the thick-oxide region. Mi_p takes the lower row, so
# that its n-well on vddd keeps 1.8 um from the vdd well. The PCell's Metal2 gate pads
# of a 0.5 um lv NMOS stand 0.12 um from its stripes, so Mi_n has none.
set xIn -7.35
dev Mi_p sg13_lv_pmos 1 0.13 1 $xIn $yN
place Mi_n sg13_lv_nmos $xIn $yP w 0.5 l 0.13 nf 1 m 1 guard 0 viagate 0
array set D [list Mi_n,cx $xIn Mi_n,cy $yP Mi_n,w 0.5 Mi_n,nf 1 Mi_n,pitch 0.51 Mi_n,flip 0 Mi_n,bare 1]
foreach name {Mp_a Mp_b Mn_a Mn_b Moy_p Moy_n Mob_p Mob_n Mi_p} {set D($name,bare) 0}

# ---------------------------------------------------------------- rings
# hv n-well on vdd and substrate ring on vss, 0.9 um outside the diffusion
set rX 5.37
set rP [expr {$yP - 1.9}]
rect nwell [expr {-$rX}] $rP $rX $rVdd
box [expr {-$rX}]um ${rP}um ${rX}um ${rVdd}um
sg13g2::nwell_draw
box [expr {-$rX}]um ${rVss}um ${rX}um [expr {$yN + 1.9}]um
sg13g2::subconn_guard_draw

# lv n-well on vddd down to its rail, and the lv substrate ring
set rI 1.1
box [expr {$xIn - $rI}]um ${rVddd}um [expr {$xIn + $rI}]um [expr {$yN + 1.2}]um
sg13g2::nwell_draw
box [expr {$xIn - $rI}]um [expr {$yP - 1.4}]um [expr {$xIn + $rI}]um [expr {$yP + 1.4}]um
sg13g2::subconn_guard_draw

# ---------------------------------------------------------------- edges
set xL [expr {$xIn - $rI - 0.65}]
set xR [expr {$rX + 0.6}]

# ---------------------------------------------------------------- supplies
set xS 3.08                ;# shared source stacks
foreach {e pair outp down outn} {-1 Mp_a Moy_p Mn_a Moy_n 1 Mp_b Mob_p Mn_b Mob_n} {
    set x [expr {$e*$xS}]
    side $pair 1 $x
    side $outp 0 $x
    stub $x $yP $rVdd
    side $down 0 $x
    side $outn 0 $x
    stub $x $yN $rVss
}
side Mn_a 2 0.0
side Mn_b 2 0.0
stub 0.0 $yN $rVss
bus $rVdd $xL $xR
bus $rVss $xL $xR
bus $rVddd $xL $xR
ring13 0.0 $rVdd
foreach x {-4.6 4.6} {ring13 $x $rVss}

# ---------------------------------------------------------------- cross-coupled pair
# Drains on the inner stripes, each gate on the other drain
set xD [expr {$xPair - 1.24}]
side Mp_a 0 [expr {-$xD}]
stub [expr {-$xD}] $yP $bN1
side Mp_b 0 $xD
stub $xD $yP $bN2
stub [expr {-$xPair}] [gpad Mp_a 0 -1] $bN2
stub $xPair [gpad Mp_b 0 -1] $bN1
gpad Mp_a 0 1 0
gpad Mp_b 0 1 0

# ---------------------------------------------------------------- pull-downs
# Drains up to n1 and n2, gates down to a and ab
sd2bus Mn_a 1 $bN1
sd2bus Mn_b 1 $bN2
foreach j {0 1} {
    stub [gx Mn_a $j] [gpad Mn_a $j -1] $bA
    stub [gx Mn_b $j] [gpad Mn_b $j -1] $bAb
    gpad Mn_a $j 1 0
    gpad Mn_b $j 1 0
}

# ---------------------------------------------------------------- output inverters
# Gates on n1 (y) and n2 (yb), one trunk from the PMOS pad to the NMOS pad
set xOd [expr {$xOut + 0.965}]
foreach {p n g e o} [list Moy_p Moy_n $bN1 -1 $bY Mob_p Mob_n $bN2 1 $bYb] {
    set x [expr {$e*$xOut}]
    trunk $x [gpad $p 0 -1] $g [gpad $n 0 1]
    gpad $p 0 1 0
    gpad $n 0 -1 0
    side $p 1 [expr {$e*$xOd}]
    side $n 1 [expr {$e*$xOd}]
    trunk [expr {$e*$xOd}] $yP $o $yN
}
bus $bN1 [expr {-$xOut}] $xPair
bus $bN2 [expr {-$xPair}] $xOut
bus $bY [expr {-$xOd}] $xR
bus $bYb $xOd $xR

# ---------------------------------------------------------------- input inverter
# Mi_n's source passes Mi_p on the way to vss, so Mi_p's source stands further out
set xNs [expr {$xIn - 0.805}]
set xPs [expr {$xIn - 1.4}]
set xAb [expr {$xIn + 0.805}]
side Mi_n 0 $xNs
stub $xNs $yP $rVss
set y [expr {$yP - 0.75}]
ring13 [expr {$xIn - $rI}] $y
rect m3 [expr {$xIn - $rI}] [expr {$y-0.15}] $xNs [expr {$y+0.15}]
cut via3 m3 m4 $xNs $y
side Mi_p 0 $xPs
stub $xPs $yN $rVddd
ring13 [expr {$xIn - 0.3}] $rVddd
side Mi_p 1 $xAb
side Mi_n 1 $xAb
trunk $xAb $yP $yN $bAb
trunk $xIn [gpad Mi_n 0 -1] [gpad Mi_p 0 1]
stub $xIn [gpad Mi_p 0 -1] $bA
gpad Mi_n 0 1 0
bus $bA $xL [gx Mn_a 1]
bus $bAb $xAb [gx Mn_b 0]

# ---------------------------------------------------------------- ports
# Supplies and a on the left edge, y and yb on the right. The rails run through both edges.
foreach {name y} [list vddd $rVddd vdd $rVdd vss $rVss a $bA] {
    pin $name m3 [expr {$xL-0.25}] [expr {$y-0.15}] [expr {$xL+0.25}] [expr {$y+0.15}]
}
foreach {name y} [list y $bY yb $bYb] {
    pin $name m3 [expr {$xR-0.25}] [expr {$y-0.15}] [expr {$xR+0.25}] [expr {$y+0.15}]
}

select top cell
gds write $out/level_up.gds
quit -noprompt
