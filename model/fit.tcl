#!/usr/bin/env tclsh
# model/fit.tcl -- fit the Schmitt-trigger DC model (model/st.tcl) to the
# sky130 transistors, then compare the fitted model with ngspice.
#
#   tclsh model/fit.tcl [--corners "tt ss ff sf fs"] [--vdd 1.8] [-j N] [--csv FILE]
#
# Run from anywhere (paths are relative to the repository).  Needs $PDK_ROOT
# and ngspice.  Work files: build/model/fit_<corner>/.  Prints markdown
# tables (fit parameters; model vs ngspice hysteresis) on stdout and writes
# a CSV (default build/model/fit.csv).
#
# Devices (sky130_fd_pr__nfet_01v8 / pfet_01v8, L = 0.15 um): the cells'
# stack devices N 0.74, P 1.12, the feedback pair 0.42 (drawn) and, for
# the comparison, feedback widths 0.84 and 1.68.
#
# One ngspice process per corner (tt 25 C, ss 100 C, ff -40 C, sf 25 C,
# fs 25 C: the Liberty corner temperatures), all at VDD = --vdd.  Inside it:
#   * a gate sweep 0..VDD (5 mV) of every device in saturation (VD = VDD)
#     at four source-bulk biases VSB = 0, 0.15, 0.30, 0.45 V, at VD = VDD/2
#     with VSB = 0 (still saturated over the fit window; the threshold
#     shift against VD = VDD gives the DIBL coefficient st.tcl uses for the
#     feedback device of the input variant, whose drain is at Vi), and at
#     VDS = 13 mV (~phi_t/2, linear region) with VSB = 0;
#   * a slow triangular transient (100 us each way) of the input of six
#     transistor-level Schmitt triggers sharing one input source: paper
#     Fig. 1 (N0 N1 0.74, P0 P1 1.12, N2 P2 of width W2 = 0.42 / 0.84 /
#     1.68; no keeper), once with the feedback pair's far terminals on the
#     rails (the paper's circuit, `rail`) and once on the input (`input`,
#     the spmuller C-elements' circuit with the inputs tied; st.tcl far).
#
# Extraction method: square-law fit in strong inversion, matched to the
# model.  st.tcl's device law (paper eq. 16) in saturation with the bulk
# at 0 is  I = (beta/n) (VG - VT - n VS)^2, so sqrt(I) against VG is a line
# of slope sqrt(beta/n) crossing zero at VG = VT + n VS.  For each VSB the
# line is least-squares fitted over the overdrive window
# VT + 0.10 .. VT + 0.60 V (VT found by iterating from the maximum-slope
# tangent); VT is the intercept at VSB = 0, n the slope of the intercepts
# against VSB (VSB values whose window runs past VDD are left out; at least
# two are needed), and beta = n * slope^2.  PMOS: the same in mirrored
# coordinates (VDD - v).  Why this and not gm/ID: the model IS a square law,
# and what decides the thresholds is the ratio of currents in strong
# inversion at overdrives of 0.1 .. 0.7 V (at the trip points the input
# devices have 0.4 .. 0.6 V of overdrive).  gm/ID (ACM) gives the physical
# threshold and the subthreshold slope factor, which describe the weak and
# moderate inversion; a square law built on them misses the 0.15 um
# devices' mobility degradation and velocity saturation at the trip
# points.  The gm/ID values (VT where gm/ID = 0.531 of its maximum at
# VDS = 13 mV; n_sub = 1/(phi_t max gm/ID)) are still printed as a cross-check.
# n is taken from the body effect (how VT moves with the source), because
# that is exactly the role n plays in eq. 16: the input device N1 and the
# feedback device N2 have their sources on node X, far above ground.

set ::fitdir [file dirname [file normalize [info script]]]
source [file join $::fitdir st.tcl]

