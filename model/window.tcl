#!/usr/bin/env tclsh
# model/window.tcl -- hysteresis window of a C-element cell (its Schmitt
# trigger with the inputs tied together), measured with ngspice on the
# extracted netlist, per corner and with Monte Carlo mismatch, and compared
# with the DC model (model/st.tcl fitted by model/fit.tcl).
#
#   tclsh model/window.tcl <cell> [--corners LIST] [--mc N] [--mc-corners LIST]
#                          [--seed S] [-j N] [--netlist FILE] [--ramp SECONDS]
#                          [--reuse 1]   (keep ngspice results whose deck is unchanged
#                                         and newer than deck and netlist)
#
# Run from the repository root.  Needs $PDK_ROOT, ngspice, and the views
# (build/<cell>/<cell>.rc.spice; make them with
#   CELL=<cell> BUILD=build/<cell> magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/views.tcl).
# Prints markdown tables; work files in build/<cell>/window_<corner>/.
#
# What is a C-element here: the hand-written schematic cells/<cell>/<cell>.spice
# has a Schmitt feedback pair, an NMOS and a PMOS gated by the same node (QB),
# each from a stack node (X for the NMOS, Y for the PMOS) to its far terminal,
# which is either
#   * the rail (VPWR for the NMOS, VGND for the PMOS): the paper's Fig. 1
#     (topology `rail`), or
#   * the gate input of the stack device of the same type that connects X
#     (Y) to QB (topology `input`: no static current in any hold state; with
#     the inputs tied the far terminal is at Vi, st.tcl far = input).
# A far terminal on another node (drcd2_1's N side: a node pulled up from
# the top devices' inputs through pass devices) is recognised as `node` and
# modelled as `input` (an approximation: with the inputs tied that node sits
# about a threshold below Vi).  A far node that one device of the other
# type connects to the same rail (c2_1: N2's far node FN from VPWR through
# PF, gated by !A) is `fed`: the pair's current comes from the rail through
# that device, which is on at the trip the pair widens; modelled as `rail`.
# The keeper is every device gated by the output (the conditional keeper of
# c2_1 has devices on X and Y as well as on QB).
# N and P side are recognised separately.  Cells without such a pair are not
# C-elements (window::analyse returns "").
#
# Drawn feedback ratio (what reports/schmitt.md states and
# tests/checks/window.tcl checks): per device, by drawn W/L,
#   N side = (W/L of the feedback NMOS) / (W/L of a stack NMOS on X's rail side)
#   P side = the same for the PMOS and Y,
# where "rail side" is the stack device at X (Y) whose far terminal does not
# lead to QB through other stack channels.  If X has several rail-side
# devices they must have equal W/L (else the ratio is reported as ambiguous).
#
# Measurement: every data input tied to one source Vi (ports named RESET_B /
# SET_B are held at VDD, RESET / SET at 0: inactive; an input that reaches
# the stack only through an inverter, like lctrl_1's Aout, gets VDD - Vi); VPWR = VPB = VDD, VGND =
# VNB = 0; Vi a slow triangle 0 -> VDD -> 0 (--ramp, default 100 us each way,
# quasi-static: the loop moves < 2 mV between 10 us, 100 us and 1 ms ramps
# on the Fig. 1 circuit, model/fit.tcl); ViH / ViL = input at the first crossing of
# VDD/2 by the output Q on the way up / down (interpolated).  A DC sweep is
# not used: ngspice loses convergence at the fold and lands on either branch.
#
# Every corner deck also holds (same ngspice process, same sweep):
#   * the hand-written schematic (no parasitics) with and without the keeper
#     (keeper = devices gated by the output with a channel terminal on QB),
#     which separates the keeper's and the layout's share of the window;
#   * the device sweeps of model/fit.tcl for the stack and feedback device
#     sizes of the cell, from which the model parameters at that corner and
#     VDD are fitted, so the model prediction uses the same models.
#
# Monte Carlo: --mc N (default 200) copies of the extracted cell in one deck
# with the kit's mismatch section <corner>_mm (MC_MM_SWITCH = 1: every
# device instance draws its own AGAUSS VT offset, scaled 1/sqrt(W L); see
# sky130.lib.spice and continuous/models_fet.spice), one input source for
# all copies, one transient; in batches of 20 copies (one process and seed
# each: .options seed = 1000 * --seed + batch).
# --mc 0 skips it.

set ::windir [file dirname [file normalize [info script]]]
source [file join $::windir fit.tcl]

