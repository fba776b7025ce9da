# Pribal figure measurements

namespace eval measure {
    variable boltzmann 1.380649e-23
    variable source_kelvin 290.0
    variable band_low 400e6
    variable band_high 1.4e9
    variable spot 900e6
    variable echo 1
    variable notes {}

    variable defaults {
        ac          {-z0 50.0}
        step        {-z0 50.0}
        noise       {-rs 50.0}
        budget      {-rs 50.0}
        tone        {-freq 900e6 -band 5e-3 -hold 1e-6}
        compression {-freq 900e6 -rs 50.0 -settle 0.05}
        loopgain    {-fmin 1e3 -fmax 1e10}
        cmloop      {-fmin 1e3 -fmax 1e10}
        coupling    {-fmax 1.4e9}
        startup     {-window 1e-6 -span 50e-9 -rise 0.9 -band 5e-3}
    }

    # Data files carry nine significant digits, so a scale value this close
    # to a band edge counts as the edge itself.
    variable print_slack 1e-8

    # Nine digits resolve no reflection smaller than this
    variable s11_floor 1e-9

    # Noise budget terms, a row for each device pattern
    # A pattern is matched without case on the device path below xdut, and
    # the parts list names the noise parts that the row takes (* for all).
    # The first row to match a part takes it, and other takes what is left.
    # Every pattern must match a device, unless the row says optional. The passives are
    # optional so that the budget still reads a core that has none on a row, and the gate
    # resistors are in the extracted core only. The extracted
    # core names its passives after the schematic (layout/restore_rfmode.tcl), and a core
    # device that keeps Magic's name is refused, so every term means the same in both views.
    variable noise_terms {
        {load_m3      xcore.xm3*   *}
        {load_m3      xcore.xr3*   *                           optional}
        {load_m4      xcore.xm4*   *}
        {load_m4      xcore.xr4*   *                           optional}
        {cs_channel   xcore.xm2*   {idid ididedge igig flicker}}
        {cs_gate      xcore.xm2*   rgate}
        {cs_gate      xcore.rgm2   *                           optional}
        {cs_substrate xcore.xm2*   {rbulk rwell}}
        {sink         xcore.xm6*   *}
        {sink         xcore.xm5*   *}
        {sink         xcore.xr6*   *                           optional}
        {sink         xcore.xr5*   *                           optional}
        {sink         xcore.xc6*   *                           optional}
        {cg_residue   xcore.xm1*   *}
        {cg_residue   xcore.rgm1   *                           optional}
        {cascode      xcore.xm7*   *}
        {cascode      xcore.rgm7   *                           optional}
        {followers    xfollower.*  *}
    }
    variable noise_rest other

    # The spots of the budget: the suffix of each figure, the frequency, and the file that
    # the noise bench prints there
    variable budget_spots {
        {900m 900e6 contributions_900m.txt}
        {1g4  1.4e9 contributions_1g4.txt}
    }

    # RF devices, and the parts that prove rfmode=1 on each
    # The kit's model keeps a small gate resistance without rfmode, so the
    # substrate network's rbulk part, which only rfmode=1 brings, is needed too.
    variable rf_devices {xcore.xm1* xcore.xm2* xcore.xm7*}
    variable rf_parts {rgate rbulk}
}

# Keep notes, echoed to stderr
proc measure::note {message} {
    variable notes
    variable echo
    lappend notes $message
    if {$echo} {
        puts stderr $message
    }
}

# Check number syntax and range
proc measure::number {token} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $token
}

proc measure::finite {value} {
    expr {[string is double -strict $value] && abs($value) <= 1.7976931348623157e308}
}

# Do complex arithmetic on {re im} pairs

proc measure::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc measure::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br*$br + $bi*$bi}]
    if {$norm == 0.0} {
        error "division by a zero complex value"
    }
    list [expr {($ar*$br + $ai*$bi)/$norm}] [expr {($ai*$br - $ar*$bi)/$norm}]
}

proc measure::cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc measure::cdeg {a} {
    lassign $a re im
    expr {atan2($im, $re)*180.0/acos(-1.0)}
}

# Fold an angle into (-180, 180]
proc measure::wrap_degrees {angle} {
    set folded [expr {$angle - 360.0*floor($angle/360.0)}]
    if {$folded > 180.0} {
        set folded [expr {$folded - 360.0}]
    }
    return $folded
}

# Make an angle sequence continuous
proc measure::unwrap_degrees {angles} {
    set result {}
    foreach angle $angles {
        if {[llength $result]} {
            set previous [lindex $result end]
            set angle [expr {$angle + 360.0*round(($previous - $angle)/360.0)}]
        }
        lappend result $angle
    }
    return $result
}

proc measure::db20 {magnitude what} {
    if {!($magnitude > 0.0)} {
        error "$what is zero, no decibel value"
    }
    expr {20.0*log10($magnitude)}
}

# Read a wrdata file into its scale and vectors
proc measure::read_data {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Find the header
    set names {}
    set lineno 0
    foreach line $lines {
        incr lineno
        set names [regexp -all -inline {\S+} $line]
        if {[llength $names]} {
            break
        }
    }
    if {![llength $names]} {
        error "$path: empty file"
    }
    foreach name $names {
        if {[number $name]} {
            error "$path: first line holds numbers, not vector names"
        }
    }
    if {[llength $names] < 2} {
        error "$path: header names a scale and no vector"
    }

    # Pair complex columns
    set columns [llength $names]
    set layout {}
    set column 1
    while {$column < $columns} {
        set name [lindex $names $column]
        if {$name eq [lindex $names 0] || [dict exists $layout $name]} {
            error "$path: vector $name named twice in the header"
        }
        if {[lindex $names $column+1] eq $name} {
            if {[lindex $names $column+2] eq $name} {
                error "$path: vector $name has more than two columns"
            }
            dict set layout $name [list complex $column]
            incr column 2
        } else {
            dict set layout $name [list real $column]
            incr column
        }
    }

    # Read the rows
    for {set column 0} {$column < $columns} {incr column} {
        set values($column) {}
    }
    set rows 0
    foreach line [lrange $lines $lineno end] {
        incr lineno
        set tokens [regexp -all -inline {\S+} $line]
        if {![llength $tokens]} {
            continue
        }
        if {[llength $tokens] != $columns} {
            error "$path line $lineno: [llength $tokens] fields where the header names $columns"
        }
        set column 0
        foreach token $tokens {
            if {![number $token]} {
                error "$path line $lineno: unparsable number '$token'"
            }
            set value [expr {double($token)}]
            if {![finite $value]} {
                error "$path line $lineno: number '$token' out of range"
            }
            lappend values($column) $value
            incr column
        }
        incr rows
    }
    if {$rows < 2} {
        error "$path: $rows data rows, at least 2 needed"
    }

    # Check the scale order
    set scale $values(0)
    set previous [lindex $scale 0]
    foreach x [lrange $scale 1 end] {
        if {$x < $previous} {
            error "$path: scale [lindex $names 0] goes back at [format %g $x]"
        }
        set previous $x
    }

    # Collect the vectors
    set vectors {}
    dict for {name place} $layout {
        lassign $place type column
        if {$type eq "real"} {
            dict set vectors $name [list real $values($column)]
        } else {
            set pairs {}
            foreach re $values($column) im $values([expr {$column + 1}]) {
                lappend pairs [list $re $im]
            }
            dict set vectors $name [list complex $pairs]
        }
    }
    dict create path $path scale_name [lindex $names 0] scale $scale vectors $vectors
}

