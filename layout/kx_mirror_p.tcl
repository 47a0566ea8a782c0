load kx_mirror_p

# drawing helpers, all in microns
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {level x y {w 0.6} {h 0.6}} {
    box [expr {$x - $w / 2}]um [expr {$y - $h / 2}]um [expr {$x + $w / 2}]um [expr {$y + $h / 2}]um
    sky130::via${level}_draw
}

# guard ring whose sides are centred on the box, tap diffusion under first metal
proc ring {tap contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        foreach layer [list $tap li m1] {
            rect $layer [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$d + 0.3}]
        }
    }
    foreach {a b c d} [list [expr {$x1 + 0.6}] $y1 [expr {$x2 - 0.6}] $y1 \
                            [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y2 \
                            $x1 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] \
                            $x2 [expr {$y1 + 0.6}] $x2 [expr {$y2 - 0.6}]] {
        foreach layer [list $contact mcon] {
            rect $layer [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        }
    }
}

# bus tracks of second metal below the groups, one for each net
set nets {vdd dp gp bp out gc ibp_pre ibp_ref vrefp cz vss}
set i 0
foreach net $nets {
    set track($net) [expr {-2.4 - 2.0 * $i}]
    incr i
}

# third metal from (x, top) down to the track of net, with a second via at each end
proc drop {net x top {from m2}} {
    set y $::track($net)
    if {$from eq "m2"} {via 2 $x $top}
    if {$from eq "m1"} {via 1 $x $top; via 2 $x $top}
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$top + 0.4}]
    via 2 $x $y
    lappend ::reach($net) $x
}

# finger groups side by side from (x, y), each {name fingers drain}; a drain of
# "dummy" ties every terminal to the source. Sources take the even strips, the
# outer ones included, and drains the odd ones, as the schematic's junction areas
# assume. Each strip takes a first via to the strap of its net, and straps maps
# net to height. The generator leaves the first
# strip 0.21 um in from the well edge and the gate pads 0.065 um above it.
# Returns the right edge and the x extent of the gate bar.
proc bank {x y w l groups straps source} {
    set pitch [expr {$l + 0.29}]
    set gates {}
    foreach group $groups {
        lassign $group name nf drain
        set p [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
        set p [dict merge $p [dict create w $w l $l nf $nf guard 0 topc 0]]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 $name {*}$p
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {($k % 2 && $drain ne "dummy") ? $drain : $source}]
            via 1 [expr {$x + 0.325 + $k * $pitch}] [expr {$y + [dict get $straps $net]}] 0.26 0.8
        }
        if {$drain eq "dummy"} {
            rect m1 [expr {$x + 0.21}] [expr {$y + 0.065}] [expr {$x + $pitch + 0.44}] [expr {$y + 0.8}]
        } else {
            lappend gates [expr {$x + 0.49}] [expr {$x + 0.45 + $nf * $pitch - 0.29}]
        }
        set x [expr {$x + 0.65 + $nf * $pitch + 0.6}]
    }
    set left [lindex $gates 0]
    set right [lindex $gates end]
    rect m1 $left [expr {$y - 0.7}] $right [expr {$y + 0.295}]
    return [list [expr {$x - 0.6}] $left $right]
}

# n-well group: ring at vdd, well over all, and straps across the bank
proc pgroup {x0 x1 y0 height straps} {
    set rx0 [expr {$x0 - 1.2}]
    set rx1 [expr {$x1 + 1.2}]
    set ry0 [expr {$y0 - 1.6}]
    set ry1 [expr {$y0 + $height + 1.0}]
    rect nwell [expr {$rx0 - 0.9}] [expr {$ry0 - 0.9}] [expr {$rx1 + 0.9}] [expr {$ry1 + 0.9}]
    ring mvnsd mvnsc $rx0 $ry0 $rx1 $ry1
    dict for {net y} $straps {
        if {$net eq "vdd"} {
            rect m2 [expr {$rx0 - 0.3}] [expr {$y0 + $y - 0.5}] [expr {$rx1 + 0.3}] [expr {$y0 + $y + 0.5}]
            via 1 $rx0 [expr {$y0 + $y}]
            via 1 $rx1 [expr {$y0 + $y}]
        } else {
            rect m2 $x0 [expr {$y0 + $y - 0.5}] $x1 [expr {$y0 + $y + 0.5}]
        }
    }
    return [list $rx0 $ry0 $rx1 $ry1]
}

set y0 2.0

# bottom pair, common centroid: MP1 (dp) and MP2 (bp) in groups of five fingers
set straps {vdd 8.8 dp 5.5 bp 2.2}
set x0 2.0
lassign [bank $x0 $y0 10 0.5 {{mp_d1 1 dummy} {mp1_a 5 dp} {mp2_a 5 bp} {mp2_b 5 bp} {mp1_b 5 dp} {mp_d2 1 dummy}} $straps vdd] x1 g0 g1
pgroup $x0 $x1 $y0 10.81 $straps
drop vdd [expr {$x0 + 0.7}] [expr {$y0 + 8.8}]
drop dp [expr {$x0 + 6.5}] [expr {$y0 + 5.5}]
drop gp [expr {($g0 + $g1) / 2}] [expr {$y0 - 0.2}] m1
drop bp [expr {$x0 + 16.5}] [expr {$y0 + 2.2}]
drop dp [expr {$x1 - 5.0}] [expr {$y0 + 5.5}]

