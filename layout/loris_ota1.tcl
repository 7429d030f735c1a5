# Integrator 1 OTA drawn from the kit's devices; sourced by loris_int1.tcl after its helpers

namespace eval ota1 {
    # Sizes and nets as in cells/loris_ota1.spice, with w per finger (the schematic's w over ng).
    # Finger widths off the 5 nm grid are rounded, within LVS's 1%.
    #   name   type            w      l    ng  drain gate source bulk
    variable devices {
        XMINP  sg13_lv_pmos    1.625  9    8   FP    INP   VDD    VDD
        XMINN  sg13_lv_pmos    1.625  9    8   FN    INN   VDD    VDD
        XMTWP  sg13_lv_pmos    1.625  9    4   TWIN  INP   VDD    VDD
        XMTWN  sg13_lv_pmos    1.625  9    4   TWIN  INN   VDD    VDD
        XMFFDP sg13_lv_nmos    3      4    4   TWIN  TWIN  VSS    VSS
        XMFFDN sg13_lv_nmos    3      4    4   TWIN  TWIN  VSS    VSS
        XMSFP  sg13_lv_nmos    3      4    8   FP    TWIN  VSS    VSS
        XMSXP  sg13_lv_nmos    9      12   8   FP    FIXED VSS    VSS
        XMCP   sg13_lv_nmos    7.5    2.5  8   O1P   VCN   FP     VSS
        XMSFN  sg13_lv_nmos    3      4    8   FN    TWIN  VSS    VSS
        XMSXN  sg13_lv_nmos    9      12   8   FN    FIXED VSS    VSS
        XMCN   sg13_lv_nmos    7.5    2.5  8   O1N   VCN   FN     VSS
        XML1P  sg13_lv_pmos    9.375  12   16  O1P   PB1   VDD    WELL1
        XML1N  sg13_lv_pmos    9.375  12   16  O1N   PB1   VDD    WELL1
        XM2P   sg13_hv_nmos    12     1    16  OUTP  O1P   VSS    VSS
        XML2P  sg13_lv_pmos    3.24   1.5  8   OUTP  PD2   VDD    WELL2
        XM2N   sg13_hv_nmos    12     1    16  OUTN  O1N   VSS    VSS
        XML2N  sg13_lv_pmos    3.24   1.5  8   OUTN  PD2   VDD    WELL2
        XMT2P  sg13_hv_nmos    12     1    8   T2P   O1P   VSS    VSS
        XMT2CP sg13_lv_nmos    2      1    8   PD2   VC2   T2P    VSS
        XMT2N  sg13_hv_nmos    12     1    8   T2N   O1N   VSS    VSS
        XMT2CN sg13_lv_nmos    2      1    8   PD2   VC2   T2N    VSS
        XMD2P  sg13_lv_pmos    1.56   1.5  8   PD2   PD2   VDD    WREF2
        XMD2N  sg13_lv_pmos    1.56   1.5  8   PD2   PD2   VDD    WREF2
        XMR1   sg13_lv_pmos    1.625  9    2   FIXED VCM   VDD    VDD
        XMFXD  sg13_lv_nmos    9      12   2   FIXED FIXED VSS    VSS
        XMPBM  sg13_lv_nmos    9      12   4   PBD   FIXED VSS    VSS
        XMPBC  sg13_lv_nmos    7.5    2.5  4   PB1   VCN   PBD    VSS
        XMPB1  sg13_lv_pmos    9.375  12   8   PB1   PB1   VDD    WREF1
        XMR3   sg13_lv_pmos    1.015  9    4   LVL1  VCM   VDD    VDD
        XMLV1  sg13_hv_nmos    12     1    4   LVL1  LVL1  VSS    VSS
        XMR4   sg13_lv_pmos    1.625  9    4   VCN   VCM   VDD    VDD
        XMCT   sg13_lv_nmos    7.5    2.5  4   VCN   VCN   FOLD   VSS
        XMFT   sg13_lv_nmos    3      4    4   FOLD  FOLD  VSS    VSS
        XMR5   sg13_lv_pmos    1.015  9    1   VC2   VCM   VDD    VDD
        XMC2T  sg13_lv_nmos    2      1    1   VC2   VC2   VCM    VSS
        XMIB   sg13_lv_nmos    1.7    10   1   IBN   IBN   VSS    VSS
        XMW1   sg13_lv_nmos    0.85   10   1   WREF1 IBN   VSS    VSS
        XMW2   sg13_lv_nmos    0.85   10   1   WREF2 IBN   VSS    VSS
        XSA1P  sg13_lv_nmos    0.15   0.13 1   RA1P  P1    LVL1   VSS
        XSA1PP sg13_lv_pmos    0.15   0.13 1   RA1P  P1B   LVL1   VDD
        XSB1P  sg13_lv_pmos    0.15   0.13 1   RB1P  P1B   WREF1  VDD
        XSC1P  sg13_lv_nmos    0.15   0.13 1   RA1P  P1B   O1P    VSS
        XSC1PP sg13_lv_pmos    0.15   0.13 1   RA1P  P1    O1P    VDD
        XSD1P  sg13_lv_pmos    0.15   0.13 1   RB1P  P1    WELL1  VDD
        XSA1N  sg13_lv_nmos    0.15   0.13 1   RA1N  P1    LVL1   VSS
        XSA1NP sg13_lv_pmos    0.15   0.13 1   RA1N  P1B   LVL1   VDD
        XSB1N  sg13_lv_pmos    0.15   0.13 1   RB1N  P1B   WREF1  VDD
        XSC1N  sg13_lv_nmos    0.15   0.13 1   RA1N  P1B   O1N    VSS
        XSC1NP sg13_lv_pmos    0.15   0.13 1   RA1N  P1    O1N    VDD
        XSD1N  sg13_lv_pmos    0.15   0.13 1   RB1N  P1    WELL1  VDD
        XSA2P  sg13_lv_nmos    0.15   0.13 1   RA2P  P1    VCM    VSS
        XSB2P  sg13_lv_pmos    0.15   0.13 1   RB2P  P1B   WREF2  VDD
        XSC2P  sg13_lv_nmos    0.15   0.13 1   RA2P  P1B   OUTP   VSS
        XSD2P  sg13_lv_pmos    0.15   0.13 1   RB2P  P1    WELL2  VDD
        XSA2N  sg13_lv_nmos    0.15   0.13 1   RA2N  P1    VCM    VSS
        XSB2N  sg13_lv_pmos    0.15   0.13 1   RB2N  P1B   WREF2  VDD
        XSC2N  sg13_lv_nmos    0.15   0.13 1   RA2N  P1B   OUTN   VSS
        XSD2N  sg13_lv_pmos    0.15   0.13 1   RB2N  P1    WELL2  VDD
        XSR1P  sg13_lv_nmos    0.6    0.13 1   O1P   RST   LVL1   VSS
        XSR1PP sg13_lv_pmos    0.6    0.13 1   O1P   RSTB  LVL1   VDD
        XSR2P  sg13_lv_nmos    1      0.13 1   OUTP  RST   VCM    VSS
        XSR1N  sg13_lv_nmos    0.6    0.13 1   O1N   RST   LVL1   VSS
        XSR1NP sg13_lv_pmos    0.6    0.13 1   O1N   RSTB  LVL1   VDD
        XSR2N  sg13_lv_nmos    1      0.13 1   OUTN  RST   VCM    VSS
        XSW1   sg13_lv_pmos    0.15   0.13 1   WELL1 RSTB  WREF1  VDD
        XSW2   sg13_lv_pmos    0.15   0.13 1   WELL2 RSTB  WREF2  VDD
    }

