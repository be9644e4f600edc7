# trim_core layout

set out $env(LAYOUT_OUT)
units microns
snap internal
drc off
load trim_core -silent
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------- rows
set P 0.8                  ;# bus pitch in a channel: 0.3 um Metal3 and room for 0.5 um via patches

# Tail row: Mtail 24u/2u as 2 fingers of 12u; replicas 2u/2u beside it
set yT 0.0
dev Mrep_d sg13_hv_pmos 2 2 1 -6.5 $yT
dev Mtail  sg13_hv_pmos 12 2 2 0.0 $yT
dev Mrep_t sg13_hv_pmos 2 2 1 6.5 $yT

# Pair array: unit 20u/1u as 2 fingers of 10u, rows at y1 and y2
set ux 2.65                ;# unit centres at +-2.65 (active) and +-7.95 (dummies)
set dxd 7.95
set gRep [expr {$yT - 6.62 - 2.4}]   ;# gap channel: rep, tail, out1, mir
set y1 [expr {$gRep - 3*$P - 1.2 - 6.82}]
set y2 [expr {$y1 - 10.44 - 3*$P}]   ;# pad lines of both rows and two gate lines between
dev Mdp1 sg13_hv_pmos 10 1 2 [expr {-$dxd}] $y1
dev Minp1 sg13_hv_pmos 10 1 2 [expr {-$ux}] $y1
dev Minm1 sg13_hv_pmos 10 1 2 $ux $y1
dev Mdp2 sg13_hv_pmos 10 1 2 $dxd $y1
dev Mdp3 sg13_hv_pmos 10 1 2 [expr {-$dxd}] $y2
dev Minm2 sg13_hv_pmos 10 1 2 [expr {-$ux}] $y2
dev Minp2 sg13_hv_pmos 10 1 2 $ux $y2
dev Mdp4 sg13_hv_pmos 10 1 2 $dxd $y2

# Load row: each 6u/3u load as two 3u/3u units, d o o d, dummies at the ends
set yL [expr {$y2 - 6.82 - 1.2 - 2*$P - 1.2 - 1.2 - 1.87}]
set lp 4.68
dev Mdn1 sg13_hv_nmos 3 3 1 [expr {-2.5*$lp}] $yL
dev Mload_d1 sg13_hv_nmos 3 3 1 [expr {-1.5*$lp}] $yL
dev Mload_o1 sg13_hv_nmos 3 3 1 [expr {-0.5*$lp}] $yL
dev Mload_o2 sg13_hv_nmos 3 3 1 [expr {0.5*$lp}] $yL
dev Mload_d2 sg13_hv_nmos 3 3 1 [expr {1.5*$lp}] $yL
dev Mdn2 sg13_hv_nmos 3 3 1 [expr {2.5*$lp}] $yL

# Shunt row: the cells mirrored about the axis
set yS [expr {$yL - 1.87 - 1.0 - 3*$P - 1.0 - 0.87}]
dev Mshunt_a sg13_hv_nmos 1 5 1 -10.02 $yS
dev Mrep_a   sg13_hv_nmos 1 5 1 -3.34 $yS
dev Mrep_b   sg13_hv_nmos 1 5 1 3.34 $yS 1
dev Mshunt_b sg13_hv_nmos 1 5 1 10.02 $yS 1

# ---------------------------------------------------------------- wells and rings
# Tail row well on vdd
set rT 9.7
set rTt [expr {$yT + 7.82}]
set rTb [expr {$yT - 7.82}]
rect nwell [expr {-$rT}] $rTb $rT $rTt
box [expr {-$rT}]um ${rTb}um ${rT}um ${rTt}um
sg13g2::nwell_draw
# Pair well on tail
set rP 11.3
set rPt [expr {$y1 + 6.82}]          ;# 1.2 um outside the units' outline
set rPb [expr {$y2 - 6.82}]
rect nwell [expr {-$rP}] $rPb $rP $rPt
box [expr {-$rP}]um ${rPb}um ${rP}um ${rPt}um
sg13g2::nwell_draw
# NMOS rows: substrate ring on vss
set rN 14.7
set rNt [expr {$yL + 1.87 + 1.2}]
set rNb [expr {$yS - 2.07}]
box [expr {-$rN}]um ${rNb}um ${rN}um ${rNt}um
sg13g2::subconn_guard_draw

# ---------------------------------------------------------------- trunks and ports
set xE 19.5                ;# port ends
set tOut -17.0
set tTail -17.7
set tMir 17.0
set tRep 17.7

