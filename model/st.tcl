#!/usr/bin/env tclsh
# model/st.tcl -- DC model of the classical six-transistor CMOS Schmitt trigger
# (strong inversion), after da Silva Jr., Melek, Galup-Montoro, Schneider,
# "Inadequacy of the classical formulation of the CMOS Schmitt trigger",
# Int. J. Circ. Theor. Appl., 2021, doi:10.1002/cta.2992.
#
# Plain Tcl 8.6, no extensions.  Usage as a library:
#     source model/st.tcl
#     set p [st::params ratio 0.5]          ;# dict of circuit parameters
#     st::numerical $p                      ;# -> {ViH ViL ViW}
#     st::classical $p ; st::eq3 $p ; st::eq15 $p ; st::general $p
#     st::generalnp $p                      ;# eqs. 20-23 with unequal networks
# Extensions for the sky130 fit (model/fit.tcl, model/window.tcl): unequal
# N/P networks (kp ratiop beta1p vtn2 vtp2) and the C-element keeper
# (keepn keepp vtkn vtkp invn invp); see "Unequal networks" below.
# Usage as a program: see st::usage below (tclsh model/st.tcl --help).
#
# Circuit (node names follow the paper's Fig. 1):
#   N0: GND-X,  gate Vi          P0: VDD-Y, gate Vi
#   N1: X-Vo,   gate Vi          P1: Y-Vo,  gate Vi
#   N2: VDD-X,  gate Vo          P2: Y-GND, gate Vo
# All NMOS bulks at GND, all PMOS bulks at VDD.
# Feedback topology (parameter `far`, `farp` for the P side; not in the
# paper): `rail` (default, the paper's circuit above) or `input`, where the
# feedback device's far terminal is the input instead of the rail:
#   N2: Vi-X, gate Vo            P2: Y-Vi, gate Vo
# This is the spmuller C-elements' circuit with the inputs tied: there the
# far terminal is the gate input of the stack device next to QB, so with
# split inputs no hold state has a rail-to-rail path through the feedback
# device (no static current), while with the inputs tied the circuit is
# still a Schmitt trigger (N2 still lifts X while Vo is high, but only to
# Vi instead of VDD, so its current is smaller at the same beta2: the
# window is narrower than the rail variant's, mostly through ViH).  Strengths are normalised to
# beta0 = 1; `ratio` is beta2/beta0 and `beta1` is beta1/beta0.  The P network
# uses the same betas as the N network (the paper's assumption).
#
# Transistor model: symmetric strong-inversion law with slope factor n
# (paper eqs. 1a-1c and 16-17 with Table 1).  With the pinch-off voltage
# VP = (VG - VT)/n (NMOS, all voltages from GND) the drain current is
#     I(D->S) = beta * n * ( q(VP - VS) - q(VP - VD) ),   q(x) = max(x,0)^2
# which covers cutoff, saturation and triode with one expression, and is
# odd under exchange of the two channel terminals.  A PMOS is the same law
# written in "mirror" coordinates u = VDD - v, with threshold -VTP.
#
# Numerical solver (see st::sweep):
#   * For a given (Vi, Vo) the internal nodes X and Y each satisfy a scalar
#     KCL that is monotonically decreasing in the node voltage; they are
#     solved by safeguarded Newton (Newton steps kept inside a shrinking
#     bisection bracket, falling back to bisection), warm started.
#   * The output node KCL G(Vo) = I(P1 into Vo) - I(N1 out of Vo) is not
#     monotonic (that is the hysteresis).  At every input step the new Vo
#     is the root of G reached by the physical relaxation dVo/dt ~ G from
#     the previous solution: we walk from the previous Vo in the direction
#     of sign(G) with growing steps (capped at 1 mV) until G changes sign,
#     then refine the bracket with the Illinois (regula falsi) method.  This
#     stays on the current stable branch while it exists and only jumps at
#     the fold, so no premature branch switching.
#   * Vi is swept 0 -> VDD and then VDD -> 0 on a grid of `step` (default
#     1 mV).  To save time the sweep first advances in coarse strides of
#     `coarse` grid points; when the output crosses VDD/2 inside a stride,
#     the stride is redone point by point on the fine grid from the last
#     pre-crossing state.  Because tracking a branch does not depend on the
#     stride, this gives the same grid point as a full fine sweep (checked
#     by tests/checks/model_paper.tcl; use `--full` to disable).
#   * On the rising sweep let Vi_k be the first grid input at which
#     Vo < VDD/2; the fold lies in (Vi_k - step, Vi_k], and ViH is reported
#     as the midpoint Vi_k - step/2 (error <= step/2).  ViL likewise on the
#     falling sweep (first grid input with Vo > VDD/2, plus step/2).

namespace eval st {
    variable tol 1e-12
}

