# window_cmp layout

if {![info exists pair_width]} {set pair_width 10}
if {![info exists cell]} {set cell window_cmp}
set out $env(LAYOUT_OUT)
units microns
snap internal
drc off
load $cell -silent
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# A 0.5 um gate's pad takes no via2 patch beside the stripes, so its Metal2 is drawn
# out past the pad on both sides, and the gate leaves on a Metal3 jog of dx to its
# stub, clear of a stripe's stub that leaves on the same side.
proc pads05 {name} {
    global D
    set x [gx $name 0]
    set h [expr {$D($name,w) / 2.0}]
    foreach dir {1 -1} {
        set y1 [expr {$D($name,cy) + $dir * ($h + 0.075)}]
        set y2 [expr {$D($name,cy) + $dir * ($h + 0.6)}]
        rect m2 [expr {$x-0.14}] [expr {min($y1,$y2)}] [expr {$x+0.14}] [expr {max($y1,$y2)}]
    }
}
proc gjog {name dir dx ybus} {
    global D
    set x [gx $name 0]
    set y [expr {$D($name,cy) + $dir * ($D($name,w) / 2.0 + 0.35)}]
    set xj [expr {$x + $dx}]
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect m3 [expr {min($x,$xj)-0.25}] [expr {$y-0.15}] [expr {max($x,$xj)+0.25}] [expr {$y+0.15}]
    cut via3 m3 m4 $xj $y
    stub $xj $y $ybus
}

# ---------------------------------------------------------------- rows
set P 0.8
set wf [expr {$pair_width / 2.0}]    ;# pair finger width

# Supply row on vdd, and the output inverter's PMOS in its own well on vddd
set yA 0.0
dev Mpd_inv_p sg13_hv_pmos 2 0.5 1 -18.0 $yA
dev Mpd_tail sg13_hv_pmos 2 0.5 1 -14.4 $yA
dev Mtail1 sg13_hv_pmos 2 2 1 -10.2 $yA
dev Mtail2 sg13_hv_pmos 2 2 1 -5.9 $yA
dev Msrc2 sg13_hv_pmos 2 2 1 -1.6 $yA
dev Mpd_o2 sg13_hv_pmos 1 0.5 1 2.2 $yA
dev Mout_p sg13_hv_pmos 2 0.5 1 11.0 $yA

# Tracks below the supply row
set aOne -3.7
set aTwo [expr {$aOne - $P}]
set aTail [expr {$aOne - 2*$P}]

# Pair row in its own well on tail, as d ref in in ref d with two fingers a unit
set wBt [expr {$aTail - $P}]         ;# top of the pair's well ring
set yB [expr {$wBt - $wf / 2.0 - 1.82}]
set wBb [expr {$yB - $wf / 2.0 - 1.82}]
set ux 5.5
set ur 16.5
set ud 25.31
dev Mdp1 sg13_hv_pmos $wf 4 1 [expr {-$ud}] $yB
dev Mref1 sg13_hv_pmos $wf 4 2 [expr {-$ur}] $yB
dev Min1 sg13_hv_pmos $wf 4 2 [expr {-$ux}] $yB
dev Min2 sg13_hv_pmos $wf 4 2 $ux $yB
dev Mref2 sg13_hv_pmos $wf 4 2 $ur $yB
dev Mdp2 sg13_hv_pmos $wf 4 1 $ud $yB

# Tracks below the pair
set bIn [expr {[gy Min1 -1] - 0.9}]
set bRef [expr {$bIn - $P}]
set bDl [expr {$bIn - 2*$P}]
set bO1 [expr {$bIn - 3*$P}]

# Mirror load as d D1 O1 O2 D2 d, the right half mirrored
set yC [expr {$bO1 - 0.9 - 2.22}]
set lp 9.38
dev Mdn1 sg13_hv_nmos 4 8 1 [expr {-2.5*$lp}] $yC
dev Mload_d1 sg13_hv_nmos 4 8 1 [expr {-1.5*$lp}] $yC
dev Mload_o1 sg13_hv_nmos 4 8 1 [expr {-0.5*$lp}] $yC
dev Mload_o2 sg13_hv_nmos 4 8 1 [expr {0.5*$lp}] $yC 1
dev Mload_d2 sg13_hv_nmos 4 8 1 [expr {1.5*$lp}] $yC 1
dev Mdn2 sg13_hv_nmos 4 8 1 [expr {2.5*$lp}] $yC

