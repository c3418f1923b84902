# ----------------------------------------------------------------------------
# bg_core.tcl  Magic layout of the bandgap core bg_core
# ----------------------------------------------------------------------------

# ============================================================================
# Sizes and counts
# ============================================================================
set mirror_w       40      ;# two units a mirror device, five for M7A and M7B
set mirror_l       20
set mirror_order   {M7 M1 M2 M7 M3A M3B M7 M3B M3A M7 M2 M1 M7}
set mirror_pins    {M1 {CA PG S1} M2 {CB PG S2} M3A {C3 PG S3A} M3B {C3 PG S3B} M7 {C7 PG7 S7}}
set cascode_w      24      ;# four units a cascode, ten for M7C
set cascode_l      1
set cascode_order  {M7C M1C M2C M7C M3AC M3BC M7C M3BC M3AC M7C M2C M1C M7C
                    M7C M1C M2C M7C M3AC M3BC M7C M3BC M3AC M7C M2C M1C M7C}
set cascode_pins   {M1C {NA PC CA} M2C {NB PC CB} M3AC {VBG PC3 C3} M3BC {VBG PC3 C3} M7C {E3 PC C7}}
set pc_diode_units 4      ;# XMCB
set bias_w         24
set bias_l         6

# Op-amp
set load_w         10
set load_l         20
set stage_w        32
set stage_l        2
set pair_w         20      ;# two units an input device
set pair_l         8
set pair_order     {XM1 XM2 XM2 XM1}
set tail_w         1.5
set diode_w        4
set bias_n_l       2
set sink_w         24
set sink_l         4
set sink_units     2
set rz_units       16
set cc_w           30
set cc_l           100

# Regulation amplifier of C3
set reg_pair_w     2
set reg_pair_l     8
set reg_load_w     4
set reg_load_l     4
set reg_out_units  3      ;# XMRF1 to XMRF3
set reg_bias_w     2
set reg_bias_l     2
set z_units        3
set crc_side       30

# Trim switches and inverters
set switch_unit_w  32      ;# bit 5 takes one unit of its own width
set switch_wh      256     ;# XMSHA and XMSHB
set switch_w0      512
set switch_l       0.15
set inv_n_w        0.42
set inv_p_w        0.84
set inv_l          0.15

# Curvature switches
set curv_unit_w    25
set curv_n_w       200     ;# XSC1N, XSC0N
set curv_n_l       0.15
set curv_p_w       400     ;# XSC1P, XSC0P
set curv_p_l       0.35

# Resistors
set res_l          6
set core_l         30      ;# R1, R4, R5 and the curvature trim
set r1_units       11
set r1_legs        2
set r4_units       42
set r5_units       7
set curv_legs      3       ;# core_third
set rc1_units      2       ;# XRC1A, XRC1B
set rc0_units      1       ;# XRC0
set rs_units       8
set rt_units       8
set pb_units       28
set rf_units       14      ;# PG7 filter, XRF7_8 to XRF7_2
set rout_units     42      ;# pairs, then the quad XROUT_Q
set rout_quad_legs 4
set res_pitch      1.27
set core_pitch     1.62    ;# poly at its 0.21 um spacing
set trim_res       res_high_po_2p85
set trim_l         13.3
set trim_legs      4
set trim_bits      6
set half_units     2       ;# XRHA, XRHB
set trim_row_units 22
set trim_pitch     3.25
set pnp_pitch      6.44

# Source degeneration, core units from VDD to each source. RS7A, RS7B and RS7C
# feed S7 in parallel.
set degeneration_units {RS1 2  RS2 2  RS3A 2  RS3B 2  RS5 2  RS6 2  RS7A 3  RS7B 3  RS7C 5}
set degeneration_nets  {RS1 S1 RS2 S2 RS3A S3A RS3B S3B RS5 S5 RS6 S6 RS7A S7 RS7B S7 RS7C S7}
set degeneration_order {RS7A RS7B RS7C RS1 RS7C RS2 RS3A RS3B RS5 RS6 RS7B RS7C
                        RS7A RS6 RS5 RS3B RS3A RS2 RS7C RS1 RS7C RS7A RS7B}

# Bipolar array
set pnp_rows       9
set pnp_columns    33
# Row and column inside the dummy ring. Each unit pairs with its mirror
# through the centre, and no column holds more than one Q1 or Q3 unit.
set q1_sites       {{1 4} {5 26} {5 8} {1 22} {3 11} {3 19} {2 13} {4 17}}
set q3_sites       {{1 6} {5 24} {5 10} {1 20} {3 12} {3 18} {4 14} {2 16}}
set dummy_sites    {{3 15}}

# ============================================================================
# Grid
# ============================================================================
set track_pitch    0.5
set trunk_pitch    0.7
set trunk_room     25
set block_x        [expr {1.0 + $trunk_room * $trunk_pitch + 3.0}]
set block_gap      4.0
set risers         {OPOUT PG PG7 C3 PC3 NA NB CA CB VBG PC NJ NC1 E3 C7 S1 S2 S3A S3B S5 S6 S7
                    MIR FIRST RM AO OPBIAS SC S4 ZERO RZ CB1 CB0 CURV1 CURV0 E2 IBUF ICMP}
set riser_anchor   {PG7 bias.below}

# Lanes of metal2 tracks in each channel. A change of size can need a lane
# more, and the script stops on a channel that holds more tracks than lanes.
set channel_tracks [dict create \
    trim0.below  4  trim0.above  6  trim1.below  3  trim1.above  3  trim2.below  2  trim2.above  2 \
    switch.below 15 switch.above 14 inverter.below 8 pnp.above   11 \
    core.below   15 core.above   18 mirror.below 10 mirror.above 3 \
    nmos.below   12 nmos.above   9  bias.below   8  bias.above   6 \
    pmos.below   9  pmos.above   8]