# ---------------------------------------------------------------- parameters
proc st::params {args} {
    set p [dict create ratio 1.0 vtn 0.2 vtp -0.2 vdd 1.0 nn 1.0 np 1.0 \
               beta1 1.0 step 0.001 coarse 16 full 0 \
               kp 1.0 ratiop "" beta1p "" vtn2 "" vtp2 "" \
               keepn 0.0 keepp 0.0 vtkn "" vtkp "" invn 1.0 invp "" \
               far rail farp "" dibl 0.0 diblp ""]
    foreach {k v} $args {
        if {![dict exists $p $k]} { error "unknown parameter '$k'" }
        dict set p $k $v
    }
    foreach k {far farp} {
        if {[dict get $p $k] ni {rail input ""} || [dict get $p far] eq ""} {
            error "parameter $k must be 'rail' or 'input', got '[dict get $p $k]'"
        }
    }
    return $p
}

# Unequal networks (extension for the sky130 fit, model/fit.tcl; the paper
# example leaves them at their defaults and is unchanged):
#   kp      betaP0/betaN0 (P network strength relative to N), default 1
#   ratiop  betaP2/betaP0, default = ratio;  beta1p betaP1/betaP0, default = beta1
#   vtn2    threshold of the feedback NMOS N2, default = vtn
#   vtp2    threshold of the feedback PMOS P2, default = vtp
#   dibl    drain-induced threshold shift of N2 (V/V, default 0): N2's
#           threshold is vtn2 + dibl*(VDD - V(far terminal)), i.e. vtn2 is
#           the threshold with the drain at VDD (where model/fit.tcl fits
#           it).  Acts only in the input variant (in the rail variant N2's
#           drain is always at VDD).  diblp: the same for P2 (default dibl).
# The N network keeps beta0 = 1; the P half's current is scaled by kp.
# Keeper (the C-element cells' weak feedback on the output node, not in the
# paper; off by default):
#   keepn, keepp  betaNK/betaN0, betaPK/betaN0 (0 = no keeper)
#   vtkn, vtkp    keeper thresholds (default vtn, vtp)
#   invn, invp    output inverter NI, PI strengths in betaN0 (default 1, kp);
#                 the inverter gives Q(vo), which gates NK (vo->GND) and
#                 PK (VDD->vo).  Only st::numerical models the keeper.
# Feedback topology: far (N side) / farp (P side, default = far), `rail` or
# `input` (see the circuit above).  numerical, classical and generalnp
# model both; eq3, eq15 and general are the paper's rail-variant formulas
# and return n/a for `input`.
proc st::input_fb {p} {
    expr {[dict get $p far] eq "input" || [st::get $p farp far] eq "input"}
}
proc st::get {p k {dflt ""}} {
    set v [dict get $p $k]
    if {$v eq ""} { return [dict get $p $dflt] }
    return $v
}

# ------------------------------------------------------------ device / halves
# One half circuit (the N network, or the P network in mirror coordinates).
# vi, vo: gate input and output, vt > 0, n slope factor, b1 b2 strengths
# (b0 = 1), vdd rail; vfar the feedback device's far terminal (default vdd,
# the rail variant; vi for the input variant).
# Solves KCL at the internal node x; returns the x found and the current
# flowing from the output node into the half (through the series device).
# x0 is the warm-start guess.
proc st::half {vi vo vt n b1 b2 vdd x0 {vt2 ""} {vfar ""}} {
    if {$vt2 eq ""} { set vt2 $vt }
    if {$vfar eq ""} { set vfar $vdd }
    set pin [expr {($vi - $vt) / $n}]    ;# pinch-off of the two input devices
    set pfb [expr {($vo - $vt2) / $n}]   ;# pinch-off of the feedback device
    # F(x) = I(fb: vfar->x) + I(series: vo->x) - I(bottom: x->0), decreasing.
    set lo 0.0; set hi $vdd
    set x $x0
    if {$x < $lo || $x > $hi} { set x [expr {0.5*$vdd}] }
    for {set it 0} {$it < 200} {incr it} {
        set a [expr {$pfb - $x}];   if {$a < 0} { set a 0.0 }
        set c [expr {$pin - $x}];   if {$c < 0} { set c 0.0 }
        set e [expr {$pfb - $vfar}]; if {$e < 0} { set e 0.0 }
        set g [expr {$pin - $vo}];  if {$g < 0} { set g 0.0 }
        set f0 [expr {$pin > 0 ? $pin*$pin : 0.0}]
        set F [expr {$b2*($a*$a - $e*$e) + $b1*($c*$c - $g*$g) - ($f0 - $c*$c)}]
        if {$F > 0} { set lo $x } else { set hi $x }
        set dF [expr {-2.0*($b2*$a + ($b1 + 1.0)*$c)}]
        if {$dF < 0} {
            set xn [expr {$x - $F/$dF}]
            if {$xn <= $lo || $xn >= $hi} { set xn [expr {0.5*($lo + $hi)}] }
        } else {
            set xn [expr {0.5*($lo + $hi)}]
        }
        if {abs($xn - $x) < 1e-14 || $hi - $lo < 1e-14} { set x $xn; break }
        set x $xn
    }
    # current vo -> x through the series device (times n, as in eq. 16)
    set c [expr {$pin - $x}];  if {$c < 0} { set c 0.0 }
    set g [expr {$pin - $vo}]; if {$g < 0} { set g 0.0 }
    return [list $x [expr {$n*$b1*($c*$c - $g*$g)}]]
}

