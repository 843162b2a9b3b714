# ------------------------------------------------------------------------------
# integrator_core.tcl  drawn integrator core for Magic
# ------------------------------------------------------------------------------

set out_gds build/layout/integrator_core.gds

# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

proc snap {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc centred {layer x y hw hh} {rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]}

# a via of one cut with the metals around it
proc via {layer x y} {centred $layer $x $y 0.1 0.1}

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# Each row: instance, model, finger width, length, fingers, drain gate source body.
# Widths are per finger. Every device is drawn with its fingers vertical, gate
# contacts at both ends and its own guard ring; the input pair is drawn apart.
# A list in place of the drain names the net of every strip from the left:
# XM3 with XM4 (ABBAABBA) and XM9 with XM10 share one gate and one row of
# fingers.

set rows {
    {
        {tail   sg13_hv_pmos  7    2   8  tail   pref   vdda  vdda}
        {pref   sg13_hv_pmos  2    2   1  pref   pref   vdda  vdda}
        {pnc    sg13_hv_pmos  2    4   1  nbc    pref   vdda  vdda}
        {pbc    sg13_hv_pmos  1    8   1  pbc    pbc    vdda  vdda}
        {m7     sg13_hv_pmos  10   0.5 2  mirror pbc    topa  vdda}
        {m9_10  sg13_hv_pmos  6    3   2  {topa vdda topb} mirror - vdda}
        {m8     sg13_hv_pmos  10   0.5 2  out    pbc    topb  vdda}
    }
    pair
    {
        {m5     sg13_hv_nmos  10   0.5 2  mirror nbc    folda vssa}
        {m3_4   sg13_hv_nmos  29   6   8  {folda vssa foldb vssa folda vssa foldb vssa folda} ibias - vssa}
        {m6     sg13_hv_nmos  10   0.5 2  out    nbc    foldb vssa}
        {bias   sg13_hv_nmos  4    2   1  ibias  ibias  vssa  vssa}
        {nref   sg13_hv_nmos  2    2   1  pref   ibias  vssa  vssa}
        {npc    sg13_hv_nmos  2    4   1  pbc    ibias  vssa  vssa}
        {nbc    sg13_hv_nmos  1    8   1  nbc    nbc    vssa  vssa}
    }
    {
        {f1n    sg13_hv_nmos  10   0.45 5  out   f1_gn  we    vssa}
        {f1p    sg13_hv_pmos  10   0.45 15 out   f1_gp  we    vdda}
        {f2an   sg13_hv_nmos  10   0.45 3  we    f2_gn  x     vssa}
        {f2ap   sg13_hv_pmos  10   0.45 7  we    f2_gp  x     vdda}
        {f2adn  sg13_hv_nmos  5    0.45 3  x     f2_gp  x     vssa}
        {f2adp  sg13_hv_pmos  5    0.45 7  x     f2_gn  x     vdda}
        {f3n    sg13_hv_nmos  4    0.45 1  x     f3_gn  vref  vssa}
        {f3p    sg13_hv_pmos  8    0.45 1  x     f3_gp  vref  vdda}
        {f4n    sg13_hv_nmos  4    0.45 1  hold  f4_gn  vref  vssa}
        {f4p    sg13_hv_pmos  8    0.45 1  hold  f4_gp  vref  vdda}
        {f5n    sg13_hv_nmos  4    0.45 1  x     f5_gn  xb    vssa}
        {f5p    sg13_hv_pmos  8    0.45 1  x     f5_gp  xb    vdda}
        {f6n    sg13_hv_nmos  4    0.45 1  xb    f6_gn  vssa  vssa}
        {f2bdp  sg13_hv_pmos  5    0.45 7  hold  f2_gn  hold  vdda}
        {f2bdn  sg13_hv_nmos  5    0.45 3  hold  f2_gp  hold  vssa}
        {f2bp   sg13_hv_pmos  10   0.45 7  out   f2_gp  hold  vdda}
        {f2bn   sg13_hv_nmos  10   0.45 3  out   f2_gn  hold  vssa}
    }
}