# Channel above the tail row
set bVdd [expr {$rTt + 1.2}]
set bVbp [expr {$bVdd + $P}]
# Gap channel between the tail row and the pair
set gTail [expr {$gRep - $P}]
set gOut [expr {$gRep - 2*$P}]
set gMir [expr {$gRep - 3*$P}]
# Middle of the pair
set mInp [expr {$y1 - 5.22 - $P}]
set mInm [expr {$y1 - 5.22 - 2*$P}]
# Channel between the pair and the load row
set cTail [expr {$rPb - 1.2}]
set cMir [expr {$cTail - $P}]
set cOut [expr {$cTail - 2*$P}]
# Channel between the load and shunt rows
set lVss [expr {$yL - 1.87 - 1.0}]
set lOut [expr {$lVss - $P}]
set lRep [expr {$lVss - 2*$P}]
set lMir [expr {$lVss - 3*$P}]

# ---------------------------------------------------------------- tail row
sd2bus Mtail 1 $bVdd
sd2bus Mrep_d 1 $bVdd
sd2bus Mrep_t 1 $bVdd
bus $bVdd -$xE [sx Mrep_t 1]
g2bus Mtail 0 $bVbp
g2bus Mtail 1 $bVbp
bus $bVbp [gx Mtail 0] $xE
# vdd ring: a stack from its top side up to the vdd bus
ring13 -9.0 $rTt
cut via3 m3 m4 -9.0 $rTt
stub -9.0 $rTt $bVdd
# Mtail's drains land beside the pair's sources (0.27 um apart) on the tail bus:
# one via3 there, the two Metal4 stubs bridged on Metal4
foreach k {0 2} {
    set x [sx Mtail $k]
    set y [sy Mtail -1]
    up24 $x $y
    set xs [expr {$x < 0 ? -$ux : $ux}]
    rect m4 [expr {$x-0.15}] [expr {$gTail-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect m4 [expr {min($x,$xs)-0.15}] [expr {$gTail-0.15}] [expr {max($x,$xs)+0.15}] [expr {$gTail+0.15}]
}
sd2bus Mrep_t 0 $gTail
sd2bus Mrep_d 0 $gRep
g2bus Mrep_d 0 $gRep
g2bus Mrep_t 0 $gRep
bus $gRep [sx Mrep_d 0] $tRep
stub $tRep $gRep $gRep

# ---------------------------------------------------------------- pair, row 1 (up)
foreach n {Minp1 Minm1} {sd2bus $n 1 $gTail}
dummy2bus Mdp1 $gTail
dummy2bus Mdp2 $gTail
bus $gTail $tTail [sx Mdp2 2]
sd2bus Minp1 0 $gOut
sd2bus Minp1 2 $gOut
bus $gOut $tOut [sx Minp1 2]
sd2bus Minm1 0 $gMir
sd2bus Minm1 2 $gMir
bus $gMir [sx Minm1 0] $tMir

# pair, row 2 (down)
foreach n {Minp2 Minm2} {sd2bus $n 1 $cTail}
dummy2bus Mdp3 $cTail
dummy2bus Mdp4 $cTail
bus $cTail $tTail [sx Mdp4 2]
sd2bus Minm2 0 $cMir
sd2bus Minm2 2 $cMir
sd2bus Minp2 0 $cOut
sd2bus Minp2 2 $cOut

# Gates: cross-coupled in the middle channel
set yp1 [expr {$y1 - 5.22}]
set yp2 [expr {$y2 + 5.22}]
foreach {n y} [list Minp1 $yp1 Minm1 $yp1 Minm2 $yp2 Minp2 $yp2] {
    foreach j {0 1} {cut via2 m2 m3 [gx $n $j] $y}
}
bus $yp1 [gx Minp1 0] [gx Minp1 1]
bus $yp1 [gx Minm1 0] [gx Minm1 1]
bus $yp2 [gx Minm2 0] [gx Minm2 1]
bus $yp2 [gx Minp2 0] [expr {$ux + 1.45}]
# inp: row 1 left down to the inp line, inp line to row 2 right
stub [expr {-$ux}] $yp1 $mInp
cut via3 m3 m4 [expr {-$ux}] $yp1
stub [expr {$ux + 1.45}] $yp2 $mInp
cut via3 m3 m4 [expr {$ux + 1.45}] $yp2
bus $mInp -$xE [expr {$ux + 1.45}]
# inm: row 1 right down to the inm line, inm line to row 2 left
stub $ux $yp1 $mInm
cut via3 m3 m4 $ux $yp1
stub [expr {-$ux}] $yp2 $mInm
cut via3 m3 m4 [expr {-$ux}] $yp2
bus $mInm [expr {-$ux}] $xE
# pair well ring to tail
ring13 -$rP $y1
bus $y1 $tTail -$rP
stub $tTail $y1 $y1

# ---------------------------------------------------------------- load row
foreach n {Mload_d1 Mload_d2} {sd2bus $n 0 $cMir; g2bus $n 0 $cMir}
foreach n {Mload_o1 Mload_o2} {sd2bus $n 0 $cOut; g2bus $n 0 $cMir}
bus $cMir [sx Mload_d1 0] $tMir
bus $cOut $tOut [sx Minp2 2]
foreach n {Mload_d1 Mload_o1 Mload_o2 Mload_d2} {sd2bus $n 1 $lVss}
dummy2bus Mdn1 $lVss
dummy2bus Mdn2 $lVss
bus $lVss -$xE $rN
ring13 -$rN $lVss
ring13 $rN $lVss

# ---------------------------------------------------------------- shunt row
foreach n {Mshunt_a Mrep_a Mrep_b Mshunt_b} {sd2bus $n 1 $lVss}
sd2bus Mshunt_a 0 $lOut
bus $lOut $tOut [sx Mshunt_a 0]
sd2bus Mrep_a 0 $lRep
sd2bus Mrep_b 0 $lRep
bus $lRep [sx Mrep_a 0] $tRep
sd2bus Mshunt_b 0 $lMir
bus $lMir [sx Mshunt_b 0] $tMir

# Trunks
trunk $tOut $gOut $cOut $lOut
trunk $tTail $gTail $cTail
trunk $tMir $gMir $cMir $lMir
trunk $tRep $gRep $lRep

# ---------------------------------------------------------------- FG cells
# Gate pads of each cell's shunt and replica joined on one Metal3 line
set yg [expr {$yS - 0.72}]
foreach n {Mshunt_a Mrep_a Mrep_b Mshunt_b} {cut via2 m2 m3 [gx $n 0] $yg}
bus $yg [gx Mshunt_a 0] [gx Mrep_a 0]
bus $yg [gx Mrep_b 0] [gx Mshunt_b 0]

# Plates: bbox 31.2 um, top plate (Metal6) 29.6 um, MIM 30 um, bottom plate (Metal5) 31.2 um
set yC [expr {$rNb - 3.0}]            ;# top edge of the plates' bottom metal
set cx 16.6
foreach {name x} [list Cfg_a [expr {-$cx}] Cfg_b $cx] {
    place $name cap_cmim $x [expr {$yC - 15.6}] w 30 l 30
}
# Each top plate leaves on Metal6 towards the shunt row, drops through TopVia1 to a
# Metal5 island and via4 to Metal4, and rises to its cell's gate line.
foreach {s net} {-1 fg_a 1 fg_b} {
    set xs [expr {$s * 8.0}]
    set xv [expr {$s * 6.2}]
    rect m6 [expr {$xs-1.0}] [expr {$yC-2.0}] [expr {$xs+1.0}] [expr {$yC+2.0}]
    rect m5 [expr {min($xs-1.0,$xv-0.4)}] [expr {$yC+0.6}] [expr {max($xs+1.0,$xv+0.4)}] [expr {$yC+1.8}]
    rect via5 [expr {$xs-0.4}] [expr {$yC+0.8}] [expr {$xs+0.4}] [expr {$yC+1.6}]
    cut via4 m4 m5 $xv [expr {$yC+1.2}]
    stub $xv [expr {$yC+1.2}] $yg
    pin $net m4 [expr {$xv-0.15}] [expr {$yC+2.5}] [expr {$xv+0.15}] [expr {$yC+3.0}]
}
# cg: the bottom plates joined under the gap
set yCb [expr {$yC - 31.2}]
pin cg m5 -1.2 $yCb 1.2 [expr {$yCb + 2.0}]

# ---------------------------------------------------------------- ports
pin vdd m3 -$xE [expr {$bVdd-0.15}] [expr {-$xE+0.5}] [expr {$bVdd+0.15}]
pin vbp m3 [expr {$xE-0.5}] [expr {$bVbp-0.15}] $xE [expr {$bVbp+0.15}]
pin inp m3 -$xE [expr {$mInp-0.15}] [expr {-$xE+0.5}] [expr {$mInp+0.15}]
pin inm m3 [expr {$xE-0.5}] [expr {$mInm-0.15}] $xE [expr {$mInm+0.15}]
pin vss m3 -$xE [expr {$lVss-0.15}] [expr {-$xE+0.5}] [expr {$lVss+0.15}]
pin out1 m4 [expr {$tOut-0.15}] [expr {$lOut-0.6}] [expr {$tOut+0.15}] [expr {$lOut-0.25}]

select top cell

gds write $out/trim_core.gds
quit -noprompt