# Net current into the output node for output voltage vo (normalised by
# beta0).  Updates the warm-start caches st::X and st::Yu.
proc st::G {vi vo} {
    variable P; variable X; variable Yu
    set fn [expr {$P(far) eq "input" ? $vi : $P(vdd)}]
    set fp [expr {$P(farp) eq "input" ? $P(vdd) - $vi : $P(vdd)}]
    # feedback thresholds with the drain (far terminal) below VDD (DIBL)
    set vt2n [expr {$P(vtn2) + $P(dibl)*($P(vdd) - $fn)}]
    set vt2p [expr {-$P(vtp2) + $P(diblp)*($P(vdd) - $fp)}]
    lassign [st::half $vi $vo $P(vtn) $P(nn) $P(b1) $P(b2) $P(vdd) $X $vt2n $fn] X iN
    # P network in mirror coordinates u = VDD - v
    lassign [st::half [expr {$P(vdd) - $vi}] [expr {$P(vdd) - $vo}] \
                 [expr {-$P(vtp)}] $P(np) $P(b1p) $P(b2p) $P(vdd) $Yu \
                 $vt2p $fp] Yu iP
    # The N half's return is scaled by nn, P half by np (eq. 16/17 form);
    # the P half is in units of betaP0 = kp * betaN0.
    set g [expr {$P(kp)*$iP - $iN}]
    if {$P(keep)} {
        # weak keeper (C-element cells): NK vo->GND and PK VDD->vo, both
        # gated by Q = output inverter(vo)
        set q [st::inverter $vo]
        set u [expr {$P(vdd) - $vo}]
        set ikn [st::ids [expr {($q - $P(vtkn))/$P(nn)}] 0.0 $vo $P(nn)]
        set ikp [st::ids [expr {($P(vdd) - $q + $P(vtkp))/$P(np)}] 0.0 $u $P(np)]
        set g [expr {$g + $P(keepp)*$ikp - $P(keepn)*$ikn}]
    }
    return $g
}

# Symmetric square-law channel current (beta = 1) for pinch-off vp,
# source vs and drain vd (eq. 16 form, all in the device's own coordinates).
proc st::ids {vp vs vd n} {
    set a [expr {$vp - $vs}]; if {$a < 0} { set a 0.0 }
    set b [expr {$vp - $vd}]; if {$b < 0} { set b 0.0 }
    return [expr {$n*($a*$a - $b*$b)}]
}

# Output inverter: Q for input vo (NI beta invn, PI beta invp, in betaN0
# units, same thresholds and slope factors as the stacks), by bisection on
# the monotonic KCL at Q.
proc st::inverter {vo} {
    variable P
    set vdd $P(vdd)
    set vpn [expr {($vo - $P(vtn))/$P(nn)}]
    set vpp [expr {($vdd - $vo + $P(vtp))/$P(np)}]
    if {$vpn <= 0} { return $vdd }
    if {$vpp <= 0} { return 0.0 }
    set lo 0.0; set hi $vdd
    for {set i 0} {$i < 50} {incr i} {
        set q [expr {0.5*($lo + $hi)}]
        set f [expr {$P(invp)*[st::ids $vpp 0.0 [expr {$vdd - $q}] $P(np)] \
                     - $P(invn)*[st::ids $vpn 0.0 $q $P(nn)]}]
        if {$f > 0} { set lo $q } else { set hi $q }
        if {$hi - $lo < 1e-7} break
    }
    return [expr {0.5*($lo + $hi)}]
}

# Output voltage at input vi reached from previous output vprev.
proc st::solveVo {vi vprev} {
    variable P
    set vdd $P(vdd)
    set ga [st::G $vi $vprev]
    if {$ga == 0} { return $vprev }
    set dir [expr {$ga > 0 ? 1.0 : -1.0}]
    set a $vprev; set h 1e-6; set hmax 1e-3
    while 1 {
        set b [expr {$a + $dir*$h}]
        if {$b >= $vdd} { set b $vdd } elseif {$b <= 0} { set b 0.0 }
        set gb [st::G $vi $b]
        if {$gb == 0} { return $b }
        if {($gb > 0) != ($ga > 0)} break
        if {$b == $vdd || $b == 0.0} { return $b }
        set a $b; set ga $gb
        set h [expr {min(2.0*$h, $hmax)}]
    }
    # Illinois refinement on [a,b]
    set side 0
    for {set it 0} {$it < 100} {incr it} {
        set c [expr {($a*$gb - $b*$ga) / ($gb - $ga)}]
        if {abs($b - $a) < 1e-12} break
        set gc [st::G $vi $c]
        if {$gc == 0} { return $c }
        if {($gc > 0) == ($gb > 0)} {
            set b $c; set gb $gc
            if {$side == -1} { set ga [expr {$ga/2.0}] }
            set side -1
        } else {
            set a $c; set ga $gc
            if {$side == 1} { set gb [expr {$gb/2.0}] }
            set side 1
        }
        if {abs($gc) < 1e-16} { return $c }
    }
    return $c
}