# ============================================================================
# Paint
# ============================================================================
drc off
snap internal
cellname create bg_core
load bg_core

proc um {value} { return [expr {round($value / 0.005)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Contacts are painted last, so that no later wire paints over a cut.
set ::cuts {}
proc cut {kind x y} { lappend ::cuts [list $kind $x $y] }

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc paint_cuts {} {
    foreach item $::cuts {
        lassign $item kind x y
        switch $kind {
            mcon {
                square m1   $x $y 0.16
                square mcon $x $y 0.085
            }
            via1 {
                square m1   $x $y 0.16
                square m2   $x $y 0.16
                square via1 $x $y 0.13
            }
            via2 {
                square m2   $x $y 0.2
                square m3   $x $y 0.2
                square via2 $x $y 0.14
            }
            via3 {
                square m3   $x $y 0.2
                square m4   $x $y 0.2
                square via3 $x $y 0.16
            }
        }
    }
}

# ============================================================================
# Kit cells
# ============================================================================
set ::cells [dict create]
proc device {type args} {
    set key [list $type {*}$args]
    if {![dict exists $::cells $key]} {
        dict set ::cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
        load bg_core
    }
    return [dict get $::cells $key]
}

proc place {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# ============================================================================
# Channels and trunks
# ============================================================================
# Every pin is taken by a short metal1 stub (metal3 from a capacitor plate)
# into the channel beside its row, which holds one metal2 track a net or a
# chain of straps, counted away from the row. A net whose name starts with a
# dot stays in its channel. Every other net runs on to its metal3 trunk at the
# west edge of the cell, or, if it is a riser, to a metal3 line over the rows
# at the mean of its pins. The risers keep the loop nodes off the long tracks,
# and only the trim lines, VSS and VDD take trunks.
# An anchored riser stands over its pins in one channel instead. PG7 rises
# from the end of its filter string, so the filtered gate line runs no
# metal2 along the bias row.
set ::channels [dict create]
# The code and trim-gate lines switch rail to rail during the search, so
# their trunks come first, at the cell's edge, with VSS and VDD between them
# and the rest. TG0's trunk beside OPBIAS's put 10 fF on the op-amp bias.
set ::trunks   {CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF TG5 TG4 TG3 TG2 TG1 TG0 TGH VSS VDD}

set ::trunk_top [dict create]

# Pins may be hooked before their channel is placed.
proc open_channel {name} {
    if {![dict exists $::channels $name]} {
        dict set ::channels $name [dict create y 0 direction 1 capacity 0 tracks {} pins {} ordered 0 lanes {}]
    }
}

# order names the tracks nearest the row, ahead of the order of hooking.
proc channel {name y direction capacity {order {}}} {
    open_channel $name
    set tracks [dict get $::channels $name tracks]
    dict set ::channels $name tracks [list {*}$order {*}[lmap track $tracks {
        if {$track in $order} { continue }
        set track
    }]]
    if {[llength $order]} { dict set ::channels $name ordered [llength $order] }
    dict set ::channels $name y $y
    dict set ::channels $name direction $direction
    dict set ::channels $name capacity $capacity
}

proc hook {name net x ypin {track ""} {layer m1}} {
    open_channel $name
    if {$track eq ""} { set track $net }
    set tracks [dict get $::channels $name tracks]
    if {[lsearch -exact $tracks $track] < 0} {
        lappend tracks $track
        dict set ::channels $name tracks $tracks
    }
    set pins [dict get $::channels $name pins]
    lappend pins [list $net $track $x $ypin $layer]
    dict set ::channels $name pins $pins
    if {[string index $net 0] ne "." && $net ni $::risers && [lsearch -exact $::trunks $net] < 0} {
        lappend ::trunks $net
    }
}

proc trunk_x {net} {
    if {[dict exists $::riser_x $net]} { return [dict get $::riser_x $net] }
    return [expr {1.0 + [lsearch -exact $::trunks $net] * $::trunk_pitch}]
}

proc pin_mean {net {only ""}} {
    set xs {}
    dict for {name channel} $::channels {
        if {$only ne "" && $name ne $only} { continue }
        foreach pin [dict get $channel pins] {
            if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 2] }
        }
    }
    return [expr {round([::tcl::mathop::+ {*}$xs] / double([llength $xs]) / 0.01) * 0.01}]
}

# A riser keeps 1 um clear of other risers and of the plate stubs of other nets.
# It also keeps 0.6 um from its own metal1 pins, whose via pads would
# otherwise leave a notch beside its own via on the track. It keeps 1 um
# clear of a MIM plate that it passes and stays east of the trunks, and
# moves to the nearest free place.
set ::riser_x [dict create]
proc riser_clear {net x low high taken stubs} {
    foreach other $taken {
        if {abs([lindex $other 0] - $x) < 1.0 && [lindex $other 1] ne $net} { return 0 }
    }
    foreach stub $stubs {
        if {abs([lindex $stub 0] - $x) < 0.6 && [lindex $stub 1] eq $net} { return 0 }
    }
    if {$x < $::block_x - 2.0} { return 0 }
    foreach plate $::plates {
        lassign $plate x1 y1 x2 y2
        if {$x > $x1 - 1.0 && $x < $x2 + 1.0 && $high > $y1 - 1.0 && $low < $y2 + 1.0} { return 0 }
    }
    return 1
}

proc place_risers {} {
    set taken {}
    set stubs {}
    dict for {name channel} $::channels {
        foreach pin [dict get $channel pins] {
            lassign $pin net track x ypin layer
            if {$layer eq "m3"} { lappend taken [list $x $net] }
            if {$layer eq "m1"} { lappend stubs [list $x $net] }
        }
    }
    foreach net $::risers {
        set ys {}
        dict for {name channel} $::channels {
            foreach pin [dict get $channel pins] {
                if {[lindex $pin 0] eq $net} { lappend ys [dict get $channel y] [channel_end $name] }
            }
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        set mean [pin_mean $net [expr {[dict exists $::riser_anchor $net] ? [dict get $::riser_anchor $net] : ""}]]
        for {set step 0} {$step < 1000} {incr step} {
            set x [expr {$mean + ($step % 2 ? -1 : 1) * (($step + 1) / 2)}]
            if {[riser_clear $net $x $low $high $taken $stubs]} { break }
        }
        lappend taken [list $x $net]
        dict set ::riser_x $net $x
        puts "riser $net at $x"
    }
}

proc track_y {name track} {
    set channel [dict get $::channels $name]
    set index [dict get $channel lanes $track]
    return [expr {[dict get $channel y] + [dict get $channel direction] * $index * $::track_pitch}]
}

# Tracks whose spans lie 2 um or more apart may share a lane. The last
# ordered track, a quiet one, keeps a lane of its own between the tracks
# ordered before it and the rest, and neither group shares a lane with the
# other.
proc pack_lanes {} {
    dict for {name channel} $::channels {
        set spans [dict create]
        foreach pin [dict get $channel pins] {
            lassign $pin net track x
            dict lappend spans $track $x
            if {[string index $net 0] ne "."} { dict lappend spans $track [trunk_x $net] }
        }
        set ordered [dict get $channel ordered]
        set taken {}
        set lanes [dict create]
        set floor 0
        foreach track [dict get $channel tracks] {
            set low [expr {[tcl::mathfunc::min {*}[dict get $spans $track]] - 1.0}]
            set high [expr {[tcl::mathfunc::max {*}[dict get $spans $track]] + 1.0}]
            set lane [llength $taken]
            if {[dict size $lanes] != $ordered - 1} {
                for {set index $floor} {$index < [llength $taken]} {incr index} {
                    if {![llength [lmap span [lindex $taken $index] {
                        expr {[lindex $span 0] < $high && [lindex $span 1] > $low ? 1 : [continue]}
                    }]]} {
                        set lane $index
                        break
                    }
                }
            }
            if {$lane == [llength $taken]} { lappend taken {} }
            lset taken $lane [list {*}[lindex $taken $lane] [list $low $high]]
            if {[dict size $lanes] == $ordered - 1} { set floor [llength $taken] }
            dict set lanes $track $lane
        }
        dict set ::channels $name lanes $lanes
        dict set ::channels $name width [llength $taken]
    }
}

# The bottom edge of a channel that runs downwards, or its top edge.
proc channel_end {name} {
    set channel [dict get $::channels $name]
    return [expr {[dict get $channel y] + [dict get $channel direction] * \
                  (([dict get $channel capacity] - 1) * $::track_pitch + 0.8)}]
}

proc draw_channels {} {
    set spans [dict create]
    dict for {name channel} $::channels {
        puts "channel $name: [dict get $channel width] of [dict get $channel capacity] tracks"
        if {[dict get $channel width] > [dict get $channel capacity]} {
            error "channel $name holds [dict get $channel width] tracks"
        }
        set extent [dict create]
        foreach pin [dict get $channel pins] {
            lassign $pin net track x ypin layer
            set y [track_y $name $track]
            if {$layer eq "m1"} {
                rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ypin
                cut via1 $x $y
            } else {
                rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ypin
                cut via2 $x $y
            }
            set xs [list $x]
            if {[string index $net 0] ne "."} {
                set trunk [trunk_x $net]
                lappend xs $trunk
                dict lappend spans $net $y
            }
            if {[dict exists $extent $net]} { lappend xs {*}[lrange [dict get $extent $net] 0 1] }
            dict set extent $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y]
        }
        dict for {net span} $extent {
            set y [lindex $span 2]
            rect m2 [expr {[lindex $span 0] - 0.16}] [expr {$y - 0.15}] [expr {[lindex $span 1] + 0.16}] [expr {$y + 0.15}]
        }
    }
    puts "[llength $::trunks] of $::trunk_room trunks"
    if {[llength $::trunks] > $::trunk_room} { error "[llength $::trunks] trunks" }
    dict for {net ys} $spans {
        set x [trunk_x $net]
        foreach y [lsort -unique -real $ys] { cut via2 $x $y }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.2, $low + 1.0)}]
        rect m3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        dict set ::trunk_top $net $high
    }
}

