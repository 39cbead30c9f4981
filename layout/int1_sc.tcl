# ======================================================================
# int1_sc.tcl          First integrator switches and capacitors
# ======================================================================

drc off
snap internal
units microns
load int1_sc -silent
box 0 0 0 0

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}

# Place a generated cell with its boundary centred on (x, y).
proc place {cell name x y halfx halfy} {
    box [expr {$x - $halfx}] [expr {$y - $halfy}] \
        [expr {$x - $halfx}] [expr {$y - $halfy}]
    getcell $cell
    identify $name
}

# ----------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------

# Cs, Cd and Ci are 24 units of 1 pF in a 6 x 4 grid. Every capacitor's
# units sit in pairs point-symmetric about the grid centre, so each has
# its centroid there, and the grid is its own mirror image with P and N
# exchanged. A ring of dummy units, both plates on VSS, surrounds it.
# Top plates (TopMetal1) carry the summing-node side and bottom plates
# (Metal5) the driven side.
set unit_half  13.485
set plate_half 12.685
set pitch_x    29.0
set pitch_y    43.0
set centre_x   [expr {2.5 * $pitch_x}]

set grid {
    {Ip In Dp Dn Ip In}
    {In Ip Sp Sn In Ip}
    {Ip In Sn Sp Ip In}
    {In Ip Dn Dp In Ip}
}
array set top_net    {Ip SUMP In SUMN Sp CSTP Sn CSTN Dp TOPP Dn TOPN}
array set bottom_net {Ip OUTP In OUTN Sp CSBP Sn CSBN Dp CDBP Dn CDBN}

set params [dict merge [sg13g2::cap_cmim_defaults] {w 25.77 l 25.77}]
box 0 0 0 0
magic::gencell sg13g2::cap_cmim cunit_seed {*}$params
set cap_cell [instance list celldef cunit_seed]
select cell cunit_seed
delete

for {set r -1} {$r <= 4} {incr r} {
    for {set c -1} {$c <= 6} {incr c} {
        place $cap_cell c_${c}_$r [expr {$c * $pitch_x}] [expr {$r * $pitch_y}] \
            $unit_half $unit_half
    }
}

# Spines beside the array, P nets on the left and N nets mirrored
set left_edge [expr {-$pitch_x - $unit_half - 1.0}]
array set spine_offset {OUTP 2.5 SUMP 5.5 CDBP 8.5 TOPP 11.5 CSBP 14.5 CSTP 17.5}
array set spine_x {}
foreach net [array names spine_offset] {
    set x [expr {$left_edge - $spine_offset($net)}]
    set spine_x($net) $x
    set spine_x([string range $net 0 end-1]N) [expr {2 * $centre_x - $x}]
}
proc spine_layer {net} {
    if {[string match {[CO]?B?} $net] || [string match OUT? $net]} { return m5 }
    return m6
}
array set spine_low  {}
array set spine_high {}

# Channel tracks. Above row r run the TopMetal2 tracks of row r's top
# plates and the Metal4 tracks of row r+1's bottom plates. A P net runs
# to the left spine and an N net to the right one. A pair whose spans
# do not overlap shares one track. A pair that overlaps takes two tracks
# and swaps them at the array centre, so the N net lies at the P net's
# heights mirrored and every coupling has its twin on the other side.
# SUM takes the lowest slots and OUT the highest, so the crossings of
# the two are not stacked.
proc track_y {r k} {
    global pitch_y unit_half
    return [expr {$r * $pitch_y + $unit_half + 2.0 + 4.0 * $k}]
}

#              layer  half  stub  stub via  under  under via  offset
array set style {
    top       {m7     1.0   m6    via6      m6     via6       4.0}
    bottom    {m4     0.5   m5    via4      m3     via3       2.5}
}
set pair_order {SUM CST TOP CSB CDB OUT}

# Inner stubs sit 4 um off the unit centre to leave the centre free
# for the cross-unders between the middle columns.
set stub_offset 4.0

