# Pribal datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
set measure::echo 0

set runs [file join $root build signoff pribal spec]
set images [file join $root doc images]
set work [file join $root build datasheet]
if {[llength $argv] >= 1} {
    set runs [file normalize [lindex $argv 0]]
}
if {[llength $argv] >= 2} {
    set images [file normalize [lindex $argv 1]]
}
file mkdir $work $images

set corners {typ slow_hot slow_cold fast_cold}
set boltzmann 1.380649e-23
set source_ohm 50.0

proc run_dir {bench corner} {
    global runs
    set dir [file join $runs $bench $corner]
    if {![file isdirectory $dir]} {
        error "no $bench run at $corner in $runs"
    }
    return $dir
}

proc write_columns {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Differential gain and S11 against frequency
proc ac_curves {dir} {
    set data [measure::read_data [file join $dir ac.dat]]
    set freqs [measure::scale $data frequency]
    set inputs [measure::vector $data in complex]
    set positives [measure::vector $data outp complex]
    set negatives [measure::vector $data outn complex]
    lassign [measure::s11_curve $dir] s11_freqs reflections
    set rows {}
    foreach f $freqs vin $inputs vp $positives vn $negatives s11 $reflections {
        set gain [measure::cabs [measure::cdiv [measure::csub $vp $vn] $vin]]
        lappend rows [list [expr {$f/1e9}] [expr {20.0*log10($gain)}] \
            [expr {20.0*log10(max([measure::cabs $s11], 1e-9))}]]
    }
    return $rows
}

# Noise figure against frequency
proc noise_curve {dir} {
    global boltzmann source_ohm
    set data [measure::read_data [file join $dir noise.dat]]
    set freqs [measure::scale $data frequency]
    set densities [measure::vector $data inoise_spectrum real]
    set source [expr {4.0*$boltzmann*290.0*$source_ohm}]
    set rows {}
    foreach f $freqs density $densities {
        lappend rows [list [expr {$f/1e9}] [expr {10.0*log10(1.0 + $density*$density/$source)}]]
    }
    return $rows
}

# Gain against available power, with the settle bound that the bench's post uses
proc power_curve {dir settle} {
    set rows {}
    set levels [measure::compression_sweep $dir 900e6 50.0 $settle]
    set reference [lindex $levels 0 1]
    foreach level $levels {
        lassign $level power gain
        lappend rows [list $power $gain [expr {$gain - $reference}]]
    }
    return $rows
}

# Write one data file a corner
foreach corner $corners {
    puts "datasheet: $corner"
    write_columns [file join $work ac_$corner.dat] "GHz gain_db s11_db" [ac_curves [run_dir ac $corner]]
    write_columns [file join $work noise_$corner.dat] "GHz nf_db" [noise_curve [run_dir noise $corner]]
    write_columns [file join $work power_$corner.dat] "dBm gain_db change_db" [power_curve [run_dir compression $corner] 0.05]
}
foreach bench {ac_low compression_low} kind {ac power} {
    foreach corner $corners {
        set dir [run_dir $bench $corner]
        if {$kind eq "ac"} {
            write_columns [file join $work ${bench}_$corner.dat] "GHz gain_db s11_db" [ac_curves $dir]
        } else {
            write_columns [file join $work ${bench}_$corner.dat] "dBm gain_db change_db" [power_curve $dir 0.05]
        }
    }
}

# Plot with gnuplot
set plot {
set terminal pngcairo size 640,400 font ",10"
set termoption noenhanced
set grid
set key bottom left
set style rect fc rgb "#e8eef8" fs solid noborder
set object 1 rect from 0.4, graph 0 to 1.4, graph 1 behind
colors = "#1f77b4 #d62728 #2ca02c #ff7f0e"
corners = "typ slow_hot slow_cold fast_cold"

set output "IMAGES/gain.png"
set logscale x
set xtics ("0.1" 0.1, "0.2" 0.2, "0.4" 0.4, "0.9" 0.9, "1.4" 1.4, "2" 2, "3" 3, "5" 5)
set xrange [0.1:5]
set xlabel "Frequency (GHz)"
set ylabel "Differential gain (dB)"
plot for [i=1:4] "WORK/ac_".word(corners,i).".dat" using 1:2 with lines lw 2 lc rgb word(colors,i) title word(corners,i)

set output "IMAGES/nf.png"
set xrange [0.1:3]
set ylabel "Noise figure (dB)"
set key top left
plot for [i=1:4] "WORK/noise_".word(corners,i).".dat" using 1:2 with lines lw 2 lc rgb word(colors,i) title word(corners,i)

set output "IMAGES/s11.png"
set xrange [0.1:5]
set ylabel "S11 (dB)"
set key bottom left
plot for [i=1:4] "WORK/ac_".word(corners,i).".dat" using 1:3 with lines lw 2 lc rgb word(colors,i) title word(corners,i)

set output "IMAGES/gain_step.png"
set ylabel "Differential gain (dB)"
plot for [i=1:4] "WORK/ac_".word(corners,i).".dat" using 1:2 with lines lw 2 lc rgb word(colors,i) title word(corners,i)." high", \
     for [i=1:4] "WORK/ac_low_".word(corners,i).".dat" using 1:2 with lines lw 2 dt 2 lc rgb word(colors,i) title word(corners,i)." low"

unset object 1
unset logscale x
set xtics autofreq
set output "IMAGES/compression.png"
set xrange [-40:0]
set xlabel "Available input power at 900 MHz (dBm)"
set ylabel "Gain change from -40 dBm (dB)"
set key bottom left
set arrow 1 from -40, -1 to 0, -1 nohead dt 3 lc rgb "black"
plot for [i=1:4] "WORK/power_".word(corners,i).".dat" using 1:3 with linespoints lw 2 pt 7 lc rgb word(colors,i) title word(corners,i)." high", \
     for [i=1:4] "WORK/compression_low_".word(corners,i).".dat" using 1:3 with linespoints lw 2 dt 2 pt 6 lc rgb word(colors,i) title word(corners,i)." low"
}
set plot [string map [list IMAGES $images WORK $work] $plot]
set script [file join $work plots.gp]
set channel [open $script w]
puts $channel $plot
close $channel
exec gnuplot $script >@ stdout 2>@ stderr
foreach name {gain nf s11 gain_step compression} {
    puts "datasheet: wrote [file join $images $name.png]"
}
