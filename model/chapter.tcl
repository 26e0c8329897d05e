# SRAM PUF statistical model

package require Tcl 8.6
package require math::special

# Equations 3.13 to 3.27 of "SRAM Physically Unclonable Functions for Smart Home IoT
# Telehealth Environments", sections 3.6.2 to 3.7.3. A response matrix is a list of
# evaluations, and each evaluation is a list of 0 and 1 over the W B cells.
namespace eval model {
    variable numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable pointKeys {ai sigma_n sigma_p delta ap x}
}

# Read one number
proc model::number {value name} {
    variable numberPattern
    if {![regexp $numberPattern $value]} {
        error "$name '$value' is not a number"
    }

    # Read with scan, because expr takes a leading zero for octal
    set number [scan $value %e]
    if {abs($number) == Inf} {
        error "$name '$value' is not a finite number"
    }
    return $number
}

# Read one probability or non-negative value
proc model::probability {value name} {
    set number [number $value $name]
    if {$number < 0.0 || $number > 1.0} {
        error "$name '$value' is not a probability between 0 and 1"
    }
    return $number
}

proc model::not_negative {value name} {
    set number [number $value $name]
    if {$number < 0.0} {
        error "$name '$value' is negative"
    }
    return $number
}

proc model::probabilities_of {values name} {
    if {[llength $values] == 0} {
        error "no $name value"
    }
    lmap value $values { probability $value $name }
}

# Check the shape of a response matrix
proc model::shape {matrix} {
    set count [llength $matrix]
    if {$count == 0} {
        error "the matrix holds no evaluation"
    }
    set cells [llength [lindex $matrix 0]]
    set number 0
    foreach row $matrix {
        incr number
        if {[llength $row] == 0} {
            error "evaluation $number holds no cell"
        }
        if {[llength $row] != $cells} {
            error "evaluation $number holds [llength $row] cells, evaluation 1 holds $cells"
        }
        foreach value $row {
            if {$value ne "0" && $value ne "1"} {
                error "evaluation $number holds '$value', not 0 or 1"
            }
        }
    }
    return [list $count $cells]
}

# Sum every column
proc model::column_sums {matrix} {
    lassign [shape $matrix] count cells
    set sums [lrepeat $cells 0]
    foreach row $matrix {
        set index 0
        foreach value $row {
            lset sums $index [expr {[lindex $sums $index] + $value}]
            incr index
        }
    }
    return $sums
}

# Find a_p of every cell (equation 3.13)
proc model::probabilities {matrix} {
    lassign [shape $matrix] count
    lmap sum [column_sums $matrix] { expr {double($sum) / $count} }
}

# Find sigma_n^2 of every cell (equation 3.14)
proc model::cell_variances {matrix} {
    lassign [shape $matrix] count cells
    set ap [probabilities $matrix]
    set sums [lrepeat $cells 0.0]
    foreach row $matrix {
        set index 0
        foreach value $row probability $ap {
            lset sums $index [expr {[lindex $sums $index] + ($value - $probability) ** 2}]
            incr index
        }
    }
    lmap sum $sums { expr {$sum / $count} }
}

# Find the overall sigma_n^2 (equation 3.15)
proc model::noise_variance {matrix} {
    lassign [shape $matrix] count cells
    set ap [probabilities $matrix]
    set sum 0.0
    foreach row $matrix {
        foreach value $row probability $ap {
            set sum [expr {$sum + ($value - $probability) ** 2}]
        }
    }
    expr {$sum / ($cells * $count)}
}

# Find a_i (equation 3.16)
proc model::mean_probability {ap} {
    set ap [probabilities_of $ap a_p]
    set sum 0.0
    foreach probability $ap {
        set sum [expr {$sum + $probability}]
    }
    expr {$sum / [llength $ap]}
}

# Find sigma_i over W B, not W B - 1 (equation 3.17)
proc model::spread {ap} {
    set ai [mean_probability $ap]
    set sum 0.0
    foreach probability $ap {
        set sum [expr {$sum + ($probability - $ai) ** 2}]
    }
    expr {sqrt($sum / [llength $ap])}
}

# Enrol the golden values (equation 3.18)
# A cell with a_p = a_i is enrolled as 0, while equation 3.26 regenerates x = a_i as 1.
# Both are coded as the chapter writes them.
proc model::enrolled {ap ai} {
    set ai [probability $ai a_i]
    lmap probability [probabilities_of $ap a_p] {
        expr {$probability <= $ai ? 0 : 1}
    }
}

