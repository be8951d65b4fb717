# SIZES
# Lengths in um. A stack shares one diffusion between an outer device and its
# cascode, in periods of outer, cascode, ..., cascode, outer, with shorted
# dummies at both ends; its fingers are the outer and the cascode counts.
# Stack nets: outer source, outer gate, middle, cascode gate, drain.
# MOS nets: drain, gate, source, body.
set dummy_fingers 2

# name kind finger_width length fingers nets
set transistors {
    {MP1      pstack 5   0.15 {96 144} {VDD gp p1 vcp fb}}
    {MN1      nstack 4   0.15 {96 96}  {VSS gn n1 vcn fb}}
    {MN2      nfet   1   0.15 24 {outpi gg RFIN VSS}}
    {MSW0     nfet   5   0.15  5 {tap0 SHORT3 RFIN VSS}}
    {MSW1     nfet   5   0.15  5 {tap1 SHORT2 RFIN VSS}}
    {MSW2     nfet   5   0.15  5 {tap2 SHORT1 RFIN VSS}}
    {MSW3     nfet   5   0.15  5 {tap3 SHORT0 RFIN VSS}}
    {MSW4     nfet   5   0.15  5 {tap4 VDD RFIN VSS}}
    {MPB      pfet   5   0.15  2 {pb IBIAS VDD VDD}}
    {MPBC     pfet   5   0.15  3 {IBIAS vcp pb VDD}}
    {MPC      pfet   1.5 0.15  1 {vcd vcp vct VDD}}
    {MPCL     pfet   1   0.15  1 {vce IBIAS VDD VDD}}
    {MPCO     pfet   2.5 0.5   1 {vcp vce VDD VDD}}
    {MPG      pfet   5   0.15  1 {vbg IBIAS VDD VDD}}
    {MND      nfet   4   0.15  2 {vcn vcn yn VSS}}
    {MNCD     nfet   5   0.25  4 {vcd vcd VSS VSS}}
    {MNCE     nfet   5   0.25  4 {vce vcd VSS VSS}}
    {MNB      nfet   1   0.15  1 {vbg vbg vr VSS}}
    {MP1_S    pstack 5   0.15 {24 36}  {VDD VBP_S P1_S VCP_S OUTN_S}}
    {MN1_S    nstack 4   0.15 {24 24}  {VSS OUTN_S N1_S VCN_S OUTN_S}}
    {MN2_S    nfet   1   0.15  6 {OUTP_S VBG_S RFIN_S VSS}}
    {MPB_S    pfet   5   0.15  2 {pb_s VBP_S VDD VDD}}
    {MPBC_S   pfet   5   0.15  3 {VBP_S VCP_S pb_s VDD}}
    {MPC_S    pfet   1.5 0.15  1 {vcd_s VCP_S vct_s VDD}}
    {MPCL_S   pfet   1   0.15  1 {vce_s VBP_S VDD VDD}}
    {MPCO_S   pfet   2.5 0.5   1 {VCP_S vce_s SENSE_VDD VDD}}
    {MPG_S    pfet   5   0.15  1 {VBG_S VBP_S VDD VDD}}
    {MND_S    nfet   4   0.15  1 {VCN_S VCN_S yn_s VSS}}
    {MNCD_S   nfet   5   0.25  4 {vcd_s vcd_s VSS VSS}}
    {MNCE_S   nfet   5   0.25  4 {vce_s vcd_s VSS VSS}}
    {MNB_S    nfet   1   0.15  1 {VBG_S VBG_S rbias_top_s VSS}}
}

# Units are equal and in series, joined alternately at their heads. The first
# net sits at the bottom of the first unit.
# name width length units nets
set resistors {
    {RB1      0p35 10     1 {gn fb}}
    {RB2      0p35 120    1 {gp IBIAS}}
    {RB3      0p35 120    1 {gg vbg}}
    {RLN1     5p73 2.8    1 {ln fb}}
    {RLN2     5p73 2.8    1 {ln fb}}
    {RP       1p41 3.2    1 {VDD outpi}}
    {RT       2p85 15.04  2 {VSS RFIN}}
    {RNF      1p41 29     1 {vcn VDD}}
    {RN       1p41 17     1 {VSS yn}}
    {RCT      1p41 4      1 {vct VDD}}
    {RCF      1p41 18     1 {VSS vct}}
    {RCS      0p35 30     1 {VSS vcp}}
    {RBIAS    2p85 15.04  2 {VSS vr}}
    {RDUMMY1  5p73 1.93   1 {VSS VSS}}
    {RBANK1   5p73 1.93   1 {bank b1}}
    {RBANK2   5p73 1.93   1 {b2 b1}}
    {RBANK3   5p73 1.93   1 {b2 b3}}
    {RBANK4   5p73 1.93   1 {b4 b3}}
    {RBANK5   5p73 1.93   1 {b4 tap0}}
    {RBANK6   5p73 1.93   1 {b4 tap0}}
    {RSEG0    5p73 1.93   1 {tap1 tap0}}
    {RSEG1    5p73 1.93   1 {tap1 tap2}}
    {RSEG2    5p73 1.93   1 {tap3 tap2}}
    {RSEG3    5p73 1.93   1 {tap3 tap4}}
    {RDUMMY2  5p73 1.93   1 {VSS VSS}}
    {RP_S     1p41 12.8   4 {SENSE_VDD OUTP_S}}
    {RT_S     2p85 60.16  8 {VSS RFIN_S}}
    {RNF_S    1p41 58     2 {SENSE_VDD VCN_S}}
    {RN_S     1p41 34     2 {SENSE_GND yn_s}}
    {RCT_S    1p41 4      1 {vct_s SENSE_VDD}}
    {RCF_S    1p41 18     1 {SENSE_GND vct_s}}
    {RCS_S    0p35 30     1 {SENSE_GND VCP_S}}
    {RBIAS_S  2p85 15.04  2 {VSS rbias_top_s}}
    {RI_S     2p85 7.52   1 {VR_S VBP_S}}
}

