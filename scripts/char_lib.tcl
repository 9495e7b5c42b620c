# scripts/char_lib.tcl -- shared code of the Liberty characteriser
# (scripts/char.tcl), the Liberty checks (tests/checks/liberty.tcl) and the
# kit comparison (scripts/vs_kit.tcl).  Sourced; no side effects on load.
#
# What a cell is, is read from the cell's own files, nothing per cell lives
# here:
#   cells/<cell>/<cell>.v        signal pins and their directions (module
#                                ports) and the function / state rule (the
#                                behavioural model, explored in Icarus)
#   build/<cell>/<cell>.lef      area (SIZE) and power pins (USE POWER/GROUND)
#                                (lib/spmuller.lef if the build LEF is absent)
#   build/<cell>/<cell>.rc.spice R+C extracted netlist that is simulated
#
# The behavioural model is explored as a finite state machine whose state is
# the vector of output values (see explore): for every reachable state and
# every input vector the next state.  From it follow
#   * combinational or state-holding (next state independent of the state for
#     every input vector, or not),
#   * the Liberty function (sum of products) or statetable,
#   * every timing arc: from every stable (state, input vector) pair, flipping
#     one input pin and seeing which outputs change (with their edges); every
#     such (state, vector) is a sensitising condition of that arc,
#   * the leakage states (every stable pair).

namespace eval char {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # corner name -> model section, temperature, supply
    variable corners {
        tt_025C_1v80 {section tt temp 25  vdd 1.80 short tt}
        ss_100C_1v60 {section ss temp 100 vdd 1.60 short ss}
        ff_n40C_1v95 {section ff temp -40 vdd 1.95 short ff}
    }
    # 7 x 7 NLDM grid.  index_1 (input slew, ns, 20-80 %) and index_2 (output
    # load, pF) are those of the sky130_fd_sc_hd tables: slews 0.01 .. 1.5 ns
    # (every hd cell), loads 0.0005 pF .. max_capacitance of the hd maj3 of
    # the same drive strength (_1: 0.1556 pF, _2: 0.3049 pF); other drive
    # strengths scale the _2 range.
    variable slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    variable loads1 {0.0005 0.00130167 0.00338867 0.00882184 0.0229662 0.0597886 0.15565}
    variable loads2 {0.0005 0.00145601 0.00423991 0.0123467 0.0359537 0.104698 0.30488}
    # slew thresholds 20/80 %, delay thresholds 50 %
    variable lo 0.2
    variable hi 0.8
}

proc char::readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc char::writefile {f text} {
    file mkdir [file dirname $f]
    set fh [open $f w]; fconfigure $fh -translation lf; puts -nonewline $fh $text; close $fh
}

proc char::corner {name} {
    variable corners
    if {[dict exists $corners $name]} { return [dict get $corners $name] }
    # accept the short names too
    dict for {n d} $corners { if {[dict get $d short] eq $name} { return [dict get $corners $n] } }
    error "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
}
proc char::cornername {name} {
    variable corners
    if {[dict exists $corners $name]} { return $name }
    dict for {n d} $corners { if {[dict get $d short] eq $name} { return $n } }
    error "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
}

proc char::cells {} {
    variable root
    set l {}
    foreach d [lsort [glob -nocomplain -type d [file join $root cells spmuller__*]]] {
        lappend l [file tail $d]
    }
    return $l
}

# drive strength from the name suffix _<n>
proc char::loads {cell} {
    variable loads1; variable loads2
    if {![regexp {_(\d+)$} $cell -> n] || $n <= 1} { return $loads1 }
    if {$n == 2} { return $loads2 }
    set l {}
    foreach x $loads2 { lappend l [format %.6g [expr {$x == 0.0005 ? $x : $x * $n / 2.0}]] }
    return $l
}

# ------------------------------------------------------------------ Verilog

# ports of module <cell>: dict inputs {..} outputs {..} in declaration order.
# ANSI headers (input A, input B, output reg Q) and non-ANSI declarations.
proc char::verilog_ports {vfile cell} {
    set t [readfile $vfile]
    regsub -all {//[^\n]*} $t {} t
    regsub -all {/\*.*?\*/} $t {} t
    if {![regexp "module\\s+[string map {. \\.} $cell]\\s*\\((.*?)\\)\\s*;(.*?)endmodule" $t -> hdr body]} {
        error "$vfile: no module $cell"
    }
    set ins {}; set outs {}
    set dir ""
    set hdr [string trim $hdr]
    if {$hdr ne ""} {
        foreach item [split $hdr ,] {
            set w [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*|\[[^\]]*\]} $item]
            set name [lindex $w end]
            foreach x [lrange $w 0 end-1] {
                if {$x in {input output inout}} { set dir $x }
                if {[string match {\[*} $x]} { error "$vfile: bus port $name not supported" }
            }
            if {$dir eq "input"} { lappend ins $name } elseif {$dir eq "output"} { lappend outs $name
            } elseif {$dir eq ""} {
                # non-ANSI: direction from the body
                if {[regexp "(input|output)\[^;\]*\\m$name\\M" $body -> d]} {
                    if {$d eq "input"} { lappend ins $name } else { lappend outs $name }
                } else { error "$vfile: no direction for port $name" }
            } else { error "$vfile: port $name: direction $dir not supported" }
        }
    }
    return [dict create inputs $ins outputs $outs]
}

# ------------------------------------------------------------ model explore