proc measure::scale {data expected} {
    set name [dict get $data scale_name]
    if {$name ne $expected} {
        error "[dict get $data path]: scale is $name, expected $expected"
    }
    dict get $data scale
}

proc measure::vector {data name type} {
    set path [dict get $data path]
    if {![dict exists $data vectors $name]} {
        error "$path: missing vector $name"
    }
    lassign [dict get $data vectors $name] found values
    if {$found ne $type} {
        error "$path: vector $name is $found, expected $type"
    }
    return $values
}

proc measure::require_increasing {xs what} {
    set previous [lindex $xs 0]
    foreach x [lrange $xs 1 end] {
        if {$x <= $previous} {
            error "$what: scale not strictly increasing at [format %g $x]"
        }
        set previous $x
    }
}

# Interpolate a sampled curve linearly
proc measure::interpolate {xs values x} {
    variable print_slack
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set slack [expr {$print_slack*abs($x)}]
    if {$x < $first - $slack || $x > $last + $slack} {
        error [format "%g lies outside the data, which run from %g to %g" $x $first $last]
    }
    if {$x <= $first} {
        return [lindex $values 0]
    }
    if {$x >= $last} {
        return [lindex $values end]
    }
    set i [lsearch -sorted -increasing -real -bisect $xs $x]
    set x0 [lindex $xs $i]
    set v0 [lindex $values $i]
    if {$x0 == $x} {
        return $v0
    }
    set x1 [lindex $xs $i+1]
    set v1 [lindex $values $i+1]
    expr {$v0 + ($v1 - $v0)*($x - $x0)/($x1 - $x0)}
}

# Take every point inside [low, high] plus both edges
proc measure::band_values {xs values low high what} {
    variable print_slack
    if {$low >= $high} {
        error [format "empty band %g to %g" $low $high]
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$first > $low*(1.0 + $print_slack) || $last < $high*(1.0 - $print_slack)} {
        error [format "%s: data from %g to %g do not cover %g to %g" $what $first $last $low $high]
    }
    set result [list [interpolate $xs $values $low]]
    foreach x $xs value $values {
        if {$x > $low && $x < $high} {
            lappend result $value
        }
    }
    lappend result [interpolate $xs $values $high]
}

proc measure::band_max {xs values what} {
    variable band_low
    variable band_high
    tcl::mathfunc::max {*}[band_values $xs $values $band_low $band_high $what]
}

proc measure::band_min {xs values what} {
    variable band_low
    variable band_high
    tcl::mathfunc::min {*}[band_values $xs $values $band_low $band_high $what]
}

proc measure::spot_value {xs values what} {
    variable spot
    if {[catch {interpolate $xs $values $spot} value]} {
        error "$what: $value"
    }
    return $value
}

# Merge options into the defaults of a kind
proc measure::options {kind arguments} {
    variable defaults
    set options [dict get $defaults $kind]
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "kind $kind takes no option $option, only -dir [join [dict keys $options]]"
        }
        if {![number $value] || ![finite [expr {double($value)}]] || $value <= 0.0} {
            error "option $option needs a positive number, not '$value'"
        }
        dict set options $option [expr {double($value)}]
    }
    return $options
}

# Measure gain, match and balance
proc measure::ac {dir args} {
    set options [options ac $args]
    ac_figures [file join $dir ac.dat] [dict get $options -z0]
}

# Measure the gain step from a run in each state
# The low-gain run writes ac.dat, so the ac kind reads its other figures.
proc measure::step {dir args} {
    set options [options step $args]
    set z0 [dict get $options -z0]
    set high [ac_figures [file join $dir ac_high.dat] $z0]
    set low [ac_figures [file join $dir ac.dat] $z0]
    list step_db [expr {[dict get $high gain_900m_db] - [dict get $low gain_900m_db]}]
}