# A capacitor is a block of equal MIM units whose top plates join on metal 4
# and bottom plates on metal 3. The first net is the top plate.
# name width length columns rows nets
set capacitors {
    {C1    27.5  27.5   2 1 {RFIN gn}}
    {C2    27.5  27.5   2 1 {RFIN gp}}
    {C3    22    22     1 1 {fb gg}}
    {CON   30    30     2 2 {fb OUTN}}
    {COP   26    26     2 1 {outpi OUTP}}
    {CFB   70.56 70.56  1 1 {fb bank}}
    {CLNA  30    30     4 2 {ln VSS}}
    {CLNB  30    30     4 2 {ln VSS}}
    {CDN   31.5  31.5   1 1 {vcn VSS}}
    {CDP   31.5  31.5   1 1 {vcp VSS}}
    {CDP_S 22    22     1 1 {VCP_S VSS}}
    {CDB   31.5  31.5   1 1 {VDD IBIAS}}
    {CDG   31.5  31.5   1 1 {vbg VSS}}
}

set ports {VDD VSS RFIN OUTP OUTN IBIAS SHORT0 SHORT1 SHORT2 SHORT3
    RFIN_S OUTP_S OUTN_S N1_S P1_S VBP_S VBG_S VCN_S VCP_S VR_S SENSE_GND SENSE_VDD}

# PLACEMENT
# Rows from the bottom, each with its alignment, the channel that its
# terminals take by default and its devices from the left. An entry can send
# nets up, down or both ways, centre itself on a device of an earlier row and
# put a capacitor's terminals on its left or right side. Resistors keep the
# side of their heads unless an entry says otherwise.
# The RF nets stay in the channels beside branch N: fb, outpi, gg, OUTP and
# OUTN above it, gn, ln and RFIN below it, gp and the bank above branch P.
set rows {
    {top up {{CLNA side right} {C1 side left} CLNB}}
    {top up {{CON side right} RLN1 RLN2 RB1 {MN1 down {VSS gn vcn}} {C3 side right}
        {MN2 down {RFIN VSS}} RP {COP side left}}}
    {bottom down {{MP1 up {VDD gp vcp} both {fb} center MN1}}}
    {bottom down {{CFB side right} {RDUMMY1 down *} {RBANK1 down *} {RBANK2 down *}
        {RBANK3 down *} {RBANK4 down *} {RBANK5 down *} {RBANK6 down *} {RSEG0 down *}
        {RSEG1 down *} {RSEG2 down *} {RSEG3 down *} {RDUMMY2 down *}
        MSW0 MSW1 MSW2 MSW3 MSW4 RT {RB2 up {IBIAS}} RB3 {C2 side left}}}
    {bottom down {MND MNCD MNCE MNB MNB_S MNCE_S MNCD_S MND_S MN2_S MN1_S}}
    {bottom down {MPB MPBC MPC MPCL MPCO MPG MPG_S MPCO_S MPCL_S MPC_S MPBC_S MPB_S MP1_S}}
    {bottom down {RT_S RBIAS_S RI_S RBIAS RCT RCF RCS RCS_S RCF_S RCT_S}}
    {bottom down {RNF RNF_S RN RN_S RP_S}}
    {bottom down {CDN CDP CDP_S CDB CDG}}
}

# SPACINGS
set gaps {mos 2.0 resistor 2.0 mim 3.0}
set unit_gap 1.0
set mim_row_gap 1.0
set mim_link 1.2
set channel_margin 1.6
set track_gap 0.8
set stub_pitch 0.75
set spine_gap 1.0
set supplies {VSS VDD}
set supply_width 1.5
set signal_width 0.4

# GEOMETRY HELPERS
# Coordinates are in um and land on Magic's internal grid of 5 nm.
proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via13 {x y} {
    square metal1 $x $y 0.2
    square via1 $x $y 0.13
    square metal2 $x $y 0.25
    square via2 $x $y 0.15
    square metal3 $x $y 0.2
}

proc via23 {x y} {
    square via2 $x $y 0.15
    square metal3 $x $y 0.2
}

# the metal 3 pad between via2 and via3 is large enough to stand alone
proc via24 {x y} {
    square via2 $x $y 0.15
    square metal3 $x $y 0.25
    square via3 $x $y 0.16
    square metal4 $x $y 0.2
}

