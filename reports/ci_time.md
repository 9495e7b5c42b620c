# Build and check time on 2 cores

Made by `tclsh scripts/bench.tcl -n 2 --cores 2,3 --report` (a clean clone of 3dcb645,
taskset to cores 2,3, empty HOME), 2026-12-16 23:20 UTC.
The machine (8 vCPUs) had no other job during the run; later commits change
only comments and reports.  Earlier runs of the same day: 51.4 min (fc829bf,
before the leakage plan, with six other simulations on the other cores),
27.9 min (177bebb, two other simulations on other cores).  Single-job times
on this machine vary by up to 2x with its load.

| part | command | wall time |
|---|---|---|
| build | `make -j2` | 17.6 min |
| check | `make -j2 check` | 14.7 min |
| whole | both | 32.3 min |

Check result: `223 passed, 0 failed`

Ten slowest characterisation jobs (scripts/char.tcl, one core each):

```
   494.5 s  spmuller__drcd4_1 ss_100C_1v60
   418.7 s  spmuller__drcd4_1 tt_025C_1v80
   401.3 s  spmuller__drcd4_1 ff_n40C_1v95
    95.2 s  spmuller__drcd2_1 ss_100C_1v60
    89.5 s  spmuller__drcd2_1 ff_n40C_1v95
    83.9 s  spmuller__drcd2_1 tt_025C_1v80
    28.4 s  spmuller__c2r_1 ss_100C_1v60
    26.6 s  spmuller__lctrl_1 tt_025C_1v80
    25.5 s  spmuller__lctrl_1 ss_100C_1v60
    25.5 s  spmuller__c2r_1 tt_025C_1v80
```

Ten slowest check jobs (build/times.txt, wall time of each job):

```
   127.6 s  tests/checks/block.tcl
   113.1 s  tests/damage_drcd4.tcl static
   104.6 s  tests/checks/static.tcl spmuller__drcd4_1 ss --part 1/2
    92.1 s  tests/checks/static.tcl spmuller__drcd4_1 ss --part 2/2
    91.0 s  tests/checks/liberty.tcl resim spmuller__drcd4_1
    82.5 s  tests/checks/static.tcl spmuller__drcd4_1 tt --part 1/2
    68.2 s  tests/checks/static.tcl spmuller__drcd4_1 tt --part 2/2
    62.2 s  tests/checks/drc.tcl --abut spmuller__ac2_1 spmuller__c2_1 spmuller__c2_2 spmuller__c2r_1 spmuller__c3_1 spmuller__decap_4 spmuller__drcd1_1 spmuller__drcd2_1 spmuller__drcd4_1 spmuller__fill_1 spmuller__fill_2 spmuller__fill_4 spmuller__lctrl_1 spmuller__mutex_1 spmuller__tap_1
    53.0 s  tests/checks/sim.tcl spmuller__drcd4_1 tt
    52.5 s  tests/checks/sim.tcl spmuller__drcd4_1 ss
```
