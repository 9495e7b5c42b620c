#!/usr/bin/env tclsh
# tests/checks/model_paper.tcl -- checks of model/st.tcl against the
# statements made for the paper's worked example (VTN = |VTP| = 0.2 V,
# VDD = 1 V, beta0 = beta1, n = 1).  Run from the repository root:
#     tclsh tests/checks/model_paper.tcl
# Prints "PASS model <name>" or "FAIL model <name>: <detail>" per test and
# exits 1 if anything failed.
# The checks named input_* cover the input variant of the feedback (the
# feedback transistor's far terminal at Vi instead of the rail, st.tcl
# parameter far = input; the spmuller C-elements' circuit), which the paper
# does not treat: there the statements checked are physical consequences
# (N2 carries less current at the same beta2, so the loop is narrower; once
# N2 saturates at the trip its far terminal no longer matters, so the wide
# loop is the paper's) and agreement of the two independent solutions of
# the same device law (numerical sweep, eqs. 20-23 per network).

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root model st.tcl]

set failures 0
proc report {name detail} {
    if {$detail eq ""} {
        puts "PASS model $name"
    } else {
        puts "FAIL model $name: $detail"
        incr ::failures
    }
}
# run a check body; an error inside counts as a failure
proc check {name body} {
    set rc [catch {uplevel 1 $body} detail]
    if {$rc == 1} { set detail "error: $detail" } elseif {$rc > 2} { set detail "" }
    report $name $detail
}

set P [st::params]                 ;# the paper example, step 1 mV
set step [dict get $P step]
set veff [expr {[dict get $P vdd] - [dict get $P vtn] + [dict get $P vtp]}]
set rWide [expr {pow($veff/[dict get $P vtp], 2)}]     ;# 9
set rZero [expr {pow($veff/[dict get $P vdd], 2)}]     ;# 0.36

# numerical results over the table ratios, for a given parameter dict
proc numtable {p} {
    set out {}
    foreach r [st::table_ratios] {
        dict set p ratio $r
        lappend out $r [st::numerical $p]
    }
    return $out
}

# ---- predicates: return "" when satisfied, else a description.  They take
# the numerical results as data so that the negative controls can feed them
# results from a deliberately wrong model.
proc pred_wide {num p rWide tol} {
    set n 0
    foreach {r v} $num {
        if {$r <= $rWide} continue
        incr n
        dict set p ratio $r
        lassign $v h l
        lassign [st::classical $p] ch cl
        if {abs($h - $ch) > $tol || abs($l - $cl) > $tol} {
            return [format "ratio %.4g: numerical %.4f/%.4f vs (2a)/(2b) %.4f/%.4f" \
                        $r $h $l $ch $cl]
        }
    }
    if {$n == 0} { return "no table ratio above $rWide" }
    return ""
}
proc pred_weak {num p} {
    set n 0
    foreach {r v} $num {
        if {$r >= 0.2} continue
        incr n
        dict set p ratio $r
        set w [lindex $v 2]
        set w15 [lindex [st::eq15 $p] 2]
        if {abs($w - $w15) > 0.1*$w15} {
            return [format "ratio %.4g: numerical width %.4f vs (15) %.4f (%.1f%%)" \
                        $r $w $w15 [expr {100.0*($w - $w15)/$w15}]]
        }
    }
    if {$n == 0} { return "no table ratio below 0.2" }
    return ""
}

set num [numtable $P]
set Pin $P; dict set Pin far input
set numin [numtable $Pin]

check classical_zero_at_0.36 {
    set p $P; dict set p ratio $rZero
    set w [lindex [st::classical $p] 2]
    if {abs($rZero - 0.36) > 1e-12} { return "(VEFF/VDD)^2 = $rZero, expected 0.36" }
    expr {abs($w) <= 1e-6 ? "" : "(2c) at 0.36 is $w"}
}

check wide_matches_classical {
    pred_wide $num $P $rWide [expr {$step + 0.001}]
}

