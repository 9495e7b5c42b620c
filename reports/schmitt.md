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

```
tclsh model/fit.tcl                 # all five corners; tables on stdout, CSV in build/model/fit.csv
tclsh model/fit.tcl --corners tt    # one corner
```

### 3.1 Method

`model/fit.tcl` starts one ngspice process per corner (in parallel, `-j`, default 5)
with `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>` and the kit's
`spinit` as `.spiceinit` in the run folder `build/model/fit_<corner>/`. The corners
are at the Liberty temperatures: tt 25 °C, ss 100 °C, ff −40 °C, sf and fs 25 °C. All
corners use VDD = 1.8 V. Each process does two things:

* **Device sweeps.** The gate is swept from 0 to VDD in 5 mV steps. This is done for
  `nfet_01v8` and `pfet_01v8` at L = 0.15 with W = 0.74 (N stack), 1.12 (P stack),
  0.42 (drawn feedback pair), and also 0.84 and 1.68 (the comparison below).
  * In saturation (VDS = VDD), at source–bulk biases of 0, 0.15, 0.30 and 0.45 V.
  * At VDS = 13 mV (≈ φt/2), with VSB = 0, for the gm/ID cross-check.
* **Transistor-level Schmitt triggers.** Three Fig. 1 circuits: N0 = N1 = 0.74,
  P0 = P1 = 1.12, and N2 = P2 of width W2 = 0.42 / 0.84 / 1.68. There is no keeper.
  All three share one input. The input is a slow triangle, 0 → VDD → 0, 100 µs each
  way. ViH and ViL are the inputs where the output crosses VDD/2; the value is
  interpolated between time points.
  * Why not a DC sweep: ngspice's DC sweep loses convergence at the fold. It then
    falls back to gmin/source stepping and lands on either branch, so the loops it
    gave were wrong (ViH < ViL).
  * Ramps of 10 µs, 100 µs and 1 ms agree within 2 mV. That is the accuracy of the
    ngspice column.

**Extraction: square-law fit in strong inversion.** st.tcl's device law (eq. 16) in
saturation, with the bulk at 0, is I = (β/n)·(VG − VT − n·VS)². So √I against VG is a
straight line:

* its slope is √(β/n);
* it crosses zero at VG = VT + n·VS.

For each VSB, the line is fitted by least squares over the overdrive window
VT + 0.10 … VT + 0.60 V. VT is found by iteration, starting from the tangent at the
steepest point of √I. From the fitted lines:

* **VT** is the intercept at VSB = 0;
* **n** is the slope of the intercepts against VSB;
* **β** = n·slope².

The PMOS is handled the same way in mirrored coordinates (VDD − v).

Why this method and not gm/ID:

* The model *is* a square law. What sets the trip points is the ratio of the
  strong-inversion currents at 0.1–0.7 V of overdrive. At the thresholds the input
  devices have 0.4–0.6 V of overdrive, and N2/P2, with gate at VOH and source on X,
  have more.
* gm/ID (ACM: VT where gm/ID = 0.531 × its maximum at VDS ≈ φt/2, and
  n_sub = 1/(φt·max gm/ID)) describes weak and moderate inversion at low VDS. It
  misses two things that dominate these 0.15 µm devices at the trip points:
  * DIBL: the gm/ID VT of the 0.74 µm NMOS is 0.75 V at VDS = 13 mV, against
    0.60 V in saturation;
  * mobility degradation and velocity saturation.
* The gm/ID values are still printed, as a cross-check.

n is taken from the body effect, because that is the role n plays in eq. 16. N1 and
N2 have their sources on X, far above ground. The n from the body effect (1.17 N,
1.31 P) differs from the subthreshold slope factor (1.45, 1.56) that gm/ID gives.

### 3.2 Fitted parameters (devices of the cells; 0.84 / 1.68 in the program output)

β is the model's β (I_sat = (β/n)(VG − VT)²). β/(W/L) is per square.

