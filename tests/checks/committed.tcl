# The committed library views equal the ones regenerated from the cells:
# lib/spmuller.lef against build/spmuller.lef, byte for byte.
source [file dirname [info script]]/common.tcl
foreach {committed built} [list lib/spmuller.lef build/spmuller.lef] {
    if {![file exists $root/$built]} { result 0 committed $committed "$built not built (run make)"; continue }
    if {![file exists $root/$committed]} { result 0 committed $committed "not committed"; continue }
    set same [expr {[readfile $root/$committed] eq [readfile $root/$built]}]
    result $same committed $committed [expr {$same ? "equals $built" : "differs from $built: run make lef and commit"}]
}
# The merged LEF holds every cell's macro whole: from "MACRO <cell>" to
# "END <cell>" exactly as in build/<cell>/<cell>.lef (a merge that cut a
# macro at its first pin's END once went unnoticed: OpenROAD discarded the
# whole file).
if {[file exists $root/build/spmuller.lef]} {
    set merged [readfile $root/build/spmuller.lef]
    foreach d [lsort [glob -nocomplain -type d $root/cells/spmuller__*]] {
        set c [file tail $d]
        set f $root/build/$c/$c.lef
        if {![file exists $f]} { result 0 lef_merged $c "build/$c/$c.lef not built (run make)"; continue }
        if {![regexp "(?s)MACRO $c\\s.*?\\nEND $c\[ \\t\]*\\n" [readfile $f] macro]} {
            result 0 lef_merged $c "build/$c/$c.lef: no MACRO $c ... END $c"; continue
        }
        set ok [expr {[string first [string trimright $macro] $merged] >= 0}]
        result $ok lef_merged $c [expr {$ok ? "whole macro in build/spmuller.lef" : "build/spmuller.lef lacks the whole macro of build/$c/$c.lef"}]
    }
}
