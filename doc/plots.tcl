# Writes doc/function_tt.png and doc/thresholds_tt.png from schematic runs at tt (needs gnuplot)
source [file join [file dirname [info script]] .. tests deck.tcl]
set folder [file join $deck::root build plots]
file mkdir $folder

# power-up, dip to 1.0 V and recovery
set data $folder/function.txt
deck::simulate $deck::root/benches/function.sp tt {vdd 1.8} circuit [list "wrdata $data v(vdd) v(rst_n)"]

# thresholds of every code
set log [deck::simulate $deck::root/benches/trim.sp tt {} circuit]
set channel [open $folder/thresholds.txt w]
foreach line [split $log \n] {
    if {[regexp {^code (\d): falling (\S+) V, rising (\S+) V} $line -> code falling rising]} {
        puts $channel "$code $falling $rising"
    }
}
close $channel

set script [string map [list @DATA@ $data @THRESHOLDS@ $folder/thresholds.txt @DOC@ $deck::root/doc] {
set terminal pngcairo size 720,400 font ",10" noenhanced
set output "@DOC@/function_tt.png"
set xlabel "time (us)"
set ylabel "V"
set key top right
set grid
set title "Power-up, dip to 1.0 V at 1 V/us and recovery, tt, schematic"
plot "@DATA@" using ($1*1e6):2 with lines lw 2 title "vdd", \
     "" using ($3*1e6):4 with lines lw 2 title "rst_n"
set output "@DOC@/thresholds_tt.png"
set xlabel "trim code"
set ylabel "threshold (V)"
set key top left
set title "Falling and rising thresholds at each trim code, tt, schematic"
set xtics 1
plot "@THRESHOLDS@" using 1:2 with linespoints lw 2 pt 7 title "falling", \
     "" using 1:3 with linespoints lw 2 pt 7 title "rising"
}]
exec gnuplot << $script
puts "wrote doc/function_tt.png and doc/thresholds_tt.png"