| corner | device | VT (V) | n | β (µA/V²) | β/(W/L) (µA/V²) | VT gm/ID (V) | n_sub |
|---|---|---|---|---|---|---|---|
| tt | nfet 0.74/0.15 | 0.6024 | 1.173 | 443.5 | 89.90 | 0.7475 | 1.446 |
| tt | pfet 1.12/0.15 | 0.4856 | 1.314 | 176.2 | 23.59 | 0.6138 | 1.559 |
| tt | nfet 0.42/0.15 | 0.6078 | 1.201 | 251.8 | 89.94 | 0.7471 | 1.379 |
| tt | pfet 0.42/0.15 | 0.6055 | 1.182 | 72.8 | 26.01 | 0.6005 | 1.627 |
| ss | nfet 0.74/0.15 | 0.5856 | 1.190 | 314.4 | 63.74 | 0.7393 | 1.395 |
| ss | pfet 1.12/0.15 | 0.4085 | 1.315 | 135.4 | 18.13 | 0.5559 | 1.654 |
| ss | nfet 0.42/0.15 | 0.6128 | 1.225 | 170.4 | 60.87 | 0.7491 | 1.221 |
| ss | pfet 0.42/0.15 | 0.5263 | 1.198 | 52.7 | 18.82 | 0.5436 | 1.647 |
| ff | nfet 0.74/0.15 | 0.6044 | 1.170 | 648.8 | 131.52 | 0.7534 | 1.533 |
| ff | pfet 1.12/0.15 | 0.5080 | 1.337 | 202.6 | 27.14 | 0.8199 | 1.735 |
| ff | nfet 0.42/0.15 | 0.6004 | 1.190 | 380.8 | 136.00 | 0.7411 | 1.458 |
| ff | pfet 0.42/0.15 | 0.6454 | 1.170 | 94.1 | 33.60 | 0.7463 | 1.797 |
| sf | nfet 0.74/0.15 | 0.5283 | 1.172 | 450.7 | 91.36 | 0.6730 | 1.446 |
| sf | pfet 1.12/0.15 | 0.5867 | 1.312 | 186.4 | 24.96 | 0.6696 | 1.532 |
| sf | nfet 0.42/0.15 | 0.4954 | 1.200 | 260.8 | 93.13 | 0.6354 | 1.379 |
| sf | pfet 0.42/0.15 | 0.7610 | 1.187 | 74.0 | 26.42 | 0.7293 | 1.594 |
| fs | nfet 0.74/0.15 | 0.6768 | 1.174 | 435.5 | 88.28 | 0.8219 | 1.446 |
| fs | pfet 1.12/0.15 | 0.3825 | 1.318 | 162.6 | 21.77 | 0.6181 | 1.806 |
| fs | nfet 0.42/0.15 | 0.7201 | 1.214 | 243.0 | 86.79 | 0.8589 | 1.380 |
| fs | pfet 0.42/0.15 | 0.4477 | 1.185 | 67.4 | 24.07 | 0.5799 | 2.168 |

Features of the fit:

* The 0.42 µm PMOS has a VT 0.12 V higher than the 1.12 µm one (narrow-width
  effect; tt 0.606 against 0.486 V). The 0.42 µm NMOS differs by only 5 mV.
* β per square is about 3.8× larger for the NMOS than for the PMOS. The drawn
  widths (1.12 against 0.74) give the P network only kp = βP0/βN0 = 0.31–0.43.
* The P feedback ratio by fitted β (0.41 at tt) is larger than by drawn W/L (0.375).
  The N ratio equals the drawn one (0.568).

The paper's closed forms assume equal N and P networks. sky130 gives neither equal
strengths nor equal thresholds, so `model/st.tcl` was extended (the paper example and
`tests/checks/model_paper.tcl` are unchanged):

* **Unequal networks.** The parameters `kp` (βP0/βN0), `ratiop` (βP2/βP0),
  `beta1p`, `vtn2` and `vtp2` (feedback-device thresholds) are used by the numerical
  solver.
* **`st::generalnp`.** This solves eqs. (20)–(23), the approximations behind (24),
  numerically with every network's own parameters. For H ≤ 0 (opposing network off)
  it uses the classical N0-versus-N2 condition.
  * With equal networks it reproduces (24)–(25) to 1e-12 below the wide-loop ratio.
  * Above that ratio it gives the exact classical limit: at ratio 20 in the paper
    example, 0.7076 against numerical 0.707 and (24)–(25) 0.695.
* **Classical (2a)/(2b).** These now take the N ratio for ViH and the P ratio for ViL,
  plus the feedback-device thresholds.
* **Keeper.** `keepn`/`keepp`, `vtkn`/`vtkp`, `invn`/`invp` add the keeper, gated by
  the output inverter, to the numerical solver (section 4).
