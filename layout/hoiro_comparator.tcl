# HOIRO comparator core layout

set top hoiro_comparator
set ports {pbias pcas vc1 vc2 vth sa sb pol polb vdd vss out}

# Nets that get a free track on each side, against coupling
set quiet {d1 d2}

# Rows from the top down: {side {device ...} shift}
#   {mos NAME nfet|pfet W L NF {net of each strip} {net of each gate} ring}, W of one finger
#   {res NAME L NX {end end} ring}, the kit's bent res_high_po_0p35
# Each pin runs straight up or down in met1 to a met2 track of its net in the band beside the
# row. In a row with gates "below", gate pads lie below the diffusion and source and drain
# strips run up; "above" mirrors the row. The shift moves a row right, in um, so that the
# pair, the loads, Mn3 and the resistor's d2 end line up and d2 stays short.
# Input pair: ABBA in one row with a dummy finger at each end, in its own n-well tied to cs.
# Loads: A B | Mn3 | B A, so their common centroid lies on Mn3.
set rows {
    {above {
        {mos Mtl pfet 8 1 16 {vdd cs vdd cs vdd cs vdd cs vdd cs vdd cs vdd cs vdd cs vdd}
            {pbias pbias pbias pbias pbias pbias pbias pbias pbias pbias pbias pbias pbias pbias pbias pbias} vdd}
        {mos Mpl pfet 8 1 8 {vdd o2a vdd o2a vdd o2a vdd o2a vdd} {pbias pbias pbias pbias pbias pbias pbias pbias} vdd}}}
    {above {
        {mos Mp pfet 6 0.75 10 {cs cs d2 cs d1 cs d1 cs d2 cs cs} {cs b b a a a a b b cs} cs}
        {mos Mplc pfet 2 0.5 2 {o2a o2 o2a} {pcas pcas} vdd}
        {mos Ma1 nfet 1 0.15 1 {vc1 a} {sa} vss}
        {mos Mb1 nfet 1 0.15 1 {a vth} {sb} vss}
        {mos Ma2 nfet 1 0.15 1 {vth b} {sa} vss}
        {mos Mb2 nfet 1 0.15 1 {b vc2} {sb} vss}
        } 14.33}
    {below {
        {mos Mna nfet 2 8 2 {d1 vss d2} {d1 d1} vss}
        {mos Mn3 nfet 0.5 1 1 {o2 vss} {d2} vss}
        {mos Mnb nfet 2 8 2 {d2 vss d1} {d1 d1} vss}
        {mos Mi1n nfet 0.5 0.15 1 {o3 vss} {o2} vss}
        {mos Mi1p pfet 1 0.15 1 {o3 vdd} {o2} vdd}
}}
    {above {{res Rrl 22.5 20 {d1 d2} vss}} 3.65}
    {below {
        {mos Mi2p pfet 1 0.15 1 {vdd o3b} {o3} vdd}
        {mos Mi2n nfet 0.5 0.15 1 {vss o3b} {o3} vss}
        {mos Mgan nfet 0.5 0.15 1 {o3b x} {polb} vss}
        {mos Mgap pfet 1 0.15 1 {o3b x} {pol} vdd}
        {mos Mgbp pfet 1 0.15 1 {x o3} {polb} vdd}
        {mos Mgbn nfet 0.5 0.15 1 {x o3} {pol} vss}
        {mos Mi3n nfet 0.5 0.15 1 {vss out} {x} vss}
        {mos Mi3p pfet 1 0.15 1 {vdd out} {x} vdd}}}
}

set out [lindex $argv end]
drc off
snap internal

# Paint one layer in a box given in um
proc paint_box {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}

