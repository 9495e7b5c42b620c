# The checks can fail.
# DRC: the deliberately bad layout tests/cases/drc_bad
# (li1 spacing, poly width, met1 width, diff spacing violations) must be
# reported by both Magic and the KLayout deck.
source [file dirname [info script]]/common.tcl
catch {exec tclsh $root/tests/checks/drc.tcl drc_bad --celldir $root/tests/cases/drc_bad --out $root/build/cases/drc_bad 2>@1} out
foreach check {drc_magic drc_klayout} {
    set caught [regexp -line "^FAIL $check drc_bad: (\[1-9\]\[0-9\]*) " $out - n]
    result $caught sanity "$check reports tests/cases/drc_bad" [expr {$caught ? "$n found" : "nothing found: [string trim $out]"}]
}

# The XOR check can fail: a kit cell compared with the kit must be found equal.
catch {exec /usr/bin/python3 $root/tests/checks/xor.py sky130_fd_sc_hd__inv_1 \
    $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds 2>@1} out
set caught [regexp -line {^FAIL xor sky130_fd_sc_hd__inv_1: .*equal kit cell} $out]
result $caught sanity "xor finds a kit cell equal to itself" [expr {$caught ? "found" : "not found: [string trim $out]"}]