# vss between the load and the small NMOS row
set cVss [expr {$yC - 3.12}]

# Pull-downs, gain stage and the inverter's NMOS
set yD [expr {$cVss - 2.3}]
dev Mpd_inv_n sg13_hv_nmos 1 0.5 1 -7.0 $yD
dev Mpd_tail_n sg13_hv_nmos 1 0.5 1 -4.0 $yD
dev Mpd_o1 sg13_hv_nmos 1 0.5 1 -1.0 $yD
dev Mgain sg13_hv_nmos 2 2 1 2.4 $yD
dev Mout_n sg13_hv_nmos 1 0.5 1 5.8 $yD

# Tracks below the small NMOS row
set eOne [expr {$yD - 2.1}]
set eTwo [expr {$eOne - $P}]
set eThree [expr {$eOne - 2*$P}]
set eFour [expr {$eOne - 3*$P}]

foreach d {Mpd_inv_p Mpd_tail Mpd_o2 Mout_p Mpd_inv_n Mpd_tail_n Mpd_o1 Mout_n} {pads05 $d}

# ---------------------------------------------------------------- wells and rings
# Supply row well on vdd
set wAl -20.4
set wAr 4.6
set wAt 2.82
set wAb -2.82
rect nwell $wAl $wAb $wAr $wAt
box ${wAl}um ${wAb}um ${wAr}um ${wAt}um
sg13g2::nwell_draw
# Inverter well on vddd
set wOl 8.6
set wOr 13.4
rect nwell $wOl $wAb $wOr $wAt
box ${wOl}um ${wAb}um ${wOr}um ${wAt}um
sg13g2::nwell_draw
# Pair well on tail
set wB 29.5
rect nwell -$wB $wBb $wB $wBt
box -${wB}um ${wBb}um ${wB}um ${wBt}um
sg13g2::nwell_draw
# NMOS rows in one substrate ring on vss
set rN 29.0
set rNt [expr {$wBb - 1.5}]
set rNb [expr {$yD - 1.37 - 1.2}]
box -${rN}um ${rNb}um ${rN}um ${rNt}um
sg13g2::subconn_guard_draw

# ---------------------------------------------------------------- edges and top tracks
set xL -33.0
set xR 33.0
set tVbp 3.7
set tEn [expr {$tVbp + $P}]
set tVdd [expr {$tVbp + 2*$P}]

# Trunks at both sides of the rows
set kEn -30.4
set kEnb -31.2
set kTail -32.0
set kO1 30.4
set kO2 31.2
set kCmp 32.0

# ---------------------------------------------------------------- supply row
# Sources up to vdd, vbp gates up, drains down
foreach d {Mpd_inv_p Mtail1 Mtail2 Msrc2 Mpd_o2} {sd2bus $d 0 $tVdd}
foreach d {Mtail1 Mtail2 Msrc2} {g2bus $d 0 $tVbp}
gjog Mpd_inv_p 1 1.0 $tEn
gjog Mpd_o2 1 1.0 $tEn
sd2bus Mpd_inv_p 1 $aTwo
sd2bus Mtail1 1 $aOne
sd2bus Mtail2 1 $aOne
sd2bus Mpd_tail 0 $aOne
sd2bus Mpd_tail 1 $aTail
gjog Mpd_tail -1 -1.0 $aTwo
sd2bus Msrc2 1 $aTwo
sd2bus Mpd_o2 1 $aTwo
bus $tVdd $xL [sx Mpd_o2 0]
bus $tVbp $xL [gx Msrc2 0]
bus $tEn $xL [expr {[gx Mpd_o2 0] + 1.0}]
bus $aOne [sx Mpd_tail 0] [sx Mtail2 1]
bus $aTwo $kEnb [expr {[gx Mpd_tail 0] - 1.0}]
bus $aTwo [sx Msrc2 1] $kO2
ring13 [expr {$wAl + 0.5}] $wAt
cut via3 m3 m4 [expr {$wAl + 0.5}] $wAt
stub [expr {$wAl + 0.5}] $wAt $tVdd