proc st::load {p} {
    variable P
    array unset P
    set P(vtn) [dict get $p vtn]; set P(vtp) [dict get $p vtp]
    set P(vdd) [dict get $p vdd]; set P(nn) [dict get $p nn]
    set P(np) [dict get $p np];   set P(b1) [dict get $p beta1]
    set P(b2) [dict get $p ratio]
    set P(kp) [dict get $p kp]
    set P(b1p) [st::get $p beta1p beta1]; set P(b2p) [st::get $p ratiop ratio]
    set P(vtn2) [st::get $p vtn2 vtn];   set P(vtp2) [st::get $p vtp2 vtp]
    set P(keepn) [dict get $p keepn];    set P(keepp) [dict get $p keepp]
    set P(keep) [expr {$P(keepn) > 0 || $P(keepp) > 0}]
    set P(vtkn) [st::get $p vtkn vtn];   set P(vtkp) [st::get $p vtkp vtp]
    set P(invn) [dict get $p invn];      set P(invp) [st::get $p invp kp]
    set P(far) [dict get $p far];        set P(farp) [st::get $p farp far]
    set P(dibl) [dict get $p dibl];      set P(diblp) [st::get $p diblp dibl]
}

# Full quasi-static sweep.  Returns dict with ViH ViL ViW and, if `curve`
# is a variable name, stores the visited points {vi vo} of both sweeps
# (up list, down list) there (use with full=1 for a complete VTC).
proc st::sweep {p {curveVar ""}} {
    variable X; variable Yu; variable P
    st::load $p
    set vdd  $P(vdd)
    set step [dict get $p step]
    set N [expr {int(round($vdd/$step))}]
    set K [expr {[dict get $p full] ? 1 : max(1, int([dict get $p coarse]))}]
    set half [expr {0.5*$vdd}]
    set up {}; set down {}
    # state: vo, X, Yu.  Start at Vi = 0 with output high.
    set X [expr {$vdd - $P(vtn)}]; set Yu 0.0
    set vo $vdd
    set res {}
    foreach {dirn k0 k1} [list 1 0 $N -1 $N 0] {
        set k $k0; set found ""
        set vo [st::solveVo [expr {$k*$step}] $vo]
        while {$k != $k1} {
            # next coarse index (aligned to multiples of K), clipped at k1
            if {$dirn > 0} {
                set kn [expr {min(($k/$K + 1)*$K, $k1)}]
            } else {
                set kn [expr {max((($k + $K - 1)/$K - 1)*$K, $k1)}]
            }
            set save [list $vo $X $Yu]
            set von [st::solveVo [expr {$kn*$step}] $vo]
            set crossed [expr {$found eq "" && \
                (($dirn > 0 && $von < $half) || ($dirn < 0 && $von > $half))}]
            if {$crossed && abs($kn - $k) > 1} {
                # redo this stride point by point
                lassign $save vo X Yu
                for {set j [expr {$k + $dirn}]} {1} {incr j $dirn} {
                    set vo [st::solveVo [expr {$j*$step}] $vo]
                    if {$curveVar ne ""} {
                        if {$dirn > 0} { lappend up [expr {$j*$step}] $vo } \
                        else { lappend down [expr {$j*$step}] $vo }
                    }
                    if {($dirn > 0 && $vo < $half) || ($dirn < 0 && $vo > $half)} {
                        set found [expr {($j - 0.5*$dirn)*$step}]; break
                    }
                }
                set k $j
                continue
            }
            set vo $von; set k $kn
            if {$curveVar ne ""} {
                if {$dirn > 0} { lappend up [expr {$k*$step}] $vo } \
                else { lappend down [expr {$k*$step}] $vo }
            }
            if {$crossed} { set found [expr {($k - 0.5*$dirn)*$step}] }
        }
        lappend res $found
    }
    if {$curveVar ne ""} { upvar 1 $curveVar cv; set cv [list $up $down] }
    lassign $res vih vil
    if {$vih eq "" || $vil eq ""} { return [list $vih $vil ""] }
    return [list $vih $vil [expr {$vih - $vil}]]
}

proc st::numerical {p} { return [st::sweep $p] }

