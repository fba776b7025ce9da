# Pribal model bench

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable reference_hz 900e6
    variable band_low 400e6
    variable band_high 1.4e9
    variable source_ohm 50.0
    variable boltzmann 1.380649e-23
    variable source_kelvin 290.0

    # The short compression run's levels, dwells and step are in benches/model_compression.spice,
    # whose records may differ by up to settle_db between their two windows
    variable settle_db 0.1

    # Model sample period, and the tone runs through it
    variable sample_s 10e-12
    variable tone_settle_s 0.25e-6
    variable tone_record_s 0.2e-6

    # The limiter is soft, so the small-signal tone sits 20 dB under the compression reference
    variable tone_dbm -60.0
    variable reference_dbm -40.0
    variable band_points 11

    # Ratio of CS to CG transconductance in the design
    variable cs_ratio 2.0

    # Noise run of the model, cut into Hann-windowed segments
    variable noise_record_s 2e-6
    variable noise_segment_s 40e-9
    variable noise_span_hz 100e6
    variable seed 7
}

proc model::say {message} {
    puts stderr "model: $message"
    flush stderr
}

# Read the run's settings from signoff
proc model::settings {} {
    set result {}
    foreach {key name} {dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST corner SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; signoff runs this bench"
        }
        dict set result $key $::env($name)
    }
    if {![file isdirectory [dict get $result dir]]} {
        error "run folder [dict get $result dir] does not exist"
    }
    foreach key {header netlist} {
        if {![file isfile [dict get $result $key]]} {
            error "missing file [dict get $result $key]"
        }
    }
    return $result
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model::read_file {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Give ngspice the kit's models and one thread
proc model::spiceinit {dir} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set text "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $name.osdi]
        if {![file isfile $path]} {
            error "missing model $path"
        }
        append text "osdi '$path'\n"
    }
    # The decks include design/pribal.spice and benches/fixture.spice from the project root
    variable root
    append text "setcs sourcepath = ( \$sourcepath '$root' )\n"
    write_file [file join $dir .spiceinit] $text
}

# Peak source EMF for an available power
proc model::emf_peak {dbm} {
    variable source_ohm
    expr {sqrt(8.0*$source_ohm*1e-3*pow(10.0, $dbm/10.0))}
}

# Run one deck and refuse a log with an error in it
proc model::ngspice {dir deck outputs} {
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set text [read_file [file join $dir $log]]
    if {$status} {
        error "ngspice failed on $deck, see [file join $dir $log]"
    }
    foreach pattern {{(?im)^\s*error\M.*$} {(?i)timestep too small.*$} {(?i)simulation\(s\) aborted.*$}
            {(?i)doAnalyses:.*$} {(?i)no such vector.*$} {(?i)could not find.*$}} {
        if {[regexp $pattern $text line]} {
            error "ngspice on $deck: [string trim $line], see [file join $dir $log]"
        }
    }
    foreach output $outputs {
        set path [file join $dir $output]
        if {![file isfile $path] || [file size $path] == 0} {
            error "ngspice on $deck wrote no $output, see [file join $dir $log]"
        }
    }
}

# Run the block simulations from the plain decks model_ac.spice and model_compression.spice,
# copied into the run folder beside the corner's header and cells
proc model::simulate {settings} {
    variable root
    set dir [dict get $settings dir]
    spiceinit $dir
    foreach folder {high low compression} {
        file delete -force [file join $dir $folder]
        file mkdir [file join $dir $folder]
    }
    foreach {key name} {header header.spice netlist cells.spice} {
        set target [file join $dir $name]
        if {[file normalize [dict get $settings $key]] ne [file normalize $target]} {
            file copy -force [dict get $settings $key] $target
        }
    }
    foreach {deck outputs} {
            model_ac.spice {high/noise.dat high/ac.dat low/ac.dat}
            model_compression.spice {compression/compression.idx}} {
        file copy -force [file join $root benches $deck] [file join $dir $deck]
        set start [clock milliseconds]
        say "ngspice $deck"
        ngspice $dir $deck $outputs
        say [format "ngspice %s took %.1f s" $deck [expr {([clock milliseconds] - $start)/1000.0}]]
    }
    foreach record [split [string trim [read_file [file join $dir compression compression.idx]]] \n] {
        set path [file join $dir compression $record]
        if {![file isfile $path] || [file size $path] == 0} {
            error "model_compression.spice wrote no $record, see [file join $dir model_compression.log]"
        }
    }
}

