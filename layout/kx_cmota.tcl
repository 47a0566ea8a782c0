load kx_cmota -force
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

# Diode of 1 um fingers at L = 4 um in sub-rows of per fingers, with its series copy of copy
# fingers in the sub-row next to the pads. The copy is one device whose inner stripes are
# left open, so its fingers are in series. Gates and drains of the diode meet on a spine
# left of the sub-rows, sources on a spine to the right.
# returns the exits g (spine), copy (first stripe of the copy) and supply (right spine)

set subrow 2.8

proc bank {name kind x y rows per copy pads} {
    set pitch 4.29
    set dir [expr {$pads eq "top" ? 1 : -1}]
    set gx [expr {$x - 0.6}]
    set xr [expr {$x + $per * $pitch + 0.6}]
    set pads_y {}
    set sbars {}
    for {set k 0} {$k <= $rows} {incr k} {
        set yk [expr {$pads eq "top" ? $y + $k * $::subrow : $y + ($rows - $k) * $::subrow}]
        set nf [expr {$k < $rows ? $per : $copy}]
        set cell [expr {$k < $rows ? "${name}_$k" : "${name}O"}]
        set ypad [gen $cell $kind 1 4 $nf $x $yk $pads]
        lappend pads_y $ypad
        set near [expr {$pads eq "top" ? $yk + 1 : $yk}]
        set far [expr {$pads eq "top" ? $yk : $yk + 1}]
        set sbar [expr {$far - $dir * 0.45}]
        lappend sbars $sbar
        if {$k < $rows} {
            set dbar [expr {$ypad + $dir * 0.45}]
            for {set s 0} {$s <= $nf} {incr s} {
                set sx [expr {$x + $s * $pitch}]
                if {$s % 2} { vwire m1 $sx $far $sbar } else { vwire m1 $sx $near $dbar }
            }
            hwire m1 $dbar [expr {$gx - 0.115}] [expr {$x + $nf * $pitch + 0.115}]
            hwire m1 $sbar [expr {$x + $pitch - 0.115}] [expr {$xr + 0.115}]
        } else {
            set end [expr {$x + $nf * $pitch}]
            vwire m1 $end $far $sbar
            hwire m1 $sbar [expr {$end - 0.115}] [expr {$xr + 0.115}]
            set copyexit [list $x $near $dir]
        }
    }
    vwire m1 $gx [lindex $pads_y 0] [lindex $pads_y end]
    vwire m1 $xr [lindex $sbars 0] [lindex $sbars end]
    return [dict create g [list $gx [lindex $pads_y end] $dir] copy $copyexit \
        supply [list $xr [lindex $sbars 0] [expr {-$dir}]] right [expr {$xr + 0.115}]]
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

# Copies in common centroid take two sub-rows, each piece half the device, the second
# sub-row in the opposite order. The sub-row next to the channel is wired as any row. The
# other one shares its source stripes and takes gate and drain to the channel beside its
# pieces, 1.0 um and 0.5 um left of the gate contact. Items are {name nets}.
proc centroid {row x w l near far y_near y_far {gap 2.4}} {
    lassign $::rows($row) kind bottom top y pads
    foreach a $near b $far {
        dev [lindex $a 0]_n $kind $w $l 1 $x $y_near $pads [lindex $a 1]
        dev [lindex $b 0]_f $kind $w $l 1 $x $y_far $pads [lindex $b 1]
        set x [expr {$x + $l + 0.29 + $gap}]
    }
    return [expr {$x - $gap}]
}

proc wide {name up down} {
    foreach {term net} $::terms($name) {
        set exit [dict get $::exits($name) $term]
        lassign $exit x y dir
        if {$term ne "s"} {
            set side [expr {$term eq "d" ? $x - 1.1 : $x - 1.0}]
            hwire m1 $y [expr {$side - 0.115}] [expr {$x + 0.115}]
            set exit [list $side $y $dir]
        }
        set to [expr {$dir > 0 ? $up : $down}]
        if {[string is double $to]} {
            reach $exit $to $net
        } else {
            land $exit $to $net
        }
    }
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

# high-resistance poly folded into fingers, both heads at the bottom; returns the
# head centres
proc snake {name x y l fingers} {
    set p [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [dict create l $l nx $fingers snake 1 guard 0]]
    box [i $x] [i $y] [i $x] [i $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$p
    set last [expr {$x + ($fingers - 1) * 0.83}]
    return [list [expr {$x + 0.175}] [expr {$last + 0.175}]]
}

# vertical plan, bottom to top: rows na and nb of n devices, nc of the integrator's n devices,
# pb and pa of p devices, the channels C1 to C5 between them, then the resistor strings under
# the capacitors

set c1 {ni kn nbs tp ta tb sl xt vss fbg rr rd rs a}
set c2 {ibn vcm vf rr rd vdd pn a pp pm nbs ni fbg xd kd gcl cb out vst ta tb vss}
set c3 {ip vcm im vf n1 ni m2 m1 nbs pn pp pm a fbg ibp gcl cb xd vss kn kd}
set c4 {vdd ni ibp n1 ip im m1 m2 kd out xd}
set c5 {vss vf out vcm vst}

set y_na_ring 0
set y_na_top 5.2
set y_nb_ring [channel C1 $y_na_top $c1]
set y_nb [expr {$y_nb_ring + 1.6}]
set y_nb_top [expr {$y_nb + 20 + 1.6}]
set y_nc_ring [channel C2 $y_nb_top $c2]
set y_nc [expr {$y_nc_ring + 1.6}]
set y_nc_top [expr {$y_nc + 21.8 + 1.6}]
set y_pb_ring [channel C3 $y_nc_top $c3]
set y_pb [expr {$y_pb_ring + 1.4}]
set y_pb_top [expr {$y_pb + 6 + 1.4}]
set y_pa_ring [channel C4 $y_pb_top $c4]
set y_pa [expr {$y_pa_ring + 1.4}]
set y_pa_top [expr {$y_pa + 16 + 1.4}]
# the top lane of C5 takes a trunk, so the capacitors above keep 1.4 um from its via
set y_rf_ring [expr {[channel C5 $y_pa_top $c5] + 0.8}]
set y_rf [expr {$y_rf_ring + 1.2}]

set rows(na) [list n $y_na_ring $y_na_top 1.6 top 0 1]
set rows(nb) [list n $y_nb_ring $y_nb_top $y_nb top 0 0]
set rows(nc) [list n $y_nc_ring $y_nc_top $y_nc top 0 0]
set rows(pb) [list p $y_pb_ring $y_pb_top $y_pb bottom 0 0]
set rows(pa) [list p $y_pa_ring $y_pa_top $y_pa bottom 1 0]

# bottom row, sources on the vss rail

set x 3.0
set left [expr {$x - 1.2}]
set x [place na $x {
    {MB2 10 2 5 {d nbs g nbs s vss}}
    {MPT 50 2 25 {d tp g nbs s vss}}
}]
enclose na $left [expr {$x + 1.2}]

set x [expr {$x + 5.4}]
set left [expr {$x - 1.2}]
set x [place na $x {
    {MS2 4 2 2 {d sl g nbs s vss}}
    {MKN 1 4 1 {d kn g kn s vss}}
    {MKS 1 4 1 {d ni g kn s vss}}
}]
enclose na $left [expr {$x + 1.2}]

set x [expr {$x + 5.4}]
set left [expr {$x - 1.2}]
set items {}
foreach k {0 1 2 3 4} { lappend items [list MXT$k 2 2 1 {d xt g nbs s vss}] }
set x [place na $x $items]
enclose na $left [expr {$x + 1.2}]

foreach name {MB2 MPT MS2 MKN MKS MXT0 MXT1 MXT2 MXT3 MXT4} {
    wire $name C1 $y_na_ring
}
hwire m1 $y_na_ring [lindex $rings(na) 0 0] [lindex $rings(na) end 1] 0.29

# second row: bias diode and proportional output mirror

set x 3.0
set left [expr {$x - 1.2}]
set x [place nb $x {
    {MB1 20 1 1 {d ibn g ibn s nbs}}
    {MPN1 20 1 1 {d pn g pn s vss}}
    {MPN2 20 1 1 {d a g pn s vss}}
}]
enclose nb $left [expr {$x + 1.2}]

# proportional input pair in ABBA with end dummies, MP1 and MP2 as two pieces of W = 2.5 each
set x [expr {$x + 5.4}]
set left [expr {$x - 1.2}]
set items {}
foreach role {dummy a b b a dummy} k {0 1 2 3 4 5} {
    set nets [dict get {dummy {} a {d pp g vf s tp} b {d pm g vcm s tp}} $role]
    lappend items [list MP_$k 2.5 2 1 $nets]
}
set x [place nb $x $items 1.4]
enclose nb $left [expr {$x + 1.2}]
foreach k {1 2 3 4} { wire MP_$k C2 C1 }
foreach k {0 5} { dummy MP_$k $y_nb_top $y_nb_ring }

# Degeneration RI2, RI1, RI0 from tb to ta, each folded in six. The finger length
# of 18.75 um is what Magic extracts as 109 um through the five bends.
set x [expr {$x + 5.4}]
set left [expr {$x - 1.2}]
set heads {}
foreach name {RI2 RI1 RI0} {
    lappend heads {*}[snake $name $x $y_nb 18.75 6]
    set x [expr {$x + 5.0}]
}
foreach {from to} [lrange $heads 1 end-1] {
    hwire li [expr {$y_nb + 1.08}] [expr {$from - 0.175}] [expr {$to + 0.175}] 0.6
}
foreach head [list [lindex $heads 0] [lindex $heads end]] net {tb ta} {
    mcon $head [expr {$y_nb + 1.08}]
    land [list $head [expr {$y_nb + 1.08}]] C1 $net
}

# integrator tails and output stage
set x [expr {$x - 0.5 + 2.2}]
set x [place nb $x {
    {MIT2 16 16 1 {d tb g nbs s vss}}
    {MIT1 16 16 1 {d ta g nbs s vss}}
    {MS1 2 2 1 {d fbg g ni s sl}}
}]
enclose nb $left [expr {$x + 1.2}]

# clamp raise pair
set x [expr {$x + 5.4}]
set left [expr {$x - 1.2}]
set x [place nb $x {
    {MX1 8 1 1 {d vdd g vf s xt}}
    {MX2 8 1 1 {d xd g vst s xt}}
}]
enclose nb $left [expr {$x + 1.2}]

# clamp replica, its triode copy and its degeneration
set x [expr {$x + 5.4}]
set left [expr {$x - 1.2}]
set x [place nb $x {
    {MCL 10 4 1 {d kd g gcl s fbg}}
    {MRF 100 4 10 {d gcl g gcl s rr}}
    {MRC 40 1 4 {d rr g cb s rd}}
    {MRM 0.83 1 1 {d rd g rr s rs}}
    {MCD 5 1 1 {d cb g cb s a}}
}]

# RR from vss to rs, its squares joined alternately at top and bottom
set x [expr {$x + 1.2}]
set p [dict merge [sky130::sky130_fd_pr__res_high_po_2p85_defaults] {l 2.85 nx 6 guard 0}]
box [i $x] [i $y_nb] [i $x] [i $y_nb]
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 RR {*}$p
foreach k {0 1 2 3 4} {
    set y [expr {$k % 2 ? $y_nb + 1.08 : $y_nb + 5.93}]
    hwire m1 $y [expr {$x + $k * 3.33 + 2.0}] [expr {$x + ($k + 1) * 3.33 + 0.85}] 1.0
}
land [list [expr {$x + 1.425}] [expr {$y_nb + 0.3}]] C1 vss
land [list [expr {$x + 5 * 3.33 + 1.425}] [expr {$y_nb + 0.3}]] C1 rs
set x [expr {$x + 5 * 3.33 + 2.85}]
enclose nb $left [expr {$x + 1.2}]

foreach name {MB1 MPN1 MPN2 MIT2 MIT1 MS1 MX1 MX2 MCL MRF MRC MRM MCD} {
    wire $name C2 C1
}
foreach r $rings(nb) {
    strap [expr {[lindex $r 0] + 0.6}] $y_nb_ring C1 vss
}

# third row: the integrator pair in ABBA with end dummies, MI1 and MI2 as two pieces of
# W = 16 each
set x 3.0
set left [expr {$x - 1.2}]
set items {}
foreach role {dummy a b b a dummy} k {0 1 2 3 4 5} {
    set nets [dict get {dummy {} a {d ip g vcm s ta} b {d im g vf s tb}} $role]
    lappend items [list MI_$k 16 8 1 $nets]
}
set x [place nc $x $items 1.4]
enclose nc $left [expr {$x + 1.2}]
foreach k {1 2 3 4} { wire MI_$k C3 C2 }
foreach k {0 5} { dummy MI_$k $y_nc_top $y_nc_ring }

# 1:1 copies of the vcm side into m1 and m2 in common centroid, and the standing current
# of m2
set x [expr {$x + 6.6}]
set left [expr {$x - 2.4}]
set x [centroid nc $x 10 20 {
    {MN1B {d m2 g n1 s vss}}
    {MN1D {d n1 g n1 s vss}}
    {MN1A {d m1 g n1 s vss}}
} {
    {MN1A {d m1 g n1 s vss}}
    {MN1D {d n1 g n1 s vss}}
    {MN1B {d m2 g n1 s vss}}
} [expr {$y_nc + 11.8}] $y_nc]
set x [place nc [expr {$x + 1.6}] {{MQB 2 20 1 {d m2 g nbs s vss}}}]
enclose nc $left [expr {$x + 1.2}]

foreach name {MN1B_n MN1D_n MN1A_n MQB} {
    wire $name C3 C2
}
foreach name {MN1A_f MN1D_f MN1B_f} {
    wide $name C3 C2
}

# MDB in five sub-rows of 16 fingers, its series copy MDBO above them
set x [expr {$x + 5.4}]
set left [expr {$x - 1.2}]
set mdb [bank MDB n $x $y_nc 5 16 10 top]
land [dict get $mdb g] C3 m1
land [dict get $mdb copy] C3 ni
tie [dict get $mdb supply] $y_nc_ring
enclose nc $left [expr {[dict get $mdb right] + 1.1}]

foreach r $rings(nc) {
    strap [expr {[lindex $r 0] + 0.6}] $y_nc_ring C2 vss
}

# fourth row: proportional loads, matched side by side

set x 34.5
set left [expr {$x - 1.2}]
set x [place pb $x {
    {MPO1 24 2 8 {d pn g pp s vdd}}
    {MPP 30 2 10 {d pp g pp s vdd}}
    {MPM 30 2 10 {d pm g pm s vdd}}
    {MPO2 24 2 8 {d a g pm s vdd}}
}]
enclose pb $left [expr {$x + 1.2}]

# output source and the standing current of m1
set x [expr {$x + 5.4}]
set left [expr {$x - 1.2}]
set x [place pb $x {
    {MS3 2 2 1 {d fbg g ibp s vdd}}
    {MQA 2 20 1 {d m1 g ibp s vdd}}
}]
enclose pb $left [expr {$x + 1.2}]

# clamp replica bias and clamp raise mirror
set x [expr {$x + 5.4}]
set left [expr {$x - 1.2}]
set x [place pb $x {
    {MRS 6 2 1 {d gcl g ibp s vdd}}
    {MCB 2 2 1 {d cb g ibp s vdd}}
    {MXD 4 2 1 {d xd g xd s vdd}}
    {MXO 4 2 1 {d gcl g xd s vdd}}
}]
enclose pb $left [expr {$x + 1.2}]

# anti-windup
set x [expr {$x + 5.4}]
set left [expr {$x - 1.2}]
set x [place pb $x {
    {MCN 1 4 1 {d vss g nbs s ni}}
    {MKO 1 1 1 {d kn g kd s vdd}}
}]
enclose pb $left [expr {$x + 1.2}]

foreach name {MPO1 MPP MPM MPO2 MS3 MQA MRS MCB MXD MXO MCN MKO} {
    wire $name C4 C3
}
foreach r $rings(pb) {
    strap [expr {[lindex $r 0] + 0.6}] $y_pb_top C4 vdd
}

# top row, sources on the vdd rail: bias diode, integrator loads with their 1:1 copies,
# clamp current diode, start current and the sourcing half

set x 8.0
set x [place pa $x {{MBP 10 2 1 {d ibp g ibp s vdd}}}]
enclose pa 6.8 [expr {$x + 1.2}]

# integrator loads and their 1:1 copies in common centroid
set x [expr {$x + 6.6}]
set left [expr {$x - 2.4}]
set x [centroid pa $x 5 20 {
    {MIOA {d m1 g im s vdd}}
    {MIPC {d n1 g ip s vdd}}
    {MIM {d im g im s vdd}}
    {MIP {d ip g ip s vdd}}
    {MIOB {d m2 g im s vdd}}
} {
    {MIOB {d m2 g im s vdd}}
    {MIP {d ip g ip s vdd}}
    {MIM {d im g im s vdd}}
    {MIPC {d n1 g ip s vdd}}
    {MIOA {d m1 g im s vdd}}
} $y_pa [expr {$y_pa + 7.0}]]
enclose pa $left [expr {$x + 1.2}]

set x [expr {$x + 5.4}]
set left [expr {$x - 1.2}]
set x [place pa $x {{MKP 10 1 1 {d kd g kd s vdd}}}]
enclose pa $left [expr {$x + 1.2}]

set x [expr {$x + 5.4}]
set left [expr {$x - 1.2}]
set x [place pa $x {{MXS 16 2 1 {d out g xd s vdd}}}]
enclose pa $left [expr {$x + 1.2}]

foreach name {MBP MIOA_n MIPC_n MIM_n MIP_n MIOB_n MKP MXS} {
    wire $name $y_pa_top C4
}
foreach name {MIOB_f MIP_f MIM_f MIPC_f MIOA_f} {
    wide $name $y_pa_top C4
}

# MDA in five sub-rows of 16 fingers, its series copy MDAO below them
set x [expr {$x + 5.4}]
set left [expr {$x - 1.2}]
set mda [bank MDA p $x $y_pa 5 16 10 bottom]
land [dict get $mda g] C4 m2
land [dict get $mda copy] C4 ni
reach [dict get $mda supply] $y_pa_top vdd
enclose pa $left [expr {[dict get $mda right] + 1.1}]

hwire m1 $y_pa_top [lindex $rings(pa) 0 0] [lindex $rings(pa) end 1] 0.29

# Filter string RF under the capacitors: forty units of 436 um, each folded in four,
# joined head to head in local interconnect from out to vf. The divider RS follows in
# ten more units from vcm through vst to vss.

set rf_left 4.0
set heads {}
for {set k 0} {$k < 40} {incr k} {
    lappend heads {*}[snake RF$k [expr {$rf_left + $k * 3.32}] $y_rf 109.94 4]
}
foreach {from to} [lrange $heads 1 end-1] {
    hwire li [expr {$y_rf + 1.08}] [expr {$from - 0.175}] [expr {$to + 0.175}] 0.6
}
foreach head [list [lindex $heads 0] [lindex $heads end]] net {out vf} {
    mcon $head [expr {$y_rf + 1.08}]
    land [list $head [expr {$y_rf + 1.08}]] C5 $net
}

set rs_left [expr {$rf_left + 40 * 3.32}]
set heads {}
for {set k 0} {$k < 10} {incr k} {
    lappend heads {*}[snake RS$k [expr {$rs_left + $k * 3.32}] $y_rf 109.94 4]
}
foreach {from to} [lrange $heads 1 end-1] {
    hwire li [expr {$y_rf + 1.08}] [expr {$from - 0.175}] [expr {$to + 0.175}] 0.6
}
foreach head [list [lindex $heads 0] [lindex $heads 1] [lindex $heads end]] net {vcm vst vss} {
    mcon $head [expr {$y_rf + 1.08}]
    land [list $head [expr {$y_rf + 1.08}]] C5 $net
}

set rs_right [expr {$rs_left + 9 * 3.32 + 2.84}]
set rf_top [expr {$y_rf + 109.94 + 1.2}]
ring n [expr {$rf_left - 1.2}] $y_rf_ring [expr {$rs_right + 1.2}] $rf_top
strap [expr {$rf_left + 3.0}] $y_rf_ring C5 vss

# capacitors: every 50 x 50 um of the schematic as four 25 um squares, every 47 x 47 um
# as four 23.5 um squares, on a 28.5 um grid of four rows and nine columns. Bottom
# plates are bridged in metal3, top plates strapped in metal4 to a bus below the array.

set pitch 28.5
set y_cap $y_rf_ring
set y_bus [expr {$y_cap - 2.5}]

proc caps {name first last size} {
    set cols {}
    for {set c $first} {$c <= $last} {incr c} {
        set xs [expr {$c * $::pitch}]
        set centre [expr {$xs + 0.2 + $size / 2.0}]
        lappend cols $centre
        for {set r 0} {$r < 4} {incr r} {
            set ys [expr {$::y_cap + $r * $::pitch}]
            set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $size l $size]]
            box [i $xs] [i $ys] [i $xs] [i $ys]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_${c}_$r {*}$p
            if {$c < $last} {
                rect m3 [expr {$xs + $size + 1.5}] [expr {$ys + 2.0}] [expr {$xs + $::pitch + 0.5}] [expr {$ys + 6.0}]
            }
            if {$r < 3} {
                rect m3 [expr {$xs + $size + 1.36}] [expr {$ys + $size}] [expr {$xs + $size + 1.86}] [expr {$ys + $::pitch + 0.5}]
            }
        }
        vwire m4 $centre [expr {$::y_bus - 0.5}] [expr {$::y_cap + 3 * $::pitch + $size / 2.0}] 2.0
    }
    hwire m4 $::y_bus [expr {[lindex $cols 0] - 1.0}] [expr {[lindex $cols end] + 1.0}] 1.0
}

caps CF 0 3 25
caps CI 4 8 23.5

# trunks

trunk vss 2.0 [list [list rail $y_na_ring] C1 C2 C3 C5 [list plate [expr {$y_cap + 1.0}]]]
trunk out 4.0 {C2 C4 C5}
trunk pn 6.0 {C2 C3}
trunk ibp 9.5 {C3 C4}
trunk ip 14.0 {C3 C4}
trunk im 16.0 {C3 C4}
trunk vcm 18.0 {C2 C3 C5}
trunk vf 20.0 [list C2 C3 C5 [list bus $y_bus]]
trunk pp 24.0 {C2 C3}
trunk pm 28.0 {C2 C3}
trunk n1 40.0 {C3 C4}
trunk tb 44.0 {C1 C2}
trunk ta 52.0 {C1 C2}
trunk m1 64.0 {C3 C4}
trunk nbs 72.0 {C1 C2 C3}
trunk a 76.0 {C1 C2 C3}
trunk kn 88.0 {C1 C3}
trunk vdd 98.0 [list C2 C4 [list rail $y_pa_top]]
trunk m2 106.0 {C3 C4}
trunk gcl 118.0 {C2 C3}
trunk rr 124.0 {C1 C2}
trunk fbg 126.0 [list C1 C2 C3 [list bus $y_bus]]
trunk kd 130.0 {C2 C3 C4}
trunk xd 134.0 {C2 C3 C4}
trunk vst 138.0 {C2 C5}
trunk ni 146.0 [list C1 C2 C3 C4 [list plate [expr {$y_cap + 1.0}]]]
trunk cb 160.0 {C2 C3}
trunk rd 165.0 {C1 C2}

tracks

# ports

proc pin {name layer x y} {
    box [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name c $layer
}
pin vdd m1 [expr {[lindex $rings(pa) 0 0] + 2.0}] $y_pa_top
pin vss m1 [expr {[lindex $rings(na) 0 0] + 2.0}] $y_na_ring
foreach {net channel} {out C5 vcm C2 fbg C2 a C2 ibn C2 ibp C4} {
    pin $net m2 [expr {[lindex $span($channel,$net) 0] + 0.3}] $lane($channel,$net)
}

if {[llength $clashes]} { error [join $clashes \n] }

select top cell
gds write kx_cmota.gds
quit -noprompt
