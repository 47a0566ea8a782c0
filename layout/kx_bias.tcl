load kx_bias -force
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


# channels and rows, bottom to top

set pitch 5.78
set x0 9.0
set ring_left 6.0

set y_n_ring 0
set y_nb 1.6
set t_ibias 13.2
set t_vcn 13.84
set y_nc 15.2
set y_n_top 26.6
set y_nout 27.6
set cm {28.4 29.04 29.68 30.32 30.96}
set y_pout 31.8
set y_p_ring 32.8
set y_pc 34.4
set y_tap 50.7
set cu {51.5 52.14 52.78}
set y_pt 54.0
set y_p_top 70.6

lassign $cm t_ibias2 t_vcp2 t_net2m t_vbp2 t_vcn2
lassign $cu t_vcp t_net2u t_vbp

# Each column holds a source device and its cascode above or below it, so that the
# source's drain runs straight into the cascode's source. The cascode is shifted left
# by its own pitch.

proc colx {k} { expr {$::x0 + $k * $::pitch} }

# nmos mirror array on ibias, reference in the middle, dummies at the ends. MNH has no
# cascode and feeds the pmos diode MPH.
set nsrc {dummy MNO_buf MNO_bpi MNO_bpo MNO_bni MNP MNR MNC MNH MNO_bno MNO_mpr MNO_mpb MNO_cm dummy}
set ncas {dummy MNCO_buf MNCO_bpi MNCO_bpo MNCO_bni MNCP MNCR MNCC {} MNCO_bno MNCO_mpr MNCO_mpb MNCO_cm dummy}
set nout {{} ibp_buf ibp_bpi ibp_bpo ibp_bni vbp ibias vcp net2 ibp_bno ibp_mpr ibp_mpb ibp_cm {}}

# pmos mirror array on vbp, reference in the middle, then MPH and MPV for vcn
set psrc {dummy MPO_op MPO_buf MPO_bpi MPO_bpo MPR MPO_bni MPO_bno MPO_mnr MPO_cm dummy MPH MPV dummy}
set pcas {dummy MPCO_op MPCO_buf MPCO_bpi MPCO_bpo MPCR MPCO_bni MPCO_bno MPCO_mnr MPCO_cm dummy {} {} dummy}
set pout {{} ibn_op ibn_buf ibn_bpi ibn_bpo vbp ibn_bni ibn_bno ibn_mnr ibn_cm {} net2 vcn {}}

set k 0
foreach name $nsrc cname $ncas {
    set x [colx $k]
    if {$name eq "dummy"} { set name MND$k }
    set ns($k) [mos $name n 10 2 1 $x $y_nb top d]
    if {$cname ne ""} {
        if {$cname eq "dummy"} { set cname MNCD$k }
        set nc($k) [mos $cname n 10 1 1 [expr {$x - 1.29}] $y_nc bottom s]
    }
    incr k
}
set mnv [mos MNV n 2.5 4 1 [colx 14] $y_nb top d]

set k 0
foreach name $psrc cname $pcas {
    set x [colx $k]
    if {$name eq "dummy"} { set name MPD$k }
    set ps($k) [mos $name p 30 2 2 $x $y_pt bottom d]
    if {$cname ne ""} {
        if {$cname eq "dummy"} { set cname MPCD$k }
        set pc($k) [mos $cname p 30 1 2 [expr {$x - 1.29}] $y_pc top s]
    }
    incr k
}
set mpc [mos MPC p 7.5 4 1 [colx 14] $y_pt bottom d]

# guard rings, and a tap row between the pmos rows because no pmos diffusion may lie
# 15 um or more from an n tap (LU.3)

set ring_right [expr {[colx 14] + 4.29 + 1.5}]
ring n $ring_left $y_n_ring $ring_right $y_n_top 0 1
ring p $ring_left $y_p_ring $ring_right $y_p_top 1 0
rect mvnsd $ring_left [expr {$y_tap - 0.25}] $ring_right [expr {$y_tap + 0.25}]
rect li $ring_left [expr {$y_tap - 0.15}] $ring_right [expr {$y_tap + 0.15}]
rect mvnsc [expr {$ring_left + 0.5}] [expr {$y_tap - 0.085}] [expr {$ring_right - 0.5}] [expr {$y_tap + 0.085}]