namespace eval fit {
    variable root [file dirname $::fitdir]
    # Liberty corner temperatures
    variable corners {tt 25 ss 100 ff -40 sf 25 fs 25}
    variable vsbs {0 0.15 0.30 0.45}
    variable vlin 0.013
    variable gstep 0.005
    variable win {0.10 0.60}
    # devices: name type w l
    variable devs {
        n074 n 0.74 0.15  p112 p 1.12 0.15
        n042 n 0.42 0.15  p042 p 0.42 0.15
        n084 n 0.84 0.15  p084 p 0.84 0.15
        n168 n 1.68 0.15  p168 p 1.68 0.15
    }
    variable w2s {0.42 0.84 1.68}
    variable nstep 1000
}

proc fit::model_name {t} {
    return [expr {$t eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
}

proc fit::readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc fit::writefile {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# Model-library lines for a corner section, and the run directory setup.
proc fit::libline {section temp} {
    global env
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    return ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section\n.temp $temp\n"
}
proc fit::prepare {dir} {
    global env
    file mkdir $dir
    file copy -force $env(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit [file join $dir .spiceinit]
    # one OpenMP thread per ngspice (see tests/checks/simlib.tcl prepare_dir)
    set fh [open [file join $dir .spiceinit] a]; puts $fh "set num_threads=1"; close $fh
}

# ------------------------------------------------------------ device sweeps
# Netlist of the device-characterisation instances; devs: name type w l ...
# Sources: Vfdd (VDD), Vfg (gate, swept; NMOS gate = v(fg), PMOS gate =
# VDD - v(fg)).  Returns {netlist vectors} where vectors is a list of
# {name vsb kind vector}.
proc fit::dev_netlist {devs vdd} {
    variable vsbs; variable vlin
    set t "* device characterisation\nVfdd fdd 0 $vdd\nVfg fg 0 0\nEfgp fgp fdd fg 0 -1\n"
    set vecs {}
    foreach {name type w l} $devs {
        set m [model_name $type]
        set cases {}
        foreach v $vsbs { lappend cases sat $v }
        lappend cases lin 0 sath 0
        set k 0
        foreach {kind vsb} $cases {
            set id ${name}_$k
            if {$type eq "n"} {
                set vd [expr {$kind eq "sat" ? $vdd : ($kind eq "sath" ? 0.5*$vdd : $vsb + $vlin)}]
                append t "Vfd$id fd$id 0 $vd\nVfs$id fs$id 0 $vsb\n"
                append t "Xf$id fd$id fg fs$id 0 $m w=$w l=$l\n"
            } else {
                set vd [expr {$kind eq "sat" ? 0 : ($kind eq "sath" ? 0.5*$vdd : $vdd - $vsb - $vlin)}]
                append t "Vfd$id fd$id 0 $vd\nVfs$id fs$id 0 [expr {$vdd - $vsb}]\n"
                append t "Xf$id fd$id fgp fs$id fdd $m w=$w l=$l\n"
            }
            lappend vecs [list $name $vsb $kind i(vfd$id)]
            incr k
        }
    }
    return [list $t $vecs]
}

proc fit::dev_control {vdd vecs file} {
    variable gstep
    set names {}
    foreach v $vecs { lappend names [lindex $v 3] }
    return "dc Vfg 0 $vdd $gstep\nwrdata $file [join $names]\n"
}

# Read a wrdata file written with wr_singlescale and wr_vecnames: returns
# a dict column-name -> list (the scale first, as column "scale").
proc fit::read_wrdata {file} {
    set lines [split [string trim [readfile $file]] \n]
    set hdr [regexp -all -inline {\S+} [lindex $lines 0]]
    set cols [lrepeat [llength $hdr] {}]
    foreach line [lrange $lines 1 end] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != [llength $hdr]} continue
        set i 0
        foreach x $w { lset cols $i [linsert [lindex $cols $i] end $x]; incr i }
    }
    set d [dict create scale [lindex $cols 0]]
    for {set i 1} {$i < [llength $hdr]} {incr i} {
        dict set d [string tolower [lindex $hdr $i]] [lindex $cols $i]
    }
    return $d
}

# least squares line: returns {intercept slope}
proc fit::line {xs ys} {
    set n [llength $xs]
    if {$n < 2} { error "line fit with $n points" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]; set sxy [expr {$sxy + $x*$y}]
    }
    set b [expr {($n*$sxy - $sx*$sy)/($n*$sxx - $sx*$sx)}]
    return [list [expr {($sy - $b*$sx)/$n}] $b]
}

# Square-law fit of sqrt(I) vs VG: returns {VT slope} (slope in sqrt(A)/V).
proc fit::sqlaw {vg id} {
    variable win
    set s {}
    foreach i $id { lappend s [expr {sqrt(abs($i))}] }
    # start: tangent at the maximum slope of sqrt(I)
    set best -1; set vt ""
    for {set k 1} {$k < [llength $vg] - 1} {incr k} {
        set d [expr {([lindex $s [expr {$k+1}]] - [lindex $s [expr {$k-1}]]) / \
                     ([lindex $vg [expr {$k+1}]] - [lindex $vg [expr {$k-1}]])}]
        if {$d > $best} {
            set best $d
            set vt [expr {[lindex $vg $k] - [lindex $s $k]/$d}]
        }
    }
    lassign $win w0 w1
    for {set it 0} {$it < 20} {incr it} {
        set xs {}; set ys {}
        foreach x $vg y $s {
            if {$x >= $vt + $w0 && $x <= $vt + $w1} { lappend xs $x; lappend ys $y }
        }
        # the window runs past the end of the sweep (high VT plus source
        # bias at a low VDD): too few points for a fit
        if {[llength $xs] < 5} { return "" }
        lassign [line $xs $ys] a b
        set vtn [expr {-$a/$b}]
        set done [expr {abs($vtn - $vt) < 1e-5}]
        set vt $vtn
        if {$done} break
    }
    return [list $vt $b]
}

# gm/ID cross-check on the linear-region curve: {VT_gmid n_sub}
proc fit::gmid {vg id temp} {
    set phit [expr {1.380649e-23*($temp + 273.15)/1.602176634e-19}]
    set g {}
    set n [llength $vg]
    for {set k 1} {$k < $n - 1} {incr k} {
        set i0 [expr {abs([lindex $id [expr {$k-1}]])}]
        set i1 [expr {abs([lindex $id [expr {$k+1}]])}]
        if {$i0 <= 0 || $i1 <= 0} { lappend g 0.0; continue }
        lappend g [expr {(log($i1) - log($i0)) / ([lindex $vg [expr {$k+1}]] - [lindex $vg [expr {$k-1}]])}]
    }
    # the maximum over the subthreshold region (ignore the leakage floor at VG ~ 0)
    set gmax 0.0; set kmax 0
    for {set k 0} {$k < [llength $g]} {incr k} {
        set x [lindex $vg [expr {$k+1}]]
        if {$x < 0.05} continue
        if {[lindex $g $k] > $gmax} { set gmax [lindex $g $k]; set kmax $k }
    }
    set target [expr {0.531*$gmax}]
    set vt ""
    for {set k $kmax} {$k < [llength $g] - 1} {incr k} {
        set a [lindex $g $k]; set b [lindex $g [expr {$k+1}]]
        if {$a >= $target && $b < $target} {
            set xa [lindex $vg [expr {$k+1}]]; set xb [lindex $vg [expr {$k+2}]]
            set vt [expr {$xa + ($target - $a)*($xb - $xa)/($b - $a)}]
            break
        }
    }
    return [list $vt [expr {1.0/($phit*$gmax)}]]
}

# Extract per device: dict name -> {vt beta bwl n m vtgm nsub vts}
proc fit::dev_extract {file devs vecs temp} {
    set d [read_wrdata $file]
    set vg [dict get $d scale]
    set out {}
    foreach {name type w l} $devs {
        set xs {}; set vts {}; set m0 ""; set lin {}
        foreach v $vecs {
            lassign $v nm vsb kind vec
            if {$nm ne $name} continue
            set id [dict get $d $vec]
            if {$kind eq "lin"} { set lin $id; continue }
            if {$kind eq "sath"} { set sath $id; continue }
            set r [sqlaw $vg $id]
            if {$r eq ""} {
                if {$vsb == 0} { error "no square-law fit for $name at VSB = 0" }
                continue
            }
            lassign $r vt m
            lappend xs $vsb; lappend vts $vt
            if {$vsb == 0} { set m0 $m; set vt0 $vt }
        }
        if {[llength $xs] < 2} { error "no body-effect fit for $name" }
        lassign [line $xs $vts] a nslope
        lassign [gmid $vg $lin $temp] vtgm nsub
        set beta [expr {$nslope*$m0*$m0}]
        # DIBL: threshold at |VDS| = VDD/2 against VDD (VSB = 0), per volt
        set vdd [lindex $vg end]
        set rh [sqlaw $vg $sath]
        set dibl [expr {$rh eq "" ? 0.0 : ([lindex $rh 0] - $vt0)/(0.5*$vdd)}]
        dict set out $name [dict create vt $vt0 beta $beta bwl [expr {$beta/($w/$l)}] \
            n $nslope m $m0 vtgm $vtgm nsub $nsub vts $vts w $w l $l type $type dibl $dibl]
    }
    return $out
}

# st.tcl parameter dict from the extracted devices: stacks N0/N1 = nname,
# P0/P1 = pname, feedback N2 = n2name, P2 = p2name.
proc fit::st_params {ext nname pname n2name p2name vdd} {
    set g [list apply {{ext d k} { dict get [dict get $ext $d] $k }} $ext]
    set bn [{*}$g $nname beta]; set bp [{*}$g $pname beta]
    return [st::params vdd $vdd vtn [{*}$g $nname vt] vtp [expr {-[{*}$g $pname vt]}] \
                nn [{*}$g $nname n] np [{*}$g $pname n] beta1 1.0 \
                ratio [expr {[{*}$g $n2name beta]/$bn}] \
                ratiop [expr {[{*}$g $p2name beta]/$bp}] \
                kp [expr {$bp/$bn}] \
                vtn2 [{*}$g $n2name vt] vtp2 [expr {-[{*}$g $p2name vt]}] \
                dibl [{*}$g $n2name dibl] diblp [{*}$g $p2name dibl]]
}

# Model predictions for a parameter dict: dict method -> {ViH ViL ViW}
#   numerical : st::numerical with every fitted parameter
#   generalnp : eqs. (20)-(23) per network (st::generalnp)
#   eq2425    : paper (24) for ViH with the N-side ratio, (25) for ViL with
#               the P-side ratio (the paper's equal-network equations)
#   classical : (2a) with the N-side, (2b) with the P-side ratio and the
#               feedback devices' own thresholds
#   equalnet  : st::numerical under the paper's assumption of equal
#               networks (kp = 1, P ratio = N ratio, one VT per type)
proc fit::predict {p} {
    set out [dict create]
    dict set out numerical [st::numerical $p]
    dict set out generalnp [st::generalnp $p]
    set pn $p; dict set pn ratiop ""; dict set pn kp 1.0; dict set pn vtn2 ""; dict set pn vtp2 ""
    set pp $pn; dict set pp ratio [st::get $p ratiop ratio]
    set h [lindex [st::general $pn] 0]; set l [lindex [st::general $pp] 1]
    dict set out eq2425 [list $h $l [expr {($h ne "" && $l ne "") ? $h - $l : ""}]]
    dict set out classical [st::classical $p]
    dict set out equalnet [st::numerical $pn]
    return $out
}

# Switch points from a slow triangular transient (input 0 -> VDD in
# `ramp` seconds, then back): the input at the first crossing of VDD/2 by
# the output on the way up (ViH) and on the way down (ViL), linearly
# interpolated between time points; the output may be inverting (Schmitt
# trigger) or not (C-element Q).  ts, vis, vos: time, input, output.
# (ngspice's DC sweep was tried first: at the fold it loses convergence,
# falls back to gmin/source stepping and lands on either branch, so the
# loop it draws is wrong; the transient follows the branch physically.)
proc fit::switch_points {ts vis vos vdd ramp} {
    set half [expr {0.5*$vdd}]
    set res {}
    foreach {t0 t1} [list 0 $ramp $ramp [expr {2*$ramp}]] {
        set found ""
        set pt ""; set pi ""; set po ""
        foreach t $ts vi $vis vo $vos {
            if {$t < $t0 || $t > $t1} { set pt ""; continue }
            if {$pt ne "" && (($po > $half) != ($vo > $half))} {
                set f [expr {($half - $po)/($vo - $po)}]
                set found [expr {$pi + $f*($vi - $pi)}]
                break
            }
            set pt $t; set pi $vi; set po $vo
        }
        lappend res $found
    }
    lassign $res h l
    if {$h eq "" || $l eq ""} { return [list $h $l ""] }
    return [list $h $l [expr {$h - $l}]]
}

# Run several ngspice decks in parallel: jobs = list of {dir deck};
# returns list of outputs (stdout+stderr).  Errors if a run produced no
# "ngspice done" marker (the decks print it last).
proc fit::run_ngspice {jobs {maxpar 5}} {
    set queue {}; set i 0
    foreach j $jobs { lappend queue $i $j; incr i }
    set res [lrepeat [llength $jobs] ""]
    set running {}
    set ::fit::ndone 0
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $maxpar} {
            set queue [lassign $queue idx job]
            lassign $job dir deck
            set here [pwd]; cd $dir
            set fh [open |[list ngspice -b $deck 2>@1] r]
            cd $here
            fconfigure $fh -blocking 0
            dict set running $fh $idx
            set ::fit::buf($fh) ""
            fileevent $fh readable [list fit::_collect $fh]
        }
        vwait ::fit::ndone
        foreach fh [dict keys $running] {
            if {[info exists ::fit::closed($fh)]} {
                lset res [dict get $running $fh] $::fit::buf($fh)
                dict unset running $fh
                unset ::fit::closed($fh) ::fit::buf($fh)
            }
        }
    }
    set k 0
    foreach r $res j $jobs {
        if {![string match "*ngspice done*" $r]} {
            set tail [join [lrange [split [string trim $r] \n] end-5 end] " | "]
            error "ngspice failed in [lindex $j 0]/[lindex $j 1]: $tail"
        }
    }
    return $res
}
proc fit::_collect {fh} {
    append ::fit::buf($fh) [read $fh]
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        catch {close $fh}
        set ::fit::closed($fh) 1
        incr ::fit::ndone
    }
}

