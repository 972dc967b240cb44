#!/usr/bin/env tclsh
# Writes doc/crossings.md from a `signoff sim` run of the crossing corners (make crossings)

# COMMIT: the commit that the runs were made at (default: this work tree's HEAD)
if {$argc != 3 && $argc != 4} {
    puts stderr "usage: crossings_record.tcl SPEC_FOLDER COMMAND_LINE OUTPUT ?COMMIT?"
    exit 2
}
lassign $argv spec command output commit
if {$commit eq ""} {
    set commit [exec git -C [file dirname [file normalize [info script]]] rev-parse --short HEAD]
}

foreach name {table.md values.csv} {
    if {![file readable [file join $spec $name]]} {
        puts stderr "crossings_record: no $name in $spec"
        exit 1
    }
}

set stream [open [file join $spec table.md]]
set table [string trim [read $stream]]
close $stream

set stream [open [file join $spec values.csv]]
set lines [split [string trim [read $stream]] \n]
close $stream
if {[lindex $lines 0] ne "row,where,value,unit,netlist" || [llength $lines] < 2} {
    puts stderr "crossings_record: values.csv has no rows or an unknown header"
    exit 1
}

set out [open $output w]
puts $out "# Crossings"
puts $out ""
puts $out "Written by `make crossings` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]\
from one unsampled run of each bench, made at commit $commit, at the crossing corners of\
`signoff/crossings/orpsa_crossings.toml`:"
puts $out ""
puts $out "    $command"
puts $out ""
puts $out "Worst value of each row over the crossing corners, as signoff reports it (misses included):"
puts $out ""
puts $out $table
puts $out ""
puts $out "Every value by corner:"
puts $out ""
puts $out "| Row | Corner | Value | Unit | View |"
puts $out "|---|---|---|---|---|"
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5} {
        puts stderr "crossings_record: unparsed line in values.csv: $line"
        exit 1
    }
    puts $out "| [join $fields { | }] |"
}
close $out
