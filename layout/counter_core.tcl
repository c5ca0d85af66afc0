# =============================================================================
# counter_core.tcl   Counter core layout from the kit's device generators
# =============================================================================

# -----------------------------------------------------------------------------
# Device chains
# -----------------------------------------------------------------------------
# Each entry is one generator device of nf fingers with separate gates, so a
# stack or a row of parallel fingers shares its inner contacts. The nets run
# left to right, contact, gate, contact and so on. The first contact sits on
# the slot given, the last one where the slot is written end:SLOT, or the
# first gate for gate:SLOT. Slots are 0.51 um apart, the generator's finger
# pitch, and chains of different width need one empty slot between them.
# Fingers under 0.3 um get dogbone contacts 0.57 um apart, so they stand
# alone, placed by a contact or their gate. Sizes follow
# spice/gated_latch.sp, spice/cc_buffer.sp and the bit-2 enable buffers of
# spice/counter4.sp.

#   type  w     l     slot       nets
set latch_chains {
    p     0.3   0.13  -0.5       {vdd en setb d vdd}
    p     0.9   0.13  2.5        {vdd qb q}
    p     1.2   0.13  4.5        {q setb vdd setb q setb vdd resetb qb resetb vdd resetb qb}
    p     0.15  0.39  end:13.5   {qb q vdd}
    p     0.3   0.13  14.5       {vdd dn resetb en vdd}
    p     0.4   0.13  gate:18.1  {dn d vdd}
    n     1.2   0.13  -0.5       {setb en ns d vss}
    n     1.4   0.13  2.5        {vss db dq en q}
    n     0.35  0.13  5.5        {q qb nq setb vss resetb nb q qb}
    n     1.4   0.13  10.5       {qb en dqb d vss}
    n     1.2   0.13  14.5       {vss dn nr en resetb}
    n     0.15  0.13  gate:18.1  {dn d vss}
}

# outp drives counter A, so it is drawn on the left, A's side.
#   type  w     l     slot       nets
set buffer_chains {
    p     1.3   0.13  -1.5       {outp outn vdd outp outn}
    n     0.15  0.13  end:-2.5   {vdd inp outp}
    n     1.1   0.13  -1.5       {outp inn vss inp outn}
    n     0.15  0.13  1.5        {outn inn vdd}
}

#   type  w     l     slot       nets
set enable_chains {
    p     0.6   0.13  -0.5       {mid in vdd mid out}
    n     0.15  0.13  gate:0     {mid in vss}
    n     0.6   0.13  1.75       {vss mid out}
}

# Channel rows from the top, several nets to a row where they do not meet.
# A gate or contact of the PMOS row reaches its row from above and one of
# the NMOS row from below, so where both use one column the PMOS net's row
# must lie higher. setb and resetb take the top row beside the PMOS gates
# they drive, the enable the bottom row next to the buffer, and q and qb
# are kept two rows apart because they swing in opposite directions.
set latch_rows  {{setb resetb} qb {db dn} q d en}
set buffer_rows {outp outn inp inn}
set enable_rows {mid {} {} {} {} {in out}}

# ports and the cell edge their rows run to
set latch_ports  {q left qb left en left d left db left}
set buffer_ports {inp left inn left}
set enable_ports {in left out right}

# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

set slot_pitch   0.51   ;# generator finger pitch at l = 0.13
set row_pitch    0.5    ;# poly pads and metal-2 ends one row apart stay legal
set nmos_floor   1.0    ;# lowest NMOS diffusion above the substrate tap
set margin       0.45   ;# outermost diffusion to the cell edge
set row_gap      0.3    ;# between stacked cells
set gap_half     1.4    ;# counter A or B edge to the axis of symmetry

