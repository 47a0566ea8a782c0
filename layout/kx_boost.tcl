load kx_boost -force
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

# transistor with its first source/drain stripe at x and its diffusion bottom at y
#   pads: side of the gate contacts (top or bottom)
#   cross: terminal whose stripes pass the gate contacts to a bar beyond them (d or s)
# returns the exit of each terminal as {x y direction}

proc mos {name kind w l nf x y pads cross} {
    set wf [expr {double($w) / $nf}]
    set p [sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_defaults]
    set p [dict merge $p [dict create w $wf l $l nf $nf guard 0 viagate 0 \
        topc [expr {$pads eq "top"}] botc [expr {$pads eq "bottom"}]]]

    # the generator puts the corner of its bounding box at the box
    set well [expr {$kind eq "p" ? 0.18 : 0}]
    set reach [expr {$kind eq "p" ? 0.32 : 0.275}]
    if {$pads eq "top"} {
        set below [expr {0.13 + $well}]
        set ypad [expr {$y + $wf + $reach}]
        set dir 1
    } else {
        set below [expr {$kind eq "p" ? 0.5 : 0.44}]
        set ypad [expr {$y - $reach}]
        set dir -1
    }
    box [i [expr {$x - 0.145 - $well}]] [i [expr {$y - $below}]] [i [expr {$x - 0.145 - $well}]] [i [expr {$y - $below}]]
    magic::gencell sky130::sky130_fd_pr__${kind}fet_g5v0d10v5 $name {*}$p

    set pitch [expr {$l + 0.29}]

    # The gate contacts are joined in local interconnect rather than metal1, so that the
    # stripes of one terminal can pass over them in metal1.
    set gx [expr {$x - 0.6}]
    hwire li $ypad [expr {$gx - 0.145}] [expr {$x + $nf * $pitch - 0.145}] 0.17
    mcon $gx $ypad

    # bars for drain and source
    set far [expr {$pads eq "top" ? $y : $y + $wf}]
    set near [expr {$pads eq "top" ? $y + $wf : $y}]
    set exits [dict create g [list $gx $ypad $dir]]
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

# exit onto a metal2 track
proc land {exit y} {
    lassign $exit x y0
    vwire m1 $x $y0 $y
    via1 $x $y
}

proc track {y x0 x1} { hwire m2 $y [expr {$x0 - 0.2}] [expr {$x1 + 0.2}] 0.3 }

proc trunk {x y0 y1} {
    vwire m3 $x $y0 $y1 0.4
    via2 $x $y0
    via2 $x $y1
}

# exit onto the metal1 rail of a ring
proc reach {exit y} {
    lassign $exit x y0
    vwire m1 $x $y0 $y
}

# exit onto a ring edge without rail
proc tie {exit y} {
    lassign $exit x y0
    vwire m1 $x $y0 $y
    mcon $x $y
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

# rows, channels and their tracks, bottom to top

set ring_left 0
set ring_right 79.8
set pair_left 31.8
set pair_right 65.9

set y_no 0
set y_n2b 1.6
set cn {11.0 11.64 12.28 12.92}
set y_n2a 14.0
set y_no_top 23.3
set c3 {24.2 24.84 25.48}
set y_n1_ring 26.4
set y_n1 28.0
set y_n1_top 31.6
set c2 {32.5 33.14 33.78 34.42 35.06 35.7}
set y_t_ring 36.6
set y_t 38.0
set y_t_top 45.4
set t_tp 46.9
set y_p_ring 48.6
set y_p2 49.8
set cp {59.4 60.04 60.68 61.32}
set y_p1 62.6
set y_p_top 72.0

lassign $cn t_ibn t_mid t_fb2 t_fb1
lassign $c3 t_mid3 t_vnc t_tn
lassign $c2 t_ft2 t_ft1 t_inn t_inp t_fb2b t_fb1b
lassign $cp t_ft2p t_ft1p t_vpc t_ibp

# bias columns, each p device above its n partner with first stripes aligned

set col {1.5 4.3 8.5 12.3}

set mp0 [mos MP0 p 8 1 1 [lindex $col 0] $y_p1 bottom d]
set mp4 [mos MP4 p 8 1 1 [lindex $col 1] $y_p1 bottom d]
set mp5 [mos MP5 p 3 2 1 [lindex $col 2] $y_p1 bottom d]
set mp1 [mos MP1 p 32 1 4 [lindex $col 3] $y_p1 bottom d]
set mn0 [mos MN0 n 4 1 1 [lindex $col 0] $y_n2b top d]
set mn3 [mos MN3 n 2 2.4 1 [lindex $col 1] $y_n2b top d]
set mn2 [mos MN2 n 4 1 1 [lindex $col 2] $y_n2b top d]
set mn1 [mos MN1 n 16 1 4 [lindex $col 3] $y_n2b top d]

# fold columns, cascode above mirror cascode

set fold {19.6 69.5}
foreach side {1 2} x $fold fc {MP8 MP9} mc {MN6 MN7} {
    set cas($side) [mos $fc p 32 1 4 $x $y_p2 top s]
    set mir($side) [mos $mc n 32 2 4 $x $y_n2a top d]
}

# fold sources MP2 and MP3 interleaved in ABBA with end dummies, two pieces each

set src_x {35.2 39.0 42.8 46.6 50.4 54.2}
set src_role {dummy a b b a dummy}
foreach x $src_x k {0 1 2 3 4 5} {
    set src($k) [mos MP23_$k p 16 1 2 $x $y_p1 bottom d]
}

# input pairs in common centroid with end dummies

set pair_x {33.0 38.49 43.98 49.47 54.96 60.45}
set pair_role {dummy a b b a dummy}
foreach x $pair_x role $pair_role k {0 1 2 3 4 5} {
    set pn($k) [mos MN45_$k n 2 4 1 $x $y_n1 top d]
    set pp($k) [mos MP67_$k p 6 4 1 $x $y_t bottom d]
}

# mirror MN8 / MN9 in ABBA

set mirror_x {42.0 45.49 48.98 52.47}
set mirror_role {a b b a}
foreach x $mirror_x k {0 1 2 3} {
    set mm($k) [mos MN89_$k n 8 2 1 $x $y_n2b top d]
}

# guard rings

ring n $ring_left $y_no $ring_right $y_no_top 0 1
ring n $pair_left $y_n1_ring $pair_right $y_n1_top
ring p $pair_left $y_t_ring $pair_right $y_t_top 1 0
ring p $ring_left $y_p_ring $ring_right $y_p_top 1 0

# bias columns

foreach dev [list $mp0 $mp4 $mp5 $mp1] { reach [dict get $dev s] $y_p_top }
foreach dev [list $mn0 $mn3 $mn2 $mn1] { reach [dict get $dev s] $y_no }
foreach dev [list $mp0 $mp4 $mp1] { land [dict get $dev g] $t_ibp }
foreach dev [list $mn0 $mn2 $mn1] { land [dict get $dev g] $t_ibn }
land [dict get $mp0 d] $t_ibp
land [dict get $mn0 d] $t_ibn
land [dict get $mp5 g] $t_vpc
land [dict get $mp1 d] $t_tp
land [dict get $mn1 d] $t_tn

# vnc and vpc straight down to the n partner
foreach top [list $mp4 $mp5] bottom [list $mn3 $mn2] t [list $t_vnc $t_vpc] {
    lassign [dict get $top d] x y0
    vwire m1 $x $y0 [lindex [dict get $bottom d] 1]
    via1 $x $t
}
lassign [dict get $mn3 g] x y0
lassign [dict get $mn3 d] x_vnc y_jog
set y_jog [expr {$y_jog + 0.5}]
vwire m1 $x $y0 $y_jog
hwire m1 $y_jog $x $x_vnc

# fold columns

foreach side {1 2} t_ft [list $t_ft1p $t_ft2p] t_fb [list $t_fb1 $t_fb2] {
    land [dict get $cas($side) s] $t_ft
    land [dict get $cas($side) g] $t_vpc
    land [dict get $mir($side) g] $t_vnc
    land [dict get $mir($side) s] $t_fb
    lassign [dict get $cas($side) d] x y0
    vwire m1 $x $y0 [lindex [dict get $mir($side) d] 1]
}
set x_mid [lindex [dict get $cas(1) d] 0]

foreach k {0 1 2 3 4 5} role $src_role {
    reach [dict get $src($k) s] $y_p_top
    if {$role eq "dummy"} {
        lassign [dict get $src($k) g] gx
        lassign [dict get $src($k) d] dx dy
        vwire m1 $gx $dy $y_p_top
        hwire m1 $dy [expr {$gx - 0.115}] $dx
        continue
    }
    land [dict get $src($k) g] $t_ibp
    land [dict get $src($k) d] [expr {$role eq "a" ? $t_ft1p : $t_ft2p}]
}
set x_out [lindex [dict get $cas(2) d] 0]
via1 $x_mid $t_mid3

# input pairs and their dummies

foreach k {0 1 2 3 4 5} role $pair_role {
    reach [dict get $pp($k) s] $y_t_top
    if {$role eq "dummy"} {
        foreach term {g d} {
            tie [dict get $pn($k) $term] $y_n1_top
            tie [dict get $pp($k) $term] $y_t_ring
        }
        tie [dict get $pn($k) s] $y_n1_ring
        continue
    }
    land [dict get $pn($k) s] $t_tn
    land [dict get $pn($k) g] [expr {$role eq "a" ? $t_inp : $t_inn}]
    land [dict get $pp($k) g] [expr {$role eq "a" ? $t_inp : $t_inn}]
    land [dict get $pn($k) d] [expr {$role eq "a" ? $t_ft1 : $t_ft2}]
    land [dict get $pp($k) d] [expr {$role eq "a" ? $t_fb1b : $t_fb2b}]
}

# mirror pieces

foreach k {0 1 2 3} role $mirror_role {
    reach [dict get $mm($k) s] $y_no
    land [dict get $mm($k) g] $t_mid
    land [dict get $mm($k) d] [expr {$role eq "a" ? $t_fb1 : $t_fb2}]
}

# tp to its well ring, pair ring to the main substrate ring

set x_tp 34.0
vwire m1 $x_tp $y_t_top $t_tp
via1 $x_tp $t_tp
set x_sub 32.5
vwire m1 $x_sub $y_no_top $y_n1_ring
mcon $x_sub $y_no_top
mcon $x_sub $y_n1_ring

# channel tracks and trunks

set x_ft1 29.8
set x_fb1 30.8
set x_mid_trunk 40.5
set x_fb2 66.9
set x_ft2 67.9

track $t_ibp [lindex [dict get $mp0 g] 0] [lindex [dict get $src(4) g] 0]
track $t_vpc [lindex [dict get $mp5 g] 0] [lindex [dict get $cas(2) g] 0]
track $t_ft1p [lindex [dict get $cas(1) s] 0] [lindex [dict get $src(4) d] 0]
track $t_ft2p [lindex [dict get $src(2) d] 0] [lindex [dict get $cas(2) s] 0]
track $t_tp [lindex [dict get $mp1 d] 0] $x_tp
track $t_fb1b $x_fb1 [lindex [dict get $pp(4) d] 0]
track $t_fb2b [lindex [dict get $pp(2) d] 0] $x_fb2
track $t_inp [lindex [dict get $pn(1) g] 0] [lindex [dict get $pn(4) g] 0]
track $t_inn [lindex [dict get $pn(2) g] 0] [lindex [dict get $pn(3) g] 0]
track $t_ft1 $x_ft1 [lindex [dict get $pn(4) d] 0]
track $t_ft2 [lindex [dict get $pn(2) d] 0] $x_ft2
track $t_tn [lindex [dict get $mn1 d] 0] [lindex [dict get $pn(4) s] 0]
track $t_vnc $x_vnc [lindex [dict get $mir(2) g] 0]
track $t_mid3 $x_mid $x_mid_trunk
track $t_fb1 [lindex [dict get $mir(1) s] 0] [lindex [dict get $mm(3) d] 0]
track $t_fb2 [lindex [dict get $mm(1) d] 0] [lindex [dict get $mir(2) s] 0]
track $t_mid $x_mid_trunk [lindex [dict get $mm(3) g] 0]
track $t_ibn [lindex [dict get $mn0 g] 0] [lindex [dict get $mn1 g] 0]

trunk $x_ft1 $t_ft1 $t_ft1p
trunk $x_ft2 $t_ft2 $t_ft2p
trunk $x_fb1 $t_fb1 $t_fb1b
trunk $x_fb2 $t_fb2 $t_fb2b
trunk $x_mid_trunk $t_mid $t_mid3

# ports

proc pin {name layer x y} {
    box [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name c $layer
}
pin vdd m1 40.0 $y_p_top
pin vss m1 40.0 $y_no
pin ibp m2 1.2 $t_ibp
pin ibn m2 1.2 $t_ibn
pin inp m2 46.0 $t_inp
pin inn m2 46.0 $t_inn
pin out m1 $x_out 34.0

select top cell
gds write kx_boost.gds
quit -noprompt
