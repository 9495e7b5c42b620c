# scripts/drcd4.tcl -- issue 6: four-bit dual-rail completion.
#
#   tclsh scripts/drcd4.tcl            (from anywhere; needs $PDK_ROOT, ngspice)
#
# Compares
#   tree   two spmuller__drcd2_1 (bits 0,1 and bits 2,3) into one
#          spmuller__c2_1 (A = D01, B = D23): the R+C extracted netlists
#          build/<cell>/<cell>.rc.spice; area = sum of the LEF SIZEs.
#          Netlist form: designs/drcd4_tree.v.
#   drcd4  a one-cell candidate spmuller__drcd4_1, written below by hand as a
#          transistor-level schematic (as before drawing), simulated with the stated
#          wiring / junction allowance; area estimated from its device count
#          and the sites-per-device density of the drawn logic cells.
# and, to calibrate the allowance, the tree again built from the hand-written
# schematics cells/<cell>/<cell>.spice with the same allowance (tree_sch).
# drcd4_rc  the drawn cell spmuller__drcd4_1: its R+C extracted netlist
#          build/spmuller__drcd4_1/spmuller__drcd4_1.rc.spice, width from its
#          LEF (make build/spmuller__drcd4_1/spmuller__drcd4_1.gds); the
#          conclusion is drawn from these measured figures.
#
# Measured at tt (25 C, 1.8 V) and ss (100 C, 1.6 V), sections tt / ss of
# $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice; ideal PWL inputs,
# slew 0.1 ns 10-90 % (0.125 ns linear 0-100 % ramp); 5 fF on D.
# For each bit k (0..3) as the last bit and each rail (T or F) of it:
#   t = 1.0, 1.3, 1.6 ns  the three other bits become valid (their rail of
#                         the same polarity as the case, T or F)
#   t = 3.0 ns            bit k becomes valid       -> empty-to-done delay
#   t = 6.0, 6.3, 6.6 ns  the three other bits empty
#   t = 9.0 ns            bit k empties             -> done-to-empty delay
#   stop 12 ns.  Delay = input 50 % to D 50 %.  Functional checks: D < 10 %
#   VDD at 2.95 ns, > 90 % at 5.95 ns and at 8.95 ns (hold), < 10 % at 12 ns.
# Reported: worst (largest) delay over the eight cases, and which case.
# Static hold of drcd4 (the hold path must be static): one more deck per
# corner holds each of the two hold states (D = 1 with bits 0..2 empty,
# D = 0 with bits 0..2 valid) for 10 s of simulated time; D must stay within
# 10 % of its rail.
#
# Decks and logs go to build/drcd4/; the report to reports/drcd4.md.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {![info exists env(PDK_ROOT)]} { puts stderr "drcd4: PDK_ROOT not set"; exit 2 }
set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set work build/drcd4
file mkdir $work

set corners {tt {section tt temp 25 vdd 1.8} ss {section ss temp 100 vdd 1.6}}
set cload 5e-15
set slew  0.1e-9                    ;# 10-90 %
set ramp  [expr {$slew / 0.8}]      ;# linear ramp 0-100 %
set interCellC 1.5e-15              ;# routing of D01 / D23 to the c2 (see report)
set site 0.48
set rowH 3.33

proc readfile {p} { set f [open $p r]; set t [read $f]; close $f; return $t }
proc writefile {p t} { set f [open $p w]; puts -nonewline $f $t; close $f }

foreach c {spmuller__drcd2_1 spmuller__c2_1 spmuller__drcd4_1} {
    foreach f [list build/$c/$c.rc.spice build/$c/$c.lef] {
        if {![file exists $f]} {
            puts stderr "drcd4: $f missing (make build/$c/$c.gds)"; exit 2
        }
    }
}

# ------------------------------------------------------------- the one-cell schematic
# spmuller__drcd4_1 (candidate as before drawing; the drawn cell's own
# schematic is cells/spmuller__drcd4_1/spmuller__drcd4_1.spice).  Hand-written.
#   Ei = NOR(Ti, Fi): bit i empty.  Per bit: NMOS NTi || NFi to VGND (W 0.74),
#       PMOS PTi - PFi in series from VPWR (W 1.25).
#   Z  = inverting 4-input C-element of E0..E3, i.e. Z = C(V0..V3) (the
#       C-element is self-dual): Z is pulled low through NE0-NE1-NE2-NE3 when all
#       four bits are empty and pulled high through PE0-PE1-PE2-PE3 when all
#       four are valid (4-high stacks, NMOS W 1.0, PMOS W 1.5; E3 nearest Z).
#   Hold: ZB = INV(Z) (W 0.42 / 0.74), weak keeper NK / PK on Z gated by ZB
#       (W 0.42, L 2.0, as NK of drcd2_1): in every state Z is tied to
#       a rail by the keeper, so the hold is static.  No Schmitt feedback pair.
#   Output: D = INV(ZB) (W 0.74 / 1.25), as the output inverter of drcd2_1.
#   30 devices.
set drcd4_sch {.subckt spmuller__drcd4_1 D F0 F1 F2 F3 T0 T1 T2 T3 VGND VNB VPB VPWR
XNT0 E0 T0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNF0 E0 F0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPT0 a0 T0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPF0 E0 F0 a0 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XNT1 E1 T1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNF1 E1 F1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPT1 a1 T1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPF1 E1 F1 a1 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XNT2 E2 T2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNF2 E2 F2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPT2 a2 T2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPF2 E2 F2 a2 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XNT3 E3 T3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XNF3 E3 F3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPT3 a3 T3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XPF3 E3 F3 a3 VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XNE0 n1 E0 VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XNE1 n2 E1 n1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XNE2 n3 E2 n2 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XNE3 Z E3 n3 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XPE0 p1 E0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPE1 p2 E1 p1 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPE2 p3 E2 p2 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XPE3 Z E3 p3 VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XNZ ZB Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPZ ZB Z VPWR VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
XNK Z ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=2
XPK Z ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=2
XNI D ZB VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPI D ZB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
.ends
}

