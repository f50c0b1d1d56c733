set compile_limit 120                 ;# s

proc stop {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# Output of a command run under a time-out. A command that fails, times out or is
# missing stops the bench.
proc run {limit args} {
    if {[catch {exec timeout --kill-after=10 $limit {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            puts $output
            stop "[lindex $args 0] timed out after $limit s"
        }
        puts $output
        stop "[lindex $args 0] failed: $code"
    }
    return $output
}

# WORK FOLDER
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/tb
}
file mkdir $work
set image [file join $work $top.vvp]
file delete -force $image

# COMPILE AND RUN
set compiled [run $compile_limit iverilog -g2012 -s $top -o $image {*}$sources]
if {$compiled ne ""} {puts $compiled}
set output [run $run_limit vvp -n $image]

# ECHO AND FIGURES
# The summary lines are held back and printed once each, as parsed.
set values [dict create]
foreach line [split $output "\n"] {
    set name ""
    foreach figure $figures {
        if {[string match "$figure =*" $line]} {set name $figure}
    }
    if {$name eq ""} {
        puts $line
        continue
    }
    if {[dict exists $values $name] || ![regexp "^$name = (\[0-9\]+)\$" $line -> value]} {
        stop "summary line not parsed: '$line'"
    }
    dict set values $name $value
}
foreach figure $figures {
    if {![dict exists $values $figure]} {stop "no '$figure = N' line in the output of vvp"}
}
foreach figure $figures {
    puts "$figure = [dict get $values $figure]"
}