# ------------------------------------------------------------ this script
# topologies: rail (N2 drain on VDD, P2 drain on GND: paper Fig. 1) and
# input (both on the input vi); instances o$k (rail) and oi$k (input)
namespace eval fit { variable topos {rail "" input i} }
proc fit::st_netlist {w2s vdd ramp} {
    variable topos
    set n [model_name n]; set p [model_name p]
    set t "* transistor-level Schmitt triggers (paper Fig. 1 and its input variant), no keeper\nVin vi 0 PWL(0 0 $ramp $vdd [expr {2*$ramp}] 0)\n"
    foreach {topo s} $topos {
        set fn [expr {$topo eq "rail" ? "fdd" : "vi"}]
        set fp [expr {$topo eq "rail" ? "0" : "vi"}]
        set k 0
        foreach w2 $w2s {
            append t "XN0_$s$k x$s$k vi 0 0 $n w=0.74 l=0.15\n"
            append t "XN1_$s$k o$s$k vi x$s$k 0 $n w=0.74 l=0.15\n"
            append t "XN2_$s$k $fn o$s$k x$s$k 0 $n w=$w2 l=0.15\n"
            append t "XP0_$s$k y$s$k vi fdd fdd $p w=1.12 l=0.15\n"
            append t "XP1_$s$k o$s$k vi y$s$k fdd $p w=1.12 l=0.15\n"
            append t "XP2_$s$k $fp o$s$k y$s$k fdd $p w=$w2 l=0.15\n"
            incr k
        }
    }
    return $t
}

