# The controller inside ngspice through d_cosim: every edge of tests/cases/ctrl_cosim_smoke.sp

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# ngspice lowers the case of sim_args, so the image is linked beside the deck by a relative name
proc smoke_run {} {
    global root
    set folder [file join $root build cosim_smoke]
    file delete -force $folder
    file mkdir $folder
    set stream [open [file join $root spice sar_ctrl.spice]]
    set text [string map [list {$ROOT/build/rtl/sar_ctrl.vvp} ./ctrl.vvp] [read $stream]]
    close $stream
    set stream [open [file join $folder sar_ctrl.spice] w]
    puts -nonewline $stream $text
    close $stream
    set stream [open [file join $root tests cases ctrl_cosim_smoke.sp]]
    set text [string map [list ../../spice/sar_ctrl.spice sar_ctrl.spice] [read $stream]]
    close $stream
    set stream [open [file join $folder smoke.sp] w]
    puts -nonewline $stream $text
    close $stream
    file link -symbolic [file join $folder ctrl.vvp] [file join $root build rtl sar_ctrl.vvp]
    set log [exec sh -c "cd [list $folder] && ngspice -b smoke.sp 2>&1"]
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

test cosim-edges {every controller output lands 1.5 ns after its planned edge of CLKA} -body {
    set found [smoke_run]
    set delays [dict filter $found key d_*]
    set wrong [dict filter $delays script {name value} {expr {$value < 1.45e-9 || $value > 1.6e-9}}]
    list [dict size $delays] $wrong
} -result {32 {}}

test cosim-code {trim search end code and the merged output word} -body {
    set found [smoke_run]
    list [dict get $found dout_code] [dict get $found v_t4] [dict get $found v_to0]
} -result {1.720000e+02 1.800000e+00 1.800000e+00}

cleanupTests