# Inverter PMOS between vddd and cmp, gate on o2
sd2bus Mout_p 0 $tVdd
sd2bus Mout_p 1 $aOne
gjog Mout_p -1 -1.0 $aTwo
bus $tVdd [sx Mout_p 0] $xR
bus $aOne [sx Mout_p 1] $xR
ring13 [expr {$wOr - 0.6}] $wAt
cut via3 m3 m4 [expr {$wOr - 0.6}] $wAt
stub [expr {$wOr - 0.6}] $wAt $tVdd

# ---------------------------------------------------------------- pair row
# Sources and dummies up to tail, drains down to dl and o1, gates down to in and ref
foreach d {Mref1 Min1 Min2 Mref2} {
    sd2bus $d 0 $aTail
    sd2bus $d 2 $aTail
}
dummy2bus Mdp1 $aTail
dummy2bus Mdp2 $aTail
bus $aTail $kTail [sx Mdp2 1]
ring13 -3.0 $wBt
cut via3 m3 m4 -3.0 $wBt
stub -3.0 $wBt $aTail

foreach d {Min1 Min2} {
    sd2bus $d 1 $bDl
    foreach j {0 1} {g2bus $d $j $bIn}
}
foreach d {Mref1 Mref2} {
    sd2bus $d 1 $bO1
    foreach j {0 1} {g2bus $d $j $bRef}
}
bus $bIn $xL [gx Min2 1]
bus $bRef $xL [gx Mref2 1]

# ---------------------------------------------------------------- mirror load
foreach d {Mload_d1 Mload_d2} {
    sd2bus $d 0 $bDl
    g2bus $d 0 $bDl
}
foreach d {Mload_o1 Mload_o2} {
    sd2bus $d 0 $bO1
    g2bus $d 0 $bDl
}
foreach d {Mload_d1 Mload_o1 Mload_o2 Mload_d2} {sd2bus $d 1 $cVss}
dummy2bus Mdn1 $cVss
dummy2bus Mdn2 $cVss
bus $bDl [sx Mload_d1 0] [sx Mload_d2 0]
bus $bO1 [sx Mref1 1] $kO1
bus $cVss $xL $rN
ring13 -$rN $cVss
ring13 $rN $cVss

# ---------------------------------------------------------------- small NMOS row
foreach d {Mpd_inv_n Mpd_tail_n Mpd_o1 Mgain Mout_n} {sd2bus $d 0 $cVss}
sd2bus Mpd_inv_n 1 $eOne
gjog Mpd_inv_n -1 -1.0 $eThree
sd2bus Mpd_tail_n 1 $eTwo
gjog Mpd_tail_n -1 -1.0 $eOne
sd2bus Mpd_o1 1 $eThree
gjog Mpd_o1 -1 -1.0 $eOne
sd2bus Mgain 1 $eTwo
g2bus Mgain 0 $eThree
sd2bus Mout_n 1 $eFour
gjog Mout_n -1 -1.0 $eTwo
bus $eOne $kEnb [expr {[gx Mpd_o1 0] - 1.0}]
bus $eTwo $kTail [sx Mpd_tail_n 1]
bus $eTwo [sx Mgain 1] $kO2
bus $eThree $kEn [expr {[gx Mpd_inv_n 0] - 1.0}]
bus $eThree [sx Mpd_o1 1] $kO1
bus $eFour [sx Mout_n 1] $kCmp

# ---------------------------------------------------------------- trunks
trunk $kEn $tEn $eThree
trunk $kEnb $aTwo $eOne
trunk $kTail $aTail $eTwo
trunk $kO1 $bO1 $eThree
trunk $kO2 $aTwo $eTwo
trunk $kCmp $aOne $eFour

# ---------------------------------------------------------------- ports
foreach {net y} [list vdd $tVdd en $tEn vbp $tVbp in $bIn ref $bRef vss $cVss] {
    pin $net m3 [expr {$xL-0.25}] [expr {$y-0.15}] [expr {$xL+0.25}] [expr {$y+0.15}]
}
foreach {net y} [list vddd $tVdd cmp $aOne] {
    pin $net m3 [expr {$xR-0.25}] [expr {$y-0.15}] [expr {$xR+0.25}] [expr {$y+0.15}]
}

select top cell
gds write $out/$cell.gds
quit -noprompt