namespace eval window {
    variable root [file dirname $::windir]
    # name -> section temp vdd.  tt/ss/ff and sf/fs at 25 C 1.8 V are the
    # Liberty corners (as in model/fit.tcl); the others are the conditions
    # of tests/checks/simlib.tcl under their names there (its sf / fs are
    # 100 C 1.6 V, here sf_100 / fs_100).
    variable corners {
        tt     {tt 25 1.8}   ss     {ss 100 1.6}  ff     {ff -40 1.95}
        sf     {sf 25 1.8}   fs     {fs 25 1.8}
        sf_100 {sf 100 1.6}  fs_100 {fs 100 1.6}
        ss_n40 {ss -40 1.6}  sf_n40 {sf -40 1.6}  fs_n40 {fs -40 1.6}
        sf_n40_1v95 {sf -40 1.95}
    }
    variable held {RESET_B 1 SET_B 1 RESET 0 SET 0}
    variable reuse 0
    # transient maximum step = ramp / nstep
    variable nstep 1000
    variable power {VPWR 1 VPB 1 VGND 0 VNB 0}
}

proc window::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    lassign [dict get $corners $name] section temp vdd
    return [dict create section $section temp $temp vdd $vdd]
}

# ---------------------------------------------------------------- schematic
# Devices of .subckt <cell> in a SPICE file: list of dicts
# {name d g s b type w l}; also returns the port list.
proc window::parse_spice {file cell} {
    set text [fit::readfile $file]
    regsub -all {\n\+} $text { } text
    set devs {}; set ports ""; set in 0; set lines {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt" && [lindex $w 1] eq $cell} {
            set in 1; set ports [lrange $w 2 end]; continue
        }
        if {!$in} continue
        if {$k eq ".ends"} break
        lappend lines $line
        if {![string match x* $k]} continue
        set model ""
        set model [lindex $w 5]
        if {$model eq "sky130_fd_pr__nfet_01v8"} { set t n } \
        elseif {$model eq "sky130_fd_pr__pfet_01v8"} { set t p } else continue
        set dw ""; set dl ""
        foreach x [lrange $w 6 end] {
            if {[regexp -nocase {^w=(\S+)$} $x -> v]} { set dw $v }
            if {[regexp -nocase {^l=(\S+)$} $x -> v]} { set dl $v }
        }
        # strip Magic's ".tN" terminal suffixes (extracted netlists)
        set nodes {}
        foreach n [lrange $w 1 4] { regsub {\.t\d+$} $n {} n; lappend nodes $n }
        lassign $nodes d g s b
        lappend devs [dict create name [lindex $w 0] d $d g $g s $s b $b type $t w $dw l $dl]
    }
    return [list $ports $devs $lines]
}

# other channel terminal of a device
proc window::other {dev node} {
    if {[dict get $dev d] eq $node} { return [dict get $dev s] }
    return [dict get $dev d]
}
proc window::touches {dev node} {
    expr {[dict get $dev d] eq $node || [dict get $dev s] eq $node}
}

# Structural analysis of a C-element schematic; "" if not a C-element.
# Returns dict: qb x y fbn fbp railn outn railp outp keep ratio_n ratio_p
# weff (effective W/L of the rail-side / output-side networks with all
# inputs on) ...
# Feedback device candidates of one type: list of {dev x far topology}.
#   rail : a channel terminal on the rail (VPWR for the NMOS, VGND for the
#          PMOS), the other terminal is x;
#   input: the far terminal is the gate node of another stack device of the
#          same type (the "top" device) whose channel runs from x to the
#          feedback device's own gate node (QB).
proc window::fbcands {devs type rail} {
    set out {}
    foreach d $devs {
        if {[dict get $d type] ne $type} continue
        set g [dict get $d g]
        foreach far [list [dict get $d d] [dict get $d s]] {
            set x [other $d $far]
            if {$x eq $far || $x in {VPWR VGND}} continue
            if {$far eq $rail} { lappend out [list $d $x $far rail]; continue }
            if {$far in {VPWR VGND} || $far eq $g} continue
            # x must be joined to g (QB) by a stack device t of the same type;
            # far = the gate of such a t: input; far = another node (e.g.
            # drcd2_1's N side, a node driven from the top devices' inputs
            # through pass devices): node, modelled as input (approximation)
            set topo ""; set top ""
            foreach t $devs {
                if {[dict get $t type] ne $type || [dict get $t name] eq [dict get $d name]} continue
                if {[touches $t $g] && [other $t $g] eq $x && [dict get $t g] ne $g} {
                    if {[dict get $t g] eq $far} { set topo input; set top [dict get $t name]; break }
                    set topo node; set top [dict get $t name]
                }
            }
            # a far node that a device of the other type connects to this
            # side's rail (the NMOS's far node to VPWR through a PMOS):
            # fed, the pair's current comes from the rail through it
            # (modelled as rail: with the inputs tied, the feed is on at the
            # trip it widens)
            if {$topo eq "node"} {
                set otype [expr {$type eq "n" ? "p" : "n"}]
                foreach f $devs {
                    if {[dict get $f type] eq $otype && [touches $f $far] && [other $f $far] eq $rail} { set topo fed; break }
                }
            }
            if {$topo ne ""} { lappend out [list $d $x $far $topo $top] }
        }
    }
    return $out
}

