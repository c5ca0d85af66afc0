# =============================================================================
# counter_core.tcl   Counter core layout from the kit's device generators
# =============================================================================

# -----------------------------------------------------------------------------
# Device tables
# -----------------------------------------------------------------------------
# A device sits on one column of the routing grid with its diffusion contacts
# on the columns either side, so neighbours two columns apart share a contact
# column and its net. Sizes follow spice/gated_latch.sp, spice/cc_buffer.sp
# and the bit-2 enable buffers of spice/counter4.sp. The long xpb2 shares no
# column, because its diffusion reaches too far for a neighbour two columns
# away.

#   name  type  w     l     column  left    gate    right
set latch_devices {
    xip   p     0.4   0.13   1      dn      d       vdd
    xps2  p     0.15  0.13   3      vdd     d       setb
    xps1  p     0.15  0.13   5      setb    en      vdd
    xpq1  p     2.4   0.13   7      vdd     setb    q
    xpq2  p     0.6   0.13   9      q       qb      vdd
    xpb2  p     0.15  0.39  12      vdd     q       qb
    xpb1  p     2.4   0.13  15      qb      resetb  vdd
    xpr1  p     0.15  0.13  17      vdd     en      resetb
    xpr2  p     0.15  0.13  19      resetb  dn      vdd
    xin   n     0.15  0.13   1      dn      d       vss
    xns2  n     0.65  0.13   3      vss     d       ns
    xns1  n     0.65  0.13   5      ns      en      setb
    xnq2  n     0.35  0.13   8      vss     setb    nq
    xnq1  n     0.35  0.13  10      nq      qb      q
    xdq1  n     1.4   0.13  12      q       en      dq
    xdq2  n     1.4   0.13  14      dq      db      vss
    xdb2  n     1.4   0.13  16      vss     d       dqb
    xdb1  n     1.4   0.13  18      dqb     en      qb
    xnb1  n     0.35  0.13  20      qb      q       nb
    xnb2  n     0.35  0.13  22      nb      resetb  vss
    xnr1  n     0.65  0.13  25      resetb  en      nr
    xnr2  n     0.65  0.13  27      nr      dn      vss
}

#   name  type  w     l     column  left    gate    right
set buffer_devices {
    xp2   p     1.3   0.13   3      outp    outn    vdd
    xp1   p     1.3   0.13   5      vdd     outp    outn
    xn2   n     1.1   0.13   1      vss     inn     outp
    xf1   n     0.15  0.13   3      outp    inp     vdd
    xf2   n     0.15  0.13   5      vdd     inn     outn
    xn1   n     1.1   0.13   7      outn    inp     vss
}

#   name  type  w     l     column  left    gate    right
set enable_devices {
    xip   p     0.6   0.13   1      mid     in      vdd
    xop   p     0.6   0.13   3      vdd     mid     out
    xin   n     0.15  0.13   1      mid     in      vss
    xon   n     0.6   0.13   3      vss     mid     out
}

# Channel tracks from the top. A PMOS terminal and an NMOS terminal on one
# column reach their tracks from opposite sides, so where their nets differ
# the PMOS net's track lies higher. q and qb have three tracks between them,
# d and db two, because each pair swings in opposite directions and their
# coupling counts twice. q sits at the top and qb low, so that the PMOS
# columns of q and the NMOS columns of qb stay short beside their
# complements. en lies beside setb rather than db, which moves while en
# falls.
set latch_tracks  {q resetb d dn qb db setb en}
set buffer_tracks {outn outp inp inn}
set enable_tracks {in mid out}

# Port tracks run to the cell's left edge, or the right one. The latch's
# ports run on metal 3 and its inner nets on metal 1, which keeps the long
# wires of the counter's outputs apart.
set latch_ports  {q left qb left en left d left db left}
set buffer_ports {inp left inn right}
set enable_ports {in left out right}
set latch_upper  {q qb en d db}
set buffer_upper {}
set enable_upper {}

# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

