# trimbuf_analog floor plan

set out $env(LAYOUT_OUT)
units microns
snap internal
drc off
source [file join [file dirname [info script]] draw.tcl]

# Read the drawn blocks as they are, keeping the layers that Magic does not know
gds readonly true
gds rescale false
foreach cell {trim_core amp_output bias_gen readback_buf window_cmp window_cmp_cal level_up cal_switch} {
    gds read [file join $out $cell.gds]
}
load trimbuf_analog -silent
box 0 0 0 0

# ---------------------------------------------------------------- pins of the blocks
# Each block's pins in its own coordinates, as its script draws them
array set P {
    trim_core,vdd {-19.25 9.02}    trim_core,inp {-19.25 -25.46}   trim_core,vss {-19.25 -49.04}
    trim_core,vbp {19.25 9.82}     trim_core,inm {19.25 -26.26}
    readback_buf,vdd {-24.6 5.0}   readback_buf,vbp {-24.6 -17.8}  readback_buf,vss {-24.6 -27.2}
    readback_buf,en_n {-24.6 -34.8} readback_buf,en {-24.6 -35.6}
    readback_buf,sel_a {-24.6 -36.4} readback_buf,sel_b {-24.6 -37.2}
    readback_buf,sel_a_n {-13.0 5.65} readback_buf,sel_b_n {13.0 5.65}
    readback_buf,fg_a {-4.6 5.65}  readback_buf,fg_b {4.6 5.65}    readback_buf,rb_out {23.0 -43.75}
    amp_output,vdd {-10.6 21.39}   amp_output,vbp {-10.6 20.61}    amp_output,out1 {-10.6 -3.22}
    amp_output,vss {-10.6 -4.82}   amp_output,out {55.1 3.9}
    bias_gen,vdd {-34.74 3.87}     bias_gen,vbp {-34.74 -3.07}     bias_gen,vss {-34.74 -10.01}
    bias_gen,en {-34.74 -17.75}
    window_cmp,vdd {-33.0 5.3}     window_cmp,en {-33.0 4.5}       window_cmp,vbp {-33.0 3.7}
    window_cmp,in {-33.0 -14.04}   window_cmp,ref {-33.0 -14.84}   window_cmp,vss {-33.0 -22.68}
    window_cmp,vddd {33.0 5.3}     window_cmp,cmp {33.0 -3.7}
    window_cmp_cal,vdd {-33.0 5.3} window_cmp_cal,en {-33.0 4.5}   window_cmp_cal,vbp {-33.0 3.7}
    window_cmp_cal,in {-33.0 -10.29} window_cmp_cal,ref {-33.0 -11.09} window_cmp_cal,vss {-33.0 -18.93}
    window_cmp_cal,vddd {33.0 5.3} window_cmp_cal,cmp {33.0 -3.7}
    level_up,vddd {-9.1 -4.35}     level_up,vdd {-9.1 7.9}         level_up,vss {-9.1 -2.3}
    level_up,a {-9.1 -3.05}        level_up,y {5.97 1.8}           level_up,yb {5.97 3.75}
    cal_switch,gate {-3.4 0.0}     cal_switch,vdd {20.6 16.02}     cal_switch,inm {20.6 8.8}
    cal_switch,open {20.6 8.2}     cal_switch,vss {20.6 0.0}       cal_switch,open_n {20.6 -8.2}
    cal_switch,inp {20.6 -8.8}
}

# Place a block by its origin, mirrored left to right if flip is 1, and remember where
proc block {name cell x y {flip 0}} {
    global B
    if {$flip} {set orient h} else {set orient 0}
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    select clear
    set B($name) [list $cell $x $y $flip]
}
# x and y of a placed block's pin
proc px {name pin} {
    global B P
    lassign $B($name) cell x y flip
    set dx [lindex $P($cell,$pin) 0]
    return [expr {$flip ? $x - $dx : $x + $dx}]
}
proc py {name pin} {
    global B P
    lassign $B($name) cell x y flip
    return [expr {$y + [lindex $P($cell,$pin) 1]}]
}