    #   name   w     l    top plate  bottom plate
    variable capacitors {
        XCCP   27.1  27.1  OUTP  FP
        XCCN   27.1  27.1  OUTN  FN
        XCS1P  8     8     O1P   WELL1
        XCR1P  5.6   5.6   RA1P  RB1P
        XCS1N  8     8     O1N   WELL1
        XCR1N  5.6   5.6   RA1N  RB1N
        XCS2P  10    10    OUTP  WELL2
        XCR2P  7     7     RA2P  RB2P
        XCS2N  10    10    OUTN  WELL2
        XCR2N  7     7     RA2N  RB2N
    }

    #   name  w    l    ends
    variable resistors {
        XRW1  0.5  192  VDD WREF1
        XRW2  0.5  192  VDD WREF2
    }

    # Rows from the bottom up. An entry is a device, or a part of one when a finger count follows,
    # a dummy (an input-quad unit on VDD), gap and a width in um, or | for the row's centre line.
    # The input quad is two rows of two-finger units, A B C D B A over B A D C A B
    # (A XMINP, B XMINN, C XMTWP, D XMTWN), so all four share one centroid.
    variable rows {
        sinks    {XMSXP XMSFP XMCP | XMCN XMSFN XMSXN}
        mirrors  {XMW1 XMIB XMFXD XMPBM XMPBC XMT2CP XMFFDP | XMFFDN XMT2CN XMCT XMFT XMC2T XMW2}
        stage2   {XM2P XMT2P | XMLV1 | XMT2N XM2N}
        quad1    {XMR3 dummy XMINP 2 XMINN 2 XMTWP 2 | XMTWN 2 XMINN 2 XMINP 2 dummy XMR4}
        quad2    {XMR1 dummy XMINN 2 XMINP 2 XMTWN 2 | XMTWP 2 XMINP 2 XMINN 2 dummy XMR5}
        switches {XSR1P XSA1P XSC1P XSR2P XSA2P XSC2P | XSC2N XSA2N XSR2N XSC1N XSA1N XSR1N
                  gap 5 XSR1PP XSA1PP XSC1PP XSB1P XSD1P XSW1 XSB2P XSD2P
                  XSD2N XSB2N XSW2 XSD1N XSB1N XSC1NP XSA1NP XSR1NP}
        loads1   {XML1P 8 | XML1N 8}
        loads2   {XML1N 8 | XML1P 8}
        loads3   {XMPB1 gap 6 XML2P | XML2N gap 6 XMD2P XMD2N}
        res1     {| XRW1 |}
        res2     {| XRW2 |}
    }