# Minimise a cost over a few variables by the simplex method, for a fixed count of steps
proc model::minimize {cost start spans {iterations 400}} {
    set count [llength $start]
    set points [list $start]
    for {set i 0} {$i < $count} {incr i} {
        set point $start
        lset point $i [expr {[lindex $start $i] + [lindex $spans $i]}]
        lappend points $point
    }
    set values [lmap point $points {{*}$cost $point}]

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # Order the vertices, best first
        set order [lsort -real -indices $values]
        set points [lmap i $order {lindex $points $i}]
        set values [lmap i $order {lindex $values $i}]
        set best [lindex $values 0]
        set worst [lindex $values end]
        set second [lindex $values end-1]

        # Reflect the worst vertex through the centroid of the others
        set centroid {}
        for {set i 0} {$i < $count} {incr i} {
            set sum 0.0
            foreach point [lrange $points 0 end-1] {
                set sum [expr {$sum + [lindex $point $i]}]
            }
            lappend centroid [expr {$sum/$count}]
        }
        set far [lindex $points end]
        set reflected [lmap c $centroid w $far {expr {2.0*$c - $w}}]
        set reflected_value [{*}$cost $reflected]

        if {$reflected_value < $best} {
            set expanded [lmap c $centroid w $far {expr {3.0*$c - 2.0*$w}}]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < $second} {
            lset points end $reflected
            lset values end $reflected_value
        } else {
            set contracted [lmap c $centroid w $far {expr {0.5*($c + $w)}}]
            set contracted_value [{*}$cost $contracted]
            if {$contracted_value < $worst} {
                lset points end $contracted
                lset values end $contracted_value
            } else {
                # Shrink toward the best vertex
                set anchor [lindex $points 0]
                for {set k 1} {$k <= $count} {incr k} {
                    set point [lmap a $anchor p [lindex $points $k] {expr {0.5*($a + $p)}}]
                    lset points $k $point
                    lset values $k [{*}$cost $point]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    list [lindex $points $best] [lindex $values $best]
}

# Response of one section (num_s s + num_0) / (den_s s + den_0) at a frequency
proc model::section {freq num_s num_0 den_s den_0} {
    set w [expr {2.0*acos(-1.0)*$freq}]
    measure::cdiv [list $num_0 [expr {$num_s*$w}]] [list $den_0 [expr {$den_s*$w}]]
}

# Sections of the model equations, as {num_s num_0 den_s den_0} in the model's order
proc model::sections {params} {
    set two_pi [expr {2.0*acos(-1.0)}]
    dict with params {
        set w_cin [expr {$two_pi*$cin_hz}]
        set w_df [expr {$two_pi*$df_hz}]
        list \
            cin [list 1.0 [expr {$w_cin/(1.0 + $cs_ratio)}] 1.0 $w_cin] \
            df [list 1.0 $w_df 1.0 [expr {$w_df/(1.0 - $df_loop)}]] \
            core_pole [list 0.0 1.0 [expr {1.0/($two_pi*$core_pole_hz)}] 1.0] \
            follower [list 1.0 0.0 1.0 [expr {$two_pi*$follower_hz}]] \
            port_pole [list 0.0 1.0 [expr {1.0/($two_pi*$port_pole_hz)}] 1.0]
    }
}

# Complex small-signal response of some sections, times a gain
proc model::response {params names gain freq} {
    set result [list $gain 0.0]
    set all [sections $params]
    foreach name $names {
        set result [measure::cmul $result [section $freq {*}[dict get $all $name]]]
    }
    return $result
}

# Differential gain of the whole model in dB
proc model::gain_db {params freq {state high}} {
    set gain [expr {pow(10.0, [dict get $params gain_${state}_db]/20.0)}]
    measure::db20 [measure::cabs [response $params {cin df core_pole follower port_pole} $gain $freq]] \
        "model response at $freq Hz"
}

# Map unbounded fit variables onto positive and bounded values
proc model::positive {x} {
    expr {exp(min(max($x, -700.0), 700.0))}
}

proc model::bounded {x low high} {
    expr {$low + ($high - $low)/(1.0 + exp(-min(max($x, -700.0), 700.0)))}
}

proc model::unbound {value low high} {
    set share [expr {($value - $low)/($high - $low)}]
    expr {log($share/(1.0 - $share))}
}

# Squared dB error of a fit against measured complex ratios
proc model::misfit {freqs ratios weights params names gain} {
    set sum 0.0
    foreach f $freqs ratio $ratios weight $weights {
        set fitted [measure::cabs [response $params $names $gain $f]]
        set error [expr {20.0*log10($fitted/[measure::cabs $ratio])}]
        set sum [expr {$sum + $weight*$error*$error}]
    }
    return $sum
}

# Weigh the band 25 times the rest, and leave out what lies beyond twice its top
proc model::weights {freqs} {
    variable band_low
    variable band_high
    lmap f $freqs {
        expr {$f > 2.0*$band_high ? 0.0 : ($f >= $band_low && $f <= $band_high ? 25.0 : 1.0)}
    }
}

# Corner of a first-order high-pass a s / (s + w) through a coupling network
# VBP and VBCS follow the signal at low frequency, so the fit starts where the network's
# gain is lowest and ends at the top of the band.
proc model::fit_highpass {freqs ratios what} {
    variable band_high
    set magnitudes [lmap ratio $ratios {measure::cabs $ratio}]
    set lowest [lsearch -exact -real $magnitudes [tcl::mathfunc::min {*}$magnitudes]]
    lassign [within $freqs $ratios [lindex $freqs $lowest] $band_high] freqs ratios
    if {[llength $freqs] < 4} {
        error "$what: [llength $freqs] points between its lowest gain and the band top, at least 4 needed"
    }
    set plateau [tcl::mathfunc::max {*}[lmap ratio $ratios {measure::cabs $ratio}]]
    set guess [lindex $freqs end]
    foreach f $freqs ratio $ratios {
        if {[measure::cabs $ratio] >= $plateau/sqrt(2.0)} {
            set guess $f
            break
        }
    }
    set cost [list apply {{freqs ratios x} {
        lassign $x log_gain log_corner
        set sum 0.0
        set corner [model::positive $log_corner]
        set gain [model::positive $log_gain]
        foreach f $freqs ratio $ratios {
            set fitted [expr {$gain*$f/hypot($f, $corner)}]
            set error [expr {20.0*log10($fitted/[measure::cabs $ratio])}]
            set sum [expr {$sum + $error*$error}]
        }
        return $sum
    }} $freqs $ratios]
    lassign [minimize $cost [list [expr {log($plateau)}] [expr {log($guess)}]] {0.2 1.0}] best
    list [positive [lindex $best 0]] [positive [lindex $best 1]]
}

# Core from IN to XP - XN: gain, depth of the DF shelf and the output pole
# The CIN shelf lies under 1 MHz, where the bias filters on VBCS and VBP act too, so its
# depth stays at the design's n and the fit starts at 1 MHz. The simplex restarts once from
# its best point because a first pass can stall with the DF shelf flattened out.
proc model::fit_core {freqs ratios params} {
    lassign [within $freqs $ratios 1e6 inf] freqs ratios
    set weights [weights $freqs]
    set plateau [tcl::mathfunc::max {*}[lmap ratio $ratios {measure::cabs $ratio}]]
    set cost [list apply {{freqs ratios weights params x} {
        lassign $x log_gain logit_loop log_pole
        dict set params df_loop [model::bounded $logit_loop 0.0 0.9]
        dict set params core_pole_hz [model::positive $log_pole]
        model::misfit $freqs $ratios $weights $params {cin df core_pole} [model::positive $log_gain]
    }} $freqs $ratios $weights $params]
    set start [list [expr {log($plateau)}] [unbound 0.2 0.0 0.9] [expr {log(2e9)}]]
    lassign [minimize $cost $start {0.2 1.0 0.5}] best
    lassign [minimize $cost $best {0.1 0.5 0.2}] best
    lassign $best log_gain logit_loop log_pole
    dict create \
        gain [positive $log_gain] \
        df_loop [bounded $logit_loop 0.0 0.9] \
        core_pole_hz [positive $log_pole]
}

# Follower and mixer port from XP - XN to OUTP - OUTN
proc model::fit_follower {freqs ratios} {
    set weights [weights $freqs]
    set plateau [tcl::mathfunc::max {*}[lmap ratio $ratios {measure::cabs $ratio}]]
    set cost [list apply {{freqs ratios weights x} {
        lassign $x log_gain log_corner log_pole
        set params [dict create cin_hz 1.0 cs_ratio 1.0 df_hz 1.0 df_loop 0.0 core_pole_hz 1.0 \
            follower_hz [model::positive $log_corner] port_pole_hz [model::positive $log_pole]]
        model::misfit $freqs $ratios $weights $params {follower port_pole} [model::positive $log_gain]
    }} $freqs $ratios $weights]
    set start [list [expr {log($plateau)}] [expr {log(1e6)}] [expr {log(5e9)}]]
    lassign [minimize $cost $start {0.2 1.0 0.5} 400] best
    lassign $best log_gain log_corner log_pole
    dict create \
        gain [positive $log_gain] \
        follower_hz [positive $log_corner] \
        port_pole_hz [positive $log_pole]
}

# Split an AC record into the ratios that the fit uses
proc model::ratios {path} {
    set data [measure::read_data $path]
    set freqs [measure::scale $data frequency]
    measure::require_increasing $freqs $path
    set inputs [measure::vector $data in complex]
    set cores [measure::difference_complex [measure::vector $data xp complex] [measure::vector $data xn complex]]
    set outputs [measure::difference_complex [measure::vector $data outp complex] [measure::vector $data outn complex]]
    set result [dict create freqs $freqs path $path]
    foreach key {core follower total network cs_gate divider} {
        dict set result $key {}
    }
    foreach f $freqs vin $inputs core $cores output $outputs xp [measure::vector $data xp complex] \
            g4 [measure::vector $data g4 complex] g2 [measure::vector $data g2 complex] {
        foreach {name value} [list in $vin "xp - xn" $core xp $xp] {
            if {[measure::cabs $value] == 0.0} {
                error [format "%s at %g Hz: %s is zero" $path $f $name]
            }
        }
        dict lappend result core [measure::cdiv $core $vin]
        dict lappend result follower [measure::cdiv $output $core]
        dict lappend result total [measure::cdiv $output $vin]
        dict lappend result network [measure::cdiv $g4 $xp]
        dict lappend result cs_gate [measure::cdiv $g2 $vin]
        dict lappend result divider [measure::cabs $vin]
    }
    return $result
}

# Keep the points of a range
proc model::within {freqs values low high} {
    set kept_freqs {}
    set kept {}
    foreach f $freqs value $values {
        if {$f >= $low && $f <= $high} {
            lappend kept_freqs $f
            lappend kept $value
        }
    }
    list $kept_freqs $kept
}

# Rapp limiter and its gain at the fundamental of a sine of some amplitude
proc model::rapp {v saturation smoothness} {
    set level [expr {abs($v)/$saturation}]
    expr {$v/pow(1.0 + pow($level, 2.0*$smoothness), 1.0/(2.0*$smoothness))}
}

proc model::rapp_gain {amplitude saturation smoothness {points 256}} {
    set pi [expr {acos(-1.0)}]
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set s [expr {sin(2.0*$pi*($k + 0.5)/$points)}]
        set sum [expr {$sum + [rapp [expr {$amplitude*$s}] $saturation $smoothness]*$s}]
    }
    expr {2.0*$sum/$points/$amplitude}
}

# Fit the limiter to gain drops in dB at known limiter input amplitudes
# The first level is the reference that the drops are taken from, and the limiter
# already compresses a little there. A smoothness under 0.5 would compress a -60 dBm tone
# by several hundredths of a dB, so the fit stops there.
proc model::fit_compression {amplitudes drops} {
    if {[llength $amplitudes] != [llength $drops] || [llength $drops] < 3} {
        error "compression fit needs a reference and at least two levels, got [llength $drops] levels"
    }
    foreach drop $drops {
        if {![string is double -strict $drop]} {
            error "compression fit: drop '$drop' is no number"
        }
    }
    set cost [list apply {{amplitudes drops x} {
        lassign $x log_saturation logit_smoothness
        set saturation [model::positive $log_saturation]
        set smoothness [model::bounded $logit_smoothness 0.5 5.0]
        set sum 0.0
        set reference [model::rapp_gain [lindex $amplitudes 0] $saturation $smoothness]
        foreach amplitude [lrange $amplitudes 1 end] drop [lrange $drops 1 end] {
            set fitted [expr {[model::rapp_gain $amplitude $saturation $smoothness]/$reference}]
            set error [expr {20.0*log10($fitted) - $drop}]
            set sum [expr {$sum + $error*$error}]
        }
        return $sum
    }} $amplitudes $drops]
    set start [list [expr {log([tcl::mathfunc::max {*}$amplitudes])}] [unbound 1.0 0.5 5.0]]
    lassign [minimize $cost $start {1.0 1.0} 300] best
    lassign [minimize $cost $best {0.3 0.5} 300] best value
    list [positive [lindex $best 0]] [bounded [lindex $best 1] 0.5 5.0] \
        [expr {sqrt($value/([llength $drops] - 1))}]
}

# Available power at which the fitted limiter has fallen 1 dB under its value at a reference
# power, for a limiter input amplitude of scale volts per volt of source EMF
proc model::fitted_p1db {saturation smoothness scale reference_dbm} {
    set reference [rapp_gain [expr {$scale*[emf_peak $reference_dbm]}] $saturation $smoothness]
    set low $reference_dbm
    set high 0.0
    set fall [expr {pow(10.0, -1.0/20.0)}]
    if {[rapp_gain [expr {$scale*[emf_peak $high]}] $saturation $smoothness] > $fall*$reference} {
        error [format "fitted limiter never falls 1 dB up to %g dBm" $high]
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5*($low + $high)}]
        if {[rapp_gain [expr {$scale*[emf_peak $middle]}] $saturation $smoothness] > $fall*$reference} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5*($low + $high)}
}

