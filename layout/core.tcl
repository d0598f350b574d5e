# ------------------------------------------------------------------
# core.tcl  drawn core: beta-multiplier, start-up and trim array
# ------------------------------------------------------------------
# make layout runs it in batch with CORE_GDS set, which writes that GDS
# and quits; without CORE_GDS the drawn core stays open in Magic.
#
# Every device is a kit generator cell. Lengths are in um. Wires run
# M1 for gates and straps, M2 vertical stubs, M3 horizontal tracks and
# M4 for the few long links, so a stub crosses any track but its own.
# M5 carries vdd and hs down to the range switches.

# ------------------------------------------------------------------
# Sizes, from cells/bmult.sp, cells/startup.sp and cells/trim_array.sp
# ------------------------------------------------------------------

set MN_W        1.2     ;# NMOS unit: Mn1, Mn2, K_hi, xmsense
set MN_L        4
set MP_FINGER_W 4       ;# mirror finger: Mp1, Mp2 (2 units of 6) and xmpb (2)
set MP_L        4
set MP_FINGERS  6       ;# fingers a mirror unit
set MPC_W       32      ;# Mp1's cascode unit, the outputs'
set MPC_L       0.5
set MPC_FINGERS 8
set MP2_CASCODE 0       ;# Mp2's units under cascode units too
set MC2_W       16      ;# Mn2's cascode, one finger as in the schematic
set MC2_L       0.3
set MC_FINGERS  1
set PF_W        1       ;# xmpf, low-range follower
set PFH_W       6       ;# xmpfh, joins in the high range
set PF_L        4
set SF_W        1       ;# xmsf
set SF_L        0.13
set TG_W        1       ;# xmgn, xmgp, xmgoff
set TG_L        0.5
set PULL_W      0.15
set PULL_L      20
set START_W     0.5     ;# xmstart, xmstartc
set START_L     2
set SW_W        40      ;# trim switches
set SW_L        0.13
set SW_FINGERS  8
set RS_W        80      ;# range switch and twin, each two in series
set RS_FINGERS  16
set RES_W       2       ;# rppd units
set RES_BASE_L  19.5
set RES_LSB_L   1.84
set BASE_UNITS  6

# the three strings, in the order of their columns
set STRINGS {copy main rep}
# the mirror's fingers in a row: Mp1 (A), Mp2 (B), xmpb (C)
set PATTERN {A B B A A B C B A A B B A}
set PATTERN_LEN [llength $PATTERN]

# ------------------------------------------------------------------
# Floorplan, bottom to top
# ------------------------------------------------------------------

set WIRE1   0.26        ;# M1 width, below the wide-metal rule
set WIRE    0.3         ;# M2 to M5 width
set VIA     0.3         ;# via pad
set PITCH   0.6         ;# track pitch

set Y_GL    0.5         ;# lowest gate link under the switch row
set Y_SW    7.0         ;# switch row, S/D contact centre line
set Y_TIE1  11.3        ;# substrate tie above the switches
set Y_CH    12.5        ;# lowest channel track
set Y_LSB   24.0        ;# LSB row 0 centre
set ROW     3.22        ;# LSB row pitch
set HEAD_GAP 1.1        ;# extra space under the head rows, for three hop levels
set COL     2.48        ;# resistor column pitch
set X_BASE  24.0        ;# base section column 0
set BASE_COLS 20
set LSB_COLS  14
set LSB_GAP 1.0         ;# extra space between base and LSB sections
set Y_BTOP  49.0        ;# base unit top contacts
set Y_TIE2  59.0        ;# substrate tie under the NMOS row
set Y_ROW   63.4        ;# NMOS row, S/D contact centre line
set Y_PC    73.5        ;# cascode row, S/D contact line; 2 um below its diffusions' top
set Y_PFL   [expr {$Y_PC + 2.0 - $PF_W / 2.0}]   ;# followers, level at the top
set Y_PFHL  [expr {$Y_PC + 2.0 - $PFH_W / 2.0}]
set Y_CNT   76.7        ;# their n-well ties
set Y_NT1   80.2        ;# mirror well tie, below row 1
set Y_M1    83.3        ;# mirror row 1, S/D contact line
set Y_M2    88.5        ;# mirror row 2
set Y_NT2   91.6        ;# mirror well tie, above row 2
set SW_STEP 5.88        ;# switch pitch
# first gap of each string's switch group: main's and copy's on either
# side of the taps, so that their links to the taps are of about one length
set X_GROUPS {rep 22.5 main 53.9 copy 106.0}
set X_RAIL  1.0         ;# vss rail joining the two ties, left edge
set X_LEFT  0.6
set Y_RS    54.45       ;# range switches and twins, S/D contact line
set X_RS    1.6         ;# their row's left end
set X_MN    22.0        ;# NMOS row slot 0
set X_SENSE 4.5
set X_START 8.6
set X_STARTC 11.9
set X_GN    15.2
set X_GOFF  18.0
set X_MC2   141.2
set X_SF    135.065     ;# its drain under xmpfh's
set X_PF    131.5
set X_PFH   137.0
set X_RTOPR 142.5       ;# rtop up to the followers' gates
set X_MP    47.0        ;# mirror column 0
set X_PULL  14.0        ;# in mirror row 2
set X_GP    38.0        ;# in mirror row 1

# tracks beside the NMOS row
set B_SENSE [expr {$Y_ROW - 2.0}]
set B_RTOP  [expr {$Y_ROW - 3.0}]
set W_RTOP  1.0         ;# rtop and the strings' tops: their resistance is the halving's error
set T_DRAIN2 [expr {$Y_ROW + 2.2}]
set T_G2    [expr {$Y_ROW + 2.8}]
set T_GK    [expr {$Y_ROW + 3.4}]
set T_G1    [expr {$Y_ROW + 4.0}]
set T_PG    [expr {$Y_ROW + 4.6}]
set T_PC    [expr {$Y_ROW + 5.2}]
set T_HS    [expr {$Y_ROW + 6.4}]
set T_HSB   [expr {$Y_ROW + 7.0}]
# tracks under the mirror
set U_S1    [expr {$Y_CNT + 1.6}]
set U_S2    [expr {$Y_CNT + 2.2}]
set U_CB    [expr {$Y_CNT + 2.8}]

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

