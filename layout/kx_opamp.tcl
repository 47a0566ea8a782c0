load kx_opamp -force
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
# of contacts and metal1 is added on an edge that no exit crosses. A p ring paints its n-well.
proc ring {kind x0 y0 x1 y1 {railtop 0} {railbottom 0}} {
    if {$kind eq "n"} {
        set types {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub}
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


# strips of high-resistance poly 1.41 um wide side by side, one device each; returns the
# centres of the heads, which sit at y + 1.08 and y + l + 3.08
proc strips {name x y l n} {
    set p [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] [dict create l $l nx $n guard 0]]
    box [i $x] [i $y] [i $x] [i $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name {*}$p
    set heads {}
    for {set k 0} {$k < $n} {incr k} {
        set hx [expr {$x + $k * 1.89 + 0.705}]
        lappend heads $hx
        rect m1 [expr {$hx - 0.655}] [expr {$y + 0.03}] [expr {$hx + 0.655}] [expr {$y + 2.135}]
        rect m1 [expr {$hx - 0.655}] [expr {$y + $l + 2.025}] [expr {$hx + 0.655}] [expr {$y + $l + 4.13}]
    }
    return $heads
}

# vertical plan, bottom to top: bias row, channel C1, tails, C2, input quad, C3, p devices,
# C4, then the load resistors, the compensation capacitor and the bias hold

set c1 {vss ibn vbc v2 sref s3 s4}
set c2 {vss ta tb tref}
set c3 {inp vcm sense bottom n1 nd vbc net2 net5 v2 tref}
set c4 {vss vdd net1 net4 net2 net5}

set y_a_ring 0
set y_a_top 8.2
set y_t_ring [channel C1 $y_a_top $c1]
set y_t [expr {$y_t_ring + 1.6}]
set y_t_top [expr {$y_t + 20 + 1.6}]
set y_i_ring [channel C2 $y_t_top $c2]
set y_i [expr {$y_i_ring + 1.6}]
set y_i_top [expr {$y_i + 14 + 1.6}]
set y_p_ring [channel C3 $y_i_top $c3]
set y_p [expr {$y_p_ring + 1.4}]
set y_p_top [expr {$y_p + 15 + 1.4}]
set y_r_ring [expr {[channel C4 $y_p_top $c4] + 0.8}]
set y_r [expr {$y_r_ring + 1.6}]

set rows(a) [list n $y_a_ring $y_a_top 1.6 top 0 1]
set rows(t) [list n $y_t_ring $y_t_top $y_t top 0 0]
set rows(i) [list n $y_i_ring $y_i_top $y_i top 0 0]
set rows(p) [list p $y_p_ring $y_p_top $y_p bottom 0 0]

# bias row, sources on the vss rail

set x 24.0
set left [expr {$x - 1.2}]
set x [place a $x {
    {M1 5 1 1 {d ibn g ibn s vss}}
    {M16 5 1 1 {d vbc g ibn s vss}}
    {M13 90 1 18 {d v2 g ibn s vss}}
}]
enclose a $left [expr {$x + 1.2}]
foreach name {M1 M16 M13} { wire $name C1 $y_a_ring }
hwire m1 $y_a_ring [lindex $rings(a) 0 0] [lindex $rings(a) end 1] 0.29

# Tails M3 and M4 and their reference M18 in one row, common centroid about M18 with end
# dummies. Each piece is two 20 um fingers at L = 5 um, a dummy one finger.
set centre 88.0
set x [expr {$centre - (2 * 5.29 + 9 * 10.58 + 10 * 1.4) / 2.0}]
set left [expr {$x - 1.2}]
set items {}
foreach role {dummy a b a b r b a b a dummy} k {0 1 2 3 4 5 6 7 8 9 10} {
    set nets [dict get {dummy {} a {d ta g tref s s3} b {d tb g tref s s4} r {d tref g tref s sref}} $role]
    if {$role eq "dummy"} {
        lappend items [list MT_$k 20 5 1 $nets]
    } else {
        lappend items [list MT_$k 40 5 2 $nets]
    }
}
set x [place t $x $items 1.4]
set t_right [expr {$x + 1.2}]
enclose t $left $t_right
foreach k {1 2 3 4 5 6 7 8 9} { wire MT_$k C2 C1 }
foreach k {0 10} { dummy MT_$k $y_t_top $y_t_ring }
strap [expr {$t_right - 0.6}] $y_t_ring C1 vss

# Input quad about the same centre: M5 and M6 (inp, vcm) and M7 and M8 (sense, bottom),
# each as two pieces of two 14 um fingers at L = 4 um, with end dummies. Fingers of 14 um
# keep every diffusion within 15 um of the ring (LU.2). The quad sits 0.5 um right of the
# tails' centre, so that its source drops clear the tails' gate drops in C2.
set shift 0.5
set x [expr {$centre - (10 * 8.58 + 9 * 1.4) / 2.0 + $shift}]
set left [expr {$x - 1.2}]
set items {}
foreach role {dummy 5 6 7 8 8 7 6 5 dummy} k {0 1 2 3 4 5 6 7 8 9} {
    set nets [dict get {dummy {} 5 {d n1 g inp s ta} 6 {d nd g vcm s ta} 7 {d nd g sense s tb} 8 {d n1 g bottom s tb}} $role]
    lappend items [list MI_$k 28 4 2 $nets]
}
set x [place i $x $items 1.4]
enclose i $left [expr {$x + 1.2}]
foreach k {1 2 3 4 5 6 7 8} { wire MI_$k C3 C2 }
foreach k {0 9} { dummy MI_$k $y_i_top $y_i_ring }
strap [expr {$left + 0.6}] $y_i_ring C2 vss

# Tail resistors beside the rows: one strip of R3 in the middle, the four of R4 and the
# four of R5 about it, a dummy strip at each end. The far heads are tied to vss.
set xr 2.0
set yr [expr {$y_t_ring + 1.6}]
set lr 40
set heads [strips RT $xr $yr $lr 11]
foreach hx $heads net {vss s3 s4 s3 s4 sref s4 s3 s4 s3 vss} {
    land [list $hx [expr {$yr + 1.08}]] C1 $net
}
set r_top [expr {$yr + $lr + 5.16}]
rect m1 [expr {[lindex $heads 0] - 0.655}] [expr {$yr + $lr + 2.025}] [expr {[lindex $heads end] + 0.655}] [expr {$yr + $lr + 4.13}]
foreach hx [list [lindex $heads 2] [lindex $heads 8]] {
    tie [list $hx [expr {$yr + $lr + 3.08}]] $r_top
}
set r_right [expr {[lindex $heads end] + 0.705 + 1.2}]
ring n [expr {$xr - 1.2}] $y_t_ring $r_right $r_top
strap [expr {$xr - 0.6}] $y_t_ring C1 vss

# p devices: vbc diode M17 and its copy M2, cascodes M10 and Mcg, loads M9 and M11 in
# ABBA, second stage M12
set x 56.0
set left [expr {$x - 1.2}]
set x [place p $x {
    {M17 1 4 1 {d vbc g vbc s vdd}}
    {M2 1 4 1 {d tref g vbc s vdd}}
    {M10 8 1 2 {d nd g vbc s net2}}
    {M9_0 15 3 1 {d net2 g nd s net1}}
    {M11_0 15 3 1 {d net5 g nd s net4}}
    {M11_1 15 3 1 {d net5 g nd s net4}}
    {M9_1 15 3 1 {d net2 g nd s net1}}
    {Mcg 8 1 2 {d n1 g vbc s net5}}
    {M12 13 1 2 {d v2 g n1 s vdd}}
}]
enclose p $left [expr {$x + 1.2}]
foreach name {M17 M2 M10 M9_0 M11_0 M11_1 M9_1 Mcg M12} { wire $name C4 C3 }
strap [expr {$left + 0.6}] $y_p_top C4 vdd

# load degeneration R1 and R2 side by side, far heads on vdd
set xq 52.0
set heads [strips RL $xq $y_r 33.5 2]
foreach hx $heads net {net1 net4} {
    land [list $hx [expr {$y_r + 1.08}]] C4 $net
}
set y_vdd_bar [expr {$y_r + 33.5 + 3.08}]
rect m1 [expr {[lindex $heads 0] - 0.655}] [expr {$y_r + 35.525}] [expr {[lindex $heads end] + 0.655}] [expr {$y_r + 37.63}]
ring n [expr {$xq - 1.2}] $y_r_ring [expr {[lindex $heads end] + 0.705 + 1.2}] [expr {$y_r + 33.5 + 5.16}]
strap [expr {$xq - 0.6}] $y_r_ring C4 vss

# compensation capacitor C1: bottom plate (third metal) on net5, top plate (fourth metal)
# on v2 through a tab whose via lands 2 um below the plate, since capm.11 keeps unrelated
# third metal 1.34 um from the capacitor
set x_cap 70.0
set y_cap [expr {$y_r_ring + 2.5}]
set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 19 l 19}]
box [i $x_cap] [i $y_cap] [i $x_cap] [i $y_cap]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 {*}$p
set x_tab 73.0
rect m4 [expr {$x_tab - 0.5}] [expr {$y_cap - 2.5}] [expr {$x_tab + 0.5}] [expr {$y_cap + 1.0}]