# Power at which a gain sweep first falls 1 dB under its first point
proc model::p1db {powers gains} {
    if {[llength $powers] != [llength $gains] || [llength $powers] < 2} {
        error "compression sweep needs at least two levels of power and gain"
    }
    set target [expr {[lindex $gains 0] - 1.0}]
    for {set i 1} {$i < [llength $powers]} {incr i} {
        if {[lindex $powers $i] <= [lindex $powers $i-1]} {
            error "compression sweep: powers must rise, [lindex $powers $i] follows [lindex $powers $i-1]"
        }
        set gain [lindex $gains $i]
        if {$gain <= $target} {
            set p0 [lindex $powers $i-1]
            set g0 [lindex $gains $i-1]
            return [expr {$p0 + ($target - $g0)*([lindex $powers $i] - $p0)/($gain - $g0)}]
        }
    }
    error [format "gain never falls 1 dB up to %g dBm" [lindex $powers end]]
}

# One-sided noise density around a frequency, from Hann-windowed segments that overlap by half
# One bin of 100 segments still scatters by about 10 percent, so the bins within span of
# the frequency are averaged too.
proc model::noise_density {times values freq segment_s {span 0.0}} {
    set count [llength $values]
    if {$count != [llength $times] || $count < 2} {
        error "noise record needs matching time and value lists"
    }
    set step [measure::require_uniform $times "noise record"]
    set length [expr {int(round($segment_s/$step))}]
    if {$length < 16 || $length > $count} {
        error [format "noise record of %d samples cannot hold segments of %d" $count $length]
    }
    set spacing [expr {1.0/($length*$step)}]
    set reach [expr {int(floor($span/$spacing + 1e-9))}]
    if {$freq - $reach*$spacing <= 0.0 || $freq + $reach*$spacing >= 0.5/$step} {
        error [format "bins around %g Hz leave the record's bandwidth" $freq]
    }

    # Tabulate the window and each bin's rotation
    set pi [expr {acos(-1.0)}]
    set window {}
    set power 0.0
    for {set n 0} {$n < $length} {incr n} {
        set w [expr {0.5 - 0.5*cos(2.0*$pi*$n/$length)}]
        lappend window $w
        set power [expr {$power + $w*$w}]
    }
    set bins {}
    for {set k -$reach} {$k <= $reach} {incr k} {
        set f [expr {$freq + $k*$spacing}]
        set cosines {}
        set sines {}
        set n 0
        foreach w $window {
            lappend cosines [expr {$w*cos(2.0*$pi*$f*$n*$step)}]
            lappend sines [expr {$w*sin(2.0*$pi*$f*$n*$step)}]
            incr n
        }
        lappend bins $cosines $sines
    }

    # Average the periodograms
    set sum 0.0
    set terms 0
    for {set first 0} {$first + $length <= $count} {incr first [expr {$length/2}]} {
        set segment [lrange $values $first [expr {$first + $length - 1}]]
        foreach {cosines sines} $bins {
            set re 0.0
            set im 0.0
            foreach value $segment c $cosines s $sines {
                set re [expr {$re + $value*$c}]
                set im [expr {$im + $value*$s}]
            }
            set sum [expr {$sum + $re*$re + $im*$im}]
            incr terms
        }
    }
    expr {2.0*$step*$sum/($terms*$power)}
}