# source to cascode in every column

foreach k [array names nc] {
    vwire m1 [colx $k] [lindex [dict get $ns($k) d] 1] [lindex [dict get $nc($k) s] 1]
}
foreach k [array names pc] {
    vwire m1 [colx $k] [lindex [dict get $pc($k) s] 1] [lindex [dict get $ps($k) d] 1]
}

# dummies: every terminal to the rail, through the source device below or above
proc dummy {src cas rail} {
    lassign [dict get $src g] gx gy
    lassign [dict get $src d] dx dy
    vwire m1 $gx $rail $dy
    hwire m1 $dy [expr {$gx - 0.115}] [expr {$dx + 0.115}]
    lassign [dict get $cas g] cgx cgy
    lassign [dict get $cas s] csx csy
    lassign [dict get $cas d] cdx cdy
    hwire m1 $csy [expr {$cgx - 0.115}] [expr {$csx + 0.115}]
    vwire m1 $cgx $csy $cdy
    hwire m1 $cdy [expr {$cgx - 0.115}] [expr {$cdx + 0.115}]
}
foreach k {0 13} {
    dummy $ns($k) $nc($k) $y_n_ring
    dummy $ps($k) $pc($k) $y_p_top
}
dummy $ps(10) $pc(10) $y_p_top

# sources to the rails, gates to their tracks

foreach k [array names ns] { reach [dict get $ns($k) s] $y_n_ring }
foreach k [array names ps] { reach [dict get $ps($k) s] $y_p_top }
reach [dict get $mnv s] $y_n_ring
reach [dict get $mpc s] $y_p_top

foreach k {1 2 3 4 5 6 7 8 9 10 11 12} { land [dict get $ns($k) g] $t_ibias }
foreach k {1 2 3 4 5 6 7 9 10 11 12} { land [dict get $nc($k) g] $t_vcn }
foreach k {1 2 3 4 5 6 7 8 9} {
    land [dict get $ps($k) g] $t_vbp
    land [dict get $pc($k) g] $t_vcp
}
foreach k {11 12} { land [dict get $ps($k) g] $t_net2u }

# diodes

land [dict get $mnv g] $t_vcn
land [dict get $mnv d] $t_vcn
land [dict get $mpc g] $t_vcp
land [dict get $mpc d] $t_vcp
land [dict get $ps(11) d] $t_net2u

# Drains go into the middle channel. Outputs end there as pins and bias nets land on
# tracks.

set middle [dict create ibias $t_ibias2 vcp $t_vcp2 net2 $t_net2m vbp $t_vbp2 vcn $t_vcn2]
proc pin {name layer x y} {
    box [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name c $layer
}
proc drain {exit net end} {
    if {[dict exists $::middle $net]} {
        land $exit [dict get $::middle $net]
    } else {
        reach $exit $end
        pin $net m1 [lindex $exit 0] [expr {$end + ($end > [lindex $exit 1] ? -0.15 : 0.15)}]
    }
}
foreach k {1 2 3 4 5 6 7 8 9 10 11 12} net [lrange $nout 1 12] {
    drain [dict get [expr {$k == 8 ? $ns($k) : $nc($k)}] d] $net $y_nout
}
foreach k {1 2 3 4 5 6 7 8 9 12} net [lmap k {1 2 3 4 5 6 7 8 9 12} {lindex $pout $k}] {
    drain [dict get [expr {$k == 12 ? $ps($k) : $pc($k)}] d] $net $y_pout
}

# tracks, joined on the left by third-metal trunks

set x_first [expr {[colx 0] - 1.89}]
set x_last [expr {[colx 14] + 0.2}]
foreach t [list $t_ibias $t_vcn $t_vcp $t_net2u $t_vbp] { track $t 1.0 $x_last }
foreach t $cm { track $t 1.0 $x_last }

trunk 1.0 $t_ibias $t_ibias2
trunk 2.0 $t_vcn $t_vcn2
trunk 3.0 $t_vcp2 $t_vcp
trunk 4.0 $t_vbp2 $t_vbp
trunk 5.0 $t_net2m $t_net2u

# ports

pin vdd m1 30.0 $y_p_top
pin vss m1 30.0 $y_n_ring
pin ibias m2 1.6 $t_ibias

select top cell
gds write kx_bias.gds
quit -noprompt
