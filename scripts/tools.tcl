# Confirm the tools and kits the flow needs; one line per missing item.
set bad 0
foreach v {PDK_ROOT FLOW_HOME} {
    if {![info exists env($v)] || $env($v) eq ""} { puts stderr "tools: \$$v is not set"; incr bad }
}
foreach t {magic netgen klayout ngspice iverilog vvp tclsh setarch sta yosys} {
    if {[auto_execok $t] eq ""} { puts stderr "tools: $t: not found on PATH"; incr bad }
}
if {!$bad} {
    foreach f [list $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
                   $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl \
                   $env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
                   $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice \
                   $env(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds \
                   $env(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef] {
        if {![file readable $f]} { puts stderr "tools: $f: not found"; incr bad }
    }
}
if {![catch {exec /usr/bin/python3 -c "import klayout.db"}]} {} else { puts stderr "tools: /usr/bin/python3: the klayout Python module is missing"; incr bad }
exit [expr {$bad ? 1 : 0}]