# input pair units, two fingers each, common centroid: dummy ABBAABBA dummy
set pair_width  60
set pair_length 0.5
set pair_order  {dummy folda foldb foldb folda folda foldb foldb folda dummy}
set pair_gate   [dict create folda vref foldb inn dummy tail]

# ------------------------------------------------------------------------------
# Nets of the spine, left to right
# ------------------------------------------------------------------------------
# out and hold never run side by side: a vssa trunk and a vssa track lie
# between them wherever both appear.

set spine {xb x we out vssa hold vref inn ibias tail folda foldb mirror topa topb
           pref nbc pbc vdda f1_gp f1_gn f2_gp f2_gn f3_gp f3_gn f4_gp f4_gn
           f5_gp f5_gn f6_gn}
set ports {vdda vssa vref ibias we inn out hold f1_gp f1_gn f2_gp f2_gn
           f3_gp f3_gn f4_gp f4_gn f5_gp f5_gn f6_gn}

set trunk_pitch 1.2
set trunk_half  0.25
set spine_x0    0.0
set i 0
foreach net $spine {
    set trunk_x($net) [expr {$spine_x0 + $i * $trunk_pitch}]
    incr i
}
set device_x0 [expr {$spine_x0 + [llength $spine] * $trunk_pitch + 3.0}]

# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------
# Offsets below are those of the kit's generator with topc = botc = 1,
# conn_gates = 1 and viagate = 0.

proc pitch_of {l} {return [expr {$l + 0.38}]}
proc half_diff {l nf} {return [expr {$nf * [pitch_of $l] / 2.0 + 0.15}]}
proc half_box {model w l nf} {
    set e [half_diff $l $nf]
    if {$model eq "sg13_hv_pmos"} {set m 1.13; set n 1.36} else {set m 0.78; set n 1.01}
    return [list [expr {$e + $m}] [expr {$w / 2.0 + $n}]]
}

load integrator_core
box values 0 0 0 0

set pins {}

proc add_pin {row net kind x y} {
    global pins
    lappend pins [list $row $net $kind $x $y]
}

# place one transistor and record where its wires leave it
proc place_device {row name model w l nf guard cx cy d g s b} {
    global short_strips
    set cover 100
    if {[lsearch $short_strips $name] >= 0} {set cover +15}
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf \
        topc 1 botc 1 conn_gates 1 viagate 0 guard $guard viasrc $cover viadrn $cover]
    load integrator_core
    getcell $cell child 0 0 parent [snap $cx]um [snap $cy]um
    identify $name

    set p [pitch_of $l]
    set top [expr {$cy + $w / 2.0}]
    set bot [expr {$cy - $w / 2.0}]

    # strips, drain on even ones
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx - $nf * $p / 2.0 + $k * $p}]
        if {[llength $d] > 1} {
            set net [lindex $d $k]
        } else {
            set net [expr {$k % 2 == 0 ? $d : $s}]
        }
        add_pin $row $net sd $x [expr {$bot + 0.5}]
    }

    # gate via on the middle finger's contact bar
    set j [expr {$nf / 2}]
    set xg [expr {$cx - $nf * $p / 2.0 + $j * $p + $p / 2.0}]
    rect m1 [expr {$xg - 0.145}] [expr {$top + 0.115}] [expr {$xg + 0.145}] [expr {$top + 0.325}]
    via via1 $xg [expr {$top + 0.22}]
    add_pin $row $g gate $xg [expr {$top + 0.12}]

    # body via on the ring's lower left corner
    if {$guard} {
        set e [half_diff $l $nf]
        set bx [expr {$cx - $e - 0.36}]
        set by [expr {$bot - 0.59}]
        centred m1 $bx $by 0.145 0.145
        via via1 $bx $by
        centred m2 $bx $by 0.145 0.145
        add_pin $row $b body $bx $by
    }
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Rows are stacked downwards. Between two rows lies a channel of horizontal
# metal3 tracks: the upper half takes the drains, sources and bodies of the
# row above, the lower half the gates of the row below.