proc measure::ac_figures {path z0} {
    variable s11_floor
    variable band_low
    variable band_high

    set data [read_data $path]
    set path [dict get $data path]
    set freqs [scale $data frequency]
    require_increasing $freqs $path
    set inputs [vector $data in complex]
    set positives [vector $data outp complex]
    set negatives [vector $data outn complex]
    set pads [vector $data pad complex]
    set currents [vector $data ipad complex]
    set cores [difference_complex [vector $data xp complex] [vector $data xn complex]]

    # Compute each point
    set gains {}
    set core_gains {}
    set resistances {}
    set reflections {}
    set imbalances {}
    set phase_errors {}
    set floored 0
    foreach f $freqs vin $inputs vp $positives vn $negatives vcore $cores vpad $pads ipad $currents {
        set where [format "%s at %g Hz" $path $f]
        foreach {name value} [list in $vin outp $vp outn $vn ipad $ipad] {
            if {[cabs $value] == 0.0} {
                error "$where: $name is zero"
            }
        }
        set gain [cabs [cdiv [csub $vp $vn] $vin]]
        lappend gains [db20 $gain "$where: outp - outn"]
        lappend core_gains [db20 [cabs [cdiv $vcore $vin]] "$where: xp - xn"]

        set zin [cdiv $vpad $ipad]
        lappend resistances [lindex $zin 0]
        set sum [cadd $zin [list $z0 0.0]]
        if {[cabs $sum] == 0.0} {
            error "$where: input impedance is -z0"
        }
        set s11 [cabs [cdiv [csub $zin [list $z0 0.0]] $sum]]
        if {$s11 < $s11_floor} {
            incr floored
            set s11 $s11_floor
        }
        lappend reflections [expr {20.0*log10($s11)}]

        lappend imbalances [expr {20.0*log10([cabs $vp]/[cabs $vn])}]
        lappend phase_errors [wrap_degrees [expr {[cdeg [cdiv $vp $vn]] - 180.0}]]
    }
    if {$floored} {
        note "$path: |S11| below the data resolution at $floored points, taken as [expr {20.0*log10($s11_floor)}] dB"
    }

    # Unwrap phase errors before the edges are interpolated
    set phase_errors [unwrap_degrees $phase_errors]
    set deviations {}
    foreach offset [band_values $freqs $phase_errors $band_low $band_high $path] {
        lappend deviations [expr {abs([wrap_degrees $offset])}]
    }
    set spreads {}
    foreach imbalance [band_values $freqs $imbalances $band_low $band_high $path] {
        lappend spreads [expr {abs($imbalance)}]
    }

    list \
        gain_min_db [band_min $freqs $gains $path] \
        gain_900m_db [spot_value $freqs $gains $path] \
        s11_max_db [band_max $freqs $reflections $path] \
        imbalance_max_db [tcl::mathfunc::max {*}$spreads] \
        phase_error_max_deg [tcl::mathfunc::max {*}$deviations] \
        core_gain_400m_db [interpolate $freqs $core_gains $band_low] \
        core_gain_1g4_db [interpolate $freqs $core_gains $band_high] \
        rin_min_ohm [band_min $freqs $resistances $path] \
        rin_max_ohm [band_max $freqs $resistances $path]
}

# List complex S11 per point
proc measure::s11_curve {dir {z0 50.0}} {
    set data [read_data [file join $dir ac.dat]]
    set reference [list $z0 0.0]
    set result {}
    foreach vpad [vector $data pad complex] ipad [vector $data ipad complex] {
        set zin [cdiv $vpad $ipad]
        lappend result [cdiv [csub $zin $reference] [cadd $zin $reference]]
    }
    list [scale $data frequency] $result
}

# Measure noise figure
proc measure::noise {dir args} {
    set options [options noise $args]
    set rs [dict get $options -rs]
    variable boltzmann
    variable source_kelvin

    set data [read_data [file join $dir noise.dat]]
    set path [dict get $data path]
    set freqs [scale $data frequency]
    require_increasing $freqs $path
    set densities [vector $data inoise_spectrum real]

    # Refer to the source at 290 K
    set source [expr {4.0*$boltzmann*$source_kelvin*$rs}]
    set figures {}
    foreach f $freqs density $densities {
        if {$density < 0.0} {
            error [format "%s at %g Hz: negative noise density %g" $path $f $density]
        }
        lappend figures [expr {10.0*log10(1.0 + $density*$density/$source)}]
    }

    list \
        nf_max_db [band_max $freqs $figures $path] \
        nf_900m_db [spot_value $freqs $figures $path]
}

# Read the name = value lines of a noise plot printed with print all
proc measure::read_print {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set values {}
    set lineno 0
    foreach line $lines {
        incr lineno
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S.*?)\s+=\s+(\S+)\s*$} $line -> name token] || ![number $token]} {
            error "$path line $lineno: expected 'name = number', got '[string trim $line]'"
        }
        set value [expr {double($token)}]
        if {![finite $value]} {
            error "$path line $lineno: number '$token' out of range"
        }
        dict lappend values $name $value
    }
    if {![dict size $values]} {
        error "$path: no values"
    }
    return $values
}

# Split output noise into devices, each with its parts in power
# A part is named as its device's total and an underscore, then the part's label.
proc measure::noise_devices {values path} {
    set names [lsort -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} \
        [lsearch -all -inline -glob [dict keys $values] onoise_*]]
    set names [lsearch -all -inline -not -exact $names onoise_spectrum]
    set devices {}
    foreach name $names {
        set stem ""
        set at 0
        while {[set at [string first _ $name $at]] >= 0} {
            set prefix [string range $name 0 $at-1]
            if {[dict exists $devices $prefix]} {
                set stem $prefix
                break
            }
            incr at
        }
        set power 0.0
        foreach value [dict get $values $name] {
            if {$value < 0.0} {
                error [format "%s: negative noise density %g in %s" $path $value $name]
            }
            set power [expr {$power + $value*$value}]
        }
        if {$stem eq ""} {
            if {[llength [dict get $values $name]] != 1} {
                error "$path: $name printed twice"
            }
            dict set devices $name [dict create total $power parts {}]
        } else {
            set label [string range $name [string length $stem]+1 end]
            dict with devices $stem {
                if {[dict exists $parts $label]} {
                    dict set parts $label [expr {[dict get $parts $label] + $power}]
                } else {
                    dict set parts $label $power
                }
            }
        }
    }
    if {![dict size $devices]} {
        error "$path: no device noise"
    }

    # Check that every device's parts add up to its total
    dict for {name device} $devices {
        set parts [dict get $device parts]
        if {![dict size $parts]} {
            dict set devices $name parts [dict create {} [dict get $device total]]
            continue
        }
        set sum [tcl::mathop::+ 0.0 {*}[dict values $parts]]
        set total [dict get $device total]
        if {abs($sum - $total) > 2e-3*$total + 1e-60} {
            error [format "%s: the parts of %s add up to %g V2/Hz, its total is %g V2/Hz" \
                $path $name $sum $total]
        }
    }
    return $devices
}

# Name a device by its path below xdut
proc measure::device_path {name} {
    set path [string range $name [string length onoise_] end]
    if {[regexp {^[a-z]\.(.+\..+)$} $path -> inner]} {
        set path $inner
    }
    if {[string match -nocase xdut.* $path]} {
        set path [string range $path 5 end]
    }
    return $path
}

# Measure the noise budget term by term at each spot, as excess_TERM_SPOT
proc measure::budget {dir args} {
    set options [options budget $args]
    variable budget_spots
    set figures {}
    foreach spot $budget_spots {
        lassign $spot suffix freq file
        set terms [budget_terms [file join $dir $file] [dict get $options -rs] $freq]
        dict for {term value} $terms {
            lappend figures excess_${term}_$suffix $value
        }
    }
    return $figures
}