# Read a wrdata record of a model run and give its time and differential output
proc model::record {path} {
    set data [measure::read_data $path]
    set times [measure::scale $data time]
    set positives [measure::vector $data outp real]
    set negatives [measure::vector $data outn real]
    dict create times $times outputs [measure::difference $positives $negatives] \
        positives $positives negatives $negatives inputs [measure::vector $data in real] path $path
}

# Gain in dB of a tone from IN to OUTP - OUTN over the last whole periods
proc model::tone_gain {record freq} {
    set times [dict get $record times]
    set path [dict get $record path]
    measure::require_uniform $times $path
    set start [measure::period_window $times $freq $path]
    set output [measure::fundamental $times [dict get $record outputs] $freq $start]
    set input [measure::fundamental $times [dict get $record inputs] $freq $start]
    if {!($input > 0.0)} {
        error [format "%s: no %g Hz tone on in" $path $freq]
    }
    measure::db20 [expr {$output/$input}] [format "%s: %g Hz tone on outp - outn" $path $freq]
}

# Two tones over a record that holds whole periods of their spacing: tone and third-order
# products at the output, and the tone at IN, all as amplitudes
proc model::two_tone {record low high} {
    set times [dict get $record times]
    set path [dict get $record path]
    measure::require_uniform $times $path
    set spacing [expr {$high - $low}]
    if {!($spacing > 0.0)} {
        error "two tones need a higher second tone"
    }
    set length [expr {[lindex $times end] - [lindex $times 0]}]
    set periods [expr {$length*$spacing}]
    if {$periods < 0.999 || abs($periods - round($periods)) > 1e-3} {
        error [format "%s: record of %g s holds %.4g periods of the %g Hz spacing, not a whole number" \
            $path $length $periods $spacing]
    }
    set start [lindex $times 0]
    set outputs [dict get $record outputs]
    dict create \
        input [measure::fundamental $times [dict get $record inputs] $low $start] \
        tone [measure::fundamental $times $outputs $low $start] \
        lower [measure::fundamental $times $outputs [expr {2.0*$low - $high}] $start] \
        upper [measure::fundamental $times $outputs [expr {2.0*$high - $low}] $start]
}

