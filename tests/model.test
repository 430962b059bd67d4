package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python [file join $root build venv bin python3]

# the unit tests of the phase-domain model run in the venv that tools/setup makes
test model-python {the model's unittest suite passes} -body {
    if {![file executable $python]} {
        error "no python venv at $python; run tools/setup"
    }
    set status [catch {
        exec $python -m unittest discover -s [file join $root model] -p test_*.py 2>@1
    } output]
    if {$status} {
        puts $output
    }
    set status
} -result 0

cleanupTests