# Run sequences of input vectors through the model, one instance per
# sequence (all sequences of equal length); returns the list of output
# strings after each sequence.
proc char::run_model {vfile cell ins outs seqs dir} {
    file mkdir $dir
    set n [llength $ins]
    set tb "`timescale 1ns/1ps\nmodule char_tb;\n"
    set k 0
    foreach s $seqs {
        append tb "  reg \[[expr {$n-1}]:0\] i$k; wire \[[expr {[llength $outs]-1}]:0\] o$k;\n"
        set conn {}
        set b 0
        foreach p $ins  { lappend conn ".$p\(i$k\[$b\])"; incr b }
        set b 0
        foreach p $outs { lappend conn ".$p\(o$k\[$b\])"; incr b }
        append tb "  $cell u$k ([join $conn ,]);\n"
        incr k
    }
    append tb "  initial begin\n"
    set len [llength [lindex $seqs 0]]
    for {set j 0} {$j < $len} {incr j} {
        set k 0
        foreach s $seqs {
            set v [lindex $s $j]
            # bit b of i<k> is input b: reverse the string into a literal
            append tb "    i$k = $n'b[string reverse $v];\n"
            incr k
        }
        append tb "    #10;\n"
    }
    set k 0
    foreach s $seqs {
        set cat {}
        for {set b 0} {$b < [llength $outs]} {incr b} { lappend cat "o$k\[$b\]" }
        append tb "    \$display(\"R $k %b\", {[join $cat ,]});\n"
        incr k
    }
    append tb "    \$finish;\n  end\nendmodule\n"
    writefile [file join $dir tb.v] $tb
    if {[catch {exec iverilog -g2005 -o [file join $dir tb.vvp] [file join $dir tb.v] $vfile 2>@1} out]} {
        error "$vfile: iverilog failed: [lindex [split $out \n] 0]"
    }
    if {[catch {exec vvp -n [file join $dir tb.vvp] 2>@1} out]} {
        error "$vfile: vvp failed: [lindex [split $out \n] 0]"
    }
    set res [lrepeat [llength $seqs] ""]
    foreach line [split $out \n] {
        if {[regexp {^R (\d+) (\S+)$} $line -> k o]} { lset res $k $o }
    }
    return $res
}

proc char::vectors {n} {
    set l {}
    for {set x 0} {$x < (1 << $n)} {incr x} {
        set s ""
        for {set b 0} {$b < $n} {incr b} { append s [expr {($x >> $b) & 1}] }
        lappend l $s
    }
    return $l
}

# Explore the model: returns dict
#   ins outs     pin lists
#   comb         1 if the next state never depends on the state
#   trans        dict "<state> <vector>" -> next state (reachable states)
#   states       sorted reachable states
#   stable       list of {state vector} with trans = state
proc char::explore {cell {dir ""}} {
    variable root
    set vfile [file join $root cells $cell $cell.v]
    if {![file readable $vfile]} { error "cells/$cell/$cell.v: missing Verilog model" }
    set p [verilog_ports $vfile $cell]
    set ins [dict get $p inputs]; set outs [dict get $p outputs]
    set m [dict create ins $ins outs $outs comb 1 trans {} states {} stable {}]
    if {![llength $ins] || ![llength $outs]} { dict set m comb 1; dict set m nologic 1; return $m }
    dict set m nologic 0
    if {$dir eq ""} { set dir [file join $root build char model $cell] }
    set vecs [vectors [llength $ins]]
    # level 0: every single vector from the model's initial state
    set seqs {}
    foreach v $vecs { lappend seqs [list $v] }
    set res [run_model $vfile $cell $ins $outs $seqs $dir]
    set prefix [dict create]
    foreach s $seqs r $res {
        if {![regexp {^[01]+$} $r]} { error "$vfile: output '$r' after [join $s { }] (not 0/1: give the outputs an initial value)" }
        if {![dict exists $prefix $r]} { dict set prefix $r $s }
    }
    set trans [dict create]
    set todo [lsort [dict keys $prefix]]
    set done {}
    while {[llength $todo]} {
        set seqs {}; set from {}
        foreach st $todo {
            foreach v $vecs { lappend seqs [concat [dict get $prefix $st] [list $v]]; lappend from [list $st $v] }
        }
        # equal lengths per run: group by length
        set bylen [dict create]
        foreach s $seqs f $from { dict lappend bylen [llength $s] [list $s $f] }
        lappend done {*}$todo
        set todo {}
        foreach len [lsort -integer [dict keys $bylen]] {
            set group [dict get $bylen $len]
            set res [run_model $vfile $cell $ins $outs [lmap g $group {lindex $g 0}] $dir]
            foreach g $group r $res {
                lassign $g s f
                if {![regexp {^[01]+$} $r]} { error "$vfile: output '$r' after [join $s { }]" }
                if {[dict exists $trans $f] && [dict get $trans $f] ne $r} {
                    error "$vfile: the outputs are not a state: [join $f { }] gives [dict get $trans $f] and $r"
                }
                dict set trans $f $r
                if {![dict exists $prefix $r]} {
                    dict set prefix $r $s
                    lappend todo $r
                }
            }
        }
        set todo [lsort -unique $todo]
    }
    set states [lsort [dict keys $prefix]]
    dict set m trans $trans
    dict set m states $states
    # dual-rail cells: the operating conditions are the legal codes only
    dict set m pairs [railpairs $ins]
    dict set m rail_equivalent [dict get [options $cell] rail_equivalent]
    set stable {}
    foreach st $states {
        foreach v $vecs {
            if {[dict get $trans [list $st $v]] eq $st && [legal $m $v]} { lappend stable [list $st $v] }
        }
    }
    dict set m stable $stable
    # combinational: next state independent of the state
    set comb 1
    foreach v $vecs {
        set nx [lsort -unique [lmap st $states {dict get $trans [list $st $v]}]]
        if {[llength $nx] > 1} { set comb 0 }
    }
    dict set m comb $comb
    return $m
}

