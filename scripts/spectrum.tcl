namespace eval spectrum {}

# Amplitude of the component at bin k of a record that holds whole periods of it.
proc spectrum::amplitude {samples bin} {
    set count [llength $samples]
    if {$count < 2} {
        error "record of $count samples"
    }
    if {![string is integer -strict $bin] || $bin < 1 || 2*$bin >= $count} {
        error "bin $bin outside 1 to [expr {$count/2 - 1}]"
    }
    set step [expr {2*acos(-1)*$bin/$count}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "sample $index is not a number: $value"
        }
        set angle [expr {$step*$index}]
        set real [expr {$real + $value*cos($angle)}]
        set imaginary [expr {$imaginary + $value*sin($angle)}]
        incr index
    }
    return [expr {2*hypot($real, $imaginary)/$count}]
}