proc minimum {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc maximum {values} {
    return [tcl::mathfunc::max {*}$values]
}

# DEVICE TABLES
proc lookup {name} {
    global transistors resistors capacitors
    foreach {kind table} [list mos $transistors resistor $resistors mim $capacitors] {
        foreach entry $table {
            if {[lindex $entry 0] eq $name} {
                return [list $kind $entry]
            }
        }
    }
    error "no device $name in the size tables"
}

proc generator {kind entry} {
    global dummy_fingers
    switch $kind {
        mos {
            lassign $entry name type finger length fingers
            set device [string index $type 0]fet_01v8
            set parameters [sky130::sky130_fd_pr__${device}_defaults]
            dict set parameters w $finger
            dict set parameters l $length
            if {[string match *stack $type]} {
                set total [expr {[llength [stack_pattern {*}$fingers]] + 2 * $dummy_fingers}]
            } else {
                set total $fingers
            }
            dict set parameters nf $total
            dict set parameters viagl 100
        }
        resistor {
            lassign $entry name width length units
            set device res_high_po_$width
            set parameters [sky130::sky130_fd_pr__${device}_defaults]
            dict set parameters l [expr {double($length) / $units}]
        }
        mim {
            lassign $entry name w l
            set device cap_mim_m3_1
            set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
            dict set parameters w $w
            dict set parameters l $l
            # The generator refuses sides over 30 um, which CFB and the decoupling caps
            # need. Magic's and KLayout's rules pass the larger plates, so the limit is raised.
            dict set parameters wmax [expr {max(30.0, $w)}]
            dict set parameters lmax [expr {max(30.0, $l)}]
        }
    }
    return [list $device $parameters]
}

# STACK PATTERN
# Each period holds two outer fingers around one or more pairs of cascode
# fingers. Periods with an extra pair are spread symmetrically about the middle.
proc stack_pattern {outer cascode} {
    if {$outer % 2 || $cascode % 2} {
        error "a stack needs even finger counts, not $outer and $cascode"
    }
    set periods [expr {$outer / 2}]
    set base [expr {$cascode / $outer}]
    set extra [expr {$cascode / 2 - $periods * $base}]
    set half [expr {$periods / 2}]
    set half_extra [expr {$extra / 2}]
    set middle [expr {$extra - 2 * $half_extra}]
    if {$middle && $periods % 2 == 0} {
        error "$cascode cascode fingers cannot be spread symmetrically over $periods periods"
    }
    set bumps {}
    for {set j 0} {$j < $half} {incr j} {
        lappend bumps [expr {($j + 1) * $half_extra / $half - $j * $half_extra / $half}]
    }
    set all $bumps
    if {$periods % 2} {
        lappend all $middle
    }
    lappend all {*}[lreverse $bumps]
    set pattern {}
    foreach bump $all {
        lappend pattern A {*}[lrepeat [expr {2 * ($base + $bump)}] B] A
    }
    return $pattern
}

# MEASUREMENT
# Every device is generated once in a scratch cell first, so that rows can be
# aligned and channels sized before anything is drawn in eisel_core.
proc unit_box {kind entry} {
    global unit_boxes
    lassign [generator $kind $entry] device parameters
    set key [list $device $parameters]
    if {![dict exists $unit_boxes $key]} {
        box values 0 0 0 0
        set name measure[dict size $unit_boxes]
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters
        set def [instance list celldef $name]
        if {$def eq ""} {
            error "the generator made no $device for [lindex $entry 0]"
        }
        lassign [cellname property $def FIXED_BBOX] x1 y1 x2 y2
        dict set unit_boxes $key [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    }
    return [dict get $unit_boxes $key]
}

# A device's frame: margins left and right of its box, box width and height.
# The box is the generated cell's fixed box, or all units of a resistor, or
# the metal 3 of a capacitor block with its top plate link.
proc frame {name directions} {
    global unit_gap mim_row_gap mim_link
    lassign [lookup $name] kind entry
    lassign [unit_box $kind $entry] width height
    switch $kind {
        mos {
            set plain [expr {![string match *stack [lindex $entry 1]]}]
            return [list 0.3 [expr {$plain ? 1.85 : 0.0}] $width $height]
        }
        resistor {
            lassign $entry name type length units nets
            set jogs [resistor_jogs $units $nets $directions]
            set total [expr {$units * $width + ($units - 1) * $unit_gap}]
            return [list [expr {[lindex $jogs 0] ? 0.8 : 0.0}] [expr {[lindex $jogs 1] ? 0.8 : 0.0}] \
                $total $height]
        }
        mim {
            lassign $entry name w l columns rows
            set total [expr {$columns * ($w + 1.86)}]
            set tall [expr {$rows * ($l + 0.4) + ($rows - 1) * ($mim_row_gap - 0.4)}]
            if {$columns > 1} {
                set tall [expr {$tall + $mim_link}]
            }
            return [list 0.0 0.0 $total $tall]
        }
    }
}

# DIRECTIONS
# An entry's own words win, then its word for all nets, then a resistor's head
# side, then the row's default.
proc direction {directions net {natural ""}} {
    if {[dict exists $directions $net]} {
        return [dict get $directions $net]
    }
    if {[dict exists $directions *]} {
        return [dict get $directions *]
    }
    if {$natural ne ""} {
        return $natural
    }
    return [dict get $directions row]
}

proc entry_directions {entry default} {
    set directions [dict create row $default]
    foreach {key value} [lrange $entry 1 end] {
        if {$key in {up down both}} {
            foreach net $value {
                dict set directions $net $key
            }
        }
    }
    return $directions
}

proc option {entry key {fallback ""}} {
    set options [lrange $entry 1 end]
    if {[dict exists $options $key]} {
        return [dict get $options $key]
    }
    return $fallback
}

# Terminals of a resistor sit at the bottom of its first unit and, for an odd
# count, at the top of its last. A terminal sent the other way jogs outside.
proc resistor_sides {units} {
    return [list down [expr {$units % 2 ? "up" : "down"}]]
}

proc resistor_jogs {units nets directions} {
    set jogs {}
    foreach net $nets side [resistor_sides $units] {
        set wanted [direction $directions $net $side]
        lappend jogs [expr {$wanted ne $side}]
    }
    return $jogs
}

# Every terminal becomes one pin per way it goes: a stub from (x, y) into
# the channel below or above the row.
proc pin {net x y way layer} {
    global pins current_row
    foreach step [expr {$way eq "both" ? {down up} : [list $way]}] {
        lappend pins [list $net $x $y $step $layer $current_row]
    }
    if {$way eq "both"} {
        global links
        lappend links [list $net $current_row]
    }
}

# TRANSISTORS
# Below a gate length of 0.26 um the generator puts the gate contacts of
# alternate fingers below and above the diffusion, and a single finger gets
# both. Gate A fingers join on metal 1 bars outside the contacts, and gate B
# fingers (the cascode of a stack) on metal 2 bars over them. Sources and
# drains join on metal 2 straps across the diffusion.
proc draw_mos {entry x y directions} {
    global dummy_fingers expected
    lassign $entry name kind finger length fingers nets
    if {[string match *stack $kind]} {
        lassign $nets outer gate_a middle gate_b drain
        set body $outer
        set dummies $dummy_fingers
        set pattern [stack_pattern {*}$fingers]
        set straps [list $outer $middle $drain]
    } else {
        lassign $nets drain gate_a source body
        set dummies 0
        set pattern [lrepeat $fingers A]
        set straps [list $source $drain]
    }
    set active [llength $pattern]
    set total [expr {$active + 2 * $dummies}]
    if {$total > 1 && $length >= 0.26} {
        error "$name: at a gate length of $length um the generator puts every gate contact on both sides"
    }

    # With several fingers the generator stretches gates shorter than its
    # min_effl of 0.185 um, which is 0.19 um on the grid.
    set pitch [expr {($total == 1 ? $length : max($length, 0.19)) + 0.29}]

    lassign [generator mos $entry] device parameters
    lassign [generate $device $name $x $y $parameters] cx cy left bottom right
    dict incr expected gates $total
    if {[string index $kind 0] eq "p"} {
        dict incr expected pmos_gates $total
    }
    set half [expr {$finger / 2.0}]
    set top [expr {$cy + $half}]
    set under [expr {$cy - $half}]

    # column and finger nets
    set gates [concat [lrepeat $dummies dummy] $pattern [lrepeat $dummies dummy]]
    set columns {}
    if {[llength $straps] == 2} {
        for {set c 0} {$c <= $total} {incr c} {
            lappend columns [expr {$c % 2 ? $drain : $source}]
        }
    } else {
        set net $outer
        lappend columns $net
        foreach gate $gates {
            switch $gate {
                A {set net [expr {$net eq $outer ? $middle : $outer}]}
                B {set net [expr {$net eq $middle ? $drain : $middle}]}
            }
            lappend columns $net
        }
        if {$net ne $outer} {
            error "$name: the stack does not end on its outer net"
        }
    }

    # straps
    set bands [llength $straps]
    set band [expr {floor(($finger - 0.2 * ($bands - 1)) / $bands * 100) / 100.0}]
    set band_center {}
    for {set b 0} {$b < $bands} {incr b} {
        set net [lindex $straps $b]
        set y0 [expr {$under + $b * ($band + 0.2)}]
        set yc [expr {$y0 + $band / 2}]
        set xs {}
        for {set c 0} {$c <= $total} {incr c} {
            if {[lindex $columns $c] eq $net} {
                set xc [expr {$cx + ($c - $total / 2.0) * $pitch}]
                lappend xs $xc
                rect metal1 [expr {$xc - 0.13}] [expr {$yc - 0.16}] [expr {$xc + 0.13}] [expr {$yc + 0.16}]
                square via1 $xc $yc 0.13
            }
        }
        set x1 [expr {[minimum $xs] - 0.15}]
        set x2 [expr {[maximum $xs] + 0.15}]
        if {$bands == 2} {
            # a plain device takes its strap stubs right of its guard ring
            set xp [expr {$right + 0.8 * ($b + 1)}]
            set x2 [expr {$xp + 0.25}]
            if {[routed $net]} {
                via23 $xp $yc
                pin $net $xp $yc [direction $directions $net] metal3
            }
        }
        rect metal2 $x1 $y0 $x2 [expr {$y0 + $band}]
        dict set band_center $b $yc
    }

    # gate contacts
    set a_x {}
    set b_x {}
    for {set j 0} {$j < $total} {incr j} {
        set xj [expr {$cx + ($j + 0.5 - $total / 2.0) * $pitch}]
        if {$total == 1} {
            set sides {1 -1}
        } else {
            set sides [expr {$j % 2 ? 1 : -1}]
        }
        foreach side $sides {
            set edge [expr {$cy + $side * $half}]
            switch [lindex $gates $j] {
                A {
                    rect metal1 [expr {$xj - 0.145}] [expr {$edge + $side * 0.2}] \
                        [expr {$xj + 0.145}] [expr {$edge + $side * 0.7}]
                }
                B {
                    rect metal1 [expr {$xj - 0.16}] [expr {$edge + $side * 0.16}] \
                        [expr {$xj + 0.16}] [expr {$edge + $side * 0.44}]
                    rect via1 [expr {$xj - 0.13}] [expr {$edge + $side * 0.18}] \
                        [expr {$xj + 0.13}] [expr {$edge + $side * 0.44}]
                }
                dummy {
                    # tied to the columns on either side, which are on the body supply
                    rect metal1 [expr {$xj - $pitch / 2 - 0.115}] [expr {$edge - $side * 0.1}] \
                        [expr {$xj + $pitch / 2 + 0.115}] [expr {$edge + $side * 0.44}]
                }
            }
        }
        if {[lindex $gates $j] eq "A"} {lappend a_x $xj}
        if {[lindex $gates $j] eq "B"} {lappend b_x $xj}
    }
    foreach side {1 -1} {
        set edge [expr {$cy + $side * $half}]
        rect metal1 [expr {[minimum $a_x] - 0.145}] [expr {$edge + $side * 0.7}] \
            [expr {[maximum $a_x] + 0.145}] [expr {$edge + $side * 1.1}]
        if {$b_x ne ""} {
            rect metal2 [expr {[minimum $b_x] - 0.16}] [expr {$edge + $side * 0.16}] \
                [expr {[maximum $b_x] + 0.16}] [expr {$edge + $side * 0.46}]
        }
    }

    # stubs: gates joined top to bottom, and a stack's straps in groups along it
    if {$bands == 2} {
        set groups [list $cx]
        set offsets {{A 0}}
    } else {
        set span [expr {$active * $pitch}]
        set count [expr {max(1, round($span / 14.0))}]
        set groups {}
        for {set g 0} {$g < $count} {incr g} {
            lappend groups [expr {$cx - $span / 2 + ($g + 0.5) * $span / $count - 1.8}]
        }
        set offsets {{0 0} {1 0.9} {2 1.8} {A 2.7} {B 3.6}}
    }
    foreach xg $groups {
        foreach item $offsets {
            lassign $item what offset
            set xs [expr {$xg + $offset}]
            switch $what {
                A {
                    via13 $xs [expr {$top + 0.9}]
                    via13 $xs [expr {$under - 0.9}]
                    rect metal3 [expr {$xs - 0.2}] [expr {$under - 1.1}] [expr {$xs + 0.2}] [expr {$top + 1.1}]
                    if {[routed $gate_a]} {
                        gate_pin $gate_a $xs $under $top 0.9 [direction $directions $gate_a]
                    }
                }
                B {
                    via23 $xs [expr {$top + 0.31}]
                    via23 $xs [expr {$under - 0.31}]
                    rect metal3 [expr {$xs - 0.2}] [expr {$under - 0.51}] [expr {$xs + 0.2}] [expr {$top + 0.51}]
                    if {[routed $gate_b]} {
                        gate_pin $gate_b $xs $under $top 0.31 [direction $directions $gate_b]
                    }
                }
                default {
                    set net [lindex $straps $what]
                    set yc [dict get $band_center $what]
                    if {[routed $net]} {
                        via23 $xs $yc
                        pin $net $xs $yc [direction $directions $net] metal3
                    }
                }
            }
        }
    }

    # body through the left side of the guard ring
    set xb [expr {$left - 0.1}]
    set way [direction $directions $body]
    if {$way in {down both}} {
        via13 $xb [expr {$under - 0.5}]
        pin $body $xb [expr {$under - 0.5}] down metal3
    }
    if {$way in {up both}} {
        via13 $xb [expr {$top + 0.5}]
        pin $body $xb [expr {$top + 0.5}] up metal3
    }
}

# a gate stub already runs from below the diffusion to above it
proc gate_pin {net x under top offset way} {
    if {$way in {down both}} {
        pin $net $x [expr {$under - $offset}] down metal3
    }
    if {$way in {up both}} {
        pin $net $x [expr {$top + $offset}] up metal3
    }
}

# DEVICE GENERATION
# The kit's generator prints its errors and goes on, so every device is counted
# again in the written GDS. The cell's fixed box lands with its lower left at
# (x, y); the result is the cell origin and that box.
proc generate {device name x y parameters} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters
    set def [instance list celldef $name]
    if {$def eq ""} {
        error "the generator made no $device for $name"
    }
    lassign [cellname property $def FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {$x - $x1 / 200.0}] [expr {$y - $y1 / 200.0}] \
        $x $y [expr {$x + ($x2 - $x1) / 200.0}] [expr {$y + ($y2 - $y1) / 200.0}]]
}

