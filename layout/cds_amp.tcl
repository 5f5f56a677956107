# CDS amplifier cells: OTA and capacitor array

proc r   {l x1 y1 x2 y2} {box values ${x1}um ${y1}um ${x2}um ${y2}um; paint $l}
proc via {k x1 y1 x2 y2} {box values ${x1}um ${y1}um ${x2}um ${y2}um; sky130::${k}_draw}
proc pin {n l x1 y1 x2 y2} {box values ${x1}um ${y1}um ${x2}um ${y2}um; label $n c $l; port make}
proc place {c i x y {o 0}} {box values 0 0 0 0; getcell $c $o child 0 0 parent ${x}um ${y}um; identify $i}

# ---- OTA ----

# Make a transistor cell with gate contacts on one side only
proc ota_mos {device w l nf top} {
    magic::gencell_makecell sky130::sky130_fd_pr__$device w $w l $l nf $nf guard 0 \
        topc $top botc [expr {!$top}]
}

# Place a transistor by the centre and bottom of its diffusion
# The generator centres each cell on its gate poly, which reaches further on the contact
# side, so the diffusion sits off centre by an amount that depends on side and well.
proc ota_fet {cell name x bottom w side} {
    set offset [dict get {ntop 0.155 nbot -0.155 pbot -0.18} $side]
    place $cell $name $x [format %.3f [expr {$bottom + $w / 2.0 + $offset}]]
}

# Find a source or drain strip
proc ota_strip {x l nf k} {format %.3f [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]}