# ------------------------------------------------------------ closed forms
# Classical wide-hysteresis formulas (paper eqs. 2a-2c).
# ViH involves only the N network and ViL only the P network, so with
# unequal networks ViH uses `ratio` and ViL `ratiop`; a feedback threshold
# vtn2 (vtp2) different from vtn (vtp) enters through N2's (P2's) overdrive.
# With the defaults these are exactly (2a)-(2b).
# Input variant (far = input): the same classical condition (N1 at the edge
# of conduction, X = Vi - VTN, N0 saturated, N0 current = N2 current, n = 1)
# but N2's far terminal is Vi instead of VDD, so N2 is in triode while
# Vi < VDD - VTN2:
#   (Vi - VTN)^2 = b2 [ (VDD - VTN2 - Vi + VTN)^2 - q(VDD - VTN2 - Vi)^2 ]
# (q(x) = max(x,0)^2); the left side rises and the right side falls with
# Vi, so the root is found by bisection on (VTN, VDD).  Where N2 saturates
# at the trip (Vi >= VDD - VTN2, strong feedback) it equals (2a).  ViL is
# the mirror image.
proc st::classical {p} {
    set vdd [dict get $p vdd]; set vtn [dict get $p vtn]; set vtp [dict get $p vtp]
    set vtn2 [st::get $p vtn2 vtn]; set vtp2 [st::get $p vtp2 vtp]
    set r [dict get $p ratio]; set rp [st::get $p ratiop ratio]
    set s  [expr {sqrt($r)}]
    set sp [expr {sqrt($rp)}]
    if {[dict get $p far] eq "input"} {
        set vih [st::classical_input $vdd $vtn $vtn2 $r [dict get $p dibl]]
    } else {
        set vih [expr {($vtn + ($vdd - $vtn2 + $vtn)*$s) / (1.0 + $s)}]
    }
    if {[st::get $p farp far] eq "input"} {
        set u [st::classical_input $vdd [expr {-$vtp}] [expr {-$vtp2}] $rp [st::get $p diblp dibl]]
        set vil [expr {$u eq "" ? "" : $vdd - $u}]
    } else {
        set vil [expr {($vtp + $vdd + ($vtp2 - $vtp)*$sp) / (1.0 + $sp)}]
    }
    if {$vih eq "" || $vil eq ""} { return [list $vih $vil ""] }
    return [list $vih $vil [expr {$vih - $vil}]]
}
# ViH of the input variant's classical condition (see above); vt, vt2 > 0;
# dibl: N2's threshold is vt2 + dibl (VDD - Vi).
proc st::classical_input {vdd vt vt2 r {dibl 0.0}} {
    set f [list apply {{vdd vt vt2 r dibl vi} {
        set vt2 [expr {$vt2 + $dibl*($vdd - $vi)}]
        set a [expr {$vdd - $vt2 - $vi}]
        set b [expr {$a + $vt}]
        set qa [expr {$a > 0 ? $a*$a : 0.0}]
        set qb [expr {$b > 0 ? $b*$b : 0.0}]
        return [expr {($vi - $vt)*($vi - $vt) - $r*($qb - $qa)}]
    }} $vdd $vt $vt2 $r $dibl]
    if {$r <= 0} { return $vt }
    return [st::bisect $f $vt $vdd 400]
}

# Inverter switching threshold (equal N and P strengths, n = 1).
proc st::vmid {p} {
    dict with p {}
    return [expr {0.5*($vdd + $vtn + $vtp)}]
}

# Width from reference [4] of the paper (paper eq. 3, beta0 = beta1).  The
# formula gives only a width; thresholds are reported centred on vmid.
proc st::eq3 {p} {
    if {[st::input_fb $p]} { return [list "" "" ""] }
    dict with p {}
    if {$ratio <= 0} { set w 0.0 } else {
        set w [expr {($vdd + 0.5*($vtp - $vtn)) / (1.0 + sqrt(1.0/$ratio))}]
    }
    set m [st::vmid $p]
    return [list [expr {$m + 0.5*$w}] [expr {$m - 0.5*$w}] $w]
}

# Weak-feedback width (paper eq. 15; derived there for VTN = -VTP, n = 1);
# thresholds centred on vmid, as in the paper's weak-feedback expansions.
proc st::eq15 {p} {
    if {[st::input_fb $p]} { return [list "" "" ""] }
    dict with p {}
    set veff [expr {$vdd - $vtn + $vtp}]
    set w [expr {0.25*$ratio*pow(sqrt(1.0/(1.0 + $beta1)) + 2.0*$vtn/$veff, 2)*$veff}]
    set m [st::vmid $p]
    return [list [expr {$m + 0.5*$w}] [expr {$m - 0.5*$w}] $w]
}

# Bisection for a sign change of command prefix `f` on [a,b]; scans the
# interval from `a` towards `b` in `nscan` pieces and returns the first root.
proc st::bisect {f a b {nscan 400}} {
    set fa [{*}$f $a]
    if {$fa == 0} { return $a }
    set h [expr {($b - $a)/double($nscan)}]
    for {set i 1} {$i <= $nscan} {incr i} {
        set x [expr {$a + $i*$h}]
        set fx [{*}$f $x]
        if {$fx == 0} { return $x }
        if {($fx > 0) != ($fa > 0)} {
            set lo [expr {$x - $h}]; set hi $x; set flo $fa
            for {set j 0} {$j < 200 && abs($hi - $lo) > 1e-15} {incr j} {
                set m [expr {0.5*($lo + $hi)}]
                set fm [{*}$f $m]
                if {($fm > 0) == ($flo > 0)} { set lo $m; set flo $fm } else { set hi $m }
            }
            return [expr {0.5*($lo + $hi)}]
        }
        set fa $fx
    }
    return ""
}

