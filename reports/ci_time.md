# Build and check time on 2 cores

Made by `tclsh scripts/bench.tcl -n 2 --cores 6,7 --report` (a clean clone of 96694ce,
taskset to cores 6,7, empty HOME), 2026-12-17 06:40 UTC.

| part | command | wall time |
|---|---|---|
| build | `make -j2` | 9.5 min |
| check | `make -j2 check` | 13.0 min |
| whole | both | 22.5 min |

Check result: `242 passed, 0 failed`

Ten slowest characterisation jobs (scripts/char.tcl, one core each):

```
   218.2 s  spmuller__drcd4_1 ss_100C_1v60
   190.1 s  spmuller__drcd4_1 ff_n40C_1v95
   189.3 s  spmuller__drcd4_1 tt_025C_1v80
    52.2 s  spmuller__drcd2_1 ss_100C_1v60
    47.8 s  spmuller__drcd2_1 tt_025C_1v80
    45.6 s  spmuller__drcd2_1 ff_n40C_1v95
    22.7 s  spmuller__c2r_1 ff_n40C_1v95
    22.3 s  spmuller__c2r_1 ss_100C_1v60
    21.1 s  spmuller__c2r_1 tt_025C_1v80
    19.2 s  spmuller__c3_1 ss_100C_1v60
```

Ten slowest check jobs (build/times.txt, wall time of each job):

```
    89.9 s  tests/checks/block.tcl --design stage8
    80.4 s  tests/checks/block.tcl --design allcells --every
    79.1 s  tests/checks/static.tcl spmuller__drcd4_1 ss --part 1/2
    74.7 s  tests/damage_drcd4.tcl static --part 1/2
    67.5 s  tests/checks/static.tcl spmuller__drcd4_1 ss --part 2/2
    65.7 s  tests/checks/static.tcl spmuller__drcd4_1 tt --part 1/2
    60.9 s  tests/damage_drcd4.tcl static --part 2/2
    57.0 s  tests/checks/liberty.tcl resim spmuller__drcd4_1
    55.7 s  tests/checks/static.tcl spmuller__drcd4_1 tt --part 2/2
    39.5 s  tests/checks/drc.tcl --abut spmuller__ac2_1 spmuller__c2_1 spmuller__c2_2 spmuller__c2r_1 spmuller__c3_1 spmuller__decap_4 spmuller__drcd1_1 spmuller__drcd2_1 spmuller__drcd4_1 spmuller__fill_1 spmuller__fill_2 spmuller__fill_4 spmuller__lctrl_1 spmuller__mutex_1 spmuller__tap_1
```
