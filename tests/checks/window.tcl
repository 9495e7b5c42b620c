#!/usr/bin/env tclsh
# tests/checks/window.tcl -- hysteresis window of a C-element cell.
#
#   tclsh tests/checks/window.tcl <cell> [--netlist FILE] [--report FILE]
#
# Run from the repository root.  For a C-element (its hand-written schematic
# cells/<cell>/<cell>.spice has the Schmitt feedback pair: an NMOS from the
# stack node X and a PMOS from the stack node Y, gated by the same node QB,
# whose far terminals are either the rails (VPWR / VGND, the paper's
# circuit) or the gate inputs of the stack devices that connect X / Y to
# QB (the cells' circuit without static current); each side is recognised
# on its own, see window::analyse in model/window.tcl) it checks:
#   1. the drawn feedback ratio read from the schematic (per device W/L,
#      feedback over the rail-side stack device at X / Y, N and P side)
#      equals the row "| <cell> | N | P |" of section 4 of
#      reports/schmitt.md (to the 3 decimals printed there);
#   2. on the extracted netlist build/<cell>/<cell>.rc.spice, all data
#      inputs tied (RESET_B / SET_B held at VDD, RESET / SET at 0), a slow
#      triangle 0 -> VDD -> 0 (100 us each way), the switching points of the
#      output at tt (25 C, 1.8 V) and ss (100 C, 1.6 V) satisfy
#         ViW = ViH - ViL > the minimum stated in reports/schmitt.md
#             ("Minimum window (checked): <mV> mV"),
#         ViL > 0.05 VDD and ViH < 0.95 VDD (rail margins: a driven 0 or 1
#             displaced by the supply / ground bounce of section 4 of the
#             report, 5 % VDD, must still switch the cell).
# Monte Carlo is not run here (minutes); model/window.tcl does it for the report.
#
# Output: "PASS window <cell> (...)" exit 0, or "FAIL window <cell>: ..."
# exit 1.  Cells that are not C-elements (no schematic, or no feedback pair)
# print nothing and exit 0; a cell of a C-element family (c2, c3, ac2, c2r,
# drcd2, lctrl) without a recognised feedback pair FAILs.  Work files: build/<cell>/window_check_<corner>/
# (window_check_<crc>_<corner>/ with --netlist).
#
# How the check was verified to be able to fail (by hand, c2_1 with keeper
# L 1.8, extraction of 2025-12):
#   * --netlist with a copy of the rc netlist without the feedback pair
#     (X3 P2, X8 N2) and the keeper (X5, X9):
#       FAIL window spmuller__c2_1: tt: ViW 1.8 mV <= 200 mV (ViH 851.7, ViL 849.9 mV)
#   * --report with a copy of the report whose c2_1 row says 0.600:
#       FAIL window spmuller__c2_1: N side ratio 0.568 (schematic) != 0.600 (report)
#   * both repeated on c2_1 after the static-current fix (feedback far
#     terminals on A; X3 / X8 are still the feedback pair in the extraction):
#     the same two FAIL lines.
#   * cells without the feedback pair (tap_1, fill_*, decap_4, drcd1_1,
#     mutex_1): no output, exit 0.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root model window.tcl]

proc fail {msg} { global cell; puts "FAIL window $cell: $msg"; exit 1 }

set cell [lindex $argv 0]
if {$cell eq ""} { puts stderr "usage: tclsh tests/checks/window.tcl <cell> \[--netlist FILE\] \[--report FILE\]"; exit 2 }
set netlist [file join $root build $cell $cell.rc.spice]
set report [file join $root reports schmitt.md]
foreach {o v} [lrange $argv 1 end] {
    switch -- $o {
        --netlist { set netlist $v }
        --report { set report $v }
        default { puts stderr "window: unknown option $o"; exit 2 }
    }
}
if {![file isdirectory [file join $root cells $cell]]} {
    puts stderr "window: cells/$cell: unknown cell"; exit 2
}
if {[catch {window::cellinfo $cell} info]} { fail $info }
if {$info eq ""} {
    # a cell of a C-element family must have its feedback pair recognised:
    # a silent skip there would be a check that cannot fail
    if {[regexp {^spmuller__(c2|c3|ac2|c2r|drcd2|lctrl)_\d+$} $cell]} {
        fail "cells/$cell/$cell.spice: no Schmitt feedback pair recognised in a C-element cell"
    }
    exit 0
}

set t0 [clock milliseconds]
# ---- 1. ratio: schematic vs report
if {![file readable $report]} { fail "$report: missing" }
set rep [fit::readfile $report]
if {![regexp -line "^\\|\\s*$cell\\s*\\|\\s*(\[0-9.\]+)\\s*\\|\\s*(\[0-9.\]+)\\s*\\|" $rep -> rn rp]} {
    fail "no row '| $cell | <N ratio> | <P ratio> |' in [file tail $report]"
}
if {![regexp {Minimum window \(checked\): ([0-9.]+) mV} $rep -> minmv]} {
    fail "no 'Minimum window (checked): <mV> mV' in [file tail $report]"
}
foreach side {n p} rep_r [list $rn $rp] label {N P} {
    set r [dict get $info ratio_$side]
    if {![string is double -strict $r]} { fail "$label side ratio from the schematic is $r" }
    if {abs($r - $rep_r) > 0.0005 + 1e-9} {
        fail [format "%s side ratio %.3f (schematic) != %s (report)" $label $r $rep_r]
    }
}

# ---- 2. window on the extracted netlist at tt and ss
if {![file readable $netlist]} { fail "$netlist: missing (build the views first)" }
# maximum time step ramp / 1000 (100 ns): at ramp / 250 the redrawn c2_1
# flipped early in a numerical glitch (tt ViH 789 mV against 1193 mV); every
# cell's switching points agree within 2 mV with ramp / 5000 (2026-12-17)
set window::nstep 1000
set tag check_
if {[file normalize $netlist] ne [file normalize [file join $root build $cell $cell.rc.spice]]} {
    set tag check_[format %08x [zlib crc32 [file normalize $netlist]]]_
}
if {[catch {window::run $cell $info {tt ss} $netlist 1e-4 0 2 $tag} res]} { fail "ngspice: $res" }
set parts {}
foreach cn {tt ss} {
    set vdd [dict get [window::corner $cn] vdd]
    lassign [dict get $res $cn rc] h l w
    if {$h eq "" || $l eq ""} { fail "$cn: output did not switch both ways (ViH '$h', ViL '$l')" }
    set wm [expr {1000.0*$w}]
    if {!($wm > $minmv)} {
        fail [format "%s: ViW %.1f mV <= %s mV (ViH %.1f, ViL %.1f mV)" $cn $wm $minmv [expr {1000*$h}] [expr {1000*$l}]]
    }
    if {!($l > 0.05*$vdd) || !($h < 0.95*$vdd)} {
        fail [format "%s: ViH %.1f / ViL %.1f mV not inside 0.05..0.95 VDD (%s V)" $cn [expr {1000*$h}] [expr {1000*$l}] $vdd]
    }
    lappend parts [format "%s ViH/ViL/ViW %.0f/%.0f/%.0f mV" $cn [expr {1000*$h}] [expr {1000*$l}] $wm]
}
set dt [expr {([clock milliseconds] - $t0)/1000.0}]
puts [format "PASS window %s (ratio N %.3f P %.3f = report; %s; > %s mV; %.0f s)" \
          $cell [dict get $info ratio_n] [dict get $info ratio_p] [join $parts {, }] $minmv $dt]
exit 0
