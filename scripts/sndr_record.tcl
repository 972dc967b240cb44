#!/usr/bin/env tclsh
# Writes doc/sndr_transistors.md from a `signoff sim` run of the sine benches (make sndr-transistors)

# COMMIT: the commit that the runs were made at (default: this work tree's HEAD)
if {$argc != 3 && $argc != 4} {
    puts stderr "usage: sndr_record.tcl SPEC_FOLDER COMMAND_LINE OUTPUT ?COMMIT?"
    exit 2
}
lassign $argv spec command output commit
if {$commit eq ""} {
    set commit [exec git -C [file dirname [file normalize [info script]]] rev-parse --short HEAD]
}

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

# "name = value" figures from every log of one bench at one corner
proc figures {folder} {
    set found [dict create]
    foreach path [glob -nocomplain -directory $folder *.log] {
        set stream [open $path]
        foreach line [split [read $stream] \n] {
            if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]
                && [string is double -strict $value]} {
                dict set found $name $value
            }
        }
        close $stream
    }
    return $found
}

set corners [lsort [lmap path [glob -nocomplain -type d -directory [file join $spec sine_transistors] *] {
    file tail $path
}]]
if {[llength $corners] == 0} {
    puts stderr "sndr_record: no transistor sine run in $spec"
    exit 1
}

set rows {}
set tones {}
foreach corner $corners {
    set transistors [figures [file join $spec sine_transistors $corner]]
    set model [figures [file join $spec sine_model $corner]]
    foreach {view found keys} [list \
            "transistors" $transistors {sndr_db sfdr_db enob} \
            "model, noise off" $model {sndr_noiseless_db sfdr_noiseless_db enob_noiseless} \
            "model, noise on" $model {sndr_db sfdr_db enob}] {
        set values {}
        foreach key $keys {
            if {![dict exists $found $key]} {
                puts stderr "sndr_record: $corner, $view: no $key"
                exit 1
            }
            lappend values [dict get $found $key]
        }
        lappend rows "| $corner | $view | [join $values { | }] |"
    }

    # the tone of each record: amplitude, and the transistors' sampling delay against the model
    # the transistor record holds every conversion after calibration, the model's only the 64
    set records {}
    foreach {path first} [list [file join $spec sine_transistors $corner sine.codes] 2 \
                               [file join $spec sine_model $corner sine_noiseless.codes] 0] {
        if {[catch {lrange [spectrum::read_codes $path] $first [expr {$first + 63}]} codes]
            || [llength $codes] != 64} {
            puts stderr "sndr_record: no 64 codes in $path"
            exit 1
        }
        lappend records [spectrum::tone $codes 31]
        if {$first == 2} {
            set codes_of($corner) $codes
        }
    }
    lassign $records transistor_tone model_tone
    set delay [expr {([lindex $transistor_tone 1] - [lindex $model_tone 1])
                     / (2.0 * acos(-1.0) * 31 / 64.0 * 20e6)}]

    # the model again, noise off, its sine that much ahead so that it samples where the
    # transistors do, and the two records code by code
    set folder [file join $spec sine_model $corner]
    set aligned [file join $folder sine_aligned.codes]
    if {[catch {exec vvp -n [file join $folder model_tb.vvp] +params=[file join $folder model.params] \
                    +stimulus=sine +samples=64 +cycles=31 +skip=2 +noise=0 \
                    +advance_ns=[format %.4f [expr {1e9 * $delay}]] +codes=$aligned} message]} {
        puts stderr "sndr_record: the aligned model run failed: $message"
        exit 1
    }
    set model_codes [spectrum::read_codes $aligned]
    set found [spectrum::analyse $model_codes 31]
    lappend rows [format "| %s | model, noise off, sampled %.2f ns later | %.2f | %.2f | %.3f |" \
        $corner [expr {1e9 * $delay}] [dict get $found sndr_db] [dict get $found sfdr_db] \
        [dict get $found enob]]
    set same 0
    set worst 0
    foreach a $codes_of($corner) b $model_codes {
        incr same [expr {$a == $b}]
        set worst [expr {max($worst, abs($a - $b))}]
    }
    lappend tones [format "| %s | %.2f | %.2f | %.2f | %d of 64 | %d |" $corner \
        [lindex $transistor_tone 0] [lindex $model_tone 0] [expr {1e9 * $delay}] $same $worst]
}

set out [open $output w]
puts $out "# SNDR of the transistor converter beside the model"
puts $out ""
puts $out "Written on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from unsampled runs, made at commit\
$commit, of the benches in `signoff/records/orpsa_records.toml`, which `make sndr-transistors` makes:"
puts $out ""
puts $out "    $command"
puts $out ""
puts $out "Both see the same stimulus: a coherent sine of 31 periods in 64 conversions (9.69 MHz at\
20 MS/s), -0.5 dBFS, running from reset, and the 64 conversions after the first two past\
calibration. The transistor run is the assembly with the extracted fcmp (`benches/sine.sp`).\
ngspice's devices make no noise in a transient, so the noise-off model is its like, and the\
noise-on model shows what noise adds. With 64 conversions the figures carry about 1 dB of\
uncertainty from the quantization pattern alone."
puts $out ""
puts $out "| Corner | View | SNDR (dB) | SFDR (dB) | ENOB |"
puts $out "|---|---|---|---|---|"
puts $out [join $rows \n]
puts $out ""
puts $out "The controller's outputs leave 1.5 ns after their edges in the assembly and at once in the\
model's RTL, so the two sample the sine at slightly different instants, and with 64 conversions\
that alone moves the SNDR of an ideal quantizer by about 1 dB. The two records' tones give the\
amplitude in codes and how much later the transistors sample; the model, run again with its sine\
that much ahead, then sees the same input at its sampling instants, and its codes are compared\
with the transistors' one by one."
puts $out ""
puts $out "| Corner | Amplitude, transistors | Amplitude, model | Transistors sample later by (ns) |\
Same code, aligned model | Largest difference (LSB) |"
puts $out "|---|---|---|---|---|---|"
puts $out [join $tones \n]
close $out
