# ======================================================================
# ofs_array.tcl        Offset correction array, common centroid
# ======================================================================

drc off
snap internal
units microns
load ofs_array -silent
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

# Greedy track assignment: spans are {net lo hi ...}, and two nets share
# a track where their spans are at least gap apart.
proc assign_tracks {spans gap} {
    set taken {}
    set result {}
    foreach {net lo hi} $spans {
        set k 0
        while 1 {
            set free 1
            foreach {tk tlo thi} $taken {
                if {$tk == $k && $lo < $thi + $gap && $hi > $tlo - $gap} { set free 0 }
            }
            if {$free} break
            incr k
        }
        lappend taken $k $lo $hi
        lappend result $net $k
    }
    return $result
}

# ----------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------

# 15 units of 53 fF a side in a 6 x 5 grid. Every bit's units of one
# side sit in pairs point-symmetric about the grid centre. Bit 0 has one
# unit a side, so its P and N units flank the centre and their pair has
# its centroid there, which is what the differential step sees. A ring
# of dummy units, both plates on VSS, surrounds the grid. Top plates
# (TopMetal1) carry TOPP and TOPN, and bottom plates (Metal5) the
# switched side.
set unit_half  3.545
set plate_half 2.745
set pitch_x    9.2
set pitch_y    27.0
set centre_x   [expr {2.5 * $pitch_x}]

# rows from the bottom
set grid {
    {P3 P2 P3 N3 N2 N3}
    {P2 P3 P3 N1 N3 N2}
    {N3 P1 P0 N0 P1 N3}
    {N2 N3 N1 P3 P3 P2}
    {N3 N2 N3 P3 P2 P3}
}

set params [dict merge [sg13g2::cap_cmim_defaults] {w 5.89 l 5.89}]
box 0 0 0 0
magic::gencell sg13g2::cap_cmim cunit_seed {*}$params
set cap_cell [instance list celldef cunit_seed]
select cell cunit_seed
delete

for {set r -1} {$r <= 5} {incr r} {
    for {set c -1} {$c <= 6} {incr c} {
        place $cap_cell c_${c}_$r [expr {$c * $pitch_x}] [expr {$r * $pitch_y}] \
            $unit_half $unit_half
    }
}

# Spines beside the array, P nets on the left and N nets mirrored. The
# top-plate spine is the innermost and its neighbour is bit 3, because
# every fF from a bit's bottom plate to its top plate adds to that bit,
# and bit 0 has only 53 fF.
set left_edge [expr {-$pitch_x - $unit_half - 1.0}]
array set spine_offset {TOPP 2.5 BP3 6.5 BP2 10.5 BP1 14.5 BP0 18.5}
array set spine_x {}
foreach net [array names spine_offset] {
    set x [expr {$left_edge - $spine_offset($net)}]
    set spine_x($net) $x
    if {$net eq "TOPP"} { set mirror TOPN } else { set mirror BN[string index $net end] }
    set spine_x($mirror) [expr {2 * $centre_x - $x}]
}
proc spine_layer {net} {
    if {[string match TOP? $net]} { return m6 }
    return m5
}
proc is_p_side {net} {
    return [expr {$net eq "TOPP" || [string match BP? $net]}]
}
array set spine_low  {}
array set spine_high {}

# Channel tracks. Above row r run the TopMetal2 tracks of row r's top
# plates, from the bottom of the channel up, and the Metal4 tracks of row
# r+1's bottom plates, from the top down, so that no bottom-plate track
# runs under a top-plate track.
proc track_y {r k} {
    global pitch_y unit_half
    return [expr {$r * $pitch_y + $unit_half + 2.0 + 4.0 * $k}]
}
proc bottom_track_y {r k} {
    global pitch_y unit_half
    return [expr {$r * $pitch_y - $unit_half - 2.0 - 2.0 * $k}]
}