# Share the noise listed at one frequency among the terms of the budget
proc measure::budget_terms {path rs spot} {
    variable boltzmann
    variable source_kelvin
    variable noise_terms
    variable noise_rest
    variable rf_devices
    variable rf_parts
    variable print_slack

    set values [read_print $path]
    foreach name {frequency inoise_spectrum onoise_spectrum} {
        if {![dict exists $values $name]} {
            error "$path: missing $name"
        }
        if {[llength [dict get $values $name]] != 1} {
            error "$path: $name holds [llength [dict get $values $name]] values, one frequency expected"
        }
    }
    set freq [dict get $values frequency]
    if {abs($freq - $spot) > $print_slack*$spot + 1e-6*$spot} {
        error [format "%s: noise listed at %g Hz, expected %g Hz" $path $freq $spot]
    }
    set input [dict get $values inoise_spectrum]
    set output [dict get $values onoise_spectrum]
    if {!($input > 0.0) || !($output > 0.0)} {
        error "$path: no input or output noise"
    }

    # Refer each power to the source at 290 K through |H|^2
    set source [expr {4.0*$boltzmann*$source_kelvin*$rs}]
    set excess [expr {$input*$input/$source}]
    set scale [expr {$input*$input/($output*$output*$source)}]

    # Give each part to the first row that takes it
    set devices [noise_devices $values $path]
    set terms {}
    foreach row $noise_terms {
        dict set terms [lindex $row 0] 0.0
    }
    dict set terms $noise_rest 0.0
    dict for {name device} $devices {
        set where [device_path $name]
        dict for {label power} [dict get $device parts] {
            set term $noise_rest
            foreach row $noise_terms {
                lassign $row row_term pattern parts
                if {![string match -nocase $pattern $where]} {
                    continue
                }
                set taken 0
                foreach part $parts {
                    if {[string match -nocase $part $label]} {
                        set taken 1
                        break
                    }
                }
                if {$taken} {
                    set term $row_term
                    break
                }
            }
            dict set terms $term [expr {[dict get $terms $term] + $power*$scale}]
        }
    }

    # Refuse a missing device, a core device under Magic's name and a netlist without rfmode
    set paths [lmap name [dict keys $devices] {device_path $name}]
    foreach name [dict keys $devices] {
        if {[regexp -nocase {^xcore\.x[0-9]+\.} [device_path $name]]} {
            error "$path: $name keeps Magic's instance name, so its noise would fall under\
                $noise_rest; name the extracted devices after the schematic (layout/restore_rfmode.tcl)"
        }
    }
    foreach row $noise_terms {
        lassign $row row_term pattern parts optional
        if {$optional ne "optional" && [lsearch -nocase -glob $paths $pattern] < 0} {
            error "$path: no device matches $pattern of term $row_term"
        }
    }
    foreach pattern $rf_devices {
        set found 0
        dict for {name device} $devices {
            if {![string match -nocase $pattern [device_path $name]]} {
                continue
            }
            incr found
            set parts [dict get $device parts]
            foreach part $rf_parts {
                if {![dict exists $parts $part] || !([dict get $parts $part] > 0.0)} {
                    error "$path: $name has no $part noise, so it lacks rfmode=1"
                }
            }
        }
        if {!$found} {
            error "$path: no RF device matches $pattern"
        }
    }

    # Check that the terms add up to F - 1
    set sum [tcl::mathop::+ 0.0 {*}[dict values $terms]]
    if {abs($sum - $excess) > 0.01*$excess} {
        error [format "%s: the terms add up to %.4g, F - 1 is %.4g" $path $sum $excess]
    }

    return $terms
}

# Check a linearized time grid
proc measure::require_uniform {times what} {
    set count [llength $times]
    set step [expr {([lindex $times end] - [lindex $times 0])/($count - 1)}]
    if {!($step > 0.0)} {
        error "$what: time record has no length"
    }
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {abs(($t - $previous) - $step) > 1e-3*$step + 2e-8*abs($t)} {
            error [format "%s: time grid not uniform near %g s, was linearize run?" $what $t]
        }
        set previous $t
    }
    return $step
}

# Find the start of the last whole periods
proc measure::period_window {times freq what} {
    set first [lindex $times 0]
    set last [lindex $times end]
    set period [expr {1.0/$freq}]
    set periods [expr {int(floor(($last - $first)/$period + 1e-6))}]
    if {$periods < 4} {
        error [format "%s: record holds %.3g periods of %g Hz, at least 4 needed" \
            $what [expr {($last - $first)/$period}] $freq]
    }
    set start [expr {$last - $periods*$period}]
    if {$start < $first} {
        set start $first
    }
    return $start
}

# Cut samples from start to stop, both ends interpolated
proc measure::segment {times values start {stop ""}} {
    if {$stop eq ""} {
        set stop [lindex $times end]
    }
    set cut_times [list $start]
    set cut_values [list [interpolate $times $values $start]]
    set i [lsearch -sorted -increasing -real -bisect $times $start]
    foreach t [lrange $times $i+1 end] value [lrange $values $i+1 end] {
        if {$t >= $stop} {
            break
        }
        if {$t > $start} {
            lappend cut_times $t
            lappend cut_values $value
        }
    }
    if {$stop > [lindex $cut_times end]} {
        lappend cut_times $stop
        lappend cut_values [interpolate $times $values $stop]
    }
    list $cut_times $cut_values
}

# Cut samples from start on, the first one interpolated at start
proc measure::tail {times values start} {
    segment $times $values $start
}

# Project on cos and sin for the fundamental amplitude
proc measure::fundamental {times values freq start} {
    lassign [tail $times $values $start] times values
    set omega [expr {2.0*acos(-1.0)*$freq}]
    set in_phase 0.0
    set quadrature 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    set c0 [expr {$v0*cos($omega*$t0)}]
    set s0 [expr {$v0*sin($omega*$t0)}]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set c1 [expr {$v1*cos($omega*$t1)}]
        set s1 [expr {$v1*sin($omega*$t1)}]
        set in_phase [expr {$in_phase + 0.5*($c0 + $c1)*($t1 - $t0)}]
        set quadrature [expr {$quadrature + 0.5*($s0 + $s1)*($t1 - $t0)}]
        set t0 $t1
        set c0 $c1
        set s0 $s1
    }
    set length [expr {[lindex $times end] - [lindex $times 0]}]
    expr {2.0*hypot($in_phase, $quadrature)/$length}
}

