# Readings of the characterisation's ngspice logs; the including script defines fail

# numbers

proc is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs($text) < 1e300}]
}

# SPICE value with a scale suffix (2u, 18.21u, 31.7f, 1meg)
proc spice_value {text} {
    set text [string tolower $text]
    array set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} \
              $text -> number suffix]} {
        fail "cannot read the SPICE value '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * $scale($suffix)}]
}

proc least_squares_slope {xs ys} {
    set n [llength $xs]
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    return [expr {$sxy / $sxx}]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# figure lines (name = number) and table lines (tag number ...) of a log
proc figures {log name names} {
    set result {}
    foreach wanted $names {
        set found [regexp -all -inline -line "^$wanted = (\\S+)\\s*$" $log]
        if {[llength $found] != 2} {
            fail "$name: expected one line '$wanted = ...', found [expr {[llength $found] / 2}]"
        }
        set value [lindex $found 1]
        if {![is_number $value]} {
            fail "$name: $wanted is '$value'"
        }
        lappend result $value
    }
    return $result
}

proc table {log name tag columns} {
    set rows {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        set row [lrange $words 1 end]
        if {[llength $row] != $columns} {
            fail "$name: unreadable line '$line'"
        }
        foreach value $row {
            if {![is_number $value]} {
                fail "$name: unreadable line '$line'"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "$name: no '$tag' lines"
    }
    return $rows
}

# readings

# gain rows (output level, gain in dB) at increasing output, every fifth window and the last
proc gain_rows {log name} {
    set windows [lsort -real -index 0 [table $log $name gain_window 2]]
    set rows {}
    set count [llength $windows]
    for {set k 0} {$k < $count} {incr k} {
        if {$k % 5 == 0 || $k == $count - 1} {
            lappend rows [lindex $windows $k]
        }
    }
    if {[llength $rows] < 3} {
        fail "$name: only [llength $rows] gain rows"
    }
    set last -1e9
    foreach row $rows {
        if {[lindex $row 0] <= $last} {
            fail "$name: gain rows not at increasing output"
        }
        set last [lindex $row 0]
    }
    return $rows
}

# Input-referred offset from the output drift over the clocks of zero input, scaled by the
# output's slope over the first ramp of the staircase less that drift. That calibrates the sign and
# the capacitor ratio in one go: the offset is the input that would give the same drift.
proc drift_offset {log name} {
    set readings [table $log $name clock_reading 3]
    foreach row $readings {
        lassign $row clock vout vin
        set output([expr {int($clock)}]) $vout
        set input([expr {int($clock)}]) $vin
    }
    set step ""
    foreach clock [lsort -integer [array names input]] {
        if {abs($input($clock)) > 1e-3} {
            set step $clock
            break
        }
    }
    if {$step eq "" || $step < 24} {
        fail "$name: no staircase step after clock 24"
    }

    # Reading k holds the transfers of clocks up to k - 1, and clock k - 1 samples its input
    # between readings k - 1 and k.
    set clocks {}
    set values {}
    for {set clock 16} {$clock < $step} {incr clock} {
        lappend clocks $clock
        lappend values $output($clock)
    }
    set drift [least_squares_slope $clocks $values]

    set ramp_input $input($step)
    set clocks {}
    set values {}
    for {set clock [expr {$step + 1}]} {$clock <= $step + 13} {incr clock} {
        foreach sampled [list [expr {$clock - 1}] $clock] {
            if {![info exists input($sampled)] ||
                abs($input($sampled) - $ramp_input) > 1e-4 * abs($ramp_input)} {
                fail "$name: the first ramp is shorter than 14 clocks"
            }
        }
        lappend clocks $clock
        lappend values $output($clock)
    }
    set ramp [expr {[least_squares_slope $clocks $values] - $drift}]
    if {$ramp * $ramp_input <= 0} {
        fail "$name: the output does not follow the ramp input"
    }
    return [list [expr {$ramp_input * $drift / $ramp}] [expr {$ramp / $ramp_input}]]
}

# S(f) = white + flicker / f by least squares on the relative error, from 10 Hz to 100 kHz
proc noise_fit {log name} {
    set a11 0.0
    set a12 0.0
    set a22 0.0
    set b1 0.0
    set b2 0.0
    set points 0
    foreach row [table $log $name noise_point 2] {
        lassign $row frequency density
        if {$frequency > 1.01e5} {
            continue
        }
        if {$density <= 0} {
            fail "$name: noise density $density at $frequency Hz"
        }
        set x1 [expr {1.0 / $density}]
        set x2 [expr {1.0 / ($frequency * $density)}]
        set a11 [expr {$a11 + $x1 * $x1}]
        set a12 [expr {$a12 + $x1 * $x2}]
        set a22 [expr {$a22 + $x2 * $x2}]
        set b1 [expr {$b1 + $x1}]
        set b2 [expr {$b2 + $x2}]
        incr points
    }
    if {$points < 5} {
        fail "$name: $points noise points below 100 kHz"
    }
    set determinant [expr {$a11 * $a22 - $a12 * $a12}]
    set white [expr {($b1 * $a22 - $b2 * $a12) / $determinant}]
    set flicker [expr {($a11 * $b2 - $a12 * $b1) / $determinant}]
    if {$white <= 0 || $flicker <= 0} {
        fail "$name: the noise fit gives white $white and 1/f $flicker"
    }
    return [list $white $flicker]
}

# Largest output slope over 5 ns in the direction of the step, on a 1 ns grid interpolated from
# the transient's points. The bottom-plate edge first kicks the output the other way within a few
# ns, so the slope of the kick is left out by its sign.
proc largest_slope {points name} {
    set points [lsort -real -index 0 $points]
    set start [lindex $points 0 0]
    set stop [lindex $points end 0]
    set grid {}
    set k 0
    for {set t $start} {$t <= $stop} {set t [expr {$t + 1e-9}]} {
        while {$k < [llength $points] - 2 && [lindex $points [expr {$k + 1}] 0] < $t} {
            incr k
        }
        lassign [lindex $points $k] t0 y0
        lassign [lindex $points [expr {$k + 1}]] t1 y1
        lappend grid [expr {$t1 > $t0 ? $y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0) : $y0}]
    }
    if {[llength $grid] < 50} {
        fail "$name: fewer than 50 ns of output to read a slope from"
    }
    set direction [expr {[lindex $grid end] > [lindex $grid 0] ? 1.0 : -1.0}]
    set largest 0.0
    for {set i 5} {$i < [llength $grid]} {incr i} {
        set slope [expr {$direction * ([lindex $grid $i] - [lindex $grid [expr {$i - 5}]]) / 5e-9}]
        if {$slope > $largest} {
            set largest $slope
        }
    }
    if {$largest <= 0} {
        fail "$name: the output never moves towards its step"
    }
    return $largest
}