proc window::analyse {devs} {
    set pair ""
    foreach a [fbcands $devs n VPWR] {
        foreach b [fbcands $devs p VGND] {
            if {[dict get [lindex $a 0] g] eq [dict get [lindex $b 0] g]} { set pair [list $a $b] }
        }
    }
    if {$pair eq ""} { return "" }
    lassign $pair ca cb
    lassign $ca fn xn farn topon
    lassign $cb fp yp farp topop
    set qb [dict get $fn g]
    set res [dict create qb $qb fbn $fn fbp $fp far_n $farn far_p $farp topo_n $topon topo_p $topop]
    # output inverter: the other devices gated by QB; its output node(s);
    # keeper: devices gated by an inverter output with a channel terminal on QB
    set invout {}
    foreach d $devs {
        if {[dict get $d g] ne $qb || [dict get $d name] in [list [dict get $fn name] [dict get $fp name]]} continue
        foreach t [list [dict get $d d] [dict get $d s]] {
            if {$t ni {VPWR VGND} && $t ni $invout} { lappend invout $t }
        }
    }
    # keeper: every device gated by the output (a conditional keeper, QB =
    # !maj(inputs, Q), has some on the stack nodes, not on QB)
    set keep {}
    foreach d $devs {
        if {[dict get $d g] in $invout} { lappend keep [dict get $d name] }
    }
    foreach side {n p} fb [list $fn $fp] rail {VGND VPWR} x [list $xn $yp] {
        dict set res [expr {$side eq "n" ? "x" : "y"}] $x
        # stack devices of this type: not the feedback device, not the
        # output inverter, not the keeper
        set stack {}
        foreach d $devs {
            if {[dict get $d type] ne $side || [dict get $d name] eq [dict get $fb name]} continue
            if {[dict get $d name] in [list [dict get $fn name] [dict get $fp name]]} continue
            if {[dict get $d g] eq $qb} continue       ;# output inverter
            if {[dict get $d name] in $keep} continue   ;# keeper
            lappend stack $d
        }
        # keep only the channel-connected group of X and QB (not through
        # the rails): drops input inverters and other gates of the cell
        set grp [list $x $qb]; set todo $grp
        while {[llength $todo]} {
            set todo [lassign $todo nd]
            if {$nd in {VPWR VGND}} continue
            foreach d $stack {
                if {[touches $d $nd]} {
                    set o [other $d $nd]
                    if {$o ni $grp} { lappend grp $o; lappend todo $o }
                }
            }
        }
        set grp [lsearch -all -inline -not -regexp $grp {^(VPWR|VGND)$}]
        set stack [lmap d $stack {expr {[dict get $d d] in $grp || [dict get $d s] in $grp ? $d : [continue]}}]
        set railside {}; set outside {}
        foreach d $stack {
            if {![touches $d $x]} continue
            set far [other $d $x]
            if {[reaches $stack $far $qb $x]} { lappend outside $d } else { lappend railside $d }
        }
        dict set res rail$side $railside
        dict set res out$side $outside
        # drawn per-device ratio
        set wl2 [expr {[dict get $fb w]/double([dict get $fb l])}]
        set wls {}
        foreach d $railside { lappend wls [expr {[dict get $d w]/double([dict get $d l])}] }
        set r ""
        if {[llength $wls] && [lsort -unique -real $wls] eq [lindex $wls 0]} {
            set r [expr {$wl2/[lindex $wls 0]}]
        } elseif {[llength $wls]} {
            set r ambiguous
        }
        dict set res ratio_$side $r
        # effective W/L with every input on: rail side X..rail, out side X..QB
        dict set res weff_rail_$side [weff $stack $x $rail $qb]
        dict set res weff_out_$side [weff $stack $x $qb $rail]
        dict set res wl2_$side $wl2
        dict set res stack_$side $stack
    }
    dict set res keep $keep
    # keeper and output-inverter devices per type (for the model)
    foreach side {n p} {
        set kd {}; set id {}
        foreach d $devs {
            if {[dict get $d type] ne $side} continue
            if {[dict get $d name] in $keep} { lappend kd $d; continue }
            if {[dict get $d g] eq $qb && [dict get $d name] ni \
                    [list [dict get $fn name] [dict get $fp name]]} { lappend id $d }
        }
        dict set res keeper_$side $kd
        dict set res inv_$side $id
    }
    return $res
}

# does node `from` reach `to` through channels of `devs` without passing `avoid`?
proc window::reaches {devs from to avoid} {
    set seen [list $from $avoid]; set todo [list $from]
    while {[llength $todo]} {
        set todo [lassign $todo n]
        if {$n eq $to} { return 1 }
        if {$n in {VPWR VGND}} continue
        foreach d $devs {
            if {[touches $d $n]} {
                set o [other $d $n]
                if {$o ni $seen} { lappend seen $o; lappend todo $o }
            }
        }
    }
    return 0
}