# Average over time from start on
proc measure::mean {times values start} {
    lassign [tail $times $values $start] times values
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5*($v0 + $v1)*($t1 - $t0)}]
    }
    set length [expr {[lindex $times end] - [lindex $times 0]}]
    if {!($length > 0.0)} {
        error "no time span to average over"
    }
    expr {$sum/$length}
}

proc measure::difference {positives negatives} {
    lmap p $positives n $negatives {expr {$p - $n}}
}

proc measure::difference_complex {positives negatives} {
    lmap p $positives n $negatives {csub $p $n}
}

# Measure tone gain and how long the bias had settled before it
proc measure::tone {dir args} {
    set options [options tone $args]
    set freq [dict get $options -freq]
    set band [dict get $options -band]
    set hold [dict get $options -hold]

    set data [read_data [file join $dir tone.dat]]
    set path [dict get $data path]
    set times [scale $data time]
    set outputs [difference [vector $data outp real] [vector $data outn real]]
    set inputs [vector $data in real]
    require_uniform $times $path

    # Find when VBP and XCM last entered their bands before the tone window
    # The record must span the hold, so that a margin short of it is a measured one.
    set bias [read_data [file join $dir bias.dat]]
    set bias_path [dict get $bias path]
    set bias_times [scale $bias time]
    set bias_end [lindex $bias_times end]
    if {$bias_end > [lindex $times 0] + 1e-9*$hold} {
        error [format "%s: record ends at %g s, after the tone window starts at %g s" \
            $bias_path $bias_end [lindex $times 0]]
    }
    if {$bias_end - [lindex $bias_times 0] < $hold*(1.0 - 1e-9)} {
        error [format "%s: record of %g s, shorter than the %g s that the bias must hold" \
            $bias_path [expr {$bias_end - [lindex $bias_times 0]}] $hold]
    }
    set margin {}
    foreach name {vbp xcm} {
        set settled [settle_time $bias_times [vector $bias $name real] $band]
        set held [expr {$bias_end - $settled}]
        if {$margin eq "" || $held < $margin} {
            set margin $held
        }
    }

    set start [period_window $times $freq $path]
    set output [fundamental $times $outputs $freq $start]
    set input [fundamental $times $inputs $freq $start]
    if {$input == 0.0} {
        error [format "%s: no %g Hz tone on in" $path $freq]
    }
    list \
        gain_db [db20 [expr {$output/$input}] [format "%s: %g Hz tone on outp - outn" $path $freq]] \
        bias_settled_us [expr {1e6*$margin}]
}

# Read compression.idx, one record a line
proc measure::read_index {dir} {
    set path [file join $dir compression.idx]
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set records {}
    set lineno 0
    foreach line $lines {
        incr lineno
        set tokens [regexp -all -inline {\S+} $line]
        if {![llength $tokens]} {
            continue
        }
        if {[llength $tokens] != 1} {
            error "$path line $lineno: expected one record file, got '[string trim $line]'"
        }
        set record [file join $dir [lindex $tokens 0]]
        if {$record in $records} {
            error "$path line $lineno: [lindex $tokens 0] listed twice"
        }
        lappend records $record
    }
    if {[llength $records] < 2} {
        error "$path: [llength $records] records, at least 2 needed"
    }
    return $records
}

# Measure power, gain and mean common mode of one level
# The record ends in two windows of equal whole periods. Their gains must
# agree within the settling tolerance, and the later one is reported.
proc measure::compression_point {path freq rs settle} {
    set data [read_data $path]
    set times [scale $data time]
    set outputs [difference [vector $data outp real] [vector $data outn real]]
    set sources [vector $data emf real]
    set commons [vector $data xcm real]
    require_uniform $times $path

    # Split the last whole periods in two
    set start [period_window $times $freq $path]
    set last [lindex $times end]
    set period [expr {1.0/$freq}]
    set half [expr {int(floor(($last - $start)/$period + 1e-6))/2}]
    if {$half < 4} {
        error [format "%s: record holds %d whole periods, two windows of at least 4 needed" \
            $path [expr {int(floor(($last - $start)/$period + 1e-6))}]]
    }
    set middle [expr {$last - $half*$period}]
    set early [expr {$middle - $half*$period}]

    set gains {}
    foreach from [list $early $middle] to [list $middle $last] {
        lassign [segment $times $outputs $from $to] window_times window_outputs
        lassign [segment $times $sources $from $to] window_times window_sources
        set output [fundamental $window_times $window_outputs $freq $from]
        set source [fundamental $window_times $window_sources $freq $from]
        if {$source == 0.0} {
            error [format "%s: no %g Hz tone on emf" $path $freq]
        }
        lappend gains [db20 [expr {$output/$source}] [format "%s: %g Hz tone on outp - outn" $path $freq]]
    }
    set power [expr {10.0*log10($source*$source/(8.0*$rs)/1e-3)}]
    lassign $gains settling gain
    if {abs($gain - $settling) > $settle} {
        error [format "%s: gain moves %.3g dB between the last two windows at %.2f dBm, more than %g dB, so the level has not settled" \
            $path [expr {$gain - $settling}] $power $settle]
    }
    list $power $gain [mean $times $commons $middle]
}

# Measure every level, lowest power first
proc measure::compression_sweep {dir freq rs settle} {
    set levels {}
    foreach record [read_index $dir] {
        lappend levels [list {*}[compression_point $record $freq $rs $settle] $record]
    }
    set levels [lsort -real -index 0 $levels]
    set previous {}
    foreach level $levels {
        if {[llength $previous] && [lindex $level 0] - [lindex $previous 0] < 1e-3} {
            error [format "%s and %s: both at %.3f dBm" \
                [lindex $previous 3] [lindex $level 3] [lindex $level 0]]
        }
        set previous $level
    }
    return $levels
}