proc via1_at {x y} {
    paint_box met1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    paint_box met2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    paint_box via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# Widen met2 along the track and met3 all round, for via2.4a and via2.5
proc via2_at {x y} {
    paint_box met2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    paint_box met3 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    paint_box via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc mcon_at {x y} {
    paint_box met1 [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
    paint_box mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

# Describe a generated transistor in its own frame: half sizes and pins {net x y direction kind}
# The offsets are those of the kit's generator with gate pads below only (topc 0 botc 1).
proc mos_shape {kind w l nf strips gates ring} {
    set pitch [expr {$l + 0.29}]
    if {$kind eq "pfet"} {
        set lift 0.18; set padgap 0.32; set ringy [expr {$w/2.0 + 0.74}]; set edge 0.18
    } else {
        set lift 0.155; set padgap 0.275; set ringy [expr {$w/2.0 + 0.715}]; set edge 0.125
    }
    if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} {
        error "$kind with $nf fingers needs [expr {$nf + 1}] strip nets and $nf gate nets"
    }
    set ringx [expr {$nf/2.0*$pitch + 0.655}]
    set top [expr {$w/2.0 + $lift}]
    set pad [expr {-$w/2.0 + $lift - $padgap}]
    set pins {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend pins [list [lindex $strips $i] [expr {($i - $nf/2.0)*$pitch}] $top 1 strip]
    }
    for {set i 0} {$i < $nf} {incr i} {
        lappend pins [list [lindex $gates $i] [expr {($i + 0.5 - $nf/2.0)*$pitch}] $pad -1 strip]
    }
    lappend pins [list $ring [expr {-$ringx + 0.085}] [expr {$ringy - 0.085}] 1 contact]
    return [dict create hx [expr {$ringx + $edge}] hy [expr {$ringy + $edge}] pins $pins \
        well [expr {$kind eq "pfet" ? $ring : ""}]]
}

# Describe the bent resistor: both li ends at the bottom, stripes 0.83 um apart
proc res_shape {l nx ends ring} {
    set endx [expr {($nx - 1)/2.0*0.83}]
    set ringx [expr {$endx + 0.825}]
    set ringy [expr {$l/2.0 + 0.65}]
    set endy [expr {-$l/2.0 + 1.08}]
    set pins [list [list [lindex $ends 0] [expr {-$endx}] $endy -1 contact] \
                   [list [lindex $ends 1] $endx $endy -1 contact] \
                   [list $ring [expr {-$ringx + 0.085}] [expr {-$ringy + 0.085}] -1 contact]]
    return [dict create hx [expr {$ringx + 0.125}] hy [expr {$ringy + 0.125}] pins $pins well ""]
}

# Generate a device cell once for each set of parameters
proc device_cell {args} {
    global made
    if {![info exists made($args)]} {
        set made($args) [magic::gencell_makecell {*}$args]
    }
    return $made($args)
}

cellname create $top
load $top

set gap_same 0.8
set gap_well 1.6
set band_min 1.4
set track_pitch 0.8
set x0 0.0

# Generate the devices row by row
set row_shapes {}
set count 0
foreach row $rows {
    lassign $row side entries offset
    if {$offset eq ""} { set offset 0.0 }
    set row_offset([llength $row_shapes]) $offset
    set shapes {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "mos"} {
            lassign $entry type name kind w l nf strips gates ring
            set shape [mos_shape $kind $w $l $nf $strips $gates $ring]
            dict set shape cell [device_cell sky130::sky130_fd_pr__${kind}_01v8 w $w l $l nf $nf \
                guard 1 full_metal 1 topc 0 botc 1]
        } else {
            lassign $entry type name l nx ends ring
            set shape [res_shape $l $nx $ends $ring]
            dict set shape cell [device_cell sky130::sky130_fd_pr__res_high_po_0p35 l $l nx $nx \
                snake 1 guard 1 full_metal 1]
        }
        dict set shape name $name
        lappend shapes $shape
        incr count
    }
    lappend row_shapes [list [expr {$side eq "above" ? -1 : 1}] $shapes]
}
set nrows [llength $row_shapes]

# Collect each band's nets: band r lies above row r
for {set b 0} {$b <= $nrows} {incr b} { set from_above($b) {}; set from_below($b) {} }
for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $row_shapes $r] flip shapes
    foreach shape $shapes {
        foreach pin [dict get $shape pins] {
            if {[lindex $pin 3] * $flip > 0} {
                lappend from_below($r) [lindex $pin 0]
            } else {
                lappend from_above([expr {$r + 1}]) [lindex $pin 0]
            }
        }
    }
}

# Order each band's tracks: nets of the row above only, shared nets, nets of the row below only
for {set b 0} {$b <= $nrows} {incr b} {
    set above [lsort -unique $from_above($b)]
    set below [lsort -unique $from_below($b)]
    set order {}
    foreach net $above { if {[lsearch $below $net] < 0} { lappend order $net } }
    foreach net $above { if {[lsearch $below $net] >= 0} { lappend order $net } }
    foreach net $below { if {[lsearch $above $net] < 0} { lappend order $net } }
    set band_nets($b) $order
}

