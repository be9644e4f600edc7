# readback_buf layout

set out $env(LAYOUT_OUT)
units microns
snap internal
drc off
load readback_buf -silent
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# Metal3 runs horizontal and Metal4 vertical; TopMetal1 and Metal5 only at the capacitor.

# A 0.5 um gate's pad is too small for a via2 patch beside the stripes, so its
# Metal2 is drawn 0.24 um further out on both sides (which also
# gives the unused pad its minimum area), and the via sits on that extension.
proc pads05 {name} {
    global D
    set x [gx $name 0]
    foreach dir {1 -1} {
        set y1 [expr {$D($name,cy) + $dir * 0.575}]
        set y2 [expr {$D($name,cy) + $dir * 1.1}]
        rect m2 [expr {$x-0.14}] [expr {min($y1,$y2)}] [expr {$x+0.14}] [expr {max($y1,$y2)}]
    }
}
proc g05 {name dir} {
    global D
    set x [gx $name 0]
    set y [expr {$D($name,cy) + $dir * 0.85}]
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect m3 [expr {$x-0.25}] [expr {$y-0.15}] [expr {$x+0.25}] [expr {$y+0.15}]
    cut via3 m3 m4 $x $y
    return $y
}
proc g05bus {name ybus} {
    global D
    set y [g05 $name [expr {$ybus > $D($name,cy) ? 1 : -1}]]
    stub [gx $name 0] $y $ybus
}

# ---------------------------------------------------------------- rows
set P 0.8
set yA 0.0
set yB -10.6
set yC -24.2
set yD -33.1
set yCs -37.1

# Input row: d rd_a fb rd_b d, 4u/2u units, drain switches at both ends
dev Msel_ap sg13_hv_pmos 1 0.5 1 -13.0 $yA
dev Mdp1 sg13_hv_pmos 4 2 1 -9.2 $yA
dev Mrd_a sg13_hv_pmos 4 2 1 -4.6 $yA
dev Mfb sg13_hv_pmos 4 2 1 0.0 $yA
dev Mrd_b sg13_hv_pmos 4 2 1 4.6 $yA
dev Mdp2 sg13_hv_pmos 4 2 1 9.2 $yA
dev Msel_bp sg13_hv_pmos 1 0.5 1 13.0 $yA 1

# PMOS bias row and the second stage's source
dev Mref sg13_hv_pmos 2 2 1 -15.0 $yB
dev Mpd sg13_hv_pmos 2 2 1 -11.0 $yB
dev Mpd_pb sg13_hv_pmos 1 0.5 1 -7.5 $yB
dev Mtail sg13_hv_pmos 2 2 2 -2.5 $yB
dev Mout sg13_hv_pmos 6 2 6 10.5 $yB

# Mirror load: D d o D, 4u/8u units
dev Mdn1 sg13_hv_nmos 4 8 1 -13.8 $yC
dev Mload_d sg13_hv_nmos 4 8 1 -4.6 $yC
dev Mload_o sg13_hv_nmos 4 8 1 4.6 $yC
dev Mdn2 sg13_hv_nmos 4 8 1 13.8 $yC

# NMOS bias, clamps, drain switches and the common source
dev Mref_en sg13_hv_nmos 1 0.5 1 -17.0 $yD
dev Mnd sg13_hv_nmos 2 4 1 -13.4 $yD
dev Mnm sg13_hv_nmos 2 4 1 -8.2 $yD
dev Mpd_nb sg13_hv_nmos 1 0.5 1 -3.6 $yD
dev Mtail_off sg13_hv_nmos 1 0.5 1 -1.2 $yD
dev Mda_off sg13_hv_nmos 1 0.5 1 1.2 $yD
dev Msel_an sg13_hv_nmos 1 0.5 1 3.6 $yD
dev Msel_bn sg13_hv_nmos 1 0.5 1 6.0 $yD
dev Mdb_off sg13_hv_nmos 1 0.5 1 8.4 $yD
dev Mout1_off sg13_hv_nmos 1 0.5 1 10.8 $yD
dev Mcs sg13_hv_nmos 10 1 2 15.8 $yCs