# Residual of the general high-threshold equation (paper eq. 24) in H =
# VDD + VTP - ViH.  Symmetric use for eq. 25: swap roles via arguments.
#   nr = n_same/n_other, nself = slope factor in the (1-alpha)/n term,
#   vt = VTP for eq. 24 (enters as -VTP) or -VTN for eq. 25.
proc st::gres {nr nself r b1 vt veff h} {
    set al [expr {$r/(1.0 + $r)}]
    set q  [expr {1.0 - $al*$al}]
    set k  [expr {1.0 + sqrt($nr/(1.0 + $b1)*$q) - (1.0 - $al)/$nself}]
    return [expr {$nr*$h*$h*$q + $r*pow($h*$k - $vt, 2) - pow($veff - $h, 2)}]
}

# General thresholds (paper eqs. 24-25), alpha = beta2/(beta0+beta2).
# H = VDD + VTP - ViH and L = ViL - VTN are found by bisection.  The
# physical root is the one nearest the inverter point (largest H, L), so we
# scan from H = VEFF downwards (where the residual is positive).
proc st::general {p} {
    if {[st::input_fb $p]} { return [list "" "" ""] }
    dict with p {}
    set veff [expr {$vdd - $vtn + $vtp}]
    set r $ratio
    # eq. 24: n_N/n_P ratio, (1-alpha)/n_P, "- VTP" in the bracket
    set H [st::bisect [list st::gres [expr {$nn/$np}] $np $r $beta1 $vtp $veff] \
               $veff [expr {$vtp - $vdd}]]
    # eq. 25: n_P/n_N ratio, (1-alpha)/n_N, "+ VTN" in the bracket
    set L [st::bisect [list st::gres [expr {$np/$nn}] $nn $r $beta1 [expr {-$vtn}] $veff] \
               $veff [expr {-$vtn - $vdd}]]
    if {$H eq "" || $L eq ""} { return [list "" "" ""] }
    set vih [expr {$vdd + $vtp - $H}]
    set vil [expr {$L + $vtn}]
    return [list $vih $vil [expr {$vih - $vil}]]
}

# ---- eqs. (20)-(23) with unequal networks (extension, not in the paper).
# The paper reaches (24) from (20)-(23) "after lengthy algebra" with equal
# N and P strengths.  Here the same approximations are kept -- VOH from
# (18)-(20), N0 triode, N1 and N2 saturated, the opposing P0-P1 series pair
# in triode as one device of strength b0*b1/(b0+b1) (eq. 21), I(N1) = I(P1)
# -- but every strength, slope factor and threshold is the network's own,
# and the two equations are solved numerically: for a trial Vi the KCL at X
# (23) fixes VX (monotonic, bisection), then I(N1) - I(P1) is scanned from
# the inverter side for its first sign change, as st::general does for H.
# ViL is the same computation on the mirrored circuit.  Where the trial Vi
# turns the opposing network off (H <= 0, strong feedback) the residual is
# N0's minus N2's current with VX = Vi - VT, i.e. the classical (2a)-(2b)
# condition (with slope factor n), instead of the polynomial continuation
# of (24).  With equal networks it reproduces st::general to solver
# precision below the wide-loop ratio (VEFF/VTP)^2 (see reports/schmitt.md).
#   self network  : vt n b0(=1) b1 b2 vt2 (feedback device threshold)
#   other network : vto no k (= its beta0 / self beta0) b1o (its b1/b0)
#   inp           : 1 for the input variant (feedback far terminal at Vi:
#                   N2's current loses the term q((VOH - VT2)/n - Vi)^2,
#                   zero for the rail variant)
#   dibl          : N2's threshold is vt2 + dibl (VDD - Vi) (input variant)
proc st::gen_side {vdd vt n b1 b2 vt2 vto no k b1o {inp 0} {dibl 0.0}} {
    set al [expr {$b2/(1.0 + $b2)}]
    set beq [expr {$k*$b1o/(1.0 + $b1o)}]      ;# series P0-P1, in self beta0
    set f [list apply {{vdd vt n b1 b2 vt2 vto no beq al inp dibl vi} {
        if {$inp} { set vt2 [expr {$vt2 + $dibl*($vdd - $vi)}] }
        set a [expr {($vi - $vt)/$n}]
        if {$a <= 0} { return -1.0 }
        set H [expr {$vdd - $vto - $vi}]       ;# other network's overdrive
        if {$H <= 0} {
            # opposing network off: VOH = VDD, I(N1) = 0, VX = a: the
            # threshold is where N0 and N2 carry equal current (classical)
            set c [expr {max(($vdd - $vt2)/$n - $a, 0.0)}]
            set e [expr {$inp ? max(($vdd - $vt2)/$n - $vi, 0.0) : 0.0}]
            return [expr {$a*$a - $b2*($c*$c - $e*$e)}]
        }
        set voh [expr {$vdd - (1.0 - $al)*$H/$no}]
        set c [expr {($voh - $vt2)/$n}]
        set e [expr {$inp ? max($c - $vi, 0.0) : 0.0}]
        # KCL at X: b0[a^2-(a-x)^2] - b1 (a-x)^2 - b2 [q(c-x)^2 - q(c-far)^2] = 0,
        # x in [0,a] (far = VDD: last term 0; far = Vi: e^2)
        set lo 0.0; set hi $a
        for {set i 0} {$i < 100} {incr i} {
            set x [expr {0.5*($lo + $hi)}]
            set cx [expr {$c - $x}]; if {$cx < 0} { set cx 0.0 }
            set F [expr {$a*$a - ($a-$x)*($a-$x) - $b1*($a-$x)*($a-$x) - $b2*($cx*$cx - $e*$e)}]
            if {$F < 0} { set lo $x } else { set hi $x }
        }
        set iN1 [expr {$n*$b1*($a-$x)*($a-$x)}]
        set u [expr {$H/$no}]; set d [expr {$u - ($vdd - $voh)}]
        set iP1 [expr {$no*$beq*($u*$u - $d*$d)}]
        return [expr {$iN1 - $iP1}]
    }} $vdd $vt $n $b1 $b2 $vt2 $vto $no $beq $al $inp $dibl]
    return [st::bisect $f [expr {$vt + 1e-9}] $vdd 2000]
}