# Measure compression over a power sweep
proc measure::compression {dir args} {
    set options [options compression $args]
    set levels [compression_sweep $dir [dict get $options -freq] \
        [dict get $options -rs] [dict get $options -settle]]
    set powers [lmap level $levels {lindex $level 0}]
    set gains [lmap level $levels {lindex $level 1}]
    set commons [lmap level $levels {lindex $level 2}]
    set reference [lindex $gains 0]

    # Find the first 1 dB fall, between two levels
    # P1dB is read only between levels, so a sweep that ends before the gain has fallen
    # 1 dB gives no figure: a bound past the last level would read as the real point.
    set target [expr {$reference - 1.0}]
    set p1db {}
    for {set i 1} {$i < [llength $powers]} {incr i} {
        set gain [lindex $gains $i]
        if {$gain <= $target} {
            set p0 [lindex $powers $i-1]
            set g0 [lindex $gains $i-1]
            set p1db [expr {$p0 + ($target - $g0)*([lindex $powers $i] - $p0)/($gain - $g0)}]
            break
        }
    }
    if {$p1db eq ""} {
        error [format "%s: the gain never falls 1 dB under its %.2f dBm value; it is %.2f dB down at the last level, %.2f dBm, so the sweep must reach higher levels" \
            [file join $dir compression.idx] [lindex $powers 0] \
            [expr {$reference - [lindex $gains end]}] [lindex $powers end]]
    }

    # Find the largest rise
    set expansion 0.0
    foreach gain $gains {
        set expansion [expr {max($expansion, $gain - $reference)}]
    }

    # Measure the common-mode shift at -25 dBm
    set nearest 0
    for {set i 1} {$i < [llength $powers]} {incr i} {
        if {abs([lindex $powers $i] + 25.0) < abs([lindex $powers $nearest] + 25.0)} {
            set nearest $i
        }
    }
    if {abs([lindex $powers $nearest] + 25.0) > 0.5} {
        error "[file join $dir compression.idx]: no level within 0.5 dB of -25 dBm"
    }
    set shift [expr {1000.0*([lindex $commons $nearest] - [lindex $commons 0])}]

    list p1db_dbm $p1db expansion_max_db $expansion xcm_shift_mv $shift
}

# Combine a double injection into the return ratio
proc measure::loop_ratio {dir {voltage_file loop_v.dat} {current_file loop_i.dat}} {
    set voltage [read_data [file join $dir $voltage_file]]
    set current [read_data [file join $dir $current_file]]
    set freqs [scale $voltage frequency]
    set path [dict get $voltage path]
    require_increasing $freqs $path

    # Match the two sweeps
    set other [scale $current frequency]
    set other_path [dict get $current path]
    if {[llength $other] != [llength $freqs]} {
        error "$other_path: [llength $other] frequencies, $path has [llength $freqs]"
    }
    foreach f $freqs g $other {
        if {abs($f - $g) > 1e-8*abs($f)} {
            error [format "%s: frequency %g where %s has %g" $other_path $g $path $f]
        }
    }

    set ratios {}
    foreach f $freqs va [vector $voltage va complex] vb [vector $voltage vb complex] \
            ia [vector $current ia complex] ib [vector $current ib complex] {
        if {[cabs $vb] == 0.0 || [cabs $ib] == 0.0} {
            error [format "%s at %g Hz: vb or ib is zero" $dir $f]
        }
        set tv [cdiv [csub {0.0 0.0} $va] $vb]
        set ti [cdiv $ia $ib]
        set denominator [cadd [cadd $tv $ti] {2.0 0.0}]
        if {[cabs $denominator] == 0.0} {
            error [format "%s at %g Hz: Tv + Ti + 2 is zero" $dir $f]
        }
        lappend ratios [cdiv [csub [cmul $tv $ti] {1.0 0.0}] $denominator]
    }
    list $freqs $ratios
}

# Measure loop gain magnitude
proc measure::loopgain {dir args} {
    set options [options loopgain $args]
    lassign [loop_ratio $dir] freqs ratios
    set magnitudes [lmap ratio $ratios {cabs $ratio}]
    set within [band_values $freqs $magnitudes [dict get $options -fmin] [dict get $options -fmax] $dir]
    list \
        loop_gain_max [tcl::mathfunc::max {*}$within] \
        loop_gain_900m [spot_value $freqs $magnitudes $dir]
}

# Measure phase margin
# The margin is a verdict only where the circuit is stable with the
# common-mode loop open. The DF loop stays closed there, so its loop gain
# must stay below one at every frequency.
proc measure::cmloop {dir args} {
    set options [options cmloop $args]
    lassign [loop_ratio $dir df_v.dat df_i.dat] df_freqs df_ratios
    set df_magnitudes [lmap ratio $df_ratios {cabs $ratio}]
    set df_within [band_values $df_freqs $df_magnitudes \
        [dict get $options -fmin] [dict get $options -fmax] [file join $dir df_v.dat]]
    set df_max [tcl::mathfunc::max {*}$df_within]
    if {$df_max >= 1.0} {
        set peak [lsearch -exact -real $df_magnitudes $df_max]
        set where [expr {$peak >= 0 ? [format " near %g Hz" [lindex $df_freqs $peak]] : ""}]
        error [format "%s: DF loop gain reaches %.4g%s, so the common-mode margin is no verdict" \
            $dir $df_max $where]
    }
    lassign [loop_ratio $dir] freqs ratios

    # Unwrap from a start in (-270, 90]
    set phases [lmap ratio $ratios {cdeg $ratio}]
    if {[lindex $phases 0] > 90.0} {
        lset phases 0 [expr {[lindex $phases 0] - 360.0}]
    }
    set phases [unwrap_degrees $phases]
    set levels {}
    foreach ratio $ratios f $freqs {
        lappend levels [db20 [cabs $ratio] [format "%s at %g Hz: loop gain" $dir $f]]
    }

    # Find the first fall through unity
    set crossing {}
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        if {[lindex $levels $i-1] >= 0.0 && [lindex $levels $i] < 0.0} {
            set crossing $i
            break
        }
    }
    if {$crossing eq ""} {
        error "$dir: |T| never falls through 1"
    }

    # Interpolate in log frequency
    set l0 [lindex $levels $crossing-1]
    set l1 [lindex $levels $crossing]
    set f0 [lindex $freqs $crossing-1]
    set f1 [lindex $freqs $crossing]
    set fraction [expr {$l0/($l0 - $l1)}]
    if {$f0 > 0.0} {
        set unity [expr {exp(log($f0) + $fraction*(log($f1) - log($f0)))}]
    } else {
        set unity [expr {$f0 + $fraction*($f1 - $f0)}]
    }
    set phase0 [lindex $phases $crossing-1]
    set phase [expr {$phase0 + $fraction*([lindex $phases $crossing] - $phase0)}]

    list \
        phase_margin_deg [expr {180.0 + $phase}] \
        unity_mhz [expr {$unity/1e6}] \
        loop_gain_dc_db [lindex $levels 0] \
        df_loop_gain_max $df_max
}

