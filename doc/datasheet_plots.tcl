# Typical curves of the datasheet: tclsh doc/datasheet_plots.tcl ?-runs FOLDER? ?RECORDS?
#
# With -runs, the curves come from the run folders of an earlier signoff run of
# signoff/kaidet.toml (for example a CI clone's build/signoff/kaidet), and otherwise
# from signoff sim runs made here.

set root [file normalize [file join [file dirname [info script]] ..]]
set records build/records
set runs ""
set arguments $argv
if {[lindex $arguments 0] eq "-runs"} {
    set runs [file normalize [lindex $arguments 1]]
    set arguments [lrange $arguments 2 end]
}
if {[llength $arguments] > 0} {
    set records [lindex $arguments 0]
}
set recordsPath [file normalize $records]
cd $root
file mkdir build/datasheet

set corners {tt ss_cold ff_hot}
set cornerList [join $corners ", "]
set today [clock format [clock seconds] -format %Y-%m-%d]
set source "five leaves extracted"
set origin [expr {$runs eq "" ? "runs of $today" : "sign-off run of [clock format [file mtime $runs] -format %Y-%m-%d]"}]
set done {}

proc fail {message} {
    puts stderr $message
    exit 1
}

proc readFile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run folder of one bench at one corner: the earlier run's with -runs, or a new
# signoff sim, which empties the bench's build folder on each call, so the caller
# copies what it needs before the next corner.
proc simulate {bench corner} {
    global runs
    if {$runs ne ""} {
        set folder $runs/spec/$bench/$corner
        if {![file isdirectory $folder]} {
            fail "$folder is missing: -runs must name the folder of a signoff run of signoff/kaidet.toml"
        }
        return $folder
    }
    if {[catch {exec signoff sim signoff/kaidet.toml $bench --corner $corner 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        fail "signoff sim $bench --corner $corner failed:\n$output"
    }
    return build/signoff/kaidet.sim.$bench/spec/$bench/$corner
}

proc gnuplot {script png} {
    file delete $png
    if {[catch {exec gnuplot << $script 2>@1} output]} {
        fail "gnuplot failed on $png:\n$output"
    }
    if {![file exists $png] || [file size $png] == 0} {
        fail "$png was not written"
    }
}

set style {
set terminal pngcairo size 640,400 font ",9" noenhanced
set grid
set linetype 1 lc rgb "#1f5fa8" lw 4 pt 7 ps 1.5
set linetype 2 lc rgb "#2a9d4b" lw 2 pt 5 ps 1
set linetype 3 lc rgb "#c8402c" lw 2 pt 9 ps 1
}

# power-up, dip and recovery
set wave {}
foreach corner $corners {
    set folder [simulate function $corner]
    if {![file exists $folder/function_wave.txt]} {
        fail "function at $corner wrote no function_wave.txt (is the wrdata line in benches/function.sp?)"
    }
    if {![regexp -line {^level_error = } [readFile $folder/run.log]]} {
        fail "$folder/run.log has no level_error line"
    }
    append wave "# $corner: time (us), vdd (V), rst_n (V)\n"
    set count 0
    foreach line [split [readFile $folder/function_wave.txt] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 4} {
            lassign $fields time vdd - rstn
            append wave [format "%.4f %.5f %.5f\n" [expr {$time * 1e6}] $vdd $rstn]
            incr count
        }
    }
    if {$count < 100} {
        fail "$folder/function_wave.txt holds only $count points"
    }
    append wave "\n\n"
}
writeFile build/datasheet/function.txt $wave

set panels ""
set index 0
foreach corner $corners {
    set top [expr {0.85 - 0.255 * $index}]
    append panels "set tmargin at screen $top\nset bmargin at screen [expr {$top - 0.215}]\n"
    append panels "set ylabel \"$corner (V)\"\n"
    if {$index == 2} {
        append panels "set format x \"%g\"\nset xlabel \"time (us)\"\n"
    }
    append panels "plot \"build/datasheet/function.txt\" index $index using 1:2 with lines lc rgb \"#9a9a9a\" lw 3 title \"vdd\", \\\n"
    append panels "     \"\" index $index using 1:3 with lines lc rgb \"#c8402c\" lw 2 dt 2 title \"rst_n\"\n"
    append panels "unset key\n"
    incr index
}
gnuplot "$style
set output \"doc/datasheet_function.png\"
set size 1,1
set multiplot title \"Power-up, dip to 1.0 V at 1 V/us and recovery\\n$cornerList, $source, $origin\"
set lmargin at screen 0.09
set rmargin at screen 0.84
set xrange \[0:65\]
set yrange \[-0.1:2.1\]
set ytics 0,0.5,2
set format x \"\"
set key at screen 0.99,0.85 top right
$panels
unset multiplot
" doc/datasheet_function.png
lappend done "doc/datasheet_function.png from the function runs at $cornerList"

# thresholds and hysteresis at every code
set thresholds "# code, then falling and rising thresholds (V) at $cornerList\n"
set widths "# code, then hysteresis (mV) at $cornerList\n"
foreach corner $corners {
    set log [readFile [simulate trim $corner]/run.log]
    foreach code {0 1 2 3 4 5 6 7} {
        set pattern "^code $code: falling (\\S+) V, rising (\\S+) V\\s*\\nhysteresis = (\\S+)"
        if {![regexp -line $pattern $log -> falling rising width]} {
            fail "trim run.log at $corner lacks the lines of code $code"
        }
        dict lappend levels $code $falling $rising
        dict lappend hysteresis $code [format %.3f [expr {$width * 1e3}]]
    }
}
foreach code [dict keys $levels] {
    append thresholds "$code [dict get $levels $code]\n"
    append widths "$code [dict get $hysteresis $code]\n"
}
writeFile build/datasheet/thresholds.txt $thresholds
writeFile build/datasheet/hysteresis.txt $widths

set curves [list "1.54 + 0.02*x with lines lc rgb \"#c0c0c0\" lw 8 title \"nominal\""]
set hysteresisCurves {}
set index 0
foreach corner $corners {
    set column [expr {2 + 2 * $index}]
    set hollow [lindex {6 4 8} $index]
    incr index
    lappend curves "\"build/datasheet/thresholds.txt\" using 1:$column with linespoints lt $index title \"falling, $corner\""
    lappend curves "\"\" using 1:[expr {$column + 1}] with linespoints lt $index dt 2 pt $hollow title \"rising, $corner\""
    lappend hysteresisCurves "\"build/datasheet/hysteresis.txt\" using 1:[expr {$index + 1}] with linespoints lt $index title \"$corner\""
}
lappend hysteresisCurves "30 with lines lc rgb \"black\" lw 1 dt 3 title \"limits\"" "60 with lines lc rgb \"black\" lw 1 dt 3 notitle"

gnuplot "$style
set output \"doc/datasheet_thresholds.png\"
set title \"Falling and rising thresholds at each trim code\\n$cornerList, $origin\\n$source\"
set xlabel \"trim code\"
set ylabel \"threshold (V)\"
set xrange \[-0.3:7.3\]
set xtics 1
set key inside bottom right
plot [join $curves {, }]
" doc/datasheet_thresholds.png
lappend done "doc/datasheet_thresholds.png from the trim runs at $cornerList"

gnuplot "$style
set output \"doc/datasheet_hysteresis.png\"
set title \"Hysteresis at each trim code\\n$cornerList, $origin\\n$source\"
set xlabel \"trim code\"
set ylabel \"hysteresis (mV)\"
set xrange \[-0.3:7.3\]
set yrange \[25:65\]
set xtics 1
set key inside left top at graph 0.02,0.84
plot [join $hysteresisCurves {, }]
" doc/datasheet_hysteresis.png
lappend done "doc/datasheet_hysteresis.png from the trim runs at $cornerList"

# trip delay against fall rate, from the records
set missing {}
foreach name {delay_rate delay_rate_transistor} {
    if {![file exists $recordsPath/$name.txt]} {
        lappend missing "delay-rate plot not drawn: $records/$name.txt is missing, run make records first"
    }
}
if {$missing eq ""} {
    foreach name {delay_rate delay_rate_transistor} {
        set found($name) {}
        foreach line [split [readFile $recordsPath/$name.txt] \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {$fields eq "" || [string match #* [lindex $fields 0]]} {
                continue
            }
            lassign $fields corner rate delay
            set width [dict get {delay_rate 3 delay_rate_transistor 4} $name]
            if {[llength $fields] != $width || ![string is double -strict $rate] || ![string is double -strict $delay]} {
                fail "$records/$name.txt: cannot read \"$line\""
            }
            dict lappend found($name) $corner [list $rate $delay]
        }
    }

    set blocks ""
    set curves {}
    set index 0
    # transistor points where the records have them (tt)
    set lineType 0
    foreach corner $corners {
        incr lineType
        if {![dict exists $found(delay_rate) $corner]} {
            fail "$records/delay_rate.txt has no lines at $corner"
        }
        foreach name {delay_rate delay_rate_transistor} {
            if {![dict exists $found($name) $corner]} {
                continue
            }
            append blocks "# $corner, $name: rate (V/us), delay (ns)\n"
            append blocks [join [lsort -real -index 0 [dict get $found($name) $corner]] \n] "\n\n\n"
            if {$name eq "delay_rate"} {
                lappend curves "\"build/datasheet/delay_rate.txt\" index $index with lines lt $lineType title \"model, $corner\""
            } else {
                lappend curves "\"\" index $index with points lt $lineType pt 7 title \"transistors, $corner\""
            }
            incr index
        }
    }
    if {![dict exists $found(delay_rate_transistor) tt]} {
        fail "$records/delay_rate_transistor.txt has no lines at tt"
    }
    writeFile build/datasheet/delay_rate.txt $blocks

    # The records come from an earlier run, so they carry the date of their file.
    set recordDate [clock format [file mtime $recordsPath/delay_rate_transistor.txt] -format %Y-%m-%d]
    gnuplot "$style
set output \"doc/datasheet_delay_rate.png\"
set title \"Trip delay against supply fall rate, Verilog-A model and transistors\\n$cornerList, records of $recordDate\\n$source\"
set xlabel \"fall rate (V/us)\"
set ylabel \"trip delay (ns)\"
set logscale x
set xrange \[0.01:10\]
set format x \"%g\"
set key outside right center
plot [join $curves {, }]
" doc/datasheet_delay_rate.png
    lappend done "doc/datasheet_delay_rate.png from $records/delay_rate.txt and $records/delay_rate_transistor.txt"
}

foreach line $done {
    puts $line
}
if {$missing ne ""} {
    puts stderr [join $missing \n]
    exit 1
}