    # consecutive rows whose n-wells are one well
    variable shared_wells {quad1 quad2 loads1 loads2}

    variable caprow {XCR2P XCS2P XCR1P XCS1P XCCP | XCCN XCS1N XCR1N XCS2N XCR2N}

    variable ports {VDD VSS INP INN OUTP OUTN VCM IBN P1 P1B RST RSTB}

    # drawing state
    variable channels {}
    variable taps {}
    variable verticals {}
    variable part 0
    variable pins {}
    variable extent {}
    variable placed {}
    variable wells {}
}

proc ota1::device {name} {
    variable devices
    set at [lsearch -exact $devices $name]
    if {$at < 0 || $at % 9 != 0} {error "no device $name"}
    return [lrange $devices [expr {$at + 1}] [expr {$at + 8}]]
}

proc ota1::capacitor {name} {
    variable capacitors
    set at [lsearch -exact $capacitors $name]
    return [lrange $capacitors [expr {$at + 1}] [expr {$at + 4}]]
}

proc ota1::resistor {name} {
    variable resistors
    set at [lsearch -exact $resistors $name]
    return [lrange $resistors [expr {$at + 1}] [expr {$at + 4}]]
}

# one more tap of a net in a channel
proc ota1::tap {channel net x} {
    variable taps
    set xs {}
    if {[dict exists $taps $channel $net]} {set xs [dict get $taps $channel $net]}
    dict set taps $channel $net [lappend xs $x]
}

