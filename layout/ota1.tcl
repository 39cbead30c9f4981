# ==========================================================================
# ota1.tcl            OTA A layout from the kit's device generators
# ==========================================================================

# Coordinates are in microns. Every net has one vertical Metal4 column at
# the left edge, each row brings its nets there on Metal3 tracks, and the
# device terminals reach the tracks on Metal2 (sources and drains down,
# gates up).

file mkdir build/layout
cd build/layout
load ota1
units microns

# ---- nets and their columns -------------------------------------------------
# Columns of a differential pair sit symmetric about the net between them:
# TAIL between INP and INN, each input beside its own drain, and the CMFB
# nets mirrored about CMC (BOTP TOPP OUTP CMC OUTN TOPN BOTN) with a bias
# line at each end. With CMC beside OUTN alone and BOTP beside TOPN, the
# output swing moved the common-mode control, and the extracted
# integrator's output common mode followed the bit pattern by 13 mV.
set nets {VSS VDD FOLDN INP TAIL INN FOLDP VBN VBNC VBP SINKN SINKP VBPC BOTP
          TOPP OUTP CMC OUTN TOPN BOTN VCM PHI1 PHI1B PHI2 PHI2B}
set pitch 0.8
set index 0
foreach net $nets {
    set column($net) [expr {0.5 + $pitch * $index}]
    incr index
}
set x0 [expr {0.5 + $pitch * [llength $nets] + 3.0}]

# ---- drawing primitives -----------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Track on Metal3 from the net's column to xend, with its via to the column.
set extent [dict create]
proc track {net y xend} {
    global column extent
    set x $column($net)
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$xend + 0.15}] [expr {$y + 0.15}]
    via via3 $x $y
    if {![dict exists $extent $net]} {
        dict set extent $net [list $y $y]
    }
    lassign [dict get $extent $net] low high
    dict set extent $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# Pads of 0.6 um keep every intermediate metal above its minimum area.
proc stack {x y layers vias} {
    foreach layer $layers {
        rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    foreach cut $vias {
        via $cut $x $y
    }
}

# ---- a row of devices on shared tracks --------------------------------------
# Each segment is one generated device {nf columns gates}: the nets of its
# nf+1 diffusion columns from left to right and of its nf gates. The
# source-drain tracks go in order of first use, or in the given order.
set serial 0
proc row {type w l segments ybase {order {}}} {
    global x0 serial
    set pitch [expr {$l + 0.38}]

    set sdnets {}
    set gatenets {}
    foreach segment $segments {
        lassign $segment nf columns gates
        foreach net $columns { if {$net ni $sdnets} { lappend sdnets $net } }
        foreach net $gates { if {$net ni $gatenets} { lappend gatenets $net } }
    }
    if {[llength $order]} {
        if {[lsort $order] ne [lsort $sdnets]} { error "row: order $order does not list $sdnets" }
        set sdnets $order
    }
    set index 0
    foreach net $sdnets {
        set sdy($net) [expr {$ybase + 0.7 * $index}]
        incr index
    }
    set ringbottom [expr {$ybase + 0.7 * ([llength $sdnets] - 1) + 0.8}]
    set bottom [expr {$ringbottom + 1.3}]
    set top [expr {$bottom + $w}]
    set ringtop [expr {$top + 1.415}]
    set index 0
    foreach net $gatenets {
        set gatey($net) [expr {$ringtop + 0.8 + 0.7 * $index}]
        incr index
    }

    # devices
    set x $x0
    set xend [dict create]
    foreach segment $segments {
        lassign $segment nf columns gates
        set half [expr {$nf * $pitch / 2.0 + 0.15}]
        set originx [expr {$x + $half}]
        set originy [expr {$bottom + $w / 2.0 + 0.095}]
        if {$type eq "pmos"} {
            box [expr {$x - 0.62}]um [expr {$bottom - 0.62}]um [expr {$x - 0.62}]um [expr {$bottom - 0.62}]um
        } else {
            box ${x}um [expr {$originy - $w / 2.0 - 0.275}]um ${x}um [expr {$originy - $w / 2.0 - 0.275}]um
        }
        set parameters [dict merge [sg13g2::sg13_hv_${type}_defaults] \
            [list w $w l $l nf $nf guard 0 topc 1 botc 0 doports 0]]
        magic::gencell sg13g2::sg13_hv_$type device[incr serial] {*}$parameters

        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $columns $k]
            set cx [expr {$originx + ($k - $nf / 2.0) * $pitch}]
            rect metal2 [expr {$cx - 0.1}] [expr {$sdy($net) - 0.15}] [expr {$cx + 0.1}] [expr {$bottom + 0.1}]
            via via2 $cx $sdy($net)
            dict set xend $net $cx
        }
        for {set k 0} {$k < $nf} {incr k} {
            set net [lindex $gates $k]
            set gx [expr {$originx + ($k - ($nf - 1) / 2.0) * $pitch}]
            # Metal1 pad over the gate contact
            set padhalf [expr {($l - 0.12) / 2.0}]
            rect metal1 [expr {$gx - $padhalf}] [expr {$top + 0.115}] [expr {$gx + $padhalf}] [expr {$top + 0.415}]
            rect metal2 [expr {$gx - 0.1}] [expr {$top + 0.2}] [expr {$gx + 0.1}] [expr {$gatey($net) + 0.15}]
            via via2 $gx $gatey($net)
            dict set xend gate$net $gx
        }
        set x [expr {$x + 2 * $half + 1.5}]
    }
    set right [expr {$x - 1.5}]

    # tracks
    foreach net $sdnets { track $net $sdy($net) [dict get $xend $net] }
    foreach net $gatenets { track $net $gatey($net) [dict get $xend gate$net] }

    # Guard ring, tied at its left side. Its diffusion is widened to 0.4 um
    # because the minimum ring gives a ThickGateOx strip under TGO.f.
    set left [expr {$x0 - 1.5}]
    set right [expr {$right + 1.5}]
    set middle [expr {($ringbottom + $ringtop) / 2.0}]
    if {$type eq "pmos"} {
        set ringtypes {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell}
        set rail VDD
        rect nwell [expr {$left - 0.85}] [expr {$ringbottom - 0.85}] [expr {$right + 0.85}] [expr {$ringtop + 0.85}]
    } else {
        set ringtypes {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub}
        set rail VSS
    }
    box [expr {($left + $right) / 2.0}]um ${middle}um [expr {($left + $right) / 2.0}]um ${middle}um
    sg13g2::guard_ring [expr {$right - $left}] [expr {$ringtop - $ringbottom}] \
        [dict merge $sg13g2::ruleset $ringtypes {diff_width 0.4}]
    stack $left $middle {metal1 metal2 metal3} {via1 via2}
    track $rail $middle $left

    set last [expr {$ringtop + 0.8 + 0.7 * ([llength $gatenets] - 1)}]
    return [expr {$last + ($type eq "pmos" ? 2.2 : 1.2)}]
}

