#=============================================================================
# munas_integrator.tcl  Integrator and OTA layout, Magic batch script
#=============================================================================

#-----------------------------------------------------------------------------
# sizes under study
#-----------------------------------------------------------------------------
set chp_units    16
set rhp_length   215.0
set ci_frac      15.44

#-----------------------------------------------------------------------------
# fixed sizes
#-----------------------------------------------------------------------------
set unit_side    15.66
set rhp_segments 4
set rp_length    130.0
set rp_segments  3
set rn_length    90.0
set rn_segments  2
set track_pitch  0.7
set riser_pitch  0.8

drc off
snap internal

#=============================================================================
# drawing primitives
#=============================================================================
proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contacts with their metal pads; pads first, since a later layer would not
# replace a contact but a contact replaces what lies under it
proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    square mcon $x $y 0.17
}
proc via1 {x y {wide x}} {
    if {$wide eq "x"} { set dx 0.16; set dy 0.13 } else { set dx 0.13; set dy 0.16 }
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    square via1 $x $y 0.26
}
proc via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    square via2 $x $y 0.28
}
proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

# bounding box of some layers of a generated cell, in um
proc extent {cell layers} {
    global editing
    load $cell
    box values -3000um -3000um 3000um 3000um
    select clear
    select area $layers
    set found [select bbox]
    select clear
    load $editing
    return [lmap value $found {expr {$value * 0.005}}]
}

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

#=============================================================================
# connection lists, filled while drawing and wired at the end
#=============================================================================
# lower channel: {net x y} for a metal3 riser from a via2 at (x, y) up to
# the net's track; upper channel: {net x y layer} for a line that comes down
set risers {}
set drops  {}

proc riser {net x y} {
    global risers
    via2 $x $y
    lappend risers [list $net $x $y]
}
proc drop {net x y layer} {
    global drops
    lappend drops [list $net $x $y $layer]
}

#=============================================================================
# device row
#=============================================================================
# Devices stand in one row below a channel of metal2 tracks; the row is
# filled from left to right around the columns that are kept free.
set row_x      0.0
set keep_out   {}
set row_top    0.0

proc claim {width} {
    global row_x keep_out
    foreach range $keep_out {
        lassign $range left right
        if {$row_x + $width > $left && $row_x < $right} { set row_x $right }
    }
    set start $row_x
    set row_x [expr {$row_x + $width}]
    return $start
}

# generated cells, one for each distinct set of parameters
set generated [dict create]
proc generate {device args} {
    global generated
    set key [list $device {*}$args]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$device {*}$args]
    }
    return [dict get $generated $key]
}

proc first_seen {items} {
    set found {}
    foreach item $items { if {$item ni $found} { lappend found $item } }
    return $found
}

proc mos_cell {model w l gates} {
    set nets [first_seen [lsearch -all -inline -not -exact $gates -]]
    set split [expr {[llength $nets] > 1}]
    return [generate $model w $w l $l nf [llength $gates] guard 1 topc 1 botc $split]
}

proc ring_of {model cell} {
    return [extent $cell [expr {[string match *pfet* $model] ? "nsd" : "psd"}]]
}