* **CLI.** New options `--kp --ratiop --beta1p --vtn2 --vtp2`. With any of them the
  program also prints `generalnp`.

### 3.3 Model against ngspice (Fig. 1 circuit, no keeper, VDD = 1.8 V)

All values are in mV. Error = model − ngspice. "numerical" is `st::numerical` with
every fitted parameter. The ViW columns of the closed forms are:

* **(20)–(23):** `st::generalnp`;
* **(24)/(25):** the paper's equations, ViH with the N ratio and ViL with the P ratio;
* **classical:** (2a)/(2b) per network;
* **equal networks:** numerical under the paper's assumption (kp = 1, P ratio = N
  ratio, one VT per type).

| corner | W2 | ratio N / P (fitted β) | ngspice ViH / ViL / ViW | numerical ViH / ViL / ViW | numerical error | (20)–(23) ViW (err) | (24)/(25) ViW (err) | classical ViW (err) | equal networks ViW (err) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.42 | 0.568 / 0.413 | 1101.9 / 718.0 / 384.0 | 1125.5 / 769.5 / 356.0 | +23.6 / +51.5 / -28.0 | 344.4 (-39.6) | 365.3 (-18.7) | 361.7 (-22.3) | 414.0 (+30.0) |
| tt | 0.84 | 1.153 / 0.746 | 1188.2 / 655.7 / 532.5 | 1226.5 / 680.5 / 546.0 | +38.3 / +24.8 / +13.5 | 542.3 (+9.8) | 539.1 (+6.7) | 518.8 (-13.7) | 605.0 (+72.5) |
| tt | 1.68 | 2.440 / 1.565 | 1269.2 / 607.9 / 661.3 | 1338.5 / 593.5 / 745.0 | +69.3 / -14.4 / +83.7 | 745.7 (+84.4) | 744.0 (+82.7) | 763.9 (+102.6) | 819.0 (+157.7) |
| ss | 0.42 | 0.542 / 0.389 | 1094.6 / 765.1 / 329.5 | 1108.5 / 800.5 / 308.0 | +13.9 / +35.4 / -21.5 | 296.0 (-33.5) | 325.0 (-4.5) | 277.3 (-52.1) | 375.0 (+45.5) |
| ss | 0.84 | 1.154 / 0.738 | 1200.5 / 688.9 / 511.5 | 1225.5 / 707.5 / 518.0 | +25.0 / +18.6 / +6.5 | 511.7 (+0.1) | 509.0 (-2.5) | 467.3 (-44.2) | 579.0 (+67.5) |
| ss | 1.68 | 2.561 / 1.595 | 1289.6 / 632.8 / 656.8 | 1341.5 / 617.5 / 724.0 | +51.9 / -15.3 / +67.2 | 723.8 (+67.0) | 730.1 (+73.3) | 735.9 (+79.1) | 806.0 (+149.2) |
| ff | 0.42 | 0.587 / 0.464 | 1098.9 / 676.8 / 422.1 | 1131.5 / 745.5 / 386.0 | +32.6 / +68.7 / -36.1 | 373.1 (-49.0) | 392.8 (-29.3) | 412.0 (-10.2) | 430.0 (+7.9) |
| ff | 0.84 | 1.112 / 0.776 | 1176.0 / 628.2 / 547.8 | 1220.5 / 665.5 / 555.0 | +44.5 / +37.3 / +7.2 | 550.3 (+2.4) | 548.4 (+0.6) | 534.8 (-13.0) | 602.0 (+54.2) |
| ff | 1.68 | 2.200 / 1.577 | 1253.6 / 585.2 / 668.3 | 1322.5 / 578.5 / 744.0 | +68.9 / -6.7 / +75.7 | 743.9 (+75.6) | 738.4 (+70.1) | 756.3 (+87.9) | 798.0 (+129.7) |
| sf | 0.42 | 0.579 / 0.397 | 1058.9 / 669.2 / 389.7 | 1098.5 / 715.5 / 383.0 | +39.6 / +46.3 / -6.7 | 374.4 (-15.3) | 376.9 (-12.8) | 415.0 (+25.2) | 427.0 (+37.3) |
| sf | 0.84 | 1.151 / 0.750 | 1135.4 / 597.2 / 538.3 | 1184.5 / 623.5 / 561.0 | +49.1 / +26.3 / +22.7 | 559.9 (+21.7) | 553.3 (+15.0) | 539.6 (+1.4) | 612.0 (+73.7) |
| sf | 1.68 | 2.421 / 1.548 | 1213.0 / 547.6 / 665.5 | 1295.5 / 540.5 / 755.0 | +82.5 / -7.1 / +89.5 | 754.7 (+89.2) | 752.2 (+86.8) | 758.2 (+92.7) | 828.0 (+162.5) |
| fs | 0.42 | 0.558 / 0.415 | 1143.6 / 769.1 / 374.6 | 1153.5 / 823.5 / 330.0 | +9.9 / +54.4 / -44.6 | 316.6 (-57.9) | 352.5 (-22.0) | 301.8 (-72.8) | 402.0 (+27.4) |
| fs | 0.84 | 1.156 / 0.740 | 1240.9 / 714.4 / 526.5 | 1269.5 / 738.5 / 531.0 | +28.6 / +24.1 / +4.5 | 524.0 (-2.5) | 525.5 (-1.0) | 496.0 (-30.5) | 597.0 (+70.5) |
| fs | 1.68 | 2.467 / 1.590 | 1324.7 / 668.2 / 656.5 | 1384.5 / 641.5 / 743.0 | +59.8 / -26.7 / +86.5 | 742.6 (+86.1) | 737.5 (+81.0) | 770.6 (+114.1) | 819.0 (+162.5) |