# Units of two fingers share their drain column and sit between source columns.
proc interleave {order source drains gates dummy} {
    set columns [list $dummy $source]
    set fingers [list $dummy]
    foreach unit [split $order ""] {
        lappend columns [dict get $drains $unit] $source
        lappend fingers [dict get $gates $unit] [dict get $gates $unit]
    }
    lappend columns $dummy
    lappend fingers $dummy
    return [list [expr {[llength $fingers]}] $columns $fingers]
}

# ---- NMOS rows -------------------------------------------------------------
set y 0.5

# Tail, six fingers between dummies.
set y [row nmos 10 2 {{8 {VSS VSS TAIL VSS TAIL VSS TAIL VSS VSS}
                         {VSS VBN VBN VBN VBN VBN VBN VSS}}} $y]

# Input pair, ABBA units of 2 x 18.75 um with a dummy finger at each end.
# The dummies have gate, source and drain on TAIL, so LVS drops them.
set y [row nmos 18.75 1.5 [list [interleave ABBAABBAABBAABBA TAIL \
    {A FOLDN B FOLDP} {A INP B INN} TAIL]] $y]

# Sinks, ABBA units of 2 x 6.375 um with dummies on VSS.
set y [row nmos 6.375 6 [list [interleave ABBAABBAABBA VSS \
    {A SINKN B SINKP} {A CMC B CMC} VSS]] $y]

# Cascodes
set y [row nmos 5 0.5 {{3 {SINKN OUTN SINKN OUTN} {VBNC VBNC VBNC}}
                       {3 {SINKP OUTP SINKP OUTP} {VBNC VBNC VBNC}}} $y]

# CMFB switches, phase 2 to VCM and VBN, phase 1 to the outputs and CMC.
# Their tracks mirror about CMC, so that CMC meets OUTP and OUTN alike.
set cmfb_order {OUTP TOPP VCM BOTP CMC BOTN VBN TOPN OUTN}
set y [row nmos 0.5 0.5 {{2 {VCM TOPP OUTP} {PHI2 PHI1}}
                         {2 {VBN BOTP CMC}  {PHI2 PHI1}}
                         {2 {VCM TOPN OUTN} {PHI2 PHI1}}
                         {2 {VBN BOTN CMC}  {PHI2 PHI1}}} $y $cmfb_order]