# Nulling resistor between two dummies, and Cc as four 15.8 um units
set yR -19.0
set xRz 27.0
set xRd1 25.2
set xRd2 28.8
foreach {name x} [list Rdum_1 $xRd1 Rz $xRz Rdum_2 $xRd2] {
    place $name rppd $x $yR w 1 l 38 m 1 nx 1 bar 0 guard 0
}
set rEnd 19.24             ;# end contacts of a 38 um rppd, from its centre
set xC1 40.0
set xC2 58.0
set yC1 -10.0
set yC2 -28.0
set n 0
foreach y [list $yC1 $yC2] {
    foreach x [list $xC1 $xC2] {
        incr n
        place Cc_$n cap_cmim $x $y w 15.8 l 15.8
    }
}

# ---------------------------------------------------------------- wells and rings
# PMOS rows in one n-well on vdd
set wL -18.0
set wR 19.4
set wT [expr {$yA + 3.82}]
set wB [expr {$yB - 4.82}]
rect nwell $wL $wB $wR $wT
box ${wL}um ${wB}um ${wR}um ${wT}um
sg13g2::nwell_draw
# NMOS rows in a substrate ring on vss
set sL -19.4
set sR 19.4
set sT -19.6
set sB [expr {$yCs - 6.4}]
box ${sL}um ${sB}um ${sR}um ${sT}um
sg13g2::subconn_guard_draw
# Resistors in their own substrate ring
set rL 23.8
set rR 30.2
set rT [expr {$yR + 20.5}]
set rB [expr {$yR - 20.5}]
box ${rL}um ${rB}um ${rR}um ${rT}um
sg13g2::subconn_guard_draw

# ---------------------------------------------------------------- tracks
set xE -24.6               ;# left edge, where the ports are
set yTop 5.9
set yBot [expr {$sB - 0.5}]
set tVdd 5.0
set abTail -3.2
set abDr -4.0
set abMir -4.8
set abOut -5.6
set abOut1 -6.4
set abEn -7.2
set bcVdd -16.2
set bcPb -17.0
set bcVbp -17.8
set bcRef -18.6
set bcMir -20.6
set bcOut1 -21.4
set cdVss -27.2
set cdRef -28.0
set cdNb -28.8
set cdPb -29.6
set cdTail -30.4
set cdDra -31.2
set btEnn -34.8
set btEn -35.6
set btSela -36.4
set btSelb -37.2
set cdDrb $cdRef
set cdOut1 $cdNb
set cdOut $cdPb

# Trunks: left of the rows, and between the rows and the resistors
set kRef -20.6
set kPb -21.4
set kTail -22.2
set kDra -23.0
set kEn -23.8
set kDrb 20.6
set kOut1 21.4
set kMir 22.2
set kOut 23.0

# ---------------------------------------------------------------- input row
dummy2bus Mdp1 $tVdd
dummy2bus Mdp2 $tVdd
bus $tVdd $xE [sx Mdp2 1]
ring13 -17.0 $wT
cut via3 m3 m4 -17.0 $wT
stub -17.0 $wT $tVdd

foreach d {Msel_ap Msel_bp Mpd_pb Mref_en Mpd_nb Mtail_off Mda_off Msel_an Msel_bn Mdb_off Mout1_off} {pads05 $d}

# FG gates and the PMOS switch gates leave straight up on Metal4 to the top edge
foreach {dev net} {Mrd_a fg_a Mrd_b fg_b Msel_ap sel_a_n Msel_bp sel_b_n} {
    set x [gx $dev 0]
    if {$D($dev,w) < 2} {
        set y [g05 $dev 1]
    } else {
        set y [gy $dev 1]
        cut via2 m2 m3 $x $y
        rect m3 [expr {$x-0.25}] [expr {$y-0.15}] [expr {$x+0.25}] [expr {$y+0.15}]
        cut via3 m3 m4 $x $y
    }
    rect m4 [expr {$x-0.15}] $y [expr {$x+0.15}] $yTop
    pin $net m4 [expr {$x-0.15}] [expr {$yTop-0.5}] [expr {$x+0.15}] $yTop
}

foreach d {Mrd_a Mfb Mrd_b} {sd2bus $d 0 $abTail}
sd2bus Mrd_a 1 $abDr
sd2bus Mrd_b 1 $abDr
sd2bus Mfb 1 $abMir
g2bus Mfb 0 $abOut
sd2bus Msel_ap 1 $abDr
sd2bus Msel_ap 0 $abOut1
sd2bus Msel_bp 1 $abDr
sd2bus Msel_bp 0 $abOut1

