load kx_mirror_n

# drawing helpers, all in microns
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {level x y {w 0.6} {h 0.6}} {
    box [expr {$x - $w / 2}]um [expr {$y - $h / 2}]um [expr {$x + $w / 2}]um [expr {$y + $h / 2}]um
    sky130::via${level}_draw
}

# substrate guard ring whose sides are centred on the box, under first metal
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        foreach layer {mvpsd li m1} {
            rect $layer [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$d + 0.3}]
        }
    }
    foreach {a b c d} [list [expr {$x1 + 0.6}] $y1 [expr {$x2 - 0.6}] $y1 \
                            [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y2 \
                            $x1 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] \
                            $x2 [expr {$y1 + 0.6}] $x2 [expr {$y2 - 0.6}]] {
        foreach layer {mvpsc mcon} {
            rect $layer [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        }
    }
}

# bus tracks of second metal below the groups, one for each net
set nets {vss dn gn a out gcn fbg sfb ibn_ref vrefn cz}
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
# net to height. The generator puts the first
# strip 0.03 um in from its edge and the gate pads 0.05 um above it.
# Returns the right edge and the x extent of the gate bar.
proc bank {x y w l groups straps source} {
    set pitch [expr {$l + 0.29}]
    set gates {}
    foreach group $groups {
        lassign $group name nf drain
        set p [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
        set p [dict merge $p [dict create w $w l $l nf $nf guard 0 topc 0]]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name {*}$p
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {($k % 2 && $drain ne "dummy") ? $drain : $source}]
            via 1 [expr {$x + 0.145 + $k * $pitch}] [expr {$y + [dict get $straps $net]}] 0.26 0.8
        }
        if {$drain eq "dummy"} {
            rect m1 [expr {$x + 0.03}] [expr {$y + 0.05}] [expr {$x + $pitch + 0.26}] [expr {$y + 0.8}]
        } else {
            lappend gates [expr {$x + 0.31}] [expr {$x + 0.27 + $nf * $pitch - 0.29}]
        }
        set x [expr {$x + 0.29 + $nf * $pitch + 0.6}]
    }
    set left [lindex $gates 0]
    set right [lindex $gates end]
    rect m1 $left [expr {$y - 0.7}] $right [expr {$y + 0.28}]
    return [list [expr {$x - 0.6}] $left $right]
}

# substrate group: ring at vss and straps across the ring
proc group {x0 x1 y0 height straps} {
    set rx0 [expr {$x0 - 1.2}]
    set rx1 [expr {$x1 + 1.2}]
    set ry0 [expr {$y0 - 1.6}]
    ring $rx0 $ry0 $rx1 [expr {$y0 + $height + 1.0}]
    dict for {net y} $straps {
        rect m2 [expr {$rx0 - 0.3}] [expr {$y0 + $y - 0.5}] [expr {$rx1 + 0.3}] [expr {$y0 + $y + 0.5}]
        if {$net eq "vss"} {
            via 1 $rx0 [expr {$y0 + $y}]
            via 1 $rx1 [expr {$y0 + $y}]
        }
    }
    return [list $rx0 $ry0]
}

set y0 2.0

# bottom pair, common centroid: MN1 (dn) and MN2 (a) in groups of two fingers
set straps {vss 8.8 dn 5.5 a 2.2}
set x0 2.0
lassign [bank $x0 $y0 10 0.5 {{mn_d1 1 dummy} {mn1_a 2 dn} {mn2_a 2 a} {mn2_b 2 a} {mn1_b 2 dn} {mn_d2 1 dummy}} $straps vss] x1 g0 g1
group $x0 $x1 $y0 10.57 $straps
drop vss [expr {$x0 + 0.5}] [expr {$y0 + 8.8}]
drop dn [expr {$x0 + 3.0}] [expr {$y0 + 5.5}]
drop gn [expr {($g0 + $g1) / 2}] [expr {$y0 - 0.2}] m1
drop a [expr {$x0 + 9.0}] [expr {$y0 + 2.2}]
drop dn [expr {$x1 - 1.0}] [expr {$y0 + 5.5}]

# cascode MN3
set straps {out 8.2 a 2.2}
set x0 [expr {$x1 + 6.4}]
lassign [bank $x0 $y0 10 0.5 {{mn3 4 out}} $straps a] x1 g0 g1
lassign [group $x0 $x1 $y0 10.57 $straps] rx0 ry0
drop vss [expr {$rx0 + 1.0}] $ry0 m1
drop gcn [expr {$x0 + 1.5}] [expr {$y0 - 0.2}] m1
drop a [expr {$x0 + 2.9}] [expr {$y0 + 2.2}]
drop out [expr {$x0 + 4.3}] [expr {$y0 + 8.2}]