proc st::generalnp {p} {
    set vdd [dict get $p vdd]
    set vtn [dict get $p vtn]; set vtp [expr {-[dict get $p vtp]}]
    set vtn2 [st::get $p vtn2 vtn]; set vtp2 [expr {-[st::get $p vtp2 vtp]}]
    set nn [dict get $p nn]; set np [dict get $p np]; set kp [dict get $p kp]
    set b1 [dict get $p beta1]; set b2 [dict get $p ratio]
    set b1p [st::get $p beta1p beta1]; set b2p [st::get $p ratiop ratio]
    set in  [expr {[dict get $p far] eq "input"}]
    set inp [expr {[st::get $p farp far] eq "input"}]
    set vih [st::gen_side $vdd $vtn $nn $b1 $b2 $vtn2 $vtp $np $kp $b1p $in [dict get $p dibl]]
    set u   [st::gen_side $vdd $vtp $np $b1p $b2p $vtp2 $vtn $nn [expr {1.0/$kp}] $b1 $inp [st::get $p diblp dibl]]
    if {$vih eq "" || $u eq ""} { return [list "" "" ""] }
    set vil [expr {$vdd - $u}]
    return [list $vih $vil [expr {$vih - $vil}]]
}

set st::methods {numerical classical eq3 eq15 general}

proc st::all {p} {
    set out {}
    foreach m $st::methods { dict set out $m [st::$m $p] }
    return $out
}

# ------------------------------------------------------------ table / plot
proc st::table_ratios {{n 25} {lo 0.05} {hi 20.0}} {
    set rs {}
    for {set i 0} {$i < $n} {incr i} {
        lappend rs [expr {$lo*pow($hi/$lo, $i/double($n - 1))}]
    }
    return $rs
}

proc st::fmt {x} { if {$x eq ""} { return "" } ; return [format %.6f $x] }

proc st::write_table {p outdir} {
    file mkdir $outdir
    set csv [file join $outdir schmitt_table.csv]
    set fh [open $csv w]
    # input variant: also eqs. 20-23 (generalnp), its only closed form
    # besides the classical condition
    set methods $st::methods
    if {[st::input_fb $p]} { lappend methods generalnp }
    set hdr [list ratio]
    foreach m $methods { lappend hdr ${m}_ViH ${m}_ViL ${m}_ViW }
    puts $fh [join $hdr ,]
    foreach r [st::table_ratios] {
        dict set p ratio $r
        set row [list [format %.6g $r]]
        foreach m $methods { foreach x [st::$m $p] { lappend row [st::fmt $x] } }
        puts $fh [join $row ,]
    }
    close $fh
    puts "wrote $csv"
    if {[auto_execok gnuplot] eq ""} {
        puts "gnuplot not found on PATH; skipping [file join $outdir schmitt_table.png]"
        return
    }
    set png [file join $outdir schmitt_table.png]
    set veff [expr {[dict get $p vdd] - [dict get $p vtn] + [dict get $p vtp]}]
    set script [string map [list @CSV@ $csv @PNG@ $png] {
set datafile separator ","
set terminal pngcairo size 900,600 noenhanced
set output "@PNG@"
set logscale x
set xrange [0.04:25]
set xlabel "beta2/beta0"
set ylabel "hysteresis width ViW (V)"
set key top left
set grid
set yrange [0:*]
plot "@CSV@" using 1:4 with linespoints pt 7 lc rgb "#7030a0" title "numerical (1a-1b, KCL sweep)", \
     "@CSV@" using 1:($7>0?$7:1/0) with lines lw 2 title "classical (2c)", \
     "@CSV@" using 1:10 with lines dt 2 title "eq. (3)", \
     "@CSV@" using 1:($1<=2?$13:1/0) with lines dt 3 lw 2 title "weak feedback (15)", \
     "@CSV@" using 1:16 with points pt 6 ps 1.5 lc rgb "black" title "general (24)-(25)"
}]
    if {[catch {exec gnuplot << $script} err]} {
        # pngcairo may be missing in minimal builds; fall back to png
        set script [string map {pngcairo png} $script]
        if {[catch {exec gnuplot << $script} err2]} {
            puts "gnuplot failed: [lindex [split $err2 \n] 0]"
            return
        }
    }
    puts "wrote $png"
}

