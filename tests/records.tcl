# Model records outside CI: trip delay against fall rate and trim code, each with transistor points
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
foreach helper {raw crossing worst ngspice} {
    source [file join $root lib $helper.tcl]
}
set folder [file join $root build records]
file mkdir $folder

set corners {tt ss_cold ff_hot}
set rates {0.01 0.03 0.1 0.3 1 3 10}
set codes {0 1 2 3 4 5 6 7}

# transistor points beside the model's curves
set rate_point 0.1
set code_point 0

proc delay {name cell control} {
    global root
    set fixture ".include [file join $root benches fixture.spice]\n.include [file join $root benches sweep.spice]"
    set log [ngspice::run $name "$cell\n$fixture" $control]
    return [ngspice::logged $log {^trip_delay = (\S+)} "trip delay of $name"]
}

# The delay bench's control with another fall rate or trim code. The fall
# section sets rate=1e6 (V/s) and the threshold search comes first.
proc varied {control rate code} {
    if {[string first "alterparam rate=1e6" $control] < 0} {
        error "the delay bench's control block no longer sets rate=1e6 for its fall"
    }
    set control [string map [list "alterparam rate=1e6" "alterparam rate=[expr {$rate * 1e6}]"] $control]
    return "alterparam code=$code\n$control"
}

set rate_lines {}
set rate_points {}
set code_lines {}
set code_points {}
foreach corner $corners {
    # fitted parameters, from the model bench at this corner
    if {[catch {exec signoff sim signoff/kaidet.toml model --corner $corner 2>@1} output]} {
        error "the model bench failed at $corner:\n$output"
    }
    set run [file join $root build signoff kaidet.sim.model spec model $corner]
    set channel [open [file join $run command.log]]
    set log [read $channel]
    close $channel
    set parameters {}
    foreach name {v_os_mv v_lin_mv tau_ns v_ready v_w_mv r_out} {
        set value [ngspice::logged $log "^$name = (\\S+)" $name]
        switch -glob $name {
            *_mv {append parameters " [string range $name 0 end-3]=[expr {$value * 1e-3}]"}
            *_ns {append parameters " [string range $name 0 end-3]=[expr {$value * 1e-9}]"}
            default {append parameters " $name=$value"}
        }
    }
    for {set code 0} {$code < 8} {incr code} {
        append parameters " k$code=[ngspice::logged $log "^k$code = (\\S+)" k$code]"
        append parameters " dk$code=[ngspice::logged $log "^dk$code = (\\S+)" dk$code]"
    }

    set work [file join $folder $corner]
    file delete -force $work
    file mkdir $work
    foreach file {header.spice cells.spice} {
        file copy [file join $run $file] $work
    }
    cd $work
    ngspice::setup [file join $work header.spice] [file join $work cells.spice] [file join $root build model kaidet.osdi]
    set control [ngspice::delay_control $root]
    set model [ngspice::model_cell $parameters]
    set transistors ".include [file join $root circuit kaidet.spice]"

    foreach rate $rates {
        set value [delay model_rate_$rate $model [varied $control $rate 4]]
        lappend rate_lines "$corner $rate $value"
    }
    set value [delay transistor_rate $transistors [varied $control $rate_point 4]]
    lappend rate_points "$corner $rate_point $value"

    foreach code $codes {
        set value [delay model_code_$code $model [varied $control 1 $code]]
        lappend code_lines "$corner $code $value"
    }
    if {$corner eq "tt"} {
        set value [delay transistor_code $transistors [varied $control 1 $code_point]]
        lappend code_points "$corner $code_point $value"
    }
    cd $root
}

# Records
set date [clock format [clock seconds] -format %Y-%m-%d]
foreach {file heading lines} [list \
    delay_rate.txt "corner, fall rate (V/us), model trip delay (ns)" $rate_lines \
    delay_rate_transistor.txt "corner, fall rate (V/us), transistor trip delay (ns), reference and preamp extracted" $rate_points \
    delay_code.txt "corner, trim code, model trip delay at 1 V/us (ns)" $code_lines \
    delay_code_transistor.txt "corner, trim code, transistor trip delay at 1 V/us (ns), reference and preamp extracted" $code_points] {
    set channel [open [file join $folder $file] w]
    puts $channel "# $heading, make records of $date"
    puts $channel [join $lines \n]
    close $channel
    puts "$file:"
    puts [join $lines \n]
}