set pitch        0.65   ;# column pitch, wide enough to part the q and qb columns
set track_pitch  0.52   ;# 0.22 um metal-1 tracks
set margin       0.8    ;# cell edge to column 0
set row_gap      0.3    ;# between stacked cells
set gap_half     2.2    ;# counter A or B edge to the axis of symmetry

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

proc column_m2 {x y0 y1} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y0, $y1) - 0.15}] \
        [expr {$x + 0.1}] [expr {max($y0, $y1) + 0.15}]
}

# a metal-2 column through every via point given
proc column_span {x args} {
    column_m2 $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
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

# -----------------------------------------------------------------------------
# Kit devices
# -----------------------------------------------------------------------------
# The generator's via stacks and labels are turned off for metal-1 wiring.
# Gate contacts face the channel: below the PMOS, above the NMOS. Contact
# positions depend on w, so they are read back from the written cell.

set device_cells [dict create]

proc rects_of {file layer} {
    set rects {}
    set section ""
    set stream [open $file]
    foreach line [split [read $stream] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {$section eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            lappend rects [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
                               [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        }
    }
    close $stream
    return $rects
}

proc device_cell {type w l} {
    global device_cells magdir
    set key $type/$w/$l
    if {[dict exists $device_cells $key]} {
        return [dict get $device_cells $key]
    }
    if {$type eq "p"} {
        set generator sg13_lv_pmos
        set sides {topc 0 botc 1}
        set contact pdiffc
    } else {
        set generator sg13_lv_nmos
        set sides {topc 1 botc 0}
        set contact ndiffc
    }
    set params [dict merge [sg13g2::${generator}_defaults] \
                    [list w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0 doports 0] $sides]
    set params [sg13g2::${generator}_check $params]
    set cell [magic::gencell_makecell sg13g2::$generator {*}$params]
    cellname filepath $cell $magdir
    load $cell
    save
    set file [file join $magdir $cell.mag]
    set contacts [lsort -real -index 0 [rects_of $file $contact]]
    set pad [lindex [rects_of $file polycont] 0]
    if {[llength $contacts] != 2 || $pad eq ""} {
        error "device $key: unexpected generator output in $file"
    }
    lassign [lindex $contacts 0] left_x0 contact_y0 left_x1 contact_y1
    lassign [lindex $contacts 1] right_x0 - right_x1 -
    set geometry [dict create cell $cell \
        left [list [expr {$left_x0 - 0.05}] [expr {$left_x1 + 0.05}]] \
        right [list [expr {$right_x0 - 0.05}] [expr {$right_x1 + 0.05}]] \
        contact [list $contact_y0 $contact_y1] \
        pad [list [lindex $pad 1] [lindex $pad 3]]]
    dict set device_cells $key $geometry
    return $geometry
}

# -----------------------------------------------------------------------------
# One cell: rails and taps, NMOS row, channel, PMOS row
# -----------------------------------------------------------------------------
# Returns the cell's width, height, track heights and the via points of its
# metal-2 columns, in the cell's own coordinates.

proc build_cell {name devices tracks ports upper {vdd_floor 0.0}} {
    global pitch track_pitch margin

    # devices and the nets on each column
    set columns [dict create]
    set placed {}
    set last_column 0
    foreach {device type w l column left gate right} $devices {
        set geometry [device_cell $type $w $l]
        lappend placed [list $device $type $column $geometry]
        foreach offset {-1 0 1} net [list $left $gate $right] side {left gate right} {
            set c [expr {$column + $offset}]
            set last_column [expr {max($last_column, $c)}]
            set key [list $type $c]
            if {[dict exists $columns $key net] && [dict get $columns $key net] ne $net} {
                error "$name: column $c of row $type holds [dict get $columns $key net] and $net"
            }
            dict set columns $key net $net
            if {$side eq "gate"} {
                dict set columns $key gate $geometry
            } else {
                # the device's contact on this column, left or right of it
                set contacts {}
                if {[dict exists $columns $key contacts]} {
                    set contacts [dict get $columns $key contacts]
                }
                lappend contacts [list $side $column $geometry]
                dict set columns $key contacts $contacts
            }
        }
    }
    set width [expr {2 * $margin + $last_column * $pitch}]

    # Heights. Each row lines its contacts up on the channel side, so that
    # the gates of narrow devices sit as close to the tracks as wide ones.
    set nmos_height 0.0
    set pmos_height 0.0
    set pmos_reach 0.0
    foreach item $placed {
        lassign $item device type column geometry
        lassign [dict get $geometry contact] c0 c1
        lassign [dict get $geometry pad] p0 p1
        if {$type eq "n"} {
            set nmos_height [expr {max($nmos_height, $c1 - $c0)}]
        } else {
            set pmos_height [expr {max($pmos_height, $c1 - $c0)}]
            set pmos_reach [expr {max($pmos_reach, $c0 - ($p1 - 0.36))}]
        }
    }
    set nmos_edge [expr {1.0 + $nmos_height}]
    set nmos_top 0.0
    foreach item $placed {
        lassign $item device type column geometry
        lassign [dict get $geometry contact] c0 c1
        lassign [dict get $geometry pad] p0 p1
        if {$type eq "n"} {
            set nmos_top [expr {max($nmos_top, $nmos_edge - $c1 + $p0 + 0.36)}]
        }
    }
    set track_count [llength $tracks]
    set track_bottom [expr {$nmos_top + 0.33}]
    set track_y [dict create]
    foreach net $tracks k [lrange {0 1 2 3 4 5 6 7 8 9} 0 [expr {$track_count - 1}]] {
        dict set track_y $net [expr {$track_bottom + ($track_count - 1 - $k) * $track_pitch}]
    }
    set track_top [expr {$track_bottom + ($track_count - 1) * $track_pitch}]
    set pmos_edge [expr {$track_top + 0.33 + $pmos_reach}]
    set pmos_top [expr {$pmos_edge + $pmos_height}]
    set vdd_y0 [expr {max($pmos_top + 0.55, $vdd_floor)}]
    set height [expr {$vdd_y0 + 0.8}]

    load $name
    box values 0 0 0 0

    # devices
    set lowest_pdiff [expr {$pmos_edge - 0.07}]
    foreach item $placed {
        lassign $item device type column geometry
        lassign [dict get $geometry contact] c0 c1
        set x [expr {$margin + $column * $pitch}]
        if {$type eq "n"} {
            set y [expr {$nmos_edge - $c1}]
        } else {
            set y [expr {$pmos_edge - $c0}]
        }
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        getcell [dict get $geometry cell] child 0 0 parent [snap $x]um [snap $y]um
    }

    # rails and taps
    rect metal1 0 0 $width 0.5
    rect psd 0.3 0.07 [expr {$width - 0.3}] 0.43
    rect psc 0.4 0.17 [expr {$width - 0.4}] 0.33
    rect metal1 0 $vdd_y0 $width [expr {$vdd_y0 + 0.5}]
    rect nsd 0.3 [expr {$vdd_y0 + 0.07}] [expr {$width - 0.3}] [expr {$vdd_y0 + 0.43}]
    rect nsc 0.4 [expr {$vdd_y0 + 0.17}] [expr {$width - 0.4}] [expr {$vdd_y0 + 0.33}]
    rect nwell 0 [expr {$lowest_pdiff - 0.31}] $width $height

    # contact columns and gates: jumpers, rail straps and via landings
    set vias [dict create]
    dict for {key info} $columns {
        lassign $key type c
        set net [dict get $info net]
        set x [expr {$margin + $c * $pitch}]
        set other [expr {$type eq "p" ? "n" : "p"}]
        set direct [expr {[dict exists $columns [list $other $c] net] &&
                          [dict get $columns [list $other $c] net] eq $net}]
        set rail [expr {($type eq "p" && $net eq "vdd") || ($type eq "n" && $net eq "vss")}]
        if {[dict exists $info gate]} {
            lassign [dict get [dict get $info gate] contact] c0 c1
            lassign [dict get [dict get $info gate] pad] p0 p1
            # landing grows away from the diffusion to the minimum metal-1 area
            if {$type eq "n"} {
                set y0 [expr {$nmos_edge - $c1 + $p0}]
                set y1 [expr {$y0 + 0.36}]
                set via_y [expr {$y0 + 0.145}]
            } else {
                set y1 [expr {$pmos_edge - $c0 + $p1}]
                set y0 [expr {$y1 - 0.36}]
                set via_y [expr {$y1 - 0.145}]
            }
            rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
            dict set vias $key [list $net $via_y]
            continue
        }
        # strips of the contacts on this column and their common height
        set x0 [expr {$x - 0.13}]
        set x1 [expr {$x + 0.13}]
        set landing_x0 [expr {$x - 0.15}]
        set landing_x1 [expr {$x + 0.15}]
        set ya -1e9
        set yb 1e9
        foreach contact [dict get $info contacts] {
            lassign $contact side column geometry
            lassign [dict get $geometry $side] s0 s1
            lassign [dict get $geometry contact] c0 c1
            set base [expr {$margin + $column * $pitch}]
            set x0 [expr {min($x0, $base + $s0)}]
            set x1 [expr {max($x1, $base + $s1)}]
            if {$side eq "right"} {
                set landing_x0 [expr {min($landing_x0, $base + $s1)}]
            } else {
                set landing_x1 [expr {max($landing_x1, $base + $s0)}]
            }
            if {$type eq "n"} {
                set ya [expr {max($ya, $nmos_edge - ($c1 - $c0))}]
                set yb [expr {min($yb, $nmos_edge)}]
            } else {
                set ya [expr {max($ya, $pmos_edge)}]
                set yb [expr {min($yb, $pmos_edge + $c1 - $c0)}]
            }
        }
        rect metal1 $x0 $ya $x1 $yb

        # a rail column is one block over its strips, which leaves no notch
        if {$rail} {
            if {$type eq "n"} {
                rect metal1 $x0 0.25 $x1 $yb
            } else {
                rect metal1 $x0 $ya $x1 [expr {$vdd_y0 + 0.25}]
            }
        }
        if {!$rail || $direct} {
            set y [expr {($ya + $yb) / 2}]
            # the landing meets both strips, so a taller strip leaves no notch
            rect metal1 $landing_x0 [expr {$y - 0.15}] $landing_x1 [expr {$y + 0.15}]
            dict set vias $key [list $net $y]
        }
    }

    # nets that stay on one column need no track
    set net_columns [dict create]
    dict for {key via} $vias {
        dict set net_columns [lindex $via 0] [lindex $key 1] 1
    }

    # metal-2 columns to the tracks, or straight across where both rows agree
    set track_x [dict create]
    for {set c 0} {$c <= $last_column} {incr c} {
        set x [expr {$margin + $c * $pitch}]
        set top ""
        set bottom ""
        if {[dict exists $vias [list p $c]]} {
            set top [dict get $vias [list p $c]]
        }
        if {[dict exists $vias [list n $c]]} {
            set bottom [dict get $vias [list n $c]]
        }
        if {$top ne "" && $bottom ne "" && [lindex $top 0] eq [lindex $bottom 0]} {
            set net [lindex $top 0]
            via1 $x [lindex $top 1]
            via1 $x [lindex $bottom 1]
            column_m2 $x [lindex $bottom 1] [lindex $top 1]
            if {[dict exists $track_y $net]} {
                if {$net in $upper} {
                    via2 $x [dict get $track_y $net]
                } else {
                    via1 $x [dict get $track_y $net]
                }
                dict lappend track_x $net $x
            }
            continue
        }
        set reach_top ""
        foreach end [list $top $bottom] row {p n} {
            if {$end eq ""} {
                continue
            }
            lassign $end net y
            if {![dict exists $track_y $net]} {
                if {[dict size [dict get $net_columns $net]] > 1 || [dict exists $ports $net]} {
                    error "$name: net $net needs a track"
                }
                continue
            }
            set ty [dict get $track_y $net]
            via1 $x $y
            if {$net in $upper} {
                via2 $x $ty
            } else {
                via1 $x $ty
            }
            column_m2 $x $y $ty
            dict lappend track_x $net $x
            if {$row eq "p"} {
                set reach_top $ty
            } elseif {$reach_top ne "" && $ty + 0.15 + 0.21 > $reach_top - 0.15} {
                error "$name: column $c, track of $net overlaps the PMOS column above"
            }
        }
    }

    # tracks
    dict for {net y} $track_y {
        if {![dict exists $track_x $net]} {
            error "$name: track $net reaches no column"
        }
        set xs [lsort -real [dict get $track_x $net]]
        set x0 [expr {[lindex $xs 0] - 0.15}]
        set x1 [expr {[lindex $xs end] + 0.15}]
        if {[dict exists $ports $net]} {
            if {[dict get $ports $net] eq "left"} {
                set x0 0
            } else {
                set x1 $width
            }
        }
        if {$net in $upper} {
            track_m3 $x0 $x1 $y
        } else {
            track_m1 $x0 $x1 $y
        }
    }

    return [dict create width $width height $height track_y $track_y vias $vias \
                vdd_y0 $vdd_y0]
}

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

# every kit device first, so that no cell is left half drawn
foreach {device type w l column left gate right} [concat $latch_devices $buffer_devices] {
    device_cell $type $w $l
}

set latch [build_cell gated_latch $latch_devices $latch_tracks $latch_ports $latch_upper]
set buffer [build_cell cc_buffer $buffer_devices $buffer_tracks $buffer_ports $buffer_upper]

# the enable buffers share the latch's rails, so they sit in its row
set enable [build_cell enable_buffer $enable_devices $enable_tracks $enable_ports \
                $enable_upper [dict get $latch vdd_y0]]
if {abs([dict get $enable height] - [dict get $latch height]) > 1e-6} {
    error "enable buffer and latch differ in height"
}

# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------
# The buffer sits on the axis with its column 4 at x = 0. Counter B is placed
# right of the axis and counter A is its mirror image, bit 1 lowest. The
# cross connections run on metal-2 columns in the gap between them.

load counter_core
box values 0 0 0 0

set latch_width  [dict get $latch width]
set latch_height [dict get $latch height]
set buffer_width [dict get $buffer width]
set row_pitch    [expr {$latch_height + $row_gap}]
set buffer_x     [expr {-($margin + 4 * $pitch)}]
set enable_width [dict get $enable width]
set half_width   [expr {$gap_half + $enable_width + $latch_width}]

# Counter edge for each bit. Bit 2 stands further out, with its enable
# buffers between it and the gap.
proc edge {bit} {
    global gap_half enable_width
    return [expr {$bit == 2 ? $gap_half + $enable_width : $gap_half}]
}

proc row_y {bit} {
    global buffer row_pitch row_gap
    return [expr {[dict get $buffer height] + $row_gap + ($bit - 1) * $row_pitch}]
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

# Buffer outputs rise on metal 3 from their own columns to the bit-1
# enables, which are the lowest tracks, so the risers cross no other wire.
set rise_y [lindex [dict get [dict get $buffer vias] {p 2}] 1]
foreach side {-1 1} {
    set x [expr {$side * 2 * $pitch}]
    via2 $x $rise_y
    rect metal3 [expr {$x - 0.11}] [expr {$rise_y - 0.15}] [expr {$x + 0.11}] [expr {[track 1 en] + 0.11}]
}

# Bit-2 enable buffers: qb1 and qbb1 come in on metal 1 from their gap
# columns, and each output steps up to metal 3 beside the latch's edge.
set enable_in_y [expr {[row_y 2] + [dict get [dict get $enable track_y] in]}]
set enable_out_y [expr {[row_y 2] + [dict get [dict get $enable track_y] out]}]
if {abs($enable_in_y - [track 2 d]) < 0.45} {
    error "enable buffer input meets the d crossing of bit 2"
}
foreach side {-1 1} {
    set x_column [expr {$side * $pitch}]
    track_m1 [expr {$side * $gap_half}] [expr {$x_column - $side * 0.15}] $enable_in_y
    via1 $x_column $enable_in_y
    set x_jog [expr {$side * ($gap_half + $enable_width - 0.3)}]
    via1 $x_jog $enable_out_y
    column_m2 $x_jog $enable_out_y [track 2 en]
    via2 $x_jog [track 2 en]
    track_m3 [expr {$x_jog - $side * 0.15}] [expr {$side * [edge 2]}] [track 2 en]
}

# gap columns: A output, B outputs by bit parity, stack for B's d input
set x_qa   [expr {-3 * $pitch}]
set x_qab  0.0
set x_d    [expr {3 * $pitch}]
set previous_qb  [expr {-2 * $pitch}]
set previous_qbb [expr {2 * $pitch}]
for {set bit 1} {$bit <= 4} {incr bit} {
    if {$bit % 2} {
        set x_qb  [expr {-$pitch}]
        set x_qbb $pitch
    } else {
        set x_qb  [expr {-2 * $pitch}]
        set x_qbb [expr {2 * $pitch}]
    }

    # counter A stubs from the left, counter B stubs from the right; bit 2
    # takes its enables from the enable buffers
    set stubs_a [list q $x_qa qb $x_qab d $x_qbb db $x_qb]
    set stubs_b [list q $x_qb qb $x_qbb db $x_qab]
    if {$bit != 2} {
        lappend stubs_a en $previous_qb
        lappend stubs_b en $previous_qbb
    }
    set x_edge [edge $bit]
    foreach {net x} $stubs_a {
        track_m3 -$x_edge [expr {$x + 0.15}] [track $bit $net]
        if {$bit != 1 || $net ne "en"} {
            via2 $x [track $bit $net]
        }
    }
    foreach {net x} $stubs_b {
        track_m3 [expr {$x - 0.15}] $x_edge [track $bit $net]
        if {$bit != 1 || $net ne "en"} {
            via2 $x [track $bit $net]
        }
    }

    # B's d input drops to metal 1 to cross A's d stub on its way to qa
    set y_d [track $bit d]
    track_m3 [expr {$x_d - 0.15}] $x_edge $y_d
    via2 $x_d $y_d
    rect metal2 [expr {$x_d - 0.15}] [expr {$y_d - 0.25}] [expr {$x_d + 0.15}] [expr {$y_d + 0.25}]
    via1 $x_d $y_d
    track_m1 [expr {$x_qa - 0.15}] [expr {$x_d + 0.15}] $y_d
    via1 $x_qa $y_d

    # columns; qb and qbb rise to the next bit's enables
    set top_qb  [track $bit q]
    set top_qbb [track $bit qb]
    if {$bit == 1} {
        set top_qb  $enable_in_y
        set top_qbb $enable_in_y
    } elseif {$bit < 4} {
        set top_qb  [track [expr {$bit + 1}] en]
        set top_qbb [track [expr {$bit + 1}] en]
    }
    column_span $x_qa  $y_d [track $bit q]
    column_span $x_qab [track $bit db] [track $bit qb]
    column_span $x_qb  [track $bit db] [track $bit q] $top_qb
    column_span $x_qbb $y_d [track $bit qb] $top_qbb

    # output ports on their columns
    foreach {port x net} [list qa $x_qa q qab $x_qab qb qb $x_qb q qbb $x_qbb qb] {
        set y [track $bit $net]
        port_label $port$bit metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] \
            [expr {$x + 0.1}] [expr {$y + 0.15}] output signal
    }

    set previous_qb $x_qb
    set previous_qbb $x_qbb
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
set buffer_tracks_y [dict get $buffer track_y]
set y [dict get $buffer_tracks_y inp]
port_label phip metal1 [expr {$buffer_x - 0.6}] [expr {$y - 0.15}] \
    [expr {$buffer_x + 0.4}] [expr {$y + 0.15}] input signal
set y [dict get $buffer_tracks_y inn]
port_label phin metal1 [expr {$buffer_x + $buffer_width - 0.4}] [expr {$y - 0.15}] \
    [expr {$buffer_x + $buffer_width + 0.6}] [expr {$y + 0.15}] input signal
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