# ------------------------------------------------------------- helpers
set supplies {VGND VPWR VNB VPB}

# .subckt line of <cell> in a netlist text: port list
proc ports {text cell} {
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            return [lrange $w 2 end]
        }
    }
    error "no .subckt $cell"
}

# Extracted wiring capacitance: per net of an rc netlist, the sum of every
# capacitor touching it (node suffixes .tN / .nN stripped).  Returns dict.
proc netcaps {text} {
    set d {}
    foreach line [split $text \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f} $line -> a b v]} continue
        foreach n [list $a $b] {
            regsub {\..*$} $n {} n
            if {![dict exists $d $n]} { dict set d $n 0.0 }
            dict set d $n [expr {[dict get $d $n] + $v * 1e-15}]
        }
    }
    return $d
}

# A hand-written schematic made simulable like an extracted one: every
# transistor gets unshared source / drain junctions (ad = as = 0.29 W,
# pd = ps = 2 (W + 0.29)), and every non-supply net inside the subcircuit
# (ports other than the supplies included) gets Cw to VGND.
proc allowance {text Cw} {
    global supplies
    set out {}; set nets {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__[np]fet\S*\s+.*w=([0-9.]+)} $line -> dn gn sn w]} {
            set j [format %.4g [expr {0.29 * $w}]]
            set p [format %.4g [expr {2 * ($w + 0.29)}]]
            append line " ad=$j as=$j pd=$p ps=$p"
            foreach n [list $dn $gn $sn] { if {$n ni $supplies} { dict set nets $n 1 } }
        }
        if {[string tolower $line] eq ".ends"} {
            set i 0
            foreach n [dict keys $nets] {
                lappend out "Cw[incr i] $n VGND [format %.4g $Cw]"
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

# instance line by port name
proc inst {name cell ports map} {
    set l "X$name"
    foreach p $ports { append l " " [dict get $map $p] }
    return "$l $cell"
}

# ------------------------------------------------------------- allowance from extraction
set capRows {}
set maxInt 0; set maxIntNet ""
foreach c {spmuller__drcd2_1 spmuller__c2_1} {
    set t [readfile build/$c/$c.rc.spice]
    set pl [ports $t $c]
    set caps [netcaps $t]
    foreach n [lsort [dict keys $caps]] {
        if {$n in $supplies} continue
        set v [dict get $caps $n]
        set kind [expr {$n in $pl ? "port" : "internal"}]
        lappend capRows [list $c $n $kind $v]
        if {$kind eq "internal" && $v > $maxInt} { set maxInt $v; set maxIntNet "$c $n" }
    }
}
# the allowance: the largest extracted internal-net capacitance, rounded up
# to 0.1 fF, on every net of a schematic
set Cw [expr {ceil($maxInt * 1e16) / 1e16}]

# ------------------------------------------------------------- designs
# each design: wrapper subckt "dut T0 F0 T1 F1 T2 F2 T3 F3 D VPWR VGND"
proc tree_wrapper {d2text c2text d2ports c2ports} {
    global interCellC
    set m0 [dict create VGND VGND VPWR VPWR VNB VGND VPB VPWR T0 T0 F0 F0 T1 T1 F1 F1 D D01]
    set m1 [dict create VGND VGND VPWR VPWR VNB VGND VPB VPWR T0 T2 F0 F2 T1 T3 F1 F3 D D23]
    set mc [dict create VGND VGND VPWR VPWR VNB VGND VPB VPWR A D01 B D23 Q D]
    return [join [list $d2text $c2text \
        ".subckt dut T0 F0 T1 F1 T2 F2 T3 F3 D VPWR VGND" \
        [inst d01 spmuller__drcd2_1 $d2ports $m0] \
        [inst d23 spmuller__drcd2_1 $d2ports $m1] \
        [inst c spmuller__c2_1 $c2ports $mc] \
        "Crt01 D01 VGND $interCellC" "Crt23 D23 VGND $interCellC" \
        ".ends"] \n]
}
set d2rc [readfile build/spmuller__drcd2_1/spmuller__drcd2_1.rc.spice]
set c2rc [readfile build/spmuller__c2_1/spmuller__c2_1.rc.spice]
set d2sch [allowance [readfile cells/spmuller__drcd2_1/spmuller__drcd2_1.spice] $Cw]
set c2sch [allowance [readfile cells/spmuller__c2_1/spmuller__c2_1.spice] $Cw]
set d4sch [allowance $drcd4_sch $Cw]
set d4rc [readfile build/spmuller__drcd4_1/spmuller__drcd4_1.rc.spice]

set designs [dict create \
    tree     [tree_wrapper $d2rc $c2rc [ports $d2rc spmuller__drcd2_1] [ports $c2rc spmuller__c2_1]] \
    tree_sch [tree_wrapper $d2sch $c2sch [ports $d2sch spmuller__drcd2_1] [ports $c2sch spmuller__c2_1]] \
    drcd4    [join [list $d4sch \
        ".subckt dut T0 F0 T1 F1 T2 F2 T3 F3 D VPWR VGND" \
        [inst x spmuller__drcd4_1 [ports $d4sch spmuller__drcd4_1] \
            [dict create VGND VGND VPWR VPWR VNB VGND VPB VPWR \
                 T0 T0 F0 F0 T1 T1 F1 F1 T2 T2 F2 F2 T3 T3 F3 F3 D D]] \
        ".ends"] \n] \
    drcd4_rc [join [list $d4rc \
        ".subckt dut T0 F0 T1 F1 T2 F2 T3 F3 D VPWR VGND" \
        [inst x spmuller__drcd4_1 [ports $d4rc spmuller__drcd4_1] \
            [dict create VGND VGND VPWR VPWR VNB VGND VPB VPWR \
                 T0 T0 F0 F0 T1 T1 F1 F1 T2 T2 F2 F2 T3 T3 F3 F3 D D]] \
        ".ends"] \n]]

# ------------------------------------------------------------- decks
proc pwl {vdd edges} {
    # edges: list of {time dir}; starts at 0
    global ramp
    set s "0 0"; set v 0
    foreach e $edges {
        lassign $e t dir
        set nv [expr {$dir ? $vdd : 0}]
        append s " [format %.4g $t] $v [format %.4g [expr {$t + $ramp}]] $nv"
        set v $nv
    }
    return "pwl($s)"
}
proc timing_deck {design corner} {
    global designs corners lib cload ramp
    set cd [dict get $corners $corner]
    set vdd [dict get $cd vdd]
    set L [list "* drcd4 timing: $design at $corner (generated by scripts/drcd4.tcl)" \
        ".lib \"$lib\" [dict get $cd section]" ".temp [dict get $cd temp]" \
        ".option tnom=25" [dict get $designs $design] \
        "Vdd VPWR 0 $vdd" "Vss VGND 0 0"]
    set meas {}
    set h [expr {$vdd / 2}]
    foreach k {0 1 2 3} {
        foreach r {T F} {
            set c "$k$r"
            set map {}
            set others {}
            foreach b {0 1 2 3} { if {$b != $k} { lappend others $b } }
            foreach b {0 1 2 3} {
                foreach rr {T F} {
                    set n "${rr}${b}_$c"
                    if {$rr ne $r} { lappend L "V$n $n 0 0"; continue }
                    if {$b == $k} {
                        set e {{3e-9 1} {9e-9 0}}
                    } else {
                        set i [lsearch $others $b]
                        set e [list [list [expr {1e-9 + 0.3e-9 * $i}] 1] [list [expr {6e-9 + 0.3e-9 * $i}] 0]]
                    }
                    # trigger at the 50 % point of the ramp
                    lappend L "V$n $n 0 [pwl $vdd $e]"
                }
            }
            lappend L "X$c [join [lmap p {T0 F0 T1 F1 T2 F2 T3 F3} { set x ${p}_$c }]] D_$c VPWR VGND dut"
            lappend L "Cl$c D_$c 0 $cload"
            set in "${r}${k}_$c"
            lappend meas ".meas tran r_$c trig v($in) val=$h rise=1 targ v(D_$c) val=$h rise=1" \
                ".meas tran f_$c trig v($in) val=$h fall=1 targ v(D_$c) val=$h fall=1" \
                ".meas tran a_$c find v(D_$c) at=2.95n" ".meas tran b_$c find v(D_$c) at=5.95n" \
                ".meas tran c_$c find v(D_$c) at=8.95n" ".meas tran e_$c find v(D_$c) at=12n"
        }
    }
    lappend L ".tran 2p 12n" {*}$meas ".end"
    return [join $L \n]
}
# static hold of the one-cell candidate: 10 s in each hold state
proc hold_deck {corner {design drcd4}} {
    global designs corners lib cload
    set cd [dict get $corners $corner]
    set vdd [dict get $cd vdd]
    set L [list "* drcd4 static hold at $corner (generated by scripts/drcd4.tcl)" \
        ".lib \"$lib\" [dict get $cd section]" ".temp [dict get $cd temp]" \
        ".option tnom=25" [dict get $designs $design] "Vdd VPWR 0 $vdd" "Vss VGND 0 0"]
    # h1: all valid at 1 ns, bits 0..2 empty at 3 ns, then hold (D = 1)
    # h0: bits 0..2 valid at 1 ns, then hold (D = 0)
    foreach b {0 1 2 3} {
        lappend L "VT${b}_h1 T${b}_h1 0 [pwl $vdd [expr {$b < 3 ? {{1e-9 1} {3e-9 0}} : {{1e-9 1}}}]]"
        lappend L "VF${b}_h1 F${b}_h1 0 0"
        lappend L "VT${b}_h0 T${b}_h0 0 [pwl $vdd [expr {$b < 3 ? {{1e-9 1}} : {}}]]"
        lappend L "VF${b}_h0 F${b}_h0 0 0"
    }
    foreach c {h1 h0} {
        lappend L "X$c [join [lmap p {T0 F0 T1 F1 T2 F2 T3 F3} { set x ${p}_$c }]] D_$c VPWR VGND dut"
        lappend L "Cl$c D_$c 0 $cload"
    }
    lappend L ".tran 10p 10 0 1m" ".meas tran h1 min v(D_h1) from=5n to=10" \
        ".meas tran h0 max v(D_h0) from=5n to=10" ".end"
    return [join $L \n]
}

# ------------------------------------------------------------- run
set jobs {}
foreach corner [dict keys $corners] {
    foreach d [dict keys $designs] {
        set deck $work/${d}_$corner.spice
        writefile $deck [timing_deck $d $corner]
        lappend jobs [list $d $corner $deck]
    }
    set deck $work/hold_$corner.spice
    writefile $deck [hold_deck $corner]
    lappend jobs [list hold $corner $deck]
    set deck $work/hold_rc_$corner.spice
    writefile $deck [hold_deck $corner drcd4_rc]
    lappend jobs [list hold_rc $corner $deck]
}
set running {}
foreach j $jobs {
    lassign $j d corner deck
    set log [file rootname $deck].log
    # run in the deck's folder: ngspice writes bsim4v5.out into its cwd
    set fh [open "|sh -c {cd \"\$0\" && exec ngspice -b -o \"\$1\" \"\$2\"} [file dirname [file normalize $deck]] [file normalize $log] [file normalize $deck] 2>@1" r]
    dict set running $fh [list $d $corner $log]
}
set res {}
foreach fh [dict keys $running] {
    catch {close $fh}
    lassign [dict get $running $fh] d corner log
    set t [readfile $log]
    foreach line [split $t \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-0-9.eE+]+)} $line -> k v]} {
            dict set res $d $corner [string tolower $k] $v
        }
    }
}