# ============================================================================
# Taps
# ============================================================================
# Rings are drawn on local interconnect only, so the stubs cross them. Magic's
# latch-up check missed the ring in the middle of the tall devices, so a tap
# also stands between every two units.
proc ring {kind x1 y1 x2 y2 {columns {}}} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set sides [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2]
    foreach x $columns { lappend sides $x $y1 $x $y2 }
    foreach {a b c d} $sides {
        rect $diff [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$d + 0.3}]
        rect li [expr {$a - 0.17}] [expr {$b - 0.17}] [expr {$c + 0.17}] [expr {$d + 0.17}]
    }
    foreach {a b c d} $sides {
        rect $contact [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
}

# ============================================================================
# MOS rows
# ============================================================================
# A unit is {type w l drain gate source}, or {gap width}. Units stand on one
# diffusion edge; sources and drains go to the channel below, gates above.
proc mos_row {units x ybase below above} {
    set top $ybase
    set taps {}
    foreach unit $units {
        if {[lindex $unit 0] eq "gap"} {
            set x [expr {$x + [lindex $unit 1]}]
            continue
        }
        lappend taps [expr {$x - 0.7}]
        lassign $unit type w l drain gate source
        if {[string match p* $type]} {
            set offset 0.18
            set bar 0.32
        } else {
            set offset 0.155
            set bar 0.275
        }
        set half [expr {$l / 2.0 + 0.29}]
        set x [expr {$x + $half}]
        place [device $type w $w l $l nf 1 guard 0 topc 1 botc 0] $x [expr {$ybase + $w / 2.0 + $offset}]
        set strip [expr {$l / 2.0 + 0.145}]
        hook $below $source [expr {$x - $strip}] [expr {$ybase + 0.2}]
        hook $below $drain  [expr {$x + $strip}] [expr {$ybase + 0.2}]
        hook $above $gate   $x [expr {$ybase + $w + $bar}]
        set top [expr {max($top, $ybase + $w + $bar + 0.115)}]
        set x [expr {$x + $half + 1.4}]
    }
    return [list $x $top [lrange $taps 1 end]]
}

# ============================================================================
# Resistor rows
# ============================================================================
# slots lists a chain label or D (dummy) for every column. A chain is
# {legs nodes ?first?}: nodes names the net at each end of each unit, "" for
# a strap. Unit j of a chain enters at the bottom when first + j is even, so
# straps alternate from top to bottom along the chain. A chain that goes on
# from another one in the same row takes that chain's unit count as first,
# so the net between them lands in one channel.
proc res_row {type l pitch x yc slots chains below above} {
    set inner [expr {$l / 2.0 + 0.2}]
    set outer [expr {$l / 2.0 + 1.9}]
    set cell [device $type l $l guard 0]
    set count [dict create]
    set row [incr ::rows]
    foreach slot $slots {
        place $cell $x $yc
        if {$slot eq "D"} {
            hook $below VSS $x [expr {$yc - $outer}]
            hook $above VSS $x [expr {$yc + $outer}]
        } else {
            lassign [dict get $chains $slot] legs nodes first
            if {$first eq ""} { set first 0 }
            dict incr count $slot
            set unit [expr {([dict get $count $slot] - 1) / $legs}]
            foreach node [list $unit [expr {$unit + 1}]] end {entry exit} {
                set bottom [expr {(($first + $unit) % 2 == 0) == ($end eq "entry")}]
                set net [lindex $nodes $node]
                set track $net
                if {$net eq ""} {
                    set net ".$row.$slot.$node"
                    set track ".$slot"
                }
                if {$bottom} {
                    hook $below $net $x [expr {$yc - $inner}] $track
                } else {
                    hook $above $net $x [expr {$yc + $inner}] $track
                }
            }
        }
        set x [expr {$x + $pitch}]
    }
    return $x
}

proc chain_nodes {first units last} {
    return [list $first {*}[lrepeat [expr {$units - 1}] ""] $last]
}

# ============================================================================
# Bipolar array
# ============================================================================
# The square array at the kit's pitch shares its collector rings. Each base
# ring is strapped to the collector ring on local interconnect, and so is each
# dummy's emitter. Emitters leave upwards on metal2 lines, two in a column
# that holds a Q1 or Q3 unit. The pattern lists its rows from the top.
proc pnp_array {x0 y0 pattern above} {
    set pitch $::pnp_pitch
    set rows [llength $pattern]
    set columns [llength [lindex $pattern 0]]
    set last [expr {$rows - 1}]
    set top [expr {$y0 + $last * $pitch + 6.7}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$x0 + $column * $pitch}]
            set y [expr {$y0 + $row * $pitch}]
            place sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 $x $y
            set label [lindex $pattern [expr {$last - $row}] $column]
            set reach [expr {$label eq "D" ? 1.75 : 1.2}]
            rect li [expr {$x + 0.2}] [expr {$y + 3.15}] [expr {$x + $reach}] [expr {$y + 3.39}]
        }
    }
    for {set column 0} {$column < $columns} {incr column} {
        set nets [lmap line $pattern {lindex $line $column}]
        set shared [expr {"NA" in $nets || "E3" in $nets}]
        if {"NA" in $nets && "E3" in $nets} { error "column $column holds Q1 and Q3" }
        foreach net {E2 NA E3} shift [list [expr {$shared ? -0.9 : 0.0}] 0.9 0.9] {
            set low {}
            for {set row 0} {$row < $rows} {incr row} {
                if {[lindex $pattern [expr {$last - $row}] $column] ne $net} { continue }
                set x [expr {$x0 + $column * $pitch + 3.35 + $shift}]
                set y [expr {$y0 + $row * $pitch + 3.35}]
                cut via1 $x $y
                if {$low eq ""} { set low $y }
            }
            if {$low eq ""} { continue }
            rect m2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$top + 0.6}]
            cut via1 $x [expr {$top + 0.6}]
            hook $above $net $x [expr {$top + 0.6}]
        }
    }
    rect li [expr {$x0 + 0.13}] [expr {$top - 0.3}] [expr {$x0 + 0.6}] [expr {$top + 0.6}]
    cut mcon [expr {$x0 + 0.365}] [expr {$top + 0.35}]
    hook $above VSS [expr {$x0 + 0.365}] [expr {$top + 0.35}]
    return $top
}