# Input intercept from one two-tone level: power per tone plus half the gap to the products
proc model::iip3 {dbm tone product} {
    if {!($tone > 0.0) || !($product > 0.0)} {
        error "two-tone run: tone or product amplitude is not positive"
    }
    expr {$dbm + 10.0*log10($tone/$product)}
}

# Value of a sampled complex ratio at a frequency, from its dB and unwrapped phase
proc model::spot {freqs ratios freq what} {
    set levels [lmap ratio $ratios {measure::db20 [measure::cabs $ratio] $what}]
    set phases [measure::unwrap_degrees [lmap ratio $ratios {measure::cdeg $ratio}]]
    if {[catch {
        set level [measure::interpolate $freqs $levels $freq]
        set phase [measure::interpolate $freqs $phases $freq]
    } message]} {
        error "$what: $message"
    }
    list $level $phase
}

# Largest difference between the model's response and measured ratios across the band
proc model::band_error {freqs ratios params} {
    variable band_low
    variable band_high
    set worst {}
    foreach f $freqs ratio $ratios {
        if {$f >= $band_low && $f <= $band_high} {
            set error [expr {[gain_db $params $f] - [measure::db20 [measure::cabs $ratio] "measured gain"]}]
            if {$worst eq "" || abs($error) > $worst} {
                set worst [expr {abs($error)}]
            }
        }
    }
    if {$worst eq ""} {
        error "no point of the band in the sweep"
    }
    return $worst
}

