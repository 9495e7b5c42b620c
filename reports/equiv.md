# Reduced condition sets against the full ones

Made by `tclsh scripts/equiv.tcl` (part of `make report`), 2026-12-17.
Each cell below declares a reduction in its `.char` file; its Liberty was
characterised again with every condition (CHAR_FULL=1) and every entry
compared.  Largest difference per kind of entry (limit 0.5 %):

| cell | corner | entry | largest difference | where | reduced | full | within |
|---|---|---|---|---|---|---|---|
| spmuller__drcd4_1 | tt_025C_1v80 | capacitance | 0.164 % | T3 capacitance | 0.003044 | 0.003049 | yes |
| spmuller__drcd4_1 | tt_025C_1v80 | cell_fall | 0.244 % | F0->D [0,0] | 0.37808 | 0.37716 | yes |
| spmuller__drcd4_1 | tt_025C_1v80 | cell_rise | 0.347 % | F2->D [0,1] | 0.38184 | 0.38317 | yes |
| spmuller__drcd4_1 | tt_025C_1v80 | fall_power | 4.371 % | ->F3 [0,1] | 0.01991 | 0.02082 | NO |
| spmuller__drcd4_1 | tt_025C_1v80 | fall_transition | 0.987 % | T3->D [1,0] | 0.02507 | 0.02532 | NO |
| spmuller__drcd4_1 | tt_025C_1v80 | leakage | 0.179 % | leakage when !T0&!F0&!T1&!F1&!T2&F2&!T3&F3&D | 1.42611 | 1.42866 | yes |
| spmuller__drcd4_1 | tt_025C_1v80 | rise_power | 20.619 % | ->F0 [0,3] | 0.00154 | 0.00194 | NO |
| spmuller__drcd4_1 | tt_025C_1v80 | rise_transition | 0.863 % | T1->D [1,1] | 0.03792 | 0.03825 | NO |
| spmuller__drcd4_1 | ss_100C_1v60 | capacitance | 0.265 % | F2 capacitance | 0.003006 | 0.003014 | yes |
| spmuller__drcd4_1 | ss_100C_1v60 | cell_fall | 0.283 % | F0->D [1,1] | 0.61989 | 0.61814 | yes |
| spmuller__drcd4_1 | ss_100C_1v60 | cell_rise | 0.270 % | F1->D [2,1] | 0.49837 | 0.49972 | yes |
| spmuller__drcd4_1 | ss_100C_1v60 | fall_power | 4.000 % | ->F3 [0,3] | 0.0156 | 0.01625 | NO |
| spmuller__drcd4_1 | ss_100C_1v60 | fall_transition | 1.041 % | T3->D [5,0] | 0.03611 | 0.03649 | NO |
| spmuller__drcd4_1 | ss_100C_1v60 | leakage | 0.031 % | leakage when !T0&!F0&T1&!F1&!T2&!F2&!T3&F3&!D | 7.85702 | 7.85458 | yes |
| spmuller__drcd4_1 | ss_100C_1v60 | rise_power | 16.234 % | ->F0 [0,4] | 0.00129 | 0.00154 | NO |
| spmuller__drcd4_1 | ss_100C_1v60 | rise_transition | 1.656 % | F1->D [2,0] | 0.04633 | 0.04711 | NO |
| spmuller__drcd4_1 | ff_n40C_1v95 | capacitance | 0.194 % | F2 capacitance | 0.003094 | 0.0031 | yes |
| spmuller__drcd4_1 | ff_n40C_1v95 | cell_fall | 0.241 % | T0->D [0,0] | 0.27771 | 0.27838 | yes |
| spmuller__drcd4_1 | ff_n40C_1v95 | cell_rise | 0.658 % | F2->D [0,0] | 0.28082 | 0.28268 | NO |
| spmuller__drcd4_1 | ff_n40C_1v95 | fall_power | 4.267 % | ->F3 [0,3] | 0.02356 | 0.02461 | NO |
| spmuller__drcd4_1 | ff_n40C_1v95 | fall_transition | 0.826 % | F3->D [5,0] | 0.01921 | 0.01937 | NO |
| spmuller__drcd4_1 | ff_n40C_1v95 | leakage | 0.807 % | leakage when !T0&!F0&!T1&!F1&!T2&F2&!T3&F3&D | 0.378364 | 0.381444 | NO |
| spmuller__drcd4_1 | ff_n40C_1v95 | rise_power | 21.429 % | ->F0 [0,3] | 0.00165 | 0.0021 | NO |
| spmuller__drcd4_1 | ff_n40C_1v95 | rise_transition | 0.655 % | F2->D [2,0] | 0.02579 | 0.02596 | NO |