# ============================================================================
# Floorplan, from the bottom up
# ============================================================================
# Blocks side by side in a band hook into the band's two channels, so a net
# that several of them use takes one track there.
set ::rows 0
set y 2.0

# A channel below a band runs downwards from its top track. Both return the
# height at which the band's rows may start.
proc channel_below {name} {
    global y track_pitch channel_tracks
    set tracks [dict get $channel_tracks $name]
    channel $name [expr {$y + ($tracks - 1) * $track_pitch}] -1 $tracks
    return [expr {$y + $tracks * $track_pitch}]
}

proc channel_above {name bottom} {
    global channel_tracks
    channel $name $bottom 1 [dict get $channel_tracks $name]
    return [channel_end $name]
}

proc order {name tracks} {
    set channel [dict get $::channels $name]
    channel $name [dict get $channel y] [dict get $channel direction] [dict get $channel capacity] $tracks
}

# ---- MOS rows, each in its own ring of taps ----
# A PMOS row stands in an n-well of its own. Returns the ring's east edge
# and the top of the devices.
proc mos_ring {kind units x ybase below above} {
    lassign [mos_row $units [expr {$x + 2.0}] $ybase $below $above] right top taps
    ring $kind [expr {$x + 0.5}] [expr {$ybase - 1.2}] [expr {$right + 0.5}] [expr {$top + 0.8}] $taps
    if {$kind eq "n"} {
        rect nwell [expr {$x - 0.1}] [expr {$ybase - 1.8}] [expr {$right + 1.1}] [expr {$top + 1.4}]
    }
    cut mcon [expr {$x + 0.5}] [expr {$ybase + 1.0}]
    hook $below [expr {$kind eq "n" ? "VDD" : "VSS"}] [expr {$x + 0.5}] [expr {$ybase + 1.0}]
    return [list [expr {$right + 1.1}] $top]
}