# Stack bands and rows from y = 0 down
set y 0.0
for {set r 0} {$r <= $nrows} {incr r} {
    set k 0
    set spare 0
    foreach net $band_nets($r) {
        # Keep a free track on each side of a quiet net
        if {[lsearch $quiet $net] >= 0 && $k > 0 && !$spare} { incr k }
        set track($r,$net) [expr {$y - 0.7 - $k*$track_pitch}]
        incr k
        set spare [expr {[lsearch $quiet $net] >= 0}]
        if {$spare} { incr k }
    }
    if {$spare} { incr k -1 }
    set y [expr {$y - max($band_min, ($k - 1)*$track_pitch + 1.4)}]
    if {$r == $nrows} break
    set hy 0
    foreach shape [lindex $row_shapes $r 1] { set hy [expr {max($hy, [dict get $shape hy])}] }
    set row_y($r) [expr {$y - $hy}]
    set y [expr {$y - 2*$hy}]
}
set bottom $y

# Place each row from x0 rightwards and run its pins to the tracks
set verticals {}
set right $x0
for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $row_shapes $r] flip shapes
    set x [expr {$x0 + $row_offset($r)}]
    set last_well "none"
    set placed {}
    foreach shape $shapes {
        set well [dict get $shape well]
        if {$last_well ne "none"} {
            set x [expr {$x + ($well eq $last_well ? $gap_same : $gap_well)}]
        }
        set hx [dict get $shape hx]
        set cx [expr {$x + $hx}]
        set cy $row_y($r)
        box 0 0 0 0
        if {$flip < 0} {
            getcell [dict get $shape cell] v child 0 0 parent [format %.3fum $cx] [format %.3fum $cy]
        } else {
            getcell [dict get $shape cell] child 0 0 parent [format %.3fum $cx] [format %.3fum $cy]
        }
        lappend placed [list $well [expr {$cx - $hx}] [expr {$cx + $hx}] [dict get $shape hy]]
        foreach pin [dict get $shape pins] {
            lassign $pin net px py dir kind
            set px [expr {$cx + $px}]
            set py [expr {$cy + $py*$flip}]
            set dir [expr {$dir*$flip}]
            set band [expr {$dir > 0 ? $r : $r + 1}]
            set ty $track($band,$net)
            if {$kind eq "contact"} { mcon_at $px $py }
            set from [expr {$kind eq "strip" ? $py - $dir*0.1 : $py}]
            paint_box met1 [expr {$px-0.115}] $from [expr {$px+0.115}] $ty

            # Join a wire that lands beside a via of its own net in met1, not by a second via
            set near ""
            if {[info exists track_x($band,$net)]} {
                foreach other $track_x($band,$net) { if {abs($other - $px) < 0.45} { set near $other } }
            }
            if {$near eq ""} {
                via1_at $px $ty
            } else {
                paint_box met1 $near [expr {$ty-0.16}] $px [expr {$ty+0.16}]
            }
            lappend verticals [list $px [expr {min($from,$ty)}] [expr {max($from,$ty)}] $net [dict get $shape name]]
            lappend track_x($band,$net) $px
        }
        set x [expr {$cx + $hx}]
        set last_well $well
    }
    set right [expr {max($right, $x)}]
    set row_wells($r) {}

    # Join neighbouring n-wells of one net
    set run {}
    foreach item [concat $placed [list {end 0 0 0}]] {
        lassign $item well left rgt hy
        if {[llength $run] && $well ne [lindex $run 0]} {
            lassign $run rwell rleft rright rhy
            if {$rwell ne ""} {
                paint_box nwell $rleft [expr {$row_y($r) - $rhy}] $rright [expr {$row_y($r) + $rhy}]
                lappend row_wells($r) $run
            }
            set run {}
        }
        if {$well eq "end"} break
        if {[llength $run]} {
            set run [list $well [lindex $run 1] $rgt [expr {max([lindex $run 3], $hy)}]]
        } else {
            set run [list $well $left $rgt $hy]
        }
    }
}

# Fill the band between two rows whose n-wells share a net, over their common width
for {set r 1} {$r < $nrows} {incr r} {
    foreach upper $row_wells([expr {$r-1}]) {
        foreach lower $row_wells($r) {
            lassign $upper wa la ra ha
            lassign $lower wb lb rb hb
            if {$wa ne "" && $wa eq $wb && min($ra,$rb) > max($la,$lb)} {
                paint_box nwell [expr {max($la,$lb)}] [expr {$row_y($r) + $hb - 0.01}] \
                    [expr {min($ra,$rb)}] [expr {$row_y([expr {$r-1}]) - $ha + 0.01}]
            }
        }
    }
}

