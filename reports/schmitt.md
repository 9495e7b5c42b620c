# Schmitt-trigger hysteresis: DC model

Reference: A. L. da Silva Jr., L. A. P. Melek, C. Galup-Montoro, M. C. Schneider,
"Inadequacy of the classical formulation of the CMOS Schmitt trigger",
*Int. J. Circ. Theor. Appl.*, 2021, doi:10.1002/cta.2992.
Equation numbers below are that paper's numbers.

## 1. Model and solver (`model/st.tcl`)

* **Circuit:** the six-transistor Schmitt trigger. N0 (GND–X) and N1 (X–Vo) are
  driven by Vi. N2 (VDD–X) is driven by Vo. The P side mirrors this:
  P0 (VDD–Y) and P1 (Y–Vo) are driven by Vi, and P2 (Y–GND) by Vo.
  The strengths are beta0 = 1, beta1/beta0 = `--beta1` and
  beta2/beta0 = `--ratio`. The N and P networks use the same betas.
* **Device law:** the source/drain-symmetric strong-inversion model with
  slope factor n (eqs. 1a–1c, 16–17, Table 1). With the pinch-off voltage
  VP = (VG − VT)/n, the current is I = beta·n·[q(VP − VS) − q(VP − VD)],
  where q(x) = max(x, 0)². This one expression gives cutoff, saturation and
  triode. PMOS devices use the same law in mirrored coordinates VDD − v.
* **Numerical solution:** at each input step, KCL is solved at X, Y and Vo.
  * X and Y are solved inside each output evaluation by safeguarded
    Newton (a bisection bracket protects the Newton step). This works
    because each of their KCL residuals decreases monotonically.
  * The output KCL is not monotonic. From the previous Vo, the solver walks
    in the direction of the net output current (like a physical relaxation),
    with growing steps capped at 1 mV, until the current changes sign. The
    root is then refined by Illinois regula falsi. As a result the solver
    follows a stable branch until its fold and never switches branches
    early.
  * Vi goes 0 → VDD and then VDD → 0. The grid step is `--step`, 1 mV by
    default. To save time, the solver moves in strides of 16 grid points
    and repeats a stride point by point when the output crosses VDD/2
    inside it. `--full` turns this off, and a test checks that both modes
    give identical results.
  * If Vi_k is the first grid point after the output crosses VDD/2, the
    reported threshold is Vi_k ∓ step/2. The error is therefore at most
    step/2.
* **Closed forms:**
  * classical (2a)–(2c);
  * eq. (3), which gives only a width;
  * weak-feedback eq. (15), which also gives only a width;
  * general (24)–(25). The solver finds H = VDD + VTP − ViH and
    L = ViL − VTN by bisection, using the root nearest the inverter point,
    with alpha = beta2/(beta0 + beta2).

  For eq. (3) and eq. (15), the printed ViH/ViL are placed symmetrically
  about the inverter threshold (VDD + VTN + VTP)/2. That matches the
  symmetric paper example, but it is a convention, not a result.

## 2. Paper example (VTN = |VTP| = 0.2 V, VDD = 1 V, beta0 = beta1, n = 1)

All values are in volts. The numerical results use a 1 mV step. Table rows
are taken from `schmitt_table.csv` (25 log-spaced ratios from 0.05 to 20).

| beta2/beta0 | num ViH | num ViL | num ViW | (2c) | (3) | (15) | (24)-(25) |
|---|---|---|---|---|---|---|---|
| 0.05 | 0.5075 | 0.4925 | 0.0150 | -0.3076 | 0.1462 | 0.0142 | 0.0144 |
| 0.106 | 0.5155 | 0.4845 | 0.0310 | -0.2074 | 0.1963 | 0.0299 | 0.0310 |
| 0.224 | 0.5335 | 0.4665 | 0.0670 | -0.0863 | 0.2568 | 0.0633 | 0.0663 |
| 0.368 | 0.5565 | 0.4435 | 0.1130 | 0.0043 | 0.3022 | 0.1043 | 0.1082 |
| 1 | 0.6265 | 0.3735 | 0.2530 | 0.2000 | 0.4000 | 0.2831 | 0.2481 |
| 2.11 | 0.6905 | 0.3095 | 0.3810 | 0.3481 | 0.4740 | 0.5987 | 0.3794 |
| 4.47 | 0.7505 | 0.2495 | 0.5010 | 0.4863 | 0.5432 | 1.2660 | 0.5018 |
| 9.46 | 0.8035 | 0.1965 | 0.6070 | 0.6074 | 0.6037 | 2.6773 | 0.6064 |
| 20 | 0.8535 | 0.1465 | 0.7070 | 0.7076 | 0.6538 | 5.6618 | 0.6947 |

These results agree with the paper's claims, and `tests/checks/model_paper.tcl`
checks them:

* (2c) is zero at the ratio (VEFF/VDD)² = 0.36 and negative below it. The
  numerical width stays positive there.
* Above (VEFF/VTP)² = 9, the numerical ViH and ViL match (2a) and (2b) to
  within 0.6 mV.
* Below a ratio of 0.2, eq. (15) is within 10 % of the numerical width.
  The remaining gap (6–8 %) is mostly the 1 mV quantisation. With a 0.1 mV
  step at ratio 0.05, the numerical width is 14.6 mV against 14.2 mV from (15).
* At ratio 1, the numerical width (0.253) lies between (2c) (0.200) and
  (15) (0.283).
* Eq. (3) is poor for weak feedback.
* Up to ratio 9, eqs. (24)–(25) agree with the numerical width to within
  about 6 mV. At ratio 9 they reduce exactly to (2a)–(2b).
* The checks also include two negative controls. With beta2 = 0 the width
  collapses to one step, and the weak-feedback check rejects that model.
  A model with VTN perturbed to 0.25 V is rejected by the wide-loop check.

## Reproducing

Commands are run from the repository root:

```
tclsh model/st.tcl --ratio 0.5 --vtn 0.2 --vtp -0.2 --vdd 1 --n 1 --beta1 1   # one point, all methods
tclsh model/st.tcl --table OUTDIR     # OUTDIR/schmitt_table.csv (+ schmitt_table.png if gnuplot is on PATH)
tclsh tests/checks/model_paper.tcl    # checks; exit 1 on any FAIL
```

`schmitt_table.png` plots the hysteresis width against beta2/beta0 for all
methods, on the same axes as the paper's Figs. 3 and 6. Other options are
`--step S` (≤ 1 mV), `--full` (no striding), and `--nn/--np` for separate
slope factors.

Measured run times (Tcl 8.6.16, one core):

| run | time |
|---|---|
| `--table` (25 ratios × 5 methods) | 6.4 s |
| `--table` with `--full` | 6.9 s |
| single `--ratio` point | 0.1–0.5 s |
| `tests/checks/model_paper.tcl` | 14 s |

## 3. sky130 fit

Not yet done.

## 4. Per-cell feedback ratios

Not yet done.