# ---- MIM capacitors ----
# The bottom plate leaves downwards on metal3, the top plate upwards on
# metal4. Risers keep clear of the plates. Returns the east edge and the
# lowest height for the channel above.
set ::plates {}
proc mim {x y w h orient bottom top below above} {
    set xc [expr {$x + $w / 2.0}]
    set yc [expr {$y + $h / 2.0}]
    if {$orient == 90} {
        place [device cap_mim_m3_1 w $h l $w] $xc $yc 90
    } else {
        place [device cap_mim_m3_1 w $w l $h] $xc $yc
    }
    lassign [lmap value [box values] {expr {$value * 0.005}}] x1 y1 x2 y2
    lappend ::plates [list $x1 $y1 $x2 $y2]
    hook $below $bottom $xc $y "" m3
    rect m4 [expr {$xc - 1.0}] [expr {$yc + $h / 2.0 - 1.0}] [expr {$xc + 1.0}] [expr {$y2 + 1.8}]
    cut via3 $xc [expr {$y2 + 1.4}]
    hook $above $top $xc [expr {$y2 + 1.4}] "" m3
    return [list $x2 [expr {$y2 + 2.8}]]
}

# ---- Trim segments, one chain from TRIM down to VSS ----
# The half segment's two units fill the head of the first row, in parallel
# from TRIM to TS0. The binary chain runs on from TS0.
set trim_nodes [list TS0]
set taps [dict create]
set node 0
for {set bit 0} {$bit < $trim_bits} {incr bit} {
    incr node [expr {1 << $bit}]
    dict set taps $node [expr {$bit == $trim_bits - 1 ? "VSS" : "TS[expr {$bit + 1}]"}]
}
set trim_units $node
set row_ends {}
for {set end [expr {$trim_row_units - $half_units}]} {$end < $trim_units} {incr end $trim_row_units} {
    lappend row_ends $end
}
for {set index 1} {$index <= $trim_units} {incr index} {
    if {[dict exists $taps $index]} {
        lappend trim_nodes [dict get $taps $index]
    } elseif {$index in $row_ends} {
        lappend trim_nodes TX$index
    } else {
        lappend trim_nodes ""
    }
}
set trim_half [expr {$trim_l / 2.0 + 2.3}]
set first 0
set row 0
foreach last [list {*}$row_ends $trim_units] {
    set yc [expr {[channel_below trim$row.below] + $trim_half}]
    channel_above trim$row.above [expr {$yc + $trim_half + 0.8}]
    set slots [lrepeat [expr {$trim_legs * ($last - $first)}] T]
    set chains [dict create T [list $trim_legs [lrange $trim_nodes $first $last]]]
    if {$first == 0} {
        set legs [expr {$half_units * $trim_legs}]
        set slots [list {*}[lrepeat $legs H] {*}$slots]
        dict set chains H [list $legs {TRIM TS0}]
    }
    res_row $trim_res $trim_l $trim_pitch $block_x $yc [list D {*}$slots D] $chains trim$row.below trim$row.above
    set y [channel_end trim$row.above]
    set first $last
    incr row
}

# ---- Trim switches and their inverters, beside the bipolar array ----
# The code and trim-gate lines swing rail to rail at each trim step, so the
# switches and their inverters form a block of their own, and those lines
# share no channel with OPBIAS, AO or PC3. Beside those nodes they put 21,
# 16 and 2 fF, and each LSB step kicked VBG by 30 mV with a tail that
# outlasted the comparator's strobe. Above the array VSS stands between the
# code lines and the emitter lines.
set band $y

# Half segment first, then bits 0 to 5
set trim_inputs [list H HALF]
set segments [list H TS0 $switch_wh]
for {set bit 0} {$bit < $trim_bits} {incr bit} {
    lappend trim_inputs $bit CODE$bit
    lappend segments $bit [expr {$bit == $trim_bits - 1 ? "VSS" : "TS[expr {$bit + 1}]"}] \
        [expr {$switch_w0 / double(1 << $bit)}]
}
set nmos {}
set upper TRIM
foreach {bit lower width} $segments {
    set unit_w [expr {min($width, $switch_unit_w)}]
    for {set unit 0} {$unit < round($width / $unit_w)} {incr unit} {
        lappend nmos [list nfet_01v8 $unit_w $switch_l $upper TG$bit $lower]
    }
    lappend nmos [list nfet_01v8 $inv_n_w $inv_l TG$bit [dict get $trim_inputs $bit] VSS] {gap 1}
    set upper $lower
}
set base [channel_below switch.below]
lassign [mos_ring p $nmos $block_x [expr {$base + 2.0}] switch.below switch.above] switch_right top
set y [channel_above switch.above [expr {$top + 2.2}]]