# RESISTORS
proc draw_resistor {entry x y directions} {
    global unit_gap expected
    lassign $entry name type length units nets
    lassign [generator resistor $entry] device parameters
    set heads {}
    set next $x
    for {set u 0} {$u < $units} {incr u} {
        lassign [generate $device ${name}_$u $next $y $parameters] cx cy left bottom right top
        set head [expr {($top - $bottom) / 2 - 1.65}]  ;# contact heads sit 1.65 um inside the box
        lappend heads [list $cx [expr {$cy - $head}] [expr {$cy + $head}] $left $right]
        set next [expr {$right + $unit_gap}]
        dict incr expected resistors
    }
    for {set u 1} {$u < $units} {incr u} {
        lassign [lindex $heads [expr {$u - 1}]] x1 low high
        set x2 [lindex $heads $u 0]
        set yj [expr {$u % 2 ? $high : $low}]
        rect metal1 $x1 [expr {$yj - 0.25}] $x2 [expr {$yj + 0.25}]
    }

    # terminals, jogging outside the first or last unit when sent the other way
    foreach net $nets side [resistor_sides $units] unit [list 0 [expr {$units - 1}]] jog {-0.6 0.6} {
        lassign [lindex $heads $unit] xh low high left right
        set yh [expr {$side eq "down" ? $low : $high}]
        via13 $xh $yh
        if {![routed $net]} {
            continue
        }
        set way [direction $directions $net $side]
        if {$way eq $side} {
            pin $net $xh $yh $way metal3
        } else {
            set xj [expr {$jog < 0 ? $left + $jog : $right + $jog}]
            rect metal3 [expr {$xh - 0.2}] [expr {$yh - 0.2}] [expr {$xj + 0.2}] [expr {$yh + 0.2}]
            pin $net $xj $yh $way metal3
        }
    }
}