# One MOS generator cell with its lower left guard ring corner at (x0, y0).
# cols holds the net of every diffusion column and gates the net of every
# finger, "-" for a dummy tied to its outer column. Risers of the gates sit
# left of the guard ring, those of the straps and the body tap right of it,
# unless strap_to gives each strap the place of a riser already drawn.
proc mos {model w l cols gates x0 y0 {strap_to {}}} {
    global riser_pitch
    set nf [llength $gates]
    set gate_nets [first_seen [lsearch -all -inline -not -exact $gates -]]
    set cell [mos_cell $model $w $l $gates]
    if {[string match *pfet* $model]} {
        set diff [extent $cell pdiff]
        set contact 0.32
        set body vdd
    } else {
        set diff [extent $cell ndiff]
        set contact 0.275
        set body vss
    }
    lassign $diff dx1 dy1 dx2 dy2
    lassign [ring_of $model $cell] rx1 ry1 rx2 ry2
    set ox [expr {$x0 - $rx1}]
    set oy [expr {$y0 - $ry1}]
    place $cell $ox $oy
    set dx1 [expr {$dx1 + $ox}]; set dx2 [expr {$dx2 + $ox}]
    set dy1 [expr {$dy1 + $oy}]; set dy2 [expr {$dy2 + $oy}]
    set rx1 [expr {$rx1 + $ox}]; set rx2 [expr {$rx2 + $ox}]
    set ry1 [expr {$ry1 + $oy}]; set ry2 [expr {$ry2 + $oy}]
    set pitch [expr {($dx2 - $dx1 - 0.29) / $nf}]
    set column {}
    for {set k 0} {$k <= $nf} {incr k} { lappend column [expr {$dx1 + 0.145 + $k * $pitch}] }
    set finger {}
    for {set k 0} {$k < $nf} {incr k} { lappend finger [expr {$dx1 + 0.145 + ($k + 0.5) * $pitch}] }

    global row_top
    set row_top [expr {max($row_top, $ry2)}]

    # The body tap goes below the ring, because a strap of a 1 um wide
    # device runs just above the ring's lower edge.
    set tap_x [expr {$rx2 - 0.085}]
    set tap_y [expr {$ry1 + 0.085}]
    mcon $tap_x $tap_y
    rect metal1 [expr {$tap_x - 0.13}] $tap_y [expr {$tap_x + 0.13}] [expr {$tap_y - 0.5}]
    via1 $tap_x [expr {$tap_y - 0.5}] y
    riser $body $tap_x [expr {$tap_y - 0.5}]

    # source and drain straps
    set nets [first_seen $cols]
    set count [llength $nets]
    set height [expr {$dy2 - $dy1}]
    set i 0
    set strap_x {}
    foreach net $nets {
        set y [expr {$dy1 + ($i + 0.5) * $height / $count}]
        set x_riser [expr {$tap_x + ($i + 1) * $riser_pitch}]
        if {$strap_to ne ""} { lassign [lindex $strap_to $i] x_riser y }
        lappend strap_x [list $x_riser $y]
        set own [lsearch -all -exact $cols $net]
        rect metal2 [expr {min($x_riser, [lindex $column [lindex $own 0]] - 0.13)}] [expr {$y - 0.13}] \
                    [expr {max($x_riser, [lindex $column [lindex $own end]] + 0.13)}] [expr {$y + 0.13}]
        foreach k [lsearch -all -exact $cols $net] {
            set x [lindex $column $k]
            via1 $x $y y
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {min(max($y, $dy1 + 0.2), $dy2 - 0.2)}]
        }
        riser $net $x_riser $y
        incr i
    }

    # gate bars: the first net over the top contacts, a second one under
    # the bottom contacts
    set i 0
    foreach net $gate_nets {
        set y [expr {$i == 0 ? $dy2 + $contact : $dy1 - $contact}]
        set x_riser [expr {$rx1 - 0.6 - $i * $riser_pitch}]
        set fingers [lsearch -all -exact $gates $net]
        rect metal2 $x_riser [expr {$y - 0.13}] [expr {[lindex $finger [lindex $fingers end]] + 0.16}] [expr {$y + 0.13}]
        foreach k $fingers { via1 [lindex $finger $k] $y x }
        riser $net $x_riser $y
        incr i
    }

    # dummies tied to their outer column
    foreach k [lsearch -all -exact $gates -] {
        set x [lindex $column [expr {$k == 0 ? 0 : $nf}]]
        set centre [lindex $finger $k]
        rect metal1 [expr {min($x - 0.115, $centre)}] [expr {$dy2 - 0.3}] \
                    [expr {max($x + 0.115, $centre)}] [expr {$dy2 + $contact + 0.115}]
    }
    return $strap_x
}

# guard ring width and riser places left and right of it
proc slot_width {model w l cols gates} {
    lassign [ring_of $model [mos_cell $model $w $l $gates]] x1 y1 x2 y2
    set left  [llength [first_seen [lsearch -all -inline -not -exact $gates -]]]
    set right [expr {[llength [first_seen $cols]] + 1}]
    return [list [expr {$x2 - $x1}] $left $right]
}

