# ------------------------------------------------------------------------------
# zero_start.test    known-answer tests of benches/zero_start.tcl
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches zero_start.tcl]

set scratch [file join /tmp zero_start_test_[pid]]
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# An outer hint file with a continuation line, a .param in between, and an
# included inner file
write_file $scratch/inner_hints.inc "* inner\n.nodeset v(x.b)=0.5\n"
write_file $scratch/outer_hints.inc [join {
    "* outer, v(not.a.node)=1 in a comment"
    ".param hint = 1"
    ".nodeset v(a)={hint-0.1} v(x.c)=0"
    "+        v(x.d)=1.2"
    ".include inner_hints.inc"
    ".nodeset v(a)=0.9"
} "\n"]

test zero-nodes "every hinted node once, the included file's too, sorted" -body {
    lrange [split [string trim [zero_start $scratch/outer_hints.inc]] "\n"] 2 end
} -result {{.ic v(a)=0} {.ic v(x.b)=0} {.ic v(x.c)=0} {.ic v(x.d)=0}}

test zero-header "the output names its generator and source" -body {
    string match "* Typed out by benches/zero_start.tcl from outer_hints.inc*" \
        [zero_start $scratch/outer_hints.inc]
} -result 1

test zero-missing "a missing hint file fails" -body {
    zero_start $scratch/none.inc
} -returnCodes error -match glob -result "no hint file *none.inc"

test zero-garbled "a .nodeset card without a node fails" -body {
    write_file $scratch/bad_hints.inc ".nodeset a=1\n"
    zero_start $scratch/bad_hints.inc
} -returnCodes error -match glob -result "*names no node*"

test zero-empty "a file without hints fails" -body {
    write_file $scratch/empty_hints.inc "* nothing\n"
    zero_start $scratch/empty_hints.inc
} -returnCodes error -match glob -result "*names no node in a .nodeset"

file delete -force $scratch
cleanupTests