# MIM CAPACITORS
# Relative to a unit's fixed box, the capacitor layer starts 0.2 um in, the
# bottom plate on metal 3 reaches 1.46 um past the box on the right, and the
# generator's own metal 4 strip to the bottom plate stands 1.36 to 1.84 um
# right of the top plate, so top plates of one column join straight up and
# columns join by a link above or below the block, away from the terminals.
proc draw_mim {entry x y directions side} {
    global expected mim_row_gap mim_link
    lassign $entry name w l columns rows nets
    lassign $nets top_net bottom_net
    lassign [generator mim $entry] device parameters
    set way [direction $directions $top_net]
    if {[direction $directions $bottom_net] ne $way} {
        error "$name: both plates must leave on the same side"
    }
    set link_below [expr {$way eq "up" && $columns > 1}]
    set base [expr {$y + ($link_below ? $mim_link : 0.0)}]
    set column_pitch [expr {$w + 1.86}]
    set row_pitch [expr {$l + $mim_row_gap}]
    set centers {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x0 [expr {$x + $c * $column_pitch}]
            set y0 [expr {$base + $r * $row_pitch}]
            generate $device ${name}_${r}_$c $x0 $y0 $parameters
            dict incr expected mims
            dict set centers $r $c [list [expr {$x0 + 0.2 + $w / 2.0}] [expr {$y0 + 0.2 + $l / 2.0}]]
        }
    }
    set x_right [expr {$x + $columns * $column_pitch}]

    # bottom plates: seams between columns and bridges between rows
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$base + $r * $row_pitch}]
        for {set c 1} {$c < $columns} {incr c} {
            set seam [expr {$x + $c * $column_pitch}]
            rect metal3 [expr {$seam - 0.3}] $y0 [expr {$seam + 0.2}] [expr {$y0 + $l + 0.4}]
        }
        if {$r > 0} {
            rect metal3 $x [expr {$y0 - $mim_row_gap}] $x_right [expr {$y0 + 0.1}]
        }
    }

    # top plates: straight up each column, then one link across
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 1} {$r < $rows} {incr r} {
            lassign [dict get $centers $r $c] xc yc
            rect metal4 [expr {$xc - 2}] [expr {$yc - $l / 2 - 1.8}] [expr {$xc + 2}] [expr {$yc - $l / 2 + 0.8}]
        }
    }
    if {$columns > 1} {
        set r [expr {$link_below ? 0 : $rows - 1}]
        set sign [expr {$link_below ? -1 : 1}]
        foreach c [list 0 [expr {$columns - 1}]] {
            lassign [dict get $centers $r $c] xc yc
            lappend link_x $xc
        }
        set edge [expr {$yc + $sign * $l / 2}]
        foreach c [lsort -integer [dict keys [dict get $centers $r]]] {
            lassign [dict get $centers $r $c] xc
            rect metal4 [expr {$xc - 1}] [expr {$edge - $sign * 0.5}] [expr {$xc + 1}] [expr {$edge + $sign * 1.25}]
        }
        rect metal4 [expr {[lindex $link_x 0] - 1}] [expr {$edge + $sign * 0.65}] \
            [expr {[lindex $link_x 1] + 1}] [expr {$edge + $sign * 1.25}]
    }

    # terminals on the chosen side of the row nearest the channel
    set r [expr {$way eq "up" ? $rows - 1 : 0}]
    set c [expr {$side eq "left" ? 0 : $columns - 1}]
    lassign [dict get $centers $r $c] xc yc
    set sign [expr {$way eq "up" ? 1 : -1}]
    set plate [expr {$yc + $sign * $l / 2}]
    set x_top [expr {$side eq "left" ? $xc - $w / 2 + 1.8 : $xc + $w / 2 - 1.8}]
    set x_bottom [expr {$side eq "left" ? $xc - $w / 2 - 0.2 + 0.4 : $xc + $w / 2 + 0.96}]
    rect metal4 [expr {$x_top - 0.3}] [expr {$plate - $sign * 0.6}] [expr {$x_top + 0.3}] [expr {$plate + $sign * 0.2}]
    if {[routed $top_net]} {
        pin $top_net $x_top [expr {$plate - $sign * 0.6}] $way metal4
    }
    if {[routed $bottom_net]} {
        pin $bottom_net $x_bottom $plate $way metal3
    }
}