check narrow_width_positive {
    set bad ""; set n 0
    foreach {r v} $num {
        if {$r > $rZero} continue
        incr n
        set p $P; dict set p ratio $r
        set w [lindex $v 2]; set wc [lindex [st::classical $p] 2]
        if {!($w > 0) || !($wc <= 0)} {
            set bad [format "ratio %.4g: numerical %.4f, (2c) %.4f" $r $w $wc]; break
        }
    }
    expr {$n == 0 ? "no table ratio <= 0.36" : $bad}
}

check weak_matches_eq15 { pred_weak $num $P }

check ratio1_between_2c_and_15 {
    set p $P; dict set p ratio 1.0
    set w [lindex [st::numerical $p] 2]
    set wc [lindex [st::classical $p] 2]
    set w15 [lindex [st::eq15 $p] 2]
    expr {($w > $wc && $w < $w15) ? "" :
          [format "numerical %.4f not in ((2c) %.4f, (15) %.4f)" $w $wc $w15]}
}

check general_equals_classical_at_limit {
    # at beta2/beta0 = (VEFF/VTP)^2, eqs. 24-25 have the classical root
    set p $P; dict set p ratio $rWide
    lassign [st::general $p] gh gl
    lassign [st::classical $p] ch cl
    expr {(abs($gh - $ch) < 1e-9 && abs($gl - $cl) < 1e-9) ? "" :
          "general $gh/$gl vs classical $ch/$cl"}
}

check general_tracks_numerical {
    # eqs. 24-25 are approximate; require agreement within 10 mV in width
    # up to the wide-loop limit
    set bad ""
    foreach {r v} $num {
        if {$r > $rWide} continue
        set p $P; dict set p ratio $r
        set gw [lindex [st::general $p] 2]
        if {abs([lindex $v 2] - $gw) > 0.010} {
            set bad [format "ratio %.4g: numerical %.4f, general %.4f" $r [lindex $v 2] $gw]
            break
        }
    }
    set bad
}

check coarse_stride_equals_full_sweep {
    set bad ""
    foreach r {0.05 0.36 1.0 4.0 20.0} {
        set p $P; dict set p ratio $r
        set a [st::numerical $p]
        dict set p full 1
        set b [st::numerical $p]
        if {$a ne $b} { set bad "ratio $r: strided {$a} vs full {$b}"; break }
    }
    set bad
}

check symmetric_loop {
    # with VTN = -VTP and equal networks the loop is centred on VDD/2
    set bad ""
    foreach {r v} $num {
        lassign $v h l
        if {abs($h + $l - [dict get $P vdd]) > 1e-9} {
            set bad "ratio $r: ViH + ViL = [expr {$h + $l}]"; break
        }
    }
    set bad
}

# ---- input variant (far = input)
# eqs. 20-23 (st::generalnp) solved with the far terminal at Vi against the
# numerical sweep: measured within 2.1 mV over the table ratios (1 mV grid);
# 5 mV allowed.  The rail-variant numerical results differ from it by up to
# 13 mV (negative control below).
proc pred_input_gnp {num p tol} {
    foreach {r v} $num {
        dict set p ratio $r
        set gw [lindex [st::generalnp $p] 2]
        if {$gw eq "" || abs([lindex $v 2] - $gw) > $tol} {
            return [format "ratio %.4g: numerical width %.4f, (20)-(23) input variant %s" $r [lindex $v 2] $gw]
        }
    }
    return ""
}

check input_generalnp_tracks_numerical { pred_input_gnp $numin $Pin 0.005 }

check input_wide_matches_rail_and_classical {
    # above (VEFF/VTP)^2 N2 is saturated at the trip: its far terminal does
    # not matter, the loop is the rail variant's and (2a)/(2b)
    set bad [pred_wide $numin $Pin $rWide [expr {$step + 0.001}]]
    if {$bad ne ""} { return $bad }
    foreach {r v} $numin {r2 v2} $num {
        if {$r > $rWide && $v ne $v2} { return "ratio $r: input {$v} vs rail {$v2}" }
    }
    return ""
}