set pmos {}
foreach {bit input} $trim_inputs {
    lappend pmos [list pfet_01v8 $inv_p_w $inv_l TG$bit $input VDD]
}
set base [channel_below inverter.below]
lassign [mos_ring n $pmos $block_x [expr {$base + 2.0}] inverter.below pnp.above] inverter_right inverter_top

# Bipolar array
set pattern {}
for {set row 0} {$row < $pnp_rows} {incr row} {
    set line {}
    for {set column 0} {$column < $pnp_columns} {incr column} {
        if {$row in [list 0 [expr {$pnp_rows - 1}]] || $column in [list 0 [expr {$pnp_columns - 1}]]
            || [list [expr {$row - 1}] [expr {$column - 1}]] in $dummy_sites} {
            lappend line D
        } elseif {[list [expr {$row - 1}] [expr {$column - 1}]] in $q1_sites} {
            lappend line NA
        } elseif {[list [expr {$row - 1}] [expr {$column - 1}]] in $q3_sites} {
            lappend line E3
        } else {
            lappend line E2
        }
    }
    lappend pattern $line
}
set pnp_x [expr {max($switch_right, $inverter_right) + $block_gap}]
set pnp_top [pnp_array $pnp_x [expr {$band + 1.0}] $pattern pnp.above]
set y [channel_above pnp.above [expr {max($pnp_top + 1.4, $inverter_top + 2.2)}]]
order pnp.above {E2 NA E3 VSS}

# ---- Core resistor row: R4 and R5 about R1 and the curvature trim ----
proc centroid {slots label} {
    set indices [lsearch -all -exact $slots $label]
    return [expr {[::tcl::mathop::+ {*}$indices] / double([llength $indices])}]
}

# R4A and R4B alternate in the left half, and the right half is the left half
# reversed with A and B swapped. With an odd count a plain alternation leaves
# their centroids nearly two pitches apart, so the left half turns its phase
# once, where the centroids come closest. R5A and R5B (E and F) stand at an
# even step among them. Each of their sites pairs with its mirror across the
# row, so both centroids lie at the row's centre when the offsets of the E
# sites from the centre cancel those of the F sites. At seven units no
# repeating order such as E F F E does this, so the left half takes the order
# with the fewest like neighbours among those that do. Whether any order
# does depends on the length of the middle, so the sites may move off the
# centre of the half by as few slots as that takes (three at a middle of 31
# units). R1 and the curvature trim fill the middle.
proc core_slots {r4 r5 middle} {
    set size [expr {$r4 + $r5}]
    set step [expr {$size / $r5}]
    set centred [expr {($size - ($r5 - 1) * $step) / 2}]
    set mirror [expr {2 * $size + [llength $middle] - 1}]

    # Start and order of R5A and R5B
    set candidates {}
    for {set start 0} {$start + ($r5 - 1) * $step < $size} {incr start} {
        for {set mask 0} {$mask < (1 << $r5)} {incr mask} {
            set order {}
            set offset 0
            set repeats 0
            for {set site 0} {$site < $r5} {incr site} {
                set label [expr {($mask >> ($r5 - 1 - $site)) & 1 ? "F" : "E"}]
                set position [expr {$start + $site * $step}]
                incr offset [expr {($label eq "E" ? 1 : -1) * (2 * $position - $mirror)}]
                if {$site > 0 && $label eq [lindex $order end]} { incr repeats }
                lappend order $label
            }
            lappend candidates [list [expr {abs($offset)}] [expr {abs($start - $centred)}] $repeats $start $order]
        }
    }

    # lsort is stable, so the last key sorted is the first that counts.
    foreach key {2 1 0} { set candidates [lsort -integer -index $key $candidates] }
    lassign [lindex $candidates 0] - - - start r5_order

    # Phase turn of R4A and R4B
    set best {}
    for {set turn 0} {$turn <= $r4 / 2} {incr turn} {
        set left {}
        set count 0
        for {set index 0} {$index < $size} {incr index} {
            set offset [expr {$index - $start}]
            if {$offset >= 0 && $offset % $step == 0 && $offset / $step < $r5} {
                lappend left [lindex $r5_order [expr {$offset / $step}]]
                continue
            }
            lappend left [expr {($count < 2 * $turn) == ($count % 2 == 0) ? "A" : "B"}]
            incr count
        }
        set right [lmap slot [lreverse $left] {string map {A B B A E F F E} $slot}]
        set slots [list {*}$left {*}$middle {*}$right]
        set gap [expr {abs([centroid $slots A] - [centroid $slots B])}]
        if {$best eq "" || $gap < $best} {
            set best $gap
            set chosen $slots
        }
    }
    puts "core row centroids: R4A [centroid $chosen A], R4B [centroid $chosen B], R5A [centroid $chosen E],\
          R5B [centroid $chosen F], R1 [centroid $chosen C]"
    return [list D {*}$chosen D]
}

set core_unit [list res_high_po_1p41 $core_l $core_pitch]
set bias_unit [list res_high_po_0p35 $res_l $res_pitch]

set r1_half [lrepeat [expr {$r1_units * $r1_legs / 2}] C]