# ------------------------------------------------------------ command line
proc st::usage {} {
    return "usage: tclsh model/st.tcl \[--ratio R\] \[--vtn V\] \[--vtp V\] \[--vdd V\]\
\[--n N | --nn N --np N\] \[--beta1 B\] \[--step S\] \[--full\] \[--table OUTDIR\]\
\[--kp K\] \[--ratiop R\] \[--beta1p B\] \[--vtn2 V\] \[--vtp2 V\]\
\[--far rail|input\] \[--farp rail|input\] \[--dibl S\] \[--diblp S\]\
(unequal networks or --far/--farp: also prints 'generalnp', eqs. 20-23 solved per network;\
--far input: feedback far terminal at the input instead of the rail, eq3/eq15/general n/a)"
}

proc st::main {argv} {
    set p [st::params]
    set table ""
    set numkeys {--ratio ratio --vtn vtn --vtp vtp --vdd vdd --nn nn --np np \
                     --beta1 beta1 --step step --kp kp --ratiop ratiop \
                     --beta1p beta1p --vtn2 vtn2 --vtp2 vtp2 --dibl dibl --diblp diblp}
    set unequal 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -h - --help { puts [st::usage]; return 0 }
            --full { dict set p full 1; continue }
            --far - --farp {
                if {$i + 1 >= [llength $argv]} { return -code error "option $a needs a value" }
                set v [lindex $argv [incr i]]
                if {$v ni {rail input}} { return -code error "option $a expects 'rail' or 'input', got '$v'" }
                dict set p [string range $a 2 end] $v
                set unequal 1
                continue
            }
        }
        if {$a ni {--ratio --vtn --vtp --vdd --n --nn --np --beta1 --step --table
                   --kp --ratiop --beta1p --vtn2 --vtp2 --dibl --diblp}} {
            return -code error "unknown option '$a'"
        }
        if {$i + 1 >= [llength $argv]} { return -code error "option $a needs a value" }
        set v [lindex $argv [incr i]]
        if {$a eq "--table"} { set table $v; continue }
        if {![string is double -strict $v]} {
            return -code error "option $a expects a number, got '$v'"
        }
        if {$a eq "--n"} { dict set p nn $v; dict set p np $v; continue }
        if {$a in {--kp --ratiop --beta1p --vtn2 --vtp2 --dibl --diblp}} { set unequal 1 }
        dict set p [dict get $numkeys $a] $v
    }
    dict with p {
        if {$vdd <= 0} { return -code error "--vdd must be > 0" }
        if {$vtn <= 0 || $vtn >= $vdd} { return -code error "--vtn must be in (0, vdd)" }
        if {$vtp >= 0 || -$vtp >= $vdd} { return -code error "--vtp must be in (-vdd, 0)" }
        if {$vdd - $vtn + $vtp <= 0} { return -code error "vdd - vtn + vtp must be > 0" }
        if {$ratio < 0} { return -code error "--ratio must be >= 0" }
        if {$kp <= 0} { return -code error "--kp must be > 0" }
        if {$ratiop ne "" && $ratiop < 0} { return -code error "--ratiop must be >= 0" }
        if {$beta1p ne "" && $beta1p <= 0} { return -code error "--beta1p must be > 0" }
        if {$beta1 <= 0} { return -code error "--beta1 must be > 0" }
        if {$nn < 1 || $np < 1} { return -code error "slope factors must be >= 1" }
        if {$step <= 0 || $step > 0.001} { return -code error "--step must be in (0, 0.001]" }
    }
    if {$table ne ""} {
        set t0 [clock milliseconds]
        st::write_table $p $table
        puts [format "table computed in %.2f s" [expr {([clock milliseconds]-$t0)/1000.0}]]
        return 0
    }
    dict for {m v} [st::all $p] {
        lassign $v h l w
        set f {}
        foreach x [list $h $l $w] {
            if {$x eq ""} { lappend f n/a } else { lappend f [format %.6f $x] }
        }
        puts [format "%-9s ViH=%s ViL=%s ViW=%s" $m {*}$f]
    }
    if {$unequal} {
        set f {}
        foreach x [st::generalnp $p] {
            if {$x eq ""} { lappend f n/a } else { lappend f [format %.6f $x] }
        }
        puts [format "%-9s ViH=%s ViL=%s ViW=%s" generalnp {*}$f]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {st::main $argv} rc]} {
        puts stderr "st.tcl: error: $rc"
        exit 1
    }
    exit $rc
}
