load kx_abbuf -force
units internal
snap internal

# sizes are in um, the box takes internal units of 5 nm
proc i {v} { return [expr {round($v * 200)}] }

proc rect {layer x0 y0 x1 y1} {
    box [i [expr {min($x0, $x1)}]] [i [expr {min($y0, $y1)}]] [i [expr {max($x0, $x1)}]] [i [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {w 0.23}} {
    set h [expr {$w / 2}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

proc hwire {layer y x0 x1 {w 0.23}} {
    set h [expr {$w / 2}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

# contacts with their landing pads

proc mcon {x y} {
    square li $x $y 0.145
    square m1 $x $y 0.145
    square mcon $x $y 0.085
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.185
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    box [i [expr {$x - 0.2}]] [i [expr {$y - 0.2}]] [i [expr {$x + 0.2}]] [i [expr {$y + 0.2}]]
    sky130::via3_draw
}

# Wires that leave the devices are checked against each other as they are drawn, and a
# placement change that brings two nets together stops the script before the GDS is written.
set wires {}
set trunks {}
set clashes {}

proc claim {kind x y0 y1 net} {
    if {$kind eq "m1"} { set list wires; set room 0.45 } else { set list trunks; set room 1.0 }
    set lo [expr {min($y0, $y1) - 0.3}]
    set hi [expr {max($y0, $y1) + 0.3}]
    foreach item [set ::$list] {
        lassign $item x2 lo2 hi2 net2
        if {$net2 ne $net && abs($x2 - $x) < $room && $lo < $hi2 && $lo2 < $hi} {
            lappend ::clashes "$kind of $net at ($x, $y0 .. $y1) runs into $net2 at ($x2, $lo2 .. $hi2)"
        }
    }
    lappend ::$list [list $x $lo $hi $net]
}

# kit transistor with its first source/drain stripe at x and its diffusion bottom at y,
# gate contacts on the pads side (top or bottom); returns the height of the gate contacts

proc gen {name kind wf l nf x y pads} {
    set p [sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_defaults]
    set p [dict merge $p [dict create w $wf l $l nf $nf guard 0 viagate 0 \
        topc [expr {$pads eq "top"}] botc [expr {$pads eq "bottom"}]]]

    # the generator puts the corner of its bounding box at the box
    set well [expr {$kind eq "p" ? 0.18 : 0}]
    set reach [expr {$kind eq "p" ? 0.32 : 0.275}]
    if {$pads eq "top"} {
        set below [expr {0.13 + $well}]
        set ypad [expr {$y + $wf + $reach}]
    } else {
        set below [expr {$kind eq "p" ? 0.5 : 0.44}]
        set ypad [expr {$y - $reach}]
    }
    box [i [expr {$x - 0.145 - $well}]] [i [expr {$y - $below}]] [i [expr {$x - 0.145 - $well}]] [i [expr {$y - $below}]]
    magic::gencell sky130::sky130_fd_pr__${kind}fet_g5v0d10v5 $name {*}$p

    # The gate contacts are joined in local interconnect rather than metal1, so that the
    # stripes of one terminal can pass over them in metal1.
    set gx [expr {$x - 0.6}]
    hwire li $ypad [expr {$gx - 0.145}] [expr {$x + $nf * ($l + 0.29) - 0.145}] 0.17
    mcon $gx $ypad
    return $ypad
}

# transistor whose stripes are joined by bars of metal1
#   cross: terminal whose stripes pass the gate contacts to a bar beyond them (d or s)
# returns the exit of each terminal as {x y direction}

proc mos {name kind w l nf x y pads cross} {
    set wf [expr {double($w) / $nf}]
    set ypad [gen $name $kind $wf $l $nf $x $y $pads]
    set dir [expr {$pads eq "top" ? 1 : -1}]
    set pitch [expr {$l + 0.29}]

    # bars for drain and source
    set far [expr {$pads eq "top" ? $y : $y + $wf}]
    set near [expr {$pads eq "top" ? $y + $wf : $y}]
    set exits [dict create g [list [expr {$x - 0.6}] $ypad $dir]]
    foreach term {d s} first {0 1} {
        set used {}
        for {set k $first} {$k <= $nf} {incr k 2} { lappend used [expr {$x + $k * $pitch}] }
        if {$term eq $cross} {
            set bar [expr {$ypad + $dir * 0.45}]
            set from $near
            set way $dir
        } else {
            set bar [expr {$far - $dir * 0.45}]
            set from $far
            set way [expr {-$dir}]
        }
        foreach sx $used { vwire m1 $sx $from $bar }
        hwire m1 $bar [expr {[lindex $used 0] - 0.115}] [expr {[lindex $used end] + 0.115}]
        dict set exits $term [list [lindex $used 0] $bar $way]
    }
    return $exits
}

# The kit's ring is drawn in local interconnect only, so metal1 exits may cross it. A rail
# of contacts and metal1 is added on an edge that no exit crosses. A p ring paints its n-well,
# an iso ring the p-well inside a deep n-well.
proc ring {kind x0 y0 x1 y1 {railtop 0} {railbottom 0}} {
    if {$kind eq "n"} {
        set types {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub}
    } elseif {$kind eq "iso"} {
        set types {plus_diff_type mvpsd plus_contact_type mvpsc sub_type pwell}
    } else {
        set types {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33}
    }
    set p [dict merge $sky130::ruleset $types [dict create full_metal 1 \
        viagt [expr {$railtop * 100}] viagb [expr {$railbottom * 100}] viagl 0 viagr 0]]
    box [i [expr {($x0 + $x1) / 2.0}]] [i [expr {($y0 + $y1) / 2.0}]] [i [expr {($x0 + $x1) / 2.0}]] [i [expr {($y0 + $y1) / 2.0}]]
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $p
}

# channels of metal2 tracks, one lane per net, bottom to top

proc channel {name y0 nets} {
    set y [expr {$y0 + 0.8}]
    foreach net $nets {
        set ::lane($name,$net) $y
        set y [expr {$y + 0.64}]
    }
    return [expr {$y - 0.64 + 0.8}]
}

proc hook {channel net x} { lappend ::hooks($channel,$net) $x }

# exit onto the lane of its net
proc land {exit channel net} {
    lassign $exit x y0
    set y $::lane($channel,$net)
    claim m1 $x $y0 $y $net
    vwire m1 $x $y0 $y
    via1 $x $y
    hook $channel $net $x
}

# exit onto a ring edge, or onto the metal1 rail of a ring
proc tie {exit y {net vss}} {
    lassign $exit x y0
    claim m1 $x $y0 $y $net
    vwire m1 $x $y0 $y
    mcon $x $y
}

proc reach {exit y {net vss}} {
    lassign $exit x y0
    claim m1 $x $y0 $y $net
    vwire m1 $x $y0 $y
}

# ring edge onto a lane
proc strap {x edge channel net} { land [list $x $edge] $channel $net; mcon $x $edge }

# Third metal joins the lanes of one net across the rows. An end is a channel, or
# {rail Y} for a metal1 rail, {bus Y} for a fourth-metal bus, {plate Y} for a MIM bottom plate.
proc trunk {net x ends} {
    set ys {}
    foreach end $ends {
        if {[llength $end] == 1} {
            set y $::lane($end,$net)
            via2 $x $y
            hook $end $net $x
        } else {
            lassign $end kind y
            switch $kind {
                rail { via1 $x $y; via2 $x $y }
                bus { via3 $x $y }
                plate {}
            }
        }
        lappend ys $y
    }
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    claim m3 $x $y0 $y1 $net
    vwire m3 $x $y0 $y1 0.4
}

# Each lane runs between its outermost hooks. Nets that share a lane must not overlap.
proc tracks {} {
    foreach key [array names ::hooks] {
        lassign [split $key ,] channel net
        set x0 [expr {[tcl::mathfunc::min {*}$::hooks($key)] - 0.2}]
        set x1 [expr {[tcl::mathfunc::max {*}$::hooks($key)] + 0.2}]
        hwire m2 $::lane($channel,$net) $x0 $x1 0.37
        set ::span($channel,$net) [list $x0 $x1]
    }
}

# devices

proc dev {name kind w l nf x y pads nets} {
    set ::exits($name) [mos $name $kind $w $l $nf $x $y $pads d]
    set ::terms($name) $nets
    return [expr {$x + $nf * ($l + 0.29)}]
}

# route every terminal towards its exit: up or down is a channel, or a rail's y
proc wire {name up down} {
    foreach {term net} $::terms($name) {
        set exit [dict get $::exits($name) $term]
        set to [expr {[lindex $exit 2] > 0 ? $up : $down}]
        if {[string is double $to]} {
            reach $exit $to $net
        } else {
            land $exit $to $net
        }
    }
}

# dummy: gate and drain to the ring edge on the pad side, source to the other
proc dummy {name padedge faredge} {
    tie [dict get $::exits($name) g] $padedge
    tie [dict get $::exits($name) d] $padedge
    tie [dict get $::exits($name) s] $faredge
}

# Rows are {kind, ring bottom, ring top, diffusion bottom, pad side, rails}. Devices go
# left to right from x, each item {name w l nf nets}, and the last stripe is returned.
proc place {row x items {gap 1.6}} {
    lassign $::rows($row) kind bottom top y pads
    foreach item $items {
        lassign $item name w l nf nets
        set x [expr {[dev $name $kind $w $l $nf $x $y $pads $nets] + $gap}]
    }
    return [expr {$x - $gap}]
}

proc enclose {row left right} {
    lassign $::rows($row) kind bottom top y pads railtop railbottom
    ring $kind $left $bottom $right $top $railtop $railbottom
    lappend ::rings($row) [list $left $right]
}


# Deep n-well round a p-well ring whose sides are centred on the box, with its n-well ring
# 2.2 um outside. The deep n-well edge sits 0.315 um outside the n-well ring's centre, so the
# n-well overlaps it by 0.4 um outside and 1.03 um inside. Draw this before the devices,
# because the ring clears the well plane inside it.
set moat 2.2

proc isolate {x0 y0 x1 y1} {
    set c $::moat
    set e [expr {$c + 0.315}]
    rect dnwell [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
    set p [dict merge $sky130::ruleset {plus_diff_type mvnsd plus_contact_type mvnsc sub_type space \
        guard_sub_type nwell guard_sub_surround 0.63} {full_metal 1 viagt 0 viagb 0 viagl 0 viagr 0}]
    box [i [expr {($x0 + $x1) / 2.0}]] [i [expr {($y0 + $y1) / 2.0}]] [i [expr {($x0 + $x1) / 2.0}]] [i [expr {($y0 + $y1) / 2.0}]]
    sky130::guard_ring [expr {$x1 - $x0 + 2 * $c}] [expr {$y1 - $y0 + 2 * $c}] $p
}

# vertical plan, bottom to top: bias row with the follower sink, channel C1, the output pair
# with the followers and the p bias in their own wells, channel C2

set c1 {vss ibn gp gn dp v2 vdd ibp dn}
set c2 {x gp gn vdd}

set y_a_ring 0
set y_a_top 8.2
set y_b_ring [expr {[channel C1 $y_a_top $c1] + 3.2}]
set y_b [expr {$y_b_ring + 1.6}]
set y_b_top [expr {$y_b + 16.5 + 1.6}]
channel C2 [expr {$y_b_top + 3.2}] $c2

set rows(a) [list n $y_a_ring $y_a_top 1.6 top 0 1]
set rows(iso) [list iso $y_b_ring $y_b_top $y_b bottom 0 0]
set rows(p) [list p $y_b_ring $y_b_top $y_b bottom 0 0]

# bias diode M1 and follower sink M3, sources on the vss rail

set x 3.0
set x [place a $x {
    {M1 10 1 2 {d ibn g ibn s vss}}
    {M3 25 1 5 {d gp g ibn s vss}}
}]
enclose a 1.8 [expr {$x + 1.2}]
foreach name {M1 M3} { wire $name C1 $y_a_ring }
hwire m1 $y_a_ring [lindex $rings(a) 0 0] [lindex $rings(a) end 1] 0.29

# Follower M11 and output device M14 each in a p-well of its own (bodies at gp and x), in
# deep n-wells 6.3 um apart whose rings are tied to vdd. The devices are placed as n
# devices with their gate pads below.
proc island {x items body} {
    set right $x
    foreach item $items {
        lassign $item name w l nf
        set right [expr {$right + $nf * ($l + 0.29) + 1.6}]
    }
    set right [expr {$right - 1.6 + 1.2}]
    set left [expr {$x - 1.2}]
    isolate $left $::y_b_ring $right $::y_b_top
    lassign $::rows(iso) kind bottom top y pads
    foreach item $items {
        lassign $item name w l nf nets
        set x [expr {[dev $name n $w $l $nf $x $y $pads $nets] + 1.6}]
    }
    enclose iso $left $right
    foreach item $items { wire [lindex $item 0] C2 C1 }
    strap [expr {$left + 0.6}] $::y_b_top C2 $body
    strap [expr {$left - $::moat + 0.6}] [expr {$::y_b_top + $::moat}] C2 vdd
    return $right
}

set right [island 5.0 {{M11 16.5 0.5 1 {d vdd g v2 s gp}}} gp]
set right [island [expr {$right + 11.6 + 1.2}] {{M14 150 0.5 10 {d dp g gn s x}}} x]

# M15 in its own n-well at x, M12 in its own n-well at gn, the p bias in the vdd well
foreach group {
    {8.0 x {{M15 300 0.5 20 {d dn g gp s x}}}}
    {5.0 gn {{M12 33 0.5 2 {d vss g v2 s gn}}}}
    {5.0 vdd {{M2 20 1 2 {d ibp g ibp s vdd}} {M4 50 1 5 {d gn g ibp s vdd}}}}
} {
    lassign $group gap body items
    set left [expr {$right + $gap}]
    set x [place p [expr {$left + 1.2}] $items]
    set right [expr {$x + 1.2}]
    enclose p $left $right
    foreach item $items { wire [lindex $item 0] C2 C1 }
    strap [expr {$left + 0.6}] $y_b_top C2 $body
}

# trunks

trunk vss 14.3 [list [list rail $y_a_ring] C1]
trunk gp 10.0 {C1 C2}
trunk vdd 12.0 {C1 C2}
trunk gn 58.0 {C1 C2}

tracks

# ports

proc pin {name layer x y} {
    box [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name c $layer
}
pin vss m1 3.0 $y_a_ring
foreach {net channel} {vdd C2 x C2 v2 C1 dp C1 dn C1 ibn C1 ibp C1} {
    pin $net m2 [expr {[lindex $span($channel,$net) 0] + 0.3}] $lane($channel,$net)
}

if {[llength $clashes]} { error [join $clashes \n] }

select top cell
gds write kx_abbuf.gds
quit -noprompt