# Dual-rail inputs.  A cell whose inputs are all rails T<k> / F<k> of
# complete pairs (the drcd cells) takes only legal dual-rail codes: Tk = Fk
# = 1 is not an operating condition (the models warn on it), so the
# characterisation neither holds nor passes through such a vector.
# railpairs: list of {iT iF} input indices, or {} for any other cell.
proc char::railpairs {ins} {
    set idx [dict create]
    foreach p $ins {
        if {![regexp {^([TF])(\d+)$} $p -> r k]} { return {} }
        dict set idx $k $r [lsearch -exact $ins $p]
    }
    set pairs {}
    foreach k [lsort -integer [dict keys $idx]] {
        if {[dict size [dict get $idx $k]] != 2} { return {} }
        lappend pairs [list [dict get $idx $k T] [dict get $idx $k F]]
    }
    return $pairs
}
proc char::legal {m v} {
    if {![dict exists $m pairs]} { return 1 }
    foreach pr [dict get $m pairs] {
        lassign $pr a b
        if {[string index $v $a] && [string index $v $b]} { return 0 }
    }
    return 1
}
# Rail-equivalent conditions.  In a cell where every bit forms its own
# validity in a gate of its own (drcd4_1: Ek = NOR(Tk, Fk)), conditions of an
# arc that differ only in which rail of a valid, non-switching bit is high
# drive the same circuit: the other rail moves only the internal node of
# that bit's own gate.  Such a cell says so in cells/<cell>/<cell>.char
# ("rail_equivalent 1", with the reason); reduce then keeps the first event
# of each class.  Not drcd2_1: its P stack chains both rails of both bits,
# so which rail of the other bit is high changes the charge on DB (dropping
# those conditions moved its T0 rise_transition by -4.7 % at tt).  The
# full set of legal conditions is what tests/checks/liberty.tcl resim
# visits; it must agree within its limit.
# Options of a cell, each line of cells/<cell>/<cell>.char with its reason
# in comments:
#   rail_equivalent 0|1          see above
#   step_scale <corner> <x>      the walk's step at <corner> is x times the
#                                corner's (a cell whose outputs settle later
#                                than the step, e.g. a large internal filter)
#   static_parts <n>             the static-current check of the cell runs as
#                                n jobs (tests/run.tcl; many hold pairs)
proc char::options {cell} {
    variable root
    variable corners
    set f [file join $root cells $cell $cell.char]
    set o [dict create rail_equivalent 0 step_scale {} static_parts 1 keepers {} onevector {} damage_site {}]
    if {![file exists $f]} { return $o }
    foreach line [split [readfile $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign $line k a b
        if {$k eq "rail_equivalent" && [llength $line] == 2 && [string is boolean -strict $a]} {
            dict set o $k $a
        } elseif {$k eq "step_scale" && [llength $line] == 3 && [dict exists $corners $a]
                  && [string is double -strict $b] && $b >= 1.0} {
            dict set o step_scale $a $b
        } elseif {$k eq "static_parts" && [llength $line] == 2 && [string is integer -strict $a] && $a >= 1} {
            dict set o static_parts $a
        } elseif {$k eq "keepers" && [llength $line] >= 2} {
            dict set o keepers [lrange $line 1 end]
        } elseif {$k eq "onevector" && [llength $line] == 3} {
            dict set o onevector $a $b
        } elseif {$k eq "damage_site" && [llength $line] == 6
                  && [llength [lsearch -all -not -regexp [lrange $line 2 end] {^-?[0-9.]+$}]] == 0} {
            dict set o damage_site $a [lrange $line 2 end]
        } else {
            error "$f: bad line '$line' (expected: rail_equivalent 0|1, step_scale <corner> <factor >= 1>, static_parts <n >= 1>, keepers <device> ..., onevector <input> <device> or damage_site <name> x1 y1 x2 y2)"
        }
    }
    # CHAR_FULL=1: every condition, for the equivalence report (scripts/equiv.tcl)
    if {[info exists ::env(CHAR_FULL)] && $::env(CHAR_FULL)} { dict set o rail_equivalent 0 }
    return $o
}
proc char::reduce {m evs targets} {
    if {![dict exists $m pairs] || ![llength [dict get $m pairs]]} { return $targets }
    if {![dict get $m rail_equivalent]} { return $targets }
    set seen [dict create]
    set keep {}
    foreach t $targets {
        set e [lindex $evs $t]
        set v [dict get $e v]; set ip [dict get $e ip]
        set key [list [dict get $e s] [dict get $e pin] [dict get $e iedge]]
        foreach pr [dict get $m pairs] {
            lassign $pr a b
            if {$ip == $a || $ip == $b} {
                lappend key [string index $v $a][string index $v $b]
            } else {
                lappend key [expr {[string index $v $a] | [string index $v $b]}]
            }
        }
        if {[dict exists $seen $key]} continue
        dict set seen $key 1
        lappend keep $t
    }
    return $keep
}

# Leakage plan: which stable pairs are simulated (sims, in order) and, per
# stable pair, its leakage as a sum of {coefficient sim-index} terms.
# Every pair is simulated unless the cell is rail_equivalent: there the
# leakage of a pair is that of its class representative (the first pair
# with the same state and the same valid / empty bits) plus, for every valid
# bit whose high rail differs from the representative's, the change delta_k
# of that bit's own gate between its two rails (F high less T high),
# measured once per bit and output state on a representative and its copy
# with that bit's rails swapped.  drcd4_1: 145 pairs -> 30 representatives
# + 8; the full set is what scripts/equiv.tcl compares it with.
proc char::leak_plan {m} {
    set stable [dict get $m stable]
    set plan [dict create]
    if {![dict get $m rail_equivalent] || ![llength [dict get $m pairs]]} {
        set i 0
        foreach sv $stable { dict set plan $sv [list [list 1 $i]]; incr i }
        return [list $stable $plan]
    }
    set pairs [dict get $m pairs]
    set sims {}
    set rep [dict create]
    set keyof [dict create]
    foreach sv $stable {
        set key [list [lindex $sv 0] {*}[lmap pr $pairs {expr {[string index [lindex $sv 1] [lindex $pr 0]] | [string index [lindex $sv 1] [lindex $pr 1]]}}]]
        if {![dict exists $rep $key]} { dict set rep $key [llength $sims]; lappend sims $sv }
        dict set keyof $sv $key
    }
    # per output state and bit k: sim indices of the pair with F_k high and
    # of the one with T_k high (the rails' difference measured in each state)
    set delta [dict create]
    foreach st [dict get $m states] {
        set k 0
        foreach pr $pairs {
            lassign $pr a b
            set r ""
            foreach sv $sims {
                if {[lindex $sv 0] eq $st && ([string index [lindex $sv 1] $a] | [string index [lindex $sv 1] $b])} { set r $sv; break }
            }
            if {$r ne ""} {
                set v [lindex $r 1]
                set w [string replace [string replace $v $a $a [string index $v $b]] $b $b [string index $v $a]]
                set partner [list $st $w]
                if {$partner ni $stable} { error "leak_plan: [join $partner /] is not a stable pair" }
                set ir [lsearch -exact $sims $r]
                set ip [llength $sims]; lappend sims $partner
                dict set delta $st $k [expr {[string index $v $b] ? [list $ir $ip] : [list $ip $ir]}]
            }
            incr k
        }
    }
    foreach sv $stable {
        set ir [dict get $rep [dict get $keyof $sv]]
        set terms [list [list 1 $ir]]
        set v [lindex $sv 1]; set rv [lindex [lindex $sims $ir] 1]
        set k 0
        foreach pr $pairs {
            lassign $pr a b
            set c [expr {[string index $v $b] - [string index $rv $b]}]
            if {$c != 0 && ([string index $v $a] | [string index $v $b])} {
                lassign [dict get $delta [lindex $sv 0] $k] iF iT
                lappend terms [list $c $iF] [list [expr {-$c}] $iT]
            }
            incr k
        }
        dict set plan $sv $terms
    }
    return [list $sims $plan]
}

# settle: apply vector v in state st until stable
proc char::settle {m st v} {
    set trans [dict get $m trans]
    for {set i 0} {$i < 8} {incr i} {
        set nx [dict get $trans [list $st $v]]
        if {$nx eq $st} { return $st }
        set st $nx
    }
    error "model oscillates under vector $v"
}

proc char::flip {v i} { return [string replace $v $i $i [expr {1 - [string index $v $i]}]] }

# every event: from every stable pair flip one input.  Returns a list of
# dicts {s v pin ip iedge s2 v2 outs {{o oi oedge} ...}} in a fixed order.
proc char::events {m} {
    set ins [dict get $m ins]; set outs [dict get $m outs]
    set l {}
    foreach sv [dict get $m stable] {
        lassign $sv st v
        for {set i 0} {$i < [llength $ins]} {incr i} {
            set v2 [flip $v $i]
            if {![legal $m $v2]} continue
            set s2 [settle $m $st $v2]
            set oc {}
            for {set o 0} {$o < [llength $outs]} {incr o} {
                if {[string index $st $o] ne [string index $s2 $o]} {
                    lappend oc [list [lindex $outs $o] $o [expr {[string index $s2 $o] ? "rise" : "fall"}]]
                }
            }
            lappend l [dict create s $st v $v pin [lindex $ins $i] ip $i \
                iedge [expr {[string index $v2 $i] ? "rise" : "fall"}] s2 $s2 v2 $v2 outs $oc]
        }
    }
    return $l
}

# arcs: dict "pin out" -> dict "iedge oedge" -> list of event indices
proc char::arcs {m evs} {
    set a [dict create]
    set k 0
    foreach e $evs {
        foreach oc [dict get $e outs] {
            lassign $oc o oi oedge
            set key [list [dict get $e pin] $o [dict get $e iedge] $oedge]
            dict lappend a $key $k
        }
        incr k
    }
    # deterministic order: input order, output order
    set r [dict create]
    foreach p [dict get $m ins] {
        foreach o [dict get $m outs] {
            set sub [dict create]
            foreach ed {{rise rise} {fall fall} {rise fall} {fall rise}} {
                set key [list $p $o {*}$ed]
                if {[dict exists $a $key]} { dict set sub $ed [lsort -unique -integer [dict get $a $key]] }
            }
            if {[dict size $sub]} { dict set r [list $p $o] $sub }
        }
    }
    return $r
}

proc char::sense {sub} {
    set pos 0; set neg 0
    foreach ed [dict keys $sub] {
        lassign $ed ie oe
        if {$ie eq $oe} { set pos 1 } else { set neg 1 }
    }
    if {$pos && !$neg} { return positive_unate }
    if {$neg && !$pos} { return negative_unate }
    return non_unate
}

# start of a walk: a vector that forces one state from every state (all
# inputs low for a C-element); otherwise the first stable pair (the caller
# sets the initial output values with .nodeset)
proc char::start {m} {
    set vecs [vectors [llength [dict get $m ins]]]
    foreach v $vecs {
        set nx [lsort -unique [lmap st [dict get $m states] {settle $m $st $v}]]
        if {[llength $nx] == 1} { return [list $nx $v] }
    }
    return [lindex [dict get $m stable] 0]
}

# Walk: list of event indices, starting at stable pair start, that contains
# every event index in targets.  Beam search over (stable pair, covered set):
# layer by layer, every single-input change from every kept walk, keeping
# the best beam walks by number of targets covered (ties: first found, in
# event order, so the result is deterministic); stops at the first walk
# covering every target.  Falls back to the greedy nearest-target walk if
# the beam finds none within its depth.
#   targets: event indices that must all be in the walk
#   groups:  lists of event indices of which one must be in the walk
proc char::walk {m evs start targets {groups {}} {beam 3000}} {
    set out [dict create]
    set k 0
    foreach e $evs { dict lappend out [list [dict get $e s] [dict get $e v]] $k; incr k }
    set targets [lsort -integer -unique $targets]
    set tbit [dict create]
    set b 0
    foreach t $targets { dict set tbit $t [expr {1 << $b}]; incr b }
    foreach g $groups {
        foreach t $g {
            if {![dict exists $tbit $t]} { dict set tbit $t 0 }
            dict set tbit $t [expr {[dict get $tbit $t] | (1 << $b)}]
        }
        incr b
    }
    set full [expr {(1 << $b) - 1}]
    # a layer: list of {node mask walk}
    set layer [list [list $start 0 {}]]
    set seen [dict create [list $start 0] 1]
    set maxdepth [expr {4 * [llength $targets] + 8}]
    for {set depth 0} {$depth < $maxdepth} {incr depth} {
        set next {}
        foreach st $layer {
            lassign $st n mask w
            foreach ei [dict get $out $n] {
                set e [lindex $evs $ei]
                set n2 [list [dict get $e s2] [dict get $e v2]]
                set m2 [expr {[dict exists $tbit $ei] ? ($mask | [dict get $tbit $ei]) : $mask}]
                if {$m2 == $full} { return [concat $w [list $ei]] }
                if {[dict exists $seen [list $n2 $m2]]} continue
                dict set seen [list $n2 $m2] 1
                lappend next [list $n2 $m2 [concat $w [list $ei]] [popcount $m2]]
            }
        }
        if {![llength $next]} break
        set layer [lrange [lsort -integer -decreasing -index 3 $next] 0 [expr {$beam - 1}]]
    }
    return [walk_greedy $m $evs $start [concat $targets [lmap g $groups {lindex $g 0}]]]
}
# shortest list of events from stable pair a to stable pair b
proc char::path {evs a b} {
    set out [dict create]
    set k 0
    foreach e $evs { dict lappend out [list [dict get $e s] [dict get $e v]] $k; incr k }
    set prev [dict create $a {}]
    set queue [list $a]
    while {[llength $queue] && ![dict exists $prev $b]} {
        set next {}
        foreach n $queue {
            foreach ei [dict get $out $n] {
                set e [lindex $evs $ei]
                set n2 [list [dict get $e s2] [dict get $e v2]]
                if {![dict exists $prev $n2]} { dict set prev $n2 [list $n $ei]; lappend next $n2 }
            }
        }
        set queue $next
    }
    if {![dict exists $prev $b]} { error "no path to state [join $b /]" }
    set path {}
    set n $b
    while {[dict get $prev $n] ne {}} { lassign [dict get $prev $n] n pe; set path [linsert $path 0 $pe] }
    return $path
}
proc char::popcount {x} { set n 0; while {$x} { incr n [expr {$x & 1}]; set x [expr {$x >> 1}] }; return $n }

proc char::walk_greedy {m evs start targets} {
    # adjacency: stable pair -> event indices leaving it
    set out [dict create]
    set k 0
    foreach e $evs { dict lappend out [list [dict get $e s] [dict get $e v]] $k; incr k }
    set cur $start
    set todo [lsort -integer -unique $targets]
    set seq {}
    while {[llength $todo]} {
        # BFS from cur
        set prev [dict create $cur {}]
        set queue [list $cur]
        set found ""
        while {[llength $queue] && $found eq ""} {
            set next {}
            foreach n $queue {
                foreach ei [dict get $out $n] {
                    if {$ei in $todo} { set found [list $n $ei]; break }
                }
                if {$found ne ""} break
                foreach ei [dict get $out $n] {
                    set e [lindex $evs $ei]
                    set n2 [list [dict get $e s2] [dict get $e v2]]
                    if {![dict exists $prev $n2]} { dict set prev $n2 [list $n $ei]; lappend next $n2 }
                }
            }
            set queue $next
        }
        if {$found eq ""} { error "walk: events [join $todo ,] unreachable" }
        lassign $found n ei
        set path {}
        while {[dict get $prev $n] ne {}} { lassign [dict get $prev $n] n pe; set path [linsert $path 0 $pe] }
        foreach pe [concat $path [list $ei]] {
            lappend seq $pe
            set todo [lsearch -all -inline -not -exact $todo $pe]
        }
        set e [lindex $evs $ei]
        set cur [list [dict get $e s2] [dict get $e v2]]
    }
    return $seq
}

# ----------------------------------------------------------------- LEF

# dict: area w h pg {name use ...}
proc char::lef_info {cell} {
    variable root
    set f [file join $root build $cell $cell.lef]
    if {![file readable $f]} { set f [file join $root lib spmuller.lef] }
    if {![file readable $f]} { error "no LEF for $cell (build/$cell/$cell.lef or lib/spmuller.lef)" }
    set t [readfile $f]
    set i [string first "MACRO $cell\n" $t]
    if {$i < 0} { error "$f: no MACRO $cell" }
    set j [string first "END $cell" $t $i]
    set mac [string range $t $i $j]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $mac -> w h]} { error "$f: $cell: no SIZE" }
    set pg {}
    set name ""
    foreach line [split $mac \n] {
        if {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> n]} { set name $n
        } elseif {[regexp {^\s*END\s+(\S+)\s*$} $line -> n] && $n eq $name} { set name ""
        } elseif {$name ne "" && [regexp {^\s*USE\s+(POWER|GROUND)} $line -> use]} { lappend pg $name $use }
    }
    return [dict create w $w h $h area [format %.4f [expr {$w * $h}]] pg $pg file $f]
}

