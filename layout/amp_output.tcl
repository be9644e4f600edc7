# amp_output layout

set out $env(LAYOUT_OUT)
units microns
snap internal
drc off
load amp_output -silent
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]
# Metal3 horizontal and Metal4 vertical as in draw.tcl; Metal5 and TopMetal1 only at the Miller plates

# ---------------------------------------------------------------- devices
# Second stage: Mcs 24u/2u as 4 fingers of 6u, Mload 72u/2u as 6 fingers of 12u above it
set yN 0.0
set yP 14.39
dev Mcs sg13_hv_nmos 6 2 4 0.0 $yN
dev Mload sg13_hv_pmos 12 2 6 0.0 $yP

# Rz and its two dummies, one rppd array of three bars beside the stage
set xR 13.2
set pR 1.48                ;# bar pitch of the array
set yRb [expr {$yN - 4.02}]          ;# bottom contact row (out1 end)
set yRt [expr {$yRb + 22.48}]        ;# top contact row (zc end)
set bbR [place Rz rppd $xR [expr {($yRb + $yRt) / 2.0}] w 1 l 22 m 1 nx 3 bar 0 guard 0]

# Miller capacitor: the PCell stops at 30 um unless its limits are raised, and the
# kit's rules allow a single MIM of up to 5625 um2.
set xC0 17.4               ;# left edge of the bottom plate
set yC0 -5.9
set sC 37.7                ;# bottom plate (Metal5), MIM 36.5 um
place Cc cap_cmim [expr {$xC0 + $sC / 2}] [expr {$yC0 + $sC / 2}] w 36.5 l 36.5 wmax 36.5 lmax 36.5

# ---------------------------------------------------------------- rings
# Substrate ring round Mcs on vss
set rN 6.11
set rNt [expr {$yN + 4.57}]
set rNb [expr {$yN - 5.5}]
box [expr {-$rN}]um ${rNb}um ${rN}um ${rNt}um
sg13g2::subconn_guard_draw
# N-well ring round Mload on vdd
set rP 9.11
set rPt [expr {$yP + 7.82}]
set rPb [expr {$yP - 7.82}]
rect nwell [expr {-$rP}] $rPb $rP $rPt
box [expr {-$rP}]um ${rPb}um ${rP}um ${rPt}um
sg13g2::nwell_draw

# ---------------------------------------------------------------- buses
set xL -10.6               ;# left edge, ports
set xE [expr {$xC0 + $sC}]           ;# right edge
set bVdd [expr {$yP + 7.0}]
set bVbp [gy Mload 1]
set bOut [expr {$yN + 3.9}]
set bOut1 [gy Mcs -1]
set bVss [expr {$yRb - 0.8}]

# Load: sources up to vdd, gates on vbp, drains down to out
foreach k {0 2 4 6} {sd2bus Mload $k $bVdd}
for {set j 0} {$j < 6} {incr j} {cut via2 m2 m3 [gx Mload $j] $bVbp}
foreach k {1 3 5} {sd2bus Mload $k $bOut}
bus $bVdd $xL $rP
bus $bVbp $xL [gx Mload 5]
ring13 -$rP $bVdd

# Stage: drains up to out, gates on out1, sources down to vss
foreach k {1 3} {sd2bus Mcs $k $bOut}
for {set j 0} {$j < 4} {incr j} {cut via2 m2 m3 [gx Mcs $j] $bOut1}
foreach k {0 2 4} {sd2bus Mcs $k $bVss}
bus $bVss $xL [expr {$xR + $pR}]
ring13 -$rN $bVss
ring13 $rN $bVss

# ---------------------------------------------------------------- Rz
# out1 end up to the gate line, dummies on vss at both ends
up24 $xR $yRb
stub $xR $yRb $bOut1
bus $bOut1 $xL $xR
foreach x [list [expr {$xR - $pR}] [expr {$xR + $pR}]] {
    up24 $x $yRt
    up24 $x $yRb
    stub $x $yRt $bVss
}
# zc end: up to a Metal5 island, through TopVia1 onto a TopMetal1 strap to the top plate
set xV [expr {$xR + 0.9}]
up24 $xR $yRt
cut via4 m4 m5 $xR $yRt
rect m5 [expr {$xR - 0.25}] [expr {$yRt - 0.5}] [expr {$xV + 0.5}] [expr {$yRt + 0.5}]
rect via5 [expr {$xV - 0.4}] [expr {$yRt - 0.4}] [expr {$xV + 0.4}] [expr {$yRt + 0.4}]
rect m6 [expr {$xV - 1.0}] [expr {$yRt - 1.0}] [expr {$xC0 + 2.0}] [expr {$yRt + 1.0}]

# ---------------------------------------------------------------- out
# out bus under Rz to a Metal5 tab on the bottom plate, and on to the right edge
set xT [expr {$xC0 - 0.6}]
bus $bOut [sx Mload 1] $xE
cut via3 m3 m4 $xT $bOut
cut via4 m4 m5 $xT $bOut
rect m5 [expr {$xT - 0.4}] [expr {$bOut - 0.6}] [expr {$xC0 + 0.5}] [expr {$bOut + 0.6}]

# ---------------------------------------------------------------- ports
# Pins over the bus ends, which stand 0.25 um past xL and xE
foreach {name y} [list vdd $bVdd vbp $bVbp out1 $bOut1 vss $bVss] {
    pin $name m3 [expr {$xL-0.25}] [expr {$y-0.15}] [expr {$xL+0.25}] [expr {$y+0.15}]
}
pin out m3 [expr {$xE-0.25}] [expr {$bOut-0.15}] [expr {$xE+0.25}] [expr {$bOut+0.15}]

select top cell

gds write $out/amp_output.gds

# EXTBlock over the resistor array, 0.18 um round its poly
lassign $bbR x1 y1 x2 y2
gds_add_boxes $out/amp_output.gds amp_output 111 [list [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]]]
quit -noprompt