proc net_y {net x} {
    global slot_y centre_x
    lassign $slot_y($net) left right
    if {$x < $centre_x} { return $left }
    return $right
}

# One net of a swapped pair, from (x1, y1) left of the centre to (x2, y2)
# right of it, jogging at the centre or crossing under the other net
proc twist {cross kind x1 y1 x2 y2} {
    global style centre_x
    lassign $style($kind) layer half - - under under_via offset
    set lo [expr {min($y1, $y2) - $half}]
    set hi [expr {max($y1, $y2) + $half}]
    if {$cross eq "over"} {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$centre_x + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$centre_x - $half}] $lo [expr {$centre_x + $half}] $hi
        rect $layer [expr {$centre_x - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        return
    }
    set left  [expr {$centre_x - $offset}]
    set right [expr {$centre_x + $offset}]
    set mid   [expr {($y1 + $y2) / 2.0}]
    rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$left + $half}] [expr {$y1 + $half}]
    via $under_via $left $y1 $half
    rect $under [expr {$left - $half}] [expr {min($y1, $mid) - $half}] \
        [expr {$left + $half}] [expr {max($y1, $mid) + $half}]
    rect $under [expr {$left - $half}] [expr {$mid - $half}] [expr {$right + $half}] [expr {$mid + $half}]
    rect $under [expr {$right - $half}] [expr {min($y2, $mid) - $half}] \
        [expr {$right + $half}] [expr {max($y2, $mid) + $half}]
    via $under_via $right $y2 $half
    rect $layer [expr {$right - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

for {set r 0} {$r < 4} {incr r} {
    set row [lindex $grid $r]
    set cy [expr {$r * $pitch_y}]
    set stubs [dict create top {} bottom {}]
    for {set c 0} {$c < 6} {incr c} {
        set group [lindex $row $c]
        set cx [expr {$c * $pitch_x}]
        if {[string index $group 1] eq "p"} { set side -1 } else { set side 1 }
        dict lappend stubs top    $top_net($group)    [expr {$cx + $stub_offset * $side}]
        dict lappend stubs bottom $bottom_net($group) [expr {$cx - $stub_offset * $side}]
    }

    foreach kind {top bottom} {
        lassign $style($kind) layer half - stub_via
        if {$kind eq "top"} { set channel $r } else { set channel [expr {$r - 1}] }
        array unset unit_x
        array unset slot_y
        foreach {net x} [dict get $stubs $kind] { lappend unit_x($net) $x }

        # slots
        set bases {}
        foreach net [array names unit_x] {
            set base [string range $net 0 end-1]
            if {$base ni $bases} { lappend bases $base }
        }
        set bases [lsort -command {apply {{a b} {
            global pair_order
            expr {[lsearch $pair_order $a] - [lsearch $pair_order $b]}
        }}} $bases]
        set k 0
        set twisted {}
        foreach base $bases {
            set ya [track_y $channel $k]
            set xs [lsort -real $unit_x(${base}P)]
            if {[lindex $xs end] > $centre_x} {
                set yb [track_y $channel [expr {$k + 1}]]
                set slot_y(${base}P) [list $ya $yb]
                set slot_y(${base}N) [list $yb $ya]
                lappend twisted $base
                incr k 2
            } else {
                set slot_y(${base}P) [list $ya $ya]
                set slot_y(${base}N) [list $ya $ya]
                incr k
            }
        }

        # tracks
        foreach base $bases {
            set p ${base}P
            set n ${base}N
            set p_end [expr {[lindex [lsort -real $unit_x($p)] end] + 1.0}]
            set n_end [expr {[lindex [lsort -real $unit_x($n)] 0] - 1.0}]
            lassign $slot_y($p) ya yb
            set x_p $spine_x($p)
            set x_n $spine_x($n)
            if {$base ni $twisted} {
                rect $layer [expr {$x_p - $half}] [expr {$ya - $half}] \
                    [expr {$p_end + $half}] [expr {$ya + $half}]
                rect $layer [expr {$n_end - $half}] [expr {$ya - $half}] \
                    [expr {$x_n + $half}] [expr {$ya + $half}]
            } else {
                # The net that crosses under on the next layer down alternates
                # by channel, so its extra load falls on P and N alike.
                if {$channel % 2 == 0} {
                    set under_net $n
                } else {
                    set under_net $p
                }
                foreach net [list $p $n] x1 [list $x_p $n_end] x2 [list $p_end $x_n] {
                    lassign $slot_y($net) y1 y2
                    if {$net eq $under_net} { set cross under } else { set cross over }
                    twist $cross $kind $x1 $y1 $x2 $y2
                }
            }

            # stubs and spine joints
            foreach net [list $p $n] {
                foreach x $unit_x($net) {
                    set ty [net_y $net $x]
                    if {$kind eq "top"} {
                        rect m6 [expr {$x - 1.0}] [expr {$cy + 12.0}] [expr {$x + 1.0}] [expr {$ty + 1.0}]
                    } else {
                        rect m5 [expr {$x - 0.5}] [expr {$ty - 0.5}] [expr {$x + 0.5}] [expr {$cy - 13.0}]
                    }
                    via $stub_via $x $ty $half
                }
                set ty [net_y $net $spine_x($net)]
                via $stub_via $spine_x($net) $ty $half
                if {![info exists spine_low($net)] || $ty < $spine_low($net)} {
                    set spine_low($net) $ty
                }
                if {![info exists spine_high($net)] || $ty > $spine_high($net)} {
                    set spine_high($net) $ty
                }
            }
        }
    }
}

# Dummy ring, every plate joined and tied to VSS
proc dummy_bridge {x1 y1 x2 y2 horizontal} {
    global unit_half plate_half
    if {$horizontal} {
        rect m5 [expr {$x1 + $unit_half - 0.5}] [expr {$y1 - 1.0}] \
            [expr {$x2 - $unit_half + 0.5}] [expr {$y1 + 1.0}]
        rect m6 [expr {$x1 + $plate_half - 0.5}] [expr {$y1 - 1.0}] \
            [expr {$x2 - $plate_half + 0.5}] [expr {$y1 + 1.0}]
        via via5 [expr {($x1 + $x2) / 2.0}] $y1 0.5
    } else {
        rect m5 [expr {$x1 - 1.0}] [expr {$y1 + $unit_half - 0.5}] \
            [expr {$x1 + 1.0}] [expr {$y2 - $unit_half + 0.5}]
        rect m6 [expr {$x1 - 1.0}] [expr {$y1 + $plate_half - 0.5}] \
            [expr {$x1 + 1.0}] [expr {$y2 - $plate_half + 0.5}]
    }
}

foreach r {-1 4} {
    for {set c -1} {$c < 6} {incr c} {
        dummy_bridge [expr {$c * $pitch_x}] [expr {$r * $pitch_y}] \
            [expr {($c + 1) * $pitch_x}] [expr {$r * $pitch_y}] 1
    }
}
foreach c {-1 6} {
    for {set r -1} {$r < 4} {incr r} {
        dummy_bridge [expr {$c * $pitch_x}] [expr {$r * $pitch_y}] \
            [expr {$c * $pitch_x}] [expr {($r + 1) * $pitch_y}] 0
    }
}

# ----------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------

# Transmission gates in one row above the array, P side on the left and
# the N side mirrored, with the bottom-plate short of Cs in the middle.
# Every device has its own guard ring (ptap to VSS, ntap to VDD).
set device_pitch 4.5
set row_base     206.5
set nmos_w       3.5
set pmos_w       7.0

set gates {
    T1P  INP  CSBP PHI1D PHI1DB
    D1P  CDBP VCM  PHI1D PHI1DB
    D3P  CDBP VREFP DP   DPB
    D4P  CDBP VREFN DN   DNB
    T2P  CSTP VCM  PHI1  PHI1B
    T4P  CSTP SUMP PHI2  PHI2B
    D5P  TOPP SUMP PHI2  PHI2B
    D2P  TOPP VCM  PHI1  PHI1B
}
set mirror {INP INN CSBP CSBN CDBP CDBN CSTP CSTN TOPP TOPN SUMP SUMN DP DP DN DN
            VCM VCM PHI1D PHI1D PHI1DB PHI1DB PHI1 PHI1 PHI1B PHI1B PHI2 PHI2 PHI2B PHI2B
            DPB DPB DNB DNB}
array set n_side $mirror
# the N side's DAC switches take the opposite reference
array set n_ref {VREFP VREFN VREFN VREFP}

# device list: name type x left-pin right-pin gate
set devices {}
set x0 [expr {$centre_x - 16.5 * $device_pitch}]
set i 0
foreach {name left right gn gp} $gates {
    lappend devices XM${name}N nmos [expr {$x0 + $i * $device_pitch}] $left $right $gn
    incr i
    lappend devices XM${name}P pmos [expr {$x0 + $i * $device_pitch}] $left $right $gp
    incr i
}
lappend devices XMT3N nmos [expr {$x0 + 16 * $device_pitch}] CSBP CSBN PHI2D
lappend devices XMT3P pmos [expr {$x0 + 17 * $device_pitch}] CSBP CSBN PHI2DB
set i 33
foreach {name left right gn gp} $gates {
    set name [string range $name 0 end-1]N
    foreach net {left right} {
        if {[info exists n_ref([set $net])]} {
            set $net $n_ref([set $net])
        } else {
            set $net $n_side([set $net])
        }
    }
    lappend devices XM${name}N nmos [expr {$x0 + $i * $device_pitch}] $right $left $gn
    incr i -1
    lappend devices XM${name}P pmos [expr {$x0 + $i * $device_pitch}] $right $left $gp
    incr i -1
}

# The generator's gate pads on Metal2 are under the minimum area until
# wired, so the gate is drawn without them and lifted here through the
# top pad alone. The bottom pad on Metal1 is widened to its minimum area.
foreach type {nmos pmos} w [list $nmos_w $pmos_w] {
    set params [dict merge [sg13g2::sg13_hv_${type}_defaults] \
        [list w $w l 0.5 nf 1 guard 1 viagate 0]]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$type seed_$type {*}$params
    set device_cell($type) [instance list celldef seed_$type]
    set device_w($type) $w
    select cell seed_$type
    delete
}

# Pins relative to the row base, the bottom of each device's boundary:
# drain and source strips start 0.62 um above it, and the top gate pad
# is centred 0.81 um above the channel width.
set sd_tracks {VCM VREFP VREFN {INP INN} {CDBP CDBN} CSBP CSBN {CSTP CSTN}
               {TOPP TOPN} {SUMP SUMN}}
# A VSS shield (-) parts the phases from the DAC lines and the P side's
# DAC pair from the N side's: unshielded, DN's rise lifted DPB, held high
# by one nand pmos, 0.15 V beyond the supply at ss_cold (6.7 fF).
set gate_order  {PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB - DP DPB - DN DNB}
set gate_tracks [lsearch -all -inline -not -exact $gate_order -]
set sd_top   202.6
set sd_pitch 1.4
set gate_bottom 217.0
set gate_pitch  0.9

set k 0
foreach nets $sd_tracks {
    foreach net $nets { set track($net) [expr {$sd_top - $k * $sd_pitch}] }
    incr k
}
set k 0
set shield_ys {}
foreach net $gate_order {
    if {$net eq "-"} {
        lappend shield_ys [expr {$gate_bottom + $k * $gate_pitch}]
    } else {
        set track($net) [expr {$gate_bottom + $k * $gate_pitch}]
    }
    incr k
}

# VREFP/VREFN and CSBP/CSBN swap tracks at the row centre, so each
# side sees the same neighbours. The second net crosses under on Metal4.
array set twin {VREFP VREFN VREFN VREFP CSBP CSBN CSBN CSBP}
proc row_y {net x} {
    global track twin centre_x
    if {[info exists twin($net)] && $x > $centre_x} { return $track($twin($net)) }
    return $track($net)
}

array set span {}
proc widen {net x} {
    global span
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    } else {
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }
}

foreach {name type x left right gate} $devices {
    set w $device_w($type)
    set half_y [expr {$w / 2.0 + 0.59}]
    place $device_cell($type) $name $x [expr {$row_base + $half_y}] 0.95 $half_y

    foreach net [list $left $right] dx {-0.44 0.44} {
        set px [expr {$x + $dx}]
        set py [row_y $net $px]
        rect m2 [expr {$px - 0.15}] [expr {$py - 0.15}] \
            [expr {$px + 0.15}] [expr {$row_base + 0.9}]
        via via2 $px $py 0.15
        widen $net $px
    }

    rect m1 [expr {$x - 0.3}] [expr {$row_base + 0.29}] [expr {$x + 0.3}] [expr {$row_base + 0.45}]
    set pad_y [expr {$row_base + $w + 0.81}]
    rect m1 [expr {$x - 0.23}] [expr {$pad_y - 0.105}] [expr {$x + 0.23}] [expr {$pad_y + 0.105}]
    via via1 $x $pad_y 0.1
    rect m2 [expr {$x - 0.14}] [expr {$pad_y - 0.145}] \
        [expr {$x + 0.14}] [expr {$track($gate) + 0.15}]
    rect via2 [expr {$x - 0.14}] [expr {$track($gate) - 0.15}] \
        [expr {$x + 0.14}] [expr {$track($gate) + 0.15}]
    widen $gate $x

    # ring ties
    if {$type eq "nmos"} {
        rect m1 [expr {$x - 0.3}] [expr {$row_base - 1.0}] [expr {$x + 0.3}] $row_base
    } else {
        set ring_top [expr {$row_base + $w + 1.18}]
        rect m1 [expr {$x - 0.3}] $ring_top [expr {$x + 0.3}] [expr {$ring_top + 0.9}]
    }
}

# Supply rails, and the dummy ring's tie to VSS
set row_left  [expr {$x0 - 3.0}]
set row_right [expr {$x0 + 33 * $device_pitch + 3.0}]
set dummy_x   [expr {-$pitch_x}]
rect m1 [expr {$dummy_x - 0.5}] [expr {$row_base - 1.5}] $row_right [expr {$row_base - 0.6}]
rect m1 $row_left [expr {$row_base + 8.8}] $row_right [expr {$row_base + 9.7}]
set vss_y [expr {$row_base - 1.05}]
rect m5 [expr {$dummy_x - 0.5}] [expr {4 * $pitch_y + $unit_half - 0.5}] \
    [expr {$dummy_x + 0.5}] [expr {$vss_y + 0.45}]
foreach layer {via1 via2 via3 via4} { via $layer $dummy_x $vss_y 0.45 }

# Substrate ring around the array and its spines, tied to the VSS rail
set ring_left   [expr {$spine_x(CSTP) - 3.0}]
set ring_right  [expr {$spine_x(CSTN) + 3.0}]
set ring_bottom [expr {-$pitch_y - $unit_half - 3.0}]
set ring_top    [expr {4 * $pitch_y + $unit_half + 2.0}]
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.9}] \
        $ring_left [expr {$ring_top - 0.9}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + 0.9}] $ring_top \
        [expr {$ring_right - 0.9}] $ring_bottom $ring_right $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
    rect m1 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}
