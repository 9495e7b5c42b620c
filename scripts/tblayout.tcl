# Magic batch: the DRC test layouts, written as GDS into $BUILD.
#   MODE=cell CELL=<cell>   tb_<cell>: the cell between two spmuller__tap_1
#   MODE=abut CELLS="..."   tb_abut: two rows (the second flipped onto the shared
#                           VPWR rail) in which every spmuller cell sits beside
#                           itself, every other spmuller cell and the hs cells
#                           tapvpwrvgnd_1, inv_1, nand3b_1, fill_1, on both sides.
# Also runs Magic drc(full) on the result and writes drc_magic.txt.
set root [file normalize [file dirname [info script]]/..]
set out [file normalize $env(BUILD)]
proc die {msg} { puts stderr $msg; quit -noprompt; exit 1 }
file mkdir $out
set hsgds $env(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
set hslef $env(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef

# cell widths: spmuller from FIXED_BBOX, hs from the LEF
proc width {c} {
    global hswidth
    if {[info exists hswidth($c)]} { return $hswidth($c) }
    load $c -silent
    set bb [property FIXED_BBOX]
    if {$bb eq ""} { die "tblayout: $c: no FIXED_BBOX" }
    return [expr {[lindex $bb 2]*0.005}]
}

proc place {c x flip} {
    if {$flip} {
        box values ${x}um 3.33um ${x}um 3.33um
        getcell $c v
    } else {
        box values ${x}um 0um ${x}um 0um
        getcell $c
    }
}

if {$env(MODE) eq "cell"} {
    set cell $env(CELL)
    set cells [list $cell spmuller__tap_1]
    set top tb_$cell
} else {
    set cells $env(CELLS)
    set top tb_abut
}
# CELLDIR (optional): a folder searched first, e.g. a damaged copy of a cell
if {[info exists env(CELLDIR)]} { addpath [file normalize $env(CELLDIR)] }
foreach c $cells {
    set f $root/cells/$c/$c.mag
    if {[info exists env(CELLDIR)] && [file exists $env(CELLDIR)/$c.mag]} { set f $env(CELLDIR)/$c.mag }
    if {![file readable $f]} { die "tblayout: $f: no such layout" }
    addpath $root/cells/$c
}
if {$env(MODE) eq "abut"} {
    if {![file readable $hsgds]} { die "tblayout: $hsgds: sky130_fd_sc_hs GDS not found (FLOW_HOME?)" }
    gds readonly true
    gds read $hsgds
    set fh [open $hslef]; set lef [read $fh]; close $fh
    foreach line [split $lef \n] {
        if {[regexp {^MACRO\s+(\S+)} $line - m]} { set macro $m }
        if {[regexp {^\s*SIZE\s+([0-9.]+)\s+BY} $line - w]} { set hswidth($macro) $w }
    }
}
foreach c [concat $cells [array names hswidth]] { set W($c) [width $c] }
load $top -silent
select top cell
erase
if {$env(MODE) eq "cell"} {
    set seq [list spmuller__tap_1 $cell spmuller__tap_1]
} else {
    set hs {sky130_fd_sc_hs__tapvpwrvgnd_1 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__nand3b_1 sky130_fd_sc_hs__fill_1}
    set seq [list spmuller__tap_1]
    set n 0
    foreach c [lsort $cells] {
        foreach o [concat [lsort $cells] $hs] {
            if {2 * $W($c) + $W($o) > 28.0} {
                # c o c too wide for the taps on its two sides to reach
                # every diffusion (LU.2 / LU.3: 15 um): the same two
                # abutments c|o and o|c, with a tap between them
                lappend seq $c $o spmuller__tap_1 $o $c
            } else {
                lappend seq $c $o $c
            }
            # a tap every few cells keeps every well within latch-up reach
            lappend seq spmuller__tap_1
        }
    }
    lappend seq spmuller__tap_1
}
load $top -silent
foreach flip {0 1} {
    if {$env(MODE) eq "cell" && $flip} break
    set x 0.0
    foreach c $seq {
        place $c [format %.3f $x] $flip
        set x [expr {$x + $W($c)}]
    }
}
select top cell
cd $out
save $top
gds write $top.gds
drc style drc(full)
drc euclidean on
drc check
drc catchup
set n [drc list count total]
if {$n eq ""} { set n 0 }
set fh [open $out/$top.drc_magic.txt w]
puts $fh "count $n"
foreach {why boxes} [drc listall why] { puts $fh "[llength $boxes] $why" }
close $fh
quit -noprompt
