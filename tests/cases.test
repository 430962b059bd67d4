package require tcltest 2.5
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]

proc contents {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

test cases-generated {the committed waveform cases equal a fresh generation} -body {
    set fresh [makeDirectory generated_cases]
    exec [info nameofexecutable] [file join $cases generate.tcl] $fresh
    set differ {}
    set written [lsort [lmap path [glob -directory $fresh *] {file tail $path}]]
    foreach name $written {
        set committed [file join $cases $name]
        if {![file exists $committed] || [contents $committed] ne [contents [file join $fresh $name]]} {
            lappend differ $name
        }
    }
    removeDirectory generated_cases
    list [llength $written] $differ
} -result {13 {}}

cleanupTests
