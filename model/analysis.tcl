namespace eval analysis {

    # NUMBERS
    proc number {text what} {
        if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
            error "$what: not a number: '$text'"
        }
        return [expr {double($text)}]
    }

    proc mean {values} {
        if {[llength $values] == 0} {error "mean of no values"}
        set sum 0.0
        foreach value $values {set sum [expr {$sum + $value}]}
        return [expr {$sum / [llength $values]}]
    }

    proc variance {values} {
        set count [llength $values]
        if {$count < 2} {error "variance of fewer than two values"}
        set average [mean $values]
        set sum 0.0
        foreach value $values {set sum [expr {$sum + ($value - $average) ** 2}]}
        return [expr {$sum / ($count - 1)}]
    }

    # FIGURES PRINTED BY A DECK
    # Lines 'name = number'; the last value of a name wins, as ngspice prints a measure once.
    proc figures {file} {
        if {![file readable $file]} {error "no log $file"}
        set handle [open $file]
        set result [dict create]
        while {[gets $handle line] >= 0} {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
                if {![catch {number $value $name} parsed]} {dict set result $name $parsed}
            }
        }
        close $handle
        return $result
    }

    proc figure {figures name} {
        if {![dict exists $figures $name]} {error "figure $name missing"}
        return [dict get $figures $name]
    }

    # Lines 'TAG field field ...' of numbers
    proc tagged {file tag} {
        if {![file readable $file]} {error "no log $file"}
        set handle [open $file]
        set rows {}
        while {[gets $handle line] >= 0} {
            if {[lindex $line 0] ne $tag} continue
            set row {}
            foreach field [lrange $line 1 end] {lappend row [number $field "$tag line"]}
            lappend rows $row
        }
        close $handle
        if {[llength $rows] == 0} {error "no '$tag' lines in $file"}
        return $rows
    }

    # Columns written by wrdata
    proc columns {file} {
        if {![file readable $file]} {error "no data $file"}
        set handle [open $file]
        set rows {}
        set width -1
        while {[gets $handle line] >= 0} {
            if {[string trim $line] eq ""} continue
            set row {}
            foreach field $line {lappend row [number $field "data $file"]}
            if {$width < 0} {set width [llength $row]}
            if {[llength $row] != $width} {error "ragged data in $file"}
            lappend rows $row
        }
        close $handle
        if {[llength $rows] < 2} {error "no data in $file"}
        return $rows
    }

    # LEAST SQUARES
    # Polynomial coefficients, lowest order first, from the normal equations.
    proc polyfit {xs ys order} {
        set count [llength $xs]
        if {$count != [llength $ys]} {error "polyfit: unequal lengths"}
        if {$count <= $order} {error "polyfit: $count points for order $order"}
        set size [expr {$order + 1}]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j <= $size} {incr j} {set a($i,$j) 0.0}
        }
        foreach x $xs y $ys {
            for {set i 0} {$i < $size} {incr i} {
                for {set j 0} {$j < $size} {incr j} {
                    set a($i,$j) [expr {$a($i,$j) + $x ** ($i + $j)}]
                }
                set a($i,$size) [expr {$a($i,$size) + $y * $x ** $i}]
            }
        }
        for {set column 0} {$column < $size} {incr column} {
            set pivot $column
            for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
                if {abs($a($row,$column)) > abs($a($pivot,$column))} {set pivot $row}
            }
            if {abs($a($pivot,$column)) < 1e-300} {error "polyfit: singular system"}
            for {set j 0} {$j <= $size} {incr j} {
                set swap $a($column,$j)
                set a($column,$j) $a($pivot,$j)
                set a($pivot,$j) $swap
            }
            for {set row 0} {$row < $size} {incr row} {
                if {$row == $column} continue
                set factor [expr {$a($row,$column) / $a($column,$column)}]
                for {set j $column} {$j <= $size} {incr j} {
                    set a($row,$j) [expr {$a($row,$j) - $factor * $a($column,$j)}]
                }
            }
        }
        set coefficients {}
        for {set i 0} {$i < $size} {incr i} {lappend coefficients [expr {$a($i,$size) / $a($i,$i)}]}
        return $coefficients
    }

    proc polyval {coefficients x} {
        set value 0.0
        foreach c [lreverse $coefficients] {set value [expr {$value * $x + $c}]}
        return $value
    }

    # FD CAPACITANCE FROM A CONSTANT-CURRENT RAMP
    # With I drawn from the FD, Q = I t, so C(V) = -I dt/dV. A cubic t(V) gives C(V) as a quadratic.
    proc ramp_capacitance {rows start stop current low high} {
        set volts {}
        set times {}
        foreach row $rows {
            lassign $row time voltage
            if {$time >= $start && $time <= $stop && $voltage >= $low && $voltage <= $high} {
                lappend times $time
                lappend volts $voltage
            }
        }
        if {[llength $volts] < 10} {error "ramp: too few points between $start and $stop, $low and $high V"}
        if {[lindex $volts end] >= [lindex $volts 0]} {error "ramp: the FD did not fall"}
        lassign [polyfit $volts $times 3] a0 a1 a2 a3
        set c0 [expr {-$current * $a1}]
        set c1 [expr {-2.0 * $current * $a2}]
        set c2 [expr {-3.0 * $current * $a3}]
        return [list $c0 $c1 $c2 [lindex $volts end] [lindex $volts 0]]
    }

    # PHOTODIODE BIAS LAW
    # V_PD = V0 - S ln(I / 1 pA): returns V0 and S.
    proc bias_law {currents voltages} {
        set logs {}
        foreach current $currents {
            if {$current <= 0} {error "bias law: photocurrent $current"}
            lappend logs [expr {log($current / 1e-12)}]
        }
        lassign [polyfit $logs $voltages 1] v0 slope
        return [list $v0 [expr {-$slope}]]
    }

    # Forward junction: I = Is exp(-V / (n Ut)) over the points between the current bounds.
    proc junction {rows thermal low high} {
        set xs {}
        set ys {}
        foreach row $rows {
            lassign $row voltage current
            set current [expr {abs($current)}]
            if {$voltage < 0 && $current >= $low && $current <= $high} {
                lappend xs [expr {-$voltage}]
                lappend ys [expr {log($current)}]
            }
        }
        if {[llength $xs] < 3} {error "junction: too few forward points"}
        lassign [polyfit $xs $ys 1] intercept slope
        if {$slope <= 0} {error "junction: current does not rise forward"}
        return [list [expr {exp($intercept)}] [expr {1.0 / ($slope * $thermal)}]]
    }

    # CHAIN FIGURES
    proc slope_between {points} {
        if {[llength $points] != 2} {error "slope: need two exposures"}
        lassign $points first second
        set de [expr {[lindex $second 0] - [lindex $first 0]}]
        if {$de == 0} {error "slope: equal exposures"}
        return [expr {([lindex $second 1] - [lindex $first 1]) / $de}]
    }

    # Largest deviation from the best-fit line, in % of 1.0 V at the FD, through the chain's gain.
    proc inl {points} {
        if {[llength $points] < 3} {error "inl: fewer than three exposures"}
        set electrons {}
        set outputs {}
        foreach point $points {
            lappend electrons [lindex $point 0]
            lappend outputs [lindex $point 1]
        }
        lassign [polyfit $electrons $outputs 1] intercept slope
        set worst 0.0
        foreach e $electrons out $outputs {
            set residual [expr {$out - $intercept - $slope * $e}]
            if {abs($residual) > abs($worst)} {set worst $residual}
        }
        set first [lindex $points 0]
        set last [lindex $points end]
        set swing [expr {[lindex $last 2] - [lindex $first 2]}]
        if {$swing <= 0} {error "inl: the FD swing does not grow"}
        set gain [expr {([lindex $last 1] - [lindex $first 1]) / $swing}]
        return [list [expr {100.0 * abs($worst) / abs($gain) / 1.0}] $worst]
    }

    # Photon transfer: the variance of each exposure's pairs against their mean; the slope is the gain.
    proc photon_transfer {points} {
        set groups [dict create]
        foreach point $points {dict lappend groups [lindex $point 0] [lindex $point 1]}
        if {[dict size $groups] < 3} {error "photon transfer: fewer than three exposures"}
        set means {}
        set variances {}
        set table {}
        dict for {electrons values} $groups {
            if {[llength $values] < 8} {error "photon transfer: $electrons e- has [llength $values] reads"}
            set m [mean $values]
            set v [variance $values]
            lappend means $m
            lappend variances $v
            lappend table [list $electrons $m $v]
        }
        lassign [polyfit $means $variances 1] floor slope
        # standard error of the slope from the fit's residuals
        set average [mean $means]
        set spread 0.0
        set residuals 0.0
        foreach m $means v $variances {
            set spread [expr {$spread + ($m - $average) ** 2}]
            set residuals [expr {$residuals + ($v - $floor - $slope * $m) ** 2}]
        }
        set error [expr {sqrt($residuals / ([llength $means] - 2) / $spread)}]
        return [list $slope $floor $table $error]
    }

    proc error_pct {model reference} {
        if {$reference == 0} {error "error: zero reference"}
        return [expr {100.0 * ($model - $reference) / $reference}]
    }
}