# Drop a via stack from metal lo to metal hi, with pads on the metals between
proc ota_via {x y lo hi} {
    foreach kind {via1 via2 via3} level {1 2 3} size {0.26 0.28 0.32} {
        if {$level >= $lo && $level < $hi} {
            set h [expr {$size / 2.0}]
            via $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
        if {$level > $lo && $level < $hi} {
            r m$level [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

# Draw a horizontal or vertical wire of the given width along its centre line
proc ota_h {layer x1 x2 y {w 0.4}} {r $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}
proc ota_v {layer x y1 y2 {w 0.4}} {r $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}

# Join an m1 strip or bar to an m2 track
proc ota_via1 {x y} {ota_via $x $y 1 2}

# Tie every terminal of a dummy to one m1 block
proc ota_dummy {x w y1 y2} {r m1 [expr {$x - $w}] $y1 [expr {$x + $w}] $y2}

proc draw_ota {} {
    load ota
    box values 0 0 0 0
    set width 51.3
    set height 42.2

    # Device cells
    set pair       [ota_mos nfet_01v8_lvt 5 0.5 2 0]
    set pair_dummy [ota_mos nfet_01v8_lvt 5 0.5 1 0]
    set cascode    [ota_mos nfet_01v8_lvt 5 0.5 2 1]
    set cas_dummy  [ota_mos nfet_01v8_lvt 5 0.5 1 1]
    set load       [ota_mos pfet_01v8 10 2 2 0]
    set load_dummy [ota_mos pfet_01v8 10 2 1 0]
    set bias_pfet  [ota_mos pfet_01v8 2 2 1 0]
    set driver     [ota_mos pfet_01v8 10 0.5 4 0]
    set sink       [ota_mos nfet_01v8 7.5 1 4 1]
    set tail       [ota_mos nfet_01v8 6.5 1 2 1]
    set mirror     [ota_mos nfet_01v8 2 1 1 1]
    set cas_diode  [ota_mos nfet_01v8_lvt 3.33 0.5 1 1]
    set rc         [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 16.8 nx 4]
    set rz         [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 22]
    set cc         [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2]

    # Row heights
    set sink_bottom 2.0
    set nrow_top 9.5
    set pair_bottom 12.5
    set pair_top 17.5
    set cas_bottom 18.5
    set cas_top 23.5
    set load_bottom 30.5
    set load_top 40.5
    set pfet_pad [expr {$load_bottom - 0.32}]
    set small_pad [expr {$load_top - 2.0 - 0.32}]

    # Rails with substrate and well taps
    foreach layer {m1 m2 m3} {
        r $layer 0 0 $width 1.2
        r $layer 0 40.9 $width 42.0
    }
    r psubdiff 0.3 0.25 [expr {$width - 0.3}] 0.95
    r psc 0.4 0.4 [expr {$width - 0.4}] 0.8
    r mcon 0.4 0.4 [expr {$width - 0.4}] 0.8
    r nwell 0 30.0 42.0 $height
    r nsubdiff 0.4 41.05 41.6 41.65
    r nsc 0.5 41.2 41.5 41.5
    r mcon 0.5 41.2 41.5 41.5
    r li 0.3 0.3 [expr {$width - 0.3}] 0.9
    r li 0.4 41.1 41.6 41.6
    foreach y {0.6 41.45} {
        for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
            ota_via $x $y 1 3
        }
    }

    # Input pair and cascodes, ABBA between dummies
    set columns {11.0 A 13.4 B 15.8 B 18.2 A}
    foreach {x side} $columns {
        set i [string tolower $side][expr {$x < 15 ? 1 : 2}]
        ota_fet $pair    xm_pair_$i $x $pair_bottom 5 nbot
        ota_fet $cascode xm_cas_$i $x $cas_bottom 5 ntop
        r m1 [expr {$x - 0.115}] [expr {$pair_top - 0.1}] [expr {$x + 0.115}] [expr {$cas_bottom + 0.1}]
        foreach k {0 2} {
            set s [ota_strip $x 0.5 2 $k]
            ota_via1 $s 13.2
            ota_via1 $s [expr {$side eq "A" ? 19.5 : 21.7}]
        }
        ota_via1 $x [expr {$side eq "A" ? 16.6 : 14.8}]
    }
    foreach x {9.0 20.2} i {1 2} {
        ota_fet $pair_dummy xm_pair_dummy$i $x $pair_bottom 5 nbot
        ota_fet $cas_dummy  xm_cas_dummy$i  $x $cas_bottom 5 ntop
        ota_dummy $x 0.54 12.1 23.9
    }
    ota_h m2 1.3 19.2 13.2
    ota_h m2 13.2 16.0 14.8
    ota_h m2 10.8 18.4 16.6
    ota_h m2 10.0 19.2 19.5
    ota_h m2 12.4 16.8 21.7

    # Substrate tap above the cascodes, tied through the east dummy
    r psubdiff 6.0 25.05 21.0 25.55
    r psc 6.1 25.15 20.9 25.45
    r mcon 6.1 25.15 20.9 25.45
    r li 6.0 25.0 21.0 25.6
    r m1 6.0 25.0 21.0 25.6
    r m1 19.66 23.9 20.74 25.6

    # Pair gates, inn on A and inp on B
    set gate_pad [expr {$pair_bottom - 0.275}]
    foreach {x1 x2} {10.375 11.625 17.575 18.825} x {11.0 18.2} {
        ota_h m1 $x1 $x2 $gate_pad 0.23
        r m1 [expr {$x - 0.15}] 11.35 [expr {$x + 0.15}] $gate_pad
        ota_via1 $x 11.5
    }
    ota_h m1 12.775 16.425 $gate_pad 0.23
    r m1 14.45 10.55 14.75 $gate_pad
    ota_via1 14.6 10.7
    ota_h m2 10.8 21.5 11.5
    ota_h m2 0 14.8 10.7

    # Cascode gate bar, running over the dummy to the bias diode
    r m1 10.375 [expr {$cas_top + 0.16}] 18.825 24.5
    r m1 6.37 24.15 10.4 24.5

    # Cascode bias diode and its poly resistor, folded four times
    ota_fet $cas_diode xmcd 6.6 [expr {$cas_top - 3.33}] 3.33 ntop
    r m1 6.37 [expr {$cas_top + 0.16}] 6.83 24.5
    r m1 6.83 [expr {$cas_top - 0.1}] 7.11 [expr {$cas_top + 0.39}]
    place $rc xrc 2.75 12.8
    r m1 3.87 21.25 6.32 21.55
    r m1 2.21 22.85 3.29 23.15
    r m1 1.38 2.35 2.46 2.65
    r m1 3.04 2.35 4.12 2.65
    ota_v m2 1.505 13.0 22.35
    ota_via1 1.505 22.15

    # Bias row on ib, tops aligned under one gate bar
    ota_fet $mirror xmb1 7.2  [expr {$nrow_top - 2.0}] 2 ntop
    ota_fet $mirror xmb0 9.4  [expr {$nrow_top - 2.0}] 2 ntop
    ota_fet $tail   xmt  12.4 [expr {$nrow_top - 6.5}] 6.5 ntop
    ota_fet $sink   xm8  17.2 $sink_bottom 7.5 ntop
    r m1 6.72 [expr {$nrow_top + 0.16}] 19.615 10.0
    r m1 9.93 [expr {$nrow_top - 0.1}] 10.16 10.0
    ota_via1 6.9 9.83
    ota_h m2 0 7.03 9.83
    foreach {x bottom} {7.845 7.5  8.755 7.5  11.11 3.0  13.69 3.0  14.62 2.0  17.2 2.0  19.78 2.0} {
        r m1 [expr {$x - 0.115}] 1.0 [expr {$x + 0.115}] $bottom
    }

    # Tail current into the pair sources
    ota_via 12.4 6.0 1 3
    ota_v m3 12.4 6.0 13.2
    ota_via 12.4 13.2 2 3

    # pb from the bias mirror up to the pfet diodes
    ota_via1 6.555 8.3
    ota_h m2 4.75 6.7 8.3
    ota_via 4.9 8.3 2 3
    ota_v m3 4.9 8.3 37.98

    # Dummy ties to vss, the west one over the bias gate bar
    ota_via 9.0 15.6 1 3
    ota_v m3 9.0 0.6 15.6
    r m1 20.3 1.0 20.74 12.2

    # Output sink drains
    foreach k {1 3} {ota_via1 [ota_strip 17.2 1 4 $k] 7.2}
    ota_h m2 15.75 19.6 7.2
    ota_via 19.4 7.2 2 3
    ota_h m3 19.25 27.4 7.2

    # Take inn east well below the capacitor
    # Run 1.7 um from the bottom plate's edge, it coupled out to inn by 0.4 fF in place of 0.16 fF.
    ota_via 21.3 11.5 1 2
    ota_v m1 21.3 1.6 11.5
    ota_h m1 21.1 $width 1.8
    ota_via 50.95 1.8 1 3
    r m3 50.6 1.55 $width 2.05

    # Shield inn with vss where out crosses and along the run
    r m2 20.9 0 50.2 2.3
    r m2 20.3 6.7 21.9 7.7
    ota_via1 20.52 7.2

    # Load mirror, ABBA between dummies, sources up to the rail
    set load_columns {15.3 A 20.7 B 26.1 B 31.5 A}
    foreach {x side} $load_columns {
        set i [string tolower $side][expr {$x < 23 ? 1 : 2}]
        ota_fet $load xm_load_$i $x $load_bottom 10 pbot
        foreach k {0 2} {
            set s [ota_strip $x 2 2 $k]
            r m1 [expr {$s - 0.115}] $load_top [expr {$s + 0.115}] 40.95
        }
        if {$side eq "A"} {
            r m1 [expr {$x - 0.115}] [expr {$pfet_pad - 0.115}] [expr {$x + 0.115}] 30.6
        } else {
            ota_via1 $x 32.0
        }
    }
    foreach x {11.1 35.7} i {1 2} {
        ota_fet $load_dummy xm_load_dummy$i $x $load_bottom 10 pbot
        ota_dummy $x 1.29 [expr {$pfet_pad - 0.115}] 40.95
    }
    ota_h m1 13.175 33.625 $pfet_pad 0.23
    ota_h m2 14.3 41.8 32.0

    # c1 and n1 up from the cascodes
    ota_via 17.0 19.5 2 3
    ota_v m3 17.0 19.5 30.18
    r m1 16.7 29.9 17.3 30.3
    ota_via 17.0 30.1 1 3
    ota_via 14.5 21.7 2 3
    ota_v m3 14.5 21.7 32.0
    ota_via 14.5 32.0 2 3

    # Bias pfets on pb: two diodes and the cascode bias source
    foreach x {1.8 4.9 8.0} name {xmp0a xmp0b xmcb} {
        ota_fet $bias_pfet $name $x [expr {$load_top - 2.0}] 2 pbot
        set s [ota_strip $x 2 1 0]
        r m1 [expr {$s - 0.115}] $load_top [expr {$s + 0.115}] 40.95
    }
    ota_h m1 0.82 8.98 $small_pad 0.23
    foreach x {2.945 6.045} {
        r m1 [expr {$x - 0.115}] [expr {$small_pad - 0.115}] [expr {$x + 0.115}] [expr {$load_top - 1.9}]
    }
    r m1 4.6 37.75 5.2 38.3
    ota_via 4.9 37.98 1 3

    # vcas from its pfet down to the cascode gates
    ota_via 9.145 39.3 1 3
    ota_v m3 9.145 24.33 39.3
    ota_via 9.145 24.33 1 3

    # Output pfet, gate from n1 on its east side
    ota_fet $driver xm7 39.2 $load_bottom 10 pbot
    foreach k {0 2 4} {
        set s [ota_strip 39.2 0.5 4 $k]
        r m1 [expr {$s - 0.115}] $load_top [expr {$s + 0.115}] 40.95
    }
    ota_h m1 37.785 41.6 $pfet_pad 0.23
    r m1 41.3 [expr {$pfet_pad - 0.115}] 41.6 32.2
    ota_via1 41.45 32.0
    foreach k {1 3} {ota_via1 [ota_strip 39.2 0.5 4 $k] 34.0}
    ota_h m2 38.2 42.45 34.0
    ota_via 42.2 34.0 2 3
    ota_v m3 42.2 26.0 34.0

    # Nulling resistor from n1 to the Miller capacitor's top plate
    place $rz xrz 24.6 15.5
    ota_via 24.6 27.5 1 3
    ota_v m3 24.6 27.5 32.0
    ota_via 24.6 32.0 2 3
    ota_via 24.6 3.5 1 4
    r m4 24.3 3.2 24.9 7.7
    r m4 24.3 7.2 28.2 7.7

    # Miller capacitor, bottom plate on out
    place $cc xcc 39.2 18.0
    r m4 50.73 6.76 $width 29.24

    # Ports
    pin vdd m3 0 40.9 $width 42.0
    pin vss m3 0 0 $width 1.2
    ota_via 0.35 9.83 2 3
    r m3 0 9.58 0.7 10.08
    pin ib m3 0 9.58 0.7 10.08
    ota_via 0.35 10.7 2 3
    r m3 0 10.45 0.7 10.95
    pin inp m3 0 10.45 0.7 10.95
    pin inn m3 50.6 1.55 $width 2.05
    pin out m4 50.73 6.76 $width 29.24
}

# ---- capacitor core ----

# Find a unit's centre and the side of its contact strip
# The pitch leaves 1.2 um between bottom plates, and 1.4 um from each capm to the next unit's m3.
proc cds_caps_unit {row col} {
    set x [expr {13.93 + $col * 13.06}]
    set y [expr {8.7 + $row * 11.6}]
    if {$col % 2} {set side -1} else {set side 1}
    return [list $x $y $side]
}

proc cds_caps_core {row col} {
    expr {$row >= 1 && $row <= 4 && $col >= 1 && $col <= 4}
}

# Drop a via stack of the given kinds onto one point
proc cds_caps_stack {kinds x y} {
    foreach kind $kinds {
        via $kind [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

proc draw_cds_caps {} {
    load cds_caps
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
    box values 0 0 0 0

    # Core plan, row 0 at the south
    set names {
        {cin1 c7a cin2 c7b}
        {c7c cin3 cf cin4}
        {cin5 c7d cin6 c7e}
        {c7f cin7 c7g cin8}
    }
    set bus_y {top -3.0 p7 0.0 out 3.0}
    set spine_x {out 1.5 top 3.0 p7 4.5}
    set pin_rows {out 1 p7 2 top 3}

    # Place units, mirroring every other column
    # Contact strips then sit back to back in the gaps between grid columns 0-1, 2-3 and 4-5,
    # so every core top plate faces one strip pair on one side and a core top plate on the other.
    for {set row 0} {$row < 6} {incr row} {
        for {set col 0} {$col < 6} {incr col} {
            lassign [cds_caps_unit $row $col] x y side
            if {[cds_caps_core $row $col]} {
                set name [lindex $names [expr {$row - 1}] [expr {$col - 1}]]
            } else {
                set name dummy_${row}_${col}
            }
            place $unit $name $x $y [expr {$side > 0 ? 0 : "h"}]
        }
    }
    lassign [cds_caps_unit 0 0] west south
    lassign [cds_caps_unit 5 5] east north

    # Tie each dummy's plates together and chain the ring on m4
    for {set row 0} {$row < 6} {incr row} {
        for {set col 0} {$col < 6} {incr col} {
            if {[cds_caps_core $row $col]} continue
            lassign [cds_caps_unit $row $col] x y side
            set plate [expr {$x - 0.73 * $side}]
            r m4 [expr {$x - 5.9}] [expr {$y - 1.0}] [expr {$x + 5.9}] [expr {$y + 1.0}]
            if {($row == 0 || $row == 5) && $col < 5} {
                set next [lindex [cds_caps_unit $row [expr {$col + 1}]] 0]
                r m4 $x [expr {$y - 1.0}] $next [expr {$y + 1.0}]
            }
            if {($col == 0 || $col == 5) && $row < 5} {
                set next [lindex [cds_caps_unit [expr {$row + 1}] $col] 1]
                r m4 [expr {$plate - 1.0}] $y [expr {$plate + 1.0}] $next
            }
        }
    }

    # Run all three m1 buses under every core row, from the spines to the east dummy
    # At gain 8 the 7C plates sit on the summing node, so p7 coupling to out or top moves the
    # gain like C or Cin. Bare buses gave 13 fF p7 to out and 31 fF p7 to top, -4.6% of gain.
    # Each bus therefore runs between vss guards, under a vss strip on m2 that hides it from
    # the bottom plates above. A whole m2 sheet did as well but put 170 fF of ground on p7, not 64.
    foreach row {1 2 3 4} {
        set y [lindex [cds_caps_unit $row 0] 1]
        foreach net {top p7 out} {
            set by [expr {$y + [dict get $bus_y $net]}]
            set sx [dict get $spine_x $net]
            r m1 [expr {$sx - 0.25}] [expr {$by - 0.25}] $east [expr {$by + 0.25}]
            cds_caps_stack via1 $sx $by
        }
        set by [expr {$y + [dict get $bus_y out]}]
        r m2 5.4 [expr {$by - 0.65}] [expr {$east + 0.5}] [expr {$by + 0.65}]
        foreach guard {-4.2 -1.5 1.5 4.2} {
            set gy [expr {$y + $guard}]
            r m1 5.4 [expr {$gy - 0.2}] [expr {$east + 0.5}] [expr {$gy + 0.2}]
            cds_caps_stack via1 [expr {[lindex [cds_caps_unit 0 0] 0] + 6.53}] $gy
        }
        for {set col 1} {$col <= 4} {incr col} {
            lassign [cds_caps_unit $row $col] x y2 side
            foreach net {top p7 out} {
                set vx [expr {$x + 4.8 * $side}]
                set vy [expr {$y + [dict get $bus_y $net]}]
                box values [expr {$vx - 0.45}]um [expr {$vy - 0.45}]um [expr {$vx + 0.45}]um [expr {$vy + 0.45}]um
                erase m2
            }
        }
    }

    # Land every core bottom plate on its own bus beside the contact strip
    foreach row {1 2 3 4} rownames $names {
        foreach col {1 2 3 4} name $rownames {
            lassign [cds_caps_unit $row $col] x y side
            switch -glob $name {
                cin* {set net top}
                cf {set net out}
                default {set net p7}
            }
            cds_caps_stack {via1 via2} [expr {$x + 4.8 * $side}] [expr {$y + [dict get $bus_y $net]}]
        }
    }

    # Shield the column gaps on m2 and tie the shields to the dummy rows
    # The top plates see a bus only through these gaps. Unshielded, every row of buses gave each
    # net a few hundredths of a fF to the summing node whatever its number of units.
    foreach row {0 5} {
        for {set col 0} {$col < 6} {incr col} {
            lassign [cds_caps_unit $row $col] x y side
            cds_caps_stack via2 [expr {$x + 4.8 * $side}] $y
        }
        r m2 [expr {$west - 5.9}] [expr {$y - 0.5}] $east [expr {$y + 0.5}]
    }
    for {set col 0} {$col < 5} {incr col} {
        set gap [expr {[lindex [cds_caps_unit 0 $col] 0] + 6.53}]
        r m2 [expr {$gap - 0.8}] $south [expr {$gap + 0.8}] $north
    }

    # Join the rows on m2 spines and lift each net to an m4 stub on the west edge
    set low [expr {[lindex [cds_caps_unit 1 0] 1] - 3.5}]
    set high [expr {[lindex [cds_caps_unit 4 0] 1] + 3.5}]
    foreach net {top p7 out} {
        set sx [dict get $spine_x $net]
        set py [expr {[lindex [cds_caps_unit [dict get $pin_rows $net] 0] 1] + 5.8}]
        r m2 [expr {$sx - 0.25}] $low [expr {$sx + 0.25}] $high
        cds_caps_stack via2 $sx $py
        r m3 [expr {$sx - 0.4}] [expr {$py - 0.4}] [expr {$sx + 0.4}] [expr {$py + 0.4}]
        via via3 [expr {$sx - 0.2}] [expr {$py - 0.2}] [expr {$sx + 0.2}] [expr {$py + 0.2}]
        r m4 0 [expr {$py - 1.0}] [expr {$sx + 0.6}] [expr {$py + 1.0}]
    }

    # Strap the summing node on m5 down each core column to a bar on the south edge
    foreach col {1 2 3 4} {
        lassign [cds_caps_unit 0 $col] x y side
        set plate [expr {$x - 0.73 * $side}]
        r m5 [expr {$plate - 1.0}] 0 [expr {$plate + 1.0}] $north
        foreach row {1 2 3 4} {
            set y [lindex [cds_caps_unit $row $col] 1]
            via via4 [expr {$plate - 0.7}] [expr {$y - 0.7}] [expr {$plate + 0.7}] [expr {$y + 0.7}]
        }
    }
    r m5 0 0 [expr {$plate + 1.0}] 2.0

    # Take vss from the south-west dummy
    r m4 0 [expr {$south - 1.0}] $west [expr {$south + 1.0}]

    # Label ports on the west edge
    pin sum m5 0 0 2.0 2.0
    foreach net {top out p7} {
        set py [expr {[lindex [cds_caps_unit [dict get $pin_rows $net] 0] 1] + 5.8}]
        pin $net m4 0 [expr {$py - 1.0}] 2.0 [expr {$py + 1.0}]
    }
    pin vss m4 0 [expr {$south - 1.0}] 2.0 [expr {$south + 1.0}]
}

# ---- switches and their logic ----

# Measure one layer of a device cell, in um of the cell's own origin
proc cds_switches_measure {cell layer} {
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

# Make a device and record its contact strips and gate pads
proc cds_switches_device {name kind diffc args} {
    upvar #0 cds_switches_dev sw
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
    set nf 1
    if {[dict exists $args nf]} {set nf [dict get $args nf]}
    lassign [cds_switches_measure $cell $diffc] x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 0.17) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$x1 + 0.085 + $k * $pitch}]}
    set sw($name,cell) $cell
    set sw($name,strips) $strips
    set sw($name,diff) [list $x1 $y1 $x2 $y2]
    set sw($name,gate) [cds_switches_measure $cell polycont]
}

# Place a measured device and move its geometry into parent coordinates
proc cds_switches_put {name x y} {
    upvar #0 cds_switches_dev sw
    place $sw($name,cell) $name $x $y
    set sw($name,origin) [list $x $y]
    set sw($name,strips) [lmap s $sw($name,strips) {expr {$s + $x}}]
    lassign $sw($name,diff) x1 y1 x2 y2
    set sw($name,diff) [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    lassign $sw($name,gate) x1 y1 x2 y2
    set sw($name,gate) [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

# Place a measured device with its diffusion centred on a point
proc cds_switches_centre {name x y} {
    upvar #0 cds_switches_dev sw
    lassign $sw($name,diff) x1 y1 x2 y2
    cds_switches_put $name [expr {$x - ($x1 + $x2) / 2}] [expr {$y - ($y1 + $y2) / 2}]
}

proc cds_switches_strip {name k} {upvar #0 cds_switches_dev sw; lindex $sw($name,strips) $k}
proc cds_switches_gatey {name} {upvar #0 cds_switches_dev sw; lassign $sw($name,gate) x1 y1 x2 y2; expr {($y1 + $y2) / 2}}

# Stack vias from m1 up to m4 around one point
proc cds_switches_stack {x y {top 4} {bottom 1}} {
    if {$bottom <= 1} {via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
    if {$top >= 3} {via via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}
    if {$top >= 4} {
        via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        r metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# Draw a tap strip with its li and contacts under an m1 rail
proc cds_switches_tap {type x1 x2 y} {
    set c [expr {$type eq "n" ? "nsc" : "psc"}]
    set d [expr {$type eq "n" ? "nsd" : "psd"}]
    box values ${x1}um [expr {$y - 0.085}]um ${x2}um [expr {$y + 0.085}]um
    paint $c
    box grow e 0.08um; box grow w 0.08um
    paint li
    box grow e 0.04um; box grow w 0.04um; box grow n 0.04um; box grow s 0.04um
    paint $d
    for {set x [expr {$x1 + 0.2}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.5}]} {
        via mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
}

# Draw the logic gates in two rows, one column for each P and N pair sharing a gate.
# The cell is drawn with its inputs at x = 0 and placed turned by 90 degrees.
proc cds_switches_logic {columns inputs outputs} {
    upvar #0 cds_switches_dev sw
    set bridges {a1 e1 o1 s1}

    # Place the logic rows
    set pitch 2.2
    set ynb 1.3
    set ypt 11.5
    set i 0
    foreach col $columns {
        incr i
        set xc [expr {3.2 + $pitch * ($i - 1)}]
        set xcol($i) $xc
        foreach row {P N} {
            lassign $sw($row$i,diff) x1 y1 x2 y2
            set dx [expr {$xc - ($x1 + $x2) / 2}]
            set dy [expr {$row eq "N" ? $ynb - $y1 : $ypt - $y2}]
            cds_switches_put $row$i $dx $dy
        }
    }
    set last [llength $columns]
    set xl [expr {$xcol($last) + 1.2}]
    set xend [expr {$xl + 0.6}]

    # Pack the nets onto tracks from the input end
    set span {}
    set i 0
    foreach col $columns {
        incr i
        lassign $col gate wp wn pnets nnets
        foreach n [concat $gate $pnets $nnets] {
            if {$n in {vdd vss} || $n in $bridges} continue
            if {![dict exists $span $n]} {dict set span $n [list $i $i]}
            lassign [dict get $span $n] a b
            dict set span $n [list [expr {min($a, $i)}] [expr {max($b, $i)}]]
        }
    }
    dict set span phi_r [list 0 [expr {$last + 1}]]
    foreach n $inputs {dict set span $n [list 0 [lindex [dict get $span $n] 1]]}
    foreach n $outputs {dict set span $n [list [lindex [dict get $span $n] 0] [expr {$last + 1}]]}
    set order [lsort -command {apply {{a b} {
        upvar span span
        expr {[lindex [dict get $span $a] 0] - [lindex [dict get $span $b] 0]}
    }}} [dict keys $span]]
    set ends {}
    foreach n $order {
        lassign [dict get $span $n] a b
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] >= $a} {incr k}
        if {$k == [llength $ends]} {lappend ends $b} else {lset ends $k $b}
        set track($n) [expr {3.4 + 0.8 * $k}]
        set reach($n) {}
    }
    puts "cds_switches: [llength $ends] logic tracks"

    # Join each shared gate, P pad to N pad
    set i 0
    foreach col $columns {
        incr i
        set gate [lindex $col 0]
        set xc $xcol($i)
        set yn [cds_switches_gatey N$i]
        set yp [cds_switches_gatey P$i]
        r metal1 [expr {$xc - 0.13}] $yn [expr {$xc + 0.13}] $yp
        cds_switches_stack $xc $track($gate) 3
        lappend reach($gate) $xc
    }

    # Take each strip to its rail, its neighbour or its track
    set i 0
    foreach col $columns {
        incr i
        lassign $col gate wp wn pnets nnets
        set xc $xcol($i)
        foreach side {0 1} slot [list [expr {$xc - 0.65}] [expr {$xc + 0.65}]] {
            set hits {}
            foreach row {P N} nets [list $pnets $nnets] {
                set n [lindex $nets $side]
                set x [cds_switches_strip $row$i $side]
                lassign $sw($row$i,diff) x1 y1 x2 y2
                if {$n eq "vdd"} {
                    r metal1 [expr {$x - 0.115}] [expr {$y2 - 0.05}] [expr {$x + 0.115}] 12.6
                } elseif {$n eq "vss"} {
                    r metal1 [expr {$x - 0.115}] 0.25 [expr {$x + 0.115}] [expr {$y1 + 0.05}]
                } elseif {$n in $bridges} {
                    if {$side == 1} {
                        set yb [expr {$row eq "N" ? $y1 + 0.2 : $y2 - 0.2}]
                        set xn [cds_switches_strip $row[expr {$i + 1}] 0]
                        r metal1 [expr {$x - 0.115}] [expr {$yb - 0.1}] [expr {$xn + 0.115}] [expr {$yb + 0.1}]
                    }
                } else {
                    set jy [expr {$row eq "N" ? $y2 - 0.21 : $y1 + 0.21}]
                    via via1 [expr {$x - 0.13}] [expr {$jy - 0.13}] [expr {$x + 0.13}] [expr {$jy + 0.13}]
                    r metal2 [expr {min($x, $slot) - 0.1}] [expr {$jy - 0.15}] [expr {max($x, $slot) + 0.1}] [expr {$jy + 0.15}]
                    lappend hits $jy $n
                }
            }
            if {[llength $hits] == 0} continue
            set ys {}
            set ns {}
            foreach {y n} $hits {lappend ys $y; lappend ns $n}
            foreach n [lsort -unique $ns] {
                set yt $track($n)
                set yy [concat $yt [lmap y $ys m $ns {if {$m eq $n} {set y} else continue}]]
                r metal2 [expr {$slot - 0.1}] [tcl::mathfunc::min {*}$yy] [expr {$slot + 0.1}] [tcl::mathfunc::max {*}$yy]
                via via2 [expr {$slot - 0.16}] [expr {$yt - 0.16}] [expr {$slot + 0.16}] [expr {$yt + 0.16}]
                lappend reach($n) $slot
            }
        }
    }

    # Draw the tracks, inputs from x = 0 and outputs out to the far end
    foreach n [array names track] {
        set xs $reach($n)
        set x1 [expr {$n in $inputs ? 0.0 : [tcl::mathfunc::min {*}$xs] - 0.21}]
        set x2 [expr {$n in $outputs ? $xend : [tcl::mathfunc::max {*}$xs] + 0.21}]
        r metal3 $x1 [expr {$track($n) - 0.16}] $x2 [expr {$track($n) + 0.16}]
    }

    # Draw the rails, taps and n-well
    set pmin 99
    for {set i 1} {$i <= $last} {incr i} {set pmin [expr {min($pmin, [cds_switches_gatey P$i])}]}
    r nwell 1.8 [expr {$pmin - 0.4}] [expr {$xl + 0.4}] 13.4
    r metal1 2.0 0.0 $xl 0.5
    r metal1 2.0 12.3 $xl 12.9
    cds_switches_tap n 2.2 $xl 12.6
    cds_switches_tap p 2.2 $xl 0.25
    return [list [array get track] $xend]
}

proc draw_cds_switches {} {
    upvar #0 cds_switches_dev sw
    array unset sw

    # List the logic: gate, P width, N width, P strips (left, right), N strips
    set columns {
        {g8     0.84 0.42 {vdd  g8_b} {vss  g8_b}}
        {phi_az 0.84 0.42 {vdd  az_b} {vss  az_b}}
        {phi_g  0.84 0.84 {g1_b vdd}  {g1_b a1}}
        {g8_b   0.84 0.84 {vdd  g1_b} {a1   vss}}
        {az_b   0.84 0.84 {en   vdd}  {en   e1}}
        {g1_b   0.84 0.84 {vdd  en}   {e1   vss}}
        {en     0.84 0.42 {vdd  en_b} {vss  en_b}}
        {en_b   1.68 0.42 {on_r o1}   {on_r vss}}
        {sh     1.68 0.42 {o1   vdd}  {vss  on_r}}
        {en     1.68 0.42 {sh_r s1}   {sh_r vss}}
        {on     1.68 0.42 {s1   vdd}  {vss  sh_r}}
        {on_r   2.0  1.0  {vdd  on_b} {vss  on_b}}
        {on_b   2.0  1.0  {vdd  on}   {vss  on}}
        {sh_r   0.84 0.42 {vdd  sh_b} {vss  sh_b}}
        {sh_b   0.84 0.42 {vdd  sh}   {vss  sh}}
    }
    set inputs {g8 phi_az phi_g phi_r}
    set outputs {phi_r sh on_b on}

    # Make the logic devices without rings, their taps come with the rails
    set i 0
    foreach col $columns {
        incr i
        lassign $col gate wp wn
        cds_switches_device P$i pfet_01v8 pdiffc w $wp l 0.15 guard 0 topc 0
        cds_switches_device N$i nfet_01v8 ndiffc w $wn l 0.15 guard 0 botc 0
    }

    # Make the analog switches with the kit's rings
    # The 7C pair gets m1 on a quarter of each strip, out at the top and p7r at the bottom.
    # Full strips couple out to p7r by about 2 fF, which lands on C at gain 8.
    cds_switches_device XSN nfet_g5v0d10v5 mvndiffc w 5 l 0.5 nf 4 botc 0
    cds_switches_device XSP pfet_g5v0d10v5 mvpdiffc w 5 l 0.5 nf 2 botc 0
    cds_switches_device XON nfet_01v8_lvt ndiffc w 5 l 0.15 topc 0 viasrc +25 viadrn -25
    cds_switches_device XOP pfet_01v8_lvt pdiffc w 5 l 0.35 nf 2 topc 0 viasrc -25 viadrn +25
    cds_switches_device XRN nfet_01v8 ndiffc w 1 l 0.15 topc 0
    cds_switches_device XSH nfet_01v8 ndiffc w 0.42 l 0.15 topc 0
    set res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 50]
    lassign [cds_switches_measure $res metal1] - - - ry2
    lassign [cds_switches_measure $res psubdiff] gx1 gy1 gx2 gy2
    lassign [cds_switches_measure $sw(XON,cell) psubdiff] onx1 ony1 onx2
    lassign [cds_switches_measure $sw(XOP,cell) nwell] opx1 - opx2
    lassign [cds_switches_measure $sw(XOP,cell) nsubdiff] - - opr2 opr3
    lassign [cds_switches_measure $sw(XRN,cell) psubdiff] - - rnx2
    lassign [cds_switches_measure $sw(XSH,cell) psubdiff] shx1 - shx2 shy2
    lassign [cds_switches_measure $sw(XSP,cell) mvnsubdiff] spx1 spy1 spx2 spy2
    lassign [cds_switches_measure $sw(XSN,cell) mvpsubdiff] snx1 sny1 snx2
    lassign [cds_switches_measure $sw(XSP,cell) nwell] swx1

    # Start from empty cells even when an older drawing is on disk
    cellname create cds_switches_logic
    load cds_switches_logic
    lassign [cds_switches_logic $columns $inputs $outputs] tracks xend
    array set track $tracks
    cellname create cds_switches
    load cds_switches

    # Place the logic on the west edge, turned so that a child point (x, y) lands on (x0 + y, y0 - x)
    set x0 1.0
    set ybot 4.2
    set y0 [expr {$ybot + $xend}]
    place cds_switches_logic LOGIC $x0 $y0 90
    foreach n [array names track] {set xt($n) [expr {$x0 + $track($n)}]}

    # Carry the logic's vss rail to the bottom edge and label both supplies
    r metal1 $x0 0.0 [expr {$x0 + 0.5}] [expr {$ybot + 1.0}]
    pin vss metal1 $x0 0.0 [expr {$x0 + 0.5}] 1.0
    set xvdd [expr {$x0 + 12.3}]
    r metal1 $xvdd [expr {$y0 - 3.0}] [expr {$xvdd + 0.6}] [expr {$y0 - 2.0}]
    pin vdd metal1 $xvdd [expr {$y0 - 3.0}] [expr {$xvdd + 0.6}] [expr {$y0 - 2.0}]

    # Bring the inputs from the logic's top end to the west edge
    set yin [expr {$y0 + 0.6}]
    foreach n $inputs {
        set yin [expr {$yin + 0.8}]
        r metal3 [expr {$xt($n) - 0.16}] [expr {$y0 - 0.1}] [expr {$xt($n) + 0.16}] $yin
        via via2 [expr {$xt($n) - 0.16}] [expr {$yin - 0.16}] [expr {$xt($n) + 0.16}] [expr {$yin + 0.16}]
        r metal2 0.0 [expr {$yin - 0.18}] [expr {$xt($n) + 0.16}] [expr {$yin + 0.18}]
        pin $n metal2 0.0 [expr {$yin - 0.18}] 0.6 [expr {$yin + 0.18}]
    }
    set yinput $yin

    # Place the 7C pair above the outputs' band, the resistor foot level with its p7r strips
    set yon 7.8
    set xon [expr {$x0 + 14.7 + 0.9 - $onx1}]
    cds_switches_centre XON $xon $yon
    set xop [expr {[lindex $sw(XON,origin) 0] + $onx2 + 0.6 - $opx1}]
    cds_switches_centre XOP $xop $yon
    lassign $sw(XON,diff) - ydb - ydt
    set yp7r [expr {$ydb + 0.4}]
    set yout [expr {$ydt - 0.4}]
    set ysw [expr {$yp7r + 52.0}]

    # Place the reset and short switches in one shared ring at the top
    set xos [expr {[lindex $sw(XON,origin) 0] + $onx2 + 0.3}]
    set xrn [expr {$xos + 0.37}]
    cds_switches_centre XRN $xrn $ysw
    set xsh [expr {[lindex $sw(XRN,origin) 0] + ($rnx2 - 0.085) - ($shx1 + 0.085)}]
    cds_switches_put XSH $xsh [lindex $sw(XRN,origin) 1]
    set xr [expr {max([lindex $sw(XOP,origin) 0] + $opx2 + 1.0 - $gx1, $xsh + $shx2 + 0.6 - $gx1)}]
    set yr [expr {$ysw - ($ry2 - 1.05)}]
    place $res XR7 $xr $yr
    set xe [expr {$xr + $gx2 + 1.2}]

    # Route the outputs from the logic's bottom end: risers to the top switches, gates of the 7C pair
    set rise [dict create phi_r [expr {$x0 + 14.0}] sh [expr {$x0 + 14.7}]]
    set band [dict create on 0.9 on_b 1.7 sh 2.5 phi_r 3.3]
    set high [dict create phi_r [expr {$ysw - 3.0}] sh [expr {$ysw - 3.8}]]
    set dest [dict create phi_r XRN sh XSH on_b XOP on XON]
    dict for {n yb} $band {
        set d [dict get $dest $n]
        lassign $sw($d,gate) px1 - px2
        set xg [expr {($px1 + $px2) / 2}]
        set yp [cds_switches_gatey $d]
        r metal3 [expr {$xt($n) - 0.16}] [expr {$yb - 0.16}] [expr {$xt($n) + 0.16}] [expr {$ybot + 0.1}]
        via via2 [expr {$xt($n) - 0.16}] [expr {$yb - 0.16}] [expr {$xt($n) + 0.16}] [expr {$yb + 0.16}]
        if {[dict exists $rise $n]} {
            set x [dict get $rise $n]
            set yg [dict get $high $n]
            r metal2 [expr {$xt($n) - 0.16}] [expr {$yb - 0.18}] [expr {$x + 0.1}] [expr {$yb + 0.18}]
            r metal2 [expr {$x - 0.1}] $yb [expr {$x + 0.1}] $yg
        } else {
            set x [expr {$xt($n) - 0.06}]
            set yg $yb
        }
        r metal2 [expr {$x - 0.1}] [expr {$yg - 0.18}] [expr {$xg + 0.13}] [expr {$yg + 0.18}]
        via via1 [expr {$xg - 0.13}] [expr {$yg - 0.13}] [expr {$xg + 0.13}] [expr {$yg + 0.13}]
        r metal1 [expr {$xg - 0.13}] [expr {min($yg, $yp)}] [expr {$xg + 0.13}] [expr {max($yg, $yp)}]
        if {$d eq "XOP"} {
            r metal1 [expr {$px1 - 0.02}] [expr {$yp - 0.115}] [expr {$px2 + 0.02}] [expr {$yp + 0.115}]
        }
    }

    # Tie the rings of the 7C pair and the resistor to the rails
    lassign $sw(XON,origin) xon yon
    lassign $sw(XOP,origin) xop yop
    r metal1 $x0 0.0 [expr {$xr + $gx2 + 0.03}] 0.5
    set xv [expr {$xon + $onx1}]
    via mcon $xv [expr {$yon + $ony1}] [expr {$xv + 0.17}] [expr {$yon + $ony1 + 0.17}]
    r metal1 [expr {$xv - 0.03}] 0.25 [expr {$xv + 0.2}] [expr {$yon + $ony1 + 0.2}]
    via mcon [expr {$xr - 0.085}] [expr {$yr + $gy1}] [expr {$xr + 0.085}] [expr {$yr + $gy1 + 0.17}]
    r metal1 [expr {$xr - 0.115}] 0.25 [expr {$xr + 0.115}] [expr {$yr + $gy1 + 0.2}]
    set xv [expr {$xop + $opr2 - 0.17}]
    set yv [expr {$yop + $opr3}]
    via mcon $xv [expr {$yv - 0.17}] [expr {$xv + 0.17}] $yv
    r metal1 $xvdd [expr {$yv - 0.2}] [expr {$xv + 0.2}] [expr {$yv + 0.1}]

    # Strap the resistor ring's east side, and the ring of XRN and XSH over the resistor head
    set xb [expr {$xr + $gx2 - 0.17}]
    r metal1 [expr {$xb - 0.03}] 0.25 [expr {$xb + 0.2}] [expr {$ysw + 1.58}]
    for {set y [expr {$yr + $gy1 + 0.5}]} {$y < $yr + $gy2 - 0.5} {set y [expr {$y + 3.0}]} {
        via mcon $xb $y [expr {$xb + 0.17}] [expr {$y + 0.17}]
    }
    lassign $sw(XSH,origin) xsh0 ysh0
    set xc [expr {$xsh0 + $shx2 - 0.17}]
    set yc [expr {$ysh0 + $shy2 - 0.17}]
    via mcon $xc $yc [expr {$xc + 0.17}] [expr {$yc + 0.17}]
    r metal1 [expr {$xc - 0.03}] $yc [expr {$xc + 0.2}] [expr {$ysw + 1.58}]
    r metal1 [expr {$xc - 0.03}] [expr {$ysw + 1.32}] [expr {$xb + 0.2}] [expr {$ysw + 1.58}]

    # Wire p7r: XON right strip, both outer strips of XOP, resistor foot
    set sx [cds_switches_strip XON 1]
    set sl [cds_switches_strip XOP 0]
    set sr [cds_switches_strip XOP 2]
    r metal1 [expr {$sx - 0.115}] [expr {$yp7r - 0.13}] [expr {$sl + 0.115}] [expr {$yp7r + 0.13}]
    via via1 [expr {$sl - 0.13}] [expr {$yp7r - 0.13}] [expr {$sl + 0.13}] [expr {$yp7r + 0.13}]
    via via1 [expr {$sr - 0.13}] [expr {$yp7r - 0.13}] [expr {$sr + 0.13}] [expr {$yp7r + 0.13}]
    r metal2 [expr {$sl - 0.13}] [expr {$yp7r - 0.18}] [expr {$sr + 0.13}] [expr {$yp7r + 0.18}]
    r metal1 [expr {$sr - 0.115}] [expr {$yp7r - 0.13}] [expr {$xr + 0.125}] [expr {$yp7r + 0.13}]

    # Wire out: XON left strip to the XOP middle strip, up to XRN and east
    set so [cds_switches_strip XON 0]
    set sm [cds_switches_strip XOP 1]
    foreach x [list $so $sm] {
        via via1 [expr {$x - 0.13}] [expr {$yout - 0.13}] [expr {$x + 0.13}] [expr {$yout + 0.13}]
    }
    r metal2 [expr {$so - 0.13}] [expr {$yout - 0.18}] [expr {$sm + 0.13}] [expr {$yout + 0.18}]
    cds_switches_stack $xos $yout 4 2
    set sn [cds_switches_strip XRN 0]
    cds_switches_stack $sn [expr {$ysw - 0.25}]
    r metal4 [expr {$xrn - 0.72}] [expr {$yout - 1.0}] [expr {$xrn - 0.02}] [expr {$ysw - 0.05}]
    r metal4 [expr {$xrn - 0.72}] [expr {$yout - 1.0}] $xe [expr {$yout + 1.0}]
    pin out metal4 [expr {$xe - 2.0}] [expr {$yout - 1.0}] $xe [expr {$yout + 1.0}]

    # Wire sum over the shared ring of XRN and XSH, then up and east
    set sb [expr {[lindex $sw(XRN,origin) 0] + $rnx2 - 0.085}]
    r metal1 [expr {[cds_switches_strip XRN 1] - 0.115}] [expr {$ysw - 0.13}] [expr {[cds_switches_strip XSH 0] + 0.115}] [expr {$ysw + 0.13}]
    cds_switches_stack $sb $ysw
    r metal4 [expr {$sb - 0.3}] [expr {$ysw - 0.3}] [expr {$sb + 0.3}] [expr {$ysw + 3.5}]
    r metal4 [expr {$sb - 0.3}] [expr {$ysw + 1.5}] $xe [expr {$ysw + 3.5}]
    pin sum metal4 [expr {$xe - 2.0}] [expr {$ysw + 1.5}] $xe [expr {$ysw + 3.5}]

    # Wire p7 from the XSH right strip to the resistor head, east below sum
    set sp [cds_switches_strip XSH 1]
    r metal1 [expr {$sp - 0.115}] [expr {$ysw - 0.13}] [expr {$xr + 0.125}] [expr {$ysw + 0.13}]
    cds_switches_stack $xr [expr {$ysw - 0.6}]
    r metal4 [expr {$xr - 0.5}] [expr {$ysw - 1.5}] $xe [expr {$ysw + 0.5}]
    pin p7 metal4 [expr {$xe - 2.0}] [expr {$ysw - 1.5}] $xe [expr {$ysw + 0.5}]

    # Place the column switch above the logic, XSN and XSP side by side
    set ytg [expr {$yinput + 0.7 - $spy1 + 1.0}]
    set xsn [expr {1.5 - $snx1}]
    cds_switches_put XSN $xsn $ytg
    set xsp [expr {$xsn + $snx2 + 2.0 - $swx1}]
    cds_switches_put XSP $xsp $ytg
    set ycol [expr {$ytg - 1.5}]
    set ytop [expr {$ytg + 1.5}]
    foreach d {XSN XSP} {
        set k 0
        foreach x $sw($d,strips) {
            set y [expr {$k % 2 ? $ytop : $ycol}]
            via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            incr k
        }
    }
    set xlast [lindex $sw(XSP,strips) end]
    set xmid [lindex $sw(XSP,strips) 1]
    r metal2 0.0 [expr {$ycol - 0.18}] [expr {$xlast + 0.13}] [expr {$ycol + 0.18}]
    pin col metal2 0.0 [expr {$ycol - 0.18}] 0.6 [expr {$ycol + 0.18}]
    r metal2 [expr {[lindex $sw(XSN,strips) 1] - 0.13}] [expr {$ytop - 0.18}] [expr {$xmid + 0.13}] [expr {$ytop + 0.18}]
    via via2 [expr {$xmid - 0.16}] [expr {$ytop - 0.16}] [expr {$xmid + 0.16}] [expr {$ytop + 0.16}]
    r metal3 [expr {$xmid - 0.21}] [expr {$ytop - 0.16}] $xe [expr {$ytop + 0.16}]
    via via3 [expr {$xe - 1.5}] [expr {$ytop - 0.16}] [expr {$xe - 1.18}] [expr {$ytop + 0.16}]
    r metal4 [expr {$xe - 2.0}] [expr {$ytop - 1.0}] $xe [expr {$ytop + 1.0}]
    pin top metal4 [expr {$xe - 2.0}] [expr {$ytop - 1.0}] $xe [expr {$ytop + 1.0}]

    # Bring the column switch gates to the west edge
    foreach d {XSN XSP} n {phi_s phi_s_b} yg [list 0 1.6] {
        lassign $sw($d,gate) px1 - px2
        set yp [cds_switches_gatey $d]
        set xg [expr {($px1 + $px2) / 2}]
        set y [expr {$yp + $yg}]
        r metal1 [expr {$px1 - 0.02}] [expr {$yp - 0.115}] [expr {$px2 + 0.02}] [expr {$yp + 0.115}]
        r metal1 [expr {$xg - 0.13}] $yp [expr {$xg + 0.13}] $y
        cds_switches_stack $xg $y 3
        r metal3 0.0 [expr {$y - 0.16}] [expr {$xg + 0.21}] [expr {$y + 0.16}]
        pin $n metal3 0.0 [expr {$y - 0.16}] 0.6 [expr {$y + 0.16}]
    }

    # Draw the vpix rail under the column switch, tied to the XSP ring
    set yv [expr {$ytg + $spy1 - 1.0}]
    set xv [expr {$xsp + ($spx1 + $spx2) / 2}]
    via mcon [expr {$xv - 0.085}] [expr {$ytg + $spy1 + 0.02}] [expr {$xv + 0.085}] [expr {$ytg + $spy1 + 0.19}]
    r metal1 [expr {$xv - 0.115}] $yv [expr {$xv + 0.115}] [expr {$ytg + $spy1 + 0.2}]
    r metal1 2.3 [expr {$yv - 0.5}] [expr {$xv + 0.5}] $yv
    pin vpix metal1 2.3 [expr {$yv - 0.5}] 3.3 $yv

    # Tie the XSN ring to the logic's vss rail
    set xc [expr {$xsn + $snx1 + 0.06}]
    set yc [expr {$ytg + $sny1 + 0.5}]
    via mcon $xc $yc [expr {$xc + 0.17}] [expr {$yc + 0.17}]
    r metal1 $x0 [expr {$y0 - 3.0}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]

    puts "cds_switches: [format {%.2f x %.2f um} $xe [expr {$ysw + 3.5}]]"
    foreach n {top sum p7 out} y [list $ytop [expr {$ysw + 2.5}] [expr {$ysw - 0.5}] $yout] {
        puts "cds_switches: port $n at y = [format %.2f $y] um on metal4"
    }
}

# ---- cds_array ----

# Switches and capacitor core joined into cds_array
proc draw_cds_array {} {
    load cds_array

    # Switches on the west, capacitor core east of a routing channel
    # The core is raised so that its top pin lines up with the switches' top pin.
    set east 25.75
    set track [expr {$east + 3.0}]
    set turn [expr {$east + 7.0}]
    set cx [expr {$east + 8.5}]
    set cy 1.18
    place cds_switches switches 0 0
    place cds_caps caps $cx $cy

    # Run top straight across
    r m4 $east 49.48 [expr {$cx + 0.5}] 51.48

    # Jog out and p7 on one m5 track, each within its own height range
    foreach {net ys yc} [list out 9.84 [expr {$cy + 26.1}] p7 57.26 [expr {$cy + 37.7}]] {
        r m4 $east [expr {$ys - 1.0}] [expr {$track + 1.0}] [expr {$ys + 1.0}]
        r m4 [expr {$track - 1.0}] [expr {$yc - 1.0}] [expr {$cx + 0.5}] [expr {$yc + 1.0}]
        r m5 [expr {$track - 1.0}] [expr {min($ys, $yc) - 1.0}] [expr {$track + 1.0}] [expr {max($ys, $yc) + 1.0}]
        foreach y [list $ys $yc] {
            via via4 [expr {$track - 0.6}] [expr {$y - 0.6}] [expr {$track + 0.6}] [expr {$y + 0.6}]
        }
    }

    # Bring sum up to m5 past the track and over to the first core strap
    r m4 $east 59.26 [expr {$turn + 1.0}] 61.26
    via via4 [expr {$turn - 0.6}] 59.66 [expr {$turn + 0.6}] 60.86
    r m5 [expr {$turn - 1.0}] 59.26 [expr {$cx + 28.72}] 61.26

    # Join the core's dummies to the switches' vss rail under the channel
    r m4 $cx [expr {$cy + 7.7}] [expr {$cx + 2.0}] [expr {$cy + 9.7}]
    r m4 [expr {$cx}] -3.0 [expr {$cx + 2.0}] [expr {$cy + 9.7}]
    r m4 0.8 -3.0 [expr {$cx + 2.0}] -1.0
    r m1 0.8 -3.0 1.7 0.5
    foreach k {via1 via2 via3} size {0.26 0.32 0.4} {
        via $k 1.0 -2.4 [expr {1.0 + $size}] [expr {-2.4 + $size}]
    }
    r m2 0.8 -3.0 1.7 -1.0
    r m3 0.8 -3.0 1.7 -1.0

    # Label the ports over the switches' own pins, and name the inner nets for probes
    foreach {name layer x1 y1 x2 y2} {
        vss m1 1.0 0.0 1.5 1.0   vdd m1 13.3 37.0 13.9 38.0   vpix m1 2.3 44.0 3.3 44.5
        g8 m2 0 41.22 0.6 41.58   phi_az m2 0 42.02 0.6 42.38   phi_g m2 0 42.82 0.6 43.18
        phi_r m2 0 43.62 0.6 43.98   col m2 0 47.30 0.6 47.66
        phi_s m3 0 51.44 0.6 51.76   phi_s_b m3 0 53.06 0.6 53.38
    } {
        r $layer $x1 $y1 $x2 $y2
        pin $name $layer $x1 $y1 $x2 $y2
    }
    pin sum m4 $east 59.26 [expr {$east + 2.0}] 61.26
    pin out m4 $east 8.84 [expr {$east + 2.0}] 10.84
    foreach {name y} {top 49.48 p7 56.26} {
        box values ${east}um ${y}um [expr {$east + 2.0}]um [expr {$y + 2.0}]um
        label $name c m4
    }
}

# Draw every cell afresh into LAYOUT_DIR
set dir build/layout
if {[info exists env(LAYOUT_DIR)]} {set dir $env(LAYOUT_DIR)}
file mkdir $dir
foreach old [glob -nocomplain -directory $dir *.mag] {file delete $old}
cd $dir
draw_ota
draw_cds_caps
draw_cds_switches
draw_cds_array
writeall force
quit -noprompt