# power pins of the subcircuit (netlist order) and Liberty pg_type
proc char::pgtype {name use} {
    switch -- $name {
        VPB { return nwell }
        VNB { return pwell }
    }
    return [expr {$use eq "POWER" ? "primary_power" : "primary_ground"}]
}

proc char::subckt_ports {path cell} {
    set text [readfile $path]
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            set ports {}
            foreach p [lrange $w 2 end] { if {[string first = $p] >= 0} break; lappend ports $p }
            return $ports
        }
    }
    error "$path: no .subckt $cell"
}

# ------------------------------------------------------------ ngspice

proc char::prepare {dir} {
    global env
    file mkdir $dir
    set spinit [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit]
    if {![file readable $spinit]} { error "$spinit: cannot read (PDK_ROOT?)" }
    file copy -force $spinit [file join $dir .spiceinit]
    # ngspice runs the device models on num_threads OpenMP threads (2 unless
    # set); the workers busy-wait, so with as many jobs as cores two threads
    # per job were 15x slower than one (measured).  One thread per job; the
    # parallelism is in the jobs.
    set fh [open [file join $dir .spiceinit] a]; puts $fh "set num_threads=1"; close $fh
}
proc char::models {cd} {
    global env
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return ".lib $lib [dict get $cd section]\n.temp [dict get $cd temp]\n.option tnom=25\n"
}
proc char::ngspice {dir deck} {
    set here [pwd]
    cd $dir
    # stderr apart: unbuffered, it would land inside a buffered stdout line
    set err [file rootname $deck].err
    set rc [catch {exec ngspice -b $deck 2> $err} out]
    set errt [readfile $err]
    cd $here
    writefile [file join $dir [file rootname $deck].log] "$out\n$errt"
    foreach line [split "$out\n$errt" \n] {
        if {[regexp -nocase {^\s*(error|.*fatal|.*singular matrix|.*timestep too small|.*could not find|.*no such vector)} $line]} {
            error "ngspice ($dir/$deck): [string trim $line]"
        }
    }
    if {$rc} { error "ngspice ($dir/$deck) failed: [lindex [split [string trim "$out\n$errt"] \n] end]" }
    return $out
}
# "name = value" lines of .meas / print output -> dict (names lower case)
proc char::values {out} {
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_#().]*)\s*=\s*([-+0-9.eE]+)} $line -> n v]} {
            dict set d [string tolower $n] $v
        }
    }
    return $d
}