# Evaluate the normal distribution function
proc model::normal {z} {
    expr {0.5 * (1.0 + [math::special::erf [expr {$z / sqrt(2.0)}]])}
}

# Integrate the density of equation 3.11 from 0 to a_i
# With sigma_n = 0 the density is a point mass at a_p, which lies inside the limits
# when 0 <= a_p <= a_i.
proc model::integral {ap ai sigma} {
    if {$sigma == 0.0} {
        return [expr {$ap >= 0.0 && $ap <= $ai ? 1.0 : 0.0}]
    }
    expr {[normal [expr {($ai - $ap) / $sigma}]] - [normal [expr {(0.0 - $ap) / $sigma}]]}
}

# Find the error probability p_e = A + B (equations 3.19 to 3.21)
# The chapter gives no case for a_p = a_i. It is taken as B, because equation 3.18
# enrols that cell as 0. sigma_n is one value for every cell or one value a cell.
proc model::error_probability {ap ai sigma_n} {
    set ai [probability $ai a_i]
    set ap [probabilities_of $ap a_p]
    if {[llength $sigma_n] == 1} {
        set sigma_n [lrepeat [llength $ap] [lindex $sigma_n 0]]
    }
    if {[llength $sigma_n] != [llength $ap]} {
        error "[llength $sigma_n] sigma_n values for [llength $ap] cells"
    }
    lmap probability $ap sigma $sigma_n {
        set sigma [not_negative $sigma sigma_n]
        set inside [integral $probability $ai $sigma]
        if {$probability > $ai} {
            set a $inside
            set b 0.0
        } else {
            set a 0.0
            set b [expr {1.0 - $inside}]
        }
        expr {$a + $b}
    }
}

# Check the sigmas of an SNR
proc model::noise {sigma_p sigma_n} {
    set sigma_p [not_negative $sigma_p sigma_p]
    set sigma_n [not_negative $sigma_n sigma_n]
    if {$sigma_n == 0.0} {
        error "sigma_n 0 gives no finite SNR"
    }
    list $sigma_p $sigma_n
}

# Convert a power ratio to dB
proc model::decibels {ratio what} {
    if {$ratio == 0.0} {
        error "$what gives no finite SNR"
    }
    expr {10.0 * log10($ratio)}
}

# Find the SNR of every cell (equation 3.22)
proc model::snr {ap ai sigma_p sigma_n} {
    lassign [noise $sigma_p $sigma_n] sigma_p sigma_n
    set ai [probability $ai a_i]
    lmap probability [probabilities_of $ap a_p] {
        decibels [expr {(($probability - $ai) ** 2 + $sigma_p ** 2) / $sigma_n ** 2}] \
            "a_p = a_i with sigma_p 0"
    }
}

# Find SNR_min (equation 3.23)
proc model::snr_min {sigma_p sigma_n} {
    lassign [noise $sigma_p $sigma_n] sigma_p sigma_n
    if {$sigma_p == 0.0} {
        error "sigma_p 0 gives no finite SNR"
    }
    expr {20.0 * log10($sigma_p / $sigma_n)}
}

# Find SNR_max (equation 3.24)
# The chapter writes a_i^2 for the distance of a_p = 0 or 1 from a_i, which holds at a_i = 0.5 only.
proc model::snr_max {ai sigma_p sigma_n} {
    lassign [noise $sigma_p $sigma_n] sigma_p sigma_n
    set ai [probability $ai a_i]
    decibels [expr {($ai ** 2 + $sigma_p ** 2) / $sigma_n ** 2}] "a_i 0 with sigma_p 0"
}

# Find x of every cell from N regenerations (equation 3.25)
proc model::repeated {matrix} {
    lassign [shape $matrix] count
    set scale [expr {1.0 / $count}]
    lmap sum [column_sums $matrix] { expr {$scale * $sum} }
}

# Regenerate every cell by Algorithm 2 (equation 3.26)
# x = a_i gives 1, while equation 3.18 enrols a_p = a_i as 0. The chapter's range
# a_i <= x < 1 leaves x = 1 without a value, and it is decided as 1.
proc model::regenerate {x ai} {
    set ai [probability $ai a_i]
    lmap value [probabilities_of $x x] {
        if {0.0 <= $value && $value < $ai} {
            set bit 0
        } elseif {$ai <= $value && $value <= 1.0} {
            set bit 1
        }
    }
}

# Select the kept cells of Algorithm 3, 1 for a kept cell (equation 3.27)
proc model::selected {x ai delta} {
    set ai [probability $ai a_i]
    set delta [not_negative $delta delta]
    lmap value [probabilities_of $x x] {
        expr {(0.0 <= $value && $value < $ai - $delta) || ($ai + $delta < $value && $value <= 1.0)}
    }
}

