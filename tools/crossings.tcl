# Pribal crossings table

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config benches/crossings.toml
set benches {ac ac_low noise startup gainstep}
set corners {
    slow_cold_high {ss 1.32 -20 wcs}
    fast_hot_low   {ff 1.08 85 bcs}
    fast_wcs       {ff 1.32 -20 wcs}
    slow_bcs       {ss 1.08 85 bcs}
}
set shown {
    ac.gain_min_db ac.s11_max_db ac.imbalance_max_db noise.nf_max_db
    startup.quiet_pp_mv startup.xpxn_window_pp_mv startup.vbp_v
    ac_low.step_db ac_low.s11_max_db gainstep.settle_us gainstep.glitch_pp_mv
}

# Run each corner and keep what it prints
set results {}
foreach {corner setting} $corners {
    puts "crossings: $corner"
    flush stdout
    set out build/crossings/$corner
    set status [catch {exec signoff sim $config {*}$benches --corner $corner --samples 0 --out $out -j 2 2>@1} log]
    set figures {}
    set misses {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) \S+: (.*)$} $line -> bench list] && $bench in $benches} {
            foreach pair [split $list ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                    dict set figures $bench.$name $value
                }
            }
        }
        if {[regexp {^row (\w+), missed[^:]*: (\S+) (\S*) ?\(([^)]*)\)} $line -> row value unit limit]} {
            if {![string match *_stretch $row]} {
                lappend misses "$row $value $unit ($limit)"
            }
        }
    }
    # Name the bench that printed nothing, with the first line of its complaint
    foreach bench $benches {
        if {![dict exists $figures $bench.[lindex [split [lsearch -inline $shown $bench.*] .] 1]]} {
            set reason "see $out"
            foreach post [glob -nocomplain $out/spec/$bench/*/post.log] {
                set channel [open $post]
                set first [lindex [split [string trim [read $channel]] \n] 0]
                close $channel
                if {$first ne ""} {
                    set reason [string map [list "$root/" ""] $first]
                }
            }
            lappend misses "$bench printed no figures ($reason)"
        }
    }
    if {$status && ![llength $misses]} {
        lappend misses "signoff sim failed with no missed row, see $out"
    }
    lappend results $corner $setting $figures $misses
}

# Write the table
set lines {}
lappend lines "Crossings" "=========" ""
lappend lines "This file is written by \`\`tools/crossings.tcl\`\` (\`\`make crossings\`\`) from"
lappend lines "\`\`signoff sim benches/crossings.toml [join $benches " "] --corner CORNER --samples 0\`\`,"
lappend lines "run on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] on the schematic. Each crossing"
lappend lines "runs once, outside CI. A miss names the specification's row and its limit."
lappend lines ""
lappend lines ".. list-table::" "   :header-rows: 1" ""
set header [list Corner Process "VDD (V)" "Temp (C)" Passives {*}$shown Misses]
lappend lines "   * - [lindex $header 0]"
foreach cell [lrange $header 1 end] {
    lappend lines "     - $cell"
}
foreach {corner setting figures misses} $results {
    lappend lines "   * - $corner"
    foreach cell $setting {
        lappend lines "     - $cell"
    }
    foreach name $shown {
        lappend lines "     - [expr {[dict exists $figures $name] ? [dict get $figures $name] : "no value"}]"
    }
    lappend lines "     - [expr {[llength $misses] ? [join $misses {; }] : "none"}]"
}
file mkdir doc
set channel [open doc/crossings.rst w]
puts $channel [join $lines \n]
close $channel
puts "crossings: wrote doc/crossings.rst"