# Effective W/L between a and b of the channel network `devs` (all on),
# by series-parallel reduction, ignoring everything beyond `block`.
proc window::weff {devs a b block} {
    set edges {}
    foreach d $devs {
        set u [dict get $d d]; set v [dict get $d s]
        if {$u eq $block || $v eq $block} continue
        lappend edges [list $u $v [expr {[dict get $d w]/double([dict get $d l])}]]
    }
    # keep only edges on some a-b path: iterate reductions
    for {set it 0} {$it < 100} {incr it} {
        set changed 0
        # parallel merge
        set m [dict create]
        foreach e $edges {
            lassign $e u v g
            set k [lsort [list $u $v]]
            dict set m $k [expr {[dict exists $m $k] ? [dict get $m $k] + $g : $g}]
        }
        if {[dict size $m] != [llength $edges]} { set changed 1 }
        set edges {}
        dict for {k g} $m { lappend edges [list {*}$k $g] }
        # degree of nodes
        set deg [dict create]
        foreach e $edges { foreach n [lrange $e 0 1] { dict incr deg $n } }
        # remove dangling (degree 1, not a terminal)
        set keep {}
        foreach e $edges {
            lassign $e u v g
            if {($u ni [list $a $b] && [dict get $deg $u] == 1) ||
                ($v ni [list $a $b] && [dict get $deg $v] == 1)} { set changed 1; continue }
            lappend keep $e
        }
        set edges $keep
        # series merge of one degree-2 internal node
        set deg [dict create]
        foreach e $edges { foreach n [lrange $e 0 1] { dict incr deg $n } }
        dict for {n c} $deg {
            if {$c != 2 || $n in [list $a $b]} continue
            set two {}; set rest {}
            foreach e $edges {
                if {$n in [lrange $e 0 1]} { lappend two $e } else { lappend rest $e }
            }
            lassign $two e1 e2
            set p [expr {[lindex $e1 0] eq $n ? [lindex $e1 1] : [lindex $e1 0]}]
            set q [expr {[lindex $e2 0] eq $n ? [lindex $e2 1] : [lindex $e2 0]}]
            set g [expr {1.0/(1.0/[lindex $e1 2] + 1.0/[lindex $e2 2])}]
            set edges [linsert $rest end [list $p $q $g]]
            set changed 1
            break
        }
        if {!$changed} break
    }
    if {[llength $edges] == 1 && [lsort [lrange [lindex $edges 0] 0 1]] eq [lsort [list $a $b]]} {
        return [lindex $edges 0 2]
    }
    return ""
}