# Find where the phase of a gate over its drive last falls through 45 degrees below fmax
# RF3 and RF4 return to VBP, which the common-mode loop moves, so below a few tens of MHz
# the gate follows that path and its phase can wander. Far above the band the outputs
# fade and the gates follow their wiring instead. The corner is therefore searched from
# fmax down, with the phase unwrapped from its value there.
proc measure::phase_corner {data freqs gate drive fmax} {
    set path [dict get $data path]
    set what "$path: phase of $gate/$drive"
    set phases {}
    foreach f $freqs vdrive [vector $data $drive complex] vgate [vector $data $gate complex] {
        foreach {name value} [list $drive $vdrive $gate $vgate] {
            if {[cabs $value] == 0.0} {
                error [format "%s at %g Hz: %s is zero" $path $f $name]
            }
        }
        lappend phases [cdeg [cdiv $vgate $vdrive]]
    }
    set phases [lreverse [unwrap_degrees [lreverse $phases]]]

    # Cut the sweep at fmax
    set top [interpolate $freqs $phases $fmax]
    set kept_freqs {}
    set kept_phases {}
    foreach f $freqs phase $phases {
        if {$f < $fmax} {
            lappend kept_freqs $f
            lappend kept_phases $phase
        }
    }
    lappend kept_freqs $fmax
    lappend kept_phases $top

    # Refuse a corner at or above fmax
    if {$top >= 45.0} {
        error [format "%s is still %.2f degrees at %g Hz" $what $top $fmax]
    }

    # Walk down to the crossing and interpolate in log frequency
    for {set i [expr {[llength $kept_freqs] - 2}]} {$i >= 0} {incr i -1} {
        set p0 [lindex $kept_phases $i]
        if {$p0 >= 45.0} {
            set p1 [lindex $kept_phases $i+1]
            set f0 [lindex $kept_freqs $i]
            set f1 [lindex $kept_freqs $i+1]
            set fraction [expr {($p0 - 45.0)/($p0 - $p1)}]
            return [expr {exp(log($f0) + $fraction*(log($f1) - log($f0)))}]
        }
    }
    error [format "%s stays under 45 degrees down to %g Hz, so the corner lies at or below the sweep start" \
        $what [lindex $freqs 0]]
}

# Measure the high-pass corner of each load's gate
proc measure::coupling {dir args} {
    variable print_slack
    set options [options coupling $args]
    set fmax [dict get $options -fmax]
    set data [read_data [file join $dir coupling.dat]]
    set path [dict get $data path]
    set freqs [scale $data frequency]
    require_increasing $freqs $path
    if {!([lindex $freqs 0] > 0.0)} {
        error [format "%s: sweep starts at %g Hz, which has no logarithm" $path [lindex $freqs 0]]
    }
    if {[lindex $freqs end] < $fmax*(1.0 - $print_slack) || [lindex $freqs 0] >= $fmax} {
        error [format "%s: data from %g to %g Hz do not reach %g Hz" $path [lindex $freqs 0] [lindex $freqs end] $fmax]
    }
    list \
        corner_m3_mhz [expr {[phase_corner $data $freqs g3 xn $fmax]/1e6}] \
        corner_m4_mhz [expr {[phase_corner $data $freqs g4 xp $fmax]/1e6}]
}

# Find the first time a curve reaches a level from below
proc measure::first_reach {times values level what} {
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    if {$previous >= $level} {
        return $previous_time
    }
    foreach t [lrange $times 1 end] value [lrange $values 1 end] {
        if {$value >= $level} {
            return [expr {$previous_time + ($level - $previous)*($t - $previous_time)/($value - $previous)}]
        }
        set previous_time $t
        set previous $value
    }
    error [format "%s never reaches %g" $what $level]
}

# Find when a curve last enters a band around its last value
proc measure::settle_time {times values band} {
    set final [lindex $values end]
    set i [expr {[llength $values] - 1}]
    while {$i >= 0 && abs([lindex $values $i] - $final) <= $band} {
        incr i -1
    }
    if {$i < 0} {
        return [lindex $times 0]
    }
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    expr {$t0 + ($edge - $v0)*($t1 - $t0)/($v1 - $v0)}
}

# Slide a window that starts on each sample, with deques for the extremes
proc measure::forward_swing {times values span} {
    set count [llength $times]
    set last [lindex $times end]
    set best 0.0
    set upper_head 0
    set upper_tail 0
    set lower_head 0
    set lower_tail 0
    set next 0
    for {set i 0} {$i < $count} {incr i} {
        set edge [expr {[lindex $times $i] + $span}]
        if {$edge > $last} {
            break
        }

        # Take in the samples up to the far edge
        while {$next < $count && [lindex $times $next] <= $edge} {
            set value [lindex $values $next]
            while {$upper_tail > $upper_head && $upper_value([expr {$upper_tail - 1}]) <= $value} {
                incr upper_tail -1
            }
            set upper_index($upper_tail) $next
            set upper_value($upper_tail) $value
            incr upper_tail
            while {$lower_tail > $lower_head && $lower_value([expr {$lower_tail - 1}]) >= $value} {
                incr lower_tail -1
            }
            set lower_index($lower_tail) $next
            set lower_value($lower_tail) $value
            incr lower_tail
            incr next
        }

        # Let go of the samples before the near edge
        while {$upper_index($upper_head) < $i} {
            incr upper_head
        }
        while {$lower_index($lower_head) < $i} {
            incr lower_head
        }

        # Add the far edge, between samples
        set high $upper_value($upper_head)
        set low $lower_value($lower_head)
        if {$next < $count} {
            set t0 [lindex $times $next-1]
            set t1 [lindex $times $next]
            set v0 [lindex $values $next-1]
            set v1 [lindex $values $next]
            set far [expr {$v0 + ($v1 - $v0)*($edge - $t0)/($t1 - $t0)}]
            set high [expr {max($high, $far)}]
            set low [expr {min($low, $far)}]
        }
        set best [expr {max($best, $high - $low)}]
    }
    return $best
}

