# ----------------------------------------------------------------------------
# shutcal_core.tcl: comparator core drawn on the kit's generators
# ----------------------------------------------------------------------------
# run by make layout; writes build/layout/shutcal_core.gds

# ---- Device sizes (um) -----------------------------------------------------
# Totals as in cells/; fingers is how the drawing splits a device.
#                     type  w      l     fingers
set size(pair)      {nmos  8.4    0.28  8}
set size(tail)      {nmos  3.52   0.30  1}
set size(pre)       {pmos  0.8    0.13  1}
set size(lat_tail)  {pmos  1.14   0.13  2}
set size(lat_p)     {pmos  1.31   0.18  1}
set size(lat_n)     {nmos  0.56   0.18  1}
set size(lat_in)    {nmos  1.15   0.13  1}
set size(unit)      {nmos  0.15   0.18  1}
# trim drivers, bit 0 to 6, then the cal unit's; NMOS and PMOS alike
set drive_w         {0.15 0.15 0.15 0.3 0.5 0.8 1.5 0.15}
set drive_l         0.13

# ---- Floorplan (um) --------------------------------------------------------
set half       4.9                          ;# core spans -half .. +half
set strap      4.65                         ;# M5 supply straps: vss at -strap, vdd at +strap
set column_x   0.5                          ;# trim array: innermost column from the axis
set column_dx  0.51                         ;# trim array: column pitch
set gate_x     4.72                         ;# trim array: gate line from the axis
set inv_x      3.7                          ;# driver inverters at -inv_x (t to tb) and +inv_x (tb to tt)
# M3 lines from the drivers to the trim array, distance from the axis, by bit; then cal
set trunk_x    {2.03 1.61 0.77 0.35 3.49 3.05 1.19 2.45}
set track      0.42                         ;# M2/M3 track pitch
set x_dip     -3.9                         ;# dip and din lines below the trim array, at the edges
set x_din      3.9