rect m1 [expr {$dummy_x - 0.3}] [expr {$ring_top - 0.5}] [expr {$dummy_x + 0.3}] [expr {$vss_y + 0.45}]

# ----------------------------------------------------------------------
# Tracks, spines and their joints
# ----------------------------------------------------------------------

foreach net [concat {*}$sd_tracks] {
    lassign $span($net) lo hi
    if {[info exists spine_x($net)]} {
        set lo [expr {min($lo, $spine_x($net))}]
        set hi [expr {max($hi, $spine_x($net))}]
        set spine_high($net) [row_y $net $spine_x($net)]
    }
    set y $track($net)
    if {![info exists twin($net)]} {
        rect m3 [expr {$lo - 0.5}] [expr {$y - 0.2}] [expr {$hi + 0.5}] [expr {$y + 0.2}]
        continue
    }
    set y_twin $track($twin($net))
    if {$y > $y_twin} {
        rect m3 [expr {$lo - 0.5}] [expr {$y - 0.2}] [expr {$centre_x + 0.2}] [expr {$y + 0.2}]
        rect m3 [expr {$centre_x - 0.2}] [expr {$y_twin - 0.2}] [expr {$centre_x + 0.2}] [expr {$y + 0.2}]
        rect m3 [expr {$centre_x - 0.2}] [expr {$y_twin - 0.2}] [expr {$hi + 0.5}] [expr {$y_twin + 0.2}]
    } else {
        set left  [expr {$centre_x - 1.0}]
        set right [expr {$centre_x + 1.0}]
        set mid   [expr {($y + $y_twin) / 2.0}]
        rect m3 [expr {$lo - 0.5}] [expr {$y - 0.2}] [expr {$left + 0.2}] [expr {$y + 0.2}]
        via via3 $left $y 0.15
        rect m4 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$left + 0.15}] [expr {$mid + 0.15}]
        rect m4 [expr {$left - 0.15}] [expr {$mid - 0.15}] [expr {$right + 0.15}] [expr {$mid + 0.15}]
        rect m4 [expr {$right - 0.15}] [expr {$mid - 0.15}] [expr {$right + 0.15}] [expr {$y_twin + 0.15}]
        via via3 $right $y_twin 0.15
        rect m3 [expr {$right - 0.2}] [expr {$y_twin - 0.2}] [expr {$hi + 0.5}] [expr {$y_twin + 0.2}]
    }
}
foreach net $gate_tracks {
    lassign $span($net) lo hi
    rect m3 [expr {$lo - 0.5}] [expr {$track($net) - 0.15}] \
        [expr {$hi + 0.5}] [expr {$track($net) + 0.15}]
}