# Horizontal Metal3 and vertical Metal4 runs of width w, and a via3 where they join
proc hrun {y x1 x2 {w 0.3}} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    rect m3 $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]
}
proc vrun {x y1 y2 {w 0.3}} {
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    rect m4 [expr {$x-$w/2}] [expr {$y1-0.25}] [expr {$x+$w/2}] [expr {$y2+0.25}]
}
proc joint {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.15}] [expr {$x+0.25}] [expr {$y+0.15}]
    rect m4 [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# A block's pin to the vertical trunk at x, by Metal3 at the pin's height
proc tap {name pin x} {
    set y [py $name $pin]
    hrun $y [px $name $pin] $x
    joint $x $y
    return $y
}
# A trunk through the given heights, joined to a run at each, and a tap from each listed pin
proc net {x extra args} {
    set ys $extra
    foreach y $extra {joint $x $y}
    foreach {name pin} $args {lappend ys [tap $name $pin $x]}
    set ys [lsort -real $ys]
    vrun $x [lindex $ys 0] [lindex $ys end] [expr {$x == $::tVdd || $x == $::tVss ? 1.0 : 0.3}]
}

# ---------------------------------------------------------------- placement
# Right column: the core, the readback buffer under its FG plates, the window comparators.
# Left column, mirrored so that every pin faces the trunks between the columns: the
# recalibration comparator, the reference, the second stage and the level shifters.
block core trim_core 0 0
block switch cal_switch 27.65 -26.26
block readback readback_buf 0 -107.5
block cmp_hi window_cmp 0 -163.0
block cmp_lo window_cmp 0 -201.28
block cmp_cal window_cmp_cal -94.25 4.52 1
block bias bias_gen -96.24 -28.6 1
block out amp_output -71.85 -95.88 1
set shifters {shift_en shift_a shift_b shift_cal shift_open shift_tun_a shift_tun_b}
set k 0
foreach name $shifters {
    block $name level_up -67.22 [expr {-115.14 - 16.0 * $k}]
    incr k
}

# Macro outline
set xW -140.0
set xE 76.0
set yN 18.5
set yS -238.0

# ---------------------------------------------------------------- trunks
# Vertical Metal4 between the columns, one for each net; supplies 1 um wide
set tVdd -35.5
set tVss -37.5
set tVbp -39.0
set tInp -40.0
set tOut -41.0
set tRb -42.0
set tVthHi -43.0
set tVthLo -44.0
set tEn -45.0
set tEnN -46.0
set tSelA -47.0
set tSelAn -48.0
set tSelB -49.0
set tSelBn -50.0
set tCal -51.0
set tOpen -52.0
set tOpenN -53.0
set tTunA -54.0
set tTunB -55.0

# Runs over the top of both columns, to the switch and the core's right edge
set hVbp 11.2
set hInp 12.0
set hOpen 12.8
set hOpenN 13.6
set hVdd 14.4
set hVss 15.2
set hOut 16.0

# Risers beside the switch
set rInp 51.0
set rOpen 52.0
set rOpenN 53.0
set rVdd 54.0
set rVss 55.0

# ---------------------------------------------------------------- supplies
# The level shifters' own trunks on their left, joined to the main ones above them
set lVddd -81.0
set lVdd -82.5
set lVss -84.0
set yShiftVdd -103.5
set yShiftVss -104.6
set ylo {}
foreach name $shifters {
    tap $name vddd $lVddd
    lappend ylo [tap $name vdd $lVdd] [tap $name vss $lVss]
}
vrun $lVdd $yShiftVdd [lindex [lsort -real $ylo] 0]
vrun $lVss $yShiftVss [lindex [lsort -real $ylo] 0]
hrun $yShiftVdd $lVdd $tVdd 0.6
hrun $yShiftVss $lVss $tVss 0.6
joint $lVdd $yShiftVdd
joint $lVss $yShiftVss

net $tVdd [list $hVdd $yN $yShiftVdd] core vdd cmp_cal vdd bias vdd bias en out vdd \
    readback vdd cmp_hi vdd cmp_lo vdd
net $tVss [list $hVss $yN $yShiftVss] core vss cmp_cal vss bias vss out vss \
    readback vss cmp_hi vss cmp_lo vss

# vdd and vss to the switch over the top
foreach {h r t pin} [list $hVdd $rVdd $tVdd vdd $hVss $rVss $tVss vss] {
    hrun $h $t $r
    net $r [list $h] switch $pin
}

# vddd along the bottom: the shifters, the comparators' right edge and the recalibration
# comparator's left edge
set yVddd [expr {$yS + 2.0}]
set rVddd 38.0
set xVdddW -136.0
hrun $yVddd $xW $rVddd
vrun $lVddd $yVddd [py shift_en vddd]
joint $lVddd $yVddd
net $rVddd [list $yVddd] cmp_hi vddd cmp_lo vddd
net $xVdddW [list $yVddd] cmp_cal vddd

# ---------------------------------------------------------------- bias
# vbp to every block, and over the top to the core's right edge
set xVbpR [expr {[px core vbp] + 2.25}]
hrun [py core vbp] [px core vbp] $xVbpR
joint $xVbpR [py core vbp]
vrun $xVbpR [py core vbp] $hVbp
joint $xVbpR $hVbp
hrun $hVbp $tVbp $xVbpR
net $tVbp [list $hVbp] bias vbp cmp_cal vbp out vbp readback vbp cmp_hi vbp cmp_lo vbp

# ---------------------------------------------------------------- amplifier
# inp: the core, the recalibration comparator and, over the top, the switch
net $tInp [list $hInp $yN] core inp cmp_cal in
hrun $hInp $tInp $rInp
net $rInp [list $hInp] switch inp

# gate: the switch's output straight onto the core's inverting input
hrun [py core inm] [px core inm] [px switch gate]

# out1: down the core's trunk under the plate of cell a, then across to the second stage
set yOut1 [py out out1]
vrun -17.0 -50.2 $yOut1
joint -17.0 $yOut1
hrun $yOut1 -17.0 [px out out1]

# out: the second stage's left edge to the pin, and round the top to the recalibration
# comparator
set xOut -137.5
set yOutPin [py out out]
hrun $yOutPin $xW [px out out]
joint $xOut $yOutPin
vrun $xOut $yOutPin $hOut
joint $xOut $hOut
hrun $hOut $xOut $tOut
net $tOut [list $hOut] cmp_cal ref

# inm: the switch to the right edge
hrun [py switch inm] [px switch inm] $xE

# ---------------------------------------------------------------- FG nets
# Each top plate leaves on TopMetal1 straight down to the readback buffer's pin, with no
# other net on TopMetal1 or Metal5 near it, and drops through TopVia1 and via4 onto it.
foreach name {fg_a fg_b} {
    set x [px readback $name]
    set yp [py readback $name]
    set yv [expr {$yp + 2.35}]
    rect m6 [expr {$x-1.0}] [expr {$yv-1.2}] [expr {$x+1.0}] -86.78
    rect via5 [expr {$x-0.4}] [expr {$yv-0.4}] [expr {$x+0.4}] [expr {$yv+0.4}]
    rect m5 [expr {$x-0.6}] [expr {$yp-0.45}] [expr {$x+0.6}] [expr {$yv+0.6}]
    cut via4 m4 m5 $x $yp
    box [expr {$x-0.5}]um [expr {$yv+2.0}]um [expr {$x+0.5}]um [expr {$yv+3.0}]um
    label $name c m6
}

# cg: the bottom plates' join down to Metal5 and out to the right edge
set yCg -93.5
rect m5 -1.2 [expr {$yCg-0.6}] 1.2 -89.0
rect m5 -1.2 [expr {$yCg-0.6}] $xE [expr {$yCg+0.6}]

# ---------------------------------------------------------------- test mode
# Readback output down to the comparators and out to the right edge
set yRb [expr {[py readback rb_out] - 2.75}]
vrun [px readback rb_out] [py readback rb_out] $yRb
joint [px readback rb_out] $yRb
hrun $yRb $tRb $xE
net $tRb [list $yRb] cmp_hi in cmp_lo in
net $tVthHi [list $yS] cmp_hi ref
net $tVthLo [list $yS] cmp_lo ref

# Shifted controls
net $tEn {} shift_en y readback en cmp_hi en cmp_lo en
net $tEnN {} shift_en yb readback en_n
net $tSelA {} shift_a y readback sel_a
net $tSelB {} shift_b y readback sel_b
net $tCal {} shift_cal y cmp_cal en

# sel_a_n over the channel under the core to the readback buffer's top edge
set ySelAn -97.0
net $tSelAn [list $ySelAn] shift_a yb
hrun $ySelAn $tSelAn [px readback sel_a_n]
joint [px readback sel_a_n] $ySelAn
vrun [px readback sel_a_n] $ySelAn [py readback sel_a_n]

# sel_b_n under the readback buffer and up its right side, clear of both FG nets
set ySelBnS [expr {$yRb - 2.0}]
set ySelBnN -99.6
set xSelBn 70.0
net $tSelBn [list $ySelBnS] shift_b yb
hrun $ySelBnS $tSelBn $xSelBn
joint $xSelBn $ySelBnS
vrun $xSelBn $ySelBnS $ySelBnN
joint $xSelBn $ySelBnN
hrun $ySelBnN [px readback sel_b_n] $xSelBn
joint [px readback sel_b_n] $ySelBnN
vrun [px readback sel_b_n] $ySelBnN [py readback sel_b_n]

# open and open_n over the top to the switch
foreach {t h r pin} [list $tOpen $hOpen $rOpen open $tOpenN $hOpenN $rOpenN open_n] {
    if {$pin eq "open"} {set y [tap shift_open y $t]} else {set y [tap shift_open yb $t]}
    vrun $t $y $h
    joint $t $h
    hrun $h $t $r
    net $r [list $h] switch $pin
}

# Tunnelling gates down to the bottom edge
net $tTunA [list $yS] shift_tun_a y
net $tTunB [list $yS] shift_tun_b y

# ---------------------------------------------------------------- ports
# Supplies and INP on the top edge, the shifters' inputs, OUT and CMP_CAL on the left edge,
# INM, CG, RB_OUT and the window's outputs on the right edge, the thresholds and the
# tunnelling gates on the bottom edge
foreach {name x w} [list vdd $tVdd 1.0 vss $tVss 1.0 inp $tInp 0.3] {
    pin $name m4 [expr {$x-$w/2}] [expr {$yN-0.5}] [expr {$x+$w/2}] [expr {$yN+0.25}]
}
foreach {name x} [list vth_hi $tVthHi vth_lo $tVthLo tun_a $tTunA tun_b $tTunB] {
    pin $name m4 [expr {$x-0.15}] [expr {$yS-0.25}] [expr {$x+0.15}] [expr {$yS+0.5}]
}
foreach {pin name} {test_en shift_en sel_a shift_a sel_b shift_b cal shift_cal open shift_open
                    pulse_a shift_tun_a pulse_b shift_tun_b} {
    set y [py $name a]
    hrun $y $xW [px $name a]
    pin $pin m3 $xW [expr {$y-0.15}] [expr {$xW+0.5}] [expr {$y+0.15}]
}
hrun [py cmp_cal cmp] $xW [px cmp_cal cmp]
pin cmp_cal m3 $xW [expr {[py cmp_cal cmp]-0.15}] [expr {$xW+0.5}] [expr {[py cmp_cal cmp]+0.15}]
pin out m3 $xW [expr {$yOutPin-0.15}] [expr {$xW+0.5}] [expr {$yOutPin+0.15}]
pin vddd m3 $xW [expr {$yVddd-0.15}] [expr {$xW+0.5}] [expr {$yVddd+0.15}]
foreach {name y} [list cmp_hi [py cmp_hi cmp] cmp_lo [py cmp_lo cmp]] {
    hrun $y [px $name cmp] $xE
    pin $name m3 [expr {$xE-0.5}] [expr {$y-0.15}] $xE [expr {$y+0.15}]
}
pin inm m3 [expr {$xE-0.5}] [expr {[py switch inm]-0.15}] $xE [expr {[py switch inm]+0.15}]
pin rb_out m3 [expr {$xE-0.5}] [expr {$yRb-0.15}] $xE [expr {$yRb+0.15}]
pin cg m5 [expr {$xE-1.0}] [expr {$yCg-0.6}] $xE [expr {$yCg+0.6}]

# Mark the supplies and the analog pins for the LEF
foreach {name use} {vdd power vddd power vss ground inp analog inm analog out analog cg analog
                    rb_out analog vth_hi analog vth_lo analog tun_a signal tun_b signal} {
    findlabel $name
    port use $use
}

select top cell
gds write $out/trimbuf_analog.gds
lef write $out/trimbuf_analog.lef -hide
quit -noprompt