proc ota1::track_y {channel net} {
    variable channels
    lassign [dict get $channels $channel] y0 nets
    set index [lsearch -exact $nets $net]
    if {$index < 0} {error "$net has no track in channel $channel"}
    return [expr {$y0 + 0.5 + 0.6 * $index + 0.15}]
}

proc ota1::channel_height {nets} {
    return [expr {0.6 * [llength $nets] + 0.7}]
}

# generated cell moved so that its lower left corner lands on x y; returns its box
proc ota1::place {name x y {rotation 0}} {
    select cell $name
    if {$rotation} {
        rotate $rotation
        select cell $name
    }
    move to ${x}um ${y}um
    select cell $name
    set placed [box values]
    select clear
    if {abs([lindex $placed 0] - $x) > 0.003 || abs([lindex $placed 1] - $y) > 0.003} {
        error "$name placed at $placed, expected $x $y"
    }
    return $placed
}

# Each cell is generated well away from the drawing, since Magic refuses two equal cells on one spot
proc ota1::generate {name type args} {
    variable part
    set x [expr {5000 + 300 * [incr part]}]
    box values ${x}um 0um ${x}um 0um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set size [box values]
    select clear
    return [list [expr {[lindex $size 2] - [lindex $size 0]}] [expr {[lindex $size 3] - [lindex $size 1]}]]
}

# Parts of a row: each is generated first, so the row's width is known before anything moves.
# A part is {kind instance width height terminals}; terminals are the nets the wiring needs.
proc ota1::parts {entries} {
    variable part
    variable placed
    set parts {}
    set index 0
    while {$index < [llength $entries]} {
        set entry [lindex $entries $index]
        incr index
        if {$entry eq "|"} {
            lappend parts [list centre]
        } elseif {$entry eq "gap"} {
            lappend parts [list gap [lindex $entries $index]]
            incr index
        } elseif {$entry eq "dummy"} {
            lassign [device XMINP] type w l
            set instance dummy_[incr part]
            set size [generate $instance $type w $w l $l nf 2 m 1 guard 0 topc 0 botc 1]
            lappend parts [list mos $instance {*}$size [list $type $w $l 2 VDD VDD VDD VDD]]
        } elseif {[string match XR* $entry]} {
            lassign [resistor $entry] w l a b
            set instance ${entry}
            set size [generate $instance rppd w $w l $l m 1 nx 1 guard 0 bar 0]
            lappend parts [list res $instance [lindex $size 1] [lindex $size 0] [list $a $b $l]]
        } else {
            lassign [device $entry] type w l ng drain gate source bulk
            set fingers $ng
            if {[string is integer -strict [lindex $entries $index]]} {
                set fingers [lindex $entries $index]
                incr index
            }
            dict incr placed $entry $fingers
            set instance ${entry}_[incr part]
            # The generator puts a narrow device's gate contact closer to its source and drain
            # pads than the Metal1 and Metal2 spaces allow, so we move it down.
            set options {}
            if {$w < 0.3} {set options {gate_to_polycont 0.45}}
            set size [generate $instance $type w $w l $l nf $fingers m 1 guard 0 topc 0 botc 1 {*}$options]
            lappend parts [list mos $instance {*}$size [list $type $w $l $fingers $drain $gate $source $bulk]]
        }
    }
    return $parts
}

# x of every part's left edge, with the mean of the centre marks on x = 0
proc ota1::layout_row {parts {space 1.2}} {
    set x 0.0
    set marks {}
    set lefts {}
    foreach part $parts {
        switch [lindex $part 0] {
            centre {lappend marks [expr {$x > 0 ? $x - $space / 2.0 : 0.0}]; lappend lefts {}}
            gap {set x [expr {$x + [lindex $part 1]}]; lappend lefts {}}
            default {
                lappend lefts $x
                set x [expr {$x + [lindex $part 2] + $space}]
            }
        }
    }
    set centre [expr {[tcl::mathop::+ 0.0 {*}$marks] / max(1, [llength $marks])}]
    set shifted {}
    foreach left $lefts {
        lappend shifted [expr {$left eq "" ? "" : $left - $centre}]
    }
    return $shifted
}