# a vertical stub on metal n from (x, y1) to (x, y2), landing on metal
# lo at y1 and on metal hi at y2 (equal to n: no via there)
proc drop {n x y1 lo y2 hi} {
    vwire $n $x $y1 $y2
    foreach m [list $lo $hi] y [list $y1 $y2] {
        if {$m != $n} { stack [expr {min($m, $n)}] [expr {max($m, $n)}] $x $y }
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

# a track on metal n at y over every x of the list
proc span {n y xs {w {}}} {
    hwire $n $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $w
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

# x of contact k and y of the gate contacts of a placed device
proc cx {info x k} { return [expr {$x + [dict get $info dx] + $k * [dict get $info pitch]}] }
proc gy {info y} { return [expr {$y + [dict get $info gy]}] }

# a MOS placed so that its S/D contact centres sit on the line yline;
# returns the y of its origin
proc place_mos {info inst x yline} {
    set y [expr {$yline - [dict get $info dy]}]
    place $info $inst $x $y
    return $y
}

# M1 over the gate contacts of nf fingers, from x1 to x2 beyond them if given
proc gate_bus {info x y nf {x1 {}} {x2 {}}} {
    set yg [gy $info $y]
    set xa [expr {$x + [dict get $info gx]}]
    set xb [expr {$xa + ($nf - 1) * [dict get $info pitch]}]
    if {$x1 ne {}} { set xa [expr {min($xa, $x1)}] }
    if {$x2 ne {}} { set xb [expr {max($xb, $x2)}] }
    hwire 1 $yg [expr {$xa - 0.07}] [expr {$xb + 0.07}] 0.16
    return $yg
}

cellname create core
load core

# The generator's w is that of one finger, so totals are divided here.
# _top: gate contacts above the channel, _bot: below.

set mn_top   [device mn_top sg13_lv_nmos w $MN_W l $MN_L nf 1 guard 0 viagate 0 botc 0]
set mn_bot   [device mn_bot sg13_lv_nmos w $MN_W l $MN_L nf 1 guard 0 viagate 0 topc 0]
set mp_top   [device mp_top sg13_lv_pmos w $MP_FINGER_W l $MP_L nf 1 guard 0 viagate 0 botc 0]
set mp_bot   [device mp_bot sg13_lv_pmos w $MP_FINGER_W l $MP_L nf 1 guard 0 viagate 0 topc 0]
set mpc      [device mpc sg13_lv_pmos w [expr {$MPC_W / double($MPC_FINGERS)}] l $MPC_L nf $MPC_FINGERS guard 0 viagate 0 topc 0]
set mpf      [device mpf sg13_lv_pmos w $PF_W l $PF_L nf 1 guard 0 viagate 0 topc 0]
set mpfh     [device mpfh sg13_lv_pmos w $PFH_W l $PF_L nf 1 guard 0 viagate 0 topc 0]
set mc2      [device mc2 sg13_lv_nmos w [expr {$MC2_W / double($MC_FINGERS)}] l $MC2_L nf $MC_FINGERS guard 0 viagate 0 botc 0]
set msf      [device msf sg13_lv_nmos w $SF_W l $SF_L nf 1 guard 0 viagate 0 botc 0]
set mgn      [device mgn sg13_lv_nmos w $TG_W l $TG_L nf 1 guard 0 viagate 0 botc 0]
set mgp      [device mgp sg13_lv_pmos w $TG_W l $TG_L nf 1 guard 0 viagate 0 botc 0]
set start    [device start sg13_lv_nmos w $START_W l $START_L nf 1 guard 0 viagate 0 botc 0]
set pull     [device pull sg13_lv_pmos w $PULL_W l $PULL_L nf 1 guard 0 viagate 0 botc 0 polycov 80]
set switch   [device switch sg13_lv_nmos w [expr {$SW_W / double($SW_FINGERS)}] l $SW_L nf $SW_FINGERS guard 0 viagate 0 topc 0]
set rswitch  [device rswitch sg13_lv_nmos w [expr {$RS_W / double($RS_FINGERS)}] l $SW_L nf $RS_FINGERS guard 0 viagate 0 topc 0]
set rlsb     [device rlsb rppd w $RES_W l $RES_LSB_L guard 0 bar 0 vias 0]
set rbase    [device rbase rppd w $RES_W l $RES_BASE_L guard 0 bar 0 vias 0]

set LSB_C  [dict get $rlsb gy]         ;# LSB unit contact offset from centre
set BASE_C [dict get $rbase gy]
set Y_BASE [expr {$Y_BTOP - $BASE_C}]
set Y_BBOT [expr {$Y_BASE - $BASE_C}]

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

# an n-well from x1 to x2 with its tie along the top at y_tie, down to y_bot
proc nwell_tied {x1 x2 y_bot y_tie} {
    rect nwell $x1 $y_bot $x2 [expr {$y_tie + 0.8}]
    tie n [expr {$x1 + 0.6}] [expr {$x2 - 0.6}] $y_tie 1.0
}

# ------------------------------------------------------------------
# Trim array: LSB section
# ------------------------------------------------------------------
# Fourteen columns: a dummy column at each end, then four groups of a
# copy, a main and a replica column. In each string the first group's
# column runs the head and the first half of the sixteen down, the
# second the other half up, the third the eight down, the fourth 4, 2
# and 1 up to vss (row 7 there spare). Rows 8 and 9 hold the heads
# (the replica's two in parallel) and dummies.

set X_LSB [expr {$X_BASE + $BASE_COLS * $COL + $LSB_GAP}]
proc lsbx {c} { return [expr {$::X_LSB + $c * $::COL}] }
proc lsby {r} { return [expr {$::Y_LSB + $r * $::ROW + ($r >= 8 ? $::HEAD_GAP : 0)}] }
proc top {r} { return [expr {[lsby $r] + $::LSB_C}] }
proc bot {r} { return [expr {[lsby $r] - $::LSB_C}] }
proc junction {r} { return [expr {([top $r] + [bot [expr {$r + 1}]]) / 2.0}] }

# column of string s in group g, and the string's hop level
proc scol {g s} { return [expr {1 + 3 * $g + [lsearch $::STRINGS $s]}] }
proc level {s} { return [expr {[lsearch $::STRINGS $s] * $::PITCH}] }

for {set c 0} {$c < $LSB_COLS} {incr c} {
    for {set r 0} {$r < 10} {incr r} {
        place $rlsb xrl_${c}_$r [lsbx $c] [lsby $r]
    }
}

# straps inside a column between rows r and r + 1
proc strap {c r {full 0}} {
    set x [lsbx $c]
    if {$full} {
        rect metal1 [expr {$x - 0.98}] [top $r] [expr {$x + 0.98}] [bot [expr {$r + 1}]]
    } else {
        vwire 1 $x [top $r] [bot [expr {$r + 1}]]
    }
}

# dummies tied to vss through a bar over their contacts
proc dummy_bar {x y} { vwire 1 $x $y $::Y_TIE2 }

# a hop from the contact at (xa, y) to the one at (xb, y): M1 down or up
# by dy, M2 across
proc hop {xa xb y dy} {
    set yl [expr {$y + $dy}]
    foreach x [list $xa $xb] {
        if {$dy != 0} { vwire 1 $x $y $yl }
        stack 1 2 $x $yl
    }
    hwire 2 $yl $xa $xb
    return $yl
}

set Y_J78 [junction 7]
set Y_J89 [junction 8]
set taps {}
foreach s $STRINGS {
    set c0 [scol 0 $s]; set c1 [scol 1 $s]; set c2 [scol 2 $s]; set c3 [scol 3 $s]
    foreach c [list $c0 $c1 $c2 $c3] {
        for {set r 0} {$r < 7} {incr r} {
            strap $c $r [expr {$c == $c3 && ($r == 3 || $r == 5)}]
        }
    }
    set lv [level $s]
    set y16_8 [hop [lsbx $c0] [lsbx $c1] [bot 0] -$lv]
    set y8    [hop [lsbx $c1] [lsbx $c2] [top 7] $lv]
    set y4    [hop [lsbx $c2] [lsbx $c3] [bot 0] -$lv]
    label_net xtrim_${s}16_8 metal2 [expr {([lsbx $c0] + [lsbx $c1]) / 2.0}] $y16_8
    dummy_bar [lsbx $c3] [top 6]                    ;# string end on vss, row 7 spare
    if {$s eq "rep"} {
        strap $c0 7 1                               ;# head a on rep16
        strap $c0 8                                 ;# heads a and b, rep_b6
        # head b back onto rep16
        set x16 [expr {[lsbx $c0] + 0.6}]
        stack 1 2 $x16 [top 9]
        stack 1 2 $x16 $Y_J78
        vwire 2 $x16 [top 9] $Y_J78
    } else {
        strap $c0 7                                 ;# head on P16
        set x16 [lsbx $c0]
        dummy_bar [lsbx $c0] [bot 9]
    }
    foreach c [list $c1 $c2] { dummy_bar [lsbx $c] [bot 8] }
    # taps down to the channel: node, x, y
    lappend taps ${s}16 $x16 $Y_J78 \
                 ${s}8  [lsbx $c1] $y8 \
                 ${s}4  [lsbx $c2] $y4 \
                 ${s}2  [expr {[lsbx $c3] - 0.5}] [junction 3] \
                 ${s}1  [expr {[lsbx $c3] + 0.5}] [junction 5]
}
dummy_bar [lsbx 0] [bot 0]
dummy_bar [lsbx [expr {$LSB_COLS - 1}]] [bot 0]

# ------------------------------------------------------------------
# Trim array: base section
# ------------------------------------------------------------------
# Twenty columns: dummies at the ends, six groups of a copy, a main and
# a replica base unit between, each string a serpentine of six.

proc basex {j} { return [expr {$::X_BASE + $j * $::COL}] }
proc bcol {u s} { return [expr {1 + 3 * $u + [lsearch $::STRINGS $s]}] }

for {set j 0} {$j < $BASE_COLS} {incr j} {
    place $rbase xrb_$j [basex $j] $Y_BASE
}
vwire 1 [basex 0] $Y_TIE1 $Y_BTOP               ;# dummy down to the switches' tie
dummy_bar [basex [expr {$BASE_COLS - 1}]] $Y_BBOT

foreach s $STRINGS {
    set lv [level $s]
    for {set u 0} {$u < $BASE_UNITS - 1} {incr u} {
        set xa [basex [bcol $u $s]]
        set xb [basex [bcol [expr {$u + 1}] $s]]
        if {$u % 2 == 0} {
            set y [hop $xa $xb $Y_BBOT -$lv]
        } else {
            set y [hop $xa $xb $Y_BTOP $lv]
        }
        label_net xtrim_${s}_b[expr {$u + 1}] metal2 [expr {($xa + $xb) / 2.0}] $y
    }
}

# the sixth base units into their heads: M3 up, M4 across, M3 down
foreach s $STRINGS {
    set xb [basex [bcol [expr {$BASE_UNITS - 1}] $s]]
    set xh [lsbx [scol 0 $s]]
    set y_head [expr {$s eq "rep" ? $Y_J89 : [top 8]}]
    set y [expr {$Y_BTOP + 2.0 + [level $s]}]
    drop 3 $xb $Y_BTOP 1 $y 4
    drop 3 $xh $y_head 1 $y 4
    hwire 4 $y $xb $xh
    label_net xtrim_${s}_b6 metal4 [expr {($xb + $xh) / 2.0}] $y
}

# ------------------------------------------------------------------
# Range switches and their always-on twins, over the base section
# ------------------------------------------------------------------
# One row, all four alike: xsrange_a xsrange_b | xsdummy_b xsdummy_a,
# mirrored about the middle gap, so each pair's path from rtop to its
# string's top is the other's mirror image. Even contacts up to the top
# bus (rtop at the ends, copy_t and main_t in the middle), odd contacts
# down to the bottom bus (copy_m, main_m), gates below.

proc draw_switch {info inst x yline nf} {
    set y [place_mos $info $inst $x $yline]
    set yt [expr {$yline + 3.0}]
    set yb [expr {$yline - 3.4}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [cx $info $x $k]
        if {$k % 2 == 0} { vwire 2 $xc $yline $yt } else { vwire 2 $xc $yline $yb }
    }
    set yg [gate_bus $info $x $y $nf]
    return [list $yt $yb $yg]
}

# vias from metal lo to hi over a square of side a: Magic fills it with cuts
proc wide_stack {lo hi x y a} {
    set h [expr {$a / 2.0}]
    for {set n $lo} {$n < $hi} {incr n} {
        rect via$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

set RS_HALF [expr {0.15 - [dict get $rswitch dx]}]   ;# half a device's width
set RS_GAP  1.0                                       ;# within a pair
set RS_MID  2.0                                       ;# between the pairs, for the gate vias
set x [expr {$X_RS + $RS_HALF}]
foreach inst {xsrange_a xsrange_b xsdummy_b xsdummy_a} {
    set X_$inst $x
    lassign [draw_switch $rswitch xtrim_$inst $x $Y_RS $RS_FINGERS] yt yb Y_RSG
    set x [expr {$x + 2 * $RS_HALF + ($inst eq "xsrange_b" ? $RS_MID : $RS_GAP)}]
}
set X_RSMID [expr {$X_xsrange_b + $RS_HALF + $RS_MID / 2.0}]
set Y_RT [expr {$Y_RS + 3.4}]
set Y_RB [expr {$Y_RS - 3.4}]
set last $RS_FINGERS
set prev [expr {$RS_FINGERS - 1}]

# top buses: rtop, copy_t, main_t, rtop
foreach inst {xsrange_a xsrange_b xsdummy_b xsdummy_a} {
    set xi [set X_$inst]
    hwire 2 $Y_RT [cx $rswitch $xi 0] [cx $rswitch $xi $last] $W_RTOP
}
# bottom buses: copy_m, main_m
hwire 2 $Y_RB [cx $rswitch $X_xsrange_a 1] [cx $rswitch $X_xsrange_b $prev] 0.6
hwire 2 $Y_RB [cx $rswitch $X_xsdummy_b 1] [cx $rswitch $X_xsdummy_a $prev] 0.6
label_net xtrim_copy_m metal2 $X_xsrange_a $Y_RB
label_net xtrim_main_m metal2 $X_xsdummy_a $Y_RB

# gates: hs on the range pair, vdd on the twins, each up on M5 in the
# middle gap
set X_HSG [expr {$X_RSMID - 0.5}]
set X_VDG [expr {$X_RSMID + 0.5}]
set gx0 [dict get $rswitch gx]
set gxn [expr {$gx0 + ($RS_FINGERS - 1) * [dict get $rswitch pitch]}]
hwire 1 $Y_RSG [expr {$X_xsrange_a + $gx0}] $X_HSG 0.16
hwire 1 $Y_RSG $X_VDG [expr {$X_xsdummy_a + $gxn}] 0.16
stack 1 5 $X_HSG $Y_RSG
stack 1 5 $X_VDG $Y_RSG

# rtop: both outer top buses up to one M4 bar, fed in the middle from
# its track under the NMOS row
hwire 4 $Y_RT $X_xsrange_a $X_xsdummy_a $W_RTOP
foreach xi [list $X_xsrange_a $X_xsdummy_a] { wide_stack 2 4 $xi $Y_RT 0.7 }
vwire 4 $X_RSMID $Y_RT $B_RTOP $W_RTOP
wide_stack 3 4 $X_RSMID $B_RTOP 0.7

# copy_t: M3 down from the inner end of its bus, across to the copy's
# first base unit
set X_COPYB [basex [bcol 0 copy]]
set X_COPYT [cx $rswitch $X_xsrange_b $prev]
wide_stack 2 3 $X_COPYT $Y_RT 0.7
vwire 3 $X_COPYT $Y_RT $Y_BTOP $W_RTOP
hwire 3 $Y_BTOP $X_COPYT $X_COPYB $W_RTOP
stack 1 3 $X_COPYB $Y_BTOP
label_net xtrim_copy_t metal3 [expr {($X_COPYT + $X_COPYB) / 2.0}] $Y_BTOP

# main_t: M3 straight down onto the main's first base unit
set X_MAINB [basex [bcol 0 main]]
wide_stack 2 3 $X_MAINB $Y_RT 0.7
vwire 3 $X_MAINB $Y_RT $Y_BTOP $W_RTOP
stack 1 3 $X_MAINB $Y_BTOP
label_net xtrim_main_t metal3 $X_MAINB [expr {($Y_RT + $Y_BTOP) / 2.0}]

# rrep up to its pin
set X_REPB [basex [bcol 0 rep]]
set Y_RREP [expr {$Y_TIE2 - 1.0}]
drop 3 $X_REPB $Y_BTOP 1 $Y_RREP 3

# ------------------------------------------------------------------
# Bit switches and the channel
# ------------------------------------------------------------------
# Three groups drawn alike, five switches each. Gap k of a group carries
# one node. A switch's even contacts (top bus) go to the gap on its left,
# its odd contacts (bottom bus) to the gap on its right. A tap's link is
# in series with its switch when on, so main's and copy's links are kept
# within about 5 um of each other. The copy's gates join the main's on M2 links
# below the row.

set Y_ST [expr {$Y_SW + 3.0}]
set Y_SB [expr {$Y_SW - 3.4}]
set gaps {}
set cb_pins {}
foreach {s x0} $X_GROUPS {
    set nodes [list ${s}16 ${s}8 ${s}4 ${s}2 ${s}1 vss]
    for {set i 0} {$i < 5} {incr i} {
        set bit [expr {4 - $i}]
        set xl [expr {$x0 + $i * $SW_STEP}]
        set x  [expr {$xl + $SW_STEP / 2.0}]
        set xr [expr {$xl + $SW_STEP}]
        lassign [draw_switch $switch xtrim_xs[string index $s 0]$bit $x $Y_SW $SW_FINGERS] yt yb yg
        hwire 2 $yt $xl [cx $switch $x $SW_FINGERS]
        hwire 2 $yb [cx $switch $x 1] $xr
        set yl [expr {$Y_GL + $i * $PITCH}]
        if {$s eq "rep"} {
            rect metal1 [expr {$x - $WIRE1 / 2}] 0.17 [expr {$x + $WIRE1 / 2}] $yg
            lappend cb_pins cbr$bit metal1 $x 0.3
        } else {
            rect metal1 [expr {$x - $WIRE1 / 2}] [expr {$yl - $WIRE1 / 2}] [expr {$x + $WIRE1 / 2}] $yg
            stack 1 2 $x $yl
            dict lappend glinks $bit $x
        }
    }
    for {set k 0} {$k < 6} {incr k} {
        set ys {}
        if {$k < 5} { lappend ys $Y_ST }
        if {$k > 0} { lappend ys $Y_SB }
        lappend gaps [lindex $nodes $k] [expr {$x0 + $k * $SW_STEP}] $ys
    }
}
dict for {bit xs} $glinks {
    set yl [expr {$Y_GL + (4 - $bit) * $PITCH}]
    span 2 $yl $xs
    lappend cb_pins cbm$bit metal2 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}] $yl
}
tie p [expr {$X_RAIL - 0.3}] [expr {[dict get $X_GROUPS copy] + 5 * $SW_STEP + 1.0}] $Y_TIE1 0.6
vwire 1 $X_RAIL $Y_TIE1 $Y_TIE2

# channel tracks, lowest first: a gap's M3 rises to its track, a tap's
# falls to its own, so where a gap passes within 0.75 um of a foreign
# tap (main1 by copy16) the tap's track lies higher
set track_order {rep1 rep2 rep4 rep8 copy1 copy2 copy4 copy8 main1 main2 main4 main8 rep16 main16 copy16}
foreach {node x ys} $gaps {
    foreach y $ys { stack 2 3 $x $y }
    if {$node eq "vss"} {
        vwire 3 $x $Y_SB $Y_TIE1
        stack 1 3 $x $Y_TIE1
        continue
    }
    set yt [expr {$Y_CH + [lsearch $track_order $node] * $PITCH}]
    vwire 3 $x [tcl::mathfunc::min {*}$ys] $yt
    stack 3 4 $x $yt
    foreach {tnode tx ty} $taps {
        if {$tnode ne $node} continue
        stack 1 3 $tx $ty
        vwire 3 $tx $ty $yt
        stack 3 4 $tx $yt
        hwire 4 $yt $x [expr {abs($tx - $x) < 0.6 ? $x + 0.6 : $tx}]
        label_net xtrim_$node metal4 [expr {($x + $tx) / 2.0}] $yt
    }
}

# ------------------------------------------------------------------
# NMOS row: Mn1, Mn2 and the K_hi units in common centroid
# ------------------------------------------------------------------
# Nineteen units between a dummy at each end, symmetric about the
# middle one: Mn1 at the quarter points and the centre, the two K_hi
# units between, Mn2 in the rest.

set UNITS 19
set MN1_AT {3 9 15}
set MNK_AT {6 12}
set MN_PITCH [expr {$MN_L + 1.2}]
proc mnx {s} { return [expr {$::X_MN + $s * $::MN_PITCH}] }

set drain2_x {}; set g2_x {}; set gk_x {}; set g1_x {}; set rtop_x {}
set n1 0; set n2 0; set nk 0
for {set s 0} {$s < $UNITS + 2} {incr s} {
    set x [mnx $s]
    set xd [cx $mn_top $x 0]
    set xs [cx $mn_top $x 1]
    set a [expr {$s - 1}]
    if {$s == 0 || $s == $UNITS + 1} {
        set y [place_mos $mn_bot xbmult_xmn_dummy_$s $x $Y_ROW]
        set yg [gy $mn_bot $y]
        foreach xx [list $xd $x $xs] yy [list $Y_ROW $yg $Y_ROW] lo {2 1 2} {
            drop 2 $xx $yy $lo $Y_TIE2 1
        }
        continue
    }
    if {[lsearch $MN1_AT $a] >= 0} {
        set y [place_mos $mn_top xbmult_xmn1_[incr n1] $x $Y_ROW]
        drop 2 $x [gy $mn_top $y] 1 $T_G1 3
        drop 2 $xd $Y_ROW 2 $T_G1 3
        drop 2 $xs $Y_ROW 2 $Y_TIE2 1
        lappend g1_x $x $xd
        continue
    }
    if {[lsearch $MNK_AT $a] >= 0} {
        set y [place_mos $mn_top xbmult_xmnk_[incr nk] $x $Y_ROW]
        drop 2 $x [gy $mn_top $y] 1 $T_GK 3
        lappend gk_x $x
    } else {
        set y [place_mos $mn_top xbmult_xmn2_[incr n2] $x $Y_ROW]
        drop 2 $x [gy $mn_top $y] 1 $T_G2 3
        lappend g2_x $x
    }
    drop 2 $xd $Y_ROW 2 $T_DRAIN2 3
    drop 2 $xs $Y_ROW 2 $B_RTOP 3
    lappend drain2_x $xd; lappend rtop_x $xs
}

# ------------------------------------------------------------------
# Start-up leg and K_hi gate switches, left of the NMOS row
# ------------------------------------------------------------------

# xmsense: a Mn1 unit, gate up to g1
set y [place_mos $mn_top xstartup_xmsense $X_SENSE $Y_ROW]
drop 2 $X_SENSE [gy $mn_top $y] 1 $T_G1 3
drop 2 [cx $mn_top $X_SENSE 0] $Y_ROW 2 $B_SENSE 3
drop 2 [cx $mn_top $X_SENSE 1] $Y_ROW 2 $Y_TIE2 1
lappend g1_x $X_SENSE
set sense_x [list [cx $mn_top $X_SENSE 0]]

# xmstart (drain pg) and xmstartc (drain pc): gates on top, their stubs
# run down over the device to sense
set pg_x {}; set pc_x {}
foreach {inst x track} [list xmstart $X_START $T_PG xmstartc $X_STARTC $T_PC] {
    set y [place_mos $start xstartup_$inst $x $Y_ROW]
    drop 2 [cx $start $x 0] $Y_ROW 2 $track 3
    drop 2 $x [gy $start $y] 1 $B_SENSE 3
    drop 2 [cx $start $x 1] $Y_ROW 2 $Y_TIE2 1
    lappend sense_x $x
    if {$inst eq "xmstart"} { lappend pg_x [cx $start $x 0] } else { lappend pc_x [cx $start $x 0] }
}

# xmgn: g2 to gk in the high range, gate out to the left
set y [place_mos $mgn xbmult_xmgn $X_GN $Y_ROW]
set X_GNG [expr {$X_GN - 1.2}]
set yg [gate_bus $mgn $X_GN $y 1 $X_GNG]
drop 2 $X_GNG $yg 1 $T_HS 3
drop 2 [cx $mgn $X_GN 0] $Y_ROW 2 $T_GK 3
drop 2 [cx $mgn $X_GN 1] $Y_ROW 2 $T_G2 3
lappend gk_x [cx $mgn $X_GN 0]; lappend g2_x [cx $mgn $X_GN 1]
set hs_x [list $X_GNG]

# xmgoff: gk to vss in the low range, gate out to the right
set y [place_mos $mgn xbmult_xmgoff $X_GOFF $Y_ROW]
set X_GOFFG [expr {$X_GOFF + 1.2}]
set yg [gate_bus $mgn $X_GOFF $y 1 {} $X_GOFFG]
drop 2 $X_GOFFG $yg 1 $T_HSB 3
drop 2 [cx $mgn $X_GOFF 0] $Y_ROW 2 $T_GK 3
drop 2 [cx $mgn $X_GOFF 1] $Y_ROW 2 $Y_TIE2 1
lappend gk_x [cx $mgn $X_GOFF 0]
set hsb_x [list $X_GOFFG]

# ------------------------------------------------------------------
# Mn2's cascode and the follower's range switch, right of the row
# ------------------------------------------------------------------

# xmmc2: even contacts pg, odd drain2; one finger as in the schematic
# (narrower fingers, with their own threshold, moved the core current by
# 1.4 % at ss, -40 C), standing on the tie, its gate at the top on the
# follower well's tie, cb
set Y_MC2L [expr {$Y_TIE2 + 1.4 + $MC2_W / 2.0}]
set y [place_mos $mc2 xbmult_xmmc2 $X_MC2 $Y_MC2L]
for {set k 0} {$k <= $MC_FINGERS} {incr k} {
    set xc [cx $mc2 $X_MC2 $k]
    if {$k % 2 == 0} {
        drop 2 $xc $Y_MC2L 2 $T_PG 3; lappend pg_x $xc
    } else {
        drop 2 $xc $Y_MC2L 2 $T_DRAIN2 3; lappend drain2_x $xc
    }
}
set X_CB [expr {$X_PF + [dict get $mpf sx]}]     ;# xmpf's source, cb
gate_bus $mc2 $X_MC2 $y $MC_FINGERS [expr {$X_PFH + 2.4}]

# xmsf: drain fx up to xmpfh's drain, gate out to the right
set y [place_mos $msf xbmult_xmsf $X_SF $Y_ROW]
set X_SFG [expr {$X_SF + 1.2}]
set yg [gate_bus $msf $X_SF $y 1 {} $X_SFG]
drop 2 $X_SFG $yg 1 $T_HS 3
lappend hs_x $X_SFG
set X_FX [cx $msf $X_SF 0]
drop 2 $X_FX $Y_ROW 2 $Y_PFHL 2
drop 2 [cx $msf $X_SF 1] $Y_ROW 2 $Y_TIE2 1
label_net xbmult_fx metal2 $X_FX [expr {($Y_ROW + $Y_PC) / 2.0}]

tie p $X_LEFT [expr {$X_RTOPR + 0.5}] $Y_TIE2 0.6

# ------------------------------------------------------------------
# Cascode row: mirror cascodes (well s1, and s2 if Mp2 has them) under
# the mirror's middle, and the followers (well cb)
# ------------------------------------------------------------------
# Gates below, drains down to their tracks, sources up to the well's tie
# (the bulk), which joins them; one riser a well takes them on to their
# track under the mirror, between two of the mirror's drain lines.

set MPC_UNIT [expr {$MPC_FINGERS * [dict get $mpc pitch] + 1.4}]
set MP_PITCH [expr {$MP_L + 1.4}]
set MP_DRAIN [expr {$X_MP + [dict get $mp_top dx]}]
# x nearest to x0 midway between two mirror drain lines
proc between_drains {x0} {
    set k [expr {round(($x0 - $::MP_DRAIN) / $::MP_PITCH - 0.5)}]
    return [expr {$::MP_DRAIN + ($k + 0.5) * $::MP_PITCH}]
}

set s1_x {}; set s2_x {}; set cb_x {}
set wells [list s1 $T_G1 $U_S1]
if {$MP2_CASCODE} { lappend wells s2 $T_PG $U_S2 }
set half [expr {[dict get $mpc pitch] * $MPC_FINGERS / 2.0 + 1.06}]
set WELL_STEP [expr {$MPC_UNIT + 2 * $half + 2.0}]
set x0 [expr {$X_MP + ($PATTERN_LEN + 1) / 2.0 * $MP_PITCH - $MPC_UNIT / 2.0 - ([llength $wells] / 3 - 1) * $WELL_STEP / 2.0}]
foreach {net track strack} $wells {
    for {set u 0} {$u < 2} {incr u} {
        set x [expr {$x0 + $u * $MPC_UNIT}]
        set y [place_mos $mpc xbmult_xmpc[string index $net 1]_[expr {$u + 1}] $x $Y_PC]
        for {set k 0} {$k <= $MPC_FINGERS} {incr k} {
            set xc [cx $mpc $x $k]
            if {$k % 2 == 0} {
                drop 2 $xc $Y_PC 2 $track 3
                if {$net eq "s1"} { lappend g1_x $xc } else { lappend pg_x $xc }
            } else {
                drop 2 $xc $Y_PC 2 $Y_CNT 1
            }
        }
    }
    set xg1 [expr {$x0 + $MPC_UNIT + [dict get $mpc gx] + ($MPC_FINGERS - 1) * [dict get $mpc pitch]}]
    set yg [gate_bus $mpc $x0 $y $MPC_FINGERS {} $xg1]
    set xm [expr {$x0 + $MPC_UNIT / 2.0}]
    drop 2 $xm $yg 1 $T_PC 3
    lappend pc_x $xm
    nwell_tied [expr {$x0 - $half}] [expr {$x0 + $MPC_UNIT + $half}] [expr {$Y_PC - 2.4}] $Y_CNT
    set xr [between_drains $xm]
    drop 2 $xr $Y_CNT 1 $strack 3
    lappend ${net}_x $xr
    label_net xbmult_$net metal1 $xm $Y_CNT
    set x0 [expr {$x0 + $WELL_STEP}]
}

# followers: sources cb, gates rtop, xmpf's drain to vss, xmpfh's to fx
set y [place_mos $mpf xbmult_xmpf $X_PF $Y_PFL]
set yg [gate_bus $mpf $X_PF $y 1]
drop 2 [cx $mpf $X_PF 0] $Y_PFL 2 $Y_TIE2 1
drop 2 $X_CB $Y_PFL 2 $U_CB 3
stack 1 2 $X_CB $Y_CNT
lappend cb_x $X_CB
set y [place_mos $mpfh xbmult_xmpfh $X_PFH $Y_PFHL]
set ygh [gate_bus $mpfh $X_PFH $y 1]
drop 2 [cx $mpfh $X_PFH 1] $Y_PFHL 2 $Y_CNT 1
nwell_tied [expr {$X_PF - 3.0}] [expr {$X_PFH + 3.0}] [expr {$Y_PFHL - $PFH_W / 2.0 - 0.4}] $Y_CNT
label_net xbmult_cb metal1 [expr {$X_PFH + 2.0}] $Y_CNT
# both gates to rtop on M4, then down the right edge on M2
stack 1 4 $X_PF $yg
drop 4 $X_PFH $ygh 1 $yg 4
hwire 4 $yg $X_PF $X_RTOPR
drop 2 $X_RTOPR $yg 4 $B_RTOP 3
lappend rtop_x $X_RTOPR

# ------------------------------------------------------------------
# PMOS mirror: two rows, Mp1 (A), Mp2 (B) and xmpb (C) fingers
# ------------------------------------------------------------------
# Each row reads A B B A A B C B A A B B A between dummies, symmetric
# about C, and the rows are alike, so a column's two fingers share one
# drain line. Row 1 has its gates on top, row 2 below, so both pg buses
# lie between the rows; sources go out to the ties above and below.

set NPOS [expr {[llength $PATTERN] + 2}]
proc mpx {i} { return [expr {$::X_MP + $i * $::MP_PITCH}] }
set Y_G1 [expr {$Y_M1 + [dict get $mp_top gy] - [dict get $mp_top dy] + 0.05}]
set Y_G2 [expr {$Y_M2 + [dict get $mp_bot gy] - [dict get $mp_bot dy] - 0.05}]
array set drain_track [list A $U_S1 B $U_S2 C $U_CB]
array set drain_net {A s1 B s2 C cb}
if {!$MP2_CASCODE} { array set drain_net {B pg} }
set n 0
for {set i 0} {$i < $NPOS} {incr i} {
    set x [mpx $i]
    set xd [cx $mp_top $x 0]
    set xs [cx $mp_top $x 1]
    if {$i == 0 || $i == $NPOS - 1} {
        # dummies: gates away from the pg buses, everything on vdd
        set y1 [place_mos $mp_bot xbmult_xmp_dummy_1_$i $x $Y_M1]
        set y2 [place_mos $mp_top xbmult_xmp_dummy_2_$i $x $Y_M2]
        rect metal1 [expr {$x - 0.15}] $Y_NT1 [expr {$x + 0.15}] [gy $mp_bot $y1]
        rect metal1 [expr {$x - 0.15}] [gy $mp_top $y2] [expr {$x + 0.15}] $Y_NT2
        # their contacts join the two ties in metal, not through the well
        foreach xx [list $xd $xs] {
            drop 2 $xx $Y_NT1 1 $Y_NT2 1
        }
        continue
    }
    set role [lindex $PATTERN [expr {$i - 1}]]
    incr n
    place_mos $mp_top xbmult_xmp${role}_1_$i $x $Y_M1
    place_mos $mp_bot xbmult_xmp${role}_2_$i $x $Y_M2
    drop 2 $xs $Y_M1 2 $Y_NT1 1
    drop 2 $xs $Y_M2 2 $Y_NT2 1
    vwire 2 $xd $Y_M1 $Y_M2
    if {$drain_net($role) eq "pg"} {
        stack 1 2 $xd $Y_G1                     ;# Mp2 a diode
    } else {
        drop 2 $xd $Y_M1 2 $drain_track($role) 3
        lappend $drain_net($role)_x $xd
    }
    # the two pg buses joined over every finger
    stack 1 2 $x $Y_G1
    stack 1 2 $x $Y_G2
    vwire 2 $x $Y_G1 $Y_G2
}
set X_PG_L [expr {$X_MP - 3.0}]
hwire 1 $Y_G1 $X_PG_L [mpx [expr {$NPOS - 2}]]
hwire 1 $Y_G2 [mpx 1] [mpx [expr {$NPOS - 2}]]
drop 2 $X_PG_L $Y_G1 1 $T_PG 3
lappend pg_x $X_PG_L

# ------------------------------------------------------------------
# xmgp and xmpull in the mirror's well
# ------------------------------------------------------------------

# xmgp: g2 to gk in the high range, gate out to the right
set y [place_mos $mgp xbmult_xmgp $X_GP $Y_M1]
set X_GPG [expr {$X_GP + 1.4}]
set yg [gate_bus $mgp $X_GP $y 1 {} $X_GPG]
drop 2 $X_GPG $yg 1 $T_HSB 3
drop 2 [cx $mgp $X_GP 0] $Y_M1 2 $T_GK 3
drop 2 [cx $mgp $X_GP 1] $Y_M1 2 $T_G2 3
lappend hsb_x $X_GPG; lappend gk_x [cx $mgp $X_GP 0]; lappend g2_x [cx $mgp $X_GP 1]

# xmpull: drain down to sense, gate to vss round the left edge
set y [place_mos $pull xstartup_xmpull $X_PULL $Y_M2]
set xd [cx $pull $X_PULL 0]; set xs [cx $pull $X_PULL 1]
set yg [gy $pull $y]
foreach x [list $xd $xs] {
    rect metal1 [expr {$x - 0.15}] [expr {$Y_M2 - 0.25}] [expr {$x + 0.15}] $Y_M2
}
drop 2 $xs $Y_M2 2 $Y_NT2 1
drop 2 $xd $Y_M2 2 $B_SENSE 3
lappend sense_x $xd
set X_PULLG [expr {$X_PULL - 4.0}]
set X_VSSL  1.0
set Y_VSSL  [expr {$T_HSB + 1.2}]
drop 2 $X_PULLG $yg 1 $Y_VSSL 1
hwire 1 $Y_VSSL $X_VSSL $X_PULLG
drop 2 $X_VSSL $Y_VSSL 1 $Y_TIE2 1

# the well and its ties
set NW_X1 [expr {$X_PULL - $PULL_L / 2.0 - 1.2}]
set NW_X2 [expr {[mpx [expr {$NPOS - 1}]] + $MP_L / 2.0 + 1.2}]
rect nwell $NW_X1 [expr {$Y_NT1 - 0.8}] $NW_X2 [expr {$Y_NT2 + 0.8}]
tie n [expr {$NW_X1 + 0.6}] [expr {$NW_X2 - 0.6}] $Y_NT1 1.0
tie n [expr {$NW_X1 + 0.6}] [expr {$NW_X2 - 0.6}] $Y_NT2 1.0

# ------------------------------------------------------------------
# vdd and hs down to the range switches' gates, on M5
# ------------------------------------------------------------------

# hs across at its track's level, vdd across above it, both down in the
# switches' middle gap
set X_VDDV [expr {$NW_X1 + 2.2}]
set Y_VDD5 [expr {$T_HSB + 0.6}]
stack 1 5 $X_VDDV $Y_NT1
vwire 5 $X_VDDV $Y_NT1 $Y_VDD5
hwire 5 $Y_VDD5 $X_VDDV $X_VDG
vwire 5 $X_VDG $Y_VDD5 $Y_RSG
stack 3 5 $X_GNG $T_HS
hwire 5 $T_HS $X_GNG $X_HSG
vwire 5 $X_HSG $T_HS $Y_RSG

# ------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------

span 3 $T_DRAIN2 $drain2_x
span 3 $T_G2  $g2_x
span 3 $T_GK  $gk_x
span 3 $T_G1  $g1_x
span 3 $T_PG  $pg_x
span 3 $T_PC  $pc_x
span 3 $T_HS  $hs_x
span 3 $T_HSB $hsb_x
span 3 $B_SENSE $sense_x
lappend rtop_x $X_RSMID
span 3 $B_RTOP $rtop_x $W_RTOP
span 3 $U_S1 $s1_x
if {$MP2_CASCODE} { span 3 $U_S2 $s2_x }
span 3 $U_CB $cb_x

# ------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------

set order {vdd vss pg g1 g2 pc rtop rrep hs hsb cbm4 cbm3 cbm2 cbm1 cbm0 cbr4 cbr3 cbr2 cbr1 cbr0}
set pins [list \
    vdd  metal1 [expr {$NW_X1 + 1.0}]  $Y_NT2 \
    vss  metal1 [expr {$X_LEFT + 0.5}] $Y_TIE2 \
    pg   metal3 [tcl::mathfunc::min {*}$pg_x] $T_PG \
    g1   metal3 [tcl::mathfunc::min {*}$g1_x] $T_G1 \
    g2   metal3 [tcl::mathfunc::min {*}$g2_x] $T_G2 \
    pc   metal3 [tcl::mathfunc::min {*}$pc_x] $T_PC \
    rtop metal3 [expr {$X_RSMID + 2.0}] $B_RTOP \
    rrep metal3 $X_REPB $Y_RREP \
    hs   metal3 [tcl::mathfunc::min {*}$hs_x] $T_HS \
    hsb  metal3 [tcl::mathfunc::min {*}$hsb_x] $T_HSB ]
foreach {name layer x y} [concat $pins $cb_pins] {
    label_net $name $layer $x $y [expr {[lsearch $order $name] + 1}]
}
label_net xbmult_drain2 metal3 [lindex $drain2_x 0] $T_DRAIN2
label_net xbmult_gk     metal3 [lindex $gk_x 0] $T_GK
label_net xbmult_s1     metal3 [lindex $s1_x 0] $U_S1
if {$MP2_CASCODE} { label_net xbmult_s2 metal3 [lindex $s2_x 0] $U_S2 }
label_net xstartup_sense metal3 [lindex $sense_x 0] $B_SENSE

# inner LSB nodes, named as in the schematic
proc name_node {node layer x y} { label_net xtrim_$node $layer $x $y }
foreach s $STRINGS {
    set c0 [scol 0 $s]; set c1 [scol 1 $s]; set c2 [scol 2 $s]; set c3 [scol 3 $s]
    for {set r 0} {$r < 7} {incr r} {
        name_node ${s}16_[expr {7 - $r}] metal1 [lsbx $c0] [junction $r]
        name_node ${s}16_[expr {9 + $r}] metal1 [lsbx $c1] [junction $r]
        name_node ${s}8_[expr {7 - $r}]  metal1 [lsbx $c2] [junction $r]
    }
    foreach r {0 1 2} { name_node ${s}4_[expr {$r + 1}] metal1 [lsbx $c3] [junction $r] }
    name_node ${s}2_1 metal1 [lsbx $c3] [junction 4]
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
puts "core bbox [box values]"
if {[info exists env(CORE_GDS)]} {
    gds write $env(CORE_GDS)
    quit -noprompt
}
