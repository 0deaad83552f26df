# ------------------------------------------------------------------------------
# all.tcl    runs the project's own Tcl tests
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]

# Each test file runs in its own tclsh and closes with tcltest's count line
set passed 0
set failed 0
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $file -verbose {pass error} 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        puts "[file tail $file]: no count line, counted as one failure"
        incr failed
        continue
    }
    # A skipped test is a check that did not run
    incr passed $good
    incr failed [expr {$bad + $skipped}]
    if {$status && $bad == 0} {
        puts "[file tail $file]: exited with an error"
        incr failed
    }
}
puts "tcl tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
