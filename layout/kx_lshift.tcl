load kx_lshift -force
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


# rows, channel and tracks, bottom to top

set y_n_ring 0
set y_n 1.6
set y_n_top 7.2
set t_a 8.2
set t_ab 8.84
set t_net2 9.48
set t_net3 10.12
set y_p_ring 11.1
set y_p 12.7
set y_p_top 18.3

# Columns hold an nmos under a pmos. MPI has its own well on vddd, left of the vdd well.

set x_a 2.2
set ring_mid [expr {$x_a + 2.29}]
set x_b [expr {$ring_mid + 3.5 + 2.2}]
set x_c [expr {$x_b + 3.49}]
set x_d [expr {$x_c + 3.49}]
set x_e [expr {$x_d + 1.99}]
set ring_right [expr {$x_e + 0.79 + 1.5}]

set mni [mos MNI n 2 0.5 1 $x_a $y_n top d]
set mpi [mos MPI p 4 0.5 1 $x_a $y_p bottom d]
set mn2 [mos MN2 n 4 0.5 1 $x_b $y_n top d]
set mp2 [mos MP2 p 0.5 2 1 $x_b $y_p bottom d]
set mn1 [mos MN1 n 4 0.5 1 $x_c $y_n top d]
set mp1 [mos MP1 p 0.5 2 1 $x_c $y_p bottom d]
set mny [mos MNY n 1 0.5 1 $x_d $y_n top d]
set mpy [mos MPY p 2 0.5 1 $x_d $y_p bottom d]
set mnyb [mos MNYB n 1 0.5 1 $x_e $y_n top d]
set mpyb [mos MPYB p 2 0.5 1 $x_e $y_p bottom d]

# guard rings

ring n 0 $y_n_ring $ring_right $y_n_top 0 1
ring p 0 $y_p_ring $ring_mid $y_p_top 1 0
ring p [expr {$ring_mid + 3.5}] $y_p_ring $ring_right $y_p_top 1 0

foreach dev [list $mni $mn2 $mn1 $mny $mnyb] { reach [dict get $dev s] $y_n_ring }
foreach dev [list $mpi $mp2 $mp1 $mpy $mpyb] { reach [dict get $dev s] $y_p_top }

# drains straight across the channel, and the gates that both halves share

proc straight {bottom top term} {
    lassign [dict get $bottom $term] x y0
    vwire m1 $x $y0 [lindex [dict get $top $term] 1]
    return $x
}
foreach {bottom top} [list $mni $mpi $mn2 $mp2 $mn1 $mp1 $mny $mpy $mnyb $mpyb] {
    straight $bottom $top d
}
foreach {bottom top} [list $mni $mpi $mny $mpy $mnyb $mpyb] {
    straight $bottom $top g
}

# vias onto the tracks

via1 $x_a $t_ab
via1 [expr {$x_a - 0.6}] $t_a
land [dict get $mn2 g] $t_ab
land [dict get $mp2 g] $t_net3
via1 $x_b $t_net2
land [dict get $mn1 g] $t_a
land [dict get $mp1 g] $t_net2
via1 $x_c $t_net3
via1 [expr {$x_d - 0.6}] $t_net3
via1 [expr {$x_e - 0.6}] $t_net2

track $t_a [expr {$x_a - 0.6}] [expr {$x_c - 0.6}]
track $t_ab $x_a [expr {$x_b - 0.6}]
track $t_net2 $x_b [expr {$x_e - 0.6}]
track $t_net3 [expr {$x_b - 0.6}] [expr {$x_d - 0.6}]

# ports

proc pin {name layer x y} {
    box [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name c $layer
}
pin vss m1 [expr {$ring_right / 2}] $y_n_ring
pin vddd m1 [expr {$ring_mid / 2}] $y_p_top
pin vdd m1 [expr {$x_c + 1.0}] $y_p_top
pin a m1 [expr {$x_a - 0.6}] 7.7
pin y m1 $x_d 10.6
pin yb m1 $x_e 10.6

select top cell
gds write kx_lshift.gds
quit -noprompt