# bias hold C2 beside it, top plate on ibn, bottom plate on vss
set x_hold 93.0
set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 30 l 30}]
box [i $x_hold] [i $y_cap] [i $x_hold] [i $y_cap]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C2 {*}$p
set x_hold_tab 96.0
rect m4 [expr {$x_hold_tab - 0.5}] [expr {$y_cap - 2.5}] [expr {$x_hold_tab + 0.5}] [expr {$y_cap + 1.0}]

# trunks

trunk vss 23.0 [list [list rail $y_a_ring] C1 C2 C4]
trunk vbc 30.5 {C1 C3}
trunk tref 32.5 {C2 C3}
trunk vdd [expr {([lindex $heads 0] + [lindex $heads end]) / 2.0}] [list C4 [list rail $y_vdd_bar]]
trunk net2 64.0 {C3 C4}
trunk v2 $x_tab [list C1 C3 [list bus [expr {$y_cap - 2.0}]]]
trunk net5 87.0 [list C3 C4 [list plate [expr {$y_cap + 1.0}]]]
trunk ibn $x_hold_tab [list C1 [list bus [expr {$y_cap - 2.0}]]]
trunk vss 121.0 [list C4 [list plate [expr {$y_cap + 1.0}]]]

tracks

# ports

proc pin {name layer x y} {
    box [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name c $layer
}
pin vss m1 [expr {[lindex $rings(a) 0 0] + 2.0}] $y_a_ring
pin vdd m2 [expr {[lindex $span(C4,vdd) 0] + 0.3}] $lane(C4,vdd)
pin ibn m2 [expr {[lindex $span(C1,ibn) 0] + 0.3}] $lane(C1,ibn)
foreach net {inp vcm sense bottom v2} {
    pin $net m2 [expr {[lindex $span(C3,$net) 0] + 0.3}] $lane(C3,$net)
}

if {[llength $clashes]} { error [join $clashes \n] }

select top cell
gds write kx_opamp.gds
quit -noprompt