# instance line: supplies to the given nodes, signals by map
proc char::inst {name cell ports vdd gnd map} {
    set nodes {}
    foreach p $ports {
        if {$p in {VPWR VPB}} { lappend nodes $vdd
        } elseif {$p in {VGND VNB}} { lappend nodes $gnd
        } elseif {[dict exists $map $p]} { lappend nodes [dict get $map $p]
        } else { lappend nodes ${name}_nc_$p }
    }
    return "$name [join $nodes] $cell\n"
}

# PWL text for a pin: initial value, list of {time from to} ramps of length r
proc char::pwl {v0 ramps r vdd} {
    set pts [list 0 [expr {$v0 * $vdd}]]
    foreach rp $ramps {
        lassign $rp t a b
        lappend pts [format %.9g $t] [expr {$a * $vdd}] [format %.9g [expr {$t + $r}]] [expr {$b * $vdd}]
    }
    return "PWL([join $pts { }])"
}

# ------------------------------------------------------------ Liberty text

proc char::f5 {x} { return [format %.5f $x] }
proc char::fmtlist {l fmt} { return [join [lmap x $l {format $fmt $x}] ", "] }

# boolean sum of products of the vectors in ones (strings over ins), minimised
# by merging (Quine-McCluskey prime implicants, greedy cover)
proc char::sop {ins ones} {
    if {![llength $ones]} { return "0" }
    if {[llength $ones] == (1 << [llength $ins])} { return "1" }
    set cur [lsort -unique $ones]
    set primes {}
    while {[llength $cur]} {
        set used [dict create]
        set next {}
        for {set a 0} {$a < [llength $cur]} {incr a} {
            for {set b [expr {$a+1}]} {$b < [llength $cur]} {incr b} {
                set x [lindex $cur $a]; set y [lindex $cur $b]
                set diff -1; set nd 0
                for {set i 0} {$i < [string length $x]} {incr i} {
                    if {[string index $x $i] ne [string index $y $i]} { incr nd; set diff $i }
                }
                if {$nd == 1 && [string index $x $diff] ne "-" && [string index $y $diff] ne "-"} {
                    lappend next [string replace $x $diff $diff -]
                    dict set used $x 1; dict set used $y 1
                }
            }
        }
        foreach x $cur { if {![dict exists $used $x]} { lappend primes $x } }
        set cur [lsort -unique $next]
    }
    set primes [lsort -unique $primes]
    set left $ones
    set cover {}
    while {[llength $left]} {
        set best ""; set bestn 0
        foreach p $primes {
            set n 0
            foreach o $left { if {[string match [string map {- ?} $p] $o]} { incr n } }
            if {$n > $bestn} { set best $p; set bestn $n }
        }
        lappend cover $best
        set left [lmap o $left { if {[string match [string map {- ?} $best] $o]} continue; set o }]
    }
    set terms {}
    foreach p [lsort $cover] {
        set lits {}
        for {set i 0} {$i < [string length $p]} {incr i} {
            switch -- [string index $p $i] {
                1 { lappend lits [lindex $ins $i] }
                0 { lappend lits "![lindex $ins $i]" }
            }
        }
        lappend terms [expr {[llength $lits] > 1 ? "([join $lits &])" : [lindex $lits 0]}]
    }
    return [join $terms " | "]
}

