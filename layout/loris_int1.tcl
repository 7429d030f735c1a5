# Integrator 1 drawn from the kit's devices in Magic; run from the output folder
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc loris_int1.tcl

drc off
random seed 1

# drawing helpers, all in um

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Via1 to Via4 are single 0.2 um cuts; the pads reach the minimum metal areas
proc via {lower x y} {
    set upper [expr {$lower + 1}]
    rect m$lower [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m$upper [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via$lower [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# narrow via on a 0.2 um strip or a 0.3 um bus, metal grown along the strip only
proc via_strip {lower x y} {
    set upper [expr {$lower + 1}]
    rect m$lower [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m$upper [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via$lower [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# TopMetal2 down to Metal3
proc stack_down {x y} {
    rect m7 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    rect m6 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via 4 $x $y
    via_strip 3 $x $y
}

# MOS from the kit's generator, origin at the gate centre
#   returns the x of each source/drain strip and gate pad, with their y ranges
proc mos {name type w nf ox ybase} {
    set hw [expr {$nf * 0.255 + 0.15}]
    if {$type eq "sg13_lv_pmos"} {set hw [expr {$hw + 0.31}]}
    set oy [expr {$ybase + $w / 2.0 + 0.275}]
    box values [expr {$ox - $hw}]um [expr {$ybase}]um [expr {$ox - $hw}]um [expr {$ybase}]um
    magic::gencell sg13g2::$type $name w $w l 0.13 nf $nf m 1 guard 0 topc 0 botc 1
    select cell $name
    set placed [box values]
    select clear
    set expect [list [expr {$ox - $hw}] $ybase]
    foreach got [lrange $placed 0 1] want $expect {
        if {abs($got - $want) > 0.003} {
            error "$name placed at $placed, expected $expect"
        }
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$ox + ($k - $nf / 2.0) * 0.51}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$ox + ($k - ($nf - 1) / 2.0) * 0.51}]
    }
    return [dict create strips $strips gates $gates \
        strip_top [expr {$oy + $w / 2.0 - 0.04}] gate_bottom [expr {$oy - $w / 2.0 - 0.27}]]
}

# loris_int1_sc

namespace eval int1_sc {
    variable unit 18.2
    variable pitch 20.4
    variable array_y 36.0
    variable array_n 106.0
    variable device_y 13.0

    # bus rows, bottom to top
    # Each summing and output bus has quiet neighbours, so no Metal3 run couples
    # a summing node to an output.
    variable gate_nets {P1 P2 RST SIN SINB TH TL TS DP DPB DN DNB}
    variable analog_nets {INP INN TAPH TAPM TAPL B1P B1N T1P T1N VREFN S1P VCM S1N VREFP Y1P VSS Y1N}
    variable reach {}
}

proc int1_sc::gate_y {net} {
    variable gate_nets
    return [expr {5.0 + 0.6 * [lsearch -exact $gate_nets $net] + 0.15}]
}

proc int1_sc::bus_y {net} {
    variable analog_nets
    return [expr {23.0 + 0.6 * [lsearch -exact $analog_nets $net] + 0.15}]
}

# each bus runs from its leftmost to its rightmost tap; ports run on to the left edge
proc int1_sc::tap {net x} {
    variable reach
    if {![dict exists $reach $net]} {
        dict set reach $net [list $x $x]
    }
    lassign [dict get $reach $net] low high
    dict set reach $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

proc int1_sc::buses {} {
    variable gate_nets
    variable analog_nets
    variable reach
    set inside {SINB DPB DNB B1P B1N T1P T1N}

    # S1P runs on as far as S1N, so the two summing nodes carry the same wiring load
    dict set reach S1P [dict get $reach S1N]

    foreach net [concat $gate_nets $analog_nets] {
        if {$net in $gate_nets} {set y [gate_y $net]} else {set y [bus_y $net]}
        lassign [dict get $reach $net] low high
        if {$net ni $inside} {set low 0.3}
        rect m3 [expr {$low - 0.3}] [expr {$y - 0.15}] [expr {$high + 0.3}] [expr {$y + 0.15}]
        if {$net ni $inside && $net ne "VSS"} {
            pin $net m3 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
        }
    }

    # P1D and P2D are unused here and only labelled
    pin P1D m3 0 12.35 0.6 12.65
    pin P2D m3 0 12.95 0.6 13.25
}

# one unit; c and r count from the array's lower left corner
proc int1_sc::unit_centre {x0 c r} {
    variable pitch
    variable array_y
    set half [expr {$pitch / 2.0 - 0.5}]
    return [list [expr {$x0 + $c * $pitch + $half}] [expr {$array_y + $r * $pitch + $half}]]
}

# bridge two neighbouring units on both plates
proc int1_sc::bridge {x0 a b} {
    lassign [unit_centre $x0 {*}$a] xa ya
    lassign [unit_centre $x0 {*}$b] xb yb
    if {$ya == $yb} {
        rect m6 [expr {$xa + 8.4}] [expr {$ya - 3}] [expr {$xb - 8.4}] [expr {$ya + 3}]
        rect m5 [expr {$xa + 9.5}] [expr {$ya - 3}] [expr {$xb - 9.5}] [expr {$ya + 3}]
    } else {
        rect m6 [expr {$xa - 3}] [expr {$ya + 8.4}] [expr {$xa + 3}] [expr {$yb - 8.4}]
        rect m5 [expr {$xa - 3}] [expr {$ya + 9.5}] [expr {$xa + 3}] [expr {$yb - 9.5}]
    }
}

# Cs (2 units) and Ci (10 units) share one centroid inside a ring of 18 dummies on VSS
proc int1_sc::cap_array {side x0} {
    variable unit
    set sampling {{2 2} {2 3}}
    set integrating {{1 1} {2 1} {3 1} {1 2} {3 2} {1 3} {3 3} {1 4} {2 4} {3 4}}

    for {set c 0} {$c < 5} {incr c} {
        for {set r 0} {$r < 6} {incr r} {
            lassign [unit_centre $x0 $c $r] x y
            set h [expr {$unit / 2.0 + 0.6}]
            box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x - $h}]um [expr {$y - $h}]um
            magic::gencell sg13g2::cap_cmim C${side}_${c}_${r} w $unit l $unit nx 1 ny 1
        }
    }

    # plates of like units joined to their neighbours
    bridge $x0 {2 2} {2 3}
    foreach {a b} {{1 1} {2 1}  {2 1} {3 1}  {1 4} {2 4}  {2 4} {3 4}
                   {1 1} {1 2}  {1 2} {1 3}  {1 3} {1 4}
                   {3 1} {3 2}  {3 2} {3 3}  {3 3} {3 4}} {
        bridge $x0 $a $b
    }
    for {set c 0} {$c < 4} {incr c} {
        bridge $x0 [list $c 0] [list [expr {$c + 1}] 0]
        bridge $x0 [list $c 5] [list [expr {$c + 1}] 5]
    }
    for {set r 0} {$r < 5} {incr r} {
        bridge $x0 [list 0 $r] [list 0 [expr {$r + 1}]]
        bridge $x0 [list 4 $r] [list 4 [expr {$r + 1}]]
    }

    # dummy top plates onto their bottom plates, then down to VSS
    lassign [unit_centre $x0 0 0] x y
    set xg [expr {$x + 10.2}]
    rect via5 [expr {$xg - 0.31}] [expr {$y - 0.31}] [expr {$xg + 0.31}] [expr {$y + 0.31}]
    exit_m4 $x $y VSS

    # summing-side plates leave on TopMetal2, bottom plates on Metal4
    lassign [unit_centre $x0 1 1] x y
    exit_m7 $x $y S1$side
    lassign [unit_centre $x0 2 2] x y
    exit_m7 [expr {$x - 5}] $y T1$side
    exit_m4 [expr {$x + 5}] $y B1$side
    lassign [unit_centre $x0 3 1] x y
    exit_m4 $x $y Y1$side
}

proc int1_sc::exit_m7 {x y net} {
    set yb [bus_y $net]
    tap $net $x
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect m7 [expr {$x - 1.5}] [expr {$yb - 1.1}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    stack_down $x $yb
}

proc int1_sc::exit_m4 {x y net} {
    set yb [bus_y $net]
    tap $net $x
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.3}] [expr {$yb - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via_strip 3 $x $yb
}

# one switch: strips carry drain, source (ng=1) or source, drain, source (ng=2)
proc int1_sc::place_switch {name type w nf x drain gate source} {
    variable device_y
    set d [mos $name $type $w $nf $x $device_y]
    set nets [expr {$nf == 1 ? [list $drain $source] : [list $source $drain $source]}]
    foreach sx [dict get $d strips] net $nets {
        set yb [bus_y $net]
        tap $net $sx
        rect m2 [expr {$sx - 0.1}] [expr {[dict get $d strip_top] - 0.2}] [expr {$sx + 0.1}] $yb
        via_strip 2 $sx $yb
    }
    # the generator leaves the two gate contacts of ng=2 closer than the Metal1 space
    if {$nf == 2} {
        set gy [dict get $d gate_bottom]
        rect m1 [expr {$x - 0.47}] [expr {$gy + 0.04}] [expr {$x + 0.47}] [expr {$gy + 0.25}]
    }
    foreach gx [dict get $d gates] {
        set yb [gate_y $gate]
        tap $gate $gx
        rect m2 [expr {$gx - 0.1}] $yb [expr {$gx + 0.1}] [expr {[dict get $d gate_bottom] + 0.2}]
        via_strip 2 $gx $yb
    }
}

proc int1_sc::switches {} {
    variable device_y
    variable array_n

    # sizes and their reasons are in cells/loris_int1_sc.spice
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos
    foreach {side x0 th tl} [list P 10 TAPH TAPL N [expr {int($array_n) - 30}] TAPL TAPH] {
        set dp [expr {$side eq "P" ? "DP" : "DN"}]
        set dn [expr {$side eq "P" ? "DN" : "DP"}]
        set in IN$side
        set x $x0
        place_switch XT1$side $nmos 1 1 $x T1$side P1 VCM
        place_switch XT2$side $nmos 3 1 [incr x 4] T1$side P2 S1$side
        place_switch XRS$side $nmos 1 1 [incr x 4] S1$side RST VCM
        place_switch XRY$side $nmos 1 1 [incr x 4] Y1$side RST VCM
        place_switch XSIN$side $nmos 4 2 [incr x 4] B1$side SIN $in
        place_switch XTH$side $nmos 2 1 [incr x 4] B1$side TH $th
        place_switch XTL$side $nmos 2 1 [incr x 4] B1$side TL $tl
        place_switch XTS$side $nmos 2 1 [incr x 4] B1$side TS TAPM
        place_switch XRP$side $nmos 6 2 [incr x 4] B1$side $dp VREFP
        place_switch XRN$side $nmos 4 1 [incr x 4] B1$side $dn VREFN
    }

    # PMOS halves in one n-well on VREFP
    set x 54
    place_switch XSIPP $pmos 4 2 $x B1P SINB INP
    place_switch XRPPP $pmos 6 2 [incr x 5] B1P DPB VREFP
    place_switch XSIPN $pmos 4 2 [incr x 5] B1N SINB INN
    place_switch XRPPN $pmos 6 2 [incr x 5] B1N DNB VREFP
    rect nwell 51.0 12.0 72.0 22.6
    rect nsd 52.0 21.0 71.0 21.8
    rect nsc 52.2 21.25 70.8 21.55
    rect m1 52.2 21.2 70.8 21.6
    via 1 52.6 21.4
    set yb [bus_y VREFP]
    tap VREFP 52.6
    rect m2 52.5 21.4 52.7 $yb
    via_strip 2 52.6 $yb

    # substrate ties beside the NMOS, on VSS
    foreach {x1 x2} [list 8.0 49.0 74.0 [expr {$array_n + 11.0}]] {
        rect psd $x1 21.0 $x2 21.8
        rect psc [expr {$x1 + 0.2}] 21.25 [expr {$x2 - 0.2}] 21.55
        rect m1 [expr {$x1 + 0.2}] 21.2 [expr {$x2 - 0.2}] 21.6
        via 1 [expr {$x1 + 0.6}] 21.4
        set yb [bus_y VSS]
        tap VSS [expr {$x1 + 0.6}]
        rect m2 [expr {$x1 + 0.5}] 21.4 [expr {$x1 + 0.7}] $yb
        via_strip 2 [expr {$x1 + 0.6}] $yb
    }
}

# PMOS select complements from the kit's inverter
proc int1_sc::inverters {} {
    set x 2.0
    foreach {name in out} {XINV_SIN SIN SINB XINV_DP DP DPB XINV_DN DN DNB} {
        box values ${x}um 0um ${x}um 0um
        getcell sg13g2_inv_1 child 0 0 parent ${x}um 0um
        identify $name
        foreach {dx dy net} [list 0.4675 1.685 $in 0.97 2.5 $out] {
            set px [expr {$x + $dx}]
            set yb [gate_y $net]
            tap $net $px
            rect via1 [expr {$px - 0.1}] [expr {$dy - 0.1}] [expr {$px + 0.1}] [expr {$dy + 0.1}]
            rect m1 [expr {$px - 0.105}] [expr {$dy - 0.15}] [expr {$px + 0.105}] [expr {$dy + 0.15}]
            rect m2 [expr {$px - 0.1}] [expr {$dy - 0.15}] [expr {$px + 0.1}] $yb
            via_strip 2 $px $yb
        }
        set x [expr {$x + 1.44}]
    }

    # rails: VSS joins its bus up the left edge
    pin VDD m1 2.0 3.56 $x 4.0
    pin VSS m1 0.7 -0.22 $x 0.22
    via 1 1.0 0.0
    set yb [bus_y VSS]
    tap VSS 1.0
    rect m2 0.9 0.0 1.1 $yb
    via_strip 2 1.0 $yb
}

proc draw_int1_sc {} {
    load loris_int1_sc -force
    int1_sc::inverters
    int1_sc::switches
    int1_sc::cap_array P 0.0
    int1_sc::cap_array N $int1_sc::array_n
    int1_sc::buses
    select top cell
    puts "loris_int1_sc: [box values]"
}

# loris_int1: the network above its OTA, joined along their left edges

namespace eval int1 {
    # Network net and OTA net, in column order from the right. The OTA's inputs cross, so S1P
    # drives INN. Each summing node runs between two quiet columns.
    variable joins {VSS VSS  S1P INN  VDD VDD  S1N INP  VCM VCM  Y1P OUTP  Y1N OUTN  P1 P1  RST RST}
    variable network_ports {INP INN VCM VREFP VREFN TAPH TAPM TAPL Y1P Y1N P1 P1D P2 P2D DP DN SIN TH TL TS RST}
    variable ota_ports {IBN P1B RSTB}
}

# y of a network pin on the left edge
proc int1::network_pin {net} {
    switch $net {
        P1D {return 12.5}
        P2D {return 13.1}
        VSS {return [int1_sc::bus_y VSS]}
        VDD {return 3.78}
    }
    if {$net in $int1_sc::gate_nets} {return [int1_sc::gate_y $net]}
    return [int1_sc::bus_y $net]
}

proc draw_int1 {} {
    load loris_int1 -force
    box values 0um 0um 0um 0um
    getcell loris_int1_sc child 0um 0um parent 0um 0um
    lassign $ota1::extent left bottom right top
    set dx [expr {-$left}]
    set dy [expr {-12.0 - $top}]
    box values 0um 0um 0um 0um
    getcell loris_ota1 child 0um 0um parent ${dx}um ${dy}um

    # one Metal4 column per joined net, Metal3 out to each pin
    set x -1.5
    foreach {network ota} $int1::joins {
        set y_network [int1::network_pin $network]
        set y_ota [expr {[dict get $ota1::pins $ota] + $dy}]
        rect m4 [expr {$x - 0.15}] [expr {$y_ota - 0.15}] [expr {$x + 0.15}] [expr {$y_network + 0.15}]
        rect m3 [expr {$x - 0.15}] [expr {$y_ota - 0.15}] 0.6 [expr {$y_ota + 0.15}]
        via_strip 3 $x $y_ota
        if {$network eq "VDD"} {
            # the network's VDD is the inverters' Metal1 rail
            rect m1 [expr {$x - 0.3}] 3.56 2.2 4.0
            via 1 $x $y_network
            via 2 $x $y_network
        } else {
            rect m3 [expr {$x - 0.15}] [expr {$y_network - 0.15}] 0.6 [expr {$y_network + 0.15}]
        }
        via_strip 3 $x $y_network
        set x [expr {$x - 1.0}]
    }

    # ports
    foreach net $int1::network_ports {
        set y [int1::network_pin $net]
        pin $net m3 -0.6 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
    }
    pin VSS m3 -0.6 [expr {[int1::network_pin VSS] - 0.15}] 0.6 [expr {[int1::network_pin VSS] + 0.15}]
    pin VDD m1 -0.6 3.56 0.6 4.0
    foreach net $int1::ota_ports {
        set y [expr {[dict get $ota1::pins $net] + $dy}]
        pin $net m3 -0.6 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
    }
    select top cell
    puts "loris_int1: [box values]"
}

# kit inverter read as it is drawn
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

draw_int1_sc
gds write loris_int1_sc.gds

source [file join [file dirname [info script]] loris_ota1.tcl]
draw_ota1
gds write loris_ota1.gds

draw_int1
gds write loris_int1.gds
quit -noprompt
