# Oscillator core layout
#
# Run from build/layout with Magic and the kit's magicrc; writes vco_core.gds.
# Coordinates are microns. The core is mirrored about x = 0: outp on the left,
# outn on the right, the coil's ports at the top of the two TopMetal2 trunks.

units microns
snap internal
drc off
load vco_core -force
box values 0 0 0 0

# Paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Place a kit device with its lower left corner at x y
proc device {generator name x y args} {
    box values $x $y $x $y
    magic::gencell sg13g2::$generator $name {*}$args
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# Stack vias from one metal up to another over one box
proc stack {from to x1 y1 x2 y2} {
    set vias {via1 via2 via3 via4 via5 via6}
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }

    # TopMetal1 must reach 0.42 beyond a TopVia1 cut
    if {$from <= 5 && $to >= 6} {
        rect m6 [expr {$x1 - 0.35}] [expr {$y1 - 0.35}] [expr {$x2 + 0.35}] [expr {$y2 + 0.35}]
    }
}

# Substrate and well taps
proc ptap {x1 y1 x2 y2} {
    rect psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect psc $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect nsc $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# Metal3 space between a unit's source and drain rails: both are over 0.39 um wide and run
# the unit's whole length, so the wide-line space (Mn.e, 0.24 um) holds, not the plain 0.21 um
set rail_space 0.24

# MOS geometry of the kit's generator: strip k of source or drain, gate pad j
proc mos_pitch {length} { return [expr {$length + 0.38}] }
proc strip_x {kind x length k} {
    set first [expr {$kind eq "p" ? 0.36 : 0.05}]
    return [expr {$x + $first + $k * [mos_pitch $length]}]
}
proc gate_x {kind x length j} {
    return [expr {[strip_x $kind $x $length $j] + [mos_pitch $length] / 2.0 + 0.1}]
}
proc mos_width {kind length fingers} {
    set edge [expr {$kind eq "p" ? 0.62 : 0.0}]
    return [expr {[mos_pitch $length] * $fingers + 0.3 + $edge}]
}

# Wire one MOS unit: gate bar and plate below, source rail low, drain rail high
# Returns the x span of its drain rail. Strips of even k are sources.
proc mos_unit {kind generator name x y width length fingers gate_bottom} {
    global rail_space
    device $generator $name $x $y w $width l $length nf $fingers m 1 topc 0 botc 1
    set first [expr {[gate_x $kind $x $length 0] - 0.1}]
    set last [expr {[gate_x $kind $x $length [expr {$fingers - 1}]] + 0.1}]
    rect m1 [expr {$first - 0.115}] [expr {$y + 0.045}] [expr {$last + 0.115}] [expr {$y + 0.255}]
    rect m2 $first $gate_bottom $last [expr {$y + 0.295}]
    set top [expr {$y + $width + 0.235}]
    set split [expr {$y + 0.505 + ($width - 0.48) / 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set left [strip_x $kind $x $length $k]
        if {$k % 2 == 0} {
            rect via2 $left [expr {$y + 0.56}] [expr {$left + 0.2}] [expr {$split - 0.055}]
        } else {
            rect via2 $left [expr {$split + $rail_space + 0.055}] [expr {$left + 0.2}] [expr {$top - 0.055}]
        }
    }
    set drain_left [strip_x $kind $x $length 1]
    set drain_right [expr {[strip_x $kind $x $length [expr {$fingers - ($fingers % 2 == 0 ? 1 : 0)}]] + 0.2}]
    rect m3 $drain_left [expr {$split + $rail_space}] $drain_right $top
    return [list $first $last $drain_left $drain_right $split $top]
}

# Tied MOS unit for the varactors: every strip to one rail, gate bar and plate below
proc tied_unit {name x y width length fingers gate_bottom} {
    device sg13_lv_pmos $name $x $y w $width l $length nf $fingers m 1 topc 0 botc 1
    set first [expr {[gate_x p $x $length 0] - 0.1}]
    set last [expr {[gate_x p $x $length [expr {$fingers - 1}]] + 0.1}]
    rect m1 [expr {$first - 0.115}] [expr {$y + 0.045}] [expr {$last + 0.115}] [expr {$y + 0.255}]
    rect m2 $first $gate_bottom $last [expr {$y + 0.295}]
    set top [expr {$y + $width + 0.235}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set left [strip_x p $x $length $k]
        rect via2 $left [expr {$y + 0.56}] [expr {$left + 0.2}] [expr {$top - 0.055}]
    }
    return [list $first $last]
}

# Trunks and bus taps
set trunk_p {-16.0 -4.5}
set trunk_n {4.5 16.0}
proc trunk_span {net} {
    global trunk_p trunk_n
    set span [expr {$net eq "outp" ? $trunk_p : $trunk_n}]
    return [list [expr {[lindex $span 0] + 1.0}] [expr {[lindex $span 1] - 1.0}]]
}
proc trunk_tap {net level y1 y2} {
    lassign [trunk_span $net] x1 x2
    stack $level 7 $x1 $y1 $x2 $y2
}

# Metal3 rail across a row from y + 0.505 to top, joined at both ends
# by 1.2 um Metal1 straps down to the row's tap
proc row_rail {edge y top} {
    rect m3 [expr {-$edge}] [expr {$y + 0.505}] $edge $top
    foreach side {-1 1} {
        set x1 [expr {$side < 0 ? -$edge : $edge - 1.2}]
        set x2 [expr {$x1 + 1.2}]
        rect m1 $x1 [expr {$y - 0.85}] $x2 $top
        stack 1 3 $x1 [expr {$y + 0.505}] $x2 $top
    }
}

# Cross-coupled pair row, units A B B A
# A's drain is the first drain net and its gate the first gate net
proc pair_row {kind generator prefix y fingers length tapnet} {
    global rail_space
    set width 2.0
    set unit [mos_width $kind $length $fingers]
    set gap 1.0
    set total [expr {4 * $unit + 3 * $gap}]
    set x0 [expr {-$total / 2.0}]
    set edge [expr {$total / 2.0 + 3.0}]

    # Gate buses and the tap below the devices
    set bus_a [list [expr {$y - 3.2}] [expr {$y - 1.0}]]
    set bus_b [list [expr {$y - 5.8}] [expr {$y - 3.6}]]
    rect m3 [expr {-$total / 2.0}] [lindex $bus_a 0] [expr {$total / 2.0}] [lindex $bus_a 1]
    rect m3 [expr {-$total / 2.0}] [lindex $bus_b 0] [expr {$total / 2.0}] [lindex $bus_b 1]
    if {$kind eq "p"} {
        ntap [expr {-$edge + 0.5}] [expr {$y - 0.8}] [expr {$edge - 0.5}] [expr {$y - 0.5}]
    } else {
        ptap [expr {-$edge + 0.5}] [expr {$y - 0.75}] [expr {$edge - 0.5}] [expr {$y - 0.45}]
    }

    # Devices and their rails
    set top [expr {$y + $width + 0.235}]
    set bus_d1 [list [expr {$top + 1.0}] [expr {$top + 3.2}]]
    set bus_d2 [list [expr {$top + 3.6}] [expr {$top + 5.8}]]
    set split 0
    foreach index {0 1 2 3} role {a b b a} {
        set x [expr {$x0 + $index * ($unit + $gap)}]
        lassign [mos_unit $kind $generator ${prefix}$index $x $y $width $length $fingers [lindex $bus_b 0]] \
            first last drain_left drain_right split top
        set gate_bus [expr {$role eq "a" ? $bus_a : $bus_b}]
        set drain_bus [expr {$role eq "a" ? $bus_d1 : $bus_d2}]
        rect via2 $first [expr {[lindex $gate_bus 0] + 0.1}] $last [expr {[lindex $gate_bus 1] - 0.1}]
        rect via3 $drain_left [expr {$split + $rail_space + 0.05}] $drain_right [expr {$top - 0.05}]
        rect m4 $drain_left [expr {$split + $rail_space}] $drain_right [lindex $bus_d2 1]
        rect via4 [expr {$drain_left + 0.1}] [expr {[lindex $drain_bus 0] + 0.1}] \
            [expr {$drain_right - 0.1}] [expr {[lindex $drain_bus 1] - 0.1}]
    }
    rect m5 [expr {-$total / 2.0}] [lindex $bus_d1 0] [expr {$total / 2.0}] [lindex $bus_d1 1]
    rect m5 [expr {-$total / 2.0}] [lindex $bus_d2 0] [expr {$total / 2.0}] [lindex $bus_d2 1]

    # Source rail across the row, joined to the tap at both ends
    row_rail $edge $y $split
    return [list $bus_a $bus_b $bus_d1 $bus_d2 $edge [list [expr {$y + 0.505}] $split]]
}

# Varactor row, MV1 half on the left and MV2 half on the right
proc varactor_row {prefix y fingers} {
    set length 0.3
    set unit [mos_width p $length $fingers]
    set gap 2.0
    set total [expr {2 * $unit + $gap}]
    set edge [expr {$total / 2.0 + 3.0}]
    set bus [list [expr {$y - 3.2}] [expr {$y - 1.0}]]
    ntap [expr {-$edge + 0.5}] [expr {$y - 0.8}] [expr {$edge - 0.5}] [expr {$y - 0.5}]
    foreach index {0 1} {
        set x [expr {$index == 0 ? -$total / 2.0 : $gap / 2.0}]
        lassign [tied_unit ${prefix}$index $x $y 2.0 $length $fingers [lindex $bus 0]] first last
        rect m3 $first [lindex $bus 0] $last [lindex $bus 1]
        rect via2 $first [expr {[lindex $bus 0] + 0.1}] $last [expr {[lindex $bus 1] - 0.1}]
    }
    set top [expr {$y + 2.235}]
    row_rail $edge $y $top
    return [list $bus $edge [list [expr {$y + 0.505}] $top] $total]
}

# NMOS pair, 72 fingers a device as two units of 36
set nmos [pair_row n sg13_lv_nmos mn 6.0 36 0.18 vss]
lassign $nmos bus_a bus_b bus_d1 bus_d2 nmos_edge nmos_rail
trunk_tap outn 3 {*}$bus_a
trunk_tap outp 3 {*}$bus_b
trunk_tap outp 5 {*}$bus_d1
trunk_tap outn 5 {*}$bus_d2

# PMOS pair, 148 fingers a device as two rows of two units of 37
set pmos_rows {}
foreach row {0 1} y {21.0 36.0} {
    set pmos [pair_row p sg13_lv_pmos mp${row}_ $y 37 0.18 vtail]
    lappend pmos_rows $pmos
    lassign $pmos bus_a bus_b bus_d1 bus_d2 pmos_edge
    trunk_tap outn 3 {*}$bus_a
    trunk_tap outp 3 {*}$bus_b
    trunk_tap outp 5 {*}$bus_d1
    trunk_tap outn 5 {*}$bus_d2
}
rect nwell [expr {-$pmos_edge - 0.5}] 19.8 [expr {$pmos_edge + 0.5}] 39.1

# Varactors, 108 fingers a device as two rows of 54
set varactor_rows {}
foreach row {0 1} y {51.0 60.0} {
    lappend varactor_rows [varactor_row mv${row}_ $y 54]
}
lassign [lindex $varactor_rows 0] var_bus var_edge
rect nwell [expr {-$var_edge - 0.5}] 49.8 [expr {$var_edge + 0.5}] 63.2

# Bank, one unit switch and a unit cap each side, bits of 1, 2 and 4 units
set cap_unit 8.17
set cap_box [expr {$cap_unit + 1.2}]
set bank_bits {0 1 1 2 2 2 2}
set link_x {{-8.6 -8.0} {-7.6 -7.0} {-6.6 -6.0}}
set band_x {{-4.3 -3.7} {-0.3 0.3} {3.7 4.3}}
set bank_y0 67.0
set bank_pitch 10.4
set switch_width [mos_width n 0.13 14]
set bit_span {}
foreach index {0 1 2 3 4 5 6} bit $bank_bits {
    set y [expr {$bank_y0 + $index * $bank_pitch}]
    lassign [lindex $link_x $bit] link_left link_right
    lassign [lindex $band_x $bit] band_left band_right

    # Caps on the tank nodes
    device cap_cmim cb${index}p [expr {-4.5 - $cap_box}] $y w $cap_unit l $cap_unit
    device cap_cmim cb${index}n 4.5 $y w $cap_unit l $cap_unit
    rect via6 [expr {-4.5 - $cap_box + 1.0}] [expr {$y + 1.0}] -5.5 [expr {$y + $cap_box - 1.0}]
    rect via6 5.5 [expr {$y + 1.0}] [expr {4.5 + $cap_box - 1.0}] [expr {$y + $cap_box - 1.0}]

    # Switch with bankp on its odd strips and bankn on its even strips
    set ys [expr {$y + 4.0}]
    set xs [expr {-$switch_width / 2.0}]
    lassign [mos_unit n sg13_lv_nmos ms$index $xs $ys 2.04 0.13 14 [expr {$ys - 0.9}]] \
        first last drain_left drain_right split top
    rect m2 -4.35 [expr {$ys - 0.9}] 4.35 [expr {$ys + 0.295}]
    rect m3 $link_left [expr {$split + $rail_space}] $drain_right $top
    rect m3 [strip_x n $xs 0.13 0] [expr {$ys + 0.505}] [expr {-$link_left}] $split
    for {set k 0} {$k <= 14} {incr k 2} {
        set left [strip_x n $xs 0.13 $k]
        rect via2 $left [expr {$ys + 0.56}] [expr {$left + 0.2}] [expr {$split - 0.055}]
    }
    rect via3 $link_left [expr {$split + $rail_space + 0.05}] $link_right [expr {$top - 0.05}]
    rect via3 [expr {-$link_right}] [expr {$ys + 0.555}] [expr {-$link_left}] [expr {$split - 0.05}]
    rect via4 $link_left [expr {$y + 1.0}] $link_right [expr {$y + $cap_box - 1.0}]
    rect via4 [expr {-$link_right}] [expr {$y + 1.0}] [expr {-$link_left}] [expr {$y + $cap_box - 1.0}]
    stack 2 4 $band_left [expr {$ys - 0.85}] $band_right [expr {$ys - 0.25}]

    # Substrate tap below the switch, tied to the vss rails beside it
    ptap -3.8 [expr {$ys - 1.55}] 3.8 [expr {$ys - 1.3}]
    rect m1 -4.35 [expr {$ys - 1.6}] 4.35 [expr {$ys - 1.25}]

    # Spans of each bit's link lines
    if {![dict exists $bit_span $bit]} { dict set bit_span $bit [list $y $y] }
    dict set bit_span $bit [list [lindex [dict get $bit_span $bit] 0] $y]
}
set bank_top [expr {$bank_y0 + 6 * $bank_pitch + $cap_box}]
foreach side {-1 1} {
    rect m1 [expr {$side < 0 ? -4.35 : 3.95}] [expr {$bank_y0 + 2.0}] [expr {$side < 0 ? -3.95 : 4.35}] 140.8
}

# Bias resistors, 10 kOhm from each side of a bit to its inverted code
set resistor_x {-14.0 -12.0 -10.0}
set resistor_y {142.0 143.0 144.0}
foreach bit {0 1 2} {
    lassign [lindex $link_x $bit] link_left link_right
    set x [lindex $resistor_x $bit]
    set y [lindex $resistor_y $bit]
    set low [lindex [dict get $bit_span $bit] 0]
    device rppd rb${bit}p $x $y w 0.5 l 20 guard 0 bar 0
    device rppd rb${bit}n [expr {-$x - 0.5}] $y w 0.5 l 20 guard 0 bar 0
    foreach side {-1 1} {
        set line_left [expr {$side < 0 ? $link_left : -$link_right}]
        set line_right [expr {$side < 0 ? $link_right : -$link_left}]
        set pad_left [expr {$side < 0 ? $x + 0.07 : -$x - 0.43}]
        set pad_right [expr {$pad_left + 0.36}]

        # Link line from the bit's lowest unit to the resistor
        rect m4 $line_left [expr {$low + 4.0}] $line_right [expr {$y + 0.375}]
        rect m3 [expr {min($pad_left, $line_left)}] [expr {$y + 0.005}] [expr {max($pad_right, $line_right)}] [expr {$y + 0.375}]
        rect via2 [expr {$pad_left + 0.05}] [expr {$y + 0.06}] [expr {$pad_right - 0.05}] [expr {$y + 0.32}]
        rect via3 $line_left [expr {$y + 0.06}] $line_right [expr {$y + 0.32}]

        # Widen both terminal pads to the Metal2 area rule
        rect m2 [expr {$pad_left - 0.07}] [expr {$y - 0.1}] [expr {$pad_right + 0.07}] [expr {$y + 0.375}]
        rect m2 [expr {$pad_left - 0.07}] [expr {$y + 20.485}] [expr {$pad_right + 0.07}] [expr {$y + 20.95}]

        # Top end to the inverted code
        rect via2 [expr {$pad_left + 0.05}] [expr {$y + 20.54}] [expr {$pad_right - 0.05}] [expr {$y + 20.8}]
    }
    rect m3 [expr {$x + 0.07}] [expr {$y + 20.485}] [expr {-$x - 0.07}] [expr {$y + 20.855}]
}

# Code inverters
set inverter_y 166.5
set inverter_x {-3.0 1.0 5.0}
foreach bit {0 1 2} {
    set x [lindex $inverter_x $bit]
    set y $inverter_y
    device sg13_lv_nmos mi${bit}n $x $y w 0.74 l 0.13 nf 1 m 1 topc 1 botc 0 viasrc 0 viadrn 100 viagate 0
    device sg13_lv_pmos mi${bit}p [expr {$x - 0.31}] [expr {$y + 2.0}] w 1.12 l 0.13 nf 1 m 1 topc 0 botc 1 \
        viasrc 0 viadrn 100 viagate 0
    rect m1 [expr {$x + 0.275}] [expr {$y + 1.06}] [expr {$x + 0.535}] [expr {$y + 2.23}]
    rect m1 [expr {$x - 1.4}] [expr {$y + 1.45}] [expr {$x + 0.535}] [expr {$y + 1.85}]
    lassign [lindex $band_x $bit] band_left band_right
    stack 1 4 $band_left [expr {$y + 1.35}] $band_right [expr {$y + 1.95}]
    set low [lindex [dict get $bit_span $bit] 0]
    rect m4 $band_left [expr {$low + 3.15}] $band_right [expr {$y + 1.95}]

    # Output down to the bit's line
    set line_y [expr {[lindex $resistor_y $bit] + 20.485}]
    rect m2 [expr {$x + 0.05}] [expr {$line_y}] [expr {$x + 0.25}] [expr {$y + 3.46}]
    rect via2 [expr {$x + 0.05}] [expr {$line_y + 0.06}] [expr {$x + 0.25}] [expr {$line_y + 0.31}]

    # Sources to the tap strips
    rect m1 [expr {$x + 0.53}] [expr {$y - 0.9}] [expr {$x + 0.79}] [expr {$y + 0.85}]
    rect m1 [expr {$x + 0.53}] [expr {$y + 2.44}] [expr {$x + 0.79}] [expr {$y + 4.4}]
}
ptap -3.6 [expr {$inverter_y - 0.85}] 6.3 [expr {$inverter_y - 0.55}]
rect m1 -7.8 [expr {$inverter_y - 0.9}] 7.8 [expr {$inverter_y - 0.5}]
rect nwell -4.6 [expr {$inverter_y + 1.9}] 7.3 [expr {$inverter_y + 5.3}]
ntap -3.6 [expr {$inverter_y + 4.0}] 6.3 [expr {$inverter_y + 4.3}]
foreach side {-1 1} {
    set x1 [expr {$side < 0 ? -7.8 : 7.3}]
    rect m2 $x1 140.0 [expr {$x1 + 0.5}] [expr {$inverter_y - 0.5}]
    rect via2 $x1 140.1 [expr {$x1 + 0.5}] 140.7
    rect via1 $x1 [expr {$inverter_y - 0.9}] [expr {$x1 + 0.5}] [expr {$inverter_y - 0.5}]
}

# Coupling caps, 2 by 2 squares a side, top plates on the tank
set ccap 25.9
set ccap_box [expr {$ccap + 1.2}]
set ccap_pitch [expr {$ccap_box + 0.2}]
foreach side {-1 1} name {ccp ccn} {
    foreach i {0 1} {
        foreach j {0 1} {
            set x [expr {$side < 0 ? -22.0 - $i * $ccap_pitch - $ccap_box : 22.0 + $i * $ccap_pitch}]
            set y [expr {66.0 + $j * $ccap_pitch}]
            device cap_cmim ${name}$i$j $x $y w $ccap l $ccap
            rect via6 [expr {$x + 1.0}] [expr {$y + 1.0}] [expr {$x + $ccap_box - 1.0}] [expr {$y + $ccap_box - 1.0}]
        }
    }
}

# Tank trunks on TopMetal2 with the coupling caps' plates
set trunk_top 140.8
rect m7 {*}[list [lindex $trunk_p 0]] 0.2 [lindex $trunk_p 1] $trunk_top
rect m7 [lindex $trunk_n 0] 0.2 [lindex $trunk_n 1] $trunk_top

# Keep each TopMetal2 plate under 30 um wide, so no slits are needed
set ccap_top [expr {66.0 + $ccap_pitch + $ccap_box}]
foreach side {-1 1} {
    foreach i {0 1} {
        set x [expr {$side < 0 ? -22.0 - $i * $ccap_pitch - $ccap_box : 22.0 + $i * $ccap_pitch}]
        rect m7 [expr {$x + 1.0}] 66.0 [expr {$x + $ccap_box - 1.0}] $ccap_top
    }
    set far [expr {$side * (22.0 + $ccap_pitch + $ccap_box)}]
    rect m5 [expr {min($far, $side * 22.0)}] 66.0 [expr {max($far, $side * 22.0)}] $ccap_top
    set outer [expr {$side * (22.0 + $ccap_pitch + $ccap_box - 1.0)}]
    set inner [expr {$side * 5.0}]
    foreach y [list 66.0 [expr {$ccap_top - 8.0}]] {
        rect m7 [expr {min($outer, $inner)}] $y [expr {max($outer, $inner)}] [expr {$y + 8.0}]
    }
}

# Varactor gates to the coupling caps' bottom plates
# Two wide straps a side keep the varactor branch's series wiring short
foreach x1 {-36.0 -26.0 22.0 32.0} {
    set x2 [expr {$x1 + 4.0}]
    set bus0 [lindex [lindex $varactor_rows 0] 0]
    set bus1 [lindex [lindex $varactor_rows 1] 0]
    rect m4 $x1 [lindex $bus0 0] $x2 68.0
    rect via3 $x1 [expr {[lindex $bus0 0] + 0.1}] $x2 [expr {[lindex $bus0 1] - 0.1}]
    rect via3 $x1 [expr {[lindex $bus1 0] + 0.1}] $x2 [expr {[lindex $bus1 1] - 0.1}]
    rect via4 $x1 66.6 $x2 67.9
}

# Gate resistors from each varactor gate to vss
set vss_x {56.0 58.0}
foreach side {-1 1} name {rgp rgn} {
    set x [expr {$side < 0 ? -47.0 : 46.0}]
    set y 42.0
    device rppd $name $x $y w 1 l 5.5 guard 0 bar 0
    set bus [lindex [lindex $varactor_rows 0] 0]
    set inner [expr {$side < 0 ? -38.0 : 38.0}]
    set strap [expr {$side < 0 ? -[lindex $vss_x 1] : [lindex $vss_x 1]}]
    rect m3 [expr {min($x + 0.07, $inner)}] [expr {$y + 5.985}] [expr {max($x + 0.93, $inner)}] [expr {$y + 6.355}]
    rect m3 [expr {$inner - 1.0}] [expr {$y + 5.985}] [expr {$inner + 1.0}] [lindex $bus 1]
    rect via2 [expr {$x + 0.15}] [expr {$y + 6.04}] [expr {$x + 0.85}] [expr {$y + 6.3}]
    rect m3 [expr {min($x + 0.07, $strap)}] [expr {$y + 0.005}] [expr {max($x + 0.93, $strap)}] [expr {$y + 0.375}]
    rect via2 [expr {$x + 0.15}] [expr {$y + 0.06}] [expr {$x + 0.85}] [expr {$y + 0.32}]
}

# Control-node caps, one square a side, top plate on vctrl
set vcap 18.24
set vcap_box [expr {$vcap + 1.2}]
foreach side {-1 1} name {cvp cvn} {
    set x [expr {$side < 0 ? -72.5 : 72.5 - $vcap_box}]
    set y 44.0
    device cap_cmim $name $x $y w $vcap l $vcap
    set inner [expr {$side < 0 ? -42.0 : 42.0}]
    set outer [expr {$side < 0 ? -44.5 : 44.5}]
    set plate [expr {$side < 0 ? $x + $vcap_box - 1.5 : $x + 1.5}]
    rect m6 [expr {min($plate, $inner)}] 51.5 [expr {max($plate, $inner)}] 53.2
    rect m3 [expr {min($outer, $side * $var_edge)}] 51.505 [expr {max($outer, $side * $var_edge)}] 53.235
    stack 3 6 [expr {min($outer, $inner)}] 51.55 [expr {max($outer, $inner)}] 53.15
    set s1 [expr {$side < 0 ? -[lindex $vss_x 1] : [lindex $vss_x 0]}]
    rect via4 $s1 45.0 [expr {$s1 + 2.0}] 62.5
}

# Supply straps on Metal4 and the vss bar above the bank
foreach side {-1 1} {
    set s1 [expr {$side < 0 ? -[lindex $vss_x 1] : [lindex $vss_x 0]}]
    set s2 [expr {$s1 + 2.0}]
    rect m4 $s1 6.505 $s2 $trunk_top
    rect m3 [expr {min($s1, $side * $nmos_edge)}] 6.505 [expr {max($s2, $side * $nmos_edge)}] [lindex $nmos_rail 1]
    rect via3 $s1 6.56 $s2 [expr {[lindex $nmos_rail 1] - 0.05}]
    rect via3 $s1 140.1 $s2 140.7
    rect via3 $s1 42.06 $s2 42.32
    stack 1 3 [expr {$side < 0 ? -4.35 : 3.95}] 140.0 [expr {$side < 0 ? -3.95 : 4.35}] 140.8
}
rect m3 -[lindex $vss_x 1] 140.0 [lindex $vss_x 1] 140.8

# vtail joins both PMOS rows, vctrl both varactor rows
foreach side {-1 1} {
    set x1 [expr {$side < 0 ? -$pmos_edge : $pmos_edge - 1.2}]
    set p0 [lindex [lindex $pmos_rows 0] 5]
    set p1 [lindex [lindex $pmos_rows 1] 5]
    rect m3 $x1 [lindex $p0 0] [expr {$x1 + 1.2}] [lindex $p1 1]
    set x1 [expr {$side < 0 ? -$var_edge : $var_edge - 1.2}]
    set v0 [lindex [lindex $varactor_rows 0] 2]
    set v1 [lindex [lindex $varactor_rows 1] 2]
    rect m3 $x1 [lindex $v0 0] [expr {$x1 + 1.2}] [lindex $v1 1]
}

# Ports
pin outp m7 [lindex $trunk_p 0] [expr {$trunk_top - 2.0}] [lindex $trunk_p 1] $trunk_top
pin outn m7 [lindex $trunk_n 0] [expr {$trunk_top - 2.0}] [lindex $trunk_n 1] $trunk_top
pin vss m3 -10.0 140.0 10.0 140.8
pin vtail m3 [expr {-$pmos_edge}] 28.0 [expr {-$pmos_edge + 1.2}] 30.0
pin vctrl m3 [expr {-$var_edge}] 55.0 [expr {-$var_edge + 1.2}] 57.0
pin vdd m1 -3.0 [expr {$inverter_y + 3.95}] 6.0 [expr {$inverter_y + 4.35}]
foreach bit {0 1 2} {
    lassign [lindex $band_x $bit] band_left band_right
    pin band$bit m4 $band_left [expr {$inverter_y + 1.35}] $band_right [expr {$inverter_y + 1.95}]
}

# Write the layout
gds write vco_core.gds
quit -noprompt