# Verilog module ports (ANSI header): dict inputs outputs
proc window::vports {file cell} {
    set t [fit::readfile $file]
    regsub -all {//[^\n]*} $t {} t
    if {![regexp "module\\s+$cell\\s*\\((.*?)\\)\\s*;" $t -> hdr]} { error "$file: no module $cell" }
    set ins {}; set outs {}; set dir ""
    foreach item [split $hdr ,] {
        set item [string trim $item]
        if {[regexp {^(input|output)\M\s*(.*)$} $item -> dir item]} {}
        regsub {^(wire|reg|logic)\s+} $item {} item
        set item [string trim $item]
        if {$dir eq "input"} { lappend ins $item } elseif {$dir eq "output"} { lappend outs $item }
    }
    return [dict create inputs $ins outputs $outs]
}

# Everything the checks need about a cell: dict with analysis, ports, paths.
# Returns "" for cells without a schematic or without the feedback pair.
proc window::cellinfo {cell} {
    variable root
    set sch [file join $root cells $cell $cell.spice]
    if {![file readable $sch]} { return "" }
    lassign [parse_spice $sch $cell] sports devs lines
    set a [analyse $devs]
    if {$a eq ""} { return "" }
    dict set a schematic $sch
    dict set a sports $sports
    dict set a slines $lines
    dict set a devs $devs
    set v [file join $root cells $cell $cell.v]
    if {![file readable $v]} { error "$v: missing Verilog model (needed for the ports)" }
    dict set a vports [vports $v $cell]
    # drive of each data input: "vi" if it gates a stack device directly,
    # "vib" (the complementary ramp VDD - Vi) if it reaches the stack only
    # through an inverter (an NMOS/PMOS pair gated by the port with a common
    # drain that gates stack devices, e.g. lctrl_1's Aout -> AB), so that
    # all stack gates rise together
    set sgates {}
    foreach side {n p} { foreach d [dict get $a stack_$side] { lappend sgates [dict get $d g] } }
    set drive {}
    foreach p [dict get $a vports inputs] {
        set how vi
        if {$p ni $sgates} {
            set outs {}
            foreach d $devs {
                if {[dict get $d g] ne $p} continue
                foreach t [list [dict get $d d] [dict get $d s]] {
                    if {$t ni {VPWR VGND}} { lappend outs $t }
                }
            }
            foreach o [lsort -unique $outs] {
                if {$o in $sgates} { set how vib }
            }
        }
        dict set drive $p $how
    }
    dict set a drive $drive
    return $a
}

# Instance line of a cell subckt with ports `ports`; inputs tied to vi,
# output -> q$tag.
proc window::instance {iname sub ports info tag} {
    variable held; variable power
    set ins [dict get $info vports inputs]; set outs [dict get $info vports outputs]
    set conn {}
    foreach p $ports {
        if {[dict exists $power $p]} {
            lappend conn [expr {[dict get $power $p] ? "wvdd" : "0"}]
        } elseif {[dict exists $held $p]} {
            lappend conn [expr {[dict get $held $p] ? "wvdd" : "0"}]
        } elseif {$p in $ins} {
            lappend conn [dict get $info drive $p]
        } elseif {$p in $outs} {
            lappend conn q${tag}_$p
        } else {
            lappend conn nc${tag}_$p
        }
    }
    return "$iname [join $conn] $sub\n"
}

proc window::output {info} { return [lindex [dict get $info vports outputs] 0] }

# The schematic subckt (renamed) with the keeper devices dropped.
proc window::schematic_text {cell info newname dropkeeper} {
    set t ".subckt $newname [join [dict get $info sports]]\n"
    foreach line [dict get $info slines] {
        set n [lindex [regexp -all -inline {\S+} $line] 0]
        if {$dropkeeper && $n in [dict get $info keep]} continue
        append t "$line\n"
    }
    append t ".ends\n"
    return $t
}

# Device list (fit::dev_netlist format) for the stack and feedback sizes.
proc window::fit_devs {info} {
    set out {}; set seen {}
    foreach side {n p} {
        set ds [concat [dict get $info stack_$side] [list [dict get $info fb$side]] \
                    [dict get $info keeper_$side] [dict get $info inv_$side]]
        foreach d $ds {
            set nm [format "%s%03d_%03d" $side [expr {int(round([dict get $d w]*100))}] \
                        [expr {int(round([dict get $d l]*100))}]]
            if {$nm in $seen} continue
            lappend seen $nm
            lappend out $nm $side [dict get $d w] [dict get $d l]
        }
    }
    return $out
}
proc window::devkey {d} {
    format "%s%03d_%03d" [dict get $d type] [expr {int(round([dict get $d w]*100))}] \
        [expr {int(round([dict get $d l]*100))}]
}

# Model parameters for the cell at one corner from extracted device data.
# beta0 = (fitted beta per W/L of the rail-side device) x effective rail-side
# W/L, beta1 likewise for the output side, beta2 = fitted feedback beta.
proc window::model_params {info ext vdd} {
    set p [st::params vdd $vdd]
    foreach side {n p} {
        set r0 [lindex [dict get $info rail$side] 0]
        set o0 [lindex [dict get $info out$side] 0]
        set e0 [dict get $ext [devkey $r0]]
        set e1 [dict get $ext [devkey $o0]]
        set e2 [dict get $ext [devkey [dict get $info fb$side]]]
        set b0($side) [expr {[dict get $e0 bwl]*[dict get $info weff_rail_$side]}]
        set b1($side) [expr {[dict get $e1 bwl]*[dict get $info weff_out_$side]}]
        set b2($side) [dict get $e2 beta]
        set vt($side) [dict get $e0 vt]; set vt2($side) [dict get $e2 vt]
        set nf($side) [dict get $e0 n]
    }
    dict set p vtn $vt(n); dict set p vtp [expr {-$vt(p)}]
    dict set p vtn2 $vt2(n); dict set p vtp2 [expr {-$vt2(p)}]
    dict set p nn $nf(n); dict set p np $nf(p)
    dict set p beta1 [expr {$b1(n)/$b0(n)}]; dict set p ratio [expr {$b2(n)/$b0(n)}]
    dict set p beta1p [expr {$b1(p)/$b0(p)}]; dict set p ratiop [expr {$b2(p)/$b0(p)}]
    dict set p kp [expr {$b0(p)/$b0(n)}]
    # feedback topology (rail / input) and, for the input variant, the
    # feedback devices' DIBL (their drain is at Vi, not at VDD)
    dict set p far [string map {node input fed rail} [dict get $info topo_n]]
    dict set p farp [string map {node input fed rail} [dict get $info topo_p]]
    dict set p dibl [dict get [dict get $ext [devkey [dict get $info fbn]]] dibl]
    dict set p diblp [dict get [dict get $ext [devkey [dict get $info fbp]]] dibl]
    # keeper and inverter (one device each per type expected; several in
    # parallel add up); thresholds of the keeper devices
    foreach side {n p} {
        foreach what {keeper inv} {
            set b 0.0; set v ""
            foreach d [dict get $info ${what}_$side] {
                set e [dict get $ext [devkey $d]]
                set b [expr {$b + [dict get $e beta]}]
                set v [dict get $e vt]
            }
            set kb($what$side) [expr {$b/$b0(n)}]
            set kv($what$side) $v
        }
    }
    if {$kb(keepern) > 0 || $kb(keeperp) > 0} {
        dict set p keepn $kb(keepern); dict set p keepp $kb(keeperp)
        dict set p vtkn $kv(keepern); dict set p vtkp [expr {-$kv(keeperp)}]
        dict set p invn $kb(invn); dict set p invp $kb(invp)
    }
    return $p
}

# Deck for one corner.  variants: list of {tag subckt-name}; returns deck text.
proc window::deck {cell info c netlist ramp {withfit 1} {copies 0}} {
    set section [dict get $c section]; set temp [dict get $c temp]; set vdd [dict get $c vdd]
    set t "* window $cell $section $temp C $vdd V\n"
    append t [fit::libline $section $temp]
    append t ".include [file normalize $netlist]\n"
    append t "Vwdd wvdd 0 $vdd\n"
    append t "Vin vi 0 PWL(0 0 $ramp $vdd [expr {2*$ramp}] 0)\n"
    append t "Vinb vib 0 PWL(0 $vdd $ramp 0 [expr {2*$ramp}] $vdd)\n"
    lassign [parse_spice $netlist $cell] rports
    set out [output $info]
    set vecs [list v(vi)]
    if {$copies > 0} {
        for {set k 0} {$k < $copies} {incr k} {
            append t [instance Xm$k $cell $rports $info m$k]
            lappend vecs v(qm${k}_$out)
        }
    } else {
        append t [instance Xrc $cell $rports $info rc]
        lappend vecs v(qrc_$out)
        if {$withfit} {
            append t [schematic_text $cell $info ${cell}_sch 0]
            append t [schematic_text $cell $info ${cell}_nk 1]
            append t [instance Xsch ${cell}_sch [dict get $info sports] $info sch]
            append t [instance Xnk ${cell}_nk [dict get $info sports] $info nk]
            lappend vecs v(qsch_$out) v(qnk_$out)
        }
    }
    set devs [fit_devs $info]
    if {$withfit} {
        lassign [fit::dev_netlist $devs $vdd] dnet dvecs
        append t $dnet
    }
    append t ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    if {$withfit} { append t [fit::dev_control $vdd $dvecs dev.dat] }
    append t "tran [expr {$ramp/5000.0}] [expr {2*$ramp}] 0 [expr {$ramp/$::window::nstep}]\n"
    append t "wrdata tran.dat [join $vecs]\n"
    append t "echo ngspice done\n.endc\n.end\n"
    set ::window::dvecs [expr {$withfit ? $dvecs : {}}]
    return $t
}

# Run the window at a list of corners (parallel); returns dict corner ->
# dict rc {ViH ViL ViW} [sch ... nk ... params ... model ...]
proc window::run {cell info cornerlist netlist ramp withfit par {tag ""}} {
    variable root
    set jobs {}; set meta {}
    foreach cn $cornerlist {
        set c [corner $cn]
        set dir [file join $root build $cell window_$tag$cn]
        set d [deck $cell $info $c $netlist $ramp $withfit]
        if {![reusable $dir $d $netlist]} {
            fit::prepare $dir
            fit::writefile [file join $dir window.spice] $d
            lappend jobs [list $dir window.spice]
        }
        lappend meta $cn $dir $c $::window::dvecs
    }
    fit::run_ngspice $jobs $par
    set res [dict create]
    set out [output $info]
    foreach {cn dir c dvecs} $meta {
        set vdd [dict get $c vdd]
        set tr [fit::read_wrdata [file join $dir tran.dat]]
        set ts [dict get $tr scale]; set vi [dict get $tr v(vi)]
        set r [dict create vdd $vdd]
        set tags [expr {$withfit ? {rc sch nk} : {rc}}]
        foreach tag $tags {
            dict set r $tag [fit::switch_points $ts $vi [dict get $tr [string tolower v(q${tag}_$out)]] $vdd $ramp]
        }
        if {$withfit} {
            set ext [fit::dev_extract [file join $dir dev.dat] [fit_devs $info] $dvecs [dict get $c temp]]
            set p [model_params $info $ext $vdd]
            dict set r params $p
            dict set r keeper [st::numerical $p]
            set pn $p; dict set pn keepn 0.0; dict set pn keepp 0.0
            dict set r model [fit::predict $pn]
        }
        dict set res $cn $r
    }
    return $res
}

proc window::run_mc {cell info cn n seed netlist ramp {par 5} {batch 20}} {
    variable root; variable nstep
    set c [corner $cn]
    dict set c section [dict get $c section]_mm
    # MC decks: batches of `batch` copies (the transient's cost grows faster
    # than linearly with the copies, every copy adding its own switching
    # events), each batch its own process and seed (seed*1000 + batch).
    # Maximum step ramp/1000, as the corners.  The step must stay short in
    # absolute terms too: with 100 us ramps (100 ns steps) 4 of 200 ss_n40
    # samples of the redrawn c2_1 flipped early (ViH 0.73-0.75 V, a
    # numerical glitch: one of them rerun at 20 ns gives 1.087 V); with
    # --ramp 1e-5 (10 ns steps) none does.
    set saved $nstep; set nstep 1000
    set jobs {}; set sizes {}; set dirs {}
    for {set b 0; set left $n} {$left > 0} {incr b; incr left -$batch} {
        set k [expr {min($batch, $left)}]
        set dir [file join $root build $cell window_mc_${cn}_$b]
        # the seed: ".options seed" in the deck (ngspice ignores rndseed set
        # in .spiceinit: runs were not repeatable with it)
        set d [deck $cell $info $c $netlist $ramp 0 $k]
        set d [string map [list "\n.control\n" "\n.options seed=[expr {$seed*1000 + $b}]\n.control\n"] $d]
        if {![reusable $dir $d $netlist]} {
            fit::prepare $dir
            fit::writefile [file join $dir window.spice] $d
            lappend jobs [list $dir window.spice]
        }
        lappend dirs $dir; lappend sizes $k
    }
    set nstep $saved
    fit::run_ngspice $jobs $par
    set out [output $info]
    set vdd [dict get $c vdd]
    set samples {}
    foreach dir $dirs k $sizes {
        set tr [fit::read_wrdata [file join $dir tran.dat]]
        set ts [dict get $tr scale]; set vi [dict get $tr v(vi)]
        for {set i 0} {$i < $k} {incr i} {
            lappend samples [fit::switch_points $ts $vi [dict get $tr [string tolower v(qm${i}_$out)]] $vdd $ramp]
        }
    }
    return $samples
}

# --reuse: a run folder whose deck equals `deck`, whose results are newer
# than the deck and than the netlist, is not simulated again.
proc window::reusable {dir deck netlist} {
    variable reuse
    if {!$reuse} { return 0 }
    set f [file join $dir window.spice]; set t [file join $dir tran.dat]
    if {![file exists $f] || ![file exists $t]} { return 0 }
    if {[fit::readfile $f] ne $deck} { return 0 }
    if {[file mtime $t] < [file mtime $f] || [file mtime $t] < [file mtime $netlist]} { return 0 }
    return 1
}

proc window::stats {xs} {
    set n [llength $xs]
    set s 0.0; foreach x $xs { set s [expr {$s + $x}] }
    set m [expr {$s/$n}]
    set v 0.0; foreach x $xs { set v [expr {$v + ($x-$m)*($x-$m)}] }
    set sd [expr {$n > 1 ? sqrt($v/($n-1)) : 0.0}]
    set sorted [lsort -real $xs]
    return [list $m $sd [lindex $sorted 0] [lindex $sorted end]]
}

# ---------------------------------------------------------------- main
proc window::main {argv} {
    variable root; variable corners
    set cell [lindex $argv 0]
    if {$cell eq "" || [string match -* $cell]} {
        puts stderr "usage: tclsh model/window.tcl <cell> \[--corners LIST\] \[--mc N\] \[--mc-corners LIST\] \[--seed S\] \[-j N\] \[--netlist FILE\] \[--ramp S\]"
        return 2
    }
    set sel [dict keys $corners]; set mc 200; set mcc {tt}; set seed 1; set par 5
    set netlist [file join $root build $cell $cell.rc.spice]; set ramp 1e-4
    foreach {o v} [lrange $argv 1 end] {
        switch -- $o {
            --corners { set sel $v } --mc { set mc $v } --mc-corners { set mcc $v }
            --seed { set seed $v } -j { set par $v } --netlist { set netlist $v }
            --ramp { set ramp $v }
            --reuse { set window::reuse $v }
            default { puts stderr "window: unknown option $o"; return 2 }
        }
    }
    set info [cellinfo $cell]
    if {$info eq ""} { puts "$cell: not a C-element (no N/P Schmitt feedback pair in its schematic)"; return 0 }
    if {![file readable $netlist]} { puts stderr "window: $netlist: missing (build the views first)"; return 2 }
    set t0 [clock milliseconds]
    puts "## $cell"
    puts ""
    set fn [dict get $info fbn]; set fp [dict get $info fbp]
    puts [format "Schematic: QB = %s, X = %s, Y = %s; feedback %s (N %s/%s, X to %s: %s), %s (P %s/%s, Y to %s: %s); keeper %s" \
              [dict get $info qb] [dict get $info x] [dict get $info y] \
              [dict get $fn name] [dict get $fn w] [dict get $fn l] [dict get $info far_n] [dict get $info topo_n] \
              [dict get $fp name] [dict get $fp w] [dict get $fp l] [dict get $info far_p] [dict get $info topo_p] \
              [join [dict get $info keep] {, }]]
    puts [format "Drawn ratio (per device W/L): N side %s, P side %s" \
              [fmtr [dict get $info ratio_n]] [fmtr [dict get $info ratio_p]]]
    puts [format "Effective W/L with all inputs on: N rail %.3f out %.3f fb %.3f; P rail %.3f out %.3f fb %.3f" \
              [dict get $info weff_rail_n] [dict get $info weff_out_n] [dict get $info wl2_n] \
              [dict get $info weff_rail_p] [dict get $info weff_out_p] [dict get $info wl2_p]]
    puts ""
    set res [run $cell $info $sel $netlist $ramp 1 $par]
    set tcor [expr {([clock milliseconds] - $t0)/1000.0}]
    puts "### Window per corner, ngspice (mV; ramp [expr {$ramp*1e6}] us each way; switching points of Q)"
    puts ""
    puts "| corner | T (C) | VDD | extracted ViH / ViL / ViW | schematic ViH / ViL / ViW | schematic without keeper ViH / ViL / ViW |"
    puts "|---|---|---|---|---|---|"
    foreach cn $sel {
        set r [dict get $res $cn]; set c [corner $cn]
        puts [format "| %s | %s | %s | %s | %s | %s |" $cn [dict get $c temp] [dict get $c vdd] \
                  [fmt3 [dict get $r rc]] [fmt3 [dict get $r sch]] [fmt3 [dict get $r nk]]]
    }
    puts ""
    puts "### Model (st.tcl numerical, parameters fitted at the corner) vs ngspice (mV; error = model - ngspice)"
    puts ""
    puts "| corner | ratio N / P (fitted beta) | model with keeper ViH / ViL / ViW | error vs extracted | model without keeper | error vs schematic without keeper | (20)-(23) without keeper ViW (error) |"
    puts "|---|---|---|---|---|---|---|"
    foreach cn $sel {
        set r [dict get $res $cn]; set p [dict get $r params]
        set mk [dict get $r keeper]; set m [dict get $r model numerical]
        set g [dict get $r model generalnp]
        set x [dict get $r rc]; set k [dict get $r nk]
        puts [format "| %s | %.3f / %.3f | %s | %s | %s | %s | %s (%s) |" $cn \
                  [dict get $p ratio] [dict get $p ratiop] [fmt3 $mk] \
                  [join [lmap a $mk b $x {fit::err $a $b}] " / "] [fmt3 $m] \
                  [join [lmap a $m b $k {fit::err $a $b}] " / "] \
                  [fit::mv [lindex $g 2]] [fit::err [lindex $g 2] [lindex $k 2]]]
    }
    puts ""
    puts [format "corners: %d ngspice runs (parallel %d) in %.1f s" [llength $sel] $par $tcor]
    foreach cn $mcc {
        if {$mc <= 0} break
        set t1 [clock milliseconds]
        set s [run_mc $cell $info $cn $mc $seed $netlist $ramp $par]
        set tmc [expr {([clock milliseconds] - $t1)/1000.0}]
        set nom [dict get $res $cn rc]
        puts ""
        puts "### Monte Carlo, mismatch ([dict get [corner $cn] section]_mm, [llength $s] samples, seed $seed, extracted netlist), mV"
        puts ""
        puts "| quantity | nominal | mean | sigma | min | max | mean - 3 sigma | mean - 4.5 sigma |"
        puts "|---|---|---|---|---|---|---|---|"
        set bad 0
        foreach i {0 1 2} q {ViH ViL ViW} {
            set xs {}
            foreach v $s { if {[lindex $v $i] ne ""} { lappend xs [lindex $v $i] } else { incr bad } }
            lassign [stats $xs] m sd lo hi
            puts [format "| %s | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f |" $q \
                      [expr {1000*[lindex $nom $i]}] [expr {1000*$m}] [expr {1000*$sd}] \
                      [expr {1000*$lo}] [expr {1000*$hi}] [expr {1000*($m-3*$sd)}] [expr {1000*($m-4.5*$sd)}]]
        }
        if {$bad} { puts "($bad samples without a switch point)" }
        puts ""
        puts [format "Monte Carlo run: %.1f s" $tmc]
    }
    puts ""
    puts [format "total %.1f s" [expr {([clock milliseconds] - $t0)/1000.0}]]
    return 0
}
proc window::fmtr {r} { if {[string is double -strict $r]} { return [format %.3f $r] }; return $r }
proc window::fmt3 {v} { join [lmap x $v {fit::mv $x}] " / " }

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {window::main $argv} rc]} {
        puts stderr "window.tcl: error: $rc"
        exit 1
    }
    exit $rc
}
