# ------------------------------------------------------------------
# core.tcl  drawn core: beta-multiplier, start-up and trim array
# ------------------------------------------------------------------
# make layout runs it in batch with CORE_GDS set, which writes that GDS
# and quits; without CORE_GDS the drawn core stays open in Magic.
#
# Every device is a kit generator cell. Lengths are in um. Wires run
# M1 for gates and straps, M2 vertical stubs, M3 horizontal tracks and
# M4 for the few long links, so a stub crosses any track but its own.

# ------------------------------------------------------------------
# Sizes, from cells/bmult.sp, cells/startup.sp and cells/trim_array.sp
# ------------------------------------------------------------------

set MN_W        1.2     ;# Mn1 and Mn2 unit
set MN_L        4
set MN1_UNITS   3
set MN2_UNITS   14
set MP_FINGER_W 4       ;# Mp1 and Mp2, each MP_FINGERS fingers
set MP_L        4
set MP_FINGERS  6
set MC1_W       10      ;# Mn1's stacked diode
set MC1_L       0.5
set MC2_W       8       ;# Mn2's cascode
set MC2_L       0.3
set MC_FINGERS  4
set PULL_W      0.15
set PULL_L      20
set SENSE_W     1.2
set SENSE_L     4
set START_W     0.5
set START_L     2
set SW_W        40      ;# trim switch
set SW_L        0.13
set SW_FINGERS  8
set RES_W       2       ;# rppd units
set RES_BASE_L  19.5
set RES_LSB_L   1.84
set BASE_UNITS  6

# ------------------------------------------------------------------
# Floorplan, bottom to top
# ------------------------------------------------------------------

set WIRE1   0.26        ;# M1 width, below the wide-metal rule
set WIRE    0.3         ;# M2 to M4 width
set VIA     0.3         ;# via pad

set Y_SW    4.5         ;# switch row, S/D contact centre line
set Y_TIE1  8.8         ;# substrate tie above the switches
set Y_CH    10.0        ;# lowest channel track
set CH_STEP 0.6
set Y_LSB   18.5        ;# LSB row 0 centre
set ROW     3.22        ;# LSB row pitch
set HEAD_GAP 0.5        ;# extra space under the head rows
set LSB_GAP 1.0         ;# extra space between base and LSB sections
set COL     2.48        ;# resistor column pitch
set X_BASE  22.0        ;# base section column 0
set Y_BASE  37.5        ;# base unit centre
set Y_TIE2  50.3        ;# substrate tie under the NMOS row
set Y_ROW   54.7        ;# NMOS row, S/D contact centre line
set Y_PMOS  62.3        ;# PMOS row, S/D contact centre line
set X_SW    21.0        ;# first switch gap
set SW_STEP 5.88
set X_MN    17.5        ;# Mn row slot 0
set X_MP    27.0        ;# mirror finger 0
set X_PULL  13.0
set X_SENSE 7.0
set X_START 12.3
set X_RAIL  19.5        ;# vss rail joining the two ties

# tracks beside the NMOS row
set T_A [expr {$Y_ROW + 2.2}]  ;# g2 | cascode
set T_B [expr {$Y_ROW + 2.8}]  ;# drain2
set T_C [expr {$Y_ROW + 3.4}]  ;# pg
set B_A [expr {$Y_ROW - 2.2}]  ;# g1
set B_B [expr {$Y_ROW - 2.8}]  ;# rtop
set B_C [expr {$Y_ROW - 3.4}]  ;# sense
set P_A [expr {$Y_PMOS - 2.6}] ;# cascode under the mirror

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc metal {n} { return [expr {$n == 1 ? "metal1" : "metal$n"}] }