set gap_device 2.0

proc row_height {row} {
    global pair_width
    if {$row eq "pair"} {return [expr {$pair_width / 2.0 + 2.5}]}
    set hh 0
    foreach dev $row {
        lassign $dev name model w l nf
        set h [lindex [half_box $model $w $l $nf] 1]
        if {$h > $hh} {set hh $h}
    }
    return $hh
}

# nets each channel needs, in the order of its tracks from the top
proc channel_nets {upper lower} {
    global channel_order
    set result {}
    foreach group [list $upper $lower] {
        set names [lsort -unique $group]
        set ordered {}
        foreach net $channel_order {if {[lsearch $names $net] >= 0} {lappend ordered $net}}
        foreach net $names {if {[lsearch $ordered $net] < 0} {lappend ordered $net}}
        lappend result $ordered
    }
    return $result
}

# F2b's metal2 covers only the lowest 15 % of its strips, and the hold track
# lies next to the switch row, to keep out and hold short where they run
# together. Full strips gave 19 fF between them, these 10 fF.
set short_strips {f2bp f2bn}

set channel_order {hold vssa vdda vref we x xb out tail folda foldb mirror topa topb
                   pref nbc pbc ibias inn}

# vertical extent of every row first, then the channel tracks between them
set nrows [llength $rows]
set heights {}
foreach row $rows {lappend heights [row_height $row]}

# nets by channel: channel c lies above row c (c = nrows is below the last row)
for {set c 0} {$c <= $nrows} {incr c} {set up($c) {}; set low($c) {}}
set r 0
foreach row $rows {
    if {$row eq "pair"} {
        foreach unit $pair_order {
            lappend low($r) [dict get $pair_gate $unit]
            if {$unit eq "dummy"} {lappend up([expr {$r + 1}]) tail} else {lappend up([expr {$r + 1}]) $unit tail}
        }
        lappend up([expr {$r + 1}]) tail
    } else {
        foreach dev $row {
            lassign $dev name model w l nf d g s b
            lappend low($r) $g
            if {[llength $d] > 1} {
                lappend up([expr {$r + 1}]) {*}$d $b
            } else {
                lappend up([expr {$r + 1}]) $d $s $b
            }
        }
    }
    incr r
}

set track_pitch 1.0
set y 0.0
for {set c 0} {$c <= $nrows} {incr c} {
    lassign [channel_nets $up($c) $low($c)] upper lower
    set track_list($c) {}
    # channel top margin
    set y [expr {$y - 1.5}]
    foreach net $upper {
        lappend track_list($c) [list $net sd $y]
        set y [expr {$y - $track_pitch}]
    }
    if {[llength $upper] && [llength $lower]} {set y [expr {$y - 0.5}]}
    foreach net $lower {
        lappend track_list($c) [list $net gate $y]
        set y [expr {$y - $track_pitch}]
    }
    set y [expr {$y - 0.5}]
    if {$c < $nrows} {
        set h [lindex $heights $c]
        set row_centre($c) [expr {$y - $h}]
        set y [expr {$y - 2.0 * $h}]
    }
}
set core_bottom [expr {$y - 1.0}]
set core_top 0.0

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

