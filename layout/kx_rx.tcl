load kx_rx

# drawing helpers, all in microns
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# third metal under or over a via is at least 0.6 um square, for its minimum area
proc via {level x y {w 0.6} {h 0.6}} {
    box [expr {$x - $w / 2}]um [expr {$y - $h / 2}]um [expr {$x + $w / 2}]um [expr {$y + $h / 2}]um
    sky130::via${level}_draw
    if {$level == 2 || $level == 3} {
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# vias from first metal up to metal level top at one point
proc stack {x y top} {
    via 1 $x $y 0.26 0.26
    if {$top >= 3} {via 2 $x $y 0.4 0.4}
    if {$top >= 4} {via 3 $x $y 0.4 0.4}
}

# tap diffusion under first metal along a line, 0.6 um wide
proc tapline {tap contact x1 y1 x2 y2} {
    foreach layer [list $tap li m1] {
        rect $layer [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    }
    if {$x1 == $x2} {
        set y1 [expr {$y1 + 0.3}]
        set y2 [expr {$y2 - 0.3}]
    } else {
        set x1 [expr {$x1 + 0.3}]
        set x2 [expr {$x2 - 0.3}]
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    }
}

# guard ring whose sides are centred on the box
proc ring {tap contact x1 y1 x2 y2} {
    tapline $tap $contact $x1 $y1 $x2 $y1
    tapline $tap $contact $x1 $y2 $x2 $y2
    tapline $tap $contact $x1 $y1 $x1 $y2
    tapline $tap $contact $x2 $y1 $x2 $y2
}

# one transistor, gate pads above or below
proc mos {type name x y w nf pads} {
    set p [sky130::sky130_fd_pr__${type}_g5v0d10v5_defaults]
    set p [dict merge $p [dict create w $w l 0.5 nf $nf guard 0 \
        topc [expr {$pads eq "top"}] botc [expr {$pads eq "bottom"}]]]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name {*}$p
}

# a row of nx resistor units, 6.21 um apart
proc resrow {name x y l nx} {
    set p [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] [dict create l $l nx $nx guard 0]]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 $name {*}$p
}

# string
# The units share one column pitch. The lower block (RLO) and the upper block (RUP) sit under
# the divider, and each row has a dummy unit at both ends. Dummies are shorted by first
# metal over their whole length and tied to the substrate ring.
set x0 3.0
set pitch 6.21
proc ux {c} { expr {$::x0 + $c * $::pitch} }

set ylo 3.0
set llo 15.665
set lup 7.447
set yup [expr {$ylo + $llo + 5.16}]
set ydiv [expr {$yup + $lup + 12.728}]
set rowpitch 12.0
resrow rlo [ux 0] $ylo $llo 10
resrow rup [ux 0] $yup $lup 8
for {set s 1} {$s <= 8} {incr s} {
    resrow rdiv$s [ux 0] [expr {$ydiv + ($s - 1) * $rowpitch}] 1 26
}
set ytop [expr {$ydiv + 7 * $rowpitch + 5.16}]

# row centres of the switch block; row t holds the taps at the divider's strap t
proc yc {t} { expr {$::ydiv + $::rowpitch * $t - 3.42} }
proc slot {t k} { expr {[yc $t] - 3.6 + 0.8 * $k} }

# lower block: vrx below, tap0 above
rect m1 [expr {[ux 1] + 0.02}] [expr {$ylo + 0.06}] [expr {[ux 8] + 5.71}] [expr {$ylo + 2.105}]
rect m1 [expr {[ux 1] + 0.02}] [expr {$ylo + $llo + 2.055}] [expr {[ux 8] + 5.71}] [expr {$ylo + $llo + 4.1}]

# upper block: tap0 below, joined to the lower block, x above
rect m1 [expr {[ux 1] + 0.02}] [expr {$yup + 0.06}] [expr {[ux 6] + 5.71}] [expr {$yup + 2.105}]
rect m1 [expr {[ux 1] + 0.02}] [expr {$ylo + $llo + 4.1}] [expr {[ux 6] + 5.71}] [expr {$yup + 0.06}]
rect m1 [expr {[ux 1] + 0.02}] [expr {$yup + $lup + 2.055}] [expr {[ux 6] + 5.71}] [expr {$yup + $lup + 4.1}]

# dummies
set ring0 0.8
rect m1 [expr {[ux 0] + 0.02}] $ring0 [expr {[ux 0] + 5.71}] $ytop
rect m1 [expr {[ux 25] + 0.02}] $ydiv [expr {[ux 25] + 5.71}] $ytop
rect m1 [expr {[ux 9] + 0.02}] $ring0 [expr {[ux 9] + 5.71}] [expr {$ylo + $llo + 4.16}]
rect m1 [expr {[ux 7] + 0.02}] $yup [expr {[ux 7] + 5.71}] [expr {$yup + $lup + 4.16}]
rect m1 [expr {[ux 7] + 5.7}] 29.0 [expr {[ux 9] + 2.5}] 30.0
rect m1 [expr {[ux 9] + 1.5}] [expr {$ylo + $llo + 4.1}] [expr {[ux 9] + 2.5}] 30.0

# divider straps: strap t of group g joins the top of segment t and the bottom of segment
# t + 1 over the group's three columns
for {set g 0} {$g < 8} {incr g} {
    set xa [expr {[ux [expr {3 * $g + 1}]] + 0.02}]
    set xb [expr {[ux [expr {3 * $g + 3}]] + 5.71}]
    rect m1 $xa [expr {[yc 0] - 4.0}] $xb [expr {$ydiv + 2.105}]
    for {set t 1} {$t <= 7} {incr t} {
        rect m1 $xa [expr {$ydiv + ($t - 1) * $rowpitch + 3.055}] $xb [expr {$ydiv + $t * $rowpitch + 2.105}]
    }
    rect m1 $xa [expr {$ydiv + 7 * $rowpitch + 3.055}] $xb [expr {$ydiv + 7 * $rowpitch + 5.1}]
}

# the last segment of group 7 would be tap 64: it is a dummy, shorted at x
set xd [expr {[ux 23] + 3.0}]
via 1 $xd [expr {[yc 7]}] 0.26 0.26
via 1 $xd [expr {$ydiv + 7 * $rowpitch + 4.0}] 0.26 0.26
rect m2 [expr {$xd - 0.15}] [yc 7] [expr {$xd + 0.15}] [expr {$ydiv + 7 * $rowpitch + 4.0}]

# group g ends where group g + 1 starts: strap 8 to strap 0 on fourth metal
set yjog [expr {[yc 8] + 1.0}]
for {set g 0} {$g < 7} {incr g} {
    set xa [expr {[ux [expr {3 * $g + 2}]] + 3.0}]
    set xb [expr {[ux [expr {3 * $g + 4}]] + 2.0}]
    via 1 $xa [expr {$ydiv + 7 * $rowpitch + 4.0}] 0.26 0.26
    rect m2 [expr {$xa - 0.15}] [expr {$ydiv + 7 * $rowpitch + 4.0}] [expr {$xa + 0.15}] [expr {$yjog + 0.15}]
    rect m2 [expr {$xa - 0.15}] [expr {$yjog - 0.15}] [expr {$xb + 0.15}] [expr {$yjog + 0.15}]
    via 2 $xb $yjog 0.4 0.4
    via 3 $xb $yjog 0.4 0.4
    rect m4 [expr {$xb - 0.2}] [slot 0 9] [expr {$xb + 0.2}] $yjog
    stack $xb [slot 0 9] 4
}

# tap0 of the blocks to the divider's first strap, which carries the divider current only
set xl [expr {[ux 2] + 3.0}]
via 1 $xl [expr {$ylo + $llo + 3.0}] 0.26 0.26
via 1 $xl [expr {$ydiv + 1.0}] 0.26 0.26
rect m2 [expr {$xl - 0.15}] [expr {$ylo + $llo + 3.0}] [expr {$xl + 0.15}] [expr {$ydiv + 1.0}]

# x of the upper block to the divider's last strap, whose contact is the sense tap of code 63
set xx [expr {[ux 24] + 3.0}]
set yx [expr {$yup + $lup + 3.0}]
stack 40.0 $yx 4
rect m4 39.8 [expr {$yx - 0.2}] [expr {$xx + 0.2}] [expr {$yx + 0.2}]
rect m4 [expr {$xx - 0.2}] [expr {$yx - 0.2}] [expr {$xx + 0.2}] [expr {$ydiv + 7 * $rowpitch + 4.0}]
stack $xx [expr {$ydiv + 7 * $rowpitch + 4.0}] 4

# well bias divider: vss - 7 units - pwb - vrx - nwb - 6 units - vdd, 25 um units of 0.35 um
# joined alternately at top and bottom
set xb 70.0
set lb 25.0
set p [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [dict create l $lb nx 15 guard 0]]
box ${xb}um ${ylo}um ${xb}um ${ylo}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rbias {*}$p
proc bridge {k} { expr {$::xb + ($k - 1) * 0.83 + 0.59} }
for {set k 1} {$k < 15} {incr k} {
    if {$k % 2} {
        set y1 [expr {$ylo + $lb + 2.025}]
        set y2 [expr {$ylo + $lb + 4.13}]
    } else {
        set y1 [expr {$ylo + 0.03}]
        set y2 [expr {$ylo + 2.135}]
    }
    rect m1 [expr {$xb + ($k - 1) * 0.83 + 0.05}] $y1 [expr {$xb + $k * 0.83 + 0.3}] $y2
}
rect m1 [expr {$xb + 0.05}] $ring0 [expr {$xb + 0.3}] [expr {$ylo + 1.0}]
set ypw 30.3
set ynw 31.1
set yvd 31.9
stack [bridge 7] $ypw 3
stack [bridge 9] $ynw 3
stack [expr {$xb + 14 * 0.83 + 0.175}] $yvd 3
via 1 [bridge 8] [expr {$ylo + 1.0}] 0.26 0.26
via 1 [expr {[ux 8] + 4.9}] [expr {$ylo + 1.0}] 0.26 0.26
rect m2 [expr {[ux 8] + 4.75}] [expr {$ylo + 0.85}] [expr {[bridge 8] + 0.15}] [expr {$ylo + 1.15}]

# substrate ring round the string and the bias divider
set rx2 [expr {[ux 26] + 1.0}]
set ry2 [expr {$yjog + 2.4}]
ring mvpsd mvpsc $ring0 $ring0 $rx2 $ry2
rect m1 [expr {[ux 25] + 5.7}] 60.0 $rx2 61.0

# switch block
# Column j holds the eight first-level switches of group j in an isolated p-well at pwb,
# their PMOS halves in n-well stripes at nwb, and the second-level switch on top; the enable
# gates sit to the right of the deep n-well. Taps arrive on third metal, tap 8j + t in slot j
# of row t. Slot 8 carries sel_lob and slot 9 reaches fourth metal (mid, sel_hib).
set xs0 174.0
set colpitch 26.5
proc xt {j} { expr {$::xs0 + $j * $::colpitch} }
proc xg {j} { expr {[xt $j] + 11.5} }
set xlo [expr {[xg 7] + 10.0}]
set yvdd [expr {[yc 8] + 8.5}]
set yvss [expr {[yc 8] + 10.0}]

# transmission gate with its NMOS at (x, y) and the PMOS above; strips alternate a, b, a, b, a
proc tg {name x y} {
    mos nfet ${name}n $x $y 3 4 bottom
    mos pfet ${name}p [expr {$x - 0.18}] [expr {$y + 4.4}] 3 4 top
    for {set k 0} {$k <= 4} {incr k} {
        rect m1 [expr {$x + 0.03 + 0.79 * $k}] [expr {$y + 3.44}] [expr {$x + 0.26 + 0.79 * $k}] [expr {$y + 4.71}]
    }
    rect m1 [expr {$x + 0.31}] [expr {$y + 0.05}] [expr {$x + 4.0}] [expr {$y + 0.28}]
    rect m1 [expr {$x + 0.31}] [expr {$y + 7.915}] [expr {$x + 4.0}] [expr {$y + 8.145}]
    rect m1 [expr {$x + 3.5}] [expr {$y + 7.915}] [expr {$x + 4.0}] [expr {$y + 8.7}]
    via 1 [expr {$x + 3.75}] [expr {$y + 0.165}] 0.26 0.26
    via 1 [expr {$x + 3.75}] [expr {$y + 8.5}] 0.26 0.26
    foreach k {0 2 4} {
        via 1 [expr {$x + 0.145 + 0.79 * $k}] [expr {$y + 1.5}] 0.26 0.4
    }
    foreach k {1 3} {
        via 1 [expr {$x + 0.145 + 0.79 * $k}] [expr {$y + 6.0}] 0.26 0.4
    }
    rect m2 [expr {$x - 1.75}] [expr {$y + 1.35}] [expr {$x + 3.435}] [expr {$y + 1.65}]
    rect m2 [expr {$x - 0.95}] [expr {$y + 5.85}] [expr {$x + 2.645}] [expr {$y + 6.15}]
    rect nwell [expr {$x - 0.5}] [expr {$y + 4.21}] [expr {$x + 5.5}] [expr {$y + 8.21}]
}

# m2 between two points on one line, 0.3 um wide
proc hline {x1 x2 y} {
    rect m2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}
proc vline {x y1 y2} {
    rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# inverter of the enable gate: NMOS at (x + 4, y - 0.465), PMOS above, output on the left strips
proc inverter {name x y} {
    mos nfet ${name}n [expr {$x + 4.0}] [expr {$y - 0.465}] 1 1 top
    mos pfet ${name}p [expr {$x + 3.82}] [expr {$y + 5.8}] 2 1 bottom
    via 1 [expr {$x + 4.54}] [expr {$y + 0.94}] 0.26 0.26
    via 1 [expr {$x + 4.54}] [expr {$y + 5.98}] 0.26 0.26
    vline [expr {$x + 4.54}] [expr {$y + 0.94}] [expr {$y + 5.98}]
    via 1 [expr {$x + 4.145}] [expr {$y + 0.165}] 0.26 0.4
    hline [expr {$x + 4.145}] [expr {$x + 5.6}] [expr {$y + 0.165}]
    vline [expr {$x + 5.6}] [expr {$y + 0.165}] [expr {$y + 8.5}]
    hline [expr {$x + 4.145}] [expr {$x + 5.6}] [expr {$y + 8.5}]
    rect m1 [expr {$x + 4.03}] [expr {$y + 8.3}] [expr {$x + 4.26}] [expr {$y + 8.75}]
    via 1 [expr {$x + 4.145}] [expr {$y + 8.5}] 0.26 0.26
    rect m1 [expr {$x + 4.82}] [expr {$y - 0.9}] [expr {$x + 5.05}] [expr {$y - 0.335}]
    rect m1 [expr {$x + 4.82}] [expr {$y + 8.3}] [expr {$x + 5.05}] [expr {$y + 9.0}]
}

# supply bars of one row of gates with their own n-well
proc gatewells {x y} {
    tapline mvpsd mvpsc [expr {$x - 0.3}] [expr {$y - 1.2}] [expr {$x + 5.3}] [expr {$y - 1.2}]
    rect m1 [expr {$x + 5.3}] [expr {$y - 1.5}] [expr {$x + 7.1}] [expr {$y - 0.9}]
    tapline mvnsd mvnsc [expr {$x - 0.3}] [expr {$y + 9.3}] [expr {$x + 5.3}] [expr {$y + 9.3}]
    rect m1 [expr {$x - 1.8}] [expr {$y + 9.0}] [expr {$x - 0.3}] [expr {$y + 9.6}]
    rect nwell [expr {$x - 1.0}] [expr {$y + 5.3}] [expr {$x + 6.0}] [expr {$y + 9.95}]
}

# enable gate: nor of sel_lob and sel_hib, then the inverter; lo_en leaves on the left at
# y + 0.165 and lo_enb at y + 8.5
proc andgate {name x y} {
    mos nfet ${name}nb $x [expr {$y - 0.465}] 1 1 top
    mos nfet ${name}na [expr {$x + 2.0}] [expr {$y - 0.465}] 1 1 top
    mos pfet ${name}pa [expr {$x - 0.18}] [expr {$y + 5.8}] 2 1 bottom
    mos pfet ${name}pb [expr {$x + 1.82}] [expr {$y + 5.8}] 2 1 bottom
    inverter ${name}i $x $y

    # gates: sel_hib on the left pair, sel_lob on the middle pair
    foreach gx [list [expr {$x + 0.54}] [expr {$x + 2.54}]] {
        via 1 $gx [expr {$y + 0.94}] 0.26 0.26
        via 1 $gx [expr {$y + 5.98}] 0.26 0.26
    }
    vline [expr {$x + 0.54}] [expr {$y + 0.94}] [expr {$y + 7.7}]
    via 2 [expr {$x + 0.54}] [expr {$y + 7.7}] 0.4 0.4
    via 3 [expr {$x + 0.54}] [expr {$y + 7.7}] 0.4 0.4
    vline [expr {$x + 2.54}] [expr {$y + 0.94}] [expr {$y + 5.98}]
    hline [expr {$x + 1.6}] [expr {$x + 2.54}] [expr {$y + 3.0}]
    vline [expr {$x + 1.6}] [expr {$y + 3.0}] [expr {$y + 6.9}]
    via 2 [expr {$x + 1.6}] [expr {$y + 6.9}] 0.4 0.4

    # nor output: both NMOS drains, the series PMOS drain and the inverter gate
    via 1 [expr {$x + 0.145}] [expr {$y + 0.165}] 0.26 0.4
    via 1 [expr {$x + 2.145}] [expr {$y + 0.165}] 0.26 0.4
    vline [expr {$x + 3.4}] [expr {$y + 0.165}] [expr {$y + 7.1}]
    hline [expr {$x + 3.4}] [expr {$x + 4.54}] [expr {$y + 3.5}]
    via 1 [expr {$x + 2.935}] [expr {$y + 7.1}] 0.26 0.4
    hline [expr {$x + 2.935}] [expr {$x + 3.4}] [expr {$y + 7.1}]
    rect m1 [expr {$x + 0.82}] [expr {$y + 6.9}] [expr {$x + 2.26}] [expr {$y + 7.3}]

    # supplies
    foreach sx [list 0.82 2.82] {
        rect m1 [expr {$x + $sx}] [expr {$y - 0.9}] [expr {$x + $sx + 0.23}] [expr {$y - 0.335}]
    }
    rect m1 [expr {$x + 0.03}] [expr {$y + 8.3}] [expr {$x + 0.26}] [expr {$y + 9.0}]
}

for {set j 0} {$j < 8} {incr j} {
    set x [xt $j]
    set xa [xg $j]
    set tmin [expr {$j == 0 ? -2 : 0}]

    # deep n-well with its n-well ring at nwb and the p-well tap at pwb
    set dx1 [expr {$x - 4.5}]
    set dx2 [expr {$x + 6.0}]
    set dy1 [expr {[yc $tmin] - 7.0}]
    set dy2 [expr {[yc 8] + 6.0}]
    rect dnwell $dx1 $dy1 $dx2 $dy2
    rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
    box [expr {$dx1 + 1.03}]um [expr {$dy1 + 1.03}]um [expr {$dx2 - 1.03}]um [expr {$dy2 - 1.03}]um
    erase nwell
    ring mvnsd mvnsc [expr {$dx1 + 0.315}] [expr {$dy1 + 0.315}] [expr {$dx2 - 0.315}] [expr {$dy2 - 0.315}]
    tapline mvpsd mvpsc [expr {$x - 2.8}] [expr {$dy1 + 1.8}] [expr {$x - 2.8}] [expr {$dy2 - 1.8}]

    # pwb and nwb from their lines below the block
    if {$j == 0} {
        stack [expr {$x - 2.8}] $ypw 3
        stack [expr {$dx1 + 0.315}] $ynw 3
    } else {
        via 1 [expr {$x - 2.8}] [expr {$dy1 + 2.0}] 0.26 0.26
        vline [expr {$x - 2.8}] [expr {$dy1 + 2.0}] $ypw
        via 2 [expr {$x - 2.8}] $ypw 0.4 0.4
        via 1 [expr {$x + 1.0}] [expr {$dy1 + 0.315}] 0.26 0.26
        vline [expr {$x + 1.0}] [expr {$dy1 + 0.315}] $ynw
        via 2 [expr {$x + 1.0}] $ynw 0.4 0.4
    }

    # supply verticals of the gate column
    rect m1 [expr {$xa - 1.8}] [expr {[yc $tmin] - 6.0}] [expr {$xa - 1.2}] [expr {$yvdd + 0.3}]
    rect m1 [expr {$xa + 6.5}] [expr {[yc $tmin] - 6.0}] [expr {$xa + 7.1}] [expr {$yvss + 0.3}]
    via 1 [expr {$xa - 1.5}] $yvdd 0.26 0.26
    via 1 [expr {$xa + 6.8}] $yvss 0.26 0.26

    # first-level switches and their enable gates
    for {set t 0} {$t < 8} {incr t} {
        set y [expr {[yc $t] - 4.1}]
        tg tg${j}_$t $x $y
        andgate and${j}_$t $xa $y
        gatewells $xa $y
        hline [expr {$x + 3.75}] [expr {$xa + 3.4}] [expr {$y + 0.165}]
        hline [expr {$x + 3.75}] [expr {$xa + 5.6}] [expr {$y + 8.5}]

        # tap from slot j to the a side; b up to mid on fourth metal
        set ys [slot $t $j]
        vline [expr {$x - 1.6}] [expr {$y + 1.5}] $ys
        via 2 [expr {$x - 1.6}] $ys 0.4 0.4
        vline [expr {$x - 0.8}] [expr {$y + 6.0}] [expr {$y + 7.7}]
        via 2 [expr {$x - 0.8}] [expr {$y + 7.7}] 0.4 0.4
        via 3 [expr {$x - 0.8}] [expr {$y + 7.7}] 0.4 0.4
    }

    # second-level switch: mid to sense, with the inverter of sel_hi. Its n-well stripe runs
    # into the ring, since the gap left would be under the well spacing.
    set y [expr {[yc 8] - 4.1}]
    tg tg${j}_8 $x $y
    rect nwell [expr {$x - 0.5}] [expr {$y + 8.0}] [expr {$x + 5.5}] $dy2
    inverter hinv$j $xa $y
    gatewells $xa $y
    hline [expr {$x + 3.75}] [expr {$xa + 3.4}] [expr {$y + 0.165}]
    vline [expr {$xa + 3.4}] [expr {$y + 0.165}] [expr {$y + 3.5}]
    hline [expr {$xa + 3.4}] [expr {$xa + 4.54}] [expr {$y + 3.5}]
    hline [expr {$x + 3.75}] [expr {$xa + 5.6}] [expr {$y + 8.5}]
    box [expr {$xa + 3.25}]um [expr {$y + 1.5}]um [expr {$xa + 3.55}]um [expr {$y + 2.0}]um
    label sel_hi$j c m2
    port make
    via 2 [expr {$xa + 0.54}] [expr {$y + 8.5}] 0.4 0.4
    via 3 [expr {$xa + 0.54}] [expr {$y + 8.5}] 0.4 0.4
    rect m4 [expr {$xa + 0.34}] [expr {[yc 0] - 4.1 + 7.7}] [expr {$xa + 0.74}] [expr {$y + 8.5}]

    vline [expr {$x - 1.6}] [expr {$y + 0.5}] [expr {$y + 1.5}]
    via 2 [expr {$x - 1.6}] [expr {$y + 0.5}] 0.4 0.4
    via 3 [expr {$x - 1.6}] [expr {$y + 0.5}] 0.4 0.4
    rect m4 [expr {$x - 1.0}] [expr {[yc 0] - 4.1 + 7.7}] [expr {$x - 0.6}] [expr {$y + 0.7}]
    rect m4 [expr {$x - 1.8}] [expr {$y + 0.3}] [expr {$x - 0.6}] [expr {$y + 0.7}]
    vline [expr {$x - 0.8}] [expr {$y + 6.0}] [expr {$y + 7.7}]
    via 2 [expr {$x - 0.8}] [expr {$y + 7.7}] 0.4 0.4
}

# kelvin path at the vrx end: two switches always on, below the first column
set x [xt 0]
set xa [xg 0]
foreach t {-1 -2} name {kb0 kb1} {
    set y [expr {[yc $t] - 4.1}]
    tg $name $x $y
    hline [expr {$x + 3.75}] [expr {$xa - 1.5}] [expr {$y + 0.165}]
    via 1 [expr {$xa - 1.5}] [expr {$y + 0.165}] 0.26 0.26
    hline [expr {$x + 3.75}] [expr {$xa + 6.8}] [expr {$y + 8.5}]
    via 1 [expr {$xa + 6.8}] [expr {$y + 8.5}] 0.26 0.26
}
set y1 [expr {[yc -1] - 4.1}]
set y2 [expr {[yc -2] - 4.1}]
vline [expr {$x - 1.6}] [expr {$y1 + 1.5}] [expr {$y1 + 0.5}]
via 2 [expr {$x - 1.6}] [expr {$y1 + 0.5}] 0.4 0.4
hline [expr {$x - 2.2}] [expr {$x - 0.95}] [expr {$y1 + 6.0}]
vline [expr {$x - 2.2}] [expr {$y1 + 6.0}] [expr {$y2 + 1.5}]
hline [expr {$x - 2.2}] [expr {$x - 1.75}] [expr {$y2 + 1.5}]
vline [expr {$x - 0.8}] [expr {$y2 + 6.0}] [expr {$y2 + 7.7}]
box [expr {$x - 0.95}]um [expr {$y2 + 7.0}]um [expr {$x - 0.65}]um [expr {$y2 + 7.6}]um
label bottom c m2
port make

# kelvin contact on the lower block, apart from the vrx port's strap and the bias tap
set xk [expr {[ux 8] + 1.5}]
stack $xk [expr {$ylo + 1.0}] 3
rect m3 [expr {$xk - 0.15}] [expr {$ylo + 1.0}] [expr {$xk + 0.15}] [expr {$y1 + 0.65}]
rect m3 [expr {$xk - 0.15}] [expr {$y1 + 0.35}] [expr {$x - 1.6}] [expr {$y1 + 0.65}]

# sel_lo inverters at the right end, each driving slot 8 of its row
for {set t 0} {$t < 8} {incr t} {
    set y [expr {[yc $t] - 4.1}]
    inverter linv$t $xlo $y
    gatewells $xlo $y
    via 2 [expr {$xlo + 5.6}] [expr {$y + 6.9}] 0.4 0.4
    rect m3 [expr {[xg 0] + 1.45}] [expr {$y + 6.75}] [expr {$xlo + 5.75}] [expr {$y + 7.05}]
    box [expr {$xlo + 4.39}]um [expr {$y + 3.0}]um [expr {$xlo + 4.69}]um [expr {$y + 3.6}]um
    label sel_lo$t c m2
    port make
}
rect m1 [expr {$xlo - 1.8}] [expr {[yc 0] - 6.0}] [expr {$xlo - 1.2}] [expr {$yvdd + 0.3}]
rect m1 [expr {$xlo + 6.5}] [expr {[yc 0] - 6.0}] [expr {$xlo + 7.1}] [expr {$yvss + 0.3}]
via 1 [expr {$xlo - 1.5}] $yvdd 0.26 0.26
via 1 [expr {$xlo + 6.8}] $yvss 0.26 0.26

# tap tracks: from each strap of the divider to its switch
for {set g 0} {$g < 8} {incr g} {
    set xs [expr {[ux [expr {3 * $g + 1}]] + 1.0}]
    for {set t 0} {$t < 8} {incr t} {
        set ys [slot $t $g]
        stack $xs $ys 3
        rect m3 [expr {$xs - 0.15}] [expr {$ys - 0.15}] [expr {[xt $g] - 1.6}] [expr {$ys + 0.15}]
    }
}

# sense, well bias and supply lines
set ys [expr {[yc 8] - 4.1 + 7.7}]
rect m3 [expr {[xt 0] - 1.4}] [expr {$ys - 0.15}] [expr {[xt 7] - 0.5}] [expr {$ys + 0.15}]
box [expr {[xt 0] - 1.4}]um [expr {$ys - 0.15}]um [expr {[xt 0] - 0.8}]um [expr {$ys + 0.15}]um
label sense c m3
port make
rect m3 [expr {[bridge 7] - 0.15}] [expr {$ypw - 0.15}] [expr {[xt 7] + 1.2}] [expr {$ypw + 0.15}]
rect m3 [expr {[bridge 9] - 0.15}] [expr {$ynw - 0.15}] [expr {[xt 7] + 1.2}] [expr {$ynw + 0.15}]
rect m3 [expr {$xb + 14 * 0.83}] [expr {$yvd - 0.15}] [expr {[xg 0] - 1.5}] [expr {$yvd + 0.15}]
stack [expr {[xg 0] - 1.5}] $yvd 3
rect m2 [expr {[xg 0] - 1.8}] [expr {$yvdd - 0.3}] [expr {$xlo - 1.2}] [expr {$yvdd + 0.3}]
rect m2 [expr {$rx2 - 0.3}] [expr {$yvss - 0.3}] [expr {$xlo + 7.1}] [expr {$yvss + 0.3}]
via 1 $rx2 $ry2 0.26 0.26
rect m2 [expr {$rx2 - 0.15}] $ry2 [expr {$rx2 + 0.15}] $yvss
box [expr {[xg 0] - 1.8}]um [expr {$yvdd - 0.3}]um [expr {[xg 0] - 1.0}]um [expr {$yvdd + 0.3}]um
label vdd c m2
port make
box [expr {$rx2 - 0.3}]um [expr {$yvss - 0.3}]um [expr {$rx2 + 0.5}]um [expr {$yvss + 0.3}]um
label vss c m2
port make

# string ports on the current-carrying straps
box [expr {[ux 1] + 1.0}]um [expr {$ylo + 0.5}]um [expr {[ux 1] + 2.0}]um [expr {$ylo + 1.5}]um
label vrx c m1
port make
box [expr {[ux 1] + 1.0}]um [expr {$yx - 0.5}]um [expr {[ux 1] + 2.0}]um [expr {$yx + 0.5}]um
label x c m1
port make

select top cell
gds write kx_rx
quit -noprompt
