# ==========================================================================
# ota1.tcl            OTA A layout from the kit's device generators
# ==========================================================================

# Coordinates are in microns. Every net has a vertical Metal4 column at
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
# VDD has a second column, so that FOLDN and FOLDP both run beside VDD.
set nets {VSS VDD FOLDN INP TAIL INN FOLDP VDD VBN VBNC VBP SINKN SINKP VBPC
          BOTP TOPP OUTP CMC OUTN TOPN BOTN VCM PHI1 PHI1B PHI2 PHI2B}
set supplies {VSS VDD}
set edge 0.5
foreach net $nets {
    set width($net) [expr {$net in $supplies ? 2.0 : 0.3}]
    lappend column($net) [expr {$edge + $width($net) / 2.0}]
    set edge [expr {$edge + $width($net) + 0.5}]
}
set x0 [expr {$edge + 3.0}]

# ---- drawing primitives -----------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Track on Metal3 from the net's columns to xend, with a via row on each
# column it meets.
set extent [dict create]
proc track {net y xend {height 0.3}} {
    global column width extent
    set xs $column($net)
    set start [expr {[lindex $xs 0] - $width($net) / 2.0}]
    set half [expr {$height / 2.0}]
    rect metal3 $start [expr {$y - $half}] [expr {$xend + 0.15}] [expr {$y + $half}]
    set cut [expr {max(0.1, $half - 0.05)}]
    set reach [expr {max(0.1, $width($net) / 2.0 - 0.15)}]
    foreach x $xs {
        rect via3 [expr {$x - $reach}] [expr {$y - $cut}] [expr {$x + $reach}] [expr {$y + $cut}]
    }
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
# nf+1 diffusion columns from left to right and of its nf gates. Tracks go
# in order of first use, or in the given order, and each group of tracks
# has a rail track at both ends, so that its outer nets see like
# neighbours.
set serial 0
proc row {type w l segments ybase {sdorder {}} {gateorder {}}} {
    global x0 serial
    set pitch [expr {$l + 0.38}]
    set rail [expr {$type eq "pmos" ? "VDD" : "VSS"}]

    set sdnets {}
    set gatenets {}
    foreach segment $segments {
        lassign $segment nf columns gates
        foreach net $columns { if {$net ni $sdnets} { lappend sdnets $net } }
        foreach net $gates { if {$net ni $gatenets} { lappend gatenets $net } }
    }
    foreach {order nets} [list $sdorder $sdnets $gateorder $gatenets] {
        if {[llength $order] && [lsort $order] ne [lsort $nets]} {
            error "row: order $order does not list $nets"
        }
    }
    if {[llength $sdorder]} { set sdnets $sdorder }
    if {[llength $gateorder]} { set gatenets $gateorder }

    set sdy(shield) [list $ybase [expr {$ybase + 0.7 * ([llength $sdnets] + 1)}]]
    set index 1
    foreach net $sdnets {
        set sdy($net) [expr {$ybase + 0.7 * $index}]
        incr index
    }
    set ringbottom [expr {[lindex $sdy(shield) 1] + 0.8}]
    set bottom [expr {$ringbottom + 1.3}]
    set top [expr {$bottom + $w}]
    set ringtop [expr {$top + 1.415}]
    set gatebase [expr {$ringtop + 0.8}]
    set gatey(shield) [list $gatebase [expr {$gatebase + 0.7 * ([llength $gatenets] + 1)}]]
    set index 1
    foreach net $gatenets {
        set gatey($net) [expr {$gatebase + 0.7 * $index}]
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
    foreach y [concat $sdy(shield) $gatey(shield)] { track $rail $y $right }

    # Guard ring, tied along its left side by via stacks 1 to 2 um
    # apart. Its diffusion is widened to 0.4 um because the minimum ring
    # gives a ThickGateOx strip under TGO.f.
    set left [expr {$x0 - 1.5}]
    set right [expr {$right + 1.5}]
    set middle [expr {($ringbottom + $ringtop) / 2.0}]
    if {$type eq "pmos"} {
        set ringtypes {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell}
        rect nwell [expr {$left - 0.85}] [expr {$ringbottom - 0.85}] [expr {$right + 0.85}] [expr {$ringtop + 0.85}]
    } else {
        set ringtypes {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub}
    }
    box [expr {($left + $right) / 2.0}]um ${middle}um [expr {($left + $right) / 2.0}]um ${middle}um
    sg13g2::guard_ring [expr {$right - $left}] [expr {$ringtop - $ringbottom}] \
        [dict merge $sg13g2::ruleset $ringtypes {diff_width 0.4}]
    set span [expr {$ringtop - $ringbottom - 1.6}]
    set ties [expr {int($span) + 1}]
    for {set k 0} {$k < $ties} {incr k} {
        set y [expr {$ringbottom + 0.8 + $span * $k / ($ties - 1)}]
        stack $left $y {metal1 metal2 metal3} {via1 via2}
        track $rail $y $left 0.6
    }

    set last [lindex $gatey(shield) 1]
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

# Input pair, ABBA units of 2 x 9.375 um in two rows that swap the pair,
# with a dummy finger at each end. The dummies have gate, source and
# drain on TAIL, so LVS drops them. The second row mirrors the track
# order too, so that each side's risers cross the same tracks.
foreach {order sdorder gateorder} {
    ABBAABBAABBAABBA {FOLDN TAIL FOLDP} {INP TAIL INN}
    BAABBAABBAABBAAB {FOLDP TAIL FOLDN} {INN TAIL INP}
} {
    set y [row nmos 9.375 1.5 [list [interleave $order TAIL \
        {A FOLDN B FOLDP} {A INP B INN} TAIL]] $y $sdorder $gateorder]
}

# Sinks, ABBA units of 2 x 6.375 um with dummies on VSS.
set y [row nmos 6.375 6 [list [interleave ABBAABBAABBA VSS \
    {A SINKN B SINKP} {A CMC B CMC} VSS]] $y {SINKN VSS SINKP}]

# Cascodes
set y [row nmos 5 0.5 {{3 {SINKN OUTN SINKN OUTN} {VBNC VBNC VBNC}}
                       {3 {SINKP OUTP SINKP OUTP} {VBNC VBNC VBNC}}} $y {SINKN OUTN OUTP SINKP}]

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
                        {3 {FOLDP OUTP FOLDP OUTP} {VBPC VBPC VBPC}}} $y {FOLDN OUTN OUTP FOLDP}]

# Folding sources, ABBA units of 2 x 9.375 um in four rows that swap
# the pair and its tracks from row to row.
foreach {order sdorder} {
    ABBAABBA {FOLDN VDD FOLDP}
    BAABBAAB {FOLDP VDD FOLDN}
    ABBAABBA {FOLDN VDD FOLDP}
    BAABBAAB {FOLDP VDD FOLDN}
} {
    set y [row pmos 9.375 5 [list [interleave $order VDD \
        {A FOLDN B FOLDP} {A VBP B VBP} VDD]] $y $sdorder]
}

# ---- capacitors -------------------------------------------------------------
# The plates drop into a channel of full-length tracks below the
# capacitors, mirrored about CMC and fenced by VDD, and no track passes
# under a plate. Tracks that ran under the next capacitor's CMC plate
# gave OUTN 2.6 fF more to CMC than OUTP.
# A top riser stays 1 um inside its plate, so that its TopMetal1 strip
# does not stand out of the plate's edge.
set channel {VDD OUTP TOPP BOTP CMC BOTN TOPN OUTN VDD}
set capacitors {
    8.1  TOPP BOTP
    11.5 OUTP CMC
    11.5 OUTN CMC
    8.1  TOPN BOTN
}
set index 0
foreach net $channel {
    set channely($index) [expr {$y + 0.7 * $index}]
    if {$net ni $supplies} { set channely($net) $channely($index) }
    incr index
}
set low [expr {$channely([expr {$index - 1}]) + 1.8}]
set x [expr {$x0 + 5.0}]
set serial 0
foreach {side top bottom} $capacitors {
    set plate [expr {$side / 2.0 + 0.6}]
    set cx [expr {$x + $plate}]
    set center [expr {$low + $plate}]
    box [expr {$cx - $plate}]um ${low}um [expr {$cx - $plate}]um ${low}um
    set parameters [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
    magic::gencell sg13g2::cap_cmim capacitor[incr serial] {*}$parameters

    set ty $channely($top)
    set tx [expr {$cx - $side / 2.0 + 2.0}]
    rect metal6 [expr {$tx - 1.0}] [expr {$ty - 1.0}] [expr {$tx + 1.0}] [expr {$center - $side / 2.0 + 0.6}]
    rect metal5 [expr {$tx - 0.6}] [expr {$ty - 0.6}] [expr {$tx + 0.6}] [expr {$ty + 0.6}]
    via via5 $tx $ty 0.31
    stack $tx $ty {metal3 metal4} {via3 via4}

    set by $channely($bottom)
    set bx [expr {$cx + $side / 2.0 - 0.6}]
    rect metal5 [expr {$bx - 0.4}] [expr {$by - 0.4}] [expr {$bx + 0.4}] [expr {$low + 0.2}]
    stack $bx $by {metal3 metal4} {via3 via4}

    set x [expr {$cx + $plate + 3.0}]
}
set channelend [expr {$x - 3.0}]
for {set k 0} {$k < $index} {incr k} {
    track [lindex $channel $k] $channely($k) $channelend
}

# ---- columns and port labels ------------------------------------------------
# The supply columns run the whole height as shields.
set ports {VDD VSS INP INN OUTP OUTN VCM VBN VBNC VBP VBPC PHI1 PHI1B PHI2 PHI2B}
set bounds [concat {*}[dict values $extent]]
set bottomy [tcl::mathfunc::min {*}$bounds]
set topy [tcl::mathfunc::max {*}$bounds]
foreach net [lsort -unique $nets] {
    # A port that reaches no device keeps a stub for its label.
    if {![dict exists $extent $net]} {
        dict set extent $net {0.5 0.5}
    }
    lassign [dict get $extent $net] low high
    if {$net in $supplies} {
        set low $bottomy
        set high $topy
    }
    set high [expr {max($high, $low + 0.5)}]
    set half [expr {$width($net) / 2.0}]
    foreach x $column($net) {
        rect metal4 [expr {$x - $half}] [expr {$low - 0.15}] [expr {$x + $half}] [expr {$high + 0.15}]
    }
    set x [lindex $column($net) 0]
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
