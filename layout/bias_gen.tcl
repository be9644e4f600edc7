# bias_gen layout

set out $env(LAYOUT_OUT)
units microns
snap internal
drc off
load bias_gen -silent
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]
# Metal3 horizontal and Metal4 vertical as in draw.tcl; Metal5 and TopMetal1 only at Cy

# Short devices have their stripes 0.44 um from the gate, too close for the
# 0.3 um stacks of draw.tcl: these stacks are 0.2 um wide and add no Metal2.
proc tcut {x y} {
    rect m3 [expr {$x-0.1}] [expr {$y-0.36}] [expr {$x+0.1}] [expr {$y+0.36}]
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect via3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc tstub {x y ybus} {
    rect m4 [expr {$x-0.1}] [expr {min($y,$ybus)-0.15}] [expr {$x+0.1}] [expr {max($y,$ybus)+0.15}]
    rect via3 [expr {$x-0.1}] [expr {$ybus-0.1}] [expr {$x+0.1}] [expr {$ybus+0.1}]
}
proc tsd2bus {name k ybus} {
    set dir [expr {$ybus > [sy $name 1] ? 1 : -1}]
    set x [sx $name $k]
    set y [sy $name $dir]
    tcut $x $y
    tstub $x $y $ybus
}
proc tg2bus {name ybus} {
    set dir [expr {$ybus > [sy $name 1] ? 1 : -1}]
    set x [gx $name 0]
    set y [expr {[gy $name $dir] + $dir*0.12}]
    tcut $x $y
    tstub $x $y $ybus
}
# The PCell's Metal2 on a short device's pads and narrow stripes is under the
# 0.144 um2 minimum: widen each outwards (Metal1 too on 0.3 um stripes).
proc fatten {name {pads 1}} {
    global D
    foreach k {0 1} {
        set x [sx $name $k]
        set e [expr {$x > $D($name,cx) ? 1 : -1}]
        rect m2 $x [expr {$D($name,cy)-0.145}] [expr {$x+$e*0.45}] [expr {$D($name,cy)+0.145}]
        if {$D($name,w) < 0.5} {
            rect m1 $x [expr {$D($name,cy)-0.105}] [expr {$x+$e*0.3}] [expr {$D($name,cy)+0.105}]
        }
    }
    if {!$pads} return
    set x [gx $name 0]
    foreach e {1 -1} {
        set y [expr {[gy $name $e] - $e*0.145}]
        rect m2 [expr {$x-0.14}] $y [expr {$x+0.14}] [expr {$y+$e*0.52}]
    }
}

# ---------------------------------------------------------------- levels
set P 0.8                  ;# bus pitch in a channel
set R 1.87                 ;# ring centre line from a row's centre
set yP 0.0                 ;# PMOS mirror
set yN [expr {$yP - 2*$R - 2.4 - $P}]     ;# NMOS pair, two buses between
set yLP [expr {$yN - 2*$R - 2.4 - $P}]    ;# start-up PMOS, two buses between
set yLN [expr {$yLP - $R - 1.2 - 8*$P - 1.2 - $R}]   ;# start-up NMOS, nine buses between

# ---------------------------------------------------------------- PMOS mirror
# Mp1 (A) against Mp2 (B), D B A B B A B D, mirrored about x = 0. Mp2's
# bodies are on rs, so each run of one side has its own n-well and ring.
# The end dummies sit in the outer rs wells with every terminal on rs.
set u 4.0                  ;# unit pitch inside a well
set v 7.3                  ;# unit pitch across a well boundary
set xP1 [expr {$u/2 + $v}]
set xP2 [expr {$u/2 + $v + $v}]
dev Mdp1 sg13_hv_pmos 2 2 1 [expr {-$xP2 - $u}] $yP
dev Mp2_1 sg13_hv_pmos 2 2 1 [expr {-$xP2}] $yP
dev Mp1_1 sg13_hv_pmos 2 2 1 [expr {-$xP1}] $yP
dev Mp2_2 sg13_hv_pmos 2 2 1 [expr {-$u/2}] $yP
dev Mp2_3 sg13_hv_pmos 2 2 1 [expr {$u/2}] $yP 1
dev Mp1_2 sg13_hv_pmos 2 2 1 $xP1 $yP 1
dev Mp2_4 sg13_hv_pmos 2 2 1 $xP2 $yP 1
dev Mdp2 sg13_hv_pmos 2 2 1 [expr {$xP2 + $u}] $yP 1

# Wells: ring centre lines 0.9 um outside the diffusion
set g [expr {1.34 + 0.9}]
set wells [list \
    [expr {-$xP2 - $u - $g}] [expr {-$xP2 + $g}] \
    [expr {-$xP1 - $g}] [expr {-$xP1 + $g}] \
    [expr {-$u/2 - $g}] [expr {$u/2 + $g}] \
    [expr {$xP1 - $g}] [expr {$xP1 + $g}] \
    [expr {$xP2 - $g}] [expr {$xP2 + $u + $g}]]
foreach {x1 x2} $wells {
    box ${x1}um [expr {$yP - $R}]um ${x2}um [expr {$yP + $R}]um
    sg13g2::nwell_draw
}

# ---------------------------------------------------------------- NMOS pair
# Mn1 (A) against the diode Mn2 (B), D A B B A D
set n 9.7
dev Mdn1 sg13_hv_nmos 2 8 1 [expr {-2.5*$n}] $yN
dev Mn1_1 sg13_hv_nmos 2 8 1 [expr {-1.5*$n}] $yN
dev Mn2_1 sg13_hv_nmos 2 8 1 [expr {-0.5*$n}] $yN
dev Mn2_2 sg13_hv_nmos 2 8 1 [expr {0.5*$n}] $yN 1
dev Mn1_2 sg13_hv_nmos 2 8 1 [expr {1.5*$n}] $yN 1
dev Mdn2 sg13_hv_nmos 2 8 1 [expr {2.5*$n}] $yN 1
set rN [expr {2.5*$n + 4.34 + 0.9}]
box [expr {-$rN}]um [expr {$yN - $R}]um ${rN}um [expr {$yN + $R}]um
sg13g2::subconn_guard_draw

# ---------------------------------------------------------------- start-up
# Columns of a PMOS over an NMOS, 1 um of diffusion gap between columns
set xa [expr {-$rN + 0.9}]
set cols {}
set x $xa
foreach half {1.34 0.59 1.34 0.59 0.59 0.59 0.59 0.59 10.34} {
    lappend cols [expr {$x + $half}]
    set x [expr {$x + 2*$half + 1.0}]
}
lassign $cols c0 c1 c2 c3 c4 c5 c6 c7 c8
dev Mpn sg13_hv_pmos 2 2 1 $c0 $yLP
dev Mleak sg13_hv_pmos 2 0.5 1 $c1 $yLP
dev Marm sg13_hv_pmos 1 0.5 1 $c2 $yLP
dev Minv_p sg13_hv_pmos 0.5 0.5 1 $c3 $yLP
dev Mnor_p1 sg13_hv_pmos 1 0.5 1 $c4 $yLP
dev Mnor_p2 sg13_hv_pmos 1 0.5 1 $c5 $yLP
dev Menb_p sg13_hv_pmos 1 0.5 1 $c6 $yLP
dev Mpd1 sg13_hv_pmos 1 0.5 1 $c7 $yLP
dev Mnn sg13_hv_nmos 2 2 1 $c0 $yLN
dev Mpd3 sg13_hv_nmos 0.5 0.5 1 $c1 $yLN 1
dev Mkick sg13_hv_nmos 1 2 1 $c2 $yLN
# At 0.3 um the PCell's gate pad comes 0.177 um from the stripes' Metal1:
# move the poly contact 0.03 um further out for this one device.
dict set sg13g2::ruleset gate_to_polycont 0.25
dev Minv_n sg13_hv_nmos 0.3 0.5 1 $c3 $yLN
dict set sg13g2::ruleset gate_to_polycont 0.22
dev Mnor_n1 sg13_hv_nmos 0.5 0.5 1 $c4 $yLN 1
dev Mnor_n2 sg13_hv_nmos 0.5 0.5 1 $c5 $yLN
dev Menb_n sg13_hv_nmos 0.5 0.5 1 $c6 $yLN
dev Mpd2 sg13_hv_nmos 0.5 0.5 1 $c7 $yLN 1
dev Msense sg13_hv_nmos 0.3 20 1 $c8 $yLN
set xLP [expr {$c7 + 0.59 + 0.9}]
set xLN [expr {$c8 + 10.34 + 0.9}]
foreach name {Mleak Marm Minv_p Mnor_p1 Mnor_p2 Menb_p Mpd1 Mpd3 Minv_n Mnor_n1 Mnor_n2 Menb_n Mpd2} {
    fatten $name
}
fatten Msense 0
box [expr {-$rN}]um [expr {$yLP - $R}]um ${xLP}um [expr {$yLP + $R}]um
sg13g2::nwell_draw
box [expr {-$rN}]um [expr {$yLN - $R}]um ${xLN}um [expr {$yLN + $R}]um
sg13g2::subconn_guard_draw

# ---------------------------------------------------------------- Rref
# Ten bars of 16.96 um in series, 169.6 squares, and a dummy bar at each end,
# on a substrate ring. The heads of the nine joints stand in for the 2.4
# squares taken off, so the bias current at tt stays within 0.1 % of that of
# one 172 um bar.
set pitch 1.48
set xr0 [expr {$xLN + 2.5}]           ;# left edge of the bars
set ytop [expr {$yLP + $R - 0.2}]      ;# top edge of the bars
box 0 0 0 0
magic::gencell sg13g2::rppd Rref w 1 l 16.96 m 1 nx 12 bar 0 guard 0
select cell Rref
set bb [box values]
set rw [expr {[lindex $bb 2] - [lindex $bb 0]}]
set rh [expr {[lindex $bb 3] - [lindex $bb 1]}]
set dx [expr {$xr0 - [lindex $bb 0]}]
set dy [expr {$ytop - [lindex $bb 3]}]
if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
select clear
set ybot [expr {$ytop - $rh}]
set hT [expr {$ytop - 0.19}]           ;# head pads
set hB [expr {$ybot + 0.19}]
proc bar {k} {
    global xr0 pitch
    return [expr {$xr0 + 0.5 + $k*$pitch}]
}
set rR [expr {[bar 11] + 0.5 + 1.0}]
set rL [expr {$xr0 - 1.0}]
box ${rL}um [expr {$ybot - 1.0}]um ${rR}um [expr {$ytop + 1.0}]um
sg13g2::subconn_guard_draw

# ---------------------------------------------------------------- Cy
set xC [expr {$c8 + 4.5}]
set yC [expr {$yLP - 1.0}]
place Cy cap_cmim $xC $yC w 6 l 6

# ---------------------------------------------------------------- channels
set xE [expr {-$rN - 5.5}]            ;# port ends
set tVdd [expr {-$rN - 1.5}]
set tVss [expr {-$rN - 2.3}]
set tVbp [expr {-$rN - 3.1}]
set tNd [expr {-$rN - 3.9}]
set tRs [bar 10]
# Above the PMOS mirror
set bRs [expr {$yP + $R + 1.2}]
set bVdd [expr {$bRs + $P}]
# Between the mirror and the pair
set mVbp [expr {$yP - $R - 1.2}]
set mNd [expr {$mVbp - $P}]
# Between the pair and the start-up
set lVss [expr {$yN - $R - 1.2}]
set lVdd [expr {$lVss - $P}]
# Between the start-up rows, from the top
set k 0
foreach net {vbp en nm y yb stg enb vbn nd} {
    set s($net) [expr {$yLP - $R - 1.2 - $k*$P}]
    incr k
}
# Below everything
set bVss [expr {min($yLN - $R - 1.2, $ybot - 2.2)}]

# ---------------------------------------------------------------- mirror wiring
dummy2bus Mdp1 $bRs
dummy2bus Mdp2 $bRs
foreach name {Mp2_1 Mp2_2 Mp2_3 Mp2_4} {
    sd2bus $name 0 $bRs
    g2bus $name 0 $mVbp
}
foreach name {Mp2_1 Mp2_2 Mp2_3 Mp2_4} {sd2bus $name 1 $mNd}
foreach name {Mp1_1 Mp1_2} {
    sd2bus $name 0 $bVdd
    sd2bus $name 1 $mVbp
    g2bus $name 0 $mVbp
}
# Well ties: rs on the outer and middle wells, vdd on the wells of Mp1
foreach {x y net} [list \
        [lindex $wells 0] $yP rs [lindex $wells 2] $yP vdd 0.0 [expr {$yP + $R}] rs \
        [lindex $wells 7] $yP vdd [lindex $wells 9] $yP rs] {
    ring13 $x $y
    cut via3 m3 m4 $x $y
    stub $x $y [expr {$net eq "rs" ? $bRs : $bVdd}]
}
bus $bRs [lindex $wells 0] $tRs
bus $bVdd $xE [lindex $wells 7]
bus $mVbp $xE [gx Mp2_4 0]
bus $mNd $tNd [sx Mp2_4 1]

# ---------------------------------------------------------------- pair wiring
dummy2bus Mdn1 $lVss
dummy2bus Mdn2 $lVss
foreach name {Mn1_1 Mn1_2 Mn2_1 Mn2_2} {
    sd2bus $name 0 $lVss
    g2bus $name 0 $mNd
}
sd2bus Mn1_1 1 $mVbp
sd2bus Mn1_2 1 $mVbp
sd2bus Mn2_1 1 $mNd
sd2bus Mn2_2 1 $mNd
foreach x [list [expr {-$rN}] $rN] {
    ring13 $x $yN
    cut via3 m3 m4 $x $yN
    stub $x $yN $lVss
}
bus $lVss $xE $rN

# ---------------------------------------------------------------- start-up wiring
# PMOS row: vdd up, the rest down into the channel
sd2bus Mpn 0 $lVdd
foreach name {Mleak Marm Minv_p Mnor_p1 Menb_p Mpd1} {tsd2bus $name 0 $lVdd}
tg2bus Mleak $lVdd
sd2bus Mpn 1 $s(vbn)
g2bus Mpn 0 $s(vbp)
tsd2bus Mleak 1 $s(y)
tsd2bus Marm 1 $s(y)
tg2bus Marm $s(en)
tsd2bus Minv_p 1 $s(yb)
tg2bus Minv_p $s(y)
tsd2bus Mnor_p1 1 $s(nm)
tg2bus Mnor_p1 $s(yb)
tsd2bus Mnor_p2 0 $s(nm)
tsd2bus Mnor_p2 1 $s(stg)
tg2bus Mnor_p2 $s(enb)
tsd2bus Menb_p 1 $s(enb)
tg2bus Menb_p $s(en)
tsd2bus Mpd1 1 $s(vbp)
tg2bus Mpd1 $s(en)
ring13 [expr {$c0 - 1.19 - 0.9}] [expr {$yLP + $R}]
cut via3 m3 m4 [expr {$c0 - 1.19 - 0.9}] [expr {$yLP + $R}]
stub [expr {$c0 - 1.19 - 0.9}] [expr {$yLP + $R}] $lVdd

# NMOS row: vss down, the rest up into the channel
sd2bus Mnn 0 $bVss
sd2bus Mkick 0 $s(vbp)
foreach name {Mpd3 Minv_n Mnor_n1 Mnor_n2 Menb_n Mpd2} {tsd2bus $name 0 $bVss}
sd2bus Mnn 1 $s(vbn)
g2bus Mnn 0 $s(vbn)
tsd2bus Mpd3 1 $s(vbn)
tg2bus Mpd3 $s(enb)
sd2bus Mkick 1 $s(nd)
g2bus Mkick 0 $s(stg)
tsd2bus Minv_n 1 $s(yb)
tg2bus Minv_n $s(y)
tsd2bus Mnor_n1 1 $s(stg)
tg2bus Mnor_n1 $s(yb)
tsd2bus Mnor_n2 1 $s(stg)
tg2bus Mnor_n2 $s(enb)
tsd2bus Menb_n 1 $s(enb)
tg2bus Menb_n $s(en)
tsd2bus Mpd2 1 $s(nd)
tg2bus Mpd2 $s(enb)
tsd2bus Msense 0 $s(y)
tsd2bus Msense 1 $bVss
# Msense's gate pad runs its whole length: take it near the drain end
set xg [expr {$c8 - 8.0}]
set yg [gy Msense 1]
cut via2 m2 m3 $xg $yg
rect m3 [expr {$xg-0.25}] [expr {$yg-0.15}] [expr {$xg+0.25}] [expr {$yg+0.15}]
cut via3 m3 m4 $xg $yg
stub $xg $yg $s(nd)
ring13 [expr {$c0 - 1.19 - 0.9}] [expr {$yLN - $R}]
cut via3 m3 m4 [expr {$c0 - 1.19 - 0.9}] [expr {$yLN - $R}]
stub [expr {$c0 - 1.19 - 0.9}] [expr {$yLN - $R}] $bVss

# ---------------------------------------------------------------- Cy wiring
# Bottom plate (y) through a Metal5 tab below it; top plate (vdd) leaves on
# TopMetal1 to the right and drops through TopVia1 to a Metal5 island.
set pl [expr {$xC - 3.6}]
set pr [expr {$xC + 3.6}]
set pb [expr {$yC - 3.6}]
set xt [expr {$pl + 1.0}]
rect m5 [expr {$xt-0.5}] [expr {$s(y)-0.3}] [expr {$xt+0.5}] [expr {$pb+0.1}]
cut via4 m4 m5 $xt [expr {$pb-0.6}]
stub $xt [expr {$pb-0.6}] $s(y)
rect m6 [expr {$pr-2.0}] [expr {$yC-1.0}] [expr {$pr+2.0}] [expr {$yC+1.0}]
rect m5 [expr {$pr+0.6}] [expr {$yC-1.0}] [expr {$pr+1.8}] [expr {$yC+2.2}]
rect via5 [expr {$pr+0.8}] [expr {$yC-0.4}] [expr {$pr+1.6}] [expr {$yC+0.4}]
cut via4 m4 m5 [expr {$pr+1.2}] [expr {$yC+1.6}]
stub [expr {$pr+1.2}] [expr {$yC+1.6}] $lVdd

# Start-up buses and the trunks that join them to the rows above
bus $lVdd $tVdd [bar 1]
bus $s(vbp) $tVbp [sx Mpd1 1]
bus $s(en) $xE [gx Mpd1 0]
bus $s(nm) [sx Mnor_p1 1] [sx Mnor_p2 0]
bus $s(y) [sx Mleak 1] $xt
bus $s(yb) [gx Minv_p 0] [gx Mnor_n1 0]
bus $s(stg) [gx Mkick 0] [sx Mnor_n2 1]
bus $s(enb) [gx Mpd3 0] [gx Mpd2 0]
bus $s(vbn) $xE [sx Mpd3 1]
bus $s(nd) $tNd $xg
bus $bVss $tVss [expr {$rR}]
foreach {x ya yb} [list $tVdd $bVdd $lVdd $tVss $lVss $bVss $tVbp $mVbp $s(vbp) $tNd $mNd $s(nd)] {
    stub $x $ya $yb
    cut via3 m3 m4 $x $ya
}

# ---------------------------------------------------------------- Rref wiring
# Joints on Metal3 at the heads: bottoms 1-2, 3-4 .. 9-10, tops 2-3 .. 8-9
for {set k 1} {$k <= 10} {incr k} {
    cut via2 m2 m3 [bar $k] $hT
    cut via2 m2 m3 [bar $k] $hB
}
for {set k 1} {$k < 10} {incr k 2} {bus $hB [bar $k] [bar [expr {$k+1}]]}
for {set k 2} {$k < 10} {incr k 2} {bus $hT [bar $k] [bar [expr {$k+1}]]}
# Bar 1 to vdd above, bar 10 to rs on its trunk from the top channel
cut via3 m3 m4 [bar 1] $hT
stub [bar 1] $hT $lVdd
cut via3 m3 m4 $tRs $hT
stub $tRs $hT $bRs
# Dummy bars: both heads to vss below
foreach k {0 11} {
    up24 [bar $k] $hT
    up24 [bar $k] $hB
    stub [bar $k] $hT $bVss
}
ring13 [expr {([bar 5] + [bar 6]) / 2.0}] [expr {$ybot - 1.0}]
cut via3 m3 m4 [expr {([bar 5] + [bar 6]) / 2.0}] [expr {$ybot - 1.0}]
stub [expr {([bar 5] + [bar 6]) / 2.0}] [expr {$ybot - 1.0}] $bVss

# ---------------------------------------------------------------- ports
pin vdd m3 $xE [expr {$bVdd-0.15}] [expr {$xE+0.5}] [expr {$bVdd+0.15}]
pin vbp m3 $xE [expr {$mVbp-0.15}] [expr {$xE+0.5}] [expr {$mVbp+0.15}]
pin vss m3 $xE [expr {$lVss-0.15}] [expr {$xE+0.5}] [expr {$lVss+0.15}]
pin en m3 $xE [expr {$s(en)-0.15}] [expr {$xE+0.5}] [expr {$s(en)+0.15}]
pin vbn m3 $xE [expr {$s(vbn)-0.15}] [expr {$xE+0.5}] [expr {$s(vbn)+0.15}]

select top cell
gds write $out/bias_gen.gds

# Add one EXTBlock over all twelve bars, 0.18 um outside their poly
gds_add_boxes $out/bias_gen.gds bias_gen 111 [list [list [expr {$xr0 - 0.18}] [expr {$ybot - 0.18}] [expr {$xr0 + $rw + 0.18}] [expr {$ytop + 0.18}]]]
quit -noprompt