# a device alone in its slot
proc device {model w l cols gates} {
    global riser_pitch
    lassign [slot_width $model $w $l $cols $gates] ring left right
    set x [claim [expr {$ring + ($left + $right) * $riser_pitch - 0.285}]]
    mos $model $w $l $cols $gates [expr {$x + 0.2 + $left * $riser_pitch}] 0.0
}

# transmission gate: NMOS and PMOS side by side, the PMOS straps taken back
# in line to the NMOS risers
proc gate_pair {a b n_gate p_gate n_width p_width} {
    global riser_pitch
    set nmos sky130_fd_pr__nfet_01v8_lvt
    set pmos sky130_fd_pr__pfet_01v8_lvt
    lassign [slot_width $nmos $n_width 0.15 [list $a $b] [list $n_gate]] ring_n left right
    lassign [slot_width $pmos $p_width 0.35 [list $a $b] [list $p_gate]] ring_p
    set n_slot [expr {$ring_n + ($left + $right) * $riser_pitch - 0.285}]
    set x [claim [expr {$n_slot + $ring_p + 3 * $riser_pitch - 0.285}]]
    set shared [mos $nmos $n_width 0.15 [list $a $b] [list $n_gate] [expr {$x + 0.2 + $left * $riser_pitch}] 0.0]
    mos $pmos $p_width 0.35 [list $a $b] [list $p_gate] [expr {$x + $n_slot + 0.2 + $riser_pitch}] 0.0 $shared
}

# kit inverter with a tap cell on its left
proc inverter {in out} {
    global riser_pitch
    set x [claim 5.44]
    set y 0.6
    set tap [expr {$x + 1.1}]
    set cell [expr {$tap + 0.46}]
    place sky130_fd_sc_hd__tapvpwrvgnd_1 $tap $y
    place sky130_fd_sc_hd__inv_1 $cell $y

    set y_pin [expr {$y + 1.195}]
    set x_in  [expr {$tap - 0.7}]
    set x_out [expr {$cell + 1.38 + 0.5}]
    set x_vss [expr {$x_out + $riser_pitch}]
    set x_vdd [expr {$x_vss + $riser_pitch}]

    foreach pin {0.485 0.935} x_riser [list $x_in $x_out] net [list $in $out] {
        set x_pin [expr {$cell + $pin}]
        rect metal1 [expr {$x_pin - 0.13}] [expr {$y_pin - 0.18}] [expr {$x_pin + 0.13}] [expr {$y_pin + 0.35}]
        square mcon $x_pin $y_pin 0.17
        via1 $x_pin [expr {$y_pin + 0.35}] y
        rect metal2 $x_pin [expr {$y_pin + 0.22}] $x_riser [expr {$y_pin + 0.48}]
        riser $net $x_riser [expr {$y_pin + 0.35}]
    }

    # rails out to their risers
    rect metal1 [expr {$cell + 1.3}] [expr {$y - 0.24}] [expr {$x_vss + 0.2}] [expr {$y + 0.24}]
    rect metal1 [expr {$cell + 1.3}] [expr {$y + 2.48}] [expr {$x_vdd + 0.2}] [expr {$y + 2.96}]
    via1 $x_vss $y y
    riser vss $x_vss $y
    via1 $x_vdd [expr {$y + 2.72}] y
    riser vdd $x_vdd [expr {$y + 2.72}]
}

