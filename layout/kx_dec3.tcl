load kx_dec3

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

# one transistor with its gate pad towards the input channel: NMOS pads on top, PMOS
# pads below. Strips sit at x + 0.145 and x + 0.935 (NMOS), x + 0.325 and x + 1.115 (PMOS).
proc device {type name x y w} {
    set p [sky130::sky130_fd_pr__${type}_g5v0d10v5_defaults]
    set p [dict merge $p [dict create w $w l 0.5 nf 1 guard 0]]
    if {$type eq "nfet"} {
        dict set p topc 1
        dict set p botc 0
    } else {
        dict set p topc 0
        dict set p botc 1
    }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name {*}$p
}

# rows and input tracks
set pitch 11.0
set yn 2.0
set yp 16.0
set nring {0.6 6.6}
set pring {14.4 21.7}
set inputs {a0 8.0 a1 9.0 a2 10.0 ab0 11.0 ab1 12.0 ab2 13.0}
set left 1.0
set right [expr {3.0 + 7 * $pitch + 10.5}]

# one column per output: nand3 pull-ups A, B, C and pull-down stack, then the inverter
for {set k 0} {$k < 8} {incr k} {
    set cx [expr {3.0 + $k * $pitch}]
    set gates [list [expr {$k & 4 ? "a2" : "ab2"}] [expr {$k & 2 ? "a1" : "ab1"}] [expr {$k & 1 ? "a0" : "ab0"}]]

    foreach part {a b c} gate $gates offset {0.0 2.5 5.0} {
        set x [expr {$cx + $offset}]
        device nfet mn${k}$part $x $yn 3
        device pfet mp${k}$part [expr {$x - 0.18}] $yp 1

        # gate line from the NMOS pad up to the PMOS pad, tapped on its input track
        set gx [expr {$x + 0.54}]
        via 1 $gx [expr {$yn + 3.405}] 0.26 0.26
        via 1 $gx [expr {$yp + 0.18}] 0.26 0.26
        rect m2 [expr {$gx - 0.15}] [expr {$yn + 3.405}] [expr {$gx + 0.15}] [expr {$yp + 0.18}]
        via 2 $gx [dict get $inputs $gate]

        # pull-up: drain to nd on the left strip, source up to the vdd side of the ring
        via 1 [expr {$x + 0.145}] [expr {$yp + 1.0}] 0.26 0.6
        rect m1 [expr {$x + 0.82}] [expr {$yp + 1.5}] [expr {$x + 1.05}] [lindex $pring 1]
    }

    # series stack: A drains to nd, C sources to vss
    rect m1 [expr {$cx + 0.82}] [expr {$yn + 1.4}] [expr {$cx + 2.76}] [expr {$yn + 1.8}]
    rect m1 [expr {$cx + 3.32}] [expr {$yn + 1.4}] [expr {$cx + 5.26}] [expr {$yn + 1.8}]
    rect m1 [expr {$cx + 5.82}] [lindex $nring 0] [expr {$cx + 6.05}] [expr {$yn + 0.13}]

    # nd: A's drain over to its own vertical, then across the pull-ups to the inverter gate
    set xnd [expr {$cx - 0.6}]
    rect m1 [expr {$cx - 0.75}] [expr {$yn + 1.45}] [expr {$cx + 0.26}] [expr {$yn + 1.75}]
    via 1 $xnd [expr {$yn + 1.6}] 0.26 0.26
    rect m2 [expr {$xnd - 0.15}] [expr {$yn + 1.6}] [expr {$xnd + 0.15}] [expr {$yp + 1.15}]
    rect m2 [expr {$xnd - 0.15}] [expr {$yp + 0.85}] [expr {$cx + 8.19}] [expr {$yp + 1.15}]

    # inverter
    set xi [expr {$cx + 7.5}]
    device nfet mny$k $xi $yn 2
    device pfet mpy$k [expr {$xi - 0.18}] $yp 4
    set gx [expr {$xi + 0.54}]
    via 1 $gx [expr {$yn + 2.405}] 0.26 0.26
    via 1 $gx [expr {$yp + 0.18}] 0.26 0.26
    rect m2 [expr {$gx - 0.15}] [expr {$yn + 2.405}] [expr {$gx + 0.15}] [expr {$yp + 1.15}]
    rect m1 [expr {$xi + 0.82}] [lindex $nring 0] [expr {$xi + 1.05}] [expr {$yn + 0.13}]
    rect m1 [expr {$xi + 0.82}] [expr {$yp + 4.5}] [expr {$xi + 1.05}] [lindex $pring 1]

    # output on its own vertical right of the inverter
    set xy [expr {$cx + 9.2}]
    via 1 [expr {$xi + 0.145}] [expr {$yn + 1.0}] 0.26 0.6
    via 1 [expr {$xi + 0.145}] [expr {$yp + 2.5}] 0.26 0.6
    rect m2 [expr {$xi + 0.0}] [expr {$yn + 0.85}] [expr {$xy + 0.15}] [expr {$yn + 1.15}]
    rect m2 [expr {$xi + 0.0}] [expr {$yp + 2.35}] [expr {$xy + 0.15}] [expr {$yp + 2.65}]
    rect m2 [expr {$xy - 0.15}] [expr {$yn + 0.85}] [expr {$xy + 0.15}] [expr {$yp + 2.65}]
    box [expr {$xy - 0.15}]um 7.5um [expr {$xy + 0.15}]um 8.1um
    label y$k c m2
    port make
}

# wells and rings: PMOS row in an n-well at vdd, NMOS row on the substrate at vss
rect nwell [expr {$left - 1.2}] [expr {[lindex $pring 0] - 1.2}] [expr {$right + 1.2}] [expr {[lindex $pring 1] + 1.2}]
ring mvnsd mvnsc $left [lindex $pring 0] $right [lindex $pring 1]
ring mvpsd mvpsc $left [lindex $nring 0] $right [lindex $nring 1]

# input tracks on third metal, labelled at their left ends
dict for {net y} $inputs {
    rect m3 [expr {$left - 1.0}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    box [expr {$left - 1.0}]um [expr {$y - 0.2}]um [expr {$left - 0.4}]um [expr {$y + 0.2}]um
    label $net c m3
    port make
}

box [expr {$left - 0.3}]um [expr {[lindex $pring 1] - 0.3}]um [expr {$left + 0.3}]um [expr {[lindex $pring 1] + 0.3}]um
label vdd c m1
port make
box [expr {$left - 0.3}]um [expr {[lindex $nring 0] - 0.3}]um [expr {$left + 0.3}]um [expr {[lindex $nring 0] + 0.3}]um
label vss c m1
port make

select top cell
gds write kx_dec3
quit -noprompt