# Amplitude ratio in dB and phase error from 180 degrees of OUTP against OUTN at a frequency
proc model::balance {freqs positives negatives freq} {
    set ratios [lmap p $positives n $negatives {measure::cdiv $p $n}]
    lassign [spot $freqs $ratios $freq "OUTP / OUTN"] imbalance phase
    list $imbalance [measure::wrap_degrees [expr {$phase - 180.0}]]
}

# Fit every model parameter from the block simulations in a run folder
proc model::fit {dir} {
    variable reference_hz
    variable band_low
    variable band_high
    variable cs_ratio
    variable sample_s
    variable seed
    variable source_ohm
    variable settle_db

    # Fit the coupling networks and the small-signal response in high gain
    set high [ratios [file join $dir high ac.dat]]
    set freqs [dict get $high freqs]
    lassign [fit_highpass $freqs [dict get $high network] "DF network G4 / XP"] - df_hz
    lassign [fit_highpass $freqs [dict get $high cs_gate] "CS gate network G2 / IN"] - cin_hz
    set params [dict create sample_s $sample_s prewarp_hz $reference_hz \
        cin_hz $cin_hz cs_ratio $cs_ratio df_hz $df_hz follower_hz 1.0 port_pole_hz 1.0]
    set core [fit_core $freqs [dict get $high core] $params]
    set follower [fit_follower $freqs [dict get $high follower]]
    dict set params df_loop [dict get $core df_loop]
    dict set params core_pole_hz [dict get $core core_pole_hz]
    dict set params follower_hz [dict get $follower follower_hz]
    dict set params port_pole_hz [dict get $follower port_pole_hz]
    set gain [expr {[dict get $core gain]*[dict get $follower gain]}]
    dict set params gain_high_db [measure::db20 $gain "fitted gain"]

    set worst [band_error $freqs [dict get $high total] $params]

    # Take the step, imbalance and input divider at the reference frequency
    set measure::echo 0
    set block_high [measure::ac [file join $dir high]]
    set block_low [measure::ac [file join $dir low]]
    set step [expr {[dict get $block_high gain_900m_db] - [dict get $block_low gain_900m_db]}]
    dict set params gain_low_db [expr {[dict get $params gain_high_db] - $step}]
    set data [measure::read_data [file join $dir high ac.dat]]
    lassign [balance $freqs [measure::vector $data outp complex] [measure::vector $data outn complex] \
        $reference_hz] imbalance phase_error
    dict set params imbalance_db $imbalance
    dict set params phase_error_deg $phase_error
    set divider [measure::interpolate $freqs [dict get $high divider] $reference_hz]
    dict set params input_divider $divider

    # Refer the source noise to IN
    set noise [measure::read_data [file join $dir high noise.dat]]
    set noise_freqs [measure::scale $noise frequency]
    set density [measure::interpolate $noise_freqs [measure::vector $noise inoise_spectrum real] $reference_hz]
    dict set params noise_v_rthz [expr {$density*$divider}]
    dict set params seed $seed
    set block_noise [measure::noise [file join $dir high]]

    # Fit the limiter to the drops of the short compression run
    set levels [measure::compression_sweep [file join $dir compression] $reference_hz $source_ohm $settle_db]
    set powers [lmap level $levels {lindex $level 0}]
    set gains [lmap level $levels {lindex $level 1}]
    set ahead [measure::cabs [response $params {cin df} $gain $reference_hz]]
    set amplitudes {}
    set drops {}
    foreach dbm $powers level $gains {
        lappend amplitudes [expr {$ahead*$divider*[emf_peak $dbm]}]
        lappend drops [expr {$level - [lindex $gains 0]}]
    }
    lassign [fit_compression $amplitudes $drops] saturation smoothness residual
    dict set params saturation_v $saturation
    dict set params smoothness $smoothness

    set block [dict create \
        gain_900m_db [dict get $block_high gain_900m_db] \
        gain_min_db [dict get $block_high gain_min_db] \
        step_db $step \
        nf_900m_db [dict get $block_noise nf_900m_db] \
        fit_error_db $worst \
        compression_fit_db $residual]
    if {![catch {p1db $powers $gains} p1db]} {
        dict set block block_p1db_dbm $p1db
    }
    if {[catch {fitted_p1db $saturation $smoothness [expr {$ahead*$divider}] [lindex $powers 0]} p1db]} {
        say "no P1dB of the fitted limiter, so fit_p1db_dbm is not printed: $p1db"
    } else {
        dict set block p1db_dbm $p1db
    }
    list $params $block
}