set r 0
foreach row $rows {
    set cy $row_centre($r)
    set x $device_x0
    if {$row eq "pair"} {
        set l $pair_length
        set e [half_diff $l 2]
        set unit_pitch [expr {2.0 * $e + 1.0}]
        set x [expr {$x + 2.0}]
        foreach unit $pair_order {
            set cx [expr {$x + $e}]
            if {$unit eq "dummy"} {set d tail} else {set d $unit}
            place_device $r pair_$unit sg13_hv_pmos $pair_width $l 2 0 $cx $cy \
                $d [dict get $pair_gate $unit] tail tail
            set x [expr {$x + $unit_pitch}]
        }
        set pair_left  $device_x0
        set pair_right [expr {$x + 1.0}]

        # guard ring of the pair in its own well, tied to tail
        # Its diffusion is 0.5 um wide: at the minimum 0.3 um the ring's own
        # ThickGateOx strip came out 0.84 um wide, under TGO.f.
        set ring_w [expr {$pair_right - $pair_left}]
        set ring_h [expr {$pair_width + 2.2}]
        set ring_cx [expr {($pair_left + $pair_right) / 2.0}]
        load pair_ring
        box values 0 0 0 0
        set ring_params [dict merge $sg13g2::ruleset [dict create \
            plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell \
            guard_sub_type nwell guard_sub_surround 0.62 full_metal 1 \
            topc 1 botc 1 w 1 l 1 diff_width 0.5]]
        sg13g2::guard_ring $ring_w $ring_h $ring_params
        box values [snap [expr {-$ring_w / 2.0 - 0.8}]]um [snap [expr {-$ring_h / 2.0 - 0.8}]]um \
                   [snap [expr {$ring_w / 2.0 + 0.8}]]um [snap [expr {$ring_h / 2.0 + 0.8}]]um
        paint nwell
        load integrator_core
        getcell pair_ring child 0 0 parent [snap $ring_cx]um [snap $cy]um
        identify pair_guard
        set bx $pair_left
        set by [expr {$cy - $ring_h / 2.0}]
        centred m1 $bx $by 0.145 0.145
        via via1 $bx $by
        centred m2 $bx $by 0.145 0.145
        add_pin $r tail body $bx $by
    } else {
        foreach dev $row {
            lassign $dev name model w l nf d g s b
            set hw [lindex [half_box $model $w $l $nf] 0]
            set cx [expr {$x + $hw}]
            place_device $r $name $model $w $l $nf 1 $cx $cy $d $g $s $b
            set x [expr {$cx + $hw + $gap_device}]
        }
    }
    incr r
}

# ------------------------------------------------------------------------------
# Channel wiring
# ------------------------------------------------------------------------------
# Drains, sources and bodies drop down to the channel below their row, gates
# rise to the channel above.

proc track_y {c net kind} {
    global track_list
    foreach t $track_list($c) {
        lassign $t tn tk ty
        if {$tn eq $net && $tk eq $kind} {return $ty}
    }
    error "no track for $net ($kind) in channel $c"
}

foreach pin $pins {
    lassign $pin r net kind x y
    if {$kind eq "gate"} {
        set ty [track_y $r $net gate]
        rect m2 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$ty + 0.15}]
        via via2 $x $ty
    } else {
        set c [expr {$r + 1}]
        set ty [track_y $c $net sd]
        set hw [expr {$kind eq "body" ? 0.145 : 0.1}]
        rect m2 [expr {$x - $hw}] [expr {$ty - 0.15}] [expr {$x + $hw}] $y
        via via2 $x $ty
    }
    set k [list $r $kind $net]
    if {![info exists reach($k)] || $x > $reach($k)} {set reach($k) $x}
}

for {set c 0} {$c <= $nrows} {incr c} {
    foreach t $track_list($c) {
        lassign $t net kind ty
        if {$kind eq "gate"} {set key [list $c gate $net]} else {set key [list [expr {$c - 1}] sd $net]}
        set xr 0
        foreach kk [list $key [lreplace $key 1 1 body]] {
            if {[info exists reach($kk)] && $reach($kk) > $xr} {set xr $reach($kk)}
        }
        set xl $trunk_x($net)
        rect m3 [expr {$xl - 0.3}] [expr {$ty - 0.2}] [expr {$xr + 0.3}] [expr {$ty + 0.2}]
        via via3 $xl $ty
    }
}

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# Twenty-four 23.5 um units in four rows of six, C1 C2 C2 C1 from the bottom.
# In each C2 row the two middle units are C2b and the outer four C2a, so that
# C1, C2a and C2b share one centroid. Top plates (TopMetal1) join in the lanes
# between rows: out below the first row and above the last, hold between the
# two C2 rows, and a vssa shield between each C1 row and its C2 neighbour.
# Bottom plates (Metal5) join in the lanes between columns: we in every other
# lane, x in the two lanes beside the C2a pairs and xb in the middle lane.

