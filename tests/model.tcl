# Pribal model fit and measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases_dir [file join $root tests cases]
set build_dir [file join $root build tests model]
file delete -force $build_dir
file mkdir $build_dir

source [file join $root benches model.tcl]
set measure::echo 0

# Read the known misses
set known_misses {}
set misses_path [file join $root tests known_misses]
if {[file isfile $misses_path]} {
    set channel [open $misses_path r]
    foreach line [split [read $channel] \n] {
        set name [string trim [lindex [split $line #] 0]]
        if {$name ne ""} {
            lappend known_misses $name
        }
    }
    close $channel
}

set passed 0
set failed 0
set unlisted 0

# Report one case
proc record {name ok measured expected {detail ""}} {
    global passed failed unlisted known_misses
    if {$ok} {
        incr passed
        set status pass
    } elseif {$name in $known_misses} {
        incr failed
        set status miss
    } else {
        incr failed
        incr unlisted
        set status FAIL
    }
    if {[string is double -strict $measured]} {
        set measured [format %.6g $measured]
    }
    set line [format "%-4s  %-34s measured %-14s expected %s" $status $name $measured $expected]
    if {$detail ne ""} {
        append line "  ([string range [string map {\n " "} $detail] 0 90])"
    }
    puts $line
    flush stdout
}

proc near {name expected tolerance body} {
    if {[catch {uplevel #0 $body} measured]} {
        record $name 0 error "$expected +- $tolerance" $measured
        return
    }
    record $name [expr {abs($measured - $expected) <= $tolerance}] $measured "$expected +- $tolerance"
}

proc fails {name pattern body} {
    if {[catch {uplevel #0 $body} message]} {
        record $name [string match $pattern $message] error "error $pattern" $message
    } else {
        record $name 0 $message "error $pattern"
    }
}

# Write a time record of the model's form
proc write_record {path times columns} {
    set channel [open $path w]
    puts $channel "time outp outn in"
    foreach t $times p [dict get $columns outp] n [dict get $columns outn] i [dict get $columns in] {
        puts $channel [format "%.9e %.9e %.9e %.9e" $t $p $n $i]
    }
    close $channel
    return $path
}

# Sampled tones, and Gaussian noise from a fixed seed
proc grid {count step} {
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$k*$step}]
    }
    return $times
}

proc tone {times amplitude freq {degrees 0.0}} {
    set phase [expr {$degrees*acos(-1.0)/180.0}]
    lmap t $times {expr {$amplitude*sin(2.0*acos(-1.0)*$freq*$t + $phase)}}
}

proc gaussian {count sigma seed} {
    expr {srand($seed)}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set u [expr {max(rand(), 1e-300)}]
        set v [expr {rand()}]
        lappend values [expr {$sigma*sqrt(-2.0*log($u))*cos(2.0*acos(-1.0)*$v)}]
    }
    return $values
}

# Phase of a tone, apart from the code under test
proc phase_degrees {times values freq} {
    set re 0.0
    set im 0.0
    foreach t $times value $values {
        set re [expr {$re + $value*cos(2.0*acos(-1.0)*$freq*$t)}]
        set im [expr {$im + $value*sin(2.0*acos(-1.0)*$freq*$t)}]
    }
    expr {atan2($re, $im)*180.0/acos(-1.0)}
}

# Synthetic responses from the model's own equations
proc synthetic {params names gain freqs} {
    lmap f $freqs {model::response $params $names $gain $f}
}

set sweep {}
for {set k 0} {$k <= 100} {incr k} {
    lappend sweep [expr {1e5*pow(10.0, $k*5.0/100)}]
}

puts "simplex"
near simplex_bowl_x 3.0 1e-3 {
    lindex [lindex [model::minimize {apply {{x} {
        expr {pow([lindex $x 0] - 3.0, 2) + 4.0*pow([lindex $x 1] + 2.0, 2)}
    }}} {0.0 0.0} {1.0 1.0}] 0] 0
}
near simplex_bowl_y -2.0 1e-3 {
    lindex [lindex [model::minimize {apply {{x} {
        expr {pow([lindex $x 0] - 3.0, 2) + 4.0*pow([lindex $x 1] + 2.0, 2)}
    }}} {0.0 0.0} {1.0 1.0}] 0] 1
}

puts "sections"
set flat [dict create cin_hz 1.0 cs_ratio 2.0 df_hz 1.0 df_loop 0.0 follower_hz 1.0 \
    core_pole_hz 1e15 port_pole_hz 1e15 gain_high_db 20.0]
near pole_at_corner_db -3.0103 1e-3 {
    measure::db20 [measure::cabs [model::response [dict replace $::flat core_pole_hz 1e9] core_pole 1.0 1e9]] x
}
near pole_at_corner_deg -45.0 1e-6 {
    measure::cdeg [model::response [dict replace $::flat core_pole_hz 1e9] core_pole 1.0 1e9]
}
near highpass_at_corner_deg 45.0 1e-6 {
    measure::cdeg [model::response [dict replace $::flat follower_hz 1e6] follower 1.0 1e6]
}
near df_shelf_depth_db [expr {20.0*log10(1.0 - 0.3)}] 1e-3 {
    measure::db20 [measure::cabs [model::response [dict replace $::flat df_hz 1e7 df_loop 0.3] df 1.0 1e3]] x
}
near cin_shelf_depth_db [expr {-20.0*log10(3.0)}] 1e-3 {
    measure::db20 [measure::cabs [model::response [dict replace $::flat cin_hz 1e6] cin 1.0 1.0]] x
}
near model_gain_db 16.9897 1e-3 {
    model::gain_db [dict replace $::flat core_pole_hz 9e8] 9e8
}

puts "fits"
set network [lmap f $sweep {list [expr {0.9*$f*$f/($f*$f + 1e14)}] [expr {0.9*$f*1e7/($f*$f + 1e14)}]}]
near highpass_corner_hz 1e7 1e5 {
    lindex [model::fit_highpass $::sweep $::network network] 1
}
near highpass_gain 0.9 1e-3 {
    lindex [model::fit_highpass $::sweep $::network network] 0
}

# Let the network rise again below 1 MHz, as VBP does
set rising [lmap f $sweep ratio $network {
    expr {$f < 1e6 ? [list [expr {0.09 + 0.5*(1e6 - $f)/1e6}] 0.0] : $ratio}
}]
near highpass_past_rise_hz 1e7 2e5 {
    lindex [model::fit_highpass $::sweep $::rising network] 1
}
fails highpass_too_few_points "*at least 4 needed*" {
    model::fit_highpass [lrange $::sweep 0 2] [lrange $::network 0 2] network
}

set core_truth [dict create cin_hz 4e5 cs_ratio 2.0 df_hz 1e7 df_loop 0.3 core_pole_hz 1.8e9 \
    follower_hz 1.0 port_pole_hz 1.0]
set core_ratios [synthetic $core_truth {cin df core_pole} 11.0 $sweep]
set core_fit [model::fit_core $sweep $core_ratios [dict remove $core_truth df_loop core_pole_hz]]
near core_gain 11.0 0.02 {dict get $::core_fit gain}
near core_df_loop 0.3 0.01 {dict get $::core_fit df_loop}
near core_pole_hz 1.8e9 2e7 {dict get $::core_fit core_pole_hz}

set follower_truth [dict create cin_hz 1.0 cs_ratio 2.0 df_hz 1.0 df_loop 0.0 core_pole_hz 1.0 \
    follower_hz 1.2e6 port_pole_hz 3.5e9]
set follower_fit [model::fit_follower $sweep [synthetic $follower_truth {follower port_pole} 0.9 $sweep]]
near follower_gain 0.9 1e-3 {dict get $::follower_fit gain}
near follower_corner_hz 1.2e6 1.2e4 {dict get $::follower_fit follower_hz}
near follower_pole_hz 3.5e9 3.5e7 {dict get $::follower_fit port_pole_hz}

puts "band error"
set band_freqs {4e8 9e8 1.4e9}
foreach {name shifts} {band_error_low_worst {-0.3 0.0 0.1} band_error_high_worst {0.1 0.0 -0.3}} {
    set ratios [lmap f $band_freqs shift $shifts {
        list [expr {pow(10.0, (20.0 - $shift)/20.0)}] 0.0
    }]
    near $name 0.3 1e-9 [list model::band_error $band_freqs $ratios $flat]
}
fails band_error_outside "*no point of the band*" {
    model::band_error {1e6 2e6} {{1 0} {1 0}} $::flat
}

puts "balance"
set lead [expr {185.0*acos(-1.0)/180.0}]
set ratio 1.1
set positives [list [list [expr {$ratio*cos($lead)}] [expr {$ratio*sin($lead)}]] \
    [list [expr {$ratio*cos($lead)}] [expr {$ratio*sin($lead)}]]]
set negatives {{1.0 0.0} {1.0 0.0}}
near balance_ratio_db [expr {20.0*log10(1.1)}] 1e-9 {lindex [model::balance {1e8 1e9} $::positives $::negatives 9e8] 0}
near balance_phase_deg 5.0 1e-9 {lindex [model::balance {1e8 1e9} $::positives $::negatives 9e8] 1}
near balance_swapped_ratio_db [expr {-20.0*log10(1.1)}] 1e-9 {lindex [model::balance {1e8 1e9} $::negatives $::positives 9e8] 0}
near balance_swapped_phase_deg -5.0 1e-9 {lindex [model::balance {1e8 1e9} $::negatives $::positives 9e8] 1}
fails balance_outside "*lies outside the data*" {model::balance {1e8 2e8} $::positives $::negatives 9e8}

puts "limiter"
near rapp_small_signal 1.0 1e-6 {model::rapp_gain 1e-3 1.0 1.0}
near rapp_cubic_term [expr {1.0 - 0.375*0.01}] 1e-4 {model::rapp_gain 0.1 1.0 1.0}
near rapp_hard_clip 0.6090 0.005 {model::rapp_gain 2.0 1.0 50.0}

set amplitudes {0.02 0.3 0.5 0.8}
set reference [model::rapp_gain 0.02 0.8 1.2]
set drops [lmap a $amplitudes {expr {20.0*log10([model::rapp_gain $a 0.8 1.2]/$reference)}}]
near compression_saturation_v 0.8 0.016 {lindex [model::fit_compression $::amplitudes $::drops] 0}
near compression_smoothness 1.2 0.024 {lindex [model::fit_compression $::amplitudes $::drops] 1}
fails compression_garbled "*no number*" {model::fit_compression {0.02 0.3 0.5} {0.0 -0.4 x}}
fails compression_too_few "*at least two levels*" {model::fit_compression {0.02 0.3} {0.0 -0.4}}

puts "fitted p1db"

# An ideal clipper falls 1 dB where (2/pi) (asin(1/a) + sqrt(1 - 1/a^2)/a) = 0.891, found
# here by bisection apart from the code under test
set low 1.0
set high 10.0
for {set k 0} {$k < 60} {incr k} {
    set a [expr {0.5*($low + $high)}]
    set df [expr {2.0/acos(-1.0)*(asin(1.0/$a) + sqrt(1.0 - 1.0/($a*$a))/$a)}]
    if {$df > pow(10.0, -1.0/20.0)} {set low $a} else {set high $a}
}
set clip_dbm [expr {10.0*log10(pow($a*0.5/4.0, 2)/(8.0*50.0*1e-3))}]
near fitted_p1db_clipper $clip_dbm 0.05 {model::fitted_p1db 0.5 50.0 4.0 -60.0}
near fitted_p1db_drop_db -1.0 1e-3 {
    set power [model::fitted_p1db 0.8 0.7 4.0 -40.0]
    set amplitude [expr {4.0*sqrt(8.0*50.0*1e-3*pow(10.0, $power/10.0))}]
    set reference [expr {4.0*sqrt(8.0*50.0*1e-3*1e-4)}]
    expr {20.0*log10([model::rapp_gain $amplitude 0.8 0.7]/[model::rapp_gain $reference 0.8 0.7])}
}
fails fitted_p1db_never "*never falls 1 dB*" {model::fitted_p1db 1e6 1.0 1.0 -40.0}

puts "p1db"
near p1db_between -14.6667 1e-3 {model::p1db {-40 -20 -16 -12} {10.0 9.6 9.2 8.6}}
near p1db_first_fall -18.0 1e-9 {model::p1db {-40 -20 -16 -12} {10.0 9.5 8.5 9.5}}
fails p1db_never "*never falls 1 dB*" {model::p1db {-40 -20 -16} {10.0 9.8 9.5}}
fails p1db_unordered "*powers must rise*" {model::p1db {-40 -16 -20} {10.0 9.8 8.5}}

puts "noise density"
set noise_times [grid 200000 1e-11]
set noise [gaussian 200000 1e-3 11]
# A record of 2 us scatters by about 10 percent, so the tolerance is 20 percent
near density_white [expr {2.0*1e-11*1e-6}] 4e-18 {
    model::noise_density $::noise_times $::noise 9e8 40e-9 100e6
}
near density_doubled [expr {4.0*2.0*1e-11*1e-6}] 1.6e-17 {
    model::noise_density $::noise_times [lmap v $::noise {expr {2.0*$v}}] 9e8 40e-9 100e6
}
fails density_short "*cannot hold segments*" {
    model::noise_density [lrange $::noise_times 0 99] [lrange $::noise 0 99] 9e8 40e-9
}
fails density_uneven "*not uniform*" {
    model::noise_density [lreplace $::noise_times 5 5 5.5e-11] $::noise 9e8 40e-9
}
fails density_beyond_nyquist "*leave the record's bandwidth*" {
    model::noise_density $::noise_times $::noise 49.95e9 40e-9 100e6
}

puts "tones"
set times [grid 20001 1e-11]
set path [write_record [file join $build_dir tone.dat] $times [dict create \
    in [tone $times 0.01 9e8] outp [tone $times 0.05 9e8] outn [tone $times -0.05 9e8]]]
near tone_gain_db 20.0 1e-4 {model::tone_gain [model::record $::path] 9e8}
set path [write_record [file join $build_dir tone_swapped.dat] $times [dict create \
    in [tone $times 0.01 9e8] outp [tone $times -0.05 9e8] outn [tone $times 0.05 9e8]]]
near tone_gain_swapped_db 20.0 1e-4 {model::tone_gain [model::record $::path] 9e8}
set path [write_record [file join $build_dir tone_silent.dat] $times [dict create \
    in [lmap t $times {expr {0.0}}] outp [tone $times 0.05 9e8] outn [tone $times -0.05 9e8]]]
fails tone_no_input "*no 9e+08 Hz tone*" {model::tone_gain [model::record $::path] 9e8}

# Cubic a1 x + a3 x^3 of two tones: products of 3/4 a3 A^3, small enough that the tones
# themselves compress by under 0.01 dB
set times [grid 50001 1e-11]
set inputs [lmap a [tone $times 0.001 899e6] b [tone $times 0.001 901e6] {expr {$a + $b}}]
set outputs [lmap x $inputs {expr {10.0*$x - 2000.0*$x*$x*$x}}]
set path [write_record [file join $build_dir two_tone.dat] $times [dict create \
    in $inputs outp [lmap y $outputs {expr {$y/2.0}}] outn [lmap y $outputs {expr {-$y/2.0}}]]]
set products [model::two_tone [model::record $path] 899e6 901e6]
near two_tone_lower [expr {0.75*2000.0*1e-9}] 1.5e-8 {dict get $::products lower}
near two_tone_upper [expr {0.75*2000.0*1e-9}] 1.5e-8 {dict get $::products upper}
near two_tone_input 0.001 1e-7 {dict get $::products input}
near iip3_dbm [expr {10.0*log10(4.0/3.0*10.0/2000.0/(8.0*50.0*1e-3))}] 0.01 {
    model::iip3 [expr {10.0*log10(1e-6/(8.0*50.0*1e-3))}] \
        [expr {[dict get $::products tone]/10.0}] [expr {[dict get $::products lower]/10.0}]
}
set path [write_record [file join $build_dir two_tone_short.dat] [lrange $times 0 30000] [dict create \
    in [lrange $inputs 0 30000] outp [lrange $outputs 0 30000] outn [lrange $outputs 0 30000]]]
fails two_tone_part_period "*not a whole number*" {model::two_tone [model::record $::path] 899e6 901e6}

puts "parameter files"
set params [model::read_fit [file join $cases_dir model_flat.svh]]
near read_fit_gain 20.0 0.0 {dict get $::params gain_high_db}
model::write_fit [file join $build_dir pribal_fit.svh] $params test
near write_read_divider 0.5 0.0 {dict get [model::read_fit [file join $::build_dir pribal_fit.svh]] input_divider}
fails read_fit_garbled "*cannot read*" {model::read_fit [file join $::cases_dir model_garbled.svh]}
fails read_fit_missing_parameter "*no parameter smoothness*" {model::read_fit [file join $::cases_dir model_missing.svh]}
fails read_fit_missing_file "*missing file*" {model::read_fit [file join $::cases_dir model_absent.svh]}
fails write_fit_incomplete "*lacks parameter*" {
    model::write_fit [file join $::build_dir broken.svh] [dict remove $::params seed] test
}

puts "AC records"
fails ratios_missing_vector "*missing vector g2*" {model::ratios [file join $::cases_dir model_no_g2.dat]}
fails ratios_zero_input "*in is zero*" {model::ratios [file join $::cases_dir model_zero_in.dat]}
fails ratios_missing_file "*missing file*" {model::ratios [file join $::cases_dir model_absent.dat]}

# Run the model itself in Icarus on parameter sets with known answers
puts "model in Icarus"
proc icarus {case} {
    set dir [file join $::build_dir $case]
    file mkdir $dir
    file copy -force [file join $::cases_dir $case.svh] [file join $dir pribal_fit.svh]
    model::compile $dir
    list $dir [model::read_fit [file join $dir pribal_fit.svh]]
}

if {[catch {icarus model_flat} result]} {
    record icarus_compile 0 error compiled $result
} else {
    lassign $result dir params
    near icarus_flat_gain_db 20.0 0.01 {model::model_gain $::dir $::params 9e8 -60.0}
    near icarus_flat_low_gain_db 8.0 0.01 {model::model_gain $::dir $::params 9e8 -60.0 1}
    near icarus_flat_band_edge_db 20.0 0.01 {model::model_gain $::dir $::params 1.4e9 -60.0}

    # Differential noise of 1 nV/rtHz, amplified ten times
    set record [model::run $dir noisy.vvp noise amplitude1 0.0 settle 0.1e-6 record 2e-6]
    near icarus_noise_density 1e-16 2e-17 {
        model::noise_density [dict get $::record times] [dict get $::record outputs] 9e8 40e-9 100e6
    }

    lassign [icarus model_shaped] dir params
    near icarus_pole_gain_db 16.9897 0.01 {model::model_gain $::dir $::params 9e8 -60.0}
    set record [model::run $dir quiet.vvp shaped freq1 9e8 amplitude1 1e-3 settle 0.25e-6 record 0.2e-6]
    set start [measure::period_window [dict get $record times] 9e8 shaped]
    lassign [measure::segment [dict get $record times] [dict get $record positives] $start] times positives
    lassign [measure::segment [dict get $record times] [dict get $record negatives] $start] times negatives
    near icarus_imbalance_db 1.0 0.01 {
        expr {20.0*log10([measure::fundamental $::times $::positives 9e8 $::start]/[measure::fundamental $::times $::negatives 9e8 $::start])}
    }
    near icarus_phase_error_deg 10.0 0.2 {
        measure::wrap_degrees [expr {[phase_degrees $::times $::positives 9e8] - [phase_degrees $::times $::negatives 9e8] - 180.0}]
    }
}

puts "$passed passed, $failed failed"
exit [expr {$unlisted ? 1 : 0}]