# NET USE
# A net is routed when it is a port, reaches two devices, or reaches two
# terminals of one; a stack's middle net stays on its own strap.
proc net_use {} {
    global transistors resistors capacitors ports use
    set use {}
    foreach table [list $transistors $resistors $capacitors] {
        foreach entry $table {
            set nets [lindex $entry end]
            if {[llength $nets] == 5} {
                set nets [lreplace $nets 2 2]
            }
            foreach net [lsort -unique $nets] {
                dict incr use $net [expr {[llength [lsearch -all $nets $net]] > 1 ? 2 : 1}]
            }
        }
    }
    foreach net $ports {
        dict incr use $net 2
    }
}

proc routed {net} {
    global use
    return [expr {[dict exists $use $net] && [dict get $use $net] > 1}]
}

# Nets that a row sends up and down, without drawing anything.
proc row_ways {row} {
    lassign $row align default entries
    set ways {up {} down {}}
    foreach item $entries {
        set name [lindex $item 0]
        lassign [lookup $name] kind entry
        set directions [entry_directions $item $default]
        set terminals [lindex $entry end]
        set naturals [lrepeat [llength $terminals] ""]
        if {$kind eq "resistor"} {
            set naturals [resistor_sides [lindex $entry 3]]
        }
        foreach net $terminals natural $naturals {
            if {![routed $net]} {
                continue
            }
            set way [direction $directions $net $natural]
            foreach step [expr {$way eq "both" ? {up down} : [list $way]}] {
                dict lappend ways $step $net
            }
        }
    }
    return $ways
}