proc get {d corner k} {
    global res
    set k [string tolower $k]
    if {![dict exists $res $d $corner $k]} {
        puts stderr "drcd4: no measurement $k for $d at $corner (see build/drcd4/${d}_$corner.log)"
        exit 1
    }
    return [dict get $res $d $corner $k]
}
set fail {}
set summary {}
foreach d [dict keys $designs] {
    foreach corner [dict keys $corners] {
        set vdd [dict get $corners $corner vdd]
        set wr 0; set wf 0; set wrc ""; set wfc ""
        foreach k {0 1 2 3} {
            foreach r {T F} {
                set c "$k$r"
                if {[get $d $corner a_$c] > 0.1 * $vdd} { lappend fail "$d $corner $c: D high before the last bit" }
                if {[get $d $corner b_$c] < 0.9 * $vdd} { lappend fail "$d $corner $c: D not high after all valid" }
                if {[get $d $corner c_$c] < 0.9 * $vdd} { lappend fail "$d $corner $c: D did not hold 1" }
                if {[get $d $corner e_$c] > 0.1 * $vdd} { lappend fail "$d $corner $c: D not low after all empty" }
                set r1 [get $d $corner r_$c]; set f1 [get $d $corner f_$c]
                if {$r1 > $wr} { set wr $r1; set wrc "bit $k, $r" }
                if {$f1 > $wf} { set wf $f1; set wfc "bit $k, $r" }
            }
        }
        dict set summary $d $corner [list $wr $wrc $wf $wfc]
    }
}
foreach corner [dict keys $corners] {
    set vdd [dict get $corners $corner vdd]
    foreach {h d} {hold drcd4 hold_rc drcd4_rc} {
        set h1 [get $h $corner h1]; set h0 [get $h $corner h0]
        dict set summary $h $corner [list $h1 $h0]
        if {$h1 < 0.9 * $vdd} { lappend fail "$d $corner: D = 1 not held for 10 s (min $h1 V)" }
        if {$h0 > 0.1 * $vdd} { lappend fail "$d $corner: D = 0 not held for 10 s (max $h0 V)" }
    }
}