#=============================================================================
# passive devices above the upper channel
#=============================================================================
# Long resistor as straight segments of one generator cell, joined in series
# by metal1 at alternate ends. Returns its width.
proc resistor {device w length segments a b x0 y0} {
    global riser_pitch
    set cell [generate $device w $w l [expr {$length / $segments}] nx $segments guard 1]
    lassign [extent $cell xpc] cx1 cy1 cx2 cy2
    lassign [extent $cell psd] rx1 ry1 rx2 ry2
    set ox [expr {$x0 + 2.4 - $rx1}]
    set oy [expr {$y0 - $ry1}]
    place $cell $ox $oy
    set cx1 [expr {$cx1 + $ox}]; set cx2 [expr {$cx2 + $ox}]
    set cy1 [expr {$cy1 + $oy}]; set cy2 [expr {$cy2 + $oy}]
    set rx1 [expr {$rx1 + $ox}]; set rx2 [expr {$rx2 + $ox}]
    set ry1 [expr {$ry1 + $oy}]
    set step [expr {$segments > 1 ? ($cx2 - $cx1 - $w) / ($segments - 1) : 0}]
    set segment {}
    for {set k 0} {$k < $segments} {incr k} { lappend segment [expr {$cx1 + $w / 2.0 + $k * $step}] }
    set upper [expr {$cy2 - 1.08}]
    set lower [expr {$cy1 + 1.08}]

    # series joints
    for {set k 0} {$k < $segments - 1} {incr k} {
        set y [expr {$k % 2 == 0 ? $upper : $lower}]
        rect metal1 [lindex $segment $k] [expr {$y - 0.4}] [lindex $segment $k+1] [expr {$y + 0.4}]
    }

    # ends out to the left, down to the channel
    set end [expr {$segments % 2 == 1 ? $upper : $lower}]
    foreach net [list $a $b] x [list [lindex $segment 0] [lindex $segment end]] \
            y [list [expr {$lower - 0.5}] [expr {$end + 0.5}]] index {0 1} {
        set x_drop [expr {$rx1 - 0.6 - $index * $riser_pitch}]
        via1 $x $y x
        rect metal2 $x_drop [expr {$y - 0.13}] $x [expr {$y + 0.13}]
        via2 $x_drop $y
        drop $net $x_drop $y metal3
    }

    # guard ring to vss
    set tap_x [expr {$rx2 - 0.085}]
    set tap_y [expr {$ry1 + 0.085}]
    mcon $tap_x $tap_y
    rect metal1 [expr {$tap_x - 0.13}] $tap_y [expr {$tap_x + 0.13}] [expr {$tap_y + 0.5}]
    via1 $tap_x [expr {$tap_y + 0.5}] y
    via2 $tap_x [expr {$tap_y + 0.5}]
    drop vss $tap_x [expr {$tap_y + 0.5}] metal3
    return [expr {$rx2 - $x0 + 1.0}]
}

