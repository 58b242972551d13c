# Inputs come from the JISKIN_ variables of the environment. Each run and edge of the output port prints
# one record in the Liberty's time unit, such as "@sta rc rise arrival=1.990446 wire=0.0197". The arrival is at
# the output port, and the wire delay is that of the line on the same path. With JISKIN_TIMED = 0
# the script only reads and annotates the files, for a corner without its own Liberty.

proc fail {message} {
    puts "path.tcl: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc captured {command} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $command} message]
    set text [sta::redirect_string_end]
    if {$failed} {
        fail "$command: $message"
    }
    return $text
}

# A lookup outside the table extrapolates without a warning, so each axis value that report_dcalc
# prints must lie between the two index points that it prints beside it
proc check_tables {from to} {
    set text [captured [list report_dcalc -from $from -to $to -digits 6]]
    set axis ""
    set value ""
    set lines [split $text "\n"]
    set count [llength $lines]
    set checked 0
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^-+ ([a-z_]+) = (\S+)$} $line -> first first_value]} {
            # The second axis and its two index points follow on the next two lines
            if {![regexp {^\|\s+([a-z_]+) = (\S+)$} [lindex $lines [expr {$index + 1}]] -> second second_value]} {
                fail "$from to $to: report_dcalc gives one axis after $first, not two"
            }
            set second_points [regexp -all -inline {\S+} [string trimleft [lindex $lines [expr {$index + 2}]] "| "]]
            set first_points {}
            foreach row [lrange $lines [expr {$index + 4}] [expr {$index + 5}]] {
                lappend first_points [lindex [split [string trim $row] " "] 0]
            }
            foreach {name value points} [list $first $first_value $first_points $second $second_value $second_points] {
                if {[llength $points] != 2} {
                    fail "$from to $to: report_dcalc gives [llength $points] index points of $name, not two"
                }
                # report_dcalc prints six decimals, so a value on an index point may read one unit past it
                set low [lindex $points 0]
                set high [lindex $points 1]
                if {$value < $low - 2e-6 || $value > $high + 2e-6} {
                    fail "$from to $to: $name $value lies outside its table, beyond index points $low and $high"
                }
            }
            incr checked
        }
    }
    if {$checked == 0} {
        fail "$from to $to: report_dcalc gives no table lookup"
    }
}

proc time_path {run} {
    foreach edge {rise fall} {
        set ends [find_timing_paths -${edge}_to [get_ports out] -path_delay max]
        if {[llength $ends] != 1} {
            fail "$run: [llength $ends] paths end at out with a $edge, not one"
        }
        set points [get_property [lindex $ends 0] points]
        set pins {}
        set arrivals {}
        foreach point $points {
            lappend pins [get_full_name [get_property $point pin]]
            lappend arrivals [get_property $point arrival]
        }
        set wanted [list in driver/$::driver_input driver/$::driver_output receiver/$::receiver_input \
                        receiver/$::receiver_output out]
        if {$pins ne $wanted} {
            fail "$run: the path runs through $pins, not $wanted"
        }
        check_tables driver/$::driver_input driver/$::driver_output
        check_tables receiver/$::receiver_input receiver/$::receiver_output
        # The line runs from the driver's output, the third point, to the receiver's input, the fourth
        set wire [expr {[lindex $arrivals 3] - [lindex $arrivals 2]}]
        puts "@sta $run $edge arrival=[lindex $arrivals end] wire=$wire"
    }
}

set log [setting JISKIN_LOG]
log_begin $log

set timed [setting JISKIN_TIMED]
set driver_input [setting JISKIN_DRIVER_INPUT]
set driver_output [setting JISKIN_DRIVER_OUTPUT]
set receiver_input [setting JISKIN_RECEIVER_INPUT]
set receiver_output [setting JISKIN_RECEIVER_OUTPUT]

read_liberty [setting JISKIN_LIBERTY]
read_verilog [setting JISKIN_VERILOG]
link_design bench_path
read_spef [setting JISKIN_SPEF]

# Every net annotated
set annotation [captured {report_parasitic_annotation -report_unannotated}]
foreach kind {unannotated {partially unannotated}} {
    if {![regexp "Found (\\d+) $kind drivers" $annotation -> found]} {
        fail "report_parasitic_annotation gives no count of $kind drivers"
    }
    if {$found != 0} {
        fail "$found $kind drivers after read_spef:\n$annotation"
    }
}

# The bench's input ramp and receiver load, in the Liberty's own units and slew thresholds
create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual [get_ports in]
set_output_delay 0 -clock virtual [get_ports out]
set_input_transition [setting JISKIN_INPUT_SLEW] [get_ports in]
set_load [setting JISKIN_LOAD] [get_ports out]

if {$timed} {
    time_path rc
}

read_sdf [setting JISKIN_SDF]
set annotated [captured {report_annotated_delay}]
if {![regexp {internal net arcs\s+(\d+)\s+(\d+)\s+(\d+)} $annotated -> total done left]} {
    fail "report_annotated_delay gives no count of internal net arcs"
}
if {$total != 1 || $done != 1 || $left != 0} {
    fail "read_sdf annotates $done of $total internal net arcs:\n$annotated"
}

if {$timed} {
    time_path sdf
}

# Any warning or error of OpenSTA fails the run
log_end
set channel [open $log]
set text [read $channel]
close $channel
set messages [regexp -all -inline -line {^(?:Warning|Error).*$} $text]
if {[llength $messages] > 0} {
    fail "OpenSTA gave [llength $messages] warnings or errors: [join $messages { | }]"
}
puts "path.tcl: done"