# ------------------------------------------------------------- area
proc lefw {c} {
    set t [readfile build/$c/$c.lef]
    regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h
    return $w
}
proc ndev {text} {
    set n 0
    foreach line [split $text \n] { if {[regexp -nocase {^X\S*\s.*sky130_fd_pr__[np]fet} $line]} { incr n } }
    return $n
}
set densRows {}; set sSites 0; set sDev 0
foreach d [lsort [glob -type d cells/spmuller__*]] {
    set c [file tail $d]
    if {![file exists build/$c/$c.lef]} continue
    set n [ndev [readfile cells/$c/$c.spice]]
    # the drawn drcd4_1 itself is not part of the density it was estimated from
    if {$n == 0 || [regexp {decap|drcd4} $c]} continue
    set w [lefw $c]
    set s [expr {round($w / $site)}]
    lappend densRows [list $c $n $s [expr {double($s) / $n}]]
    incr sSites $s; incr sDev $n
}
set dens [expr {double($sSites) / $sDev}]
set n4 [ndev $drcd4_sch]
set s4 [expr {int(ceil($n4 * $dens))}]
set ratios [lmap r $densRows { lindex $r 3 }]
set s4lo [expr {int(ceil($n4 * [tcl::mathfunc::min {*}$ratios]))}]
set s4hi [expr {int(ceil($n4 * [tcl::mathfunc::max {*}$ratios]))}]
set wd2 [lefw spmuller__drcd2_1]; set wc2 [lefw spmuller__c2_1]
set treeW [expr {2 * $wd2 + $wc2}]
set treeS [expr {round($treeW / $site)}]
set treeA [expr {$treeW * $rowH}]
set d4A [expr {$s4 * $site * $rowH}]
set treeN [expr {2 * [ndev [readfile cells/spmuller__drcd2_1/spmuller__drcd2_1.spice]] + [ndev [readfile cells/spmuller__c2_1/spmuller__c2_1.spice]]}]