# MIM array. rows lists the rows from the bottom, each a list of units
# {top bottom side} or "dummy". Top plates (metal4) leave to the left and
# bottom plates (metal3) to the right, each on a line of its own in the gap
# beside it, ordered so that no stub crosses another line; the lines come
# down to the upper channel. A column holding one net shares one line.
# Dummies have both plates on vss and are joined through the ring they
# form. Returns the width.
proc cap_array {rows x0 y0} {
    global riser_pitch unit_side
    set unit [generate sky130_fd_pr__cap_mim_m3_1 w $unit_side l $unit_side]
    lassign [extent $unit metal3] ux1 uy1 ux2 uy2
    set plate_w [expr {$ux2 - $ux1}]
    set plate_h [expr {$uy2 - $uy1}]
    set row_pitch [expr {$plate_h + 1.6}]
    set nrows [llength $rows]
    set ncols 0
    foreach row $rows { set ncols [expr {max($ncols, [llength $row])}] }

    # lines of every gap, gap g lying right of column g
    set lines [dict create]
    for {set g -1} {$g < $ncols} {incr g} {
        foreach layer {metal3 metal4} column [list $g [expr {$g + 1}]] plate {1 0} {
            set found {}
            for {set r 0} {$r < $nrows} {incr r} {
                set one [lindex $rows $r $column]
                if {$column >= 0 && [llength $one] == 3} { lappend found [list [lindex $one $plate] $r] }
            }
            if {[llength [first_seen [lmap item $found {lindex $item 0}]]] == 1} {
                set found [list [lindex $found end]]
            }
            dict set lines $g $layer $found
        }
    }

    # columns and line positions
    set x $x0
    set column_x {}
    set line_x [dict create]
    for {set g -1} {$g < $ncols} {incr g} {
        set on3 [dict get $lines $g metal3]
        set on4 [dict get $lines $g metal4]
        set count [expr {[llength $on3] + [llength $on4]}]
        set width [expr {$count > 0 ? $count * $riser_pitch + 1.0 : 1.6}]
        # A metal3 line keeps 1.34 um from the MIM top plate of the next
        # column (capm.11), which sits only 0.2 um inside its bottom plate.
        if {[llength $on3] > 0} {
            set width [expr {max($width, 0.7 + [llength $on3] * $riser_pitch + 0.6)}]
        }
        set i 0
        foreach item $on3 { dict set line_x $g metal3 [lindex $item 0] [lindex $item 1] [expr {$x + 0.7 + $i * $riser_pitch}]; incr i }
        set i 0
        foreach item $on4 { dict set line_x $g metal4 [lindex $item 0] [lindex $item 1] [expr {$x + $width - 0.7 - $i * $riser_pitch}]; incr i }
        set x [expr {$x + $width}]
        if {$g + 1 < $ncols} {
            lappend column_x [expr {$x + $plate_w / 2.0}]
            set x [expr {$x + $plate_w}]
        }
    }

    # units
    for {set r 0} {$r < $nrows} {incr r} {
        set yc [expr {$y0 + $plate_h / 2.0 + $r * $row_pitch}]
        for {set c 0} {$c < [llength [lindex $rows $r]]} {incr c} {
            set one [lindex $rows $r $c]
            set xc [lindex $column_x $c]
            set side [expr {$one eq "dummy" ? $unit_side : [lindex $one 2]}]
            set cell [generate sky130_fd_pr__cap_mim_m3_1 w $side l $side]
            lassign [extent $cell metal3] px1 py1 px2 py2
            lassign [extent $cell mimcc] tx1 ty1 tx2 ty2
            lassign [extent $cell via3] vx1 vy1 vx2 vy2
            set ox [expr {$xc - ($px1 + $px2) / 2.0}]
            set oy [expr {$yc - ($py1 + $py2) / 2.0}]
            place $cell $ox $oy
            if {$one eq "dummy"} {
                rect metal4 [expr {$tx2 + $ox - 0.5}] [expr {$yc - 0.5}] [expr {$vx2 + $ox}] [expr {$yc + 0.5}]
                set above [lindex $rows $r+1 $c]
                if {($c == 0 || $c == [llength [lindex $rows $r]] - 1) && $above eq "dummy"} {
                    rect metal3 [expr {$xc - 1.0}] $yc [expr {$xc + 1.0}] [expr {$yc + $row_pitch}]
                }
                if {$r == $nrows - 1 && [lindex $rows $r $c+1] eq "dummy"} {
                    rect metal3 $xc [expr {$yc - 1.0}] [lindex $column_x $c+1] [expr {$yc + 1.0}]
                }
                if {$r == 0} { drop vss $xc [expr {$y0 + 0.5}] metal3 }
                continue
            }
            lassign $one top_net bottom_net
            foreach layer {metal4 metal3} net [list $top_net $bottom_net] g [list [expr {$c - 1}] $c] {
                if {[dict exists $line_x $g $layer $net $r]} {
                    set x_line [dict get $line_x $g $layer $net $r]
                } else {
                    set x_line [lindex [dict values [dict get $line_x $g $layer $net]] 0]
                }
                if {$layer eq "metal4"} {
                    rect metal4 [expr {$x_line - 0.2}] [expr {$yc - 0.25}] [expr {$tx1 + $ox + 0.6}] [expr {$yc + 0.25}]
                } else {
                    rect metal3 [expr {$px2 + $ox - 0.6}] [expr {$yc - 0.25}] [expr {$x_line + 0.2}] [expr {$yc + 0.25}]
                }
                rect $layer [expr {$x_line - 0.2}] $y0 [expr {$x_line + 0.2}] [expr {$yc + 0.25}]
            }
        }
    }

    # every line once down to the channel
    dict for {g layers} $line_x {
        dict for {layer nets} $layers {
            dict for {net places} $nets {
                dict for {r x_line} $places { drop $net $x_line $y0 $layer }
            }
        }
    }
    return [expr {$x - $x0}]
}

#=============================================================================
# upper cell: resistors and MIM arrays
#=============================================================================
set passives munas_integrator_passives
load $passives
set editing $passives
set x 0.0

# high-pass network
set x [expr {$x + [resistor sky130_fd_pr__res_high_po_0p35 0.35 $rhp_length $rhp_segments vref x $x 0.0]}]
set columns [expr {int(ceil(sqrt($chp_units)))}]
set rows {}
for {set k 0} {$k < $chp_units} {incr k} {
    if {$k % $columns == 0} { lappend rows {} }
    lset rows end end+1 [list x vin $unit_side]
}
set x [expr {$x + [cap_array $rows $x 0.0] + 2.0}]