proc ota1::add_nets {listname args} {
    upvar $listname nets
    foreach net $args {
        if {$net ni $nets} {lappend nets $net}
    }
}

# a tie strip under a run of parts, p+ on VSS or n+ in its well
proc ota1::tie {kind net x1 x2 y channel} {
    if {$kind eq "p"} {
        rect psd $x1 $y $x2 [expr {$y + 0.8}]
        rect psc [expr {$x1 + 0.2}] [expr {$y + 0.25}] [expr {$x2 - 0.2}] [expr {$y + 0.55}]
    } else {
        rect nsd $x1 $y $x2 [expr {$y + 0.8}]
        rect nsc [expr {$x1 + 0.2}] [expr {$y + 0.25}] [expr {$x2 - 0.2}] [expr {$y + 0.55}]
    }
    rect m1 [expr {$x1 + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.6}]
    set xt [expr {$x1 + 0.6}]
    via 1 $xt [expr {$y + 0.4}]
    drop $channel $net $xt [expr {$y + 0.4}]
}

# Metal2 from a pin at x y to its track, with the via onto the track
proc ota1::drop {channel net x y} {
    set yb [track_y $channel $net]
    tap $channel $net $x
    rect m2 [expr {$x - 0.1}] [expr {min($y, $yb)}] [expr {$x + 0.1}] [expr {max($y, $yb)}]
    via_strip 2 $x $yb
}