# Predict the error rate of one evaluation from the enrolment
proc model::predicted_error {ap} {
    set ap [probabilities_of $ap a_p]
    set sum 0.0
    foreach probability $ap {
        set sum [expr {$sum + min($probability, 1.0 - $probability)}]
    }
    expr {$sum / [llength $ap]}
}

# Read a case file into a dictionary
proc model::read_case {path} {
    variable pointKeys
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    if {[string index $text end] eq "\n"} {
        set lines [lrange $lines 0 end-1]
    }

    # Keys, then one evaluation a line after the matrix line
    set case {}
    set matrix {}
    set inMatrix 0
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {$inMatrix} {
            lappend matrix $words
            continue
        }
        if {[llength $words] == 0} {
            continue
        }
        set key [lindex $words 0]
        set values [lrange $words 1 end]
        if {$key eq "matrix"} {
            if {[llength $values] > 0} {
                error "line $number: matrix takes no value"
            }
            set inMatrix 1
            continue
        }
        if {$key ni $pointKeys} {
            error "line $number: unparsed line '[string trim $line]'"
        }
        if {[dict exists $case $key]} {
            error "line $number: key $key given twice"
        }
        if {$key in {ap x}} {
            if {[llength $values] == 0} {
                error "line $number: $key takes one value or more"
            }
        } elseif {[llength $values] != 1} {
            error "line $number: $key takes one value"
        }
        dict set case $key [lmap value $values { number $value $key }]
    }

    # Check the keys of the case's kind
    if {$inMatrix} {
        foreach key [dict keys $case] {
            if {$key ne "delta"} {
                error "key $key does not go with a matrix"
            }
        }
        if {![dict exists $case delta]} {
            error "missing key delta"
        }
        dict set case matrix $matrix
    } else {
        if {[dict size $case] == 0} {
            error "the case holds no matrix and no keys"
        }
        foreach key $pointKeys {
            if {![dict exists $case $key]} {
                error "missing key $key"
            }
        }
    }
    return $case
}

# Work out every quantity of a case, in print order
proc model::quantities {case} {
    set delta [dict get $case delta]
    if {[dict exists $case matrix]} {
        # Each cell's own sigma_n goes into 3.20 and 3.21, so a cell that never changed
        # gets the point mass. The SNR takes sigma_i for sigma_p and the overall sigma_n.
        set matrix [dict get $case matrix]
        lassign [shape $matrix] count cells
        set ap [probabilities $matrix]
        set variances [cell_variances $matrix]
        set variance [noise_variance $matrix]
        set sigma_n [expr {sqrt($variance)}]
        set ai [mean_probability $ap]
        set sigma_i [spread $ap]
        set x [repeated $matrix]
        return [list \
            N $count \
            cells $cells \
            probabilities $ap \
            cell_variances $variances \
            noise_variance $variance \
            sigma_n $sigma_n \
            mean_probability $ai \
            spread $sigma_i \
            enrolled [enrolled $ap $ai] \
            error_probability [error_probability $ap $ai [lmap value $variances { expr {sqrt($value)} }]] \
            snr [snr $ap $ai $sigma_i $sigma_n] \
            snr_min [snr_min $sigma_i $sigma_n] \
            snr_max [snr_max $ai $sigma_i $sigma_n] \
            repeated $x \
            regenerate [regenerate $x $ai] \
            selected [selected $x $ai $delta] \
            predicted_error [predicted_error $ap]]
    }
    dict with case {
        return [list \
            mean_probability [mean_probability $ap] \
            spread [spread $ap] \
            enrolled [enrolled $ap $ai] \
            error_probability [error_probability $ap $ai $sigma_n] \
            snr [snr $ap $ai $sigma_p $sigma_n] \
            snr_min [snr_min $sigma_p $sigma_n] \
            snr_max [snr_max $ai $sigma_p $sigma_n] \
            regenerate [regenerate $x $ai] \
            selected [selected $x $ai $delta] \
            predicted_error [predicted_error $ap]]
    }
}

# Print every quantity of one case
proc model::main {argv} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh model/chapter.tcl CASEFILE"
        exit 2
    }
    set lines {}
    foreach {name values} [quantities [read_case [lindex $argv 0]]] {
        lappend lines "$name = [join [lmap value $values { format %.12g $value }] { }]"
    }
    puts [join $lines \n]
}

if {[info script] eq $::argv0} {
    if {[catch {model::main $argv} message]} {
        puts stderr "model failed: $message"
        exit 1
    }
}