# literal condition of a vector (and state) for "when"
proc char::cond {names bits} {
    set l {}
    foreach n $names b [split $bits ""] { lappend l [expr {$b ? $n : "!$n"}] }
    return [join $l &]
}

# statetable text: inputs, internal nodes I<out>; one row per input vector
# (next state constant -> "-" current state; holds -> N; else one row per
# reachable state); then the internal nodes' pin groups
proc char::statetable {m ind} {
    set ins [dict get $m ins]; set outs [dict get $m outs]
    set nodes [lmap o $outs {string cat I $o}]
    set HL {0 L 1 H}
    set rows {}
    foreach v [vectors [llength $ins]] {
        set iv [join [lmap b [split $v ""] {dict get $HL $b}] " "]
        set nx [lmap st [dict get $m states] {settle $m $st $v}]
        set allst [dict get $m states]
        if {[llength [lsort -unique $nx]] == 1} {
            set cs [join [lrepeat [llength $outs] -] " "]
            set ns [join [lmap b [split [lindex $nx 0] ""] {dict get $HL $b}] " "]
            lappend rows "$iv : $cs : $ns"
        } elseif {[lsort -unique [lmap st $allst n $nx {expr {$st eq $n}}]] eq "1"} {
            lappend rows "$iv : [join [lrepeat [llength $outs] -] { }] : [join [lrepeat [llength $outs] N] { }]"
        } else {
            foreach st $allst n $nx {
                lappend rows "$iv : [join [lmap b [split $st ""] {dict get $HL $b}] " "] : [join [lmap b [split $n ""] {dict get $HL $b}] " "]"
            }
        }
    }
    set t "${ind}statetable (\"[join $ins { }]\", \"[join $nodes { }]\") \{\n"
    append t "${ind}    table : \"[join $rows ", \\\n${ind}             "]\";\n"
    append t "${ind}\}\n"
    # each node is a pin of direction internal: the outputs' functions name
    # it, and a reader that builds the cell from its pins (Yosys read_liberty
    # -wb, as the flow's synthesis runs it) stops on an undeclared name
    foreach n $nodes {
        append t "${ind}pin (\"$n\") \{\n${ind}    direction : \"internal\";\n${ind}\}\n"
    }
    return $t
}