# CHANNELS
proc track_width {net} {
    global supplies supply_width signal_width
    return [expr {$net in $supplies ? $supply_width : $signal_width}]
}

proc channel_height {nets} {
    global track_gap channel_margin
    if {$nets eq ""} {
        return 0.0
    }
    set height [expr {2 * $channel_margin - $track_gap}]
    foreach net $nets {
        set height [expr {$height + [track_width $net] + $track_gap}]
    }
    return $height
}

# Nets reached mostly from above take the upper tracks, so stubs from the two
# sides cross as little as possible.
proc track_levels {from_above from_below channel_top} {
    global supplies track_gap channel_margin
    set scored {}
    foreach net [lsort -unique [concat $from_above $from_below]] {
        set above [llength [lsearch -all $from_above $net]]
        set below [llength [lsearch -all $from_below $net]]
        lappend scored [list $net [expr {double($above) / ($above + $below)}] [expr {$net in $supplies}]]
    }
    set scored [lsort -index 0 $scored]
    set scored [lsort -integer -decreasing -index 2 $scored]
    set scored [lsort -real -decreasing -index 1 $scored]
    set y [expr {$channel_top - $channel_margin}]
    set levels {}
    foreach item $scored {
        set net [lindex $item 0]
        set width [track_width $net]
        dict set levels $net [expr {$y - $width / 2}]
        set y [expr {$y - $width - $track_gap}]
    }
    return $levels
}

# START
load eisel_measure -silent
units internal
box values 0 0 200 200
if {[box values] ne "0 0 200 200"} {
    error "the internal grid is not 5 nm"
}
set unit_boxes {}
net_use

# ROW GEOMETRY
# x positions and heights first, from the measured boxes.
set layout {}
set placed {}
set row_index 0
foreach row $rows {
    lassign $row align default entries
    set x 0.0
    set previous ""
    set items {}
    set height 0.0
    foreach item $entries {
        set name [lindex $item 0]
        set kind [lindex [lookup $name] 0]
        set directions [entry_directions $item $default]
        lassign [frame $name $directions] left_margin right_margin width tall
        if {$previous ne ""} {
            set x [expr {$x + max([dict get $gaps $previous], [dict get $gaps $kind])}]
        }
        set box_x [expr {$x + $left_margin}]
        set center [option $item center]
        if {$center ne ""} {
            lassign [dict get $placed $center] other_x other_width
            set box_x [expr {max($box_x, $other_x + ($other_width - $width) / 2)}]
        }
        dict set placed $name [list $box_x $width]
        lappend items [list $item $kind $directions $box_x $width $tall]
        set height [expr {max($height, $tall)}]
        set x [expr {$box_x + $width + $right_margin}]
        set previous $kind
    }
    lappend layout [list $align $height $items [row_ways $row]]
    incr row_index
}

# y positions: channel k lies under row k and takes row k's nets going down
# and row k-1's going up.
set channels {}
set y 0.0
set row_y {}
set count [llength $layout]
for {set k 0} {$k <= $count} {incr k} {
    set from_above {}
    set from_below {}
    if {$k < $count} {
        set from_above [dict get [lindex $layout $k 3] down]
    }
    if {$k > 0} {
        set from_below [dict get [lindex $layout [expr {$k - 1}] 3] up]
    }
    set nets [lsort -unique [concat $from_above $from_below]]
    set height [channel_height $nets]
    set levels [track_levels $from_above $from_below [expr {$y + $height}]]
    lappend channels [list $y [expr {$y + $height}] $levels]
    set y [expr {$y + $height}]
    if {$k < $count} {
        lappend row_y $y
        set y [expr {$y + [lindex $layout $k 1]}]
    }
}