# cascode MP3
set straps {out 8.2 bp 2.2}
set x0 [expr {$x1 + 6.4}]
lassign [bank $x0 $y0 10 0.5 {{mp3 8 out}} $straps bp] x1 g0 g1
lassign [pgroup $x0 $x1 $y0 10.81 $straps] rx0 ry0
drop vdd [expr {$rx0 + 1.0}] $ry0 m1
drop gc [expr {$x0 + 1.5}] [expr {$y0 - 0.2}] m1
drop bp [expr {$x0 + 3.0}] [expr {$y0 + 2.2}]
drop out [expr {$x0 + 4.5}] [expr {$y0 + 8.2}]

# pre-bias MP4 with its diode MP5 in the middle
set straps {vdd 6.8 bp 4.2 ibp_pre 1.8}
set x0 [expr {$x1 + 6.4}]
lassign [bank $x0 $y0 8 1 {{mp4_a 6 bp} {mp5 1 ibp_pre} {mp4_b 6 bp}} $straps vdd] x1 g0 g1
pgroup $x0 $x1 $y0 8.81 $straps
drop vdd [expr {$x0 + 1.5}] [expr {$y0 + 6.8}]
drop bp [expr {$x0 + 3.0}] [expr {$y0 + 4.2}]
drop ibp_pre [expr {$x0 + 9.9}] [expr {$y0 + 1.8}]
drop ibp_pre [expr {$x0 + 11.3}] [expr {$y0 - 0.2}] m1

# resistors: R1 as three 43 um strips in series and R2 as one, joined on first
# metal, then R3. Each strip brings its own contact heads of about 220 ohm, so R1
# reads 2 % above the single strip of the schematic. The substrate ring round the
# resistors is the cell's only vss tap.
set x0 [expr {$x1 + 6.4}]
set p [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] {l 43 nx 4 guard 0}]
box ${x0}um ${y0}um ${x0}um ${y0}um
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r12 {*}$p
foreach {k y} [list 0 [expr {$y0 + 45.025}] 1 [expr {$y0 + 0.03}] 2 [expr {$y0 + 45.025}]] {
    rect m1 [expr {$x0 + $k * 1.89 + 0.05}] $y [expr {$x0 + ($k + 1) * 1.89 + 1.36}] [expr {$y + 2.105}]
}
drop vdd [expr {$x0 + 0.705}] [expr {$y0 + 1.0}] m1
drop ibp_ref [expr {$x0 + 5.2}] [expr {$y0 + 46.1}] m1
drop vrefp [expr {$x0 + 3 * 1.89 + 0.705}] [expr {$y0 + 1.0}] m1
set x3 [expr {$x0 + 4 * 1.89 + 0.6}]
set p [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] {l 17 nx 1 guard 0}]
box ${x3}um ${y0}um ${x3}um ${y0}um
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r3 {*}$p
drop gp [expr {$x3 + 0.705}] [expr {$y0 + 1.0}] m1
via 1 [expr {$x3 + 0.705}] [expr {$y0 + 20.1}]
rect m2 [expr {$x3 + 0.4}] [expr {$y0 + 19.8}] [expr {$x3 + 2.8}] [expr {$y0 + 20.4}]
drop cz [expr {$x3 + 2.5}] [expr {$y0 + 20.1}]
set x1 [expr {$x3 + 1.41}]
ring mvpsd mvpsc [expr {$x0 - 1.2}] [expr {$y0 - 1.6}] [expr {$x1 + 1.2}] [expr {$y0 + 48.16}]
drop vss [expr {$x0 + 3.0}] [expr {$y0 - 1.6}] m1

# capacitors: top plate on fourth metal, bottom plate on third, each dropped in
# its own lane at xtop and xbottom
proc cap {name x y size top bottom xtop xbottom} {
    set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $size l $size]]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    # the top plate's tab lands its via 2 um below the plate, since capm.11 keeps
    # unrelated third metal 1.34 um from the capacitor
    rect m4 [expr {$xtop - 0.5}] [expr {$y - 2.5}] [expr {$xtop + 0.5}] [expr {$y + 1.0}]
    via 3 $xtop [expr {$y - 2.0}]
    drop $top $xtop [expr {$y - 2.0}] m3
    drop $bottom $xbottom [expr {$y + 0.5}] m3
}

# the capacitors sit above the transistor groups, with their lanes clear of the groups' drops
cap c1 1.0 17.0 16 vdd vrefp 4.5 5.9
cap c2 21.0 17.0 14 cz dp 23.5 24.9
cap c3 39.0 17.0 6 vdd gc 40.2 41.6

# bus tracks end at their last drop, to keep their capacitance low, and the ports
# are labelled at their left ends
foreach net $nets {
    set y $track($net)
    set xmax [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.6}]
    rect m2 -1.0 [expr {$y - 0.6}] $xmax [expr {$y + 0.6}]
    if {$net ne "cz"} {
        box -1.0um [expr {$y - 0.6}]um 1.0um [expr {$y + 0.6}]um
        label $net c m2
        port make
    }
}

select top cell
gds write kx_mirror_p
quit -noprompt