# horizontal and vertical wires, centred on their line, square ends
proc hwire {n y x1 x2 {w {}}} {
    if {$w eq {}} { set w [expr {$n == 1 ? $::WIRE1 : $::WIRE}] }
    set h [expr {$w / 2.0}]
    rect [metal $n] [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc vwire {n x y1 y2 {w {}}} {
    if {$w eq {}} { set w [expr {$n == 1 ? $::WIRE1 : $::WIRE}] }
    set h [expr {$w / 2.0}]
    rect [metal $n] [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# via pads from metal lo up to metal hi
# (metals between lo and hi get a pad large enough for their minimum area)
proc stack {lo hi x y} {
    set h [expr {$::VIA / 2.0}]
    for {set n $lo} {$n < $hi} {incr n} {
        rect via$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        if {$n > $lo} {
            rect [metal $n] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc label_net {name layer x y {port 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port > 0} {
        port make $port
        port use signal
        port class bidirectional
    }
}

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------
# A generator cell is made once for each size and placed by its origin.
# Its terminal positions are read from its own labels: S/D contact k
# sits at dx + k * pitch on the line dy, the first gate contact at gx, gy.

set defs [dict create]

proc device {key dev args} {
    global defs
    if {[dict exists $defs $key]} { return [dict get $defs $key] }
    set name [magic::gencell_makecell sg13g2::$dev {*}$args]
    set info [dict create name $name]
    load $name
    foreach {tag labels} {d {D D0} s {S S1} g {G G0 R1}} {
        foreach l $labels {
            box 9999um 9999um 9999um 9999um
            findlabel $l
            set b [box values]
            if {[lindex $b 0] != 9999} {
                dict set info ${tag}x [lindex $b 0]
                dict set info ${tag}y [lindex $b 1]
                break
            }
        }
    }
    if {[dict exists $info sx]} {
        dict set info pitch [expr {[dict get $info sx] - [dict get $info dx]}]
    }
    load core
    dict set defs $key $info
    return $info
}

proc place {info inst x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell [dict get $info name] child 0 0
    identify $inst
}

# x of contact k and y of the S/D and gate contacts of a placed device
proc cx {info x k} { return [expr {$x + [dict get $info dx] + $k * [dict get $info pitch]}] }
proc gy {info y} { return [expr {$y + [dict get $info gy]}] }

# a MOS placed so that its S/D contact centres sit on the line yline
proc place_mos {info inst x yline} {
    set y [expr {$yline - [dict get $info dy]}]
    place $info $inst $x $y
    return $y
}

cellname create core
load core

# The generator's w is that of one finger, so totals are divided here.

set mn_top   [device mn_top sg13_lv_nmos w $MN_W l $MN_L nf 1 guard 0 viagate 0 botc 0]
set mn_bot   [device mn_bot sg13_lv_nmos w $MN_W l $MN_L nf 1 guard 0 viagate 0 topc 0]
set mp_top   [device mp_top sg13_lv_pmos w $MP_FINGER_W l $MP_L nf 1 guard 0 viagate 0 botc 0]
set mp_bot   [device mp_bot sg13_lv_pmos w $MP_FINGER_W l $MP_L nf 1 guard 0 viagate 0 topc 0]
set mc1      [device mc1 sg13_lv_nmos w [expr {$MC1_W / double($MC_FINGERS)}] l $MC1_L nf $MC_FINGERS guard 0 viagate 0 botc 0]
set mc2      [device mc2 sg13_lv_nmos w [expr {$MC2_W / double($MC_FINGERS)}] l $MC2_L nf $MC_FINGERS guard 0 viagate 0 botc 0]
set sense    [device sense sg13_lv_nmos w $SENSE_W l $SENSE_L nf 1 guard 0 viagate 0 topc 0]
set start    [device start sg13_lv_nmos w $START_W l $START_L nf 1 guard 0 viagate 0 botc 0]
set pull     [device pull sg13_lv_pmos w $PULL_W l $PULL_L nf 1 guard 0 viagate 0 botc 0 polycov 80]
set switch   [device switch sg13_lv_nmos w [expr {$SW_W / double($SW_FINGERS)}] l $SW_L nf $SW_FINGERS guard 0 viagate 0 topc 0]
set rlsb     [device rlsb rppd w $RES_W l $RES_LSB_L guard 0 bar 0 vias 0]
set rbase    [device rbase rppd w $RES_W l $RES_BASE_L guard 0 bar 0 vias 0]


set LSB_C  [dict get $rlsb gy]         ;# LSB unit contact offset from centre
set BASE_C [dict get $rbase gy]

# ------------------------------------------------------------------
# Substrate and well ties
# ------------------------------------------------------------------

proc tie {kind x1 x2 yc h} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    set hh [expr {$h / 2.0}]
    rect $diff $x1 [expr {$yc - $hh}] $x2 [expr {$yc + $hh}]
    rect $cont [expr {$x1 + 0.07}] [expr {$yc - $hh + 0.07}] [expr {$x2 - 0.07}] [expr {$yc + $hh - 0.07}]
    rect metal1 $x1 [expr {$yc - $hh}] $x2 [expr {$yc + $hh}]
}

set X_LEFT 0.6
tie p [expr {$X_RAIL - 0.3}] [expr {$X_SW + 10 * $SW_STEP + 1.0}] $Y_TIE1 0.6
vwire 1 $X_RAIL $Y_TIE1 $Y_TIE2

# ------------------------------------------------------------------
# Trim array: LSB section
# ------------------------------------------------------------------
# Ten columns: a dummy column at each end, then main (odd) and replica
# (even) columns. Rows 0 to 7 hold the 31 units of each string (16, 8,
# 4+2+1 and one spare), rows 8 and 9 the heads and dummies.

set X_LSB [expr {$X_BASE + 14 * $COL + $LSB_GAP}]
proc lsbx {c} { return [expr {$::X_LSB + $c * $::COL}] }
proc lsby {r} { return [expr {$::Y_LSB + $r * $::ROW + ($r >= 8 ? $::HEAD_GAP : 0)}] }
proc top {r} { return [expr {[lsby $r] + $::LSB_C}] }
proc bot {r} { return [expr {[lsby $r] - $::LSB_C}] }

for {set c 0} {$c < 10} {incr c} {
    for {set r 0} {$r < 10} {incr r} {
        place $rlsb xrl_${c}_$r [lsbx $c] [lsby $r]
    }
}

# straps inside the string columns, rows 0 to 7
proc strap {c r {full 0}} {
    set x [lsbx $c]
    if {$full} {
        rect metal1 [expr {$x - 0.98}] [top $r] [expr {$x + 0.98}] [bot [expr {$r + 1}]]
    } else {
        vwire 1 $x [top $r] [bot [expr {$r + 1}]]
    }
}
for {set c 1} {$c <= 8} {incr c} {
    for {set r 0} {$r < 7} {incr r} {
        strap $c $r [expr {$c >= 7 && ($r == 3 || $r == 5)}]
    }
}
strap 1 7                               ;# main head on main16
strap 2 7 1                             ;# replica head a on rep16
strap 2 8                               ;# replica heads a and b, rep_b6

# dummies tied to vss through a bar over their contacts
proc dummy_bar {x y} { vwire 1 $x $y $::Y_TIE2 }
dummy_bar [lsbx 0] [bot 0]
dummy_bar [lsbx 9] [bot 0]
dummy_bar [lsbx 1] [bot 9]
foreach c {3 4 5 6} { dummy_bar [lsbx $c] [bot 8] }
foreach c {7 8} { dummy_bar [lsbx $c] [top 6] }     ;# string ends on vss

# main string hops: M2 over the replica contacts
proc hop_main {y ca cb} {
    stack 1 2 [lsbx $ca] $y
    stack 1 2 [lsbx $cb] $y
    hwire 2 $y [lsbx $ca] [lsbx $cb]
}
hop_main [bot 0] 1 3
hop_main [top 7] 3 5
hop_main [bot 0] 5 7

# replica string hops: M1 around the main contacts
proc hop_rep {y yd xa xb} {
    vwire 1 $xa $y $yd
    vwire 1 $xb $y $yd
    hwire 1 $yd $xa $xb
}
set Y_DETOUR_LOW [expr {[bot 0] - 0.7}]
set Y_DETOUR_TOP [expr {([top 7] + [bot 8]) / 2.0}]
hop_rep [bot 0] $Y_DETOUR_LOW [lsbx 2] [lsbx 4]
hop_rep [top 7] $Y_DETOUR_TOP [lsbx 4] [lsbx 6]
hop_rep [bot 0] $Y_DETOUR_LOW [lsbx 6] [lsbx 8]

# second replica head back onto rep16
set X_REP16 [expr {[lsbx 2] + 0.6}]
set Y_J78   [expr {([top 7] + [bot 8]) / 2.0}]
stack 1 2 $X_REP16 [top 9]
stack 1 2 $X_REP16 $Y_J78
vwire 2 $X_REP16 [top 9] $Y_J78

# taps down to the channel: node, x, y of the tap (the replica's off the
# contacts, which the main hops cross in M2)
set taps [list \
    main16 [lsbx 1]                  $Y_J78 \
    rep16  $X_REP16                  $Y_J78 \
    main8  [lsbx 3]                  [top 7] \
    rep8   [lsbx 4]                  $Y_DETOUR_TOP \
    main4  [lsbx 5]                  [bot 0] \
    rep4   [lsbx 6]                  $Y_DETOUR_LOW \
    main2  [expr {[lsbx 7] - 0.5}]   [expr {([top 3] + [bot 4]) / 2.0}] \
    main1  [expr {[lsbx 7] + 0.5}]   [expr {([top 5] + [bot 6]) / 2.0}] \
    rep2   [expr {[lsbx 8] - 0.5}]   [expr {([top 3] + [bot 4]) / 2.0}] \
    rep1   [expr {[lsbx 8] + 0.5}]   [expr {([top 5] + [bot 6]) / 2.0}] ]

# ------------------------------------------------------------------
# Trim array: base section
# ------------------------------------------------------------------
# Fourteen columns: dummies at the ends, replica (odd) and main (even)
# base units between, each string a serpentine of six.

proc basex {j} { return [expr {$::X_BASE + $j * $::COL}] }
set Y_BTOP [expr {$Y_BASE + $BASE_C}]
set Y_BBOT [expr {$Y_BASE - $BASE_C}]

for {set j 0} {$j < 14} {incr j} {
    place $rbase xrb_$j [basex $j] $Y_BASE
}
dummy_bar [basex 0] $Y_BBOT
dummy_bar [basex 13] $Y_BBOT

foreach {ja jb} {2 4 6 8 10 12} {
    stack 1 2 [basex $ja] $Y_BBOT
    stack 1 2 [basex $jb] $Y_BBOT
    hwire 2 $Y_BBOT [basex $ja] [basex $jb]
}
foreach {ja jb} {4 6 8 10} {
    stack 1 2 [basex $ja] $Y_BTOP
    stack 1 2 [basex $jb] $Y_BTOP
    hwire 2 $Y_BTOP [basex $ja] [basex $jb]
}
foreach {ja jb} {1 3 5 7 9 11} {
    hop_rep $Y_BBOT [expr {$Y_BBOT - 0.7}] [basex $ja] [basex $jb]
}
foreach {ja jb} {3 5 7 9} {
    hop_rep $Y_BTOP [expr {$Y_BTOP + 0.7}] [basex $ja] [basex $jb]
}

# base strings into their heads, on M4
set Y_MAIN_B6 [expr {$Y_BTOP + 1.3}]
set Y_REP_B6  [expr {$Y_BTOP + 1.9}]
set Y_J89     [expr {([top 8] + [bot 9]) / 2.0}]
stack 1 4 [basex 12] $Y_BTOP
stack 1 4 [lsbx 1] [top 8]
vwire 4 [basex 12] $Y_BTOP $Y_MAIN_B6
hwire 4 $Y_MAIN_B6 [basex 12] [lsbx 1]
vwire 4 [lsbx 1] $Y_MAIN_B6 [top 8]
stack 1 4 [basex 11] $Y_BTOP
stack 1 4 [lsbx 2] $Y_J89
vwire 4 [basex 11] $Y_BTOP $Y_REP_B6
hwire 4 $Y_REP_B6 [basex 11] [lsbx 2]
vwire 4 [lsbx 2] $Y_REP_B6 $Y_J89

# rtop from the Mn2 sources, rrep up to its pin
stack 1 3 [basex 2] $Y_BTOP
vwire 3 [basex 2] $Y_BTOP $B_B
stack 1 3 [basex 1] $Y_BTOP
set Y_RREP [expr {$Y_TIE2 - 1.0}]
vwire 3 [basex 1] $Y_BTOP $Y_RREP

# ------------------------------------------------------------------
# Switches and the channel
# ------------------------------------------------------------------
# Gap k between switches carries one node. A switch's even contacts
# (top bus) go to the gap on its left, its odd contacts (bottom bus)
# to the gap on its right.

set gaps  {main16 main8 main4 main2 main1 vss rep1 rep2 rep4 rep8 rep16}
set names {xsm4 xsm3 xsm2 xsm1 xsm0 xsr0 xsr1 xsr2 xsr3 xsr4}
set gates {cbm4 cbm3 cbm2 cbm1 cbm0 cbr0 cbr1 cbr2 cbr3 cbr4}
set Y_ST [expr {$Y_SW + 3.0}]
set Y_SB [expr {$Y_SW - 3.4}]
proc gapx {k} { return [expr {$::X_SW + $k * $::SW_STEP}] }

set cb_pins {}
for {set i 0} {$i < 10} {incr i} {
    set x [expr {[gapx $i] + $SW_STEP / 2.0}]
    set y [place_mos $switch [lindex $names $i] $x $Y_SW]
    for {set k 0} {$k <= $SW_FINGERS} {incr k} {
        set xc [cx $switch $x $k]
        if {$k % 2 == 0} { vwire 2 $xc $Y_SW $Y_ST } else { vwire 2 $xc $Y_SW $Y_SB }
    }
    hwire 2 $Y_ST [gapx $i] [cx $switch $x $SW_FINGERS]
    hwire 2 $Y_SB [cx $switch $x 1] [gapx [expr {$i + 1}]]
    set yg [gy $switch $y]
    set xg0 [expr {$x + [dict get $switch gx]}]
    set xg1 [expr {$xg0 + ($SW_FINGERS - 1) * [dict get $switch pitch]}]
    hwire 1 $yg [expr {$xg0 - 0.07}] [expr {$xg1 + 0.07}] 0.16
    rect metal1 [expr {$x - $WIRE1 / 2}] 0.17 [expr {$x + $WIRE1 / 2}] $yg
    lappend cb_pins [lindex $gates $i] $x 0.3
}

# channel tracks, lowest first: rep4 runs below rep8 because rep4's gap
# vertical passes 0.4 um from rep8's tap vertical, so the two must not
# share a height
set track_order {rep4 rep8 rep2 main16 main8 main4 main2 main1 rep1 rep16}
for {set k 0} {$k < 11} {incr k} {
    set node [lindex $gaps $k]
    set x [gapx $k]
    set ys {}
    if {$k < 10} { lappend ys $Y_ST }
    if {$k > 0}  { lappend ys $Y_SB }
    foreach y $ys { stack 2 3 $x $y }
    if {$node eq "vss"} {
        vwire 3 $x $Y_SB $Y_TIE1
        stack 1 3 $x $Y_TIE1
        continue
    }
    set t [lsearch $track_order $node]
    set yt [expr {$Y_CH + $t * $CH_STEP}]
    vwire 3 $x [tcl::mathfunc::min {*}$ys] $yt
    stack 3 4 $x $yt
    foreach {tnode tx ty} $taps {
        if {$tnode ne $node} continue
        stack 1 3 $tx $ty
        vwire 3 $tx $ty $yt
        stack 3 4 $tx $yt
        hwire 4 $yt $x $tx
        label_net xtrim_$node metal4 [expr {($x + $tx) / 2.0}] $yt
    }
}

# ------------------------------------------------------------------
# NMOS row: Mn1 and Mn2 units in common centroid
# ------------------------------------------------------------------
# The Mn1 units sit at evenly spread positions, symmetric about the
# centre of the row; one dummy unit closes each end.

set UNITS [expr {$MN1_UNITS + $MN2_UNITS}]
set MN_PITCH [expr {$MN_L + 1.2}]
set mn1_at {}
for {set k 0} {$k < $MN1_UNITS} {incr k} {
    lappend mn1_at [expr {round(($k + 0.5) * $UNITS / double($MN1_UNITS) - 0.5)}]
}
proc mnx {s} { return [expr {$::X_MN + $s * $::MN_PITCH}] }

set n1 0; set n2 0
set g2_x {}; set drain2_x {}; set rtop_x {}; set g1_x {}
for {set s 0} {$s < $UNITS + 2} {incr s} {
    set x [mnx $s]
    set xd [cx $mn_top $x 0]
    set xs [cx $mn_top $x 1]
    if {$s == 0 || $s == $UNITS + 1} {
        set y [place_mos $mn_bot xmn_dummy_$s $x $Y_ROW]
        set yg [gy $mn_bot $y]
        stack 1 2 $x $yg
        foreach xx [list $xd $x $xs] yy [list $Y_ROW $yg $Y_ROW] {
            vwire 2 $xx $yy $Y_TIE2
            stack 1 2 $xx $Y_TIE2
        }
    } elseif {[lsearch $mn1_at [expr {$s - 1}]] >= 0} {
        incr n1
        set y [place_mos $mn_bot xmn1_$n1 $x $Y_ROW]
        set yg [gy $mn_bot $y]
        stack 1 2 $x $yg
        vwire 2 $x $yg $B_A
        vwire 2 $xd $Y_ROW $B_A
        stack 2 3 $x $B_A
        stack 2 3 $xd $B_A
        vwire 2 $xs $Y_ROW $Y_TIE2
        stack 1 2 $xs $Y_TIE2
        lappend g1_x $xd $x
    } else {
        incr n2
        set y [place_mos $mn_top xmn2_$n2 $x $Y_ROW]
        set yg [gy $mn_top $y]
        stack 1 2 $x $yg
        vwire 2 $x $yg $T_A
        stack 2 3 $x $T_A
        vwire 2 $xd $Y_ROW $T_B
        stack 2 3 $xd $T_B
        vwire 2 $xs $Y_ROW $B_B
        stack 2 3 $xs $B_B
        lappend g2_x $x; lappend drain2_x $xd; lappend rtop_x $xs
    }
}

# ------------------------------------------------------------------
# Start-up leg (left) and cascodes (right) beside the NMOS row
# ------------------------------------------------------------------

# xmsense: a Mn1 unit, gate at the bottom
set y [place_mos $sense xmsense $X_SENSE $Y_ROW]
set xd [cx $sense $X_SENSE 0]; set xs [cx $sense $X_SENSE 1]
set yg [gy $sense $y]
vwire 2 $xd $Y_ROW $B_C;  stack 2 3 $xd $B_C
stack 1 2 $X_SENSE $yg
vwire 2 $X_SENSE $yg $B_A; stack 2 3 $X_SENSE $B_A
vwire 2 $xs $Y_ROW $Y_TIE2; stack 1 2 $xs $Y_TIE2
lappend g1_x $X_SENSE
set sense_x [list $xd]

# xmstart: gate on top, its stub runs down over the device to sense
set y [place_mos $start xmstart $X_START $Y_ROW]
set xd [cx $start $X_START 0]; set xs [cx $start $X_START 1]
set yg [gy $start $y]
vwire 2 $xd $Y_ROW $T_C;  stack 2 3 $xd $T_C
stack 1 2 $X_START $yg
vwire 2 $X_START $yg $B_C; stack 2 3 $X_START $B_C
vwire 2 $xs $Y_ROW $Y_TIE2; stack 1 2 $xs $Y_TIE2
lappend sense_x $X_START
set pg_left_x [list $xd]

# A cascode's source/drain columns, 0 to MC_FINGERS, on Metal2 from the row up to
# track t_even (even columns) or t_odd (odd columns), each landing on Metal3 there;
# returns the x of the even columns and of the odd ones.
proc to_tracks {info x t_even t_odd} {
    set even {}; set odd {}
    for {set k 0} {$k <= $::MC_FINGERS} {incr k} {
        set xc [cx $info $x $k]
        if {$k % 2 == 0} { set t $t_even; lappend even $xc } else { set t $t_odd; lappend odd $xc }
        vwire 2 $xc $::Y_ROW $t; stack 2 3 $xc $t
    }
    return [list $even $odd]
}

# xmmc1: diode stacked on Mn1, gate joined to the middle drain
set X_CASC [expr {[mnx [expr {$UNITS + 1}]] + $MN_L / 2.0 + 0.34 + 0.5}]
set X_MC1  [expr {$X_CASC + 2.4}]
set y [place_mos $mc1 xmmc1 $X_MC1 $Y_ROW]
set yg [gy $mc1 $y]
lassign [to_tracks $mc1 $X_MC1 $T_A $B_A] even odd
set casc_x [concat [list $X_CASC] $even]
lappend g1_x {*}$odd
set xg0 [expr {$X_MC1 + [dict get $mc1 gx]}]
hwire 1 $yg [expr {$xg0 - 0.15}] [expr {$X_MC1 - [dict get $mc1 gx] + 0.15}] 0.16
set xc [cx $mc1 $X_MC1 [expr {$MC_FINGERS / 2}]]
stack 1 2 $xc $yg
rect metal1 [expr {$xc - 0.15}] $Y_ROW [expr {$xc + 0.15}] $yg

# xmmc2: Mn2's cascode, gate brought out on the left
set X_MC2 [expr {$X_MC1 + 4.9}]
tie p $X_LEFT [expr {$X_MC2 + 3.0}] $Y_TIE2 0.6
set y [place_mos $mc2 xmmc2 $X_MC2 $Y_ROW]
set yg [gy $mc2 $y]
lassign [to_tracks $mc2 $X_MC2 $T_C $T_B] pg_right_x odd
lappend drain2_x {*}$odd
set xg0 [expr {$X_MC2 + [dict get $mc2 gx]}]
set X_MC2G [expr {$X_MC2 - 2.4}]
hwire 1 $yg $X_MC2G [expr {$X_MC2 - [dict get $mc2 gx] + 0.15}] 0.16
stack 1 2 $X_MC2G $yg
vwire 2 $X_MC2G $yg $T_A; stack 2 3 $X_MC2G $T_A
lappend casc_x $X_MC2G

# tracks
proc span {n y xs} {
    hwire $n $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
lappend g2_x [expr {[mnx 1] - 1.7}]
span 3 $T_A $g2_x
span 3 $T_A $casc_x
lappend drain2_x [lindex $drain2_x 0]
span 3 $T_B $drain2_x
lappend g1_x [expr {$X_SENSE - 1.4}]
span 3 $B_A $g1_x
lappend rtop_x [basex 2]
span 3 $B_B $rtop_x

# ------------------------------------------------------------------
# PMOS row: Mp1 and Mp2 fingers interdigitated ABBA, start-up pull-up
# ------------------------------------------------------------------

set MP_PITCH [expr {$MP_L + 1.4}]
set FINGERS [expr {2 * $MP_FINGERS}]
proc mpx {i} { return [expr {$::X_MP + $i * $::MP_PITCH}] }
set Y_NTAP [expr {$Y_PMOS + 3.7}]
set Y_PG   [expr {$Y_PMOS + [dict get $mp_top gy] - [dict get $mp_top dy] + 0.05}]

set casc_p {}
for {set i 0} {$i < $FINGERS + 2} {incr i} {
    set x [mpx $i]
    set xd [cx $mp_top $x 0]
    set xs [cx $mp_top $x 1]
    vwire 2 $xs $Y_PMOS $Y_NTAP; stack 1 2 $xs $Y_NTAP
    if {$i == 0 || $i == $FINGERS + 1} {
        set y [place_mos $mp_bot xmp_dummy_$i $x $Y_PMOS]
        set yg [gy $mp_bot $y]
        stack 1 2 $x $yg
        vwire 2 $x $yg $Y_NTAP; stack 1 2 $x $Y_NTAP
        vwire 2 $xd $Y_PMOS $Y_NTAP; stack 1 2 $xd $Y_NTAP
        continue
    }
    set role [string index "ABBA" [expr {($i - 1) % 4}]]
    set y [place_mos $mp_top xmp${role}_$i $x $Y_PMOS]
    if {$role eq "A"} {
        vwire 2 $xd $Y_PMOS $P_A; stack 2 3 $xd $P_A
        lappend casc_p $xd
    } else {
        vwire 2 $xd $Y_PMOS $Y_PG; stack 1 2 $xd $Y_PG
    }
}

# pg: gate bus over every finger, down to the tracks at both ends
set X_PG_L [expr {$X_MP - 3.0}]
set X_PG_R [expr {[mpx [expr {$FINGERS + 1}]] + $MP_L / 2.0 + 1.8}]
hwire 1 $Y_PG $X_PG_L $X_PG_R
foreach x [list $X_PG_L $X_PG_R] {
    stack 1 2 $x $Y_PG
    vwire 2 $x $Y_PG $T_C
    stack 2 3 $x $T_C
}
lappend pg_left_x $X_PG_L
lappend pg_right_x $X_PG_R
span 3 $T_C $pg_left_x
span 3 $T_C $pg_right_x

# cascode: Mp1 drains to the cascode devices
lappend casc_p $X_CASC
span 3 $P_A $casc_p
stack 2 3 $X_CASC $P_A
vwire 2 $X_CASC $P_A $T_A
stack 2 3 $X_CASC $T_A

# xmpull: gate to vss down the left side, drain to sense
set y [place_mos $pull xmpull $X_PULL $Y_PMOS]
set xd [cx $pull $X_PULL 0]; set xs [cx $pull $X_PULL 1]
set yg [gy $pull $y]
vwire 2 $xs $Y_PMOS $Y_NTAP; stack 1 2 $xs $Y_NTAP
vwire 2 $xd $Y_PMOS $B_C; stack 2 3 $xd $B_C
foreach x [list $xd $xs] {
    rect metal1 [expr {$x - 0.15}] [expr {$Y_PMOS - 0.25}] [expr {$x + 0.15}] $Y_PMOS
}
lappend sense_x $xd
span 3 $B_C $sense_x
set X_PULLG [expr {($X_SENSE + $X_START) / 2.0 + 0.5}]
stack 1 2 $X_PULLG $yg
vwire 2 $X_PULLG $yg $Y_TIE2
stack 1 2 $X_PULLG $Y_TIE2

# n-well and its tie
set NW_X1 [expr {$X_PULL - $PULL_L / 2.0 - 1.2}]
set NW_X2 [expr {$X_PG_R + 0.8}]
rect nwell $NW_X1 [expr {$Y_PMOS - 3.1}] $NW_X2 [expr {$Y_PMOS + 4.7}]
tie n [expr {$NW_X1 + 0.6}] [expr {$NW_X2 - 0.6}] $Y_NTAP 1.0

# ------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------

set pins [list \
    vdd  metal1 [expr {$NW_X1 + 1.0}]      $Y_NTAP \
    vss  metal1 [expr {$X_LEFT + 0.5}]     $Y_TIE2 \
    pg   metal1 [expr {$X_PG_L + 0.5}]     $Y_PG \
    g1   metal3 [expr {$X_SENSE - 1.2}]    $B_A \
    g2   metal3 [expr {[mnx 1] - 1.5}]     $T_A \
    rtop metal3 [basex 2]                  [expr {($Y_BTOP + $B_B) / 2.0}] \
    rrep metal3 [basex 1]                  $Y_RREP ]
set order {vdd vss pg g1 g2 rtop rrep cbm4 cbm3 cbm2 cbm1 cbm0 cbr4 cbr3 cbr2 cbr1 cbr0}
foreach {name layer x y} $pins {
    label_net $name $layer $x $y [expr {[lsearch $order $name] + 1}]
}
foreach {name x y} $cb_pins {
    label_net $name metal1 $x $y [expr {[lsearch $order $name] + 1}]
}
label_net xbmult_cascode metal3 [lindex $casc_p 0] $P_A
label_net xbmult_drain2  metal3 [lindex $drain2_x 0] $T_B
label_net xstartup_sense metal3 [lindex $sense_x 0] $B_C
label_net xtrim_main_b6  metal4 [lsbx 1] $Y_MAIN_B6
label_net xtrim_rep_b6   metal4 [lsbx 2] $Y_REP_B6

# inner trim nodes, named as in the schematic
proc name_node {node layer x y} { label_net xtrim_$node $layer $x $y }
proc junction {r} { return [expr {([top $r] + [bot [expr {$r + 1}]]) / 2.0}] }
foreach {prefix cols} {main {2 4 6 8 10 12} rep {1 3 5 7 9 11}} {
    for {set k 1} {$k < $BASE_UNITS} {incr k} {
        set x [expr {([basex [lindex $cols [expr {$k - 1}]]] + [basex [lindex $cols $k]]) / 2.0}]
        set y [expr {$k % 2 ? $Y_BBOT : $Y_BTOP}]
        if {$prefix eq "main"} {
            name_node main_b$k metal2 $x $y
        } else {
            name_node rep_b$k metal1 $x [expr {$y + ($k % 2 ? -0.7 : 0.7)}]
        }
    }
}
foreach {prefix c0 c1 c2 c3} {main 1 3 5 7 rep 2 4 6 8} {
    for {set r 0} {$r < 7} {incr r} {
        name_node ${prefix}16_[expr {7 - $r}] metal1 [lsbx $c0] [junction $r]
        name_node ${prefix}16_[expr {9 + $r}] metal1 [lsbx $c1] [junction $r]
        name_node ${prefix}8_[expr {7 - $r}]  metal1 [lsbx $c2] [junction $r]
    }
    foreach r {0 1 2} { name_node ${prefix}4_[expr {$r + 1}] metal1 [lsbx $c3] [junction $r] }
    name_node ${prefix}2_1 metal1 [lsbx $c3] [junction 4]
}
name_node main16_8 metal2 [lsbx 2] [bot 0]
name_node rep16_8  metal1 [lsbx 3] $Y_DETOUR_LOW

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
puts "core bbox [box values]"
if {[info exists env(CORE_GDS)]} {
    gds write $env(CORE_GDS)
    quit -noprompt
}