# load capacitor and the cascode bias decoupling of the OTA
set rows [list [list [list cl vss $unit_side] [list cl vss $unit_side] [list vcn vss $unit_side]]]
set x [expr {$x + [cap_array $rows $x 0.0] + 1.0}]

# OTA bias resistors
set x [expr {$x + [resistor sky130_fd_pr__res_high_po_0p69 0.69 $rp_length $rp_segments pcx vdd $x 0.0]}]
set x [expr {$x + [resistor sky130_fd_pr__res_high_po_0p69 0.69 $rn_length $rn_segments vss ncx $x 0.0]}]

# Sampling, balance and integrating capacitors in one array inside a ring of
# dummies. The balance units sit apart with a unit tied to vss between them:
# their top plates float between reset and sample, and a coupling between
# them lifted the mean of X by 5 mV when they stood side by side in an array
# of their own. An inner dummy would float, so that unit has its own lines.
set u $unit_side
set f $ci_frac
set d dummy
set rows [list \
    [list $d $d $d $d $d $d $d $d $d] \
    [list $d [list g4 h4 $f] [list g2 h2 $u] [list ap bp $u] [list an bn $u] [list vg vout $u] [list g4 h4 $f] [list ap2 vref $u] $d] \
    [list $d [list g8 h8 $u] [list g8 h8 $f] [list g2 h2 $f] [list vg vout $f] [list g8 h8 $f] [list g8 h8 $u] [list vss vss $u] $d] \
    [list $d [list g8 h8 $u] [list g8 h8 $f] [list g4 h4 $u] [list g4 h4 $u] [list g8 h8 $f] [list g8 h8 $u] [list an2 vref $u] $d] \
    [list $d $d $d $d $d $d $d $d $d]]
set x [expr {$x + [cap_array $rows $x 0.0] + 1.0}]

# The nets at the sampling and integrating capacitors and at X come straight
# down to the lower channel, so the device row keeps their columns free.
set direct {vg vout ap bn an bp x vref}
foreach item $drops {
    lassign $item net x_drop
    if {$net in $direct} { lappend keep_out [list [expr {$x_drop - 0.7}] [expr {$x_drop + 0.7}]] }
}

# free column for the links between the two channels
set link_nets [lsort -unique [lmap item $drops {expr {[lindex $item 0] in $direct ? [continue] : [lindex $item 0]}}]]
set link_left $x
lappend keep_out [list $link_left [expr {$x + [llength $link_nets] * $riser_pitch + 2.0}]]
set keep_out [lsort -real -index 0 $keep_out]

#=============================================================================
# device row
#=============================================================================
load munas_integrator
set editing munas_integrator
set nmos sky130_fd_pr__nfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8
set nmos_sv sky130_fd_pr__nfet_01v8

# X side of both sampling capacitors
inverter sxn sxn_n
gate_pair an x sxn sxn_n 6 12
inverter srn srn_n
gate_pair an vref srn srn_n 4 8
inverter sbp sbp_n
gate_pair bp vref sbp sbp_n 6 12

# Ci units parked on vref
foreach n {8 4 2} {
    inverter n$n n${n}_n
    gate_pair g$n vref n${n}_n n$n 2 4
    gate_pair h$n vref n${n}_n n$n 1 2
}

# sampling switches of the peak capacitor and the trough bottom plate
inverter sxp sxp_n
gate_pair ap x sxp sxp_n 6 12
inverter phi2d phi2d_n
gate_pair ap vref phi2d phi2d_n 1 2
inverter sbn sbn_n
gate_pair bn vref sbn sbn_n 6 12

# balance samplers: to X in the transfer cycle, reset with the sampling pulses
inverter sxp2 sxp2_n
gate_pair ap2 x sxp2 sxp2_n 6 12
gate_pair ap2 vref sxp sxp_n 1 2
inverter sxn2 sxn2_n
gate_pair an2 x sxn2 sxn2_n 6 12
gate_pair an2 vref sxn sxn_n 1 2

#-----------------------------------------------------------------------------
# virtual ground, OTA output stage and output switches packed together
#-----------------------------------------------------------------------------
foreach n {8 4 2} {
    gate_pair g$n vg n$n n${n}_n 2 4
}
inverter phi2 phi2_n
gate_pair ap vg phi2 phi2_n 4 8
gate_pair bn vg phi2 phi2_n 4 8