Errors of the fitted numerical model against ngspice, over all 15 rows:

* **ViH:** +10 to +83 mV, always high.
* **ViL:** −27 to +69 mV.
* **ViW:** −45 to +90 mV. At the drawn W2 = 0.42 it is −7 to −45 mV, that is −2 % to
  −12 % (tt: 356 against 384 mV, −28 mV).

The error grows with the feedback strength. At W2 = 1.68, ViW is +67 to +90 mV
(+10–14 %), because ViH comes out 52–83 mV high. There N2 runs at a large
gate-source voltage (gate ≈ VDD, source X). The square law, fitted up to 0.6 V of
overdrive, then over-estimates its current: the 0.15 µm devices are velocity
saturated. Moving the fit window changes the tt widths by at most 25 mV (tried from
0.05–0.4 V to 0.3–1.0 V), so the gap is the shape of the law, not the window.

Comparison of the methods:

* **(20)–(23) per network** tracks the numerical model within 15 mV, as it should
  with the same device law. Its error against ngspice is in the same range (−58 to
  +89 mV in width).
* **(24)/(25)** are about as good as the numerical model at W2 = 0.42 (width error
  −4 to −29 mV) and within 15 mV at 0.84. Partly, the approximation happens to
  compensate the device-law error.
* **Classical** reaches −73 mV.
* **Equal networks** (the paper's assumption kept) is the worst: +8 to +163 mV. This
  is why the unequal-network extension is needed for sky130.

Run time on an 8-core machine shared with other jobs:

* At load average 12–15: the 5 ngspice processes in parallel take 40 s, plus 18 s of
  Tcl for the model, so 58 s in all.
* At load ≈ 45: 85 s (70 s of ngspice).
* One corner alone takes 13 s.
* A second run gave identical tables.

## 4. Per-cell feedback ratios and hysteresis windows

### 4.1 Drawn ratios (checked)

`tests/checks/window.tcl` reads each ratio from the cell's hand-written schematic and
compares it with this table, to the 3 decimals printed.

**How a cell is recognised as a C-element.** Its schematic has the Schmitt feedback
pair: an NMOS with a channel terminal on VPWR and a PMOS with one on VGND, both gated
by the same node QB. Their other terminals are the stack nodes X and Y. Cells without
such a pair (tap, fill, decap, drcd1_1, mutex_1) are skipped: the check prints
nothing and exits 0.

**The drawn ratio** is taken per device, by drawn W/L:

* N side: (W/L of the feedback NMOS) / (W/L of the stack NMOS on X's rail side);
* P side: likewise for the PMOS at Y.

The rail-side device is the one at X (Y) whose far terminal does not lead to QB
through other stack channels. This is the ratio the cells' schematic headers state.

**What the simulation uses.** `model/window.tcl` ties all data inputs together.
RESET_B/SET_B are held at VDD and RESET/SET at 0. An input that reaches the stack
only through an inverter (lctrl_1's Aout) gets the complementary ramp VDD − Vi.
Parallel devices then add and series devices combine, so the model uses effective
strengths. These differ from the per-device ratio for c2r_1 (reset NMOS in series),
c3_1 (two series devices on the output side) and drcd2_1 (parallel pairs).

| cell | N side β2/β0 (drawn W/L) | P side β2/β0 (drawn W/L) | devices (W/L, µm) |
|---|---|---|---|
| spmuller__c2_1 | 0.568 | 0.375 | N2 0.42/0.15 over N0 0.74/0.15; P2 0.42/0.15 over P0 1.12/0.15 |
| spmuller__c2_2 | 0.500 | 0.339 | N2 0.42 over N0 0.84; P2 0.42 over P0 1.24 |
| spmuller__c2r_1 | 0.568 | 0.375 | as c2_1 (reset NMOS 0.74 in series below N0) |
| spmuller__c3_1 | 0.568 | 0.336 | NF 0.42 over N0 0.74; PF 0.42 over P0 1.25 |
| spmuller__ac2_1 | 0.568 | 0.375 | as c2_1 |
| spmuller__drcd2_1 | 0.568 | 0.336 | N2 0.42 over NT1 (‖ NF1) 0.74; P2 0.42 over PT1 1.25 |
| spmuller__lctrl_1 | 0.568 | 0.375 | as c2_1; its stack input AB = not Aout (inverter NA/PA), so the window is measured with Aout = VDD − Vi |

The full characterisation (section 4.3) was done for c2_1 only. For the other cells
only the check's tt/ss window was measured (section 4.4). Run
`tclsh model/window.tcl <cell>` for all corners and the Monte Carlo.

### 4.2 Minimum window

**Minimum window (checked): 200 mV.** ViW = ViH − ViL must exceed it at every corner,
nominal and Monte Carlo (mean − 4.5 σ).

A self-timed block has no clock edge after which inputs are sampled. Every crossing
of a threshold is an event. The hysteresis must therefore exceed the peak-to-peak
noise that a slowly moving input can carry, or the C-element fires twice. The input
is referred to the receiving cell's rails, so the noise sources are:

* **Supply and ground bounce between driver and receiver.** Both may sit in
  different rows or at different distances from the straps. The usual sign-off
  budget is 5 % of VDD per rail. The driver's and the receiver's rails can move in
  opposite directions, which gives 2 × 5 % = 10 % of VDD peak-to-peak: 160 mV at
  ss (1.6 V), 180 mV at tt and 195 mV at ff (1.95 V).
* **Thermal noise.** On a minimum gate node this is below 1 mV rms (kT/C with a few
  fF). Even many sigma of it are negligible against the bounce.
* **Crosstalk** on a slow edge is the designer's to bound (shielding, slew limits).
  It is not included.

200 mV covers the bounce at the highest supply (195 mV), with a little margin at the
lower ones.

**Rail margins (also checked):** ViL > 5 % VDD and ViH < 95 % VDD. The driving
output sits at a rail statically, and one rail's bounce (5 %) must not keep the cell
from switching. This is the failure the keeper length was changed for (L 1.0 → 1.8):
at cold skewed corners the reset threshold ViL falls towards 0.

`tests/checks/window.tcl <cell>` checks the ratio against 4.1, then ViW > 200 mV and
both rail margins at tt and ss on the extracted netlist. It does not run the Monte
Carlo, to stay fast.

### 4.3 spmuller__c2_1: measured window and model

```
tclsh model/window.tcl spmuller__c2_1        # 11 corners + 200-sample Monte Carlo at tt
tclsh model/window.tcl spmuller__c2_1 --mc 0 --corners "tt ss"   # quick look
tclsh tests/checks/window.tcl spmuller__c2_1 # the check
```

These values are for the cell as committed in 8b5b3af (keeper W 0.42 / L 1.8;
extraction build/spmuller__c2_1/spmuller__c2_1.rc.spice).

**Setup.** Inputs A = B tied. The input is a triangle 0 → VDD → 0, 100 µs each way.
The switching points are those of Q at VDD/2. One ngspice process per corner
simulates three versions in the same sweep:

* the extracted netlist;
* the hand-written schematic;
* the schematic without the keeper (NK, PK).

The same process also runs the model-fit device sweeps for the cell's device sizes,
including the 0.42/1.8 keeper devices. So the model parameters come from the same
corner, temperature and VDD.

Corners:

* tt, ss, ff, and sf/fs at 25 °C, 1.8 V (the Liberty corners);
* the conditions of `tests/checks/simlib.tcl`, under its names: sf_100 and fs_100
  (100 °C, 1.6 V; its `sf`/`fs`), ss_n40, sf_n40 and fs_n40 (−40 °C, 1.6 V), and
  sf_n40_1v95.

**ngspice, mV:**

| corner | T (C) | VDD | extracted ViH / ViL / ViW | schematic ViH / ViL / ViW | schematic without keeper ViH / ViL / ViW |
|---|---|---|---|---|---|
| tt | 25 | 1.8 | 1135.9 / 512.3 / 623.6 | 1137.8 / 533.8 / 604.0 | 1102.5 / 718.8 / 383.7 |
| ss | 100 | 1.6 | 1021.6 / 535.2 / 486.4 | 1022.7 / 545.8 / 476.8 | 994.4 / 682.8 / 311.6 |
| ff | -40 | 1.95 | 1218.8 / 434.7 / 784.1 | 1219.8 / 469.7 / 750.1 | 1175.2 / 743.2 / 431.9 |
| sf | 25 | 1.8 | 1103.9 / 435.4 / 668.5 | 1105.0 / 457.3 / 647.7 | 1059.3 / 670.0 / 389.3 |
| fs | 25 | 1.8 | 1170.7 / 581.9 / 588.8 | 1170.4 / 603.1 / 567.3 | 1143.3 / 769.3 / 374.0 |
| sf_100 | 100 | 1.6 | 995.4 / 486.2 / 509.2 | 997.1 / 499.7 / 497.4 | 966.7 / 645.4 / 321.3 |
| fs_100 | 100 | 1.6 | 1065.6 / 613.4 / 452.2 | 1067.6 / 625.0 / 442.6 | 1047.0 / 744.7 / 302.4 |
| ss_n40 | -40 | 1.6 | 1080.1 / 202.1 / 878.0 | 1081.6 / 222.8 / 858.8 | 995.8 / 576.0 / 419.8 |
| sf_n40 | -40 | 1.6 | 1044.6 / 126.5 / 918.1 | 1046.6 / 150.9 / 895.7 | 960.8 / 533.7 / 427.1 |
| fs_n40 | -40 | 1.6 | 1108.1 / 329.0 / 779.1 | 1108.2 / 350.1 / 758.1 | 1036.9 / 636.8 / 400.1 |
| sf_n40_1v95 | -40 | 1.95 | 1191.4 / 332.4 / 859.0 | 1192.2 / 368.7 / 823.4 | 1128.1 / 680.7 / 447.4 |

**Model, mV.** The model is st.tcl numerical with the fitted parameters. With the
keeper, it includes NK/PK gated through the output inverter. Error = model − ngspice.

| corner | ratio N / P (fitted beta) | model with keeper ViH / ViL / ViW | error vs extracted | model without keeper | error vs schematic without keeper | (20)-(23) without keeper ViW (error) |
|---|---|---|---|---|---|---|
| tt | 0.568 / 0.413 | 1131.5 / 598.5 / 533.0 | -4.4 / +86.2 / -90.6 | 1125.5 / 769.5 / 356.0 | +23.0 / +50.7 / -27.7 | 344.4 (-39.3) |
| ss | 0.538 / 0.382 | 1021.5 / 594.5 / 427.0 | -0.1 / +59.3 / -59.4 | 1016.5 / 716.5 / 300.0 | +22.1 / +33.7 / -11.6 | 291.6 (-20.0) |
| ff | 0.589 / 0.474 | 1206.5 / 561.5 / 645.0 | -12.3 / +126.8 / -139.1 | 1199.5 / 802.5 / 397.0 | +24.3 / +59.3 / -34.9 | 377.2 (-54.8) |
| sf | 0.579 / 0.397 | 1103.5 / 527.5 / 576.0 | -0.4 / +92.1 / -92.5 | 1098.5 / 715.5 / 383.0 | +39.2 / +45.5 / -6.3 | 374.4 (-14.9) |
| fs | 0.558 / 0.415 | 1161.5 / 664.5 / 497.0 | -9.2 / +82.6 / -91.8 | 1153.5 / 823.5 / 330.0 | +10.2 / +54.2 / -44.0 | 316.6 (-57.4) |
| sf_100 | 0.585 / 0.412 | 1002.5 / 554.5 / 448.0 | +7.1 / +68.3 / -61.2 | 997.5 / 678.5 / 319.0 | +30.8 / +33.1 / -2.3 | 308.0 (-13.4) |
| fs_100 | 0.560 / 0.423 | 1062.5 / 685.5 / 377.0 | -3.1 / +72.1 / -75.2 | 1054.5 / 789.5 / 265.0 | +7.5 / +44.8 / -37.4 | 251.7 (-50.7) |
| ss_n40 | 0.559 / 0.360 | 1066.5 / 284.5 / 782.0 | -13.6 / +82.4 / -96.0 | 1063.5 / 554.5 / 509.0 | +67.7 / -21.5 / +89.2 | 508.8 (+89.0) |
| sf_n40 | 0.572 / 0.359 | 1034.5 / 230.5 / 804.0 | -10.1 / +104.0 / -114.1 | 1030.5 / 574.5 / 456.0 | +69.7 / +40.8 / +28.9 | 456.0 (+28.8) |
| fs_n40 | 0.554 / 0.391 | 1083.5 / 436.5 / 647.0 | -24.6 / +107.5 / -132.1 | 1079.5 / 648.5 / 431.0 | +42.6 / +11.7 / +30.9 | 430.1 (+30.0) |
| sf_n40_1v95 | 0.578 / 0.379 | 1184.5 / 455.5 / 729.0 | -6.9 / +123.1 / -130.0 | 1179.5 / 740.5 / 439.0 | +51.4 / +59.8 / -8.4 | 434.6 (-12.8) |

**Monte Carlo** (mismatch only). Section `tt_mm` has `MC_MM_SWITCH = 1`, so every
device instance draws its own AGAUSS VT offset, σ ∝ 1/√(W·L) (subckt parameters of
`sky130_fd_pr__nfet_01v8` / `pfet_01v8` in `continuous/models_fet.spice`).

* 200 copies of the extracted cell run in 10 decks of 20 copies. Each deck shares one
  input source and has seed `.options seed = 1000·seed + batch`. A rerun of a batch
  gives identical values.
* `set rndseed` in `.spiceinit` is ignored by this ngspice (runs differed), hence
  `.options seed`.
* Every copy differs (the per-instance draw was confirmed on single devices too).

Results, mV:

| quantity | nominal | mean | sigma | min | max | mean - 3 sigma | mean - 4.5 sigma |
|---|---|---|---|---|---|---|---|
| ViH | 1135.9 | 1135.4 | 30.0 | 1064.1 | 1225.6 | 1045.5 | 1000.5 |
| ViL | 512.3 | 513.6 | 10.6 | 480.1 | 544.7 | 481.8 | 465.9 |
| ViW | 623.6 | 621.8 | 30.9 | 549.0 | 709.1 | 529.1 | 482.7 |

**Result for c2_1:**

* **Nominal window at every corner:** 452 mV (fs_100) to 918 mV (sf_n40). That is more
  than 2× the 200 mV minimum.
* **Monte Carlo at tt:** mean 621.8 mV, σ 30.9 mV, minimum 549.0 mV over 200 samples;
  mean − 4.5σ = 483 mV. The minimum holds.
* **Rail margins:**
  * The lowest ViL is 126.5 mV at sf_n40 (1.6 V), which is 7.9 % of VDD, against the
    5 % (80 mV) required. That is only 47 mV of margin, at the corner the keeper
    length was changed for. The Monte Carlo at tt has σ(ViL) = 10.6 mV.
  * The highest ViH is 69 % of VDD (fs_n40).
* **Keeper and layout.** The keeper dominates the window. Without it the schematic
  gives 302–447 mV; with it, 443–896 mV. The extracted layout adds another 10–36 mV,
  all of it through a lower ViL (parasitic resistance).

**Model error at the drawn ratio (not hidden):**

* **Fig. 1 part alone** (model without keeper against the schematic without keeper):
  * ViW −2 to −44 mV at every corner except the three at −40 °C / 1.6 V (model
    narrower, up to −12 %);
  * +29 to +89 mV at those three (ss_n40, sf_n40, fs_n40). There ViH comes out 43–70 mV high: the
    square law fitted at 25 °C-like overdrives misses the cold, low-VDD current
    ratio of N2 against N0.
* **Whole cell** (model with keeper against the extracted netlist):
  * ViW −59 to −139 mV, that is 11–18 % too narrow, at every corner;
  * ViH within −25 to +7 mV;
  * ViL +59 to +127 mV too high.
* **Cause of the ViL error.** ViL is a fight of the two-high P stack (P0, P1 at
  1.3–1.6 V of gate drive, velocity saturated) against the 0.42/1.8 keeper NK. The
  square law most likely over-estimates the short P devices at that drive (as it
  over-estimates N2 in section 3.3). The model's stack then wins too early and its
  ViL is too high. The parasitic resistance (10–36 mV of ViL)
  is not in the model at all.
* **Use of the model.** It is good to about ±50 mV for the Fig. 1 part. For the whole
  cell it gives a conservative (low) window, by 60–140 mV. Designing the ratio with
  it errs on the safe side for the minimum-window requirement. It errs on the unsafe
  side for the rail margin of ViL, because it predicts ViL too high, away from the
  rail. The rail margin must therefore be taken from ngspice, as the check does.

**Run times** (8 cores shared with other jobs, load average 55–60 during these runs):

| command | time |
|---|---|
| `tclsh model/window.tcl spmuller__c2_1` (11 corners + MC 200) | ≈ 14 min: corners 4.3 min, MC 9.6 min |
| corners only, `--mc 0` | 4.3 min (one corner alone ≈ 13 s at load ≈ 12) |
| MC, 10 batches of 20, 5 in parallel | 575 s (one batch alone 27 s wall at that load) |
| `--reuse 1` (tables from unchanged results) | 16 s + MC |
| `tests/checks/window.tcl spmuller__c2_1` (tt + ss, extracted only) | 59 s at load 57; ≈ 10 s at load ≈ 12 |
| `tclsh model/fit.tcl` (5 corners) | 58 s at load 12–15 |

### 4.4 Check results of the other C-element cells (extracted netlists of this round)

All values are in mV, from `tests/checks/window.tcl <cell>`. All of these cells pass:
the ratio equals 4.1, ViW > 200 mV, and the rail margins hold.

| cell | tt ViH / ViL / ViW | ss ViH / ViL / ViW |
|---|---|---|
| spmuller__c2_1 | 1134 / 511 / 623 | 1021 / 534 / 487 |
| spmuller__c2_2 | 1134 / 365 / 769 | 1021 / 407 / 614 |
| spmuller__c2r_1 | 1187 / 519 / 668 | 1059 / 538 / 522 |
| spmuller__c3_1 | 1177 / 402 / 775 | 1053 / 445 / 608 |
| spmuller__ac2_1 | 1136 / 511 / 625 | 1021 / 532 / 489 |
| spmuller__drcd2_1 | 1084 / 323 / 761 | 1015 / 380 / 634 |
| spmuller__lctrl_1 | 997 / 324 / 673 | 874 / 422 / 451 |

Notes on these rows:

* The check's c2_1 values differ from section 4.3 by ≤ 2 mV. The check uses a
  maximum step of ramp/250, the report run ramp/1000.
* lctrl_1's ViH is lower than c2_1's. Its AB input is the restored output of NA/PA,
  which switches fully near the inverter threshold while Rin is still rising, so the
  N stack has one fully-on device at the trip.
* c2_2 and lctrl_1 still have the L 1.0 keeper, which gives a lower ViL. The others
  have L 1.8 (c2r_1, ac2_1, c3_1) or their own keeper (drcd2_1: NK L 2, PK L 0.15).

**Warning: c2_2 and lctrl_1 fail at the cold corners.** Both still have the L 1.0
keeper. Measured with `tclsh model/window.tcl <cell> --corners "sf_n40 sf_n40_1v95 ss_n40" --mc 0`
on the extracted netlists:

* **c2_2:**
  * sf_n40: Q never falls, so the cell does not reset;
  * ss_n40: ViL = 52.5 mV (3.3 % of VDD, below the 5 % margin);
  * sf_n40_1v95: ViL = 142 mV.
* **lctrl_1:** there is no complete loop at sf_n40, sf_n40_1v95 or ss_n40.

This is the failure that c2_1's keeper length was changed for (L 1.0 → 1.8). The
check runs only tt and ss, so it does not see it. `tests/checks/sim.tcl` at ss_n40 /
sf_n40 should.

