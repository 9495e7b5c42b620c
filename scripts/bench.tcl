# scripts/bench.tcl -- wall time of the build and of the check on N cores.
#
#   tclsh scripts/bench.tcl [-n N] [--cores LIST] [--report]
#
# A benchmark, not a test: clones the committed HEAD into a fresh folder
# under /tmp, and there, pinned to cores 0..N-1 (taskset; --cores gives
# another list of N cores, e.g. 2,3, on a machine busy elsewhere) with an empty
# HOME, runs the README's two commands one after the other:
#     make -j N            (every view, the characterisation, the Liberty)
#     make -j N check      (the whole check)
# and prints the wall time of each, the check's "N passed, N failed" line,
# the ten slowest characterisation jobs (one core each, from make's output)
# and the ten slowest check jobs (build/times.txt of the runner).  With
# --report it writes the same into reports/ci_time.md with the date and the
# command.  Default N = 2 (the mission's machine).  The clone is left in
# place (its path is printed) for a look at its logs.
set root [file normalize [file join [file dirname [info script]] ..]]
set n 2
set report 0
set cores ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -n       { set n [lindex $argv [incr i]] }
        --report { set report 1 }
        --cores  { set cores [lindex $argv [incr i]] }
        default  { puts stderr "usage: tclsh scripts/bench.tcl \[-n N\] \[--cores LIST\] \[--report\]"; exit 2 }
    }
}
if {![string is integer -strict $n] || $n < 1 || $n > [exec nproc]} {
    puts stderr "bench: -n $n: not a core count of this machine (1..[exec nproc])"; exit 2
}
foreach t {git taskset make} {
    if {[auto_execok $t] eq ""} { puts stderr "bench: $t: not found on PATH"; exit 2 }
}
set head [string trim [exec git -C $root rev-parse --short HEAD]]
set dir [exec mktemp -d /tmp/spmuller-bench.XXXXXX]
exec git clone -q $root $dir/repo
set home [exec mktemp -d]
if {$cores eq ""} {
    set l {}
    for {set c 0} {$c < $n} {incr c} { lappend l $c }
    set cores [join $l ,]
}
if {[llength [split $cores ,]] != $n} { puts stderr "bench: --cores $cores: not $n cores"; exit 2 }

# run one make goal in the clone; returns {seconds output}
proc step {goal log} {
    global dir home cores n
    set t0 [clock milliseconds]
    set rc [catch {exec env HOME=$home taskset -c $cores make -C $dir/repo -j$n {*}$goal > $log 2>@1}]
    return [list [expr {([clock milliseconds] - $t0) / 1000.0}] $rc]
}
lassign [step {} $dir/build.log] tb rcb
lassign [step check $dir/check.log] tc rcc
proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set summary ""
foreach line [split [readf $dir/check.log] \n] {
    if {[regexp {^\d+ passed, \d+ failed} $line]} { set summary $line }
}
set chars {}
foreach line [split [readf $dir/build.log] \n] {
    if {[regexp {^char: (\S+) (\S+) ([0-9.]+) s$} $line -> c k s]} { lappend chars [list $s "$c $k"] }
}
set chars [lrange [lsort -real -decreasing -index 0 $chars] 0 9]
set jobs {}
if {[file exists $dir/repo/build/times.txt]} {
    set jobs [lrange [split [string trimright [readf $dir/repo/build/times.txt]] \n] 0 9]
}
set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set t "# Build and check time on $n cores\n\n"
append t "Made by `tclsh scripts/bench.tcl [join $argv]` (a clean clone of $head,\n"
append t "taskset to cores $cores, empty HOME), $date.\n\n"
append t "| part | command | wall time |\n|---|---|---|\n"
append t [format "| build | `make -j%d` | %.1f min%s |\n" $n [expr {$tb / 60.0}] [expr {$rcb ? " (FAILED)" : ""}]]
append t [format "| check | `make -j%d check` | %.1f min%s |\n" $n [expr {$tc / 60.0}] [expr {$rcc ? " (FAILED)" : ""}]]
append t [format "| whole | both | %.1f min |\n\n" [expr {($tb + $tc) / 60.0}]]
append t "Check result: `$summary`\n\n"
append t "Ten slowest characterisation jobs (scripts/char.tcl, one core each):\n\n```\n"
foreach c $chars { append t [format "%8.1f s  %s\n" {*}$c] }
append t "```\n\nTen slowest check jobs (build/times.txt, wall time of each job):\n\n```\n"
foreach j $jobs { append t "$j\n" }
append t "```\n"
puts $t
puts "bench: clone and logs in $dir"
if {$report} {
    set fh [open [file join $root reports ci_time.md] w]; puts -nonewline $fh $t; close $fh
    puts "bench: wrote reports/ci_time.md"
}
exit [expr {$rcb || $rcc}]