# One row: gate channel, ties, parts, source/drain channel. Returns the y above it.
proc ota1::row {name entries y} {
    variable channels
    variable wells
    set parts [parts $entries]
    set lefts [layout_row $parts]

    # nets of the two channels, and the runs of parts that share a tie
    set gate_nets {}
    set pin_nets {}
    set runs {}
    set height 0.0
    foreach part $parts left $lefts {
        lassign $part kind instance width partheight terminals
        if {$kind eq "mos"} {
            lassign $terminals type w l nf drain gate source bulk
            set tie [expr {[string match *pmos $type] ? "n$bulk" : "pVSS"}]
            add_nets gate_nets $gate
            add_nets pin_nets $drain $source
        } elseif {$kind eq "res"} {
            set tie pVSS
            add_nets pin_nets {*}[lrange $terminals 0 1]
        } else {
            continue
        }
        set height [expr {max($height, $partheight)}]
        set right [expr {$left + $width}]
        if {[llength $runs] && [lindex $runs end 0] eq $tie && $left - [lindex $runs end 2] < 3.0} {
            lset runs end 2 $right
        } else {
            lappend runs [list $tie $left $right]
        }
    }
    foreach run $runs {
        add_nets gate_nets [string range [lindex $run 0] 1 end]
    }

    # The VDD track runs between the two inputs and an empty track keeps them from the rest,
    # so both couple alike and only to the supply.
    if {"INP" in $gate_nets && "INN" in $gate_nets} {
        set others [lmap net $gate_nets {expr {$net in {INP VDD INN} ? [continue] : $net}}]
        set gate_nets [concat $others {{} INP VDD INN}]
    }

    set gate_channel ${name}_gates
    set pin_channel ${name}_pins
    dict set channels $gate_channel [list $y $gate_nets]
    set y_tie [expr {$y + [channel_height $gate_nets] + 0.8}]
    set y_parts [expr {$y_tie + 2.0}]
    set y_pins [expr {$y_parts + $height + 1.2}]
    dict set channels $pin_channel [list $y_pins $pin_nets]

    # ties, and the n-well of each pmos run
    foreach run $runs {
        lassign $run tie x1 x2
        set kind [string index $tie 0]
        set net [string range $tie 1 end]
        tie $kind $net [expr {$x1 - 1.4}] [expr {$x2 + 0.4}] $y_tie $gate_channel
        if {$kind eq "n"} {
            set well [list [expr {$x1 - 1.9}] [expr {$y_tie - 0.5}] [expr {$x2 + 0.9}] [expr {$y_parts + $height + 0.3}]]
            rect nwell {*}$well
            dict set wells $name $net $well
        }
    }

    # parts, bottoms aligned, and their pins onto the channels
    foreach part $parts left $lefts {
        lassign $part kind instance width partheight terminals
        if {$kind eq "mos"} {
            lassign $terminals type w l nf drain gate source bulk
            set box [place $instance $left $y_parts]
            set ox [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
            set pitch [expr {$l + 0.38}]
            set strip_y [expr {$y_parts + $w / 2.0 + ($w < 0.3 ? 0.6 : 0.37)}]
            for {set k 0} {$k <= $nf} {incr k} {
                set net [expr {($nf - $k) % 2 ? $drain : $source}]
                set sx [expr {$ox + ($k - $nf / 2.0) * $pitch}]
                drop $pin_channel $net $sx $strip_y
                # the narrow device's pads are under the Metal1 area
                if {$w < 0.3} {
                    rect m1 [expr {$sx - 0.15}] [expr {$strip_y - 0.03}] [expr {$sx + 0.15}] [expr {$strip_y + 0.29}]
                }
            }
            for {set k 0} {$k < $nf} {incr k} {
                drop $gate_channel $gate [expr {$ox + ($k - ($nf - 1) / 2.0) * $pitch}] [expr {$y_parts + 0.15}]
            }
        } elseif {$kind eq "res"} {
            # the resistor lies on its side, with its heads at the two ends
            set box [place $instance $left $y_parts 90]
            set oy [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
            set ox [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
            foreach net [lrange $terminals 0 1] side {-1 1} {
                drop $pin_channel $net [expr {$ox + $side * ([lindex $terminals 2] / 2.0 + 0.28)}] $oy
            }
        }
    }
    return [expr {$y_pins + [channel_height $pin_nets] + 1.0}]
}

# Capacitors in one row over their own channel. The top plate leaves on TopMetal2 and the
# bottom plate on Metal4, each beside the centre.
proc ota1::cap_row {y} {
    variable caprow
    variable channels
    variable verticals
    set parts {}
    set nets {}
    foreach entry $caprow {
        if {$entry eq "|"} {
            lappend parts [list centre]
            continue
        }
        lassign [capacitor $entry] w l top bottom
        set size [generate $entry cap_cmim w $w l $l nx 1 ny 1]
        lappend parts [list cap $entry {*}$size [list $top $bottom $w]]
        add_nets nets $top $bottom
    }
    set lefts [layout_row $parts 4.0]
    dict set channels caps [list $y $nets]
    set y_caps [expr {$y + [channel_height $nets] + 3.5}]

    foreach part $parts left $lefts {
        lassign $part kind instance width height terminals
        if {$kind ne "cap"} continue
        lassign $terminals top bottom w
        set box [place $instance $left $y_caps]
        set cx [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
        set cy [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
        set offset [expr {$w > 15 ? 5.0 : 1.4}]

        set x [expr {$cx - $offset}]
        set yb [track_y caps $top]
        tap caps $top $x
        rect via6 [expr {$x - 0.95}] [expr {$cy - 0.95}] [expr {$x + 0.95}] [expr {$cy + 0.95}]
        rect m7 [expr {$x - 1.5}] [expr {$yb - 1.1}] [expr {$x + 1.5}] [expr {$cy + 1.5}]
        stack_down $x $yb
        lappend verticals [list [expr {$x - 1.1}] [expr {$x + 1.1}] [expr {$yb - 1.1}] $cy]

        set x [expr {$cx + $offset}]
        set yb [track_y caps $bottom]
        tap caps $bottom $x
        rect via4 [expr {$x - 0.1}] [expr {$cy - 0.1}] [expr {$x + 0.1}] [expr {$cy + 0.1}]
        rect m4 [expr {$x - 0.3}] [expr {$yb - 0.3}] [expr {$x + 0.3}] [expr {$cy + 0.3}]
        via_strip 3 $x $yb
        lappend verticals [list [expr {$x - 0.3}] [expr {$x + 0.3}] [expr {$yb - 0.3}] $cy]
    }
}

# Every net on more than one channel gets one Metal4 riser through its tracks, placed at the
# free x nearest the middle of its taps.
proc ota1::risers {} {
    variable channels
    variable taps
    variable verticals
    set spans {}
    dict for {channel nets} $taps {
        dict for {net xs} $nets {
            dict lappend spans $net $channel
        }
    }
    dict for {net list} $spans {
        if {[llength $list] < 2} continue
        set ys {}
        set xs {}
        foreach channel $list {
            lappend ys [track_y $channel $net]
            lappend xs {*}[dict get $taps $channel $net]
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        set xs [lsort -real $xs]
        set want [expr {round([lindex $xs [expr {[llength $xs] / 2}]])}]
        for {set step 0} {$step < 400} {incr step} {
            set x [expr {$want + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 1.0 + 0.5}]
            set free 1
            foreach vertical $verticals {
                lassign $vertical x1 x2 y1 y2
                if {$x + 0.75 > $x1 && $x - 0.75 < $x2 && $high + 0.5 > $y1 && $low - 0.5 < $y2} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        if {!$free} {error "no room for the riser of $net"}
        lappend verticals [list [expr {$x - 0.15}] [expr {$x + 0.15}] $low $high]
        rect m4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
        foreach channel $list y $ys {
            tap $channel $net $x
            via_strip 3 $x $y
        }
    }
}

# Metal3 tracks from their first to their last tap; ports run on to the left edge as pins
proc ota1::buses {} {
    variable channels
    variable taps
    variable ports
    variable pins
    set left 1e9
    dict for {channel nets} $taps {
        dict for {net xs} $nets {
            set left [expr {min($left, [tcl::mathfunc::min {*}$xs])}]
        }
    }
    set left [expr {floor($left) - 2.0}]
    set pinned {}
    foreach channel [dict keys $channels] {
        if {![dict exists $taps $channel]} continue
        dict for {net xs} [dict get $taps $channel] {
            set y [track_y $channel $net]
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            if {$net in $ports && $net ni $pinned} {
                lappend pinned $net
                dict set pins $net $y
                set low [expr {$left + 0.3}]
                pin $net m3 $left [expr {$y - 0.15}] [expr {$left + 0.6}] [expr {$y + 0.15}]
            }
            rect m3 [expr {$low - 0.3}] [expr {$y - 0.15}] [expr {$high + 0.3}] [expr {$y + 0.15}]
        }
    }
    foreach net $ports {
        if {$net ni $pinned} {error "port $net has no track"}
    }
}

proc draw_ota1 {} {
    load loris_ota1 -force
    set y 0.0
    foreach {name entries} $ota1::rows {
        set y [ota1::row $name $entries $y]
    }
    ota1::cap_row $y

    # n-wells of the same net in paired rows joined over the channels between them
    foreach {lower upper} $ota1::shared_wells {
        dict for {net well} [dict get $ota1::wells $lower] {
            lassign $well x1 y1 x2 y2
            lassign [dict get $ota1::wells $upper $net] u1 v1 u2 v2
            rect nwell [expr {max($x1, $u1)}] $y2 [expr {min($x2, $u2)}] $v1
        }
    }

    # every finger of every device placed exactly once
    foreach {name type w l ng drain gate source bulk} $ota1::devices {
        set count [expr {[dict exists $ota1::placed $name] ? [dict get $ota1::placed $name] : 0}]
        if {$count != $ng} {error "$name: $count of its $ng fingers placed"}
    }
    ota1::risers
    ota1::buses
    select top cell
    set ota1::extent [box values]
    puts "loris_ota1: $ota1::extent"
}
