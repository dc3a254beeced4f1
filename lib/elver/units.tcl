# SPICE numbers
namespace eval elver::units {
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# Parse a SPICE number such as 125k, 261m or 0.45u
proc elver::units::parse {text} {
    variable scale
    set word [string trim $text]
    if {$word eq ""} {
        error "missing value"
    }
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?$} $word -> mantissa suffix]} {
        error "garbled number '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

# Write a float with the nearest engineering suffix
proc elver::units::format {value {digits 4}} {
    if {![string is double -strict $value]} {
        error "garbled number '$value'"
    }
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {abs($value)}]
    foreach {suffix factor} {T 1e12 G 1e9 meg 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {$magnitude >= $factor * 0.9999999} {
            break
        }
    }
    set mantissa [::format "%.${digits}g" [expr {$value / $factor}]]
    if {[string match *e* $mantissa]} {
        set mantissa [::format "%.${digits}f" [expr {$value / $factor}]]
    }
    return "$mantissa[string tolower $suffix]"
}
