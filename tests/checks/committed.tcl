# The committed library views equal the ones regenerated from the cells:
# lib/spmuller.lef against build/spmuller.lef, byte for byte.
source [file dirname [info script]]/common.tcl
foreach {committed built} [list lib/spmuller.lef build/spmuller.lef] {
    if {![file exists $root/$built]} { result 0 committed $committed "$built not built (run make)"; continue }
    if {![file exists $root/$committed]} { result 0 committed $committed "not committed"; continue }
    set same [expr {[readfile $root/$committed] eq [readfile $root/$built]}]
    result $same committed $committed [expr {$same ? "equals $built" : "differs from $built: run make lef and commit"}]
}