# DRAWING
load eisel_core -silent
units internal
set expected [dict create gates 0 pmos_gates 0 resistors 0 mims 0]
set pins {}
set links {}
set right_edge 0.0
set current_row 0
foreach row $layout y0 $row_y {
    lassign $row align height items
    foreach item $items {
        lassign $item words kind directions box_x width tall
        set name [lindex $words 0]
        set entry [lindex [lookup $name] 1]
        set y_box [expr {$align eq "top" ? $y0 + $height - $tall : $y0}]
        switch $kind {
            mos {draw_mos $entry $box_x $y_box $directions}
            resistor {draw_resistor $entry $box_x $y_box $directions}
            mim {draw_mim $entry $box_x $y_box $directions [option $words side right]}
        }
        set right_edge [expr {max($right_edge, $box_x + $width + 2.0)}]
    }
    incr current_row
}

# STUBS AND TRACKS
set track_points {}
set stubs {}
foreach item $pins {
    lassign $item net x y way layer row
    set channel [expr {$way eq "down" ? $row : $row + 1}]
    lassign [lindex $channels $channel] low high levels
    set track_y [dict get $levels $net]
    if {$layer eq "metal4"} {
        rect metal4 [expr {$x - 0.3}] $track_y [expr {$x + 0.3}] $y
        via24 $x $track_y
    } else {
        rect metal3 [expr {$x - 0.2}] $track_y [expr {$x + 0.2}] $y
        via23 $x $track_y
    }
    dict lappend track_points $net [list $channel $x]
    lappend stubs [list $channel $net $x [expr {min($y, $track_y) - 0.25}] [expr {max($y, $track_y) + 0.25}]]
}

# stubs of different nets must not meet in a channel
set stubs [lsort -real -index 2 $stubs]
for {set i 0} {$i < [llength $stubs]} {incr i} {
    lassign [lindex $stubs $i] channel net x low high
    for {set j [expr {$i + 1}]} {$j < [llength $stubs]} {incr j} {
        lassign [lindex $stubs $j] other_channel other_net other_x other_low other_high
        if {$other_x - $x >= $stub_pitch} {
            break
        }
        if {$other_net ne $net && $other_low < $high && $low < $other_high} {
            error [format "stubs of %s and %s meet at x = %.2f in channel %d" $net $other_net $x $channel]
        }
    }
}

# SPINES
# A net whose tracks lie in channels that no device joins gets a metal 4 spine
# right of the rows, and its tracks run out to it.
set spine_x [expr {$right_edge + 3.0}]
set spines {}
dict for {net points} $track_points {
    set levels [lsort -unique -integer [lmap point $points {lindex $point 0}]]
    set groups {}
    foreach level $levels {
        dict set groups $level $level
    }
    foreach link $links {
        lassign $link link_net row
        if {$link_net eq $net && [dict exists $groups $row] && [dict exists $groups [expr {$row + 1}]]} {
            set from [dict get $groups [expr {$row + 1}]]
            set to [dict get $groups $row]
            dict for {level group} $groups {
                if {$group == $from} {dict set groups $level $to}
            }
        }
    }
    if {[llength [lsort -unique [dict values $groups]]] > 1} {
        set width [expr {$net in $supplies ? 2.0 : 0.6}]
        dict set spines $net [expr {$spine_x + $width / 2}]
        set spine_x [expr {$spine_x + $width + $spine_gap}]
    }
}
dict for {net points} $track_points {
    set width [track_width $net]
    set spine [expr {[dict exists $spines $net] ? [dict get $spines $net] : ""}]
    set ys {}
    foreach channel [lsort -unique -integer [lmap point $points {lindex $point 0}]] {
        set track_y [dict get [lindex $channels $channel 2] $net]
        set xs {}
        foreach point $points {
            if {[lindex $point 0] == $channel} {lappend xs [lindex $point 1]}
        }
        if {$spine ne ""} {
            lappend xs $spine
            via24 $spine $track_y
            lappend ys $track_y
        }
        rect metal2 [expr {[minimum $xs] - 0.35}] [expr {$track_y - $width / 2}] \
            [expr {[maximum $xs] + 0.35}] [expr {$track_y + $width / 2}]
    }
    if {$spine ne ""} {
        set half [expr {$net in $supplies ? 1.0 : 0.3}]
        rect metal4 [expr {$spine - $half}] [expr {[minimum $ys] - 0.3}] \
            [expr {$spine + $half}] [expr {[maximum $ys] + 0.3}]
    }
}

# PORTS
set index 0
foreach net $ports {
    if {![dict exists $track_points $net]} {
        error "port $net has no track"
    }
    lassign [lindex [dict get $track_points $net] 0] channel x
    set level [dict get [lindex $channels $channel 2] $net]
    rect metal2 [expr {$x - 0.2}] [expr {$level - 0.2}] [expr {$x + 0.2}] [expr {$level + 0.2}]
    label $net c metal2
    port make [incr index]
}

# WRITE
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "eisel_core: %.1f x %.1f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
set handle [open eisel_core.expect w]
dict for {what count} $expected {
    puts $handle "$what $count"
}
close $handle
gds write eisel_core
quit -noprompt
