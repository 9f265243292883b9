#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# poles.tcl  Miller loop poles and zero, by expression and fit
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require math::linearalgebra

namespace eval poles {
    variable names      {gm1 gm2 R1 R2 C1 C2 Cc Rz fboost}
    variable pi         3.14159265358979323846
    variable number     {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Fitting band and iterations
    variable band_over_ugf  10.0
    variable fewest_points  8
    variable iterations     6

    # Range of the separated-pole expressions
    variable separation     10.0
    variable doublet        3.0
    variable below_p3       3.0
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

proc poles::fail {message} {
    return -code error -errorcode {POLES INPUT} $message
}

proc poles::read_text {path kind} {
    if {![file exists $path]} {
        fail "$path: no such $kind"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: cannot read the $kind: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc poles::parse_number {text} {
    variable number
    if {![regexp $number $text]} {
        return ""
    }
    set value [expr {double($text)}]
    if {abs($value) > 1.7e308} {
        return ""
    }
    return $value
}

# OP file: "name value" lines in SI units
proc poles::read_op {path} {
    variable names
    set values {}
    set line_number 0
    foreach line [split [read_text $path "OP file"] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {# *}} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            fail "$path line $line_number: expected a name and a value: $line"
        }
        lassign $words name text
        if {$name ni $names} {
            fail "$path line $line_number: unknown name $name, expected one of $names"
        }
        if {[dict exists $values $name]} {
            fail "$path line $line_number: $name given twice"
        }
        set value [parse_number $text]
        if {$value eq ""} {
            fail "$path: $name is not a number: $text"
        }

        # Rz = 0 is a loop without a nulling resistor, fboost = 0 one
        # without a boost
        if {$name in {Rz fboost}} {
            if {$value < 0} {
                fail "$path: $name is negative: $text"
            }
        } elseif {$value <= 0} {
            fail "$path: $name is not positive: $text"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$path: missing $name"
        }
    }
    return $values
}

# AC file from ngspice's wrdata of one complex vector. ngspice 45 writes
# frequency, real and imaginary part on each line; a frequency written with
# its own imaginary column, the header of wr_vecnames and comment lines as
# in the OP file are taken too.
proc poles::read_ac {path} {
    set data {}
    set line_number 0
    foreach line [split [read_text $path "AC file"] \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] in {# *}} {
            continue
        }
        set values {}
        foreach word $words {
            lappend values [parse_number $word]
        }
        if {[llength $data] == 0 && [lindex $words 0] eq "frequency"
            && [lsearch -exact -not $values ""] < 0} {
            continue
        }
        switch -- [llength $values] {
            3 { lassign $values frequency real imaginary }
            4 { lassign $values frequency frequency_imaginary real imaginary }
            default { set frequency "" }
        }
        if {$frequency eq "" || "" in $values || $frequency <= 0
            || ([llength $values] == 4 && $frequency_imaginary != 0)} {
            fail "$path line $line_number: cannot parse as frequency, real and imaginary part: [string trim $line]"
        }
        if {[llength $data] > 0 && $frequency <= [lindex $data end 0]} {
            fail "$path line $line_number: frequency $frequency does not rise"
        }
        lappend data [list $frequency $real $imaginary]
    }
    if {[llength $data] == 0} {
        fail "$path: no data"
    }
    return $data
}

# ---------------------------------------------------------------------------
# Separated-pole expressions
# ---------------------------------------------------------------------------

# Frequencies in Hz. Poles and zeros are signed as in 1 + s / (2 pi f):
# positive in the left half plane. An empty z is a zero at infinity.
proc poles::expressions {values} {
    variable pi
    dict with values {}
    set nulling [expr {$Rz - 1.0 / $gm2}]
    if {$nulling == 0} {
        set z ""
    } else {
        set z [expr {1.0 / (2 * $pi * $Cc * $nulling)}]
    }
    return [dict create \
        dc_gain [expr {$gm1 * $R1 * $gm2 * $R2}] \
        p1      [expr {1.0 / (2 * $pi * $gm2 * $R2 * $R1 * $Cc)}] \
        p2      [expr {$gm2 * $Cc / (2 * $pi * ($C1 * $C2 + $Cc * ($C1 + $C2)))}] \
        z       $z \
        ugf     [expr {$gm1 / (2 * $pi * $Cc)}] \
        complex 0]
}

# ---------------------------------------------------------------------------
# Fitting band
# ---------------------------------------------------------------------------

proc poles::magnitude {point} {
    lassign $point frequency real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# First fall of |H| through 1, interpolated on log scales
proc poles::crossing {data} {
    set previous ""
    foreach point $data {
        set gain [magnitude $point]
        if {$previous ne "" && [magnitude $previous] >= 1.0 && $gain < 1.0} {
            set low_frequency  [lindex $previous 0]
            set low_gain       [magnitude $previous]
            set high_frequency [lindex $point 0]
            if {$low_gain == 1.0 || $gain == 0} {
                return $low_frequency
            }
            set fraction [expr {log($low_gain) / (log($low_gain) - log($gain))}]
            return [expr {$low_frequency * pow($high_frequency / $low_frequency, $fraction)}]
        }
        set previous $point
    }
    return ""
}

# The loop has further poles far above p2, so the band stops at
# band_over_ugf times the crossing. Without a crossing it is the whole file.
proc poles::band {data} {
    variable band_over_ugf
    variable fewest_points
    set ugf [crossing $data]
    if {$ugf eq ""} {
        set points $data
        set reason "no unity-gain crossing in the data, so all of it"
    } else {
        set top [expr {$band_over_ugf * $ugf}]
        set points {}
        foreach point $data {
            if {[lindex $point 0] <= $top * (1 + 1e-9)} {
                lappend points $point
            }
        }
        set reason [format "up to %g times the unity-gain frequency" $band_over_ugf]
    }
    if {[llength $points] < $fewest_points} {
        fail "[llength $points] points in the fitting band ($reason), at least $fewest_points needed"
    }
    return [dict create points $points ugf $ugf reason $reason]
}

# ---------------------------------------------------------------------------
# Fit of two poles and one zero
# ---------------------------------------------------------------------------

# H(s) = (b0 + b1 s) / (1 + a1 s + a2 s^2), s normalized to omega0. Each
# step solves N - H D = 0 in least squares: Levy's step with plain rows,
# then Sanathanan-Koerner steps with each row divided by |H| |D_prev|, so
# that the fit tends to the least relative error over every decade. Plain
# rows start it near that weight, since |D| is about |b0 / H|; rows over |H|
# alone sent the first step far off on the Yelcap loop. The iteration need
# not converge, so the step of lowest residual is kept.
proc poles::fit {points} {
    variable pi
    variable iterations

    set low    [lindex $points 0 0]
    set high   [lindex $points end 0]
    set omega0 [expr {2 * $pi * sqrt($low * $high)}]

    set a1 0.0
    set a2 0.0
    set best {}
    for {set step 0} {$step <= $iterations} {incr step} {
        set rows  {}
        set right {}
        foreach point $points {
            lassign $point frequency real imaginary
            set w [expr {2 * $pi * $frequency / $omega0}]
            set weight 1.0
            if {$step > 0} {
                set weight [expr {1.0 / (hypot($real, $imaginary)
                                         * hypot(1.0 - $a2 * $w * $w, $a1 * $w))}]
            }

            # Unknowns b0 b1 a1 a2, real then imaginary part of each point
            lappend rows [list $weight 0.0 [expr {$weight * $imaginary * $w}] \
                              [expr {$weight * $real * $w * $w}]]
            lappend right [expr {$weight * $real}]
            lappend rows [list 0.0 [expr {$weight * $w}] [expr {-$weight * $real * $w}] \
                              [expr {$weight * $imaginary * $w * $w}]]
            lappend right [expr {$weight * $imaginary}]
        }
        set solution [solve $rows $right]
        lassign $solution b0 b1 a1 a2
        set errors [residual $points {*}$solution $omega0]
        if {[llength $best] == 0 || [dict get $errors residual] < [dict get $best errors residual]} {
            set best [dict create solution $solution errors $errors]
        }
    }

    lassign [dict get $best solution] b0 b1 a1 a2
    set result [dict create dc_gain $b0 low $low high $high points [llength $points]]
    dict set result z [expr {$b1 == 0 ? "" : $b0 / $b1 * $omega0 / (2 * $pi)}]
    return [dict merge $result [roots $a1 $a2 $omega0] [dict get $best errors]]
}

# Columns are scaled to unit length first, since w^2 spans many decades.
proc poles::solve {rows right} {
    set columns [llength [lindex $rows 0]]
    set scales {}
    for {set column 0} {$column < $columns} {incr column} {
        set length [math::linearalgebra::norm [math::linearalgebra::getcol $rows $column]]
        lappend scales [expr {$length > 0 ? 1.0 / $length : 1.0}]
    }
    set scaled {}
    foreach row $rows {
        set entries {}
        foreach entry $row scale $scales {
            lappend entries [expr {$entry * $scale}]
        }
        lappend scaled $entries
    }
    set solution {}
    foreach value [math::linearalgebra::leastSquaresSVD $scaled $right] scale $scales {
        lappend solution [expr {$value * $scale}]
    }
    return $solution
}

# Roots of 1 + a1 s + a2 s^2 as signed frequencies, p1 the lower
proc poles::roots {a1 a2 omega0} {
    variable pi
    if {$a2 == 0} {
        fail "the fit found one pole only"
    }
    set discriminant [expr {$a1 * $a1 - 4 * $a2}]
    if {$discriminant < 0} {
        set natural [expr {$omega0 / sqrt(abs($a2)) / (2 * $pi)}]
        set sign    [expr {$a1 * $a2 > 0 ? 1 : -1}]
        return [list p1 [expr {$sign * $natural}] p2 [expr {$sign * $natural}] \
                     complex 1 q [expr {$a1 == 0 ? "Inf" : sqrt(abs($a2)) / abs($a1)}]]
    }

    # Stable form of the quadratic roots
    set half [expr {-0.5 * ($a1 + ($a1 < 0 ? -1 : 1) * sqrt($discriminant))}]
    set found {}
    foreach root [list [expr {$half / $a2}] [expr {1.0 / $half}]] {
        lappend found [expr {-$root * $omega0 / (2 * $pi)}]
    }
    set found [lsort -command {apply {{x y} {
        expr {abs($x) < abs($y) ? -1 : abs($x) > abs($y)}
    }}} $found]
    return [list p1 [lindex $found 0] p2 [lindex $found 1] complex 0]
}

# Relative error of the fitted response, rms and worst
proc poles::residual {points b0 b1 a1 a2 omega0} {
    variable pi
    set sum   0.0
    set worst 0.0
    foreach point $points {
        lassign $point frequency real imaginary
        set w [expr {2 * $pi * $frequency / $omega0}]
        set numerator_real         $b0
        set numerator_imaginary    [expr {$b1 * $w}]
        set denominator_real       [expr {1.0 - $a2 * $w * $w}]
        set denominator_imaginary  [expr {$a1 * $w}]
        set denominator_squared    [expr {$denominator_real ** 2 + $denominator_imaginary ** 2}]
        set model_real [expr {($numerator_real * $denominator_real
                               + $numerator_imaginary * $denominator_imaginary) / $denominator_squared}]
        set model_imaginary [expr {($numerator_imaginary * $denominator_real
                                    - $numerator_real * $denominator_imaginary) / $denominator_squared}]
        set error [expr {hypot($model_real - $real, $model_imaginary - $imaginary)
                         / hypot($real, $imaginary)}]
        set sum [expr {$sum + $error * $error}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [list residual [expr {sqrt($sum / [llength $points])}] worst $worst]
}

# ---------------------------------------------------------------------------
# Range of the expressions
# ---------------------------------------------------------------------------

proc poles::range_faults {found source {ceilings {}}} {
    variable separation
    variable doublet
    set faults {}
    set p1 [expr {abs([dict get $found p1])}]
    set p2 [expr {abs([dict get $found p2])}]
    if {[dict get $found complex]} {
        lappend faults "$source: p1 and p2 are a complex pair"
    } elseif {$p2 < $separation * $p1} {
        lappend faults [format "%s: p1 is %.3g times below p2, not %g" \
            $source [expr {$p2 / $p1}] $separation]
    }
    set z [dict get $found z]
    if {$z ne ""} {
        set z [expr {abs($z)}]
        set spread [expr {max($p2, $z) / min($p2, $z)}]
        if {$spread < $doublet} {
            lappend faults [format "%s: p2 and |z| are a near doublet, a factor %.3g apart, within %g" \
                $source $spread $doublet]
        }
    }

    # Poles that the two-pole expressions leave out
    foreach {label ceiling} $ceilings {
        foreach {name value} [list p2 $p2 |z| $z] {
            if {$value ne "" && $value > $ceiling} {
                lappend faults [format "%s: %s %s lies above %s, %s" \
                    $source $name [hertz $value] $label [hertz $ceiling]]
            }
        }
    }
    return $faults
}

# Frequencies above which p2 and z leave the two-pole picture: a third of
# the Rz C1 pole, and the boost's corner where there is a boost
proc poles::ceilings {values} {
    variable pi
    variable below_p3
    dict with values {}
    set ceilings {}
    if {$Rz > 0} {
        set p3 [expr {1.0 / (2 * $pi * $Rz * $C1)}]
        lappend ceilings "a third of the Rz C1 pole" [expr {$p3 / $below_p3}]
    }
    if {$fboost > 0} {
        lappend ceilings "the boost's corner" $fboost
    }
    return $ceilings
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc poles::hertz {value {none infinite}} {
    if {$value eq ""} {
        return $none
    }
    set size [expr {abs($value)}]
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz 1 Hz} {
        if {$size >= $scale} {
            break
        }
    }
    return [format "%.4g %s" [expr {$value / $scale}] $unit]
}

proc poles::plane {z} {
    if {$z eq ""} {
        return "at infinity"
    }
    if {$z > 0} {
        return "in the left half plane"
    }
    return "in the right half plane"
}

proc poles::gain {value} {
    if {$value == 0} {
        return 0
    }
    return [format "%.4g (%.1f dB)" $value [expr {20 * log10(abs($value))}]]
}

proc poles::ratio {fitted expected} {
    if {$fitted eq "" || $expected eq "" || $expected == 0} {
        return "-"
    }
    set value [expr {double($fitted) / $expected}]
    if {abs($value) >= 0.01 && abs($value) < 100} {
        return [format "%.4f" $value]
    }
    return [format "%.3g" $value]
}

proc poles::report {values expressions {fitted {}} {band {}}} {
    variable pi
    dict with values {}

    # Expressions
    puts "Separated-pole expressions"
    puts [format "  %-8s %-16s %s" "dc gain" [gain [dict get $expressions dc_gain]] "gm1 R1 gm2 R2"]
    puts [format "  %-8s %-16s %s" p1  [hertz [dict get $expressions p1]] "1 / (2 pi gm2 R2 R1 Cc)"]
    puts [format "  %-8s %-16s %s" p2  [hertz [dict get $expressions p2]] "gm2 Cc / (2 pi (C1 C2 + Cc (C1 + C2)))"]
    puts [format "  %-8s %-16s %s" z   [hertz [dict get $expressions z]]  "1 / (2 pi Cc (Rz - 1/gm2))"]
    puts [format "  %-8s %-16s %s" ugf [hertz [dict get $expressions ugf]] "gm1 / (2 pi Cc)"]
    set relation "equal to"
    if {$Rz > 1.0 / $gm2} {
        set relation above
    } elseif {$Rz < 1.0 / $gm2} {
        set relation below
    }
    puts [format "  Rz %.4g ohm is %s 1/gm2 %.4g ohm: zero %s" \
        $Rz $relation [expr {1.0 / $gm2}] [plane [dict get $expressions z]]]

    if {$Rz > 0} {
        puts [format "  %-8s %-16s %s" p3 [hertz [expr {1.0 / (2 * $pi * $Rz * $C1)}]] \
            "1 / (2 pi Rz C1), p2 and |z| within a third of it"]
    }
    if {$fboost > 0} {
        puts [format "  %-8s %-16s %s" boost [hertz $fboost] "boost corner, given, p2 and |z| below it"]
    }
    set ceilings [ceilings $values]
    set faults [range_faults $expressions expressions $ceilings]
    if {[llength $fitted] == 0} {
        report_range $faults
        return
    }

    # Fit
    puts ""
    puts "Fit of two poles and one zero"
    puts [format "  band     %s to %s, %d points, %s" \
        [hertz [dict get $fitted low]] [hertz [dict get $fitted high]] \
        [dict get $fitted points] [dict get $band reason]]
    puts [format "  dc gain  %s" [gain [dict get $fitted dc_gain]]]
    if {[dict get $fitted complex]} {
        puts [format "  p1, p2   complex pair at %s, Q %.3g" \
            [hertz [dict get $fitted p1]] [dict get $fitted q]]
    } else {
        puts [format "  p1       %s" [hertz [dict get $fitted p1]]]
        puts [format "  p2       %s" [hertz [dict get $fitted p2]]]
    }
    puts [format "  z        %s, %s" [hertz [dict get $fitted z]] [plane [dict get $fitted z]]]
    puts [format "  ugf      %s, from the data" [hertz [dict get $band ugf] none]]
    puts [format "  residual %.3g%% rms, %.3g%% worst, relative to |H|" \
        [expr {100 * [dict get $fitted residual]}] [expr {100 * [dict get $fitted worst]}]]
    set fit_faults [range_faults $fitted fit $ceilings]
    set faults     [concat $faults $fit_faults]

    # Side by side
    set judged [expr {[llength $faults] == 0}]
    puts ""
    puts [format "  %-8s %-22s %-22s %s" "" expression fit fit/expression]
    foreach {name label} {dc_gain "dc gain" p1 p1 p2 p2 z z ugf ugf} {
        set expected [dict get $expressions $name]
        if {$name eq "ugf"} {
            set found [dict get $band ugf]
        } else {
            set found [dict get $fitted $name]
        }
        if {$name eq "dc_gain"} {
            set shown_expected [format %.4g $expected]
            set shown_found    [format %.4g $found]
        } elseif {$name eq "ugf"} {
            set shown_expected [hertz $expected]
            set shown_found    [hertz $found none]
        } else {
            set shown_expected [hertz $expected]
            set shown_found    [hertz $found]
        }
        if {$name eq "z"} {
            append shown_expected " " [plane_short $expected]
            append shown_found    " " [plane_short $found]
        }
        set shown_ratio "not judged"
        if {$judged} {
            set shown_ratio [ratio $found $expected]
        }
        puts [format "  %-8s %-22s %-22s %s" $label $shown_expected $shown_found $shown_ratio]
    }
    report_range $faults
    if {[lsearch -glob $fit_faults "*doublet*"] >= 0} {
        puts "The fit holds p2 and z of a near doublet loosely: poles far above"
        puts "the band move both of them."
    }
}

proc poles::plane_short {z} {
    if {$z eq ""} {
        return ""
    }
    if {$z > 0} {
        return LHP
    }
    return RHP
}

proc poles::report_range {faults} {
    puts ""
    if {[llength $faults] == 0} {
        puts "The separated-pole expressions are in range."
        return
    }
    puts "The separated-pole expressions are out of range; no ratio is judged:"
    foreach fault $faults {
        puts "  $fault"
    }
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc poles::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        fail "usage: tclsh calc/poles.tcl OP_FILE \[AC_FILE\]"
    }
    lassign $arguments op_path ac_path
    set values      [read_op $op_path]
    set expressions [expressions $values]
    if {$ac_path eq ""} {
        report $values $expressions
        return
    }
    set data [read_ac $ac_path]
    try {
        set band   [band $data]
        set fitted [fit [dict get $band points]]
    } trap {POLES INPUT} message {
        fail "$ac_path: $message"
    }
    report $values $expressions $fitted $band
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        poles::main $argv
    } trap {POLES INPUT} message {
        puts stderr $message
        exit 1
    }
}