set unit_size  23.5
set plate      24.7
set lane       6.0
set cap_pitch  [expr {$plate + $lane}]
set cap_rows   {C1 C2 C2 C1}
set cap_cols   6
set array_w    [expr {$cap_cols * $plate + ($cap_cols + 1) * $lane}]
set array_h    [expr {4 * $plate + 5 * $lane}]
set array_x1   [expr {$spine_x0 - 8.0}]
set array_x0   [expr {$array_x1 - $array_w}]
set array_y0   [expr {$core_bottom + 10.0}]
set array_top  [expr {$array_y0 + $array_h}]
set lane_nets  {out vssa hold vssa out}
set column_nets {we x we xb we x we}
# guard 0 keeps the unit a cap_cmim; with a guard ring the kit draws a cap_rfcmim
set unit_cell  [magic::gencell_makecell sg13g2::cap_cmim w $unit_size l $unit_size guard 0]
load integrator_core

proc unit_kind {row col} {
    global cap_rows
    set which [lindex $cap_rows $row]
    if {$which eq "C1"} {return C1}
    if {$col == 2 || $col == 3} {return C2b}
    return C2a
}

set n 0
for {set rr 0} {$rr < 4} {incr rr} {
    for {set cc 0} {$cc < $cap_cols} {incr cc} {
        set which [unit_kind $rr $cc]
        set ux [expr {$array_x0 + $lane + $cc * $cap_pitch + $plate / 2.0}]
        set uy [expr {$array_y0 + $lane + $rr * $cap_pitch + $plate / 2.0}]
        getcell $unit_cell child 0 0 parent [snap $ux]um [snap $uy]um
        identify cap_[string tolower $which]_$n
        incr n

        # top plate to its lane, out or hold
        set want [expr {$which eq "C1" ? "out" : "hold"}]
        set below [lindex $lane_nets $rr]
        if {$below eq $want} {
            rect m6 [expr {$ux - 4}] [expr {$uy - $lane / 2.0 - $plate / 2.0}] [expr {$ux + 4}] [expr {$uy - 8}]
        } else {
            rect m6 [expr {$ux - 4}] [expr {$uy + 8}] [expr {$ux + 4}] [expr {$uy + $plate / 2.0 + $lane / 2.0}]
        }

        # bottom plate to its lane, we, x or xb
        set want [dict get {C1 we C2a x C2b xb} $which]
        if {[lindex $column_nets $cc] eq $want} {
            rect m5 [expr {$ux - $plate / 2.0 - $lane / 2.0}] [expr {$uy - 3}] [expr {$ux - $plate / 2.0 + 0.5}] [expr {$uy + 3}]
        } elseif {[lindex $column_nets [expr {$cc + 1}]] eq $want} {
            rect m5 [expr {$ux + $plate / 2.0 - 0.5}] [expr {$uy - 3}] [expr {$ux + $plate / 2.0 + $lane / 2.0}] [expr {$uy + 3}]
        } else {
            error "unit $which in column $cc has no $want lane beside it"
        }
    }
}