set root   [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
set magdir [file join $outdir mag]
file mkdir $magdir

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [snap [expr {min($x0, $x1)}]]
    set xb [snap [expr {max($x0, $x1)}]]
    set ya [snap [expr {min($y0, $y1)}]]
    set yb [snap [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal-2 column through every via point given, at least the minimum area
proc column_span {x args} {
    set y0 [expr {[tcl::mathfunc::min {*}$args] - 0.145}]
    set y1 [expr {[tcl::mathfunc::max {*}$args] + 0.145}]
    if {$y1 - $y0 < 0.75} {
        set y1 [expr {$y0 + 0.75}]
    }
    rect metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

proc track_m1 {x0 x1 y} {
    rect metal1 $x0 [expr {$y - 0.11}] $x1 [expr {$y + 0.11}]
}

proc track_m3 {x0 x1 y} {
    rect metal3 $x0 [expr {$y - 0.11}] $x1 [expr {$y + 0.11}]
}

proc port_label {name layer x0 y0 x1 y1 class use} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    port class $class
    port use $use
}

proc key {x} {
    return [snap $x]
}

# -----------------------------------------------------------------------------
# Kit devices
# -----------------------------------------------------------------------------
# The generator's gate contacts, via stacks and labels are turned off. The
# gates are wired by poly straps drawn here, and the finger and contact
# positions are read back from the written cell.

set device_cells [dict create]

# Magic writes a cell in units of 0.01 um unless it needs the finer grid,
# which the magscale line then announces.
proc rects_of {file layer} {
    set rects {}
    set section ""
    set unit 0.01
    set stream [open $file]
    foreach line [split [read $stream] \n] {
        if {[regexp {^magscale 1 2} $line]} {
            set unit 0.005
        }
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {$section eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            lappend rects [list [expr {$x0 * $unit}] [expr {$y0 * $unit}] \
                               [expr {$x1 * $unit}] [expr {$y1 * $unit}]]
        }
    }
    close $stream
    return $rects
}

proc bounds {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc device_cell {type w l nf} {
    global device_cells magdir
    set key $type/$w/$l/$nf
    if {[dict exists $device_cells $key]} {
        return [dict get $device_cells $key]
    }
    if {$type eq "p"} {
        set generator sg13_lv_pmos
        set diffusion pdiff
        set contact pdiffc
        set channel pmos
    } else {
        set generator sg13_lv_nmos
        set diffusion ndiff
        set contact ndiffc
        set channel nmos
    }
    set params [dict merge [sg13g2::${generator}_defaults] \
                    [list w $w l $l nf $nf topc 0 botc 0 conn_gates 0 \
                         viasrc 0 viadrn 0 viagate 0 doports 0]]
    set params [sg13g2::${generator}_check $params]
    set cell [magic::gencell_makecell sg13g2::$generator {*}$params]
    cellname filepath $cell $magdir
    load $cell
    save
    set file [file join $magdir $cell.mag]
    set contacts [lsort -real -index 0 [rects_of $file $contact]]
    set gates [lsort -real -index 0 [rects_of $file $channel]]
    if {[llength $gates] != $nf || [llength $contacts] != $nf + 1} {
        error "device $key: unexpected generator output in $file"
    }
    set poly [rects_of $file poly]
    set ends {}
    foreach gate $gates {
        lassign $gate gx0 - gx1 -
        set low 1e9
        set high -1e9
        foreach r $poly {
            lassign $r a b c d
            if {$a < $gx1 && $c > $gx0} {
                set low [expr {min($low, $b)}]
                set high [expr {max($high, $d)}]
            }
        }
        lappend ends [list $low $high]
    }
    set geometry [dict create cell $cell contacts $contacts gates $gates ends $ends \
        extent [bounds [concat [rects_of $file $diffusion] $contacts]]]
    dict set device_cells $key $geometry
    return $geometry
}

# -----------------------------------------------------------------------------
# Cell frame: rails, device bands and channel rows
# -----------------------------------------------------------------------------
# Cells that share a row of the core share one frame, so their rails and
# channel rows line up and the latch's port rows run through the enable
# buffer next to it.

proc frame {chains row_count} {
    global nmos_floor row_pitch
    set nmos_height 0.0
    set pmos_height 0.0
    foreach {type w l slot nets} $chains {
        set nf [expr {([llength $nets] - 1) / 2}]
        lassign [dict get [device_cell $type $w $l $nf] extent] - y0 - y1
        if {$type eq "n"} {
            set nmos_height [expr {max($nmos_height, $y1 - $y0)}]
        } else {
            set pmos_height [expr {max($pmos_height, $y1 - $y0)}]
        }
    }
    set nmos_top [expr {$nmos_floor + $nmos_height}]
    set rows {}
    for {set k 0} {$k < $row_count} {incr k} {
        lappend rows [expr {$nmos_top + 0.33 + ($row_count - 1 - $k) * $row_pitch}]
    }
    set pmos_bottom [expr {[lindex $rows 0] + 0.33}]
    set vdd_y0 [expr {$pmos_bottom + $pmos_height + 0.55}]
    return [dict create nmos_top $nmos_top rows $rows pmos_bottom $pmos_bottom \
                vdd_y0 $vdd_y0 height [expr {$vdd_y0 + 0.8}]]
}

proc net_row {rows net} {
    set k 0
    foreach row $rows {
        if {$net in $row} {
            return $k
        }
        incr k
    }
    return -1
}

# -----------------------------------------------------------------------------
# One cell: devices, straps, risers, channel rows, rails and taps
# -----------------------------------------------------------------------------
# Returns the cell's width, height, the height of each net's row, the frame
# and the x of every point where a net meets its row, in cell coordinates.

proc build_cell {name chains rows ports frame} {
    global slot_pitch margin

    set nmos_top    [dict get $frame nmos_top]
    set pmos_bottom [dict get $frame pmos_bottom]
    set vdd_y0      [dict get $frame vdd_y0]
    set height      [dict get $frame height]
    set row_y       [dict get $frame rows]

    # placement in slots, then the cell's left edge from the outermost diffusion
    set placed {}
    set low 1e9
    set high -1e9
    foreach {type w l slot nets} $chains {
        set nf [expr {([llength $nets] - 1) / 2}]
        set geometry [device_cell $type $w $l $nf]
        set contacts [dict get $geometry contacts]
        if {[string match end:* $slot]} {
            set anchor [lindex $contacts end]
            set slot [string range $slot 4 end]
        } elseif {[string match gate:* $slot]} {
            set anchor [lindex [dict get $geometry gates] 0]
            set slot [string range $slot 5 end]
        } else {
            set anchor [lindex $contacts 0]
        }
        set dx [expr {$slot * $slot_pitch - ([lindex $anchor 0] + [lindex $anchor 2]) / 2}]
        lassign [dict get $geometry extent] x0 y0 x1 y1
        set low [expr {min($low, $x0 + $dx)}]
        set high [expr {max($high, $x1 + $dx)}]
        if {$type eq "n"} {
            set dy [expr {$nmos_top - $y1}]
        } else {
            set dy [expr {$pmos_bottom - $y0}]
        }
        lappend placed [list $type $l $nets $geometry $dx $dy]
    }
    set shift [expr {$margin - $low}]
    set width [expr {$high + $shift + $margin}]

    load $name
    box values 0 0 0 0

    # terminals of every net
    set terminals [dict create]
    foreach item $placed {
        lassign $item type l nets geometry dx dy
        set dx [expr {$dx + $shift}]
        box values 0 0 0 0
        getcell [dict get $geometry cell] child 0 0 parent [snap $dx]um [snap $dy]um
        set k 0
        foreach contact [dict get $geometry contacts] {
            lassign $contact x0 y0 x1 y1
            set net [lindex $nets [expr {2 * $k}]]
            dict lappend terminals $net [list contact $type \
                [expr {($x0 + $x1) / 2 + $dx}] [expr {$y0 + $dy}] [expr {$y1 + $dy}]]
            incr k
        }
        set k 0
        foreach gate [dict get $geometry gates] end [dict get $geometry ends] {
            lassign $gate x0 - x1 -
            lassign $end e0 e1
            set net [lindex $nets [expr {2 * $k + 1}]]
            dict lappend terminals $net [list gate $type \
                [expr {($x0 + $x1) / 2 + $dx}] [expr {$e0 + $dy}] [expr {$e1 + $dy}] $l]
            incr k
        }
    }

    # rails and taps
    rect metal1 0 0 $width 0.5
    rect psd 0.3 0.07 [expr {$width - 0.3}] 0.43
    rect psc 0.4 0.17 [expr {$width - 0.4}] 0.33
    rect metal1 0 $vdd_y0 $width [expr {$vdd_y0 + 0.5}]
    rect nsd 0.3 [expr {$vdd_y0 + 0.07}] [expr {$width - 0.3}] [expr {$vdd_y0 + 0.43}]
    rect nsc 0.4 [expr {$vdd_y0 + 0.17}] [expr {$width - 0.4}] [expr {$vdd_y0 + 0.33}]
    rect nwell 0 [expr {$pmos_bottom - 0.31}] $width $height

    # Adjacent contacts of one net across a chain break share a metal-1
    # bridge and one riser, the one that meets the other row if either does.
    set bridged {}
    dict for {net list} $terminals {
        foreach type {n p} {
            set xs {}
            foreach t $list {
                lassign $t kind row x y0 y1
                if {$kind eq "contact" && $row eq $type} {
                    lappend xs [list $x $y0 $y1]
                }
            }
            set xs [lsort -real -index 0 $xs]
            for {set k 1} {$k < [llength $xs]} {incr k} {
                lassign [lindex $xs [expr {$k - 1}]] xa a0 a1
                lassign [lindex $xs $k] xb b0 b1
                if {$net in {vdd vss} || $xb - $xa > 0.52} {
                    continue
                }
                rect metal1 [expr {$xa - 0.13}] [expr {max($a0, $b0)}] \
                    [expr {$xb + 0.13}] [expr {min($a1, $b1)}]
                set other [expr {$type eq "n" ? "p" : "n"}]
                set keep $xa
                foreach t $list {
                    if {[lindex $t 0] eq "contact" && [lindex $t 1] eq $other &&
                        abs([lindex $t 2] - $xb) < 0.01} {
                        set keep $xb
                    }
                }
                lappend bridged [list $net $type [key [expr {$keep == $xa ? $xb : $xa}]]]
            }
        }
    }

    # every terminal of a routed net on its column
    set columns [dict create]
    set reach [dict create]
    dict for {net list} $terminals {
        set routed [expr {[llength $list] > 1 || [dict exists $ports $net]}]
        foreach t $list {
            lassign $t kind type x y0 y1 l
            set entry [list $kind $net $y0 $y1 $l]
            if {$kind eq "contact"} {
                if {[list $net $type [key $x]] in $bridged} {
                    set entry [list bridged $net $y0 $y1 $l]
                } elseif {!$routed} {
                    set entry [list inner $net $y0 $y1 $l]
                }
            }
            dict set columns [list [key $x] $type] $entry
        }
    }

    dict for {column entry} $columns {
        lassign $column x type
        lassign $entry kind net y0 y1 l
        set other [expr {$type eq "n" ? "p" : "n"}]
        set opposite ""
        if {[dict exists $columns [list $x $other]]} {
            set opposite [dict get $columns [list $x $other]]
        }
        set row [net_row $rows $net]
        set rail [expr {($type eq "n" && $net eq "vss") || ($type eq "p" && $net eq "vdd")}]

        if {$kind eq "gate"} {
            if {$row < 0} {
                error "$name: gate net $net has no row"
            }
            set ty [lindex $row_y $row]
            set half [expr {max(0.15, $l / 2)}]
            if {$opposite ne "" && [lindex $opposite 0] eq "gate" && [lindex $opposite 1] eq $net} {
                # one strap from the NMOS gate to the PMOS gate
                if {$type eq "p"} {
                    continue
                }
                rect poly [expr {$x - $l / 2}] $y1 [expr {$x + $l / 2}] [lindex $opposite 2]
            } elseif {$type eq "n"} {
                if {$opposite ne "" && [lindex $opposite 0] eq "gate" &&
                    [net_row $rows [lindex $opposite 1]] >= $row} {
                    error "$name: gate column $x, $net meets [lindex $opposite 1] above it"
                }
                rect poly [expr {$x - $l / 2}] $y1 [expr {$x + $l / 2}] $ty
            } else {
                rect poly [expr {$x - $l / 2}] $ty [expr {$x + $l / 2}] $y0
            }
            rect poly [expr {$x - $half}] [expr {$ty - 0.15}] [expr {$x + $half}] [expr {$ty + 0.15}]
            rect polycont [expr {$x - 0.08}] [expr {$ty - 0.08}] [expr {$x + 0.08}] [expr {$ty + 0.08}]
            dict lappend reach $net $x
            continue
        }

        # contact strip of at least the minimum metal-1 area, grown away
        # from the channel
        if {$type eq "n"} {
            set via_y [expr {$y1 - 0.05}]
            set top [expr {max($y1, $via_y + 0.145)}]
            set bottom [expr {min($y0, $top - 0.36)}]
            if {$rail} {
                set bottom 0.25
            }
        } else {
            set via_y [expr {$y0 + 0.05}]
            set bottom [expr {min($y0, $via_y - 0.145)}]
            set top [expr {max($y1, $bottom + 0.36)}]
            if {$rail} {
                set top [expr {$vdd_y0 + 0.25}]
            }
        }
        if {$kind in {inner bridged} || $rail} {
            if {$type eq "n"} {
                set top $y1
                if {!$rail} {
                    set bottom [expr {min($y0, $top - 0.36)}]
                }
            } else {
                set bottom $y0
                if {!$rail} {
                    set top [expr {max($y1, $bottom + 0.36)}]
                }
            }
        }
        rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
        if {$kind in {inner bridged} || $rail} {
            continue
        }

        # a supply contact in the wrong row climbs to its rail on metal 2
        if {$net in {vdd vss}} {
            set rail_y [expr {$net eq "vdd" ? $vdd_y0 + 0.25 : 0.25}]
            if {$opposite ne "" && [lindex $opposite 0] eq "contact" &&
                [lindex $opposite 1] ni {vdd vss}} {
                error "$name: supply riser at $x crosses [lindex $opposite 1]"
            }
            via1 $x $via_y
            via1 $x $rail_y
            column_span $x $via_y $rail_y
            continue
        }

        if {$row < 0} {
            error "$name: net $net has no row"
        }
        set ty [lindex $row_y $row]
        if {$opposite ne "" && [lindex $opposite 0] eq "contact" && [lindex $opposite 1] eq $net} {
            # one riser from the NMOS contact to the PMOS contact
            if {$type eq "p"} {
                continue
            }
            set other_y [expr {[lindex $opposite 2] + 0.05}]
            via1 $x $via_y
            via1 $x $other_y
            via1 $x $ty
            column_span $x $via_y $other_y $ty
        } else {
            if {$type eq "n" && $opposite ne "" && [lindex $opposite 0] eq "contact" &&
                [lindex $opposite 1] ni {vdd vss} &&
                [net_row $rows [lindex $opposite 1]] >= $row} {
                error "$name: contact column $x, $net meets [lindex $opposite 1] above it"
            }
            via1 $x $via_y
            via1 $x $ty
            column_span $x $via_y $ty
        }
        dict lappend reach $net $x
    }

    # channel rows
    set track_y [dict create]
    set k 0
    foreach row $rows {
        set spans {}
        foreach net $row {
            if {![dict exists $reach $net]} {
                error "$name: row net $net reaches no column"
            }
            set xs [lsort -real [dict get $reach $net]]
            set x0 [expr {[lindex $xs 0] - 0.15}]
            set x1 [expr {[lindex $xs end] + 0.15}]
            if {[dict exists $ports $net]} {
                if {[dict get $ports $net] eq "left"} {
                    set x0 0
                } else {
                    set x1 $width
                }
            }
            foreach span $spans {
                lassign $span other a b
                if {$x0 < $b + 0.18 && $x1 > $a - 0.18} {
                    error "$name: $net ($x0 $x1) and $other ($a $b) meet in their row"
                }
            }
            lappend spans [list $net $x0 $x1]
            track_m1 $x0 $x1 [lindex $row_y $k]
            dict set track_y $net [lindex $row_y $k]
        }
        incr k
    }

    return [dict create width $width height $height track_y $track_y frame $frame \
                reach $reach vdd_y0 $vdd_y0 origin $shift]
}

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

# every kit device first, so that no cell is left half drawn
foreach {type w l slot nets} [concat $latch_chains $buffer_chains $enable_chains] {
    device_cell $type $w $l [expr {([llength $nets] - 1) / 2}]
}

set latch_frame [frame $latch_chains [llength $latch_rows]]
set latch  [build_cell gated_latch $latch_chains $latch_rows $latch_ports $latch_frame]
set enable [build_cell enable_buffer $enable_chains $enable_rows $enable_ports $latch_frame]
set buffer [build_cell cc_buffer $buffer_chains $buffer_rows $buffer_ports \
                [frame $buffer_chains [llength $buffer_rows]]]

# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------
# The buffer sits on the axis below bit 1. Counter B is placed right of the
# axis and counter A is its mirror image, bit 1 lowest, and bit 2's enable
# buffers stand between its latches and the gap. The latch rows of both
# halves run into the gap on metal 1 to metal-2 columns, ordered so that no
# two rows of one height meet, except B's d input, which crosses on metal 3.

load counter_core
box values 0 0 0 0

set latch_width  [dict get $latch width]
set latch_height [dict get $latch height]
set enable_width [dict get $enable width]
set buffer_width [dict get $buffer width]
set cell_pitch   [expr {$latch_height + $row_gap}]
set half_width   [expr {$gap_half + $enable_width + $latch_width}]
set buffer_x     [expr {-([dict get $buffer origin] - 0.5 * $slot_pitch)}]

# gap columns, left to right
set x_qa    [expr {-2 * $slot_pitch}]
set x_qb    [expr {-$slot_pitch}]
set x_qab   0.0
set x_qbb   $slot_pitch
set x_stack [expr {2 * $slot_pitch}]

# counter edge for each bit; bit 2 stands further out behind its enable buffers
proc edge {bit} {
    global gap_half enable_width
    return [expr {$bit == 2 ? $gap_half + $enable_width : $gap_half}]
}

proc row_y {bit} {
    global buffer cell_pitch row_gap
    return [expr {[dict get $buffer height] + $row_gap + ($bit - 1) * $cell_pitch}]
}

proc track {bit net} {
    global latch
    return [expr {[row_y $bit] + [dict get [dict get $latch track_y] $net]}]
}

box values [snap $buffer_x]um 0um [snap $buffer_x]um 0um
getcell cc_buffer child 0 0 parent [snap $buffer_x]um 0um
for {set bit 1} {$bit <= 4} {incr bit} {
    set y [snap [row_y $bit]]
    getcell gated_latch child 0 0 parent [snap [edge $bit]]um ${y}um
    getcell gated_latch child 0 0 parent [snap -[edge $bit]]um ${y}um h
}
set y [snap [row_y 2]]
getcell enable_buffer child 0 0 parent [snap $gap_half]um ${y}um
getcell enable_buffer child 0 0 parent [snap -$gap_half]um ${y}um h

# Buffer outputs climb on metal 2 from their own rows to the bit-1
# enables, which are the latches' lowest rows.
set buffer_tracks [dict get $buffer track_y]
foreach {net side} {outp -1 outn 1} {
    set x [expr {$side * 2 * $slot_pitch}]
    set reach [lsort -real [dict get [dict get $buffer reach] $net]]
    set x0 [expr {min($x, $buffer_x + [lindex $reach 0]) - 0.15}]
    set x1 [expr {max($x, $buffer_x + [lindex $reach end]) + 0.15}]
    track_m1 $x0 $x1 [dict get $buffer_tracks $net]
    via1 $x [dict get $buffer_tracks $net]
    via1 $x [track 1 en]
    column_span $x [dict get $buffer_tracks $net] [track 1 en]
    track_m1 [expr {$side * $gap_half}] [expr {$x - $side * 0.15}] [track 1 en]
}

for {set bit 1} {$bit <= 4} {incr bit} {
    set x_edge [edge $bit]

    # rows into the gap: A from the left on metal 1, B from the right
    foreach {net x} [list q $x_qa qb $x_qab d $x_qbb db $x_qb] {
        track_m1 -$x_edge [expr {$x + 0.15}] [track $bit $net]
        via1 $x [track $bit $net]
    }
    foreach {net x} [list q $x_qb qb $x_qbb db $x_qab] {
        track_m1 [expr {$x - 0.15}] $x_edge [track $bit $net]
        via1 $x [track $bit $net]
    }

    # B's d input steps up to metal 3 beside its edge and crosses to qa
    set y_d [track $bit d]
    track_m1 [expr {$x_stack - 0.15}] $x_edge $y_d
    via1 $x_stack $y_d
    rect metal2 [expr {$x_stack - 0.145}] [expr {$y_d - 0.145}] [expr {$x_stack + 0.355}] [expr {$y_d + 0.145}]
    via2 $x_stack $y_d
    track_m3 [expr {$x_qa - 0.145}] [expr {$x_stack + 0.145}] $y_d
    via2 $x_qa $y_d
    rect metal2 [expr {$x_qa - 0.1}] [expr {$y_d - 0.145}] [expr {$x_qa + 0.1}] [expr {$y_d + 0.145}]

    # enables of the next bit: bit 2 through its enable buffers
    set next_en ""
    if {$bit < 4} {
        set next_en [track [expr {$bit + 1}] en]
        foreach x [list $x_qb $x_qbb] side {-1 1} {
            track_m1 [expr {$side * $gap_half}] [expr {$x - $side * 0.15}] $next_en
            via1 $x $next_en
        }
    }

    # columns
    column_span $x_qa  [track $bit q]  $y_d
    column_span $x_qab [track $bit qb] [track $bit db]
    column_span $x_qb  [track $bit q]  [track $bit db] {*}$next_en
    column_span $x_qbb [track $bit qb] $y_d {*}$next_en

    # output ports on their columns, at each column's lowest via
    foreach {port x net} [list qa $x_qa q qab $x_qab db qb $x_qb db qbb $x_qbb d] {
        set y [track $bit $net]
        port_label $port$bit metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] \
            [expr {$x + 0.1}] [expr {$y + 0.145}] output signal
    }
}

# rails across the gap and out to the straps on both sides
set strap_out [expr {$half_width + 2.0}]
set rails {}
lappend rails [list 0.0 vss] [list [dict get $buffer vdd_y0] vdd]
for {set bit 1} {$bit <= 4} {incr bit} {
    lappend rails [list [row_y $bit] vss] \
        [list [expr {[row_y $bit] + [dict get $latch vdd_y0]}] vdd]
}
foreach rail $rails {
    lassign $rail y net
    rect metal1 -$strap_out $y $strap_out [expr {$y + 0.5}]
}

# straps: vdd inner, vss outer, on both sides
set top_y [expr {[row_y 4] + [dict get $latch vdd_y0] + 0.5}]
foreach side {-1 1} {
    foreach {net inner outer} [list vdd 0.4 1.0 vss 1.4 2.0] {
        set xa [expr {$side * ($half_width + $inner)}]
        set xb [expr {$side * ($half_width + $outer)}]
        set xc [expr {($xa + $xb) / 2}]
        rect metal2 $xa 0 $xb $top_y
        foreach rail $rails {
            lassign $rail y rail_net
            if {$rail_net eq $net} {
                rect via1 [expr {$xc - 0.2}] [expr {$y + 0.1}] [expr {$xc + 0.2}] [expr {$y + 0.4}]
            }
        }
    }
}

# input and supply ports
set y [dict get $buffer_tracks inp]
port_label phip metal1 [expr {$buffer_x - 0.6}] [expr {$y - 0.11}] \
    [expr {$buffer_x + 0.2}] [expr {$y + 0.11}] input signal
set y [dict get $buffer_tracks inn]
port_label phin metal1 [expr {$buffer_x - 0.6}] [expr {$y - 0.11}] \
    [expr {$buffer_x + 0.2}] [expr {$y + 0.11}] input signal
set xa [expr {-($half_width + 0.4)}]
port_label vdd metal2 [expr {$xa - 0.6}] [expr {$top_y - 1.0}] $xa $top_y inout power
set xa [expr {-($half_width + 1.4)}]
port_label vss metal2 [expr {$xa - 0.6}] 0 $xa 1.0 inout ground

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

foreach cell {gated_latch cc_buffer enable_buffer counter_core} {
    cellname filepath $cell $magdir
}
select top cell
puts [format "counter_core %.2f um x %.2f um" [expr {2 * $strap_out}] $top_y]
writeall force gated_latch cc_buffer enable_buffer counter_core
load counter_core
gds write [file join $outdir counter_core.gds]
quit -noprompt