namespace eval analysis {

    # LAG
    # Charge of each frame from its pair and the gain. The last frame stands for the settled response,
    # so each frame's lag is its charge less the last one's. Returns, for each case, the first frame's
    # lag in electrons and the first frame from which the lag stays within 1% of the settled charge
    # or 10 e-, whichever is larger (-1 if it never does).
    proc lag {points gain} {
        if {$gain <= 0} {error "lag: gain $gain"}
        set cases [dict create]
        foreach point $points {
            lassign $point case frame ideal pair
            dict lappend cases [expr {int($case)}] [list [expr {int($frame)}] [expr {$pair / $gain}]]
        }
        set result {}
        dict for {case frames} $cases {
            set after {}
            foreach entry [lsort -integer -index 0 $frames] {
                if {[lindex $entry 0] >= 0} {lappend after $entry}
            }
            if {[llength $after] < 3} {error "lag: case $case lacks frames after its step"}
            set settled_charge [lindex $after end 1]
            set bound [expr {max(10.0, 0.01 * abs($settled_charge))}]
            set first [expr {[lindex $after 0 1] - $settled_charge}]
            set settled -1
            foreach entry $after {
                lassign $entry frame charge
                if {abs($charge - $settled_charge) > $bound} {set settled -1} elseif {$settled < 0} {set settled $frame}
            }
            lappend result $case $first $settled
        }
        return $result
    }
}