# input pair, AA BB BB AA between dummies
device $nmos 4 0.5 {tail tail ic1 tail ic2 tail ic2 tail ic1 tail tail} \
    {- vref vref vg vg vg vg vref vref -}

inverter rst rst_n
gate_pair vg vout rst rst_n 2 4

# cascodes in ABBA order, dummies at both ends
device $pmos 11 0.5 {mir mir fold1 mir fold1 mir} {- vcp vcp vcp vcp}
device $pmos 11 0.5 {vout fold2 vout fold2 vout} {vcp vcp vcp vcp}
device $pmos 11 0.5 {vout fold2 vout fold2 vout} {vcp vcp vcp vcp}
device $pmos 11 0.5 {mir fold1 mir fold1 mir mir} {vcp vcp vcp vcp -}
device $nmos_sv 15 1 {mir mir sink1 mir} {- vcn vcn}
device $nmos_sv 15 1 {vout sink2 vout} {vcn vcn}
device $nmos_sv 15 1 {vout sink2 vout} {vcn vcn}
device $nmos_sv 15 1 {mir sink1 mir mir} {vcn vcn -}

foreach n {8 4 2} {
    gate_pair h$n vout n$n n${n}_n 4 8
}
gate_pair vout cl phi2_n phi2 2 4

#-----------------------------------------------------------------------------
# rest of the OTA
#-----------------------------------------------------------------------------
# folding cascodes and the output sinks
device $nmos 6 0.3 {fold1 fold1 ic1 fold1} {- pcx pcx}
device $nmos 6 0.3 {fold2 ic2 fold2} {pcx pcx}
device $nmos 6 0.3 {fold2 ic2 fold2} {pcx pcx}
device $nmos 6 0.3 {fold1 ic1 fold1 fold1} {pcx pcx -}
device $nmos_sv 6 0.75 {vss vss sink1 vss sink2 vss sink2 vss sink1 vss vss} \
    {- mir mir mir mir mir mir mir mir -}

# tail and its mirrors
device $nmos_sv 4 1 [concat vss [lrepeat 12 vss tail] vss vss] [concat - [lrepeat 24 vbn] -]
device $nmos_sv 4 1 {vss vbn vss} {vbn vbn}
device $nmos_sv 4 1 {vcp vss} {vbn}
device $nmos_sv 4 1 {vcn ncx} {vcn}

# folding sources, fingers in ABBA order between dummies
set cols {vdd vdd}
set gates {-}
for {set k 0} {$k < 36} {incr k} {
    lappend cols [expr {$k % 4 == 0 || $k % 4 == 3 ? "fold1" : "fold2"}] vdd
    lappend gates iota iota
}
lappend cols vdd
lappend gates -
device $pmos 10 2 $cols $gates

# PMOS mirrors from iota
device $pmos 10 2 {vdd iota vdd iota vdd iota vdd} {iota iota iota iota iota iota}
device $pmos 10 2 {vdd vbn vdd vbn} {iota iota iota}
device $pmos 15 2 {vdd vcn} {iota}
device $pmos 8 0.5 {vcp pcx} {vcp}

#=============================================================================
# channels
#=============================================================================
# The lower channel takes the risers of the device row, the upper one the
# lines of the passives; metal3 links in the free column join the two. The
# capacitor and X nets skip the upper channel. Tracks are metal2, nearest
# net first; supplies are wider and the capacitor nets have more room.
proc tracks {order points y0} {
    global track_pitch direct
    set quiet [lmap net $points {expr {$net in $direct || $net in {vdd vss} ? [continue] : $net}}]
    set nets [first_seen [concat [lmap net $order {expr {$net in $points ? $net : [continue]}}] [lsort $points]]]
    set y $y0
    set found [dict create]
    set previous 0.0
    foreach net $nets {
        set half [expr {$net in {vdd vss} ? 0.6 : 0.1}]
        set space [expr {$net in $quiet && $previous < 0.5 ? $track_pitch - 0.2 : 1.2}]
        set y [expr {$y + $previous + $half + $space}]
        dict set found $net [list $y $half]
        set previous [expr {$net in $quiet ? $half : $half + 0.6}]
    }
    return [list $found [expr {$y + $previous + 0.5}]]
}