# ---------------------------------------------------------------- PMOS bias row
sd2bus Mtail 1 $abTail
foreach k {1 3 5} {sd2bus Mout $k $abOut}
g05bus Mpd_pb $abEn

foreach {d k} {Mref 0 Mpd 0 Mpd_pb 0 Mtail 0 Mtail 2 Mout 0 Mout 2 Mout 4 Mout 6} {sd2bus $d $k $bcVdd}
foreach j {0 1} {g2bus Mtail $j $bcPb}
foreach j {0 1 2 3 4 5} {g2bus Mout $j $bcPb}
g2bus Mpd 0 $bcPb
sd2bus Mpd 1 $bcPb
sd2bus Mpd_pb 1 $bcPb
g2bus Mref 0 $bcVbp
sd2bus Mref 1 $bcRef
ring13 -17.0 $wB
cut via3 m3 m4 -17.0 $wB
stub -17.0 $wB $bcVdd

# ---------------------------------------------------------------- mirror load
sd2bus Mload_d 1 $bcMir
g2bus Mload_d 0 $bcMir
g2bus Mload_o 0 $bcMir
sd2bus Mload_o 1 $bcOut1
sd2bus Mload_d 0 $cdVss
sd2bus Mload_o 0 $cdVss
dummy2bus Mdn1 $cdVss
dummy2bus Mdn2 $cdVss

# ---------------------------------------------------------------- NMOS row
foreach {d k} {Mnd 0 Mnm 0 Mpd_nb 1 Mtail_off 1 Mda_off 1 Mdb_off 1 Mout1_off 1 Mcs 0 Mcs 2} {sd2bus $d $k $cdVss}
sd2bus Mref_en 0 $cdRef
sd2bus Mref_en 1 $cdNb
sd2bus Mnd 1 $cdNb
g2bus Mnd 0 $cdNb
g2bus Mnm 0 $cdNb
sd2bus Mpd_nb 0 $cdNb
sd2bus Mnm 1 $cdPb
sd2bus Mtail_off 0 $cdTail
sd2bus Mda_off 0 $cdDra
sd2bus Msel_an 0 $cdDra
sd2bus Msel_an 1 $cdOut1
sd2bus Msel_bn 0 $cdOut1
sd2bus Msel_bn 1 $cdDrb
sd2bus Mdb_off 0 $cdDrb
sd2bus Mout1_off 0 $cdOut1
sd2bus Mcs 1 $cdOut
foreach j {0 1} {g2bus Mcs $j $cdOut1}

foreach d {Mpd_nb Mtail_off Mda_off Mdb_off Mout1_off} {g05bus $d $btEnn}
g05bus Mref_en $btEn
g05bus Msel_an $btSela
g05bus Msel_bn $btSelb
ring13 $sL $cdVss
ring13 $sR $cdVss

# ---------------------------------------------------------------- buses and trunks
bus $abTail $kTail [sx Mrd_b 0]
bus $abDr $kDra [sx Mrd_a 1]
bus $abDr [sx Mrd_b 1] $kDrb
bus $abMir [sx Mfb 1] $kMir
bus $abOut [gx Mfb 0] $kOut
bus $abOut1 [sx Msel_ap 0] $kOut1
bus $abEn $kEn [gx Mpd_pb 0]
bus $bcVdd -17.0 [sx Mout 6]
bus $bcPb $kPb [gx Mout 5]
bus $bcVbp $xE [gx Mref 0]
bus $bcRef $kRef [sx Mref 1]
bus $bcMir [gx Mload_d 0] $kMir
bus $bcOut1 [sx Mload_o 1] $kOut1
bus $cdVss $xE $rL
bus $cdRef $kRef [sx Mref_en 0]
bus $cdDrb [sx Msel_bn 1] $kDrb
bus $cdNb [sx Mref_en 1] [sx Mpd_nb 0]
bus $cdOut1 [sx Msel_an 1] $kOut1
bus $cdPb $kPb [sx Mnm 1]
bus $cdOut [sx Mcs 1] [expr {$xC1 - 9.0}]
bus $cdTail $kTail [sx Mtail_off 0]
bus $cdDra $kDra [sx Msel_an 0]
bus $btEnn $xE [gx Mout1_off 0]
bus $btEn $xE [gx Mref_en 0]
bus $btSela $xE [gx Msel_an 0]
bus $btSelb $xE [gx Msel_bn 0]