# M_FB, with room in its ring for four drops
set straps {a 4.2 sfb 1.7}
set x0 [expr {$x1 + 6.4}]
lassign [bank $x0 $y0 5 1 {{mfb 1 a}} $straps sfb] x1 g0 g1
set x1 [expr {$x0 + 4.2}]
lassign [group $x0 $x1 $y0 5.57 $straps] rx0 ry0
drop vss [expr {$rx0 + 0.4}] $ry0 m1
drop fbg [expr {($g0 + $g1) / 2}] [expr {$y0 - 0.2}] m1
drop a [expr {$x0 + 2.3}] [expr {$y0 + 4.2}]
drop sfb [expr {$x0 + 3.7}] [expr {$y0 + 1.7}]

# resistors: R1 as three 43 um strips in series and R2 as one, joined on first
# metal, then R3 and RFB. Each strip brings its own contact heads of about 220 ohm,
# so R1 reads 2 % above the single strip of the schematic.
set x0 [expr {$x1 + 6.4}]
set p [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] {l 43 nx 4 guard 0}]
box ${x0}um ${y0}um ${x0}um ${y0}um
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r12 {*}$p
foreach {k y} [list 0 [expr {$y0 + 45.025}] 1 [expr {$y0 + 0.03}] 2 [expr {$y0 + 45.025}]] {
    rect m1 [expr {$x0 + $k * 1.89 + 0.05}] $y [expr {$x0 + ($k + 1) * 1.89 + 1.36}] [expr {$y + 2.105}]
}
drop vss [expr {$x0 + 0.705}] [expr {$y0 + 1.0}] m1
drop ibn_ref [expr {$x0 + 5.2}] [expr {$y0 + 46.1}] m1
drop vrefn [expr {$x0 + 3 * 1.89 + 0.705}] [expr {$y0 + 1.0}] m1
set x3 [expr {$x0 + 4 * 1.89 + 0.6}]
set p [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] {l 17 nx 1 guard 0}]
box ${x3}um ${y0}um ${x3}um ${y0}um
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r3 {*}$p
drop gn [expr {$x3 + 0.705}] [expr {$y0 + 1.0}] m1
via 1 [expr {$x3 + 0.705}] [expr {$y0 + 20.1}]
rect m2 [expr {$x3 + 0.4}] [expr {$y0 + 19.8}] [expr {$x3 + 2.8}] [expr {$y0 + 20.4}]
drop cz [expr {$x3 + 2.5}] [expr {$y0 + 20.1}]
set x4 [expr {$x3 + 4.0}]
set p [dict merge [sky130::sky130_fd_pr__res_high_po_2p85_defaults] {l 2.85 nx 1 guard 0}]
box ${x4}um ${y0}um ${x4}um ${y0}um
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 rfb {*}$p
drop vss [expr {$x4 + 0.7}] [expr {$y0 + 1.0}] m1
via 1 [expr {$x4 + 1.425}] [expr {$y0 + 5.9}]
rect m2 [expr {$x4 + 1.1}] [expr {$y0 + 5.6}] [expr {$x4 + 2.6}] [expr {$y0 + 6.2}]
drop sfb [expr {$x4 + 2.3}] [expr {$y0 + 5.9}]
set x1 [expr {$x4 + 2.85}]
ring [expr {$x0 - 1.2}] [expr {$y0 - 1.6}] [expr {$x1 + 1.2}] [expr {$y0 + 48.16}]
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

# C1 and C2 sit above the transistor groups, with their lanes clear of the groups' drops
cap c1 0.5 17.0 16 vrefn vss 15.5 16.9
cap c2 20.36 17.0 14 dn cz 26.8 28.2
cap c3 [expr {$x1 + 4.0}] $y0 6 gcn vss [expr {$x1 + 5.0}] [expr {$x1 + 6.4}]

# bus tracks end at their last drop, to keep their capacitance low, and the ports
# are labelled at their left ends
foreach net $nets {
    set y $track($net)
    set xmax [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.6}]
    rect m2 -1.0 [expr {$y - 0.6}] $xmax [expr {$y + 0.6}]
    if {$net ni {sfb cz}} {
        box -1.0um [expr {$y - 0.6}]um 1.0um [expr {$y + 0.6}]um
        label $net c m2
        port make
    }
}

select top cell
gds write kx_mirror_n
quit -noprompt