set direct_drops [lmap item $drops {expr {[lindex $item 0] in $direct ? $item : [continue]}}]
set drops [lmap item $drops {expr {[lindex $item 0] in $direct ? [continue] : $item}}]
set link_nets_used [lsort -unique [lmap item $drops {lindex $item 0}]]
set lower_nets [lsort -unique [concat [lmap item $risers {lindex $item 0}] [lmap item $direct_drops {lindex $item 0}]]]
set linked [lmap net $link_nets_used {expr {$net in $lower_nets ? $net : [continue]}}]

# lower channel
set order {vss vg vout ap bn an bp x vref cl g2 g4 g8 h2 h4 h8 tail ic1 ic2 fold1 fold2 mir
           sink1 sink2 vcp vcn vbn pcx ncx iota sxp sxp_n sxn sxn_n sbp sbp_n sbn sbn_n
           srn srn_n phi2d phi2d_n phi2 phi2_n sxp2 sxp2_n sxn2 sxn2_n rst rst_n an2
           n2 n2_n n4 n4_n n8 n8_n ap2 vdd}
lassign [tracks $order $lower_nets [expr {$row_top + 1.5}]] lower upper_start
set x_link [dict create]
set i 0
foreach net $linked {
    dict set x_link $net [expr {$link_left + 1.0 + $i * $riser_pitch}]
    incr i
}
set lower_points [dict create]
foreach item $risers {
    lassign $item net x y
    lassign [dict get $lower $net] y_track
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y_track
    via2 $x $y_track
    dict lappend lower_points $net $x
}
dict for {net x} $x_link { dict lappend lower_points $net $x }
foreach item $direct_drops { dict lappend lower_points [lindex $item 0] [lindex $item 1] }

# upper channel
# The balance plates float between reset and sample, so their tracks lie
# between quiet nets and never beside each other.
set order {vdd ap2 pcx ncx vcn cl vss an2 vref vin g2 h2 g4 h4 g8 h8 x an bp bn ap vout vg}
lassign [tracks $order $link_nets_used [expr {$upper_start + 1.5}]] upper passives_y
set passives_y [expr {$passives_y + 1.0}]
place $passives 0.0 $passives_y
set upper_points [dict create]
foreach item $drops {
    lassign $item net x y layer
    lassign [dict get $upper $net] y_track
    rect $layer [expr {$x - 0.2}] $y_track [expr {$x + 0.2}] [expr {$y + $passives_y}]
    if {$layer eq "metal4"} { via3 $x $y_track }
    via2 $x $y_track
    dict lappend upper_points $net $x
}

foreach item $direct_drops {
    lassign $item net x y layer
    lassign [dict get $lower $net] y_track
    rect $layer [expr {$x - 0.2}] $y_track [expr {$x + 0.2}] [expr {$y + $passives_y}]
    if {$layer eq "metal4"} { via3 $x $y_track }
    via2 $x $y_track
}

# links
dict for {net x} $x_link {
    lassign [dict get $lower $net] y_low
    lassign [dict get $upper $net] y_high
    rect metal3 [expr {$x - 0.2}] $y_low [expr {$x + 0.2}] $y_high
    via2 $x $y_low
    via2 $x $y_high
    dict lappend upper_points $net $x
}

foreach {channel points} [list $lower $lower_points $upper $upper_points] {
    dict for {net xs} $points {
        lassign [dict get $channel $net] y half
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $half}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $half}]
    }
}

#=============================================================================
# ports
#=============================================================================
foreach net {vdd vss vin vref vout sxp sbp sxn sbn phi2 phi2d srn sxp2 sxn2 rst n2 n4 n8 iota} {
    if {[dict exists $lower_points $net]} {
        set channel $lower; set xs [dict get $lower_points $net]
    } else {
        set channel $upper; set xs [dict get $upper_points $net]
    }
    lassign [dict get $channel $net] y
    set x [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c metal2
}

gds write munas_integrator.gds
puts "munas_integrator drawn: device row [grid $row_x] um long, passives from [grid $passives_y] um"
quit -noprompt
