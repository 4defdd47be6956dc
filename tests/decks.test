package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts decks.tcl]

# DECK PARTS
test deck-parts-plain {without a hook the includes stay in the body and .end leaves it} -body {
    lassign [blocks::deck_parts op_bandgap] title body control
    list [string match "bandgap plain*" $title] [regexp -line {^\.include spice/bandgap\.spice$} $body] \
        [regexp -nocase -line {^\.end$} $body] [string match ".control*.endc" $control]
} -result {1 1 0 1}

test deck-parts-hook {the hook replaces every include of the body} -body {
    lassign [blocks::deck_parts psrr {apply {{line} {list "* was $line"}}}] title body control
    list [regexp -line {^\.include} $body] [regexp -line {^\* was \.include spice/strobe_ref\.spice$} $body]
} -result {0 1}

test deck-parts-missing {a deck that is not there fails} -body {
    blocks::deck_parts no_such_deck
} -returnCodes error -match glob -result {*missing*}

cleanupTests