# ---- Drawing procedures ----------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# a wire of width w along x (h) or y (v), ends at the given centres plus half w
proc hwire {layer y x1 x2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# one minimum via between metal n and n+1; each pad runs along h or v, is
# long along H or V (for metal1's minimum area) or square (s, for a lone pad)
proc via {n x y {lower v} {upper h}} {
    set below [expr {$n == 1 ? "m1" : "m$n"}]
    set above m[expr {$n + 1}]
    foreach {layer shape across} [list $below $lower [expr {$n == 1 ? 0.105 : 0.1}] $above $upper 0.1] {
        switch $shape {
            h { set dx 0.145  ; set dy $across }
            v { set dx $across; set dy 0.145 }
            H { set dx 0.22   ; set dy $across }
            V { set dx $across; set dy 0.22 }
            s { set dx 0.2    ; set dy 0.2 }
        }
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vias from metal a up to metal b at one point
proc stack {x y a b} {
    for {set n $a} {$n < $b} {incr n} { via $n $x $y s s }
}

# substrate tie (vss) or well tie (vdd) row with its metal1 rail
proc tie {kind x1 x2 y} {
    if {$kind eq "p"} {
        rect psc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
        rect psd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    } else {
        rect nsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
        rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
        rect nwell [expr {$x1 - 0.4}] [expr {$y - 0.5}] [expr {$x2 + 0.4}] [expr {$y + 0.5}]
    }
    hwire m1 $y $x1 $x2 0.3
}

# a rail row tied to its M5 strap: vss on the left, vdd on the right
proc rail {net y} {
    global strap half
    if {$net eq "vss"} {
        tie p [expr {-$half + 0.15}] [expr {$half - 0.15}] $y
        stack -$strap $y 1 5
    } else {
        tie n [expr {-$half + 0.45}] [expr {$half - 0.45}] $y
        stack $strap $y 1 5
    }
}

# a generated device cell, made once for each set of parameters
proc device {type w l nf args} {
    global devices
    set key [list $type $w $l $nf {*}$args]
    if {[info exists devices($key)]} { return $devices($key) }
    set p [sg13g2::sg13_lv_${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    foreach {k v} {viasrc 0 viadrn 0 viagate 0} { dict set p $k $v }
    foreach {k v} $args { dict set p $k $v }
    set devices($key) [magic::gencell_makecell sg13g2::sg13_lv_$type {*}$p]
    return $devices($key)
}

# a terminal's centre inside a device cell (the generator labels D, S, G or D0, G0, S1 ...)
proc term {cell name} {
    load $cell
    select top cell
    findlabel $name
    set b [box values]
    load shutcal_core
    return [list [lindex $b 0] [lindex $b 1]]
}

proc bbox {cell} {
    load $cell
    select top cell
    set b [box values]
    load shutcal_core
    return $b
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent $x $y
}

proc pin {name layer x y {port 1}} {
    box values $x $y $x $y
    label $name c $layer
    if {$port} { port make }
}

# ---- Top cell --------------------------------------------------------------
cellname create shutcal_core
load shutcal_core
tech unlock *

# ============================================================================
# Trim array: eight columns a side, dip on the left, din on the right
# ============================================================================
# Each unit is its own device, turned so its diffusion runs down a column;
# units of one bit share diffusion and contacts. The columns stand at the
# minimum space of the contact diffusions, where the end caps of neighbouring
# gates meet, so each row of units is one poly line with one gate contact at
# its outer end. Columns from the axis: first row, then segments top down as
# {drive line, units} (7 is the cal unit, or the dummy on dip). Bit 4 starts
# a row down and the small bits two, so that each jog has a contact row of
# its own.
set segments {
    {0 {6 16}} {0 {6 16}} {0 {6 16}} {0 {6 16}} {0 {5 16}} {0 {5 16}}
    {1 {4 16}} {2 {3 8} {2 4} {1 2} {0 1} {7 1}}
}
set unit [device {*}[lrange $size(unit) 0 2] 1 topc 0 botc 0]
lassign [term $unit S] contact_x
set slot [expr {2 * $contact_x}]
set cap_reach [lindex [bbox $unit] 3]
set gate_l [lindex $size(unit) 2]
set trim_top 0.0
set trim_slots 22
set bar_y [expr {$trim_top - $trim_slots * $slot - 0.2}]

foreach side {-1 1} {
    set column 0
    foreach column_segments $segments {
        set x [expr {$side * ($column_x + $column * $column_dx)}]
        set s [lindex $column_segments 0]
        foreach seg [lrange $column_segments 1 end] {
            lassign $seg bit count
            set top [expr {$trim_top - $s * $slot}]
            for {set k 0} {$k < $count} {incr k} {
                place $unit $x [expr {$top - $k * $slot}] 90
                lappend row_units($side,[expr {$s + $k}]) $x
            }
            set y1 [expr {$top + $contact_x}]
            set y2 [expr {$top - ($count - 1) * $slot - $contact_x}]
            vwire m1 $x $y1 $y2 0.16
            # drive line: a jog on M2 at the segment's top contact to its M3 line
            set tx [expr {$side * [lindex $trunk_x $bit]}]
            via 1 $x $y1 v h
            # a short jog runs on outwards for Metal2's area: widened instead, it
            # came 0.2 um from the next row's jog with units below L 0.17 um
            set out [expr {$side * max(0.0, 0.2 - abs($x - $tx))}]
            hwire m2 $y1 [expr {$x + $out}] $tx 0.3
            if {$side < 0 && $bit == 7} {
                # the dummy's drive is vdd, taken from the precharge rail below
                set dummy_drop [list $tx $y1]
            } else {
                via 2 $tx $y1 h v
                set land($side,$bit) $y1
            }
            incr s [expr {$count + 1}]
        }
        incr column
    }

    # rows: poly across empty slots and out to the gate contact
    set gx [expr {$side * $gate_x}]
    for {set row 0} {$row < $trim_slots} {incr row} {
        if {![info exists row_units($side,$row)]} { continue }
        set y [expr {$trim_top - $row * $slot}]
        set xs [lsort -real [lmap u $row_units($side,$row) { expr {abs($u)} }]]
        set from [expr {[lindex $xs 0] + $cap_reach}]
        foreach u [concat [lrange $xs 1 end] [expr {$gate_x + $cap_reach}]] {
            set to [expr {$u - $cap_reach}]
            if {$to > $from} {
                rect poly [expr {$side * $from}] [expr {$y - $gate_l / 2}] [expr {$side * $to}] [expr {$y + $gate_l / 2}]
            }
            set from [expr {$u + $cap_reach}]
        }
        rect poly [expr {$gx - 0.15}] [expr {$y - 0.15}] [expr {$gx + 0.15}] [expr {$y + 0.15}]
        rect pc [expr {$gx - 0.08}] [expr {$y - 0.08}] [expr {$gx + 0.08}] [expr {$y + 0.08}]
        if {![info exists gate_top($side)]} { set gate_top($side) $y }
    }
    vwire m1 $gx [expr {$gate_top($side) + 0.13}] $bar_y 0.16
    via 1 $gx $bar_y v h
    hwire m2 $bar_y $gx [expr {$side * abs($x_dip)}]
}

# ============================================================================
# Trim drivers: one tile a bit, t to tb on the left, tb to tt on the right
# ============================================================================
set y [expr {$trim_top + 1.0}]
set t_pitch 0.45
for {set bit 7} {$bit >= 0} {incr bit -1} {
    set w [lindex $drive_w $bit]
    set ncell [device nmos $w $drive_l 1 botc 0]
    set pcell [device pmos $w $drive_l 1 topc 0]
    # both drawn mirrored (h), so the drain lies on the +x side
    lassign [term $ncell D] ndx ndy
    lassign [term $ncell S] nsx nsy
    lassign [term $ncell G] ngx ngy
    lassign [term $pcell D] pdx pdy
    lassign [term $pcell S] psx psy
    lassign [term $pcell G] pgx pgy
    foreach v {ndx nsx pdx psx} { set $v [expr {-[set $v]}] }

    # rows: vss rail, NMOS, channel with two M2 tracks, PMOS, vdd rail
    rail vss $y
    set ny [expr {$y + 0.75 + $w / 2.0}]
    set tb_y [expr {$ny + $ngy + 0.45}]
    set tt_y [expr {$tb_y + $track}]
    set py [expr {$tt_y + 0.45 - $pgy}]
    set vdd_y [expr {$py + $w / 2.0 + 0.75}]
    rail vdd $vdd_y
    rect nwell [expr {-$half + 0.05}] [expr {$py + $pgy}] [expr {$half - 0.05}] $vdd_y

    foreach side {-1 1} {
        if {$bit == 7 && $side > 0} { continue }
        set x [expr {$side * $inv_x}]
        place $ncell $x $ny h
        place $pcell $x $py h
        # sources to the rails, drains joined on M2, gates on M1
        vwire m1 [expr {$x + $nsx}] [expr {$ny + $nsy}] $y 0.16
        vwire m1 [expr {$x + $psx}] [expr {$py + $psy}] $vdd_y 0.16
        set dx [expr {$x + $ndx}]
        vwire m2 $dx [expr {$ny + $ndy}] [expr {$py + $pdy}]
        foreach vy [list [expr {$ny + $ndy}] [expr {$py + $pdy}]] {
            via 1 $dx $vy h v
            rect m1 $dx [expr {$vy - 0.105}] [expr {$dx + 0.3}] [expr {$vy + 0.105}]
        }
        vwire m1 $x [expr {$ny + $ngy}] [expr {$py + $pgy}] 0.16
        set stub [expr {$x - 0.5}]
        hwire m1 $tb_y $stub $x 0.16
        if {$side < 0} {
            # input from the top edge on M4; lines of lower tiles lie further right
            set tx [expr {-$inv_x - 0.35 + $t_pitch * ($bit + 1)}]
            stack $stub $tb_y 1 4
            hwire m4 $tb_y $stub $tx
            set t_line($bit) [list $tx $tb_y]
        } else {
            via 1 $stub $tb_y v h
        }
        if {$bit == 7} {
            # calb: across to the din half's cal unit
            set tx [lindex $trunk_x $bit]
            hwire m2 $tt_y $dx $tx
            via 2 $tx $tt_y h v
            vwire m3 $tx $tt_y $land(1,$bit)
        } elseif {$side < 0} {
            # tb: across to the right inverter's gate and down to the dip half
            set tx [expr {-[lindex $trunk_x $bit]}]
            hwire m2 $tb_y $dx [expr {$inv_x - 0.5}]
            via 2 $tx $tb_y h v
            vwire m3 $tx $tb_y $land(-1,$bit)
        } else {
            # tt: down to the din half
            set tx [lindex $trunk_x $bit]
            hwire m2 $tt_y $dx $tx
            via 2 $tx $tt_y h v
            vwire m3 $tx $tt_y $land(1,$bit)
        }
    }
    set y [expr {$vdd_y + 1.3}]
}
set top_y [expr {$y - 0.5}]
foreach bit {0 1 2 3 4 5 6 7} name {t0 t1 t2 t3 t4 t5 t6 cal} {
    lassign $t_line($bit) tx ty
    vwire m4 $tx $ty $top_y
    pin $name m4 $tx [expr {$top_y - 0.1}]
}

# ============================================================================
# Input stage and latch stage, below the trim array
# ============================================================================
# Rows top down. Terminals rise on M1 to M2 tracks, the pair's drains have
# their tracks over the rows; M3 lines join the tracks of different rows and
# end at the bottom edge as pins, dip and din at the pair. The clock
# runs on two M4 lines, one each side: on one M3 line it coupled 1.8 fF into
# xn and 0.1 fF into xp, a kick worth 5 mV of offset on the extracted core.
set x_tail   0.0
set x_ck     2.0
set x_xn    -1.32
set x_xp     1.32
set x_op    -2.6
set x_on     2.6
set x_ckb    0.0

# a terminal's place in a device placed at x y, mirrored in x or not
proc at {cell name x y {mirror 0}} {
    lassign [term $cell $name] tx ty
    return [list [expr {$mirror ? $x - $tx : $x + $tx}] [expr {$y + $ty}]]
}

# M1 from a terminal to a track, and the via onto it
proc riser {point track_y} {
    lassign $point x y
    vwire m1 $x $y $track_y 0.16
    via 1 $x $track_y v h
}

# M2 track through the given x, with M3 lines landing on it
proc track {y xs {lines {}}} {
    set all [concat $xs $lines]
    hwire m2 $y [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
    foreach x $lines { via 2 $x $y h v }
}

set line_top(dip) $bar_y
set line_top(din) $bar_y
via 2 $x_dip $bar_y h v
via 2 $x_din $bar_y h v
set y [expr {$bar_y - 1.0}]
rail vss $y

# ---- Precharge: sources to vdd, drains onto dip and din, gates to ck -------
lassign $size(pre) type w l
set pre [device pmos $w $l 1 topc 0]
set vdd_y [expr {$y - 1.6}]
rail vdd $vdd_y
set py [expr {$vdd_y - 0.75 - $w / 2.0}]
set ck_y [expr {[lindex [at $pre G 0 $py] 1] - 0.5}]
foreach side {-1 1} {
    lassign [term $pre D] dx
    set x [expr {$side * (abs($x_din) - abs($dx))}]
    set mirror [expr {$side > 0}]
    set well_in [expr {abs($x) - [lindex [bbox $pre] 2] - 0.1}]
    rect nwell [expr {$side * ($half - 0.05)}] [expr {$py - $w / 2.0 - 0.5}] [expr {$side * $well_in}] $vdd_y
    lassign [at $pre D $x $py $mirror] dx dy
    place $pre $x $py [expr {$mirror ? "h" : 0}]
    lassign [at $pre S $x $py $mirror] sx sy
    vwire m1 $sx $sy $vdd_y 0.16
    via 1 $dx $dy h s
    rect m1 [expr {$dx - 0.105}] $dy [expr {$dx + 0.105}] [expr {$dy + 0.35}]
    via 2 $dx $dy s s
    riser [at $pre G $x $py] $ck_y
    lappend ck_gates $x
}
lassign $dummy_drop tx ty
via 2 $tx $ty h v
vwire m3 $tx $ty $vdd_y
stack $tx $vdd_y 1 3
track $ck_y [concat $ck_gates -$x_ck $x_ck]
foreach x [list -$x_ck $x_ck] { stack $x $ck_y 2 4 }

# ---- Latch input: gates on dip and din, drains down to op and on -----------
# xm5 and xm6 of the latch stage sit here, between the lines and the op and on
# lines, so that dip and din end at the pair.
lassign $size(lat_in) type w l
set lat_in [device nmos $w $l 1 botc 0]
set gy [lindex [term $lat_in G] 1]
set x_input [expr {abs($x_din) - 0.65}]
set in_y [expr {$ck_y - 0.6}]
set ny [expr {$in_y - 0.45 - $gy}]
set y [expr {$ny - $w / 2.0 - 0.75}]
rail vss $y
foreach side {-1 1} line [list $x_dip $x_din] out {op on} {
    set x [expr {$side * $x_input}]
    set mirror [expr {$side < 0}]
    place $lat_in $x $ny [expr {$mirror ? "h" : 0}]
    lassign [at $lat_in S $x $ny $mirror] sx sy
    vwire m1 $sx $sy $y 0.16
    lassign [at $lat_in D $x $ny $mirror] dx dy
    via 1 $dx $dy h s
    hwire m2 $dy $dx [set x_$out]
    via 2 [set x_$out] $dy h v
    set line_top($out) $dy
    riser [at $lat_in G $x $ny $mirror] $in_y
    track $in_y [list [lindex [at $lat_in G $x $ny $mirror] 0]] [list $line]
}

# ---- Input pair: two rows of a cross-quad, dummies at the ends -------------
# Row 1 reads A A B B B B A A (A = xp, drain dip), row 2 the reverse; pairs of
# fingers share a drain, every other diffusion is the tail. The dummies are
# tied to the tail on every terminal.
lassign $size(pair) type w l fingers
if {$fingers % 8} { error "the cross-quad needs a multiple of 8 fingers" }
set fw [expr {$w / $fingers}]
set nf [expr {$fingers + 2}]
set row_up   [device nmos $fw $l $nf botc 0]
set row_down [device nmos $fw $l $nf topc 0]
set pitch [expr {[lindex [term $row_up G1] 0] - [lindex [term $row_up G0] 0]}]
proc finger_x {k nf pitch} { expr {($k - ($nf - 1) / 2.0) * $pitch} }
proc diff_x {j nf pitch} { expr {($j - $nf / 2.0) * $pitch} }
proc side_of {k fingers} { expr {($k <= $fingers / 4 || $k > 3 * $fingers / 4) ? "A" : "B"} }

set ga2 [expr {$y - 0.55}]
set ga1 [expr {$ga2 - $track}]
set sd_up   [lindex [term $row_up D0] 1]
set sd_down [lindex [term $row_down D0] 1]
set g_up    [lindex [term $row_up G0] 1]
set g_down  [lindex [term $row_down G0] 1]
set p1 [expr {$ga1 - 0.45 - $g_up}]
# rows 0.58 apart in active (the poly end caps), the tail bar between them
set tail_y [expr {$p1 + $sd_up - $fw / 2.0 - 0.29}]
set p2 [expr {$tail_y - 0.29 - $fw / 2.0 - $sd_down}]
set gb1 [expr {$p2 + $g_down - 0.45}]
set gb2 [expr {$gb1 - $track}]
set y [expr {$gb2 - 0.55}]
rail vss $y
set pair_rail $y

place $row_up 0 $p1
place $row_down 0 $p2
# drains on two M2 tracks over each row, dip outer in row 1 and inner in row 2,
# so that the drain tracks map onto each other under the pair's point symmetry;
# no drain riser leaves the rows. Tails join on an M1 bar between the rows.
set over [expr {$fw / 2.0 - 0.07 - 0.145}]
if {$over < 0.3} { error "the pair's fingers are too narrow for two drain tracks" }
set mid(1) [expr {$p1 + $sd_up + 0.3}]
set mid(2) [expr {$p1 + $sd_up - 0.3}]
set mid(3) [expr {$p2 + $sd_down + 0.3}]
set mid(4) [expr {$p2 + $sd_down - 0.3}]
foreach row {1 2} py [list $p1 $p2] sdy [list $sd_up $sd_down] gy [list $g_up $g_down] {
    for {set j 0} {$j <= $nf} {incr j} {
        set x [diff_x $j $nf $pitch]
        if {$j % 2 || $j == 0 || $j == $nf} {
            rect m1 [expr {$x - 0.13}] [expr {$py + $sdy}] [expr {$x + 0.13}] $tail_y
            continue
        }
        set s [side_of [expr {$j - 1}] $fingers]
        set a [expr {($s eq "A") == ($row == 1)}]
        set t [expr {$row == 1 ? ($a ? 1 : 2) : ($a ? 3 : 4)}]
        via 1 $x $mid($t) v h
        lappend on_mid($t) $x
    }
    for {set k 0} {$k < $nf} {incr k} {
        set x [finger_x $k $nf $pitch]
        set gate [list $x [expr {$py + $gy}]]
        if {$k == 0 || $k == $nf - 1} {
            # dummy: gate tied to the outer diffusion (a tail) on M1
            set outer [diff_x [expr {$k ? $nf : 0}] $nf $pitch]
            set g1 [expr {$py + $gy - 0.08}]
            set g2 [expr {$py + $gy + 0.08}]
            rect m1 [expr {$outer - 0.13}] [expr {$py + $sdy}] [expr {$outer + 0.13}] [expr {$row == 1 ? $g2 : $g1}]
            rect m1 [expr {$outer - 0.13}] $g1 $x $g2
            continue
        }
        set a [expr {([side_of $k $fingers] eq "A") == ($row == 1)}]
        if {$row == 1} {
            riser $gate [expr {$a ? $ga2 : $ga1}]
            lappend [expr {$a ? "gxp_up" : "gxn_up"}] $x
        } else {
            riser $gate [expr {$a ? $gb1 : $gb2}]
            lappend [expr {$a ? "gxp_down" : "gxn_down"}] $x
        }
    }
}
hwire m1 $tail_y [diff_x 0 $nf $pitch] [diff_x $nf $nf $pitch]
stack $x_tail $tail_y 1 3
track $ga2 $gxp_up [list $x_xp]
track $ga1 $gxn_up [list $x_xn]
track $gb1 $gxp_down [list $x_xp]
track $gb2 $gxn_down [list $x_xn]
track $mid(1) $on_mid(1) [list $x_dip]
track $mid(2) $on_mid(2) [list $x_din]
track $mid(3) $on_mid(3) [list $x_dip]
track $mid(4) $on_mid(4) [list $x_din]
set line_top(xp) $ga2
set line_top(xn) $ga1
set line_top(tail) $tail_y
set line_end(dip) $mid(3)
set line_end(din) $mid(4)

# ---- Tail: source to the pair's lower rail, drain onto the tail line -------
lassign $size(tail) type w l
set tail [device nmos $w $l 1 topc 0]
lassign [term $tail D] dx
set x [expr {$x_tail - $dx}]
set ty [expr {$pair_rail - 0.55 - 0.095 - $w / 2.0}]
place $tail $x $ty
lassign [at $tail S $x $ty] sx sy
vwire m1 $sx $sy $pair_rail 0.16
lassign [at $tail D $x $ty] dx dy
stack $dx $dy 1 3
set line_end(tail) $dy
set ck2_y [expr {[lindex [at $tail G $x $ty] 1] - 0.45}]
riser [at $tail G $x $ty] $ck2_y
track $ck2_y [list $x -$x_ck $x_ck]
foreach x [list -$x_ck $x_ck] { stack $x $ck2_y 2 4 }

# ---- Latch stage, mirrored about the axis ----------------------------------
# NMOS row, gate track, PMOS row
# Left half drives on (xm4 and xm2, gates on op), right half op; the PMOS
# cross pair xm1/xm2 sits either side of the clocked tail xm0. The inputs
# xm5 and xm6 sit below the trim array.
set y [expr {$ck2_y - 0.9}]
rail vss $y
set dn2 [expr {$y - 0.55}]
set dn1 [expr {$dn2 - $track}]
set lat_n  [device nmos {*}[lrange $size(lat_n) 1 2] 1 topc 0]
lassign $size(lat_p) type wp lp
lassign $size(lat_tail) type wt lt nft
set lat_p [device pmos $wp $lp 1 botc 0]
set lat_tail [device pmos [expr {$wt / $nft}] $lt $nft botc 0]
# places from the devices' outer contacts: cross pairs beside the tail
proc reach {cell name} { expr {abs([lindex [term $cell $name] 0]) + 0.15} }
set x_cross [expr {[reach $lat_tail D0] + 0.3 + max([reach $lat_p S], [reach $lat_n S])}]
set w [lindex $size(lat_n) 1]
set ny [expr {$dn1 - 0.45 - 0.095 - $w / 2.0}]
foreach side {-1 1} {
    set x [expr {$side * $x_cross}]
    set mirror [expr {$side < 0}]
    place $lat_n $x $ny [expr {$mirror ? "h" : 0}]
    lassign [at $lat_n S $x $ny $mirror] sx sy
    vwire m1 $sx $sy $y 0.16
    riser [at $lat_n D $x $ny $mirror] [expr {$side > 0 ? $dn2 : $dn1}]
    lappend [expr {$side > 0 ? "op_n" : "on_n"}] [lindex [at $lat_n D $x $ny $mirror] 0]
    set gate_at($side) [at $lat_n G $x $ny $mirror]
}
set lx [expr {[lindex $gate_at(1) 1] - 0.45}]
riser $gate_at(-1) $lx
riser $gate_at(1) $lx
# op beside the rail here and on beside it in the PMOS row, to load them alike
track $dn2 $op_n [list $x_op]
track $dn1 $on_n [list $x_on]

set gy [expr {$lx - 0.45}]
set pp [expr {$gy - [lindex [term $lat_p G] 1]}]
set pt [expr {$gy - [lindex [term $lat_tail G0] 1]}]
place $lat_tail 0 $pt
set tpitch [expr {[lindex [term $lat_tail G1] 0] - [lindex [term $lat_tail G0] 0]}]
# drain tracks op, ptail, on: ptail lies beside both
set pd1 [expr {min($pp - 0.095 - $wp / 2.0, $pt - 0.095 - $wt / $nft / 2.0) - 0.45}]
set ptail_y [expr {$pd1 - $track}]
set pd2 [expr {$ptail_y - $track}]
set vdd_y [expr {$pd2 - 0.55}]
rail vdd $vdd_y
set well_x [expr {$x_cross + [reach $lat_p S] + 0.5}]
rect nwell -$well_x $vdd_y $well_x [expr {$gy - 0.1}]
foreach side {-1 1} {
    set x [expr {$side * $x_cross}]
    set mirror [expr {$side > 0}]
    place $lat_p $x $pp [expr {$mirror ? "h" : 0}]
    riser [at $lat_p G $x $pp $mirror] $lx
    riser [at $lat_p S $x $pp $mirror] $ptail_y
    riser [at $lat_p D $x $pp $mirror] [expr {$side > 0 ? $pd1 : $pd2}]
    lappend ptail_x [lindex [at $lat_p S $x $pp $mirror] 0]
    lappend [expr {$side > 0 ? "op_p" : "on_p"}] [lindex [at $lat_p D $x $pp $mirror] 0]
}
set tail_sd [lindex [term $lat_tail D0] 1]
for {set j 0} {$j <= $nft} {incr j} {
    set x [diff_x $j $nft $tpitch]
    if {$j % 2} {
        riser [list $x [expr {$pt + $tail_sd}]] $ptail_y
        lappend ptail_x $x
    } else {
        vwire m1 $x [expr {$pt + $tail_sd}] $vdd_y 0.16
    }
}
for {set k 0} {$k < $nft} {incr k} {
    set x [finger_x $k $nft $tpitch]
    riser [list $x [expr {$pt + [lindex [term $lat_tail G0] 1]}]] $lx
    lappend ckb_g $x
}
track $lx [list [lindex $gate_at(-1) 0] -$x_cross] [list $x_op]
track $lx [list [lindex $gate_at(1) 0] $x_cross] [list $x_on]
track $lx $ckb_g [list $x_ckb]
track $ptail_y $ptail_x
track $pd1 $op_p [list $x_op]
track $pd2 $on_p [list $x_on]
set line_top(ckb) $lx

# ---- Lines between rows and pins at the bottom edge ------------------------
set bottom_y [expr {$vdd_y - 0.8}]
foreach net {dip din tail} {
    vwire m3 [set x_$net] $line_top($net) $line_end($net)
}
foreach net {xp xn ckb op on} {
    vwire m3 [set x_$net] $line_top($net) $bottom_y
    pin $net m3 [set x_$net] [expr {$bottom_y - 0.05}]
}
foreach x [list -$x_ck $x_ck] {
    vwire m4 $x $ck_y $bottom_y
}
pin ck m4 $x_ck [expr {$bottom_y - 0.05}]
pin dip m3 $x_dip [expr {$mid(1) - 0.21}] 0
pin din m3 $x_din [expr {$mid(1) - 0.21}] 0

# ---- Supply straps ---------------------------------------------------------
vwire m5 -$strap $bottom_y $top_y 0.5
vwire m5 $strap $bottom_y $top_y 0.5
pin vss m5 -$strap [expr {$bottom_y + 0.1}]
pin vdd m5 $strap [expr {$bottom_y + 0.1}]

# ---- Output ----------------------------------------------------------------
select top cell
puts "core bbox [box values]"
file mkdir build/layout
gds write build/layout/shutcal_core.gds
quit -noprompt
