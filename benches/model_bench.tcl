# =============================================================================
# model_bench.tcl   Deck runs and logged figures of the model benches
# =============================================================================

package require fileutil
source [file join [file dirname [info script]] model_measure.tcl]

set root    [pwd]
set folder  $env(SIGNOFF_DIR)
set corner  $env(SIGNOFF_CORNER)
set vdd     $env(SIGNOFF_VDD)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

# A deck is the corner's header and cells, any parameters, and a body from
# benches/. A run that ngspice fails or flags stops the bench. ngspice
# lowers the case of a .model line, its strings too, so $ROOT becomes the
# project's root relative to the folder that ngspice runs in, which keeps
# a d_cosim path whole under a root whose name has capitals.
proc simulate {name body {parameters {}}} {
    global root folder corner header netlist
    set channel [open [file join $root $body]]
    set text [string map [list {$ROOT} [fileutil::relative [pwd] $root]] [read $channel]]
    close $channel
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "* [file rootname [file tail $::argv0]] bench: $name at $corner"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    foreach {key value} $parameters {
        puts $channel ".param $key=$value"
    }
    puts $channel $text
    puts $channel ".end"
    close $channel

    set log [file join $folder $name.log]
    if {[catch {exec -ignorestderr ngspice -b $deck > $log 2>@1} message]} {
        puts "ngspice failed on $name: $message"
        exit 1
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach pattern {{^\s*(Error|ERROR|Fatal)\b} {Timestep too small} {simulation\(s\) aborted} {no such command}
                     {Unable to open input file} {mismatched XSPICE/co-simulator}} {
        if {[regexp -line -- $pattern $text line]} {
            puts "ngspice on $name: $line"
            exit 1
        }
    }
    return $text
}

proc logged {text name} {
    if {![regexp -line -- "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![measure::IsNumber $value]} {
        puts "no $name in the log: no figure"
        exit 1
    }
    return $value
}

proc label {v} {
    string map {. p - m} [format %.2f $v]
}
