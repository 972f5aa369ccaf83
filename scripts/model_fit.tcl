# Model parameter fits

namespace eval model_fit {
    variable pi [expr {acos(-1.0)}]
}

# Complex arithmetic on {re im} pairs
proc model_fit::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc model_fit::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc model_fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model_fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc model_fit::cinv {a} {
    return [cdiv {1.0 0.0} $a]
}

# Split g / (1 + j w tau) into g and tau
#
# A lead (tau < 0) cannot be built from a first-order lag, so tau is clamped
# to zero and the caller is told through the third element.
proc model_fit::lag {value omega} {
    lassign [cinv $value] re im
    if {$re == 0.0} {
        error "gain has no real part to split"
    }
    set gain [expr {1.0 / $re}]
    set tau [expr {$im * $gain / $omega}]
    set clamped 0
    if {$tau < 0} {
        set tau 0.0
        set clamped 1
    }
    return [list $gain $tau $clamped]
}

# Shunt admittance as a resistance and capacitance
proc model_fit::shunt {admittance omega} {
    lassign $admittance re im
    return [list $re [expr {$im / $omega}]]
}

# Least squares by the normal equations, rows of {x1 ... xn} against y
proc model_fit::least_squares {rows values} {
    set n [llength [lindex $rows 0]]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows y $values {
        for {set i 0} {$i < $n} {incr i} {
            set xi [lindex $row $i]
            for {set j 0} {$j < $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $xi * [lindex $row $j]}]
            }
            set a($i,$n) [expr {$a($i,$n) + $xi * $y}]
        }
    }

    # Eliminate with partial pivoting
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($a($pivot,$k)) < 1e-300} {
            error "least squares system is singular"
        }
        if {$pivot != $k} {
            for {set j 0} {$j <= $n} {incr j} {
                set swap $a($k,$j)
                set a($k,$j) $a($pivot,$j)
                set a($pivot,$j) $swap
            }
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($k,$j)}]
            }
        }
    }
    set solution [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum $a($i,$n)
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - $a($i,$j) * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / $a($i,$i)}]
    }
    return $solution
}

# Bits of a magnitude code as a regression row, with the constant first
proc model_fit::bit_row {mag} {
    return [list 1.0 [expr {$mag & 1}] [expr {($mag >> 1) & 1}] [expr {($mag >> 2) & 1}] [expr {($mag >> 3) & 1}]]
}

# Fit gm = g (1 + bend |g|), g = zero + sum of bit terms, to 16 gains of each sign
#
# Returns {zero bit0 bit1 bit2 bit3} for each sign, the bend, and the largest
# error against the table as a share of the largest gain. For each bend tried
# the bit terms are exact least squares, and the bend itself is searched.
proc model_fit::code_table {gains_p gains_n} {
    if {[llength $gains_p] != 16 || [llength $gains_n] != 16} {
        error "code table needs 16 gains of each sign"
    }
    set largest 0.0
    foreach gm [concat $gains_p $gains_n] {
        set largest [expr {max($largest, abs($gm))}]
    }
    if {$largest == 0.0} {
        error "code table is all zero"
    }

    # Search the bend over a range where b |g| stays below one half
    set limit [expr {0.5 / $largest}]
    set low [expr {-$limit}]
    set high $limit
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set i 0} {$i < 100} {incr i} {
        set a [expr {$high - $golden * ($high - $low)}]
        set b [expr {$low + $golden * ($high - $low)}]
        if {[lindex [table_fit $gains_p $gains_n $a] 2] < [lindex [table_fit $gains_p $gains_n $b] 2]} {
            set high $b
        } else {
            set low $a
        }
    }
    set bend [expr {0.5 * ($low + $high)}]
    lassign [table_fit $gains_p $gains_n $bend] fit_p fit_n worst
    return [list $fit_p $fit_n $bend [expr {$worst / $largest}]]
}

# Bit terms of both signs for one bend, and their largest error
proc model_fit::table_fit {gains_p gains_n bend} {
    set fits {}
    set worst 0.0
    foreach gains [list $gains_p $gains_n] {
        set rows {}
        set values {}
        for {set mag 0} {$mag < 16} {incr mag} {
            lappend rows [bit_row $mag]
            lappend values [unbend [lindex $gains $mag] $bend]
        }
        set fit [least_squares $rows $values]
        for {set mag 0} {$mag < 16} {incr mag} {
            set worst [expr {max($worst, abs([evaluate $fit $bend $mag] - [lindex $gains $mag]))}]
        }
        lappend fits $fit
    }
    return [list {*}$fits $worst]
}

# Straight gain g whose bent value g (1 + bend |g|) is gm
proc model_fit::unbend {gm bend} {
    if {$bend == 0.0 || $gm == 0.0} {
        return $gm
    }
    set root [expr {1.0 + 4.0 * $bend * abs($gm)}]
    if {$root < 0} {
        error "bend $bend cannot reach a gain of $gm"
    }
    set straight [expr {(sqrt($root) - 1.0) / (2.0 * $bend)}]
    return [expr {$gm < 0 ? -$straight : $straight}]
}

proc model_fit::evaluate_bits {fit mag} {
    set sum 0.0
    foreach coefficient $fit x [bit_row $mag] {
        set sum [expr {$sum + $coefficient * $x}]
    }
    return $sum
}

proc model_fit::evaluate {fit bend mag} {
    set straight [evaluate_bits $fit $mag]
    return [expr {$straight * (1.0 + $bend * abs($straight))}]
}

# Fundamental gain of vsat tanh(x / vsat) for x = ratio vsat sin(t), against small signal
proc model_fit::tanh_gain {ratio} {
    set steps 256
    set sum 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set t [expr {2.0 * acos(-1.0) * ($i + 0.5) / $steps}]
        set sum [expr {$sum + tanh($ratio * sin($t)) * sin($t)}]
    }
    return [expr {2.0 * $sum / $steps / $ratio}]
}

# Input amplitude over vsat at which tanh compresses by 1 dB
proc model_fit::tanh_p1db_ratio {} {
    set target [expr {10.0 ** (-1.0 / 20.0)}]
    set low 0.01
    set high 10.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[tanh_gain $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Amplitude where the gain first falls 1 dB below the smallest level's
#
# levels and gains are lists in rising level order. An error is raised when the
# gain never falls by 1 dB, since the fit would then have nothing to hold to.
proc model_fit::p1db {levels gains} {
    if {[llength $levels] != [llength $gains] || [llength $levels] < 2} {
        error "compression needs two or more levels with a gain each"
    }
    set reference [lindex $gains 0]
    set previous_drop 0.0
    for {set i 1} {$i < [llength $levels]} {incr i} {
        set drop [expr {$reference - [lindex $gains $i]}]
        if {$drop >= 1.0} {
            set fraction [expr {(1.0 - $previous_drop) / ($drop - $previous_drop)}]
            set low [lindex $levels [expr {$i - 1}]]
            set high [lindex $levels $i]
            return [expr {$low + $fraction * ($high - $low)}]
        }
        set previous_drop $drop
    }
    error "gain falls by only [format %.2f $previous_drop] dB up to the largest level"
}