# lanes between rows, TopMetal1
for {set h 0} {$h <= 4} {incr h} {
    set ly [expr {$array_y0 + $lane / 2.0 + $h * $cap_pitch}]
    set net [lindex $lane_nets $h]
    if {$h == 4} {
        rect m6 [expr {$array_x0 - 4.0}] [expr {$ly - 1.0}] [expr {$array_x1 - 2.0}] [expr {$ly + 1.0}]
    } elseif {$h == 0} {
        rect m6 [expr {$array_x0 - 4.0}] [expr {$ly - 1.0}] [expr {$trunk_x($net) + 1.0}] [expr {$ly + 1.0}]
    } else {
        rect m6 [expr {$array_x0 + 2.0}] [expr {$ly - 1.0}] [expr {$trunk_x($net) + 1.0}] [expr {$ly + 1.0}]
    }
    if {$h < 4} {
        set tx $trunk_x($net)
        centred via5 $tx $ly 0.45 0.45
        centred m5 $tx $ly 0.6 0.6
        via via4 $tx $ly
    }
}

# out joins its two lanes outside the array
set y_lo [expr {$array_y0 + $lane / 2.0 - 1.0}]
set y_hi [expr {$array_y0 + $lane / 2.0 + 4 * $cap_pitch + 1.0}]
rect m6 [expr {$array_x0 - 4.0}] $y_lo [expr {$array_x0 - 2.0}] $y_hi

# lanes between columns, Metal5
# we leaves at the bottom, x at the top. xb's lane lies between the two x
# lanes, so it stops short of the x bar and drops to a Metal4 bar, which
# reaches the xb trunk, the first of the spine, under no other trunk.
set bar_lo [expr {$array_y0 - 2.0}]
set bar_hi [expr {$array_top + 4.0}]
set xb_y   [expr {$array_top + 0.8}]
for {set v 0} {$v <= $cap_cols} {incr v} {
    set lx [expr {$array_x0 + $lane / 2.0 + $v * $cap_pitch}]
    switch [lindex $column_nets $v] {
        we {rect m5 [expr {$lx - 1.0}] [expr {$bar_lo - 1.0}] [expr {$lx + 1.0}] $array_top}
        x  {rect m5 [expr {$lx - 1.0}] $array_y0 [expr {$lx + 1.0}] [expr {$bar_hi + 1.0}]}
        xb {
            rect m5 [expr {$lx - 1.0}] $array_y0 [expr {$lx + 1.0}] [expr {$xb_y + 0.6}]
            via via4 $lx $xb_y
            set xb_lane $lx
        }
    }
}
set x_lane [expr {$array_x0 + $lane / 2.0 + $cap_pitch}]
rect m5 [expr {$array_x0 + $lane / 2.0 - 1.0}] [expr {$bar_lo - 1.0}] [expr {$trunk_x(we) + 0.6}] [expr {$bar_lo + 1.0}]
rect m5 [expr {$x_lane - 1.0}] [expr {$bar_hi - 1.0}] [expr {$trunk_x(x) + 0.6}] [expr {$bar_hi + 1.0}]
rect m4 [expr {$xb_lane - 0.6}] [expr {$xb_y - 0.6}] [expr {$trunk_x(xb) + $trunk_half}] [expr {$xb_y + 0.6}]
via via4 $trunk_x(we) $bar_lo
via via4 $trunk_x(x) $bar_hi

# ------------------------------------------------------------------------------
# Spine and ports
# ------------------------------------------------------------------------------

set spine_top    [expr {$core_top + 1.0}]
set spine_bottom [expr {min($core_bottom, $bar_lo - 2.0)}]
if {$bar_hi + 2.0 > $spine_top} {set spine_top [expr {$bar_hi + 2.0}]}
foreach net $spine {
    set tx $trunk_x($net)
    rect m4 [expr {$tx - $trunk_half}] $spine_bottom [expr {$tx + $trunk_half}] $spine_top
}

foreach net $ports {
    set tx $trunk_x($net)
    box values [snap [expr {$tx - $trunk_half}]]um [snap [expr {$spine_top - 1.0}]]um \
               [snap [expr {$tx + $trunk_half}]]um [snap $spine_top]um
    label $net c m4
    select area label
    port make
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
puts "integrator_core bbox [box values]"
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