# Model parameters, in the order the testbench lists them
proc model::parameter_names {} {
    list sample_s prewarp_hz gain_high_db gain_low_db cin_hz cs_ratio df_hz df_loop follower_hz \
        core_pole_hz port_pole_hz noise_v_rthz seed saturation_v smoothness imbalance_db \
        phase_error_deg input_divider
}

# Write the parameters for the testbench
proc model::write_fit {path params corner} {
    set text "// Model parameters fitted by benches/model.tcl at $corner\n"
    foreach name [parameter_names] {
        if {![dict exists $params $name]} {
            error "fit lacks parameter $name"
        }
        set value [dict get $params $name]
        if {![measure::finite $value]} {
            error "fitted $name is $value"
        }
        if {$name eq "seed"} {
            append text "localparam integer fit_$name = $value;\n"
        } else {
            append text [format "localparam real fit_%s = %.9g;\n" $name $value]
        }
    }
    write_file $path $text
}

# Read the parameters back from such a file
proc model::read_fit {path} {
    set params {}
    set lineno 0
    foreach line [split [read_file $path] \n] {
        incr lineno
        if {[regexp {^\s*(//.*)?$} $line]} {
            continue
        }
        if {![regexp {^localparam (real|integer) fit_([a-z_0-9]+) = ([^;]+);$} $line -> type name value]
                || ![measure::number $value]} {
            error "$path line $lineno: cannot read '$line'"
        }
        dict set params $name [expr {$type eq "integer" ? int($value) : double($value)}]
    }
    foreach name [parameter_names] {
        if {![dict exists $params $name]} {
            error "$path: no parameter $name"
        }
    }
    return $params
}

# Compile the model and its testbench, once quiet and once with the input noise
proc model::compile {dir} {
    variable root
    set sources [list [file join $root model pribal.sv] [file join $root model pribal_tb.sv]]
    foreach {image noisy} {quiet.vvp 0 noisy.vvp 1} {
        if {[catch {exec iverilog -g2012 -I $dir -P pribal_tb.noisy=$noisy \
                -o [file join $dir $image] {*}$sources 2>@1} message]} {
            error "iverilog failed: $message"
        }
    }
}

# Run the model once and read its record
proc model::run {dir image name args} {
    set path [file join $dir $name.dat]
    file delete $path
    set arguments [list +out=$path]
    foreach {key value} $args {
        lappend arguments +$key=$value
    }
    if {[catch {exec vvp -n [file join $dir $image] {*}$arguments 2>@1} message]} {
        error "vvp failed on $name: $message"
    }
    if {![regexp {pribal_tb: wrote \d+ samples} $message]} {
        error "vvp on $name ended early: $message"
    }
    record $path
}

# Peak voltage at IN for an available power, through the small-signal divider
proc model::pad_peak {params dbm} {
    expr {[dict get $params input_divider]*[emf_peak $dbm]}
}

# Tone gain of the model at a frequency, power and state
proc model::model_gain {dir params freq dbm {low 0} {name tone}} {
    variable tone_settle_s
    variable tone_record_s
    set record [run $dir quiet.vvp $name freq1 $freq amplitude1 [pad_peak $params $dbm] \
        gainlow $low settle $tone_settle_s record $tone_record_s]
    tone_gain $record $freq
}

# Run the fitted model and measure it against the transistors
proc model::evaluate {dir params block} {
    variable band_low
    variable band_high
    variable band_points
    variable reference_hz
    variable tone_dbm
    variable reference_dbm
    variable noise_record_s
    variable noise_segment_s
    variable noise_span_hz
    variable boltzmann
    variable source_kelvin
    variable source_ohm

    say "compile the model"
    compile $dir

    # Send a small tone across the band
    set gains {}
    for {set k 0} {$k < $band_points} {incr k} {
        set freq [expr {$band_low + $k*($band_high - $band_low)/($band_points - 1)}]
        set gain [model_gain $dir $params $freq $tone_dbm]
        say [format "tone at %.0f MHz: %.3f dB" [expr {$freq/1e6}] $gain]
        lappend gains $gain
        if {abs($freq - $reference_hz) < 1.0} {
            set reference $gain
        }
    }
    if {![info exists reference]} {
        error "no band point falls on [format %g $reference_hz] Hz"
    }
    set low [model_gain $dir $params $reference_hz $tone_dbm 1]
    say [format "low gain at 900 MHz: %.3f dB" $low]

    # Raise the power in 2 dB steps from the reference until the gain has fallen 1 dB
    set start [model_gain $dir $params $reference_hz $reference_dbm]
    set powers [list $reference_dbm]
    set levels [list $start]
    for {set dbm -30.0} {$dbm <= 0.0} {set dbm [expr {$dbm + 2.0}]} {
        set gain [model_gain $dir $params $reference_hz $dbm]
        lappend powers $dbm
        lappend levels $gain
        if {$gain < $start - 1.0} {
            break
        }
    }
    # A circuit that expands instead, such as one with its DF corner in the band, has no P1dB
    # up to 0 dBm, and the band figures must still be printed.
    set compression {}
    if {[catch {p1db $powers $levels} p1db]} {
        say "no model P1dB, so p1db_dbm is not printed: $p1db"
    } else {
        say [format "input P1dB: %.2f dBm" $p1db]
        lappend compression p1db_dbm $p1db
    }
    if {[dict exists $block p1db_dbm]} {
        lappend compression fit_p1db_dbm [dict get $block p1db_dbm]
    }
    if {[dict exists $block block_p1db_dbm]} {
        lappend compression block_p1db_dbm [dict get $block block_p1db_dbm]
    }

    # Read the noise at the output with no input
    set record [run $dir noisy.vvp noise amplitude1 0.0 settle 0.2e-6 record $noise_record_s]
    set density [noise_density [dict get $record times] [dict get $record outputs] $reference_hz \
        $noise_segment_s $noise_span_hz]
    set source [expr {4.0*$boltzmann*$source_kelvin*$source_ohm}]
    set referred [expr {$density/pow(10.0, $reference/10.0)/pow([dict get $params input_divider], 2)}]
    set nf [expr {10.0*log10(1.0 + $referred/$source)}]
    say [format "noise figure at 900 MHz: %.2f dB" $nf]

    list \
        gain_error_db [expr {abs($reference - [dict get $block gain_900m_db])}] \
        gain_min_db [tcl::mathfunc::min {*}$gains] \
        gain_900m_db $reference \
        block_gain_900m_db [dict get $block gain_900m_db] \
        block_gain_min_db [dict get $block gain_min_db] \
        step_db [expr {$reference - $low}] \
        block_step_db [dict get $block step_db] \
        {*}$compression \
        nf_900m_db $nf \
        block_nf_900m_db [dict get $block nf_900m_db] \
        fit_error_db [dict get $block fit_error_db] \
        compression_fit_db [dict get $block compression_fit_db] \
        df_corner_mhz [expr {[dict get $params df_hz]/1e6}] \
        core_pole_ghz [expr {[dict get $params core_pole_hz]/1e9}]
}

proc model::main {} {
    set settings [settings]
    set dir [dict get $settings dir]
    say "corner [dict get $settings corner]"
    simulate $settings

    say "fit the parameters"
    lassign [fit $dir] params block
    write_fit [file join $dir pribal_fit.svh] $params [dict get $settings corner]
    foreach name [parameter_names] {
        say [format "%-16s %.6g" $name [dict get $params $name]]
    }

    set figures [evaluate $dir $params $block]
    set lines {}
    foreach {name value} $figures {
        if {![measure::finite $value]} {
            error "$name came out as $value"
        }
        lappend lines "$name = [format %.6g $value]"
    }
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
    exit 0
}