for {set r 0} {$r < 5} {incr r} {
    set row [lindex $grid $r]
    set cy [expr {$r * $pitch_y}]
    set stubs [dict create top {} bottom {}]
    for {set c 0} {$c < 6} {incr c} {
        set group [lindex $row $c]
        set cx [expr {$c * $pitch_x}]
        set bit [string index $group 1]
        # stubs mirror with the side
        if {[string index $group 0] eq "P"} {
            set side -1
            set top TOPP
            set bottom BP$bit
        } else {
            set side 1
            set top TOPN
            set bottom BN$bit
        }
        dict lappend stubs top    $top    [expr {$cx + 1.5 * $side}]
        dict lappend stubs bottom $bottom [expr {$cx - 1.5 * $side}]
    }

    foreach kind {top bottom} {
        array unset unit_x
        foreach {net x} [dict get $stubs $kind] { lappend unit_x($net) $x }
        set spans {}
        foreach net [lsort [array names unit_x]] {
            set xs [lsort -real $unit_x($net)]
            if {[is_p_side $net]} {
                lappend spans $net $spine_x($net) [lindex $xs end]
            } else {
                lappend spans $net [lindex $xs 0] $spine_x($net)
            }
        }
        foreach {net k} [assign_tracks $spans 4.0] {
            if {$kind eq "top"} {
                set ty [track_y $r $k]
            } else {
                set ty [bottom_track_y $r $k]
            }
            set xs [lsort -real $unit_x($net)]
            if {[is_p_side $net]} {
                set x1 $spine_x($net)
                set x2 [expr {[lindex $xs end] + 1.0}]
            } else {
                set x1 [expr {[lindex $xs 0] - 1.0}]
                set x2 $spine_x($net)
            }
            if {$kind eq "top"} {
                rect m7 [expr {$x1 - 1.0}] [expr {$ty - 1.0}] [expr {$x2 + 1.0}] [expr {$ty + 1.0}]
                via via6 $spine_x($net) $ty 1.0
                foreach x $unit_x($net) {
                    rect m6 [expr {$x - 1.0}] [expr {$cy + 2.0}] [expr {$x + 1.0}] [expr {$ty + 1.0}]
                    via via6 $x $ty 1.0
                }
            } else {
                rect m4 [expr {$x1 - 0.5}] [expr {$ty - 0.5}] [expr {$x2 + 0.5}] [expr {$ty + 0.5}]
                via via4 $spine_x($net) $ty 0.5
                foreach x $unit_x($net) {
                    rect m5 [expr {$x - 0.5}] [expr {$ty - 0.5}] [expr {$x + 0.5}] [expr {$cy - 3.0}]
                    via via4 $x $ty 0.5
                }
            }
            if {![info exists spine_low($net)] || $ty < $spine_low($net)} {
                set spine_low($net) $ty
            }
            if {![info exists spine_high($net)] || $ty > $spine_high($net)} {
                set spine_high($net) $ty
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

foreach r {-1 5} {
    for {set c -1} {$c < 6} {incr c} {
        dummy_bridge [expr {$c * $pitch_x}] [expr {$r * $pitch_y}] \
            [expr {($c + 1) * $pitch_x}] [expr {$r * $pitch_y}] 1
    }
}
foreach c {-1 6} {
    for {set r -1} {$r < 5} {incr r} {
        dummy_bridge [expr {$c * $pitch_x}] [expr {$r * $pitch_y}] \
            [expr {$c * $pitch_x}] [expr {($r + 1) * $pitch_y}] 0
    }
}

# ----------------------------------------------------------------------
# Switches and gating
# ----------------------------------------------------------------------

# One row above the array, P bits on the left, gating in the middle and
# N bits mirrored on the right, n and p devices alternating. Every device
# has its own guard ring (ptap to VSS, ntap to VDD).
set device_pitch 4.5

# name type w left right gate
set devices {}
foreach bit {3 2 1 0} {
    lappend devices \
        XMRP${bit}N nmos 1.0 VREFN RP$bit C$bit \
        XMRP${bit}P pmos 2.0 VREFP RP$bit C$bit \
        XMSP${bit}N nmos 1.5 RP$bit BP$bit P1 \
        XMSP${bit}P pmos 3.0 RP$bit BP$bit P1B \
        XMVP${bit}N nmos 1.5 BP$bit VCM V \
        XMVP${bit}P pmos 3.0 BP$bit VCM VB
}
lappend devices \
    XMG1N nmos 2.0 G1  P1B EN \
    XMG1P pmos 2.0 VDD P1B EN \
    XMG2N nmos 2.0 VSS G1  PHI1D \
    XMG2P pmos 2.0 VDD P1B PHI1D \
    XMG3N nmos 2.0 VSS P1  P1B \
    XMG3P pmos 4.0 VDD P1  P1B \
    XMG4N nmos 1.0 VSS VB  ENB \
    XMG4P pmos 4.0 G2  VB  ENB \
    XMG5N nmos 1.0 VSS VB  PHI2D \
    XMG5P pmos 4.0 VDD G2  PHI2D \
    XMG6N nmos 2.0 VSS V   VB \
    XMG6P pmos 4.0 VDD V   VB
foreach bit {0 1 2 3} {
    lappend devices \
        XMVN${bit}N nmos 1.5 VCM BN$bit V \
        XMVN${bit}P pmos 3.0 VCM BN$bit VB \
        XMSN${bit}N nmos 1.5 BN$bit RN$bit P1 \
        XMSN${bit}P pmos 3.0 BN$bit RN$bit P1B \
        XMRN${bit}N nmos 1.0 RN$bit VREFN C${bit}B \
        XMRN${bit}P pmos 2.0 RN$bit VREFP C${bit}B
}
set count [expr {[llength $devices] / 6}]
set x0 [expr {$centre_x - ($count - 1) / 2.0 * $device_pitch}]
set row_left  [expr {$x0 - 3.0}]
set row_right [expr {$x0 + ($count - 1) * $device_pitch + 3.0}]

# Nets that are both a drain and a gate cross from the source-drain
# tracks to the gate tracks on Metal2 past the right end of the row.
set joined {P1 P1B V VB}
array set joint_x {}
set k 0
foreach net $joined {
    set joint_x($net) [expr {$row_right + 1.5 + 1.2 * $k}]
    incr k
}
set vss_x [expr {$row_left + 1.0}]
set vdd_x [expr {$row_right - 1.0}]

# Pin positions of every net
array set sd_pins   {}
array set gate_pins {}
set i 0
foreach {name type w left right gate} $devices {
    set x [expr {$x0 + $i * $device_pitch}]
    lappend sd_pins($left)  [expr {$x - 0.44}]
    lappend sd_pins($right) [expr {$x + 0.44}]
    lappend gate_pins($gate) $x
    incr i
}
foreach net [array names spine_x] {
    if {[info exists sd_pins($net)]} { lappend sd_pins($net) $spine_x($net) }
}
foreach net $joined {
    lappend sd_pins($net)   $joint_x($net)
    lappend gate_pins($net) $joint_x($net)
}
lappend sd_pins(VSS) $vss_x
lappend sd_pins(VDD) $vdd_x
# the delayed complements are ports of the array that nothing inside uses
set gate_pins(PHI1DB) [list $row_left [expr {$row_left + 2.0}]]
set gate_pins(PHI2DB) [list $row_left [expr {$row_left + 2.0}]]

proc spans_of {pins_name} {
    upvar $pins_name pins
    set spans {}
    foreach net [lsort [array names pins]] {
        set xs [lsort -real $pins($net)]
        lappend spans $net [lindex $xs 0] [lindex $xs end]
    }
    return $spans
}
array set sd_track   [assign_tracks [spans_of sd_pins] 1.5]
array set gate_track [assign_tracks [spans_of gate_pins] 1.5]

# The four phase lines run the whole row side by side, and a VSS shield
# track parts each from the next. Unshielded, a line held high by one
# device was lifted beyond the supply at ss_cold by its rising neighbour:
# P1B by V (21 fF, 0.22 V) and P1 and V by their own complements as these
# rose first at the end of a phase (25 fF, 0.12 V).
set phase_lines {P1 P1B V VB}
set base $gate_track(P1)
foreach net $phase_lines k {0 1 2 3} {
    if {$gate_track($net) != $base + $k} {
        error "ofs_array: the phase lines are not on adjacent tracks"
    }
}
set shield_tracks {}
foreach net $phase_lines k {0 1 2 3} {
    set gate_track($net) [expr {$base + 2 * $k}]
    if {$k > 0} { lappend shield_tracks [expr {$base + 2 * $k - 1}] }
}

set sd_count 0
foreach net [array names sd_track] { set sd_count [expr {max($sd_count, $sd_track($net) + 1)}] }

# Track heights: source-drain tracks below the row, gate tracks above
set array_top  [expr {5 * $pitch_y + $unit_half}]
set sd_pitch   1.4
set row_base   [expr {$array_top + 4.0 + $sd_count * $sd_pitch + 3.9}]
set sd_top     [expr {$row_base - 3.9}]
set gate_bottom [expr {$row_base + 10.5}]
set gate_pitch 0.9
array set track {}
foreach net [array names sd_track] {
    set track($net) [expr {$sd_top - $sd_track($net) * $sd_pitch}]
}
foreach net [array names gate_track] {
    set gtrack($net) [expr {$gate_bottom + $gate_track($net) * $gate_pitch}]
}

# The generator's gate pads on Metal2 are under the minimum area until
# wired, so the gate is drawn without them and lifted here through the
# top pad alone. The bottom pad on Metal1 is widened to its minimum area.
array set device_cell {}
foreach {name type w left right gate} $devices {
    set key ${type}_$w
    if {[info exists device_cell($key)]} continue
    set params [dict merge [sg13g2::sg13_hv_${type}_defaults] \
        [list w $w l 0.5 nf 1 guard 1 viagate 0]]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$type seed_$key {*}$params
    set device_cell($key) [instance list celldef seed_$key]
    select cell seed_$key
    delete
}

set i 0
foreach {name type w left right gate} $devices {
    set x [expr {$x0 + $i * $device_pitch}]
    incr i
    set half_y [expr {$w / 2.0 + 0.59}]
    place $device_cell(${type}_$w) $name $x [expr {$row_base + $half_y}] 0.95 $half_y

    foreach net [list $left $right] dx {-0.44 0.44} {
        set px [expr {$x + $dx}]
        rect m2 [expr {$px - 0.15}] [expr {$track($net) - 0.15}] \
            [expr {$px + 0.15}] [expr {$row_base + 0.9}]
        via via2 $px $track($net) 0.15
    }

    rect m1 [expr {$x - 0.3}] [expr {$row_base + 0.29}] [expr {$x + 0.3}] [expr {$row_base + 0.45}]
    set pad_y [expr {$row_base + $w + 0.81}]
    rect m1 [expr {$x - 0.23}] [expr {$pad_y - 0.105}] [expr {$x + 0.23}] [expr {$pad_y + 0.105}]
    via via1 $x $pad_y 0.1
    rect m2 [expr {$x - 0.14}] [expr {$pad_y - 0.145}] \
        [expr {$x + 0.14}] [expr {$gtrack($gate) + 0.15}]
    rect via2 [expr {$x - 0.14}] [expr {$gtrack($gate) - 0.15}] \
        [expr {$x + 0.14}] [expr {$gtrack($gate) + 0.15}]

    # ring ties
    if {$type eq "nmos"} {
        rect m1 [expr {$x - 0.3}] [expr {$row_base - 1.0}] [expr {$x + 0.3}] $row_base
    } else {
        set ring_top [expr {$row_base + $w + 1.18}]
        rect m1 [expr {$x - 0.3}] $ring_top [expr {$x + 0.3}] [expr {$row_base + 9.0}]
    }
}

# Supply rails, and the dummy ring's tie to VSS
set dummy_x [expr {-$pitch_x}]
set rail_left [expr {min($row_left, $dummy_x - 0.5)}]
rect m1 $rail_left [expr {$row_base - 1.5}] $row_right [expr {$row_base - 0.6}]
rect m1 $row_left [expr {$row_base + 8.8}] $row_right [expr {$row_base + 9.7}]
set vss_y [expr {$row_base - 1.05}]
set vdd_y [expr {$row_base + 9.25}]
rect m5 [expr {$dummy_x - 0.5}] [expr {5 * $pitch_y + $unit_half - 0.5}] \
    [expr {$dummy_x + 0.5}] [expr {$vss_y + 0.45}]
foreach layer {via1 via2 via3 via4} { via $layer $dummy_x $vss_y 0.45 }

# Substrate ring around the array and its spines, tied to the VSS rail
set ring_left   [expr {$spine_x(BP0) - 3.0}]
set ring_right  [expr {$spine_x(BN0) + 3.0}]
set ring_bottom [expr {-$pitch_y - $unit_half - 3.0}]
set ring_top    [expr {$array_top + 2.0}]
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

foreach net [array names sd_track] {
    set xs [lsort -real $sd_pins($net)]
    rect m3 [expr {[lindex $xs 0] - 0.5}] [expr {$track($net) - 0.2}] \
        [expr {[lindex $xs end] + 0.5}] [expr {$track($net) + 0.2}]
}
foreach net [array names gate_track] {
    set xs [lsort -real $gate_pins($net)]
    rect m3 [expr {[lindex $xs 0] - 0.5}] [expr {$gtrack($net) - 0.15}] \
        [expr {[lindex $xs end] + 0.5}] [expr {$gtrack($net) + 0.15}]
}

# Shields, tied to the VSS rail past the joints at the right end
set shield_x [expr {$row_right + 1.5 + 1.2 * [llength $joined]}]
set shield_left $row_right
foreach net $phase_lines {
    set shield_left [expr {min($shield_left, [lindex [lsort -real $gate_pins($net)] 0] - 0.5)}]
}
foreach k $shield_tracks {
    set y [expr {$gate_bottom + $k * $gate_pitch}]
    rect m3 $shield_left [expr {$y - 0.15}] [expr {$shield_x + 0.15}] [expr {$y + 0.15}]
    via via2 $shield_x $y 0.15
}
rect m2 [expr {$shield_x - 0.15}] [expr {$vss_y - 0.15}] [expr {$shield_x + 0.15}] [expr {$y + 0.15}]
rect m1 $row_right [expr {$row_base - 1.5}] [expr {$shield_x + 0.3}] [expr {$row_base - 0.6}]
via via1 $shield_x $vss_y 0.1

foreach net $joined {
    set x $joint_x($net)
    rect m2 [expr {$x - 0.15}] [expr {$track($net) - 0.15}] \
        [expr {$x + 0.15}] [expr {$gtrack($net) + 0.15}]
    via via2 $x $track($net) 0.15
    via via2 $x $gtrack($net) 0.15
}

foreach net {VSS VDD} x [list $vss_x $vdd_x] y [list $vss_y $vdd_y] {
    rect m2 [expr {$x - 0.15}] [expr {min($track($net), $y) - 0.15}] \
        [expr {$x + 0.15}] [expr {max($track($net), $y) + 0.15}]
    via via2 $x $track($net) 0.15
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via1 $x $y 0.1
}

foreach net [array names spine_x] {
    set x  $spine_x($net)
    set y1 [expr {$spine_low($net) - 1.0}]
    set y2 [expr {$spine_high($net) + 1.0}]
    if {[info exists track($net)]} {
        set y2 [expr {$track($net) + 1.0}]
        via via3 $x $track($net) 0.5
        via via4 $x $track($net) 0.5
    }
    if {[spine_layer $net] eq "m5"} {
        rect m5 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    } else {
        rect m6 [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $y2
    }
}

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

pin VDD m1 $centre_x $vdd_y
pin VSS m1 $centre_x $vss_y
foreach net {VREFP VREFN VCM} {
    set xs [lsort -real $sd_pins($net)]
    pin $net m3 [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $track($net)
}
foreach net {TOPP TOPN} {
    pin $net m6 $spine_x($net) [expr {($spine_low($net) + $spine_high($net)) / 2.0}]
}
foreach net {EN ENB C3 C3B C2 C2B C1 C1B C0 C0B PHI1D PHI1DB PHI2D PHI2DB} {
    pin $net m3 [lindex [lsort -real $gate_pins($net)] 0] $gtrack($net)
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/ofs_array.gds
quit -noprompt