# The legs of RC0 (K) stand before, between and after the two RC1 units (L),
# so both share the row's centre.
if {$rc0_units * $curv_legs != $rc1_units + 1} { error "RC0 legs do not frame the RC1 units" }
set curv_middle [list K]
for {set unit 0} {$unit < $rc1_units} {incr unit} {
    lappend curv_middle {*}[lrepeat $curv_legs L] K
}
set core_middle [list {*}$r1_half {*}$curv_middle {*}$r1_half]
set core_half [expr {$core_l / 2.0 + 2.3}]
set base [channel_below core.below]
set yc [expr {$base + $core_half}]
set x [res_row {*}$core_unit $block_x $yc [core_slots $r4_units $r5_units $core_middle] \
    [dict create A [list 1 [chain_nodes NA $r4_units VSS]] \
                 B [list 1 [chain_nodes NB $r4_units VSS]] \
                 E [list 1 [chain_nodes NA $r5_units NJ]] \
                 F [list 1 [chain_nodes NB $r5_units NJ]] \
                 C [list $r1_legs [chain_nodes NB $r1_units E2]] \
                 L [list $curv_legs [chain_nodes NJ $rc1_units NC1]] \
                 K [list $curv_legs [chain_nodes NC1 $rc0_units E3]]] core.below core.above]

# Source degeneration beside it, in a row of its own. Every chain's centroid
# lies at the row's centre, and RS1 and RS2, like RS3A and RS3B, take each
# other's sites mirrored through it.
foreach label [lsort -unique $degeneration_order] {
    if {[llength [lsearch -all -exact $degeneration_order $label]] != [dict get $degeneration_units $label]} {
        error "degeneration row holds the wrong count of $label"
    }
}
foreach {one other} {RS1 RS2 RS3A RS3B} {
    if {[centroid $degeneration_order $one] != [centroid $degeneration_order $other]} {
        error "$one and $other do not share a centroid"
    }
}
set chains [dict create]
dict for {label units} $degeneration_units {
    dict set chains $label [list 1 [chain_nodes VDD $units [dict get $degeneration_nets $label]]]
}
set x [res_row {*}$core_unit [expr {$x + $block_gap}] $yc [list D {*}$degeneration_order D] $chains \
    core.below core.above]

# The regulation amplifier's capacitor at the end of the band
lassign [mim [expr {$x + $block_gap}] [expr {$base + 3.0}] $crc_side $crc_side 0 PC3 RZ core.below core.above] - top
set y [channel_above core.above [expr {max($yc + $core_half + 0.8, $top)}]]

# ---- PMOS mirror ----
set pmos {}
set lvt pfet_01v8_lvt
lappend pmos [list $lvt $mirror_w $mirror_l VDD VDD VDD]
foreach device $mirror_order {
    lappend pmos [list $lvt $mirror_w $mirror_l {*}[dict get $mirror_pins $device]]
}
lappend pmos [list $lvt $mirror_w $mirror_l VDD VDD VDD]
set base [channel_below mirror.below]
lassign [mos_ring n $pmos $block_x [expr {$base + 2.0}] mirror.below mirror.above] - top
set y [channel_above mirror.above [expr {$top + 2.2}]]
order mirror.above {PG PG7}

# ---- NMOS: op-amp, regulation amplifier, curvature switches ----
set nmos {}
set lvt nfet_01v8_lvt
lappend nmos [list $lvt $pair_w $pair_l VSS VSS VSS]
foreach device $pair_order {
    if {$device eq "XM1"} {
        lappend nmos [list $lvt $pair_w $pair_l MIR NA .TAIL]
    } else {
        lappend nmos [list $lvt $pair_w $pair_l FIRST NB .TAIL]
    }
}
lappend nmos [list $lvt $pair_w $pair_l VSS VSS VSS] {gap 2}
lappend nmos [list nfet_01v8 $reg_pair_w $reg_pair_l VSS VSS VSS] \
             [list nfet_01v8 $reg_pair_w $reg_pair_l RM C3 .RT] \
             [list nfet_01v8 $reg_pair_w $reg_pair_l AO CA .RT] \
             [list nfet_01v8 $reg_pair_w $reg_pair_l VSS VSS VSS] {gap 2}
lappend nmos [list nfet_01v8 $diode_w $bias_n_l VSS VSS VSS] \
             [list nfet_01v8 $diode_w $bias_n_l OPBIAS OPBIAS VSS] \
             [list nfet_01v8 $tail_w $bias_n_l .TAIL OPBIAS VSS] \
             [list nfet_01v8 $reg_bias_w $reg_bias_l .RT OPBIAS VSS] \
             [list nfet_01v8 $reg_bias_w $reg_bias_l PC3 OPBIAS VSS] \
             [list nfet_01v8 $diode_w $bias_n_l VSS VSS VSS] {gap 2}
for {set unit 0} {$unit < $sink_units} {incr unit} {
    lappend nmos [list nfet_01v8 $sink_w $sink_l OPOUT OPBIAS VSS]
}
lappend nmos {gap 2}
foreach bit {1 0} upper {NJ NC1} lower {NC1 E3} {
    for {set unit 0} {$unit < round($curv_n_w / $curv_unit_w)} {incr unit} {
        lappend nmos [list $lvt $curv_unit_w $curv_n_l $upper CURV$bit $lower]
    }
}
lappend nmos [list nfet_01v8 $inv_n_w $inv_l CB1 CURV1 VSS] \
             [list nfet_01v8 $inv_n_w $inv_l CB0 CURV0 VSS]

# Cascodes and the cascode bias beside them
set pmos {}
set lvt pfet_01v8_lvt
lappend pmos [list $lvt $cascode_w $cascode_l VDD VDD VDD]
foreach device $cascode_order {
    lappend pmos [list $lvt $cascode_w $cascode_l {*}[dict get $cascode_pins $device]]
}
lappend pmos [list $lvt $cascode_w $cascode_l VDD VDD VDD]
for {set unit 0} {$unit < $pc_diode_units} {incr unit} {
    lappend pmos [list $lvt $cascode_w $cascode_l PC PC SC]
}
lappend pmos [list $lvt $cascode_w $cascode_l VDD VDD VDD]