# Refuse wires of two nets that would touch
foreach a $verticals {
    foreach b $verticals {
        lassign $a xa ya1 ya2 na da
        lassign $b xb yb1 yb2 nb db
        if {$na ne $nb && abs($xa-$xb) < 0.4 && $ya1 < $yb2 + 0.3 && $yb1 < $ya2 + 0.3} {
            error "the $na wire of $da and the $nb wire of $db collide near x = [format %.2f $xa] um"
        }
    }
}

# Give each net that has tracks in several bands a met3 trunk where its tracks grow least
set spans {}
set ranges {}
foreach key [array names track_x] {
    lassign [split $key ,] band net
    set ty $track($key)
    set xmin [tcl::mathfunc::min {*}$track_x($key)]
    set xmax [tcl::mathfunc::max {*}$track_x($key)]
    dict lappend ranges $net [list $xmin $xmax]
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] lo hi xl
        dict set spans $net [list [expr {min($lo,$ty)}] [expr {max($hi,$ty)}] [expr {min($xl,$xmin)}]]
    } else {
        dict set spans $net [list $ty $ty $xmin]
    }
}
dict for {net list} $ranges {
    set best ""
    foreach range $list {
        foreach candidate $range {
            set grow 0.0
            foreach other $list {
                lassign $other a b
                set grow [expr {$grow + max(0.0, $a - $candidate) + max(0.0, $candidate - $b)}]
            }
            if {$best eq "" || $grow < $least - 1e-6} { set best $candidate; set least $grow }
        }
    }
    dict set spans $net [lreplace [dict get $spans $net] 2 2 $best]
}
set trunks {}
set trunk {}
foreach net [lsort [dict keys $spans]] {
    lassign [dict get $spans $net] lo hi tx
    if {$hi - $lo < 0.01} {
        dict set spans $net [list $lo $hi [lindex [dict get $ranges $net] 0 0]]
        continue
    }
    # Step right past any trunk that shares part of this one's height
    set moved 1
    while {$moved} {
        set moved 0
        foreach {other ox olo ohi} $trunks {
            if {abs($ox - $tx) < 0.85 && $lo < $ohi + 1.0 && $olo < $hi + 1.0} {
                set tx [expr {$ox + 0.9}]
                set moved 1
            }
        }
    }
    lappend trunks $net $tx $lo $hi
    dict set trunk $net $tx
}

# Draw the tracks, from the trunk to the last pin
set left $x0
foreach key [array names track_x] {
    lassign [split $key ,] band net
    set ty $track($key)
    set xs $track_x($key)
    if {[dict exists $trunk $net]} {
        set tx [dict get $trunk $net]
        lappend xs $tx
        via2_at $tx $ty
    }
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    paint_box met2 [expr {$xmin-0.185}] [expr {$ty-0.13}] [expr {$xmax+0.185}] [expr {$ty+0.13}]
    set left [expr {min($left, $xmin-0.185)}]
}
foreach {net tx lo hi} $trunks {
    # Keep a short trunk above the least area of met3
    if {$hi - $lo < 0.4} { set lo [expr {$lo - 0.2}]; set hi [expr {$hi + 0.2}] }
    paint_box met3 [expr {$tx-0.17}] [expr {$lo-0.185}] [expr {$tx+0.17}] [expr {$hi+0.185}]
    set right [expr {max($right, $tx+0.185)}]
}

# Label the ports, on the trunk or else on the one track
foreach net $ports {
    if {![dict exists $spans $net]} { error "the port $net has no wire" }
    lassign [dict get $spans $net] lo hi xl
    if {[dict exists $trunk $net]} {
        set tx [dict get $trunk $net]
        set ly [expr {($lo + $hi)/2.0}]
        paint_box met3 [expr {$tx-0.17}] [expr {$ly-0.17}] [expr {$tx+0.17}] [expr {$ly+0.17}]
        label $net c met3
    } else {
        paint_box met2 [expr {$xl-0.13}] [expr {$lo-0.13}] [expr {$xl+0.13}] [expr {$lo+0.13}]
        label $net c met2
    }
    port make
}

puts "PLACED $count devices in $nrows rows, [expr {[llength $trunks]/4}] trunks"
puts "SIZE [format %.2f [expr {$right - $left}]] x [format %.2f [expr {-$bottom}]] um"
gds write $out
puts "WROTE $out"
quit -noprompt