# Shields, tied to the VSS rail at the right end of the row
set shield_x [expr {$row_right - 1.0}]
set shield_left $row_right
foreach net $gate_tracks {
    set shield_left [expr {min($shield_left, [lindex $span($net) 0] - 0.5)}]
}
foreach y $shield_ys {
    rect m3 $shield_left [expr {$y - 0.15}] [expr {$shield_x + 0.15}] [expr {$y + 0.15}]
    via via2 $shield_x $y 0.15
}
rect m2 [expr {$shield_x - 0.15}] [expr {$vss_y - 0.15}] \
    [expr {$shield_x + 0.15}] [expr {[lindex $shield_ys end] + 0.15}]
via via1 $shield_x $vss_y 0.1

foreach net [array names spine_x] {
    set x  $spine_x($net)
    set y1 [expr {$spine_low($net) - 1.0}]
    set y2 [expr {$spine_high($net) + 1.0}]
    if {[spine_layer $net] eq "m5"} {
        rect m5 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    } else {
        rect m6 [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $y2
    }
    if {[info exists track($net)]} {
        set y [row_y $net $x]
        via via3 $x $y 0.5
        via via4 $x $y 0.5
        if {[spine_layer $net] eq "m6"} {
            via via5 $x $y 0.5
        }
    }
}

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

pin VDD m1 $centre_x [expr {$row_base + 9.25}]
pin VSS m1 $centre_x [expr {$row_base - 1.05}]
foreach net {INP INN VCM SUMP SUMN TOPP TOPN} {
    lassign $span($net) lo hi
    pin $net m3 [expr {($lo + $hi) / 2.0}] $track($net)
}
foreach net {VREFP VREFN} {
    pin $net m3 [lindex $span($net) 0] $track($net)
}
foreach net {OUTP OUTN} {
    pin $net m5 $spine_x($net) [expr {($spine_low($net) + $spine_high($net)) / 2.0}]
}
foreach net $gate_tracks {
    lassign $span($net) lo hi
    pin $net m3 $lo $track($net)
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/int1_sc.gds
quit -noprompt