# ------------------------------------------------------------- the tree netlist
# designs/drcd4_tree.v against the cells' behavioural models: every
# bit-last / rail case of the timing decks, plus holds, in Icarus.
set vtb {`timescale 1ns/1ps
module tb;
  reg [3:0] T, F; wire D; integer k, r, b, errs;
  drcd4_tree dut (.T0(T[0]), .F0(F[0]), .T1(T[1]), .F1(F[1]),
                  .T2(T[2]), .F2(F[2]), .T3(T[3]), .F3(F[3]), .D(D));
  task chk(input e); begin #1 if (D !== e) begin errs = errs + 1;
    $display("ERR k=%0d r=%0d T=%b F=%b D=%b", k, r, T, F, D); end end endtask
  initial begin
    errs = 0; T = 0; F = 0; #1;
    for (k = 0; k < 4; k = k + 1) for (r = 0; r < 2; r = r + 1) begin
      for (b = 0; b < 4; b = b + 1) if (b != k) begin
        if (r) F[b] = 1; else T[b] = 1; chk(0); end
      if (r) F[k] = 1; else T[k] = 1; chk(1);
      for (b = 0; b < 4; b = b + 1) if (b != k) begin
        if (r) F[b] = 0; else T[b] = 0; chk(1); end
      if (r) F[k] = 0; else T[k] = 0; chk(0);
    end
    $display("DRCD4_TREE_ERRORS %0d", errs); $finish;
  end
endmodule
}
set vres "not run (iverilog / vvp not on PATH)"
if {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""} {
    writefile $work/tb_drcd4_tree.v $vtb
    if {[catch {exec iverilog -o $work/tb_drcd4_tree $work/tb_drcd4_tree.v designs/drcd4_tree.v \
            cells/spmuller__drcd2_1/spmuller__drcd2_1.v cells/spmuller__c2_1/spmuller__c2_1.v 2>@1} e]} {
        set vres "FAIL (iverilog: [string trim $e])"; lappend fail "designs/drcd4_tree.v does not compile"
    } else {
        set o [exec vvp -n $work/tb_drcd4_tree]
        if {[regexp {DRCD4_TREE_ERRORS 0\M} $o]} {
            set vres "PASS (8 cases x 8 steps against the behavioural models)"
        } else {
            set vres "FAIL: [string trim $o]"; lappend fail "designs/drcd4_tree.v: wrong function"
        }
    }
}

# ------------------------------------------------------------- report
proc ps {v} { format %.0f [expr {$v * 1e12}] }
set R {}
lappend R "# Issue 6: four-bit dual-rail completion (drcd4)" "" \
    "Generated by \`tclsh scripts/drcd4.tcl\` (decks and ngspice logs in \`build/drcd4/\`)." \
    "Figures are as measured by that command; do not edit by hand." ""
if {[llength $fail]} {
    lappend R "**Functional failures (the delays below are not valid for these):**" ""
    foreach f $fail { lappend R "- $f" }
    lappend R ""
}
# Calibration of the schematic method: extracted / schematic delay of the
# tree, per corner and direction (not below 1).  The drcd4 schematic figures
# are multiplied by it before comparing (conservative).
set corr {}
foreach corner [dict keys $corners] {
    lassign [dict get $summary tree $corner] tr - tf -
    lassign [dict get $summary tree_sch $corner] sr - sf -
    lassign [dict get $summary drcd4 $corner] dr - df -
    set kr [expr {max(1.0, $tr / $sr)}]; set kf [expr {max(1.0, $tf / $sf)}]
    dict set corr $corner [list $kr $kf [expr {$dr * $kr}] [expr {$df * $kf}]]
}
# conclusion, on the drawn cell: its extracted figures (no allowance, no
# correction) and its LEF width against the tree.
# "faster": the smaller sum of the worst empty-to-done and the worst
# done-to-empty delay (a completion detector sits in a four-phase cycle,
# both edges are on it), at both corners; per direction reported as well.
set d4W [lefw spmuller__drcd4_1]
set d4S [expr {round($d4W / $site)}]
set d4dA [expr {$d4W * $rowH}]
set d4N [ndev [readfile cells/spmuller__drcd4_1/spmuller__drcd4_1.spice]]
set faster {}; set dirw {}
foreach corner [dict keys $corners] {
    lassign [dict get $summary tree $corner] tr - tf -
    lassign [dict get $summary drcd4_rc $corner] dr - df -
    dict set faster $corner [expr {$tr + $tf < $dr + $df ? "tree" : "drcd4"}]
    dict set dirw $corner [list [expr {$tr < $dr ? "tree" : "drcd4"}] [expr {$tf < $df ? "tree" : "drcd4"}] \
        [expr {$tr + $tf}] [expr {$dr + $df}]]
}
set smaller [expr {$treeS <= $d4S ? "tree" : "drcd4"}]
set treeFaster [expr {[dict get $faster tt] eq "tree" && [dict get $faster ss] eq "tree"}]
set d4Faster [expr {[dict get $faster tt] eq "drcd4" && [dict get $faster ss] eq "drcd4"}]
set choice [expr {$smaller eq "tree" || !$d4Faster ? "tree" : "drcd4"}]
lappend R "## Conclusion" ""
if {$choice eq "tree"} {
    lappend R "On the drawn spmuller__drcd4_1 (extracted), the tree (2 x spmuller__drcd2_1 + spmuller__c2_1) is [expr {$smaller eq "tree" ? "smaller" : "not smaller"}] and [expr {$treeFaster ? "faster (rise + fall) at both corners" : ($d4Faster ? "slower" : "faster (rise + fall) at one corner")}] (the rule: the tree is chosen if it is either smaller or faster), so the tree is the better choice."
} else {
    lappend R "The drawn spmuller__drcd4_1 ($d4S sites, from its LEF; extracted R+C netlist) is both smaller (against $treeS sites) and faster (sum of the worst empty-to-done and done-to-empty delays) than the tree at both corners: the tree is neither smaller nor faster, so it is not chosen."
}
lappend R "" "| | tree (extracted) | spmuller__drcd4_1 drawn (extracted) | drcd4 schematic + allowance (before drawing) |" "|---|---|---|---|" \
    "| devices | $treeN | $d4N | $n4 |" \
    "| width | $treeS sites ([format %.2f $treeW] um, from LEF) | $d4S sites ([format %.2f $d4W] um, from LEF) | $s4 sites (estimate, [format %.2f [expr {$s4 * $site}]] um) |" \
    "| area | [format %.2f $treeA] um^2 | [format %.2f $d4dA] um^2 | [format %.2f $d4A] um^2 (estimate) |"
foreach corner [dict keys $corners] {
    lassign [dict get $summary tree $corner] tr trc tf tfc
    lassign [dict get $summary drcd4_rc $corner] xr xrc xf xfc
    lassign [dict get $summary drcd4 $corner] dr drc df dfc
    lassign [dict get $corr $corner] kr kf cr cf
    lappend R "| empty-to-done, $corner | [ps $tr] ps ($trc) | [ps $xr] ps ($xrc) | [ps $dr] ps ($drc); corrected x[format %.3f $kr]: [ps $cr] ps |" \
              "| done-to-empty, $corner | [ps $tf] ps ($tfc) | [ps $xf] ps ($xfc) | [ps $df] ps ($dfc); corrected x[format %.3f $kf]: [ps $cf] ps |"
}
lappend R ""
foreach corner [dict keys $corners] {
    lassign [dict get $dirw $corner] wr wf st sd
    lappend R "- $corner: empty-to-done faster: $wr; done-to-empty faster: $wf; rise + fall: tree [ps $st] ps, drcd4 drawn [ps $sd] ps -> faster: [dict get $faster $corner]."
}
lappend R "- smaller: $smaller." "" "\"Faster\" means the smaller sum of the two worst delays (both edges lie on the four-phase cycle of the detector); the drcd4 figures used are those of the drawn cell's extraction." ""
lappend R "Delays are the worst over the eight cases (which bit is last, T or F rail), input 50 % to D 50 %; the case is shown in brackets." ""

lappend R "## Conditions" "" \
    "- Corners: \`tt\` 25 C 1.8 V and \`ss\` 100 C 1.6 V, sections of \`\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\`." \
    "- Inputs: ideal PWL sources, slew 0.1 ns (10-90 %; linear 0-100 % ramp of [format %.3f [expr {$ramp*1e9}]] ns). Load 5 fF on D." \
    "- Sequence per case (bit k last, rail R): the other three bits' R rails rise at 1.0 / 1.3 / 1.6 ns, bit k at 3.0 ns (empty-to-done); the others fall at 6.0 / 6.3 / 6.6 ns, bit k at 9.0 ns (done-to-empty). D is also checked to be < 10 % VDD at 2.95 ns and 12 ns and > 90 % VDD at 5.95 ns and 8.95 ns (holding while only bit k is valid): [expr {[llength $fail] ? "[llength $fail] failures, listed above" : "all pass"}]." \
    "- Tree: \`build/spmuller__drcd2_1/spmuller__drcd2_1.rc.spice\` (bits 0,1 and bits 2,3) into \`build/spmuller__c2_1/spmuller__c2_1.rc.spice\` (A = D01, B = D23), plus an inter-cell routing allowance of [format %.1f [expr {$interCellC*1e15}]] fF to VGND on each of D01 and D23 (about 10 um of met1 at ~0.15 fF/um: the cells abut, the nets must reach the c2 pins). The drcd2 files are dated [clock format [file mtime build/spmuller__drcd2_1/spmuller__drcd2_1.rc.spice] -format {%Y-%m-%d %H:%M} -gmt 1] UTC." \
    ""

lappend R "## The one-cell candidate spmuller__drcd4_1 (schematic, as before drawing)" "" \
    "The drcd2_1 structure (each bit's Ti || Fi pair folded into the stacks) does not scale: the pull-down becomes four parallel pairs in series (4 high, 8 NMOS) and the pull-up a series chain of all 8 rails (8 PMOS high). The candidate instead forms each bit's *empty* signal first and puts a 4-input C-element over them:" "" \
    "- Ei = NOR(Ti, Fi), one NOR2 per bit (NMOS W 0.74 in parallel, PMOS W 1.25 two in series): 16 devices." \
    "- Z = inverting C-element of E0..E3 = C(V0..V3) (the C-element is self-dual, so no OR is needed): NMOS stack E0-E1-E2-E3 (W 1.0, 4 high) pulls Z low when all bits are empty, PMOS stack (W 1.5, 4 high) pulls Z high when all are valid: 8 devices." \
    "- Hold: ZB = INV(Z) (W 0.42 / 0.74) and a weak keeper on Z gated by ZB (NK, PK: W 0.42, L 2.0): in every input state Z is tied to a rail through either a stack or the keeper, so the hold path is static (checked below). No Schmitt feedback pair: 4 devices." \
    "- Output inverter D = INV(ZB), W 0.74 / 1.25 as in drcd2_1: 2 devices." "" \
    "Total $n4 devices (tree: $treeN). The netlist is in the script (\`drcd4_sch\`) and in every generated deck." "" \
    "The drawn cell \`cells/spmuller__drcd4_1\` has the same structure with three changes: the stacks are W 0.74 (NMOS) / 1.25 (PMOS), the row's diffusion heights (the poly contact row between N and P leaves no room for W 1.0 / 1.5), in the order E3 (rail) .. E1 (Z); the keeper is conditional, as in drcd2_1: NK (gate ZB, L 0.15) reaches VGND only through four parallel nfets gated E0..E3 (W 0.42), so it is cut off when all bits are valid and never fights the 4-high PMOS stack (with the L 2.0 keeper of this schematic the drawn cell failed to rise at ss and sf, -40 C, 1.6 V); PK is L 0.15. 34 devices." "" \
    "Static hold (deck \`build/drcd4/hold_<corner>.spice\`, 10 s of simulated time in each hold state, 5 fF on D):" ""
foreach corner [dict keys $corners] {
    lassign [dict get $summary hold $corner] h1 h0
    lappend R "- $corner: D = 1 held with bits 0..2 empty, bit 3 valid: min [format %.3f $h1] V; D = 0 held with bits 0..2 valid, bit 3 empty: max [format %.3g $h0] V."
}
lappend R "" "The same on the drawn cell's extraction (deck \`build/drcd4/hold_rc_<corner>.spice\`; every hold state is checked by tests/checks/static.tcl and tests/checks/sim.tcl):" ""
foreach corner [dict keys $corners] {
    lassign [dict get $summary hold_rc $corner] h1 h0
    lappend R "- $corner: D = 1 held: min [format %.3f $h1] V; D = 0 held: max [format %.3g $h0] V."
}
lappend R ""

lappend R "### Wiring / junction allowance of the schematic" "" \
    "A schematic has neither junction nor wiring capacitance. Both are added the same way to every hand-written schematic simulated here:" "" \
    "- every transistor gets unshared drain and source junctions: ad = as = 0.29 W um^2, pd = ps = 2 (W + 0.29) um (the extracted drcd2_1 has 0.165 W for shared and 0.265 W for end diffusions, so this is on the large side);" \
    "- every non-supply net gets Cw = [format %.1f [expr {$Cw*1e15}]] fF to VGND: the largest total extracted capacitance of any internal net of drcd2_1 and c2_1 ($maxIntNet, [format %.3f [expr {$maxInt*1e15}]] fF, summed over all capacitors on the net in the rc netlist), rounded up to 0.1 fF." "" \
    "Calibration: the tree built from the schematics \`cells/<cell>/<cell>.spice\` with this allowance (tree_sch) against the same tree extracted:" "" \
    "| corner | tree extracted: rise / fall | tree_sch: rise / fall |" "|---|---|---|"
foreach corner [dict keys $corners] {
    lassign [dict get $summary tree $corner] tr - tf -
    lassign [dict get $summary tree_sch $corner] sr - sf -
    lappend R "| $corner | [ps $tr] / [ps $tf] ps | [ps $sr] / [ps $sf] ps |"
}
lappend R "" "Where the schematic with the allowance came out faster than the extraction, the drcd4 figures are scaled by extracted / schematic of the tree (per corner and direction, never below 1) before the comparison: the 'corrected' row of the table above."

lappend R "" "Extracted net capacitances used (sum of all capacitors on the net, fF):" "" "| cell | net | kind | C |" "|---|---|---|---|"
foreach r $capRows { lassign $r c n k v; lappend R "| $c | $n | $k | [format %.3f [expr {$v*1e15}]] |" }
lappend R ""

lappend R "### Area estimate" "" \
    "Density of the drawn logic cells (devices in \`cells/<cell>/<cell>.spice\`, width in sites of 0.48 um from \`build/<cell>/<cell>.lef\`; decap, tap and fill excluded):" "" \
    "| cell | devices | sites | sites / device |" "|---|---|---|---|"
foreach r $densRows { lassign $r c n s q; lappend R "| $c | $n | $s | [format %.3f $q] |" }
lappend R "" "Pooled: $sSites sites / $sDev devices = [format %.3f $dens] sites per device. drcd4 estimate = ceil($n4 x [format %.3f $dens]) = $s4 sites ([format %.2f [expr {$s4*$site}]] um x 3.33 um); with the least and most dense cell's ratio: $s4lo .. $s4hi sites. The tree: 2 x [format %.2f $wd2] + [format %.2f $wc2] um = $treeS sites." ""

lappend R "## The tree as a netlist" "" \
    "\`designs/drcd4_tree.v\` is a structural Verilog module \`drcd4_tree (T0 F0 T1 F1 T2 F2 T3 F3 -> D)\` instantiating \`spmuller__drcd2_1\` u01 (bits 0, 1 -> D01), u23 (bits 2, 3 -> D23) and \`spmuller__c2_1\` uc (A = D01, B = D23, Q = D). It simulates against the behavioural models, e.g." \
    "" "    iverilog -o /tmp/drcd4_tree designs/drcd4_tree.v cells/spmuller__drcd2_1/spmuller__drcd2_1.v cells/spmuller__c2_1/spmuller__c2_1.v" "" \
    "" "This script runs that (testbench \`build/drcd4/tb_drcd4_tree.v\`: every bit-last / rail case of the timing decks, D checked after each input change): $vres." "" \
    "A placer / router takes it as any gate-level netlist using the library (power pins are implicit, as in the cells' Verilog models)." \
    "The c2's A input (next to QB in its stack) is the faster one; when one half's bits are known to arrive last, connect that half's D to A."
writefile reports/drcd4.md [join $R \n]\n
puts "drcd4: reports/drcd4.md ([llength $fail] functional failures)"
foreach corner [dict keys $corners] {
    foreach d {tree tree_sch drcd4 drcd4_rc} {
        lassign [dict get $summary $d $corner] r rc f fc
        puts [format "%-8s %-3s rise %4s ps (%s)  fall %4s ps (%s)" $d $corner [ps $r] $rc [ps $f] $fc]
    }
}
puts "tree netlist: $vres"
puts "area: tree $treeS sites, drcd4 drawn $d4S sites (estimate was $s4); choice: $choice"
foreach f $fail { puts "FAIL $f" }
exit [expr {[llength $fail] ? 1 : 0}]