# table text
proc char::table {ind name tmpl idx1 idx2 vals} {
    set t "${ind}$name (\"$tmpl\") \{\n"
    append t "${ind}    index_1(\"[fmtlist $idx1 %.7f]\");\n"
    if {$idx2 ne ""} {
        append t "${ind}    index_2(\"[fmtlist $idx2 %.7f]\");\n"
        set rows [lmap r $vals {string cat \" [fmtlist $r %.5f] \"}]
        append t "${ind}    values([join $rows ", \\\n${ind}           "]);\n"
    } else {
        append t "${ind}    values(\"[fmtlist $vals %.5f]\");\n"
    }
    append t "${ind}\}\n"
    return $t
}

proc char::lib_header {corner} {
    set cd [corner $corner]
    set vdd [format %.2f [dict get $cd vdd]]
    set t "/* spmuller standard cells, corner $corner: models sky130.lib.spice section\n"
    append t "   [dict get $cd section], [dict get $cd temp] C, $vdd V.  Generated by scripts/char.tcl from the\n"
    append t "   R+C extracted netlists of the cells; do not edit. */\n"
    append t "library (\"spmuller__$corner\") \{\n"
    append t "    technology (\"cmos\");\n"
    append t "    delay_model : \"table_lookup\";\n"
    append t "    time_unit : \"1ns\";\n    voltage_unit : \"1V\";\n    current_unit : \"1mA\";\n"
    append t "    leakage_power_unit : \"1nW\";\n    pulling_resistance_unit : \"1kohm\";\n"
    append t "    capacitive_load_unit (1.0, \"pf\");\n"
    append t "    nom_process : 1.0;\n    nom_temperature : [format %.1f [dict get $cd temp]];\n    nom_voltage : $vdd;\n"
    append t "    operating_conditions (\"$corner\") \{\n        process : 1.0;\n        temperature : [format %.1f [dict get $cd temp]];\n        voltage : $vdd;\n    \}\n"
    append t "    default_operating_conditions : \"$corner\";\n"
    append t "    voltage_map (\"VPWR\", $vdd);\n    voltage_map (\"VPB\", $vdd);\n    voltage_map (\"VGND\", 0.00);\n    voltage_map (\"VNB\", 0.00);\n"
    foreach {k v} {input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0
        output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0
        slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0
        slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0
        slew_derate_from_library 1.0 default_max_transition 1.5
        default_cell_leakage_power 0.0 default_fanout_load 1.0
        default_inout_pin_cap 0.0 default_input_pin_cap 0.0 default_output_pin_cap 0.0
        default_leakage_power_density 0.0} {
        append t "    $k : $v;\n"
    }
    append t "    lu_table_template (\"del_1_7_7\") \{\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1(\"1, 2, 3, 4, 5, 6, 7\");\n        index_2(\"1, 2, 3, 4, 5, 6, 7\");\n    \}\n"
    append t "    power_lut_template (\"power_outputs_1\") \{\n        variable_1 : \"input_transition_time\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1(\"1, 2, 3, 4, 5, 6, 7\");\n        index_2(\"1, 2, 3, 4, 5, 6, 7\");\n    \}\n"
    append t "    power_lut_template (\"power_inputs_1\") \{\n        variable_1 : \"input_transition_time\";\n        index_1(\"1, 2, 3, 4, 5, 6, 7\");\n    \}\n"
    return $t
}

# ------------------------------------------------------ Liberty reading

# Minimal Liberty reader for our own and the kit's files: returns dict
# cell -> dict area A pins {pin -> dict(attrs, timing list, power list)}
# Only what the checks and the comparison need.
proc char::read_liberty {file {want ""}} {
    set t [readfile $file]
    regsub -all {/\*.*?\*/} $t {} t
    regsub -all {\\\n} $t { } t
    set lib [dict create]
    set pos 0
    set re {cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{}
    while {[regexp -indices -start $pos $re $t all nm]} {
        set name [string range $t {*}$nm]
        set start [lindex $all 1]
        if {$want ne "" && $name ni $want} { set pos [expr {$start + 1}]; continue }
        set end [matchbrace $t $start]
        set pos $end
        dict set lib $name [parse_cell [string range $t [expr {$start+1}] [expr {$end-1}]]]
    }
    return $lib
}
proc char::matchbrace {t open} {
    set depth 0
    set n [string length $t]
    for {set i $open} {$i < $n} {incr i} {
        set c [string index $t $i]
        if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} { incr depth -1; if {!$depth} { return $i } }
    }
    error "unbalanced braces"
}
# groups: list of {type args body} at top level of text, and simple attrs
proc char::groups {t} {
    set g {}; set attrs [dict create]
    set i 0; set n [string length $t]
    while {$i < $n} {
        if {[regexp -indices {\A\s*([A-Za-z_0-9]+)\s*(\(([^)]*)\))?\s*(\{|:\s*([^;]*);|;)} [string range $t $i end] m ty - ar br val]} {
            # indices are relative to substring start
            set ty [string range $t [expr {$i + [lindex $ty 0]}] [expr {$i + [lindex $ty 1]}]]
            set ar [expr {[lindex $ar 0] >= 0 ? [string range $t [expr {$i+[lindex $ar 0]}] [expr {$i+[lindex $ar 1]}]] : ""}]
            set brs [string range $t [expr {$i+[lindex $br 0]}] [expr {$i+[lindex $br 1]}]]
            if {$brs eq "\{"} {
                set o [expr {$i + [lindex $br 0]}]
                set e [matchbrace $t $o]
                lappend g [list $ty [string trim $ar { "}] [string range $t [expr {$o+1}] [expr {$e-1}]]]
                set i [expr {$e + 1}]
            } else {
                if {[lindex $val 0] >= 0} {
                    dict set attrs $ty [string trim [string range $t [expr {$i+[lindex $val 0]}] [expr {$i+[lindex $val 1]}]] { "}]
                } elseif {$ar ne ""} {
                    dict set attrs $ty [string trim $ar { "}]
                }
                set i [expr {$i + [lindex $m 1] + 1}]
            }
        } else {
            break
        }
    }
    return [list $g $attrs]
}
proc char::numlist {s} { return [regexp -all -inline {[-+0-9.eE]+} $s] }
proc char::parse_table {body} {
    lassign [groups $body] - a
    set d [dict create]
    # index_1(...) / values(...) are "complex attributes": parse by regexp
    foreach k {index_1 index_2} {
        if {[regexp "$k\\s*\\(\\s*\"(\[^\"\]*)\"" $body -> l]} { dict set d $k [numlist $l] }
    }
    if {[regexp {values\s*\((.*?)\)\s*;} $body -> l]} {
        set rows [regexp -all -inline {"[^"]*"} $l]
        dict set d values [lmap r $rows {numlist $r}]
    }
    return $d
}
proc char::parse_cell {body} {
    lassign [groups $body] gs attrs
    set c [dict create attrs $attrs pins {} statenodes {}]
    foreach g $gs {
        lassign $g ty ar b
        if {$ty eq "pin"} {
            lassign [groups $b] pgs pa
            set pin [dict create attrs $pa timing {} power {}]
            foreach pg $pgs {
                lassign $pg pty par pb
                if {$pty eq "timing"} {
                    lassign [groups $pb] tgs ta
                    set tm [dict create attrs $ta]
                    foreach tg $tgs { dict set tm [lindex $tg 0] [parse_table [lindex $tg 2]] }
                    dict lappend pin timing $tm
                } elseif {$pty eq "internal_power"} {
                    lassign [groups $pb] tgs ta
                    set tm [dict create attrs $ta]
                    foreach tg $tgs { dict set tm [lindex $tg 0] [parse_table [lindex $tg 2]] }
                    dict lappend pin power $tm
                }
            }
            dict set c pins $ar $pin
        } elseif {$ty eq "statetable"} {
            # statetable ("inputs", "nodes"): the argument as groups leaves it
            dict set c statenodes [string trim [lindex [split $ar ,] end] { "}]
        }
    }
    return $c
}

# bilinear interpolation (extrapolation at the edges) of a 2-D table
proc char::interp {tab x y} {
    set i1 [dict get $tab index_1]; set vals [dict get $tab values]
    if {![dict exists $tab index_2]} {
        set v [lindex $vals 0]
        return [interp1 $i1 $v $x]
    }
    set i2 [dict get $tab index_2]
    lassign [bracket $i1 $x] a fa
    lassign [bracket $i2 $y] b fb
    set v00 [lindex $vals $a $b];       set v01 [lindex $vals $a [expr {$b+1}]]
    set v10 [lindex $vals [expr {$a+1}] $b]; set v11 [lindex $vals [expr {$a+1}] [expr {$b+1}]]
    return [expr {(1-$fa)*(1-$fb)*$v00 + (1-$fa)*$fb*$v01 + $fa*(1-$fb)*$v10 + $fa*$fb*$v11}]
}
proc char::bracket {idx x} {
    set n [llength $idx]
    set a 0
    while {$a < $n - 2 && $x > [lindex $idx [expr {$a+1}]]} { incr a }
    set x0 [lindex $idx $a]; set x1 [lindex $idx [expr {$a+1}]]
    return [list $a [expr {($x - $x0) / double($x1 - $x0)}]]
}
proc char::interp1 {idx v x} {
    lassign [bracket $idx $x] a f
    return [expr {(1-$f)*[lindex $v $a] + $f*[lindex $v [expr {$a+1}]]}]
}

# Metastability of an arbiter cell, as a Liberty comment: its row of
# reports/<family>.md (written by tests/checks/mutex.tcl --report) for the
# corner's short name (tt, ss); "" for other cells.
proc char::meta_comment {cell corner ind} {
    if {![regexp {__mutex_\d+$} $cell]} { return "" }
    set rep [file join $char::root reports mutex.md]
    set k [lindex [split $corner _] 0]
    set row ""
    if {[file readable $rep]} {
        foreach line [split [char::readfile $rep] \n] {
            if {[regexp "^\\| $k \\((\[^)\]+)\\) \\| PASS \\|" $line -> cond]} {
                set f [split $line |]
                set row "metastability at $k ($cond): tau [string trim [lindex $f 7]], t1 [string trim [lindex $f 8]] (t_res = t1 - tau ln(|dt - dt_m| / 1 ps))"
            }
        }
    }
    if {$row eq ""} { set row "metastability: not measured at $corner (reports/mutex.md has tt and ss)" }
    return "${ind}/* $row; reports/mutex.md, tclsh tests/checks/mutex.tcl --report */\n"
}
