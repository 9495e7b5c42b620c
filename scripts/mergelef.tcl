# Merge per-cell LEF macros into one library LEF (deterministic: cells in
# sorted order, one header).  tclsh scripts/mergelef.tcl OUT IN.lef ...
set out [lindex $argv 0]
set body {}
foreach f [lsort [lrange $argv 1 end]] {
    if {![file readable $f]} { puts stderr "mergelef: $f: no such LEF"; exit 1 }
    set fh [open $f]; set t [read $fh]; close $fh
    # the macro runs to "END <its name>" (not to the first END: the pins'
    # own END lines come before it)
    if {![regexp {(?s)MACRO (\S+)\s.*?\nEND \1[ \t]*\n} $t macro]} {
        puts stderr "mergelef: $f: no complete MACRO ... END <name> found"; exit 1
    }
    set macro [string trimright $macro]
    append body $macro\n\n
}
set fh [open $out w]
puts -nonewline $fh "VERSION 5.7 ;\nNOWIREEXTENSIONATPIN ON ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\n\n"
puts -nonewline $fh $body
puts $fh "END LIBRARY"
close $fh