# ---- PMOS rows -------------------------------------------------------------
set y [expr {$y + 2.0}]
set y [row pmos 1 0.5 {{2 {VCM TOPP OUTP} {PHI2B PHI1B}}
                       {2 {VBN BOTP CMC}  {PHI2B PHI1B}}
                       {2 {VCM TOPN OUTN} {PHI2B PHI1B}}
                       {2 {VBN BOTN CMC}  {PHI2B PHI1B}}} $y $cmfb_order]

set y [row pmos 10 0.5 {{3 {FOLDN OUTN FOLDN OUTN} {VBPC VBPC VBPC}}
                        {3 {FOLDP OUTP FOLDP OUTP} {VBPC VBPC VBPC}}} $y]

# Folding sources, ABBA units of 2 x 9.375 um in four rows that swap
# the pair from row to row.
foreach order {ABBAABBA BAABBAAB ABBAABBA BAABBAAB} {
    set y [row pmos 9.375 5 [list [interleave $order VDD \
        {A FOLDN B FOLDP} {A VBP B VBP} VDD]] $y]
}

# ---- capacitors -------------------------------------------------------------
# Top plates leave on TopMetal1 to the left and bottom plates on Metal5 to
# the right. Every terminal gets its own track height, in an order that
# mirrors about the two CMC tracks: BOTP TOPP OUTP CMC CMC OUTN TOPN BOTN.
# With BOTP beside TOPN (19 fF), OUTN reached CMC through the CMFB
# capacitors in phase 1 and the output common mode followed the pattern.
# A top track stays 1 um inside its plate, so that its TopMetal1 strip
# does not stand out of the plate's edge.
set center [expr {$y + 8.0}]
set x [expr {$x0 + 5.0}]
set serial 0
foreach {side top bottom topoffset bottomoffset} {
    11.5 OUTP CMC  -2.3 -1.6
    11.5 OUTN CMC  -0.2 -0.9
    8.1  TOPP BOTP -3.0 -3.7
    8.1  TOPN BOTN  0.5  1.2
} {
    set plate [expr {$side / 2.0 + 0.6}]
    set cx [expr {$x + $plate}]
    box [expr {$cx - $plate}]um [expr {$center - $plate}]um [expr {$cx - $plate}]um [expr {$center - $plate}]um
    set parameters [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
    magic::gencell sg13g2::cap_cmim capacitor[incr serial] {*}$parameters

    set ty [expr {$center + $topoffset}]
    set vx [expr {$cx - $plate - 3.0}]
    rect metal6 [expr {$vx - 0.75}] [expr {$ty - 1.0}] [expr {$cx - $side / 2.0 + 0.6}] [expr {$ty + 1.0}]
    rect metal5 [expr {$vx - 0.6}] [expr {$ty - 0.6}] [expr {$vx + 0.6}] [expr {$ty + 0.6}]
    via via5 $vx $ty 0.31
    stack $vx $ty {metal3 metal4} {via3 via4}
    track $top $ty $vx

    set by [expr {$center + $bottomoffset}]
    set bx [expr {$cx + $plate + 1.0}]
    rect metal5 [expr {$cx + $plate - 0.2}] [expr {$by - 0.4}] [expr {$bx + 0.4}] [expr {$by + 0.4}]
    stack $bx $by {metal3 metal4} {via3 via4}
    track $bottom $by $bx

    set x [expr {$cx + $plate + 9.0}]
}

# ---- columns and port labels ------------------------------------------------
set ports {VDD VSS INP INN OUTP OUTN VCM VBN VBNC VBP VBPC PHI1 PHI1B PHI2 PHI2B}
foreach net $nets {
    set x $column($net)
    # A port that reaches no device keeps a stub for its label.
    if {![dict exists $extent $net]} {
        dict set extent $net {0.5 0.5}
    }
    lassign [dict get $extent $net] low high
    set high [expr {max($high, $low + 0.5)}]
    rect metal4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    box [expr {$x - 0.15}]um [expr {$high - 0.15}]um [expr {$x + 0.15}]um [expr {$high + 0.15}]um
    label $net c metal4
    if {$net in $ports} {
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# ---- write ------------------------------------------------------------------
select top cell
puts "ota1 size [box size]"
gds write ota1
quit -noprompt