set base [channel_below nmos.below]
lassign [mos_ring p $nmos $block_x [expr {$base + 2.0}] nmos.below nmos.above] x top
lassign [mos_ring n $pmos [expr {$x + $block_gap}] [expr {$base + 2.0}] nmos.below nmos.above] - cascode_top
set y [channel_above nmos.above [expr {max($top, $cascode_top) + 2.2}]]
# A quiet track stands between the loop nodes and the curvature lines.
order nmos.above {NA NB C3 CA OPBIAS VSS}

# ---- Bias, filter and compensation chains, Rout ----
set res_half [expr {$res_l / 2.0 + 2.3}]
set base [channel_below bias.below]
set yc [expr {$base + $res_half}]
set x [res_row {*}$bias_unit $block_x $yc \
    [list D {*}[lrepeat $rs_units S] {*}[lrepeat $rt_units T] {*}[lrepeat $pb_units P] \
            {*}[lrepeat $z_units Z] {*}[lrepeat $rz_units R] {*}[lrepeat $rf_units F] D] \
    [dict create S [list 1 [chain_nodes VDD $rs_units S4]] \
                 T [list 1 [chain_nodes VDD $rt_units SC]] \
                 P [list 1 [chain_nodes PC $pb_units VSS]] \
                 Z [list 1 [chain_nodes AO $z_units RZ]] \
                 R [list 1 [chain_nodes FIRST $rz_units ZERO]] \
                 F [list 1 [chain_nodes PG $rf_units PG7]]] bias.below bias.above]
res_row {*}$bias_unit [expr {$x + $block_gap}] $yc \
    [list D {*}[lrepeat [expr {2 * $rout_units}] O] {*}[lrepeat $rout_quad_legs Q] D] \
    [dict create O [list 2 [chain_nodes VBG $rout_units .NOUT3]] \
                 Q [list $rout_quad_legs {.NOUT3 TRIM} $rout_units]] bias.below bias.above
set y [channel_above bias.above [expr {$yc + $res_half + 0.8}]]

# ---- PMOS: bias outputs, op-amp and regulation loads, curvature switches ----
set pmos {}
lappend pmos [list $lvt $bias_w $bias_l VDD VDD VDD] \
             [list $lvt $bias_w $bias_l OPBIAS PG S4] \
             [list $lvt $bias_w $bias_l IBUF PG S5] \
             [list $lvt $bias_w $bias_l ICMP PG S6] \
             [list $lvt $bias_w $bias_l VDD VDD VDD] {gap 2}
lappend pmos [list $lvt $load_w $load_l VDD VDD VDD] \
             [list $lvt $load_w $load_l MIR MIR VDD] \
             [list $lvt $load_w $load_l FIRST MIR VDD] \
             [list $lvt $load_w $load_l VDD VDD VDD] {gap 2}
lappend pmos [list $lvt $stage_w $stage_l OPOUT FIRST VDD] {gap 2}
lappend pmos [list $lvt $reg_load_w $reg_load_l VDD VDD VDD] \
             [list $lvt $reg_load_w $reg_load_l RM RM VDD] \
             [list $lvt $reg_load_w $reg_load_l AO RM VDD]
for {set unit 0} {$unit < $reg_out_units} {incr unit} {
    lappend pmos [list $lvt $reg_load_w $reg_load_l PC3 AO VDD]
}
lappend pmos [list $lvt $reg_load_w $reg_load_l VDD VDD VDD] {gap 2}
foreach bit {1 0} upper {NJ NC1} lower {NC1 E3} {
    for {set unit 0} {$unit < round($curv_p_w / $curv_unit_w)} {incr unit} {
        lappend pmos [list $lvt $curv_unit_w $curv_p_l $upper CB$bit $lower]
    }
}
lappend pmos {gap 2} [list pfet_01v8 $inv_p_w $inv_l CB1 CURV1 VDD] \
                     [list pfet_01v8 $inv_p_w $inv_l CB0 CURV0 VDD]
set base [channel_below pmos.below]
lassign [mos_ring n $pmos $block_x [expr {$base + 2.0}] pmos.below pmos.above] x top

# The op-amp's Miller capacitor lies on its side beside the PMOS row.
lassign [mim [expr {$x + $block_gap}] [expr {$base + 3.0}] $cc_l $cc_w 90 OPOUT ZERO pmos.below pmos.above] - cap_top
set y [channel_above pmos.above [expr {max($top + 2.2, $cap_top)}]]
# The curvature nodes keep VDD between them and the gate lines.
order pmos.below {S4 S5 S6 OPBIAS IBUF ICMP MIR FIRST OPOUT RM AO PC3 NJ NC1 E3 VDD}
order pmos.above {PG MIR FIRST RM AO VDD}

# ============================================================================
# Wiring, ports and output
# ============================================================================
place_risers
pack_lanes
draw_channels
paint_cuts

set ports {VDD VSS VBG OPOUT PG NA OPBIAS IBUF ICMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF CURV0 CURV1}
set order 0
foreach port $ports {
    set x [trunk_x $port]
    set y [dict get $::trunk_top $port]
    box values [um [expr {$x - 0.15}]] [um [expr {$y - 0.4}]] [um [expr {$x + 0.15}]] [um [expr {$y - 0.1}]]
    label $port c m3
    port make [incr order]
}

select top cell
puts "bg_core bounding box [box values]"
gds write bg_core.gds
quit -noprompt