proc fit::main {argv} {
    variable root; variable corners; variable devs; variable w2s
    set sel [dict keys $corners]; set vdd 1.8; set par 5; set ramp 1e-4
    set csv [file join $root build model fit.csv]
    foreach {o v} $argv {
        switch -- $o {
            --corners { set sel $v }
            --vdd { set vdd $v }
            -j { set par $v }
            --csv { set csv $v }
            --ramp { set ramp $v }
            default { puts stderr "usage: tclsh model/fit.tcl \[--corners LIST\] \[--vdd V\] \[-j N\] \[--csv FILE\]"; exit 2 }
        }
    }
    if {[auto_execok ngspice] eq ""} { puts stderr "fit: ngspice not on PATH"; exit 2 }
    set t0 [clock milliseconds]
    set jobs {}
    foreach c $sel {
        if {![dict exists $corners $c]} { puts stderr "fit: unknown corner $c"; exit 2 }
        set dir [file join $root build model fit_$c]
        prepare $dir
        lassign [dev_netlist $devs $vdd] dnet vecs
        set ::fit::vecs $vecs
        set deck "* fit $c\n[libline $c [dict get $corners $c]]$dnet[st_netlist $w2s $vdd $ramp]"
        set outs {}
        foreach {topo s} $::fit::topos {
            for {set k 0} {$k < [llength $w2s]} {incr k} { lappend outs v(o$s$k) }
        }
        append deck ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
        append deck [dev_control $vdd $vecs dev.dat]
        append deck "tran [expr {$ramp/5000.0}] [expr {2*$ramp}] 0 [expr {$ramp/$::fit::nstep}]\n"
        append deck "wrdata tran.dat v(vi) [join $outs]\n"
        append deck "echo ngspice done\n.endc\n.end\n"
        writefile [file join $dir fit.spice] $deck
        lappend jobs [list $dir fit.spice]
    }
    run_ngspice $jobs $par
    set tsim [expr {([clock milliseconds] - $t0)/1000.0}]

    set rows {}; set cmp {}
    foreach c $sel {
        set dir [file join $root build model fit_$c]
        set temp [dict get $corners $c]
        set ext [dev_extract [file join $dir dev.dat] $devs $::fit::vecs $temp]
        dict set rows $c $ext
        set tr [read_wrdata [file join $dir tran.dat]]
        foreach {topo s} $::fit::topos {
            set k 0
            foreach w2 $w2s {
                set tag [format %03d [expr {int(round($w2*100))}]]
                set sp [switch_points [dict get $tr scale] [dict get $tr v(vi)] \
                            [dict get $tr v(o$s$k)] $vdd $ramp]
                set p [fit_params_w2 $ext $tag $vdd]
                dict set p far $topo
                dict set cmp $c [list $w2 $topo] [dict create spice $sp \
                                         model [predict $p] params $p]
                incr k
            }
        }
    }
    set tall [expr {([clock milliseconds] - $t0)/1000.0}]
    print_tables $sel $rows $cmp $vdd
    write_csv $csv $sel $rows $cmp
    puts ""
    puts [format "ngspice (%d corners, in parallel): %.1f s; total %.1f s; wrote %s" \
              [llength $sel] $tsim $tall [file tail $csv]]
    return 0
}

