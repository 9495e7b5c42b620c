# The DRC checks can fail: the deliberately bad layout tests/cases/drc_bad
# (li1 spacing, poly width, met1 width, diff spacing violations) must be
# reported by both Magic and the KLayout deck.
source [file dirname [info script]]/common.tcl
catch {exec tclsh $root/tests/checks/drc.tcl drc_bad --celldir $root/tests/cases/drc_bad --out $root/build/cases/drc_bad 2>@1} out
foreach check {drc_magic drc_klayout} {
    set caught [regexp -line "^FAIL $check drc_bad: (\[1-9\]\[0-9\]*) " $out - n]
    result $caught sanity "$check reports tests/cases/drc_bad" [expr {$caught ? "$n found" : "nothing found: [string trim $out]"}]
}