# Find the largest peak-to-peak in any window of a span from start on
# The swing of a piecewise-linear curve is convex in the window position
# between samples, so windows with one edge on a sample find the largest.
proc measure::window_swing {times values start span what} {
    lassign [tail $times $values $start] times values
    set length [expr {[lindex $times end] - [lindex $times 0]}]
    if {$length < $span} {
        error [format "%s: %g s of record from %g s, shorter than the %g s window" \
            $what $length $start $span]
    }
    set reversed [lmap t [lreverse $times] {expr {-$t}}]
    expr {max([forward_swing $times $values $span], \
        [forward_swing $reversed [lreverse $values] $span])}
}

# Measure the supply ramp and the bias it ends in
proc measure::startup {dir args} {
    set options [options startup $args]
    set window [dict get $options -window]
    set span [dict get $options -span]
    set rise [dict get $options -rise]
    set band [dict get $options -band]

    set data [read_data [file join $dir startup.dat]]
    set path [dict get $data path]
    set times [scale $data time]
    set outputs [difference [vector $data outp real] [vector $data outn real]]
    set pair [difference [vector $data xp real] [vector $data xn real]]
    set commons [vector $data xcm real]
    set supplies [vector $data vdd real]
    set powers [lmap voltage $supplies current [vector $data ichip real] {
        expr {$voltage*$current}
    }]
    set ends {}
    foreach name {xp xn vbp vgcg in vdd vt3 vt4 im3 ir3 im4 ir4} {
        dict set ends $name [lindex [vector $data $name real] end]
    }
    dict set ends xcm [lindex $commons end]

    # Keep the last window
    set first [lindex $times 0]
    set start [expr {[lindex $times end] - $window}]
    if {$start < $first - 1e-9*$window} {
        error [format "%s: record of %g s is shorter than the %g s window" \
            $path [expr {[lindex $times end] - $first}] $window]
    }
    set start [expr {max($start, $first)}]
    lassign [tail $times $outputs $start] window_times window_outputs
    set swing [expr {[tcl::mathfunc::max {*}$window_outputs] - [tcl::mathfunc::min {*}$window_outputs]}]

    # Judge XP - XN from the end of the ramp
    set supply [dict get $ends vdd]
    if {!($supply > 0.0)} {
        error [format "%s: VDD ends at %g V" $path $supply]
    }
    set ramp_end [first_reach $times $supplies [expr {$rise*$supply}] "$path: VDD"]
    set pair_swing [window_swing $times $pair $ramp_end $span "$path: XP - XN"]

    # Judge XCM once VBP has settled, which must happen before the last window
    set settled [settle_time $times [vector $data vbp real] $band]
    if {$settled > $start} {
        error [format "%s: VBP last enters %g V of its final value at %g s, after the last window starts at %g s" \
            $path $band $settled $start]
    }
    set common_swing [window_swing $times $commons $settled $span "$path: XCM"]

    # Compare each load's drop with its overdrive
    # A load whose |Vgs| stays under its |Vt| is cut off and has no triode ratio, so its
    # ratio is left out; the other figures of the run still print.
    set gate_drive [expr {$supply - [dict get $ends vbp]}]
    set ratios {}
    foreach load {3 4} node {xp xn} {
        set overdrive [expr {$gate_drive - abs([dict get $ends vt$load])}]
        if {$overdrive > 0.0} {
            lappend ratios load${load}_ratio [expr {($supply - [dict get $ends $node])/$overdrive}]
        }
    }

    # Give each PMOS load's share of its node's current, against the rppd beside it
    # Both currents flow from VDD into the node, as the bench's copies of the loads read them.
    set shares {}
    foreach load {3 4} {
        set pmos [dict get $ends im$load]
        set bar [dict get $ends ir$load]
        if {$pmos < 0.0 || $bar < 0.0 || !($pmos + $bar > 0.0)} {
            error [format "%s: load %d ends with %g A in M%d and %g A in R%d, no current from VDD into its node" \
                $path $load $pmos $load $bar $load]
        }
        lappend shares [expr {$pmos/($pmos + $bar)}]
    }

    list \
        quiet_pp_mv [expr {1000.0*$swing}] \
        power_mw [expr {1000.0*[mean $times $powers $start]}] \
        xpxn_window_pp_mv [expr {1000.0*$pair_swing}] \
        xcm_window_pp_mv [expr {1000.0*$common_swing}] \
        vbp_v [dict get $ends vbp] \
        vgcg_v [dict get $ends vgcg] \
        in_v [dict get $ends in] \
        xcm_v [dict get $ends xcm] \
        {*}$ratios \
        load3_share [lindex $shares 0] \
        load4_share [lindex $shares 1]
}

# Run one kind from the command line
proc measure::main {arguments} {
    variable defaults
    set kinds [join [dict keys $defaults] ", "]
    if {![llength $arguments]} {
        error "usage: measure.tcl KIND ?-dir DIR? ?options?, KIND one of $kinds"
    }
    set kind [lindex $arguments 0]
    if {![dict exists $defaults $kind]} {
        error "unknown kind '$kind', expected one of $kinds"
    }

    # Split off the data folder
    set dir ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    }
    set rest [lrange $arguments 1 end]
    set options {}
    for {set i 0} {$i < [llength $rest]} {incr i} {
        set option [lindex $rest $i]
        if {$option eq "-dir"} {
            if {$i + 1 >= [llength $rest]} {
                error "option -dir has no value"
            }
            set dir [lindex $rest [incr i]]
        } else {
            lappend options $option
        }
    }
    if {$dir eq ""} {
        error "no data folder: give -dir DIR or set SIGNOFF_DIR"
    }
    if {![file isdirectory $dir]} {
        error "data folder $dir does not exist"
    }

    # Measure everything before printing anything
    set figures [$kind $dir {*}$options]
    set lines {}
    foreach {name value} $figures {
        if {![finite $value]} {
            error "$name came out as $value"
        }
        lappend lines "$name = [format %.6g $value]"
    }
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $::argv} message]} {
        puts stderr "measure [lindex $::argv 0]: $message"
        exit 1
    }
    exit 0
}