proc fit::fit_params_w2 {ext tag vdd} {
    return [st_params $ext n074 p112 n$tag p$tag $vdd]
}

proc fit::mv {x} { if {$x eq ""} { return "n/a" }; return [format %.1f [expr {1000.0*$x}]] }
proc fit::err {x ref} {
    if {$x eq "" || $ref eq ""} { return "n/a" }
    return [format %+.1f [expr {1000.0*($x - $ref)}]]
}

proc fit::print_tables {sel rows cmp vdd} {
    variable devs
    puts "### Fitted parameters (square law in strong inversion; VDS = VDD = $vdd V for saturation)"
    puts ""
    puts "| corner | device | VT (V) | n | beta (uA/V^2) | beta/(W/L) (uA/V^2) | DIBL (mV/V) | VT gm/ID (V) | n_sub |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach c $sel {
        foreach {name type w l} $devs {
            set d [dict get $rows $c $name]
            puts [format "| %s | %sfet %.2f/%.2f | %.4f | %.3f | %.1f | %.2f | %.1f | %.4f | %.3f |" \
                      $c $type $w $l [dict get $d vt] [dict get $d n] [expr {1e6*[dict get $d beta]}] \
                      [expr {1e6*[dict get $d bwl]}] [expr {1e3*[dict get $d dibl]}] [dict get $d vtgm] [dict get $d nsub]]
        }
    }
    puts ""
    puts "### Model parameters per feedback width W2 (N0 = N1 = 0.74, P0 = P1 = 1.12, L = 0.15)"
    puts ""
    puts "| corner | W2 | ratio N (bN2/bN0) | ratio P (bP2/bP0) | kp (bP0/bN0) | VTN | VTP | VTN2 | VTP2 | DIBL N2 / P2 (mV/V) | nN | nP |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach c $sel {
        dict for {key r} [dict get $cmp $c] {
            lassign $key w2 topo
            if {$topo ne "rail"} continue
            set p [dict get $r params]
            puts [format "| %s | %.2f | %.3f | %.3f | %.3f | %.4f | %.4f | %.4f | %.4f | %.1f / %.1f | %.3f | %.3f |" \
                      $c $w2 [dict get $p ratio] [dict get $p ratiop] [dict get $p kp] \
                      [dict get $p vtn] [dict get $p vtp] [dict get $p vtn2] [dict get $p vtp2] \
                      [expr {1e3*[dict get $p dibl]}] [expr {1e3*[dict get $p diblp]}] \
                      [dict get $p nn] [dict get $p np]]
        }
    }
    puts ""
    puts "### Hysteresis, model vs ngspice (VDD = $vdd V, mV; error = model - ngspice)"
    puts ""
    puts "| corner | feedback to | W2 | ngspice ViH / ViL / ViW | numerical ViH / ViL / ViW | err | (20)-(23) per network | err | (24)/(25) | err | classical (2) | err | equal networks | err |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach c $sel {
        dict for {key r} [dict get $cmp $c] {
            lassign $key w2 topo
            set s [dict get $r spice]
            set line [format "| %s | %s | %.2f | %s |" $c $topo $w2 [join [lmap x $s {mv $x}] " / "]]
            foreach m {numerical generalnp eq2425 classical equalnet} {
                set v [dict get $r model $m]
                append line " [join [lmap x $v {mv $x}] { / }] |"
                append line " [join [lmap x $v y $s {err $x $y}] { / }] |"
            }
            puts $line
        }
    }
}

proc fit::write_csv {csv sel rows cmp} {
    variable devs
    file mkdir [file dirname $csv]
    set fh [open $csv w]
    puts $fh "kind,corner,item,a,b,c,d,e,f,g"
    foreach c $sel {
        foreach {name type w l} $devs {
            set d [dict get $rows $c $name]
            puts $fh [join [list device $c $name [dict get $d vt] [dict get $d n] [dict get $d beta] \
                                [dict get $d bwl] [dict get $d vtgm] [dict get $d nsub] [dict get $d dibl]] ,]
        }
        dict for {key r} [dict get $cmp $c] {
            lassign $key w2 topo
            puts $fh [join [concat [list hyst_spice_$topo $c $w2] [dict get $r spice] {"" "" "" ""}] ,]
            foreach m {numerical generalnp eq2425 classical equalnet} {
                puts $fh [join [concat [list hyst_${m}_$topo $c $w2] [dict get $r model $m] {"" "" "" ""}] ,]
            }
        }
    }
    close $fh
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main $argv} rc opts]} {
        puts stderr "fit.tcl: error: $rc"
        exit 1
    }
    exit $rc
}