check input_narrower_than_rail {
    # N2 sources current from Vi < VDD: never wider than the rail variant,
    # strictly narrower somewhere between the weak- and wide-loop limits
    set bad ""; set less 0
    foreach {r v} $numin {r2 v2} $num {
        set w [lindex $v 2]; set w2 [lindex $v2 2]
        if {!($w > 0) || $w > $w2} { set bad [format "ratio %.4g: input %.4f, rail %.4f" $r $w $w2]; break }
        if {$w < $w2 - 1.5*$step} { incr less }
    }
    expr {$bad ne "" ? $bad : ($less ? "" : "input variant never narrower than the rail variant")}
}

check input_symmetric_loop {
    set bad ""
    foreach {r v} $numin {
        lassign $v h l
        if {abs($h + $l - [dict get $P vdd]) > 1e-9} { set bad "ratio $r: ViH + ViL = [expr {$h + $l}]"; break }
    }
    set bad
}

# ---- negative controls: wrong models must be caught
check negctl_rail_model_fails_input_check {
    # the rail-variant results must not pass as the input variant
    expr {[pred_input_gnp $num $Pin 0.005] ne "" ? "" :
          "input-variant check accepted the rail-variant results"}
}

check negctl_no_feedback_zero_width {
    # beta2 = 0 is a plain inverter: the loop must collapse to <= 1 step,
    # and the weak-feedback check must reject those results
    set p $P; dict set p ratio 0.0
    set w [lindex [st::numerical $p] 2]
    if {abs($w) > 1.5*$step} { return "beta2=0 gave width $w" }
    set wrong {}
    foreach {r v} $num { lappend wrong $r [st::numerical $p] }
    expr {[pred_weak $wrong $P] ne "" ? "" : "weak-feedback check accepted a beta2=0 model"}
}

check negctl_perturbed_vtn_detected {
    # a model with VTN 0.25 V instead of 0.2 V must fail the wide-loop check
    set p $P; dict set p vtn 0.25
    set wrong {}
    foreach {r v} $num {
        if {$r <= $rWide} continue
        dict set p ratio $r
        lappend wrong $r [st::numerical $p]
    }
    expr {[pred_wide $wrong $P $rWide [expr {$step + 0.001}]] ne "" ? "" :
          "wide-loop check accepted a model with VTN = 0.25 V"}
}

check cli_prints_all_methods {
    set out [exec [info nameofexecutable] [file join $root model st.tcl] \
                 --ratio 0.5 --vtn 0.2 --vtp -0.2 --vdd 1 --n 1 --beta1 1]
    set bad ""
    foreach m $st::methods {
        if {![regexp -line "^$m +ViH=\[-0-9.\]+ ViL=\[-0-9.\]+ ViW=\[-0-9.\]+$" $out]} {
            set bad "no line for $m in: $out"; break
        }
    }
    set bad
}

check cli_input_variant {
    set out [exec [info nameofexecutable] [file join $root model st.tcl] --ratio 1 --far input]
    set p $Pin; dict set p ratio 1.0
    lassign [st::numerical $p] h l w
    set bad ""
    if {![regexp -line [format {^numerical +ViH=%.6f ViL=%.6f ViW=%.6f$} $h $l $w] $out]} {
        set bad "numerical line missing or wrong in: $out"
    } elseif {![regexp -line {^generalnp +ViH=[0-9.]+ } $out] || ![regexp -line {^eq15 +ViH=n/a} $out]} {
        set bad "generalnp / eq15 n/a lines missing in: $out"
    }
    set bad
}

check cli_bad_argument {
    set rc [catch {exec [info nameofexecutable] [file join $root model st.tcl] \
                       --ratio banana} msg opts]
    set code [lindex [dict get $opts -errorcode] end]
    if {!$rc} { return "accepted --ratio banana" }
    if {[dict get $opts -errorcode] eq "NONE"} { set code 0 }
    set lines [llength [split [string trim $msg] \n]]
    expr {($code == 1 && $lines == 1 && [string match *--ratio* $msg]) ? "" :
          "exit $code, stderr: $msg"}
}

exit [expr {$failures > 0}]
