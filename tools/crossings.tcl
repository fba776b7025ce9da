# Pribal crossings table

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Each set: its configuration, the view it simulates, its benches, its corners and the
# figures shown
set sets {
    schematic {
        config benches/crossings.toml
        view "the schematic"
        benches {ac ac_low noise startup gainstep}
        corners {
            slow_cold_high {ss 1.32 -20 wcs}
            fast_hot_low   {ff 1.08 85 bcs}
            fast_wcs       {ff 1.32 -20 wcs}
            slow_bcs       {ss 1.08 85 bcs}
        }
        shown {
            ac.gain_min_db ac.s11_max_db ac.imbalance_max_db noise.nf_max_db
            startup.quiet_pp_mv startup.xpxn_window_pp_mv startup.vbp_v
            ac_low.step_db ac_low.s11_max_db gainstep.settle_us gainstep.glitch_pp_mv
        }
    }
    extracted {
        config benches/crossings_extracted.toml
        view "the extracted core"
        benches {ac noise}
        corners {
            typ_hot_low    {tt 1.08 85 typ}
            fast_hot_high  {ff 1.32 85 bcs}
            fast_hot_low   {ff 1.08 85 bcs}
            slow_bcs       {ss 1.08 85 bcs}
        }
        shown {
            ac.gain_min_db ac.s11_max_db ac.imbalance_max_db noise.nf_max_db
        }
    }
}

# Run each corner of a set and keep what it prints
proc run_set {name config benches corners shown} {
    global root
    set results {}
    foreach {corner setting} $corners {
        puts "crossings: $name $corner"
        flush stdout
        set out build/crossings/$name/$corner
        set status [catch {exec signoff sim $config {*}$benches --corner $corner --samples 0 --out $out -j 2 2>@1} log]
        set figures {}
        set misses {}
        foreach line [split $log \n] {
            if {[regexp {^(\w+) \S+: (.*)$} $line -> bench list] && $bench in $benches} {
                foreach pair [split $list ,] {
                    if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> figure value]} {
                        dict set figures $bench.$figure $value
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
    return $results
}

# Write a set's table
proc table {results shown} {
    set lines {}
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
    return $lines
}

# Run both sets and write the page
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set lines {}
lappend lines "Crossings" "=========" ""
lappend lines "This file is written by \`\`tools/crossings.tcl\`\` (\`\`make crossings\`\`), run on $date."
lappend lines "Each crossing runs once, outside CI. A miss names the specification's row and its limit."
dict for {name set} $sets {
    dict with set {}
    set results [run_set $name $config $benches $corners $shown]
    set title [string totitle "$name view"]
    lappend lines "" $title [string repeat - [string length $title]] ""
    lappend lines "\`\`signoff sim $config [join $benches " "] --corner CORNER --samples 0\`\`"
    lappend lines "on $view."
    lappend lines "" {*}[table $results $shown]
}
file mkdir doc
set channel [open doc/crossings.rst w]
puts $channel [join $lines \n]
close $channel
puts "crossings: wrote doc/crossings.rst"
