# Model records outside CI: trip delay against fall rate and trim code, each with transistor points
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
foreach helper {raw crossing worst ngspice} {
    source [file join $root lib $helper.tcl]
}
set folder [file join $root build records]
file mkdir $folder

# the compiled model, copied so that a rebuild during the records leaves them alone
set osdi [file join $folder kaidet.osdi]
file copy -force [file join $root build model kaidet.osdi] $osdi

set corners {tt ss_cold ff_hot}
set rates {0.01 0.03 0.1 0.3 1 3 10}
set codes {0 1 2 3 4 5 6 7}

# transistor points beside the model's curves, at tt
set rate_points {0.1 1 10}
set code_point 0

proc delay {name cell control} {
    global root
    set fixture ".include [file join $root benches fixture.spice]\n.include [file join $root benches sweep.spice]"
    set log [ngspice::run $name "$cell\n$fixture" $control]
    return [ngspice::logged $log {^trip_delay = (\S+)} "trip delay of $name"]
}

# The delay bench's control with another fall rate (V/us) or trim code
proc varied {control rate code} {
    return "alterparam fall_rate=[expr {$rate * 1e6}]\nalterparam code=$code\nreset\n$control"
}

set rate_lines {}
set rate_point_lines {}
set code_lines {}
set code_point_lines {}
# fitted parameters, from the model bench at each corner
if {[catch {exec signoff sim signoff/kaidet.toml model --corner [join $corners ,] -j [llength $corners] --out build/records/signoff 2>@1} output]} {
    error "the model bench failed:\n$output"
}
foreach corner $corners {
    set run [file join $root build records signoff spec model $corner]
    set channel [open [file join $run model.card]]
    set parameters [string trim [read $channel]]
    close $channel

    set work [file join $folder $corner]
    file delete -force $work
    file mkdir $work
    foreach file {header.spice cells.spice} {
        file copy [file join $run $file] $work
    }
    cd $work
    ngspice::setup [file join $work header.spice] [file join $work cells.spice] $osdi
    set control [ngspice::delay_control $root]
    set model [ngspice::model_cell $parameters]
    set transistors ".include [file join $root circuit kaidet.spice]"

    foreach rate $rates {
        set value [delay model_rate_$rate $model [varied $control $rate 4]]
        set model_at($corner,$rate) $value
        lappend rate_lines "$corner $rate $value"
    }
    if {$corner eq "tt"} {
        foreach rate $rate_points {
            set value [delay transistor_rate_$rate $transistors [varied $control $rate 4]]
            set error [expr {100.0 * ($model_at($corner,$rate) - $value) / $value}]
            lappend rate_point_lines "$corner $rate $value [format %+.1f $error]"
        }
    }

    foreach code $codes {
        set value [delay model_code_$code $model [varied $control 1 $code]]
        lappend code_lines "$corner $code $value"
    }
    if {$corner eq "tt"} {
        set value [delay transistor_code $transistors [varied $control 1 $code_point]]
        lappend code_point_lines "$corner $code_point $value"
    }
    cd $root
}

# Records
set date [clock format [clock seconds] -format %Y-%m-%d]
foreach {file heading lines} [list \
    delay_rate.txt "corner, fall rate (V/us), model trip delay (ns)" $rate_lines \
    delay_rate_transistor.txt "corner, fall rate (V/us), transistor trip delay (ns), model error (%), five leaves extracted" $rate_point_lines \
    delay_code.txt "corner, trim code, model trip delay at 1 V/us (ns)" $code_lines \
    delay_code_transistor.txt "corner, trim code, transistor trip delay at 1 V/us (ns), five leaves extracted" $code_point_lines] {
    set channel [open [file join $folder $file] w]
    puts $channel "# $heading, make records of $date"
    puts $channel [join $lines \n]
    close $channel
    puts "$file:"
    puts [join $lines \n]
}
