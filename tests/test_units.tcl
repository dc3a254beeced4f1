# SPICE number tests

# Parse suffixed numbers
foreach {text expected} {
    125k  125e3
    261m  0.261
    0.45u 0.45e-6
    450n  0.45e-6
    1meg  1e6
    10MEG 1e7
    1M    1e-3
    1e-6  1e-6
    1E3   1e3
    -3.3  -3.3
    +2k   2e3
    .5p   0.5e-12
    7f    7e-15
    3     3
    " 9.66 " 9.66
} {
    check units_parse_[string trim $text] {
        expect_near [elver::units::parse $text] $expected
    }
}

# Refuse garbled numbers
foreach text {abc 1.2.3 12x 1uF 1e 1e+ --3 "1 k" 1k5 . e6 0x10 nan inf} {
    check_error units_garbled_[string map {" " _} $text] {
        elver::units::parse $text
    } "garbled number*"
}

# Refuse a missing value
foreach {label text} {empty "" blank "   "} {
    check_error units_missing_$label {
        elver::units::parse $text
    } "missing value"
}

# Round trip through format
foreach value {125e3 0.261 0.45e-6 1e6 -3.3 0.5e-12 356.7e-6 1.86e-3 815e-6 1.5e-12 27 -40 2.37e3 1e-18} {
    check units_round_trip_$value {
        expect_near [elver::units::parse [elver::units::format $value]] $value 1e-3
    }
}

# Pick the suffix at each boundary
foreach {value expected} {
    125e3  125k
    0.261  261m
    1e6    1meg
    999.9  999.9
    1000   1k
    1e-3   1m
    0.9e-3 900u
    0      0
} {
    check units_format_$expected {
        expect_equal [elver::units::format $value] $expected
    }
}

check_error units_format_garbled {
    elver::units::format 12k
} "garbled number*"