trunk $kRef $bcRef $cdRef
trunk $kPb $bcPb $cdPb
trunk $kTail $abTail $cdTail
trunk $kDra $abDr $cdDra
trunk $kEn $abEn $btEn
trunk $kDrb $abDr $cdDrb
trunk $kOut1 [expr {$yR + $rEnd}] $abOut1 $bcOut1 $cdOut1
trunk $kMir $abMir $bcMir
trunk $kOut $abOut $cdOut
rect m4 [expr {$kOut-0.15}] $yBot [expr {$kOut+0.15}] $cdOut

# ---------------------------------------------------------------- resistors
# Rz: out1 at the top end, zc at the bottom end
up24 $xRz [expr {$yR + $rEnd}]
bus [expr {$yR + $rEnd}] $kOut1 $xRz
set yZ [expr {$yR - $rEnd}]
up24 $xRz $yZ
cut via4 m4 m5 $xRz $yZ
rect m5 [expr {$xRz-0.3}] [expr {$yZ-0.6}] [expr {$xRz+2.2}] [expr {$yZ+0.6}]
rect via5 [expr {$xRz+1.0}] [expr {$yZ-0.4}] [expr {$xRz+1.8}] [expr {$yZ+0.4}]
# Dummy ends strapped on Metal1 to their ring
foreach x [list $xRd1 $xRd2] {
    rect m1 [expr {$x-0.3}] [expr {$yR + 19.1}] [expr {$x+0.3}] [expr {$rT+0.08}]
    rect m1 [expr {$x-0.3}] [expr {$rB-0.08}] [expr {$x+0.3}] [expr {$yR - 19.1}]
}
ring13 $rL $cdVss

# ---------------------------------------------------------------- capacitor
# Bottom plates (Metal5) on rb_out, joined in the gaps
foreach y [list $yC1 $yC2] {rect m5 [expr {$xC1+8.4}] [expr {$y-2.0}] [expr {$xC2-8.4}] [expr {$y+2.0}]}
foreach x [list $xC1 $xC2] {rect m5 [expr {$x-2.0}] [expr {$yC2+8.4}] [expr {$x+2.0}] [expr {$yC1-8.4}]}
set xV [expr {$xC1 - 9.0}]
cut via3 m3 m4 $xV $cdOut
cut via4 m4 m5 $xV $cdOut
rect m5 [expr {$xV-0.15}] [expr {$cdOut-0.3}] [expr {$xC1-8.0}] [expr {$cdOut+0.3}]
# Top plates (TopMetal1) on zc, joined in the gaps and brought to Rz
foreach y [list $yC1 $yC2] {rect m6 [expr {$xC1+7.6}] [expr {$y-1.0}] [expr {$xC2-7.6}] [expr {$y+1.0}]}
foreach x [list $xC1 $xC2] {rect m6 [expr {$x-1.0}] [expr {$yC2+7.6}] [expr {$x+1.0}] [expr {$yC1-7.6}]}
rect m6 [expr {$xRz+0.4}] [expr {$yZ-1.0}] [expr {$xC1-5.7}] [expr {$yZ+1.0}]
rect m6 [expr {$xC1-7.7}] [expr {$yZ-1.0}] [expr {$xC1-5.7}] [expr {$yC2-7.0}]

# ---------------------------------------------------------------- ports
foreach {net y} [list vdd $tVdd vbp $bcVbp vss $cdVss en_n $btEnn en $btEn sel_a $btSela sel_b $btSelb] {
    pin $net m3 [expr {$xE-0.25}] [expr {$y-0.15}] [expr {$xE+0.25}] [expr {$y+0.15}]
}
pin rb_out m4 [expr {$kOut-0.15}] $yBot [expr {$kOut+0.15}] [expr {$yBot+0.5}]

select top cell
gds write $out/readback_buf.gds

# Add EXTBlock over each resistor, on the outline of its pSD (0.18 um beyond the poly)
set boxes {}
foreach x [list $xRd1 $xRz $xRd2] {
    lappend boxes [list [expr {$x-0.68}] [expr {$yR-19.61}] [expr {$x+0.68}] [expr {$yR+19.61}]]
}
gds_add_boxes $out/readback_buf.gds readback_buf 111 $boxes
quit -noprompt
