# Schmitt-trigger hysteresis: DC model

Reference: A. L. da Silva Jr., L. A. P. Melek, C. Galup-Montoro, M. C. Schneider,
"Inadequacy of the classical formulation of the CMOS Schmitt trigger",
*Int. J. Circ. Theor. Appl.*, 2021, doi:10.1002/cta.2992.
Equation numbers below are that paper's numbers.

How each part is produced (run from the repository root; the tables are
pasted from these commands' output):

| section | command |
|---|---|
| 2 | `tclsh model/st.tcl --table OUTDIR` and `tclsh model/st.tcl --far input --table OUTDIR`; checked by `tclsh tests/checks/model_paper.tcl` |
| 3 | `tclsh model/fit.tcl` |
| 4.3 | `tclsh model/window.tcl spmuller__c2_1` |
| 4.4, 4.5 | `tclsh model/window.tcl <cell> --mc 0 --corners "tt ss"`; `tclsh tests/checks/window.tcl <cell>` |

**Two feedback topologies.** The paper's circuit has the feedback pair's far
terminals on the rails (`rail`: N2 from X to VDD, P2 from Y to GND). In a
C-element with split inputs that pair conducts rail to rail in the hold states
where the inputs disagree (54–138 µA at tt, `tests/checks/static.tcl`). The
cells now take the far terminal from the gate input of the stack device next to
QB (`input`): in every hold state the feedback transistor then has equal
voltages at both ends or is off, so no static current, and with the inputs
tied its far terminal is at Vi, so the circuit is still a Schmitt trigger.
`model/st.tcl` models both (`far rail|input`, `farp` for the P side); the
paper example and its checks are the `rail` variant, the cells are `input`.

## 1. Model and solver (`model/st.tcl`)

* **Circuit:** the six-transistor Schmitt trigger. N0 (GND–X) and N1 (X–Vo) are
  driven by Vi. N2 (VDD–X) is driven by Vo. The P side mirrors this:
  P0 (VDD–Y) and P1 (Y–Vo) are driven by Vi, and P2 (Y–GND) by Vo.
  With `--far input` (not in the paper) N2 runs from X to Vi and P2 from Y
  to Vi instead: N2 then lifts X only up to Vi, not to VDD, so it carries
  less current at the same β2 and the loop is narrower; once N2 is
  saturated at the trip its far terminal no longer matters (in the square
  law) and the loop equals the rail variant's.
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
* **Input variant in the closed forms.** Eqs. (3), (15) and (24)–(25) are
  derived for the rail variant and print n/a for `--far input`. The
  classical condition is re-derived (N0 saturated = N2 with X = Vi − VTN,
  but N2's drain at Vi: (Vi − VTN)² = β2[(VDD − VTN2 − Vi + VTN)² −
  q(VDD − VTN2 − Vi)²], solved by bisection), and eqs. (20)–(23)
  (`st::generalnp`) take N2's drain at Vi.
* **DIBL of the feedback device** (`--dibl`, `--diblp`, V/V, default 0):
  N2's threshold is VTN2 + dibl·(VDD − V(far terminal)), i.e. VTN2 is the
  threshold with the drain at VDD, where the fit measures it. It only acts
  in the input variant. See 3.3 for why it is there.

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

**Input variant** (`--far input`, same example; not in the paper), volts:

| beta2/beta0 | rail num ViW | input num ViH | input num ViW | input (20)–(23) ViW | input classical ViH | input classical ViW |
|---|---|---|---|---|---|---|
| 0.05 | 0.0150 | 0.5075 | 0.0150 | 0.0144 | 0.3087 | −0.3825 |
| 0.106 | 0.0310 | 0.5155 | 0.0310 | 0.0308 | 0.3522 | −0.2956 |
| 0.224 | 0.0670 | 0.5335 | 0.0670 | 0.0655 | 0.4095 | −0.1811 |
| 0.368 | 0.1130 | 0.5535 | 0.1070 | 0.1060 | 0.4558 | −0.0883 |
| 1 | 0.2530 | 0.6205 | 0.2410 | 0.2400 | 0.5657 | 0.1314 |
| 2.11 | 0.3810 | 0.6855 | 0.3710 | 0.3702 | 0.6551 | 0.3103 |
| 4.47 | 0.5010 | 0.7495 | 0.4990 | 0.4979 | 0.7381 | 0.4762 |
| 9.46 | 0.6070 | 0.8035 | 0.6070 | 0.6074 | 0.8037 | 0.6074 |
| 20 | 0.7070 | 0.8535 | 0.7070 | 0.7076 | 0.8538 | 0.7076 |

In this example (VT = 0.2 VDD) the input variant is at most 12 mV narrower
(ratio 0.78–1.3); with weak feedback (ratio ≤ 0.22: N2 carries little current
either way) the two agree within 2 mV, and with strong feedback (ratio ≥ 7.4: N2
saturated at the trip) they are equal. At sky130's VT/VDD ≈ 0.33 the difference is larger
(section 3.3).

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
* Input variant (`input_*` checks): eqs. (20)–(23) with the far terminal at
  Vi track the numerical width within 5 mV (measured ≤ 2.1 mV over the 25
  table ratios); above (VEFF/VTP)² the loop equals the rail variant's and
  (2a)/(2b); the width is never larger than the rail variant's and smaller
  somewhere; the loop is symmetric. Negative control: the rail variant's
  results fail the input check (they differ from (20)–(23)-input by up to
  13 mV).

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
| `tests/checks/model_paper.tcl` (with the input-variant checks) | 49 s at load ≈ 40 (31 s CPU) |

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
  * In saturation at VDS = VDD/2, VSB = 0: the threshold shift against VDS = VDD,
    per volt, is the DIBL coefficient (column DIBL below).
  * At VDS = 13 mV (≈ φt/2), with VSB = 0, for the gm/ID cross-check.
* **Transistor-level Schmitt triggers.** Three Fig. 1 circuits: N0 = N1 = 0.74,
  P0 = P1 = 1.12, and N2 = P2 of width W2 = 0.42 / 0.84 / 1.68. There is no keeper.
  Each is simulated twice, with the feedback pair's far terminals on the rails
  (`rail`) and on the input (`input`, the cells' circuit with the inputs tied).
  All six share one input. The input is a slow triangle, 0 → VDD → 0, 100 µs each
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

| corner | device | VT (V) | n | β (µA/V²) | β/(W/L) (µA/V²) | DIBL (mV/V) | VT gm/ID (V) | n_sub |
|---|---|---|---|---|---|---|---|---|
| tt | nfet 0.74/0.15 | 0.6024 | 1.173 | 443.5 | 89.90 | 32.5 | 0.7475 | 1.446 |
| tt | pfet 1.12/0.15 | 0.4856 | 1.314 | 176.2 | 23.59 | 117.2 | 0.6138 | 1.559 |
| tt | nfet 0.42/0.15 | 0.6078 | 1.201 | 251.8 | 89.94 | 32.3 | 0.7471 | 1.379 |
| tt | pfet 0.42/0.15 | 0.6055 | 1.182 | 72.8 | 26.01 | 33.1 | 0.6005 | 1.627 |
| ss | nfet 0.74/0.15 | 0.5856 | 1.190 | 314.4 | 63.74 | 31.4 | 0.7393 | 1.395 |
| ss | pfet 1.12/0.15 | 0.4085 | 1.315 | 135.4 | 18.13 | 85.9 | 0.5559 | 1.654 |
| ss | nfet 0.42/0.15 | 0.6128 | 1.225 | 170.4 | 60.87 | 31.9 | 0.7491 | 1.221 |
| ss | pfet 0.42/0.15 | 0.5263 | 1.198 | 52.7 | 18.82 | 21.0 | 0.5436 | 1.647 |
| ff | nfet 0.74/0.15 | 0.6044 | 1.170 | 648.8 | 131.52 | 34.4 | 0.7534 | 1.533 |
| ff | pfet 1.12/0.15 | 0.5080 | 1.337 | 202.6 | 27.14 | 164.5 | 0.8199 | 1.735 |
| ff | nfet 0.42/0.15 | 0.6004 | 1.190 | 380.8 | 136.00 | 33.8 | 0.7411 | 1.458 |
| ff | pfet 0.42/0.15 | 0.6454 | 1.170 | 94.1 | 33.60 | 50.1 | 0.7463 | 1.797 |
| sf | nfet 0.74/0.15 | 0.5283 | 1.172 | 450.7 | 91.36 | 32.6 | 0.6730 | 1.446 |
| sf | pfet 1.12/0.15 | 0.5867 | 1.312 | 186.4 | 24.96 | 116.4 | 0.6696 | 1.532 |
| sf | nfet 0.42/0.15 | 0.4954 | 1.200 | 260.8 | 93.13 | 33.0 | 0.6354 | 1.379 |
| sf | pfet 0.42/0.15 | 0.7610 | 1.187 | 74.0 | 26.42 | 33.4 | 0.7293 | 1.594 |
| fs | nfet 0.74/0.15 | 0.6768 | 1.174 | 435.5 | 88.28 | 32.5 | 0.8219 | 1.446 |
| fs | pfet 1.12/0.15 | 0.3825 | 1.318 | 162.6 | 21.77 | 118.4 | 0.6181 | 1.806 |
| fs | nfet 0.42/0.15 | 0.7201 | 1.214 | 243.0 | 86.79 | 32.7 | 0.8589 | 1.380 |
| fs | pfet 0.42/0.15 | 0.4477 | 1.185 | 67.4 | 24.07 | 33.1 | 0.5799 | 2.168 |

Features of the fit:

* The 0.42 µm PMOS has a VT 0.12 V higher than the 1.12 µm one (narrow-width
  effect; tt 0.606 against 0.486 V). The 0.42 µm NMOS differs by only 5 mV.
* β per square is about 3.8× larger for the NMOS than for the PMOS. The drawn
  widths (1.12 against 0.74) give the P network only kp = βP0/βN0 = 0.31–0.43.
* The P feedback ratio by fitted β (0.41 at tt) is larger than by drawn W/L (0.375).
  The N ratio equals the drawn one (0.568).
* DIBL (threshold shift per volt of VDS between VDS = VDD/2 and VDD) is 31–34 mV/V
  for the NMOS and the 0.42 µm PMOS at every corner (ff PMOS 0.42: 50, ss: 21);
  the 1.12 µm PMOS shows 86–165 mV/V. Only the feedback devices' value enters the
  model (input variant).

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
* **Input variant.** `far`/`farp` = `input` (`--far`, `--farp`) and the feedback
  devices' DIBL `dibl`/`diblp` (`--dibl`, `--diblp`), see section 1.

### 3.3 Model against ngspice (Fig. 1 circuit, no keeper, VDD = 1.8 V)

All values are in mV. Error = model − ngspice. "numerical" is `st::numerical` with
every fitted parameter. The ViW columns of the closed forms are:

* **(20)–(23):** `st::generalnp`;
* **(24)/(25):** the paper's equations, ViH with the N ratio and ViL with the P ratio;
* **classical:** (2a)/(2b) per network;
* **equal networks:** numerical under the paper's assumption (kp = 1, P ratio = N
  ratio, one VT per type).

| corner | feedback to | W2 | ratio N / P (fitted β) | ngspice ViH / ViL / ViW | numerical ViH / ViL / ViW | numerical error | (20)–(23) ViW (err) | (24)/(25) ViW (err) | classical ViW (err) | equal networks ViW (err) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | rail | 0.42 | 0.568 / 0.413 | 1102.2 / 718.0 / 384.3 | 1125.5 / 769.5 / 356.0 | +23.3 / +51.5 / -28.3 | 344.4 (-39.8) | 365.3 (-18.9) | 361.7 (-22.6) | 414.0 (+29.7) |
| tt | rail | 0.84 | 1.153 / 0.746 | 1187.5 / 654.9 / 532.5 | 1226.5 / 680.5 / 546.0 | +39.0 / +25.6 / +13.5 | 542.3 (+9.8) | 539.1 (+6.6) | 518.8 (-13.7) | 605.0 (+72.5) |
| tt | rail | 1.68 | 2.440 / 1.565 | 1268.8 / 609.4 / 659.4 | 1338.5 / 593.5 / 745.0 | +69.7 / -15.9 / +85.6 | 745.7 (+86.3) | 744.0 (+84.6) | 763.9 (+104.5) | 819.0 (+159.6) |
| tt | input | 0.42 | 0.568 / 0.413 | 1081.3 / 737.3 / 344.0 | 1116.5 / 774.5 / 342.0 | +35.2 / +37.2 / -2.0 | 329.9 (-14.1) | n/a (n/a) | 229.5 (-114.5) | 397.0 (+53.0) |
| tt | input | 0.84 | 1.153 / 0.746 | 1165.2 / 681.2 / 484.1 | 1217.5 / 703.5 / 514.0 | +52.3 / +22.3 / +29.9 | 509.1 (+25.0) | n/a (n/a) | 455.0 (-29.1) | 565.0 (+80.9) |
| tt | input | 1.68 | 2.440 / 1.565 | 1247.0 / 635.5 / 611.5 | 1329.5 / 625.5 / 704.0 | +82.5 / -10.0 / +92.5 | 703.9 (+92.4) | n/a (n/a) | 693.1 (+81.6) | 771.0 (+159.5) |
| ss | rail | 0.42 | 0.542 / 0.389 | 1095.5 / 765.2 / 330.4 | 1108.5 / 800.5 / 308.0 | +13.0 / +35.3 / -22.4 | 296.0 (-34.4) | 325.0 (-5.4) | 277.3 (-53.0) | 375.0 (+44.6) |
| ss | rail | 0.84 | 1.154 / 0.738 | 1201.5 / 689.2 / 512.3 | 1225.5 / 707.5 / 518.0 | +24.0 / +18.3 / +5.7 | 511.7 (-0.6) | 509.0 (-3.3) | 467.3 (-45.0) | 579.0 (+66.7) |
| ss | rail | 1.68 | 2.561 / 1.595 | 1289.4 / 633.4 / 656.0 | 1341.5 / 617.5 / 724.0 | +52.1 / -15.9 / +68.0 | 723.8 (+67.8) | 730.1 (+74.1) | 735.9 (+79.9) | 806.0 (+150.0) |
| ss | input | 0.42 | 0.542 / 0.389 | 1074.4 / 785.9 / 288.5 | 1100.5 / 803.5 / 297.0 | +26.1 / +17.6 / +8.5 | 284.1 (-4.4) | n/a (n/a) | 125.5 (-163.1) | 362.0 (+73.5) |
| ss | input | 0.84 | 1.154 / 0.738 | 1182.9 / 715.2 / 467.7 | 1216.5 / 724.5 / 492.0 | +33.6 / +9.3 / +24.3 | 485.6 (+17.9) | n/a (n/a) | 387.1 (-80.6) | 549.0 (+81.3) |
| ss | input | 1.68 | 2.561 / 1.595 | 1272.5 / 658.2 / 614.3 | 1334.5 / 639.5 / 695.0 | +62.0 / -18.7 / +80.7 | 694.4 (+80.1) | n/a (n/a) | 653.8 (+39.5) | 770.0 (+155.7) |
| ff | rail | 0.42 | 0.587 / 0.464 | 1099.4 / 677.4 / 422.0 | 1131.5 / 745.5 / 386.0 | +32.1 / +68.1 / -36.0 | 373.1 (-48.9) | 392.8 (-29.2) | 412.0 (-10.0) | 430.0 (+8.0) |
| ff | rail | 0.84 | 1.112 / 0.776 | 1174.3 / 629.4 / 544.9 | 1220.5 / 665.5 / 555.0 | +46.2 / +36.1 / +10.1 | 550.3 (+5.4) | 548.4 (+3.5) | 534.8 (-10.1) | 602.0 (+57.1) |
| ff | rail | 1.68 | 2.200 / 1.577 | 1253.7 / 585.3 / 668.3 | 1322.5 / 578.5 / 744.0 | +68.8 / -6.8 / +75.7 | 743.9 (+75.6) | 738.4 (+70.1) | 756.3 (+87.9) | 798.0 (+129.7) |
| ff | input | 0.42 | 0.587 / 0.464 | 1072.9 / 696.6 / 376.3 | 1122.5 / 753.5 / 369.0 | +49.6 / +56.9 / -7.3 | 355.3 (-21.1) | n/a (n/a) | 264.0 (-112.4) | 409.0 (+32.7) |
| ff | input | 0.84 | 1.112 / 0.776 | 1148.6 / 657.4 / 491.2 | 1210.5 / 696.5 / 514.0 | +61.9 / +39.1 / +22.8 | 508.6 (+17.4) | n/a (n/a) | 457.5 (-33.7) | 549.0 (+57.8) |
| ff | input | 1.68 | 2.200 / 1.577 | 1226.2 / 618.5 / 607.6 | 1313.5 / 628.5 / 685.0 | +87.3 / +10.0 / +77.4 | 685.2 (+77.6) | n/a (n/a) | 673.8 (+66.1) | 730.0 (+122.4) |
| sf | rail | 0.42 | 0.579 / 0.397 | 1060.1 / 669.2 / 390.9 | 1098.5 / 715.5 / 383.0 | +38.4 / +46.3 / -7.9 | 374.4 (-16.5) | 376.9 (-14.0) | 415.0 (+24.1) | 427.0 (+36.1) |
| sf | rail | 0.84 | 1.151 / 0.750 | 1135.6 / 595.9 / 539.7 | 1184.5 / 623.5 / 561.0 | +48.9 / +27.6 / +21.3 | 559.9 (+20.3) | 553.3 (+13.6) | 539.6 (-0.1) | 612.0 (+72.3) |
| sf | rail | 1.68 | 2.421 / 1.548 | 1213.2 / 547.0 / 666.3 | 1295.5 / 540.5 / 755.0 | +82.3 / -6.5 / +88.7 | 754.7 (+88.4) | 752.2 (+86.0) | 758.2 (+91.9) | 828.0 (+161.7) |
| sf | input | 0.42 | 0.579 / 0.397 | 1035.2 / 684.0 / 351.2 | 1088.5 / 720.5 / 368.0 | +53.3 / +36.5 / +16.8 | 359.8 (+8.6) | n/a (n/a) | 245.3 (-105.9) | 411.0 (+59.8) |
| sf | input | 0.84 | 1.151 / 0.750 | 1109.6 / 619.3 / 490.3 | 1174.5 / 644.5 / 530.0 | +64.9 / +25.2 / +39.7 | 528.7 (+38.4) | n/a (n/a) | 479.0 (-11.3) | 575.0 (+84.7) |
| sf | input | 1.68 | 2.421 / 1.548 | 1187.7 / 571.8 / 616.0 | 1285.5 / 567.5 / 718.0 | +97.8 / -4.3 / +102.0 | 717.5 (+101.6) | n/a (n/a) | 702.7 (+86.7) | 781.0 (+165.0) |
| fs | rail | 0.42 | 0.558 / 0.415 | 1143.5 / 769.0 / 374.5 | 1153.5 / 823.5 / 330.0 | +10.0 / +54.5 / -44.5 | 316.6 (-57.8) | 352.5 (-22.0) | 301.8 (-72.7) | 402.0 (+27.5) |
| fs | rail | 0.84 | 1.156 / 0.740 | 1241.0 / 714.7 / 526.2 | 1269.5 / 738.5 / 531.0 | +28.5 / +23.8 / +4.8 | 524.0 (-2.2) | 525.5 (-0.7) | 496.0 (-30.2) | 597.0 (+70.8) |
| fs | rail | 1.68 | 2.467 / 1.590 | 1324.6 / 668.1 / 656.5 | 1384.5 / 641.5 / 743.0 | +59.9 / -26.6 / +86.5 | 742.6 (+86.1) | 737.5 (+81.0) | 770.6 (+114.1) | 819.0 (+162.5) |
| fs | input | 0.42 | 0.558 / 0.415 | 1125.6 / 795.7 / 329.9 | 1145.5 / 829.5 / 316.0 | +19.9 / +33.8 / -13.9 | 302.0 (-27.9) | n/a (n/a) | 172.2 (-157.7) | 385.0 (+55.1) |
| fs | input | 0.84 | 1.156 / 0.740 | 1220.5 / 744.6 / 475.9 | 1260.5 / 764.5 / 496.0 | +40.0 / +19.9 / +20.1 | 489.0 (+13.1) | n/a (n/a) | 402.7 (-73.1) | 556.0 (+80.1) |
| fs | input | 1.68 | 2.467 / 1.590 | 1306.7 / 698.9 / 607.8 | 1377.5 / 684.5 / 693.0 | +70.8 / -14.4 / +85.2 | 692.2 (+84.4) | n/a (n/a) | 662.9 (+55.1) | 768.0 (+160.2) |

The ngspice loops of the rail rows moved by up to 4 mV against the previous
run of this table (same devices; the deck now also holds the three input-variant
circuits, which changes the transient's time steps).

**Rail variant** (15 rows), errors of the fitted numerical model against ngspice:

* **ViH:** +10 to +82 mV, always high.
* **ViL:** −27 to +68 mV.
* **ViW:** −45 to +89 mV. At the drawn W2 = 0.42 it is −8 to −45 mV, that is −2 % to
  −12 % (tt: 356 against 384 mV, −28 mV).

**Input variant** (15 rows, the cells' circuit):

* ngspice: the input variant's loop is narrower than the rail variant's at every
  corner and width, by 40–46 mV at W2 = 0.42 (tt 344 against 384 mV), 45–54 mV
  at 0.84 and 42–61 mV at 1.68; ViH drops by 17–28 mV and ViL rises by 15–33 mV.
* **Model:** ViH +20 to +98 mV (always high), ViL −19 to +57 mV, ViW −14 to
  +102 mV; at W2 = 0.42 ViW −14 to +17 mV (tt 342 against 344 mV).
* **Why DIBL is in the model.** In the square law N2 is saturated at the trip
  (its pinch-off (VOH − VTN2)/n ≈ 1.0 V lies below Vi ≈ 1.1 V), so with DIBL = 0
  the input variant's model loop was *identical* to the rail variant's, while
  ngspice shows it ≈ 40 mV narrower: the real N2 carries less current with its
  drain at Vi than at VDD. With the fitted DIBL (32 mV/V: N2's threshold rises by
  ≈ 22 mV at Vi = 1.1 V) the model's ViH drops by 9 mV and its width by 14 mV;
  without it the W2 = 0.42 width errors were +0 to +31 mV and the ViH errors
  +28 to +63 mV. The DIBL term recovers about a third of the measured
  difference (35–40 %); the rest is the output conductance in saturation, which the
  square law does not have.

The error grows with the feedback strength. At W2 = 1.68, ViW is +68 to +89 mV
(rail) and +77 to +102 mV (input), because ViH comes out 52–98 mV high. There N2
runs at a large gate-source voltage (gate ≈ VDD, source X). The square law, fitted
up to 0.6 V of overdrive, then over-estimates its current: the 0.15 µm devices are
velocity saturated. Moving the fit window changes the tt widths by at most 25 mV
(tried from 0.05–0.4 V to 0.3–1.0 V, rail variant), so the gap is the shape of the
law, not the window.

Comparison of the methods (rail variant unless stated):

* **(20)–(23) per network** tracks the numerical model within 15 mV, as it should
  with the same device law. Its error against ngspice is in the same range (−58 to
  +102 mV in width, both variants).
* **(24)/(25)** are about as good as the numerical model at W2 = 0.42 (width error
  −5 to −29 mV) and within 15 mV at 0.84. Partly, the approximation happens to
  compensate the device-law error. They do not exist for the input variant.
* **Classical** reaches −73 mV (rail); for the input variant it is useless at the
  drawn width (−106 to −163 mV at W2 = 0.42): it assumes N1 at the edge of
  conduction, far from the real trip.
* **Equal networks** (the paper's assumption kept) is the worst: +8 to +165 mV
  (both variants). This is why the unequal-network extension is needed for sky130.

Run time on an 8-core machine shared with other jobs:

* With both variants (6 circuits per corner), at load average ≈ 40: 437 s, of which
  410 s ngspice (5 processes in parallel).
* Earlier, rail variant only: 58 s at load 12–15, 85 s at load ≈ 45.

## 4. Per-cell feedback ratios and hysteresis windows

### 4.1 Drawn ratios (checked)

`tests/checks/window.tcl` reads each ratio from the cell's hand-written schematic and
compares it with this table, to the 3 decimals printed.

**How a cell is recognised as a C-element.** Its schematic has the Schmitt feedback
pair: an NMOS and a PMOS gated by the same node QB, from the stack nodes X (NMOS)
and Y (PMOS) to a far terminal that is either

* the rail, VPWR for the NMOS and VGND for the PMOS (`rail`, the paper's circuit), or
* the gate input of the stack device of the same type that connects X (Y) to QB
  (`input`, the cells' circuit since the static-current fix; X must be the node
  directly between that device and the rest of the stack), or
* a node that one device of the other type connects to the same rail (`fed`: the
  redrawn c2_1's FN, fed from VPWR through PF, and FP, fed from VGND through NF,
  both gated by AN = !A; modelled as `rail`: the feed is on at the trip it widens).

The keeper is every device gated by the output inverter's output (the redrawn c2_1's
conditional keeper has devices on X and Y as well as on QB).

Each side is recognised on its own (`window::fbcands` in `model/window.tcl`), and the
model is run with the topology found (`far`, `farp`). Cells without such a pair
(tap, fill, decap, drcd1_1, mutex_1) are skipped: the check prints nothing and exits 0.
On the schematics before the fix (copies of the committed ones) the new reading gives
the same QB, X, Y, ratios and effective strengths as the old one for every cell.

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

| cell | N side β2/β0 (drawn W/L) | P side β2/β0 (drawn W/L) | devices (W/L, µm) | feedback far terminal N / P (schematics of this round) |
|---|---|---|---|---|
| spmuller__c2_1 | 1.135 | 0.375 | N2 0.84/0.15 over N0 0.74/0.15; P2 0.42/0.15 over P0 1.12/0.15 (redrawn, issue 26: section 4.8) | FN / FP (fed: from VPWR through PF, from VGND through NF, both gated by AN = !A) |
| spmuller__c2_2 | 0.500 | 0.339 | N2 0.42 over N0 0.84; P2 0.42 over P0 1.24 | A / A (input) |
| spmuller__c2r_1 | 1.351 | 0.375 | N2 1.00/0.15 over N0 0.74/0.15 (reset NMOS NR 1.00 below the whole pull-down network); P2 0.42 over P0 1.12 (redrawn, issue 26: section 4.9) | FN / FP (fed, as c2_1) |
| spmuller__c3_1 | 0.568 | 0.336 | NF 0.42 over N1 0.74 (X = n2: top device N2 gate C, two devices below); PF 0.42 over P1 1.25 | C / C (input) |
| spmuller__ac2_1 | 0.568 | 0.375 | as c2_1 | P / M (input) |
| spmuller__drcd2_1 | 0.568 | 0.336 | N2 0.42 over NT1 (‖ NF1) 0.74; P2 0.42 over PT1 1.25 | VPWR / VGND (rail: not yet converted when measured) |
| spmuller__lctrl_1 | 0.568 | 0.375 | as c2_1; its stack input AB = not Aout (inverter NA/PA), so the window is measured with Aout = VDD − Vi | Rin / Rin (input) |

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

These values are for the cell with the static-current fix (feedback N2 from X to
A, P2 from Y to A; keeper W 0.42 / L 1.8), extraction
build/spmuller__c2_1/spmuller__c2_1.rc.spice of 2026-12-16 05:25, measured
05:35–05:37 (90 s at load ≈ 20). The model runs with the topology read from the
schematic (`far input`) and the feedback devices' fitted DIBL.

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
| tt | 25 | 1.8 | 1114.4 / 516.7 / 597.7 | 1114.9 / 538.4 / 576.5 | 1081.5 / 737.3 / 344.2 |
| ss | 100 | 1.6 | 1005.9 / 538.5 / 467.4 | 1005.6 / 550.1 / 455.4 | 977.9 / 699.7 / 278.1 |
| ff | -40 | 1.95 | 1185.0 / 440.2 / 744.8 | 1185.0 / 476.7 / 708.3 | 1144.8 / 767.0 / 377.8 |
| sf | 25 | 1.8 | 1077.6 / 438.0 / 639.6 | 1078.2 / 459.9 / 618.3 | 1035.9 / 684.1 / 351.9 |
| fs | 25 | 1.8 | 1150.3 / 590.5 / 559.8 | 1150.3 / 609.8 / 540.5 | 1125.9 / 795.0 / 331.0 |
| sf_100 | 100 | 1.6 | 974.9 / 489.1 / 485.8 | 975.6 / 503.2 / 472.4 | 947.1 / 659.2 / 287.9 |
| fs_100 | 100 | 1.6 | 1051.5 / 625.1 / 426.4 | 1052.7 / 637.9 / 414.8 | 1032.4 / 777.4 / 255.0 |
| ss_n40 | -40 | 1.6 | 1066.6 / 201.9 / 864.6 | 1066.2 / 222.8 / 843.4 | 979.4 / 583.8 / 395.6 |
| sf_n40 | -40 | 1.6 | 1027.2 / 125.3 / 901.9 | 1028.0 / 150.6 / 877.4 | 939.6 / 542.6 / 397.1 |
| fs_n40 | -40 | 1.6 | 1093.9 / 328.9 / 764.9 | 1095.3 / 351.6 / 743.7 | 1023.4 / 649.3 / 374.1 |
| sf_n40_1v95 | -40 | 1.95 | 1162.7 / 333.1 / 829.6 | 1162.6 / 369.5 / 793.1 | 1098.9 / 696.1 / 402.7 |

**Model, mV.** The model is st.tcl numerical with the fitted parameters. With the
keeper, it includes NK/PK gated through the output inverter. Error = model − ngspice.

| corner | ratio N / P (fitted beta) | model with keeper ViH / ViL / ViW | error vs extracted | model without keeper | error vs schematic without keeper | (20)-(23) without keeper ViW (error) |
|---|---|---|---|---|---|---|
| tt | 0.568 / 0.413 | 1123.5 / 601.5 / 522.0 | +9.1 / +84.8 / -75.7 | 1116.5 / 774.5 / 342.0 | +35.0 / +37.2 / -2.2 | 329.9 (-14.3) |
| ss | 0.538 / 0.382 | 1014.5 / 595.5 / 419.0 | +8.6 / +57.0 / -48.4 | 1008.5 / 719.5 / 289.0 | +30.6 / +19.8 / +10.9 | 280.3 (+2.1) |
| ff | 0.589 / 0.474 | 1196.5 / 565.5 / 631.0 | +11.5 / +125.3 / -113.8 | 1189.5 / 810.5 / 379.0 | +44.7 / +43.5 / +1.2 | 359.3 (-18.6) |
| sf | 0.579 / 0.397 | 1093.5 / 528.5 / 565.0 | +15.9 / +90.5 / -74.6 | 1088.5 / 720.5 / 368.0 | +52.6 / +36.4 / +16.1 | 359.8 (+7.9) |
| fs | 0.558 / 0.415 | 1153.5 / 668.5 / 485.0 | +3.2 / +78.0 / -74.8 | 1145.5 / 829.5 / 316.0 | +19.6 / +34.5 / -15.0 | 302.0 (-29.0) |
| sf_100 | 0.585 / 0.412 | 994.5 / 553.5 / 441.0 | +19.6 / +64.4 / -44.8 | 989.5 / 682.5 / 307.0 | +42.4 / +23.3 / +19.1 | 295.5 (+7.6) |
| fs_100 | 0.560 / 0.423 | 1055.5 / 689.5 / 366.0 | +4.0 / +64.4 / -60.4 | 1047.5 / 796.5 / 251.0 | +15.1 / +19.1 / -4.0 | 237.8 (-17.2) |
| ss_n40 | 0.559 / 0.360 | 1058.5 / 284.5 / 774.0 | -8.1 / +82.6 / -90.6 | 1054.5 / 558.5 / 496.0 | +75.1 / -25.3 / +100.4 | 496.5 (+100.9) |
| sf_n40 | 0.572 / 0.359 | 1025.5 / 230.5 / 795.0 | -1.7 / +105.2 / -106.9 | 1021.5 / 581.5 / 440.0 | +81.9 / +38.9 / +42.9 | 440.2 (+43.2) |
| fs_n40 | 0.554 / 0.391 | 1075.5 / 437.5 / 638.0 | -18.4 / +108.6 / -126.9 | 1071.5 / 656.5 / 415.0 | +48.1 / +7.2 / +40.9 | 414.0 (+39.9) |
| sf_n40_1v95 | 0.578 / 0.379 | 1174.5 / 456.5 / 718.0 | +11.8 / +123.4 / -111.6 | 1169.5 / 745.5 / 424.0 | +70.6 / +49.4 / +21.3 | 419.0 (+16.2) |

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
| ViH | 1114.4 | 1113.4 | 30.4 | 1040.6 | 1206.5 | 1022.3 | 976.8 |
| ViL | 516.7 | 518.1 | 10.5 | 488.4 | 548.4 | 486.6 | 470.9 |
| ViW | 597.7 | 595.3 | 31.3 | 517.2 | 682.4 | 501.3 | 454.3 |

**Result for c2_1 (input variant):**

* **Nominal window at every corner:** 426 mV (fs_100) to 902 mV (sf_n40), more than
  2× the 200 mV minimum. Against the rail variant before the fix (same corners,
  section 4.3 of the previous report: 452–918 mV) the window is 13–39 mV narrower,
  mostly through ViH (−13 to −34 mV; ViL −1 to +12 mV, set by the keeper).
* **Monte Carlo at tt:** mean 595.3 mV, σ 31.3 mV, minimum 517.2 mV over 200 samples;
  mean − 4.5σ = 454 mV. The minimum holds.
* **Rail margins:**
  * The lowest ViL is 125.3 mV at sf_n40 (1.6 V), 7.8 % of VDD, against the 5 %
    (80 mV) required: 45 mV of margin. σ(ViL) in the tt Monte Carlo is 10.5 mV.
  * The highest ViH is 68 % of VDD (fs_n40).
* **Keeper and layout.** The keeper dominates the window. Without it the schematic
  gives 255–403 mV; with it, 415–877 mV. The extracted layout adds 12–37 mV, through
  a lower ViL.

**Model error (input variant with DIBL, not hidden):**

* **Fig. 1 part alone** (model without keeper against the schematic without keeper):
  ViW −15 to +21 mV at every corner except the three at −40 °C / 1.6 V, +41 to
  +100 mV there (ss_n40 +100 mV: there ViH is 75 mV high; the square law fitted at the
  corner misses the cold, low-VDD current ratio of N2 against N0, as before the
  fix). ViH is always high (+15 to +82 mV).
* **Whole cell** (model with keeper against the extracted netlist): ViW −45 to
  −127 mV, i.e. 9–17 % too narrow at every corner; ViH within −18 to +20 mV; ViL
  +57 to +125 mV too high.
* **Cause of the ViL error.** ViL is a fight of the two-high P stack (P0, P1 at
  1.3–1.6 V of gate drive, velocity saturated) against the 0.42/1.8 keeper NK. The
  square law most likely over-estimates the short P devices at that drive (as it
  over-estimates N2 in section 3.3). The model's stack then wins too early and its
  ViL is too high. The parasitic resistance (12–37 mV of ViL) is not in the model.
* **Use of the model.** As before the fix: good to about ±50 mV (ViW) for the
  Fig. 1 part at 25–100 °C, a conservative (low) window for the whole cell, and
  an optimistic ViL for the rail margin, which must therefore come from ngspice,
  as the check does.

**Run times** (8 cores shared with other jobs; before the fix at load average 55–60,
after it at load ≈ 20–40):

| command | time |
|---|---|
| `tclsh model/window.tcl spmuller__c2_1` (11 corners + MC 200) | ≈ 14 min: corners 4.3 min, MC 9.6 min |
| corners only, `--mc 0` | 4.3 min (one corner alone ≈ 13 s at load ≈ 12) |
| MC, 10 batches of 20, 5 in parallel | 575 s (one batch alone 27 s wall at that load) |
| `--reuse 1` (tables from unchanged results) | 16 s + MC |
| `tests/checks/window.tcl spmuller__c2_1` (tt + ss, extracted only) | 59 s at load 57; ≈ 10 s at load ≈ 12 |
| `tclsh model/fit.tcl` (5 corners) | 58 s at load 12–15 (rail only); 437 s at load ≈ 40 with both variants |
| `tclsh model/window.tcl spmuller__c2_1 -j 4` after the fix (11 corners + MC 200) | 90 s: corners 34 s, MC 56 s |

### 4.4 Check results after the static-current fix (extracted netlists of 2026-12-16)

`tclsh tests/checks/window.tcl <cell>`, run 06:02–06:11 on the netlists then in
`build/` (others were redrawing the cells at the same time: ac2_1 05:10, c2_1 05:25,
c2_2 05:08, c2r_1 05:14, c3_1 05:29, drcd2_1 05:57, lctrl_1 05:31). All pass: the
ratio equals 4.1, ViW > 200 mV, and the rail margins hold. mV:

| cell | feedback far terminal N / P | tt ViH / ViL / ViW | ss ViH / ViL / ViW | before the fix (rail): tt ViW / ss ViW |
|---|---|---|---|---|
| spmuller__c2_1 | A / A | 1114 / 518 / 596 | 1005 / 538 / 467 | 623 / 487 |
| spmuller__c2_2 | A / A | 1105 / 526 / 580 | 995 / 541 / 455 | 769 / 614 |
| spmuller__c2r_1 | A / A | 1162 / 524 / 639 | 1041 / 539 / 501 | 668 / 522 |
| spmuller__c3_1 | C / C | 1199 / 468 / 731 | 1070 / 493 / 577 | 775 / 608 |
| spmuller__ac2_1 | P / M | 1113 / 515 / 598 | 1005 / 538 / 467 | 625 / 489 |
| spmuller__drcd2_1 | node m / F1 | 1048 / 540 / 508 | 1007 / 523 / 484 | 761 / 634 |
| spmuller__lctrl_1 | Rin / Rin | 987 / 584 / 403 | 861 / 627 / 234 | 673 / 451 |

Notes:

* The static current is gone in every C-element: `tclsh tests/checks/static.tcl <cell>
  tt|ss` passes for all seven (max 0.3–1.2 nA at tt, 1.9–7.2 nA at ss), where the
  netlists before the fix drew 45–144 µA (tt) in the hold states with split inputs.
* c2_2 (keeper L 1.0 → 1.6) and lctrl_1 (NK L 1.0 → 1.8) also got longer keepers in
  this round, which raises ViL; most of their window change is that, not the
  feedback topology.
* **lctrl_1 at ss: 234 mV, 34 mV above the 200 mV minimum** (673 / 451 mV before). Its
  stack's bottom input AB is the restored output of NA/PA, which switches fully near
  the inverter threshold; without the keeper its loop is only 42 mV (tt) / 30 mV
  (ss) wide (`model/window.tcl`), so the keeper alone holds the window. The Monte
  Carlo was not run for it; at the σ(ViW) of c2_1 (31 mV) mean − 4.5σ would be
  below 200 mV. Open.
* drcd2_1's N-side feedback goes to a node m (pulled up from VPWR through NMOS pass
  devices gated by T0 and F0), not to an input; `model/window.tcl` recognises it as
  `node` and models it as `input` (m sits about a threshold below Vi), see 4.5.
* The cold-corner warning of the previous round (c2_2 and lctrl_1 with the L 1.0
  keeper) is not re-measured here.

### 4.5 Model against the extracted netlists, per cell (tt, ss)

`tclsh model/window.tcl <cell> --mc 0 --corners "tt ss" -j 2`, same netlists as 4.4.
The model runs with the topology read from the schematic and the feedback devices'
fitted DIBL. mV; error = model − ngspice.

| cell | corner | ratio N / P (fitted β, effective) | model with keeper ViH / ViL / ViW | error vs extracted | model without keeper: error vs schematic without keeper |
|---|---|---|---|---|---|
| spmuller__ac2_1 | tt | 0.568 / 0.413 | 1123.5 / 601.5 / 522.0 | +9.7 / +84.7 / -74.9 | +35.3 / +37.2 / -1.8 |
| spmuller__ac2_1 | ss | 0.538 / 0.382 | 1014.5 / 595.5 / 419.0 | +10.5 / +56.3 / -45.8 | +29.2 / +19.7 / +9.4 |
| spmuller__c2_1 | tt | 0.568 / 0.413 | 1123.5 / 601.5 / 522.0 | +9.1 / +84.8 / -75.7 | +35.0 / +37.2 / -2.2 |
| spmuller__c2_1 | ss | 0.538 / 0.382 | 1014.5 / 595.5 / 419.0 | +8.6 / +57.0 / -48.4 | +30.6 / +19.8 / +10.9 |
| spmuller__c2_2 | tt | 0.492 / 0.369 | 1104.5 / 595.5 / 509.0 | +2.2 / +72.3 / -70.1 | +34.4 / +35.3 / -0.9 |
| spmuller__c2_2 | ss | 0.466 / 0.340 | 998.5 / 587.5 / 411.0 | +4.0 / +48.0 / -44.0 | +26.4 / +20.9 / +5.5 |
| spmuller__c2r_1 | tt | 1.136 / 0.413 | 1220.5 / 601.5 / 619.0 | +58.0 / +77.9 / -20.0 | +94.9 / +56.3 / +38.6 |
| spmuller__c2r_1 | ss | 1.076 / 0.382 | 1093.5 / 595.5 / 498.0 | +53.2 / +53.3 / -0.1 | +83.3 / +32.7 / +50.6 |
| spmuller__c3_1 | tt | 1.136 / 0.731 | 1217.5 / 562.5 / 655.0 | +19.4 / +90.7 / -71.4 | +65.6 / +47.1 / +18.5 |
| spmuller__c3_1 | ss | 1.076 / 0.674 | 1090.5 / 562.5 / 528.0 | +20.5 / +67.2 / -46.6 | +57.6 / +13.1 / +44.5 |
| spmuller__drcd2_1 | tt | 0.284 / 1.096 | 1088.5 / n/a / n/a | +40.0 / n/a / n/a | +226.8 / +36.8 / +189.9 |
| spmuller__drcd2_1 | ss | 0.269 / 1.011 | 1012.5 / n/a / n/a | +7.0 / n/a / n/a | +186.1 / +16.5 / +169.6 |
| spmuller__lctrl_1 | tt | 0.568 / 0.413 | 1129.5 / 601.5 / 528.0 | +143.1 / +14.8 / +128.3 | +151.0 / -148.7 / +299.7 |
| spmuller__lctrl_1 | ss | 0.538 / 0.382 | 1020.5 / 595.5 / 425.0 | +160.2 / -30.1 / +190.3 | +198.1 / -61.3 / +259.4 |

* **Two-high stacks (c2_1, c2_2, ac2_1):** whole cell ViW −44 to −76 mV (model
  narrower), ViH within +2 to +11 mV, ViL +48 to +85 mV high (the P-stack/keeper
  fight of 4.3). Fig. 1 part alone: ViW −2 to +11 mV.
* **Three-high stacks (c2r_1, c3_1):** ViH +19 to +58 mV high; whole-cell ViW
  −0.1 to −71 mV; Fig. 1 part +19 to +51 mV.
* **drcd2_1:** not modelled. The P side's rail-side path is three series devices
  (effective ratio 1.1), the model with keeper finds no ViL (it does not switch back),
  and without keeper it is +170 to +190 mV too wide; its N side far terminal is only
  approximated (`node`).
* **lctrl_1:** not modelled: +128 / +190 mV in width, because the model drives AB
  with the ramp while the cell's AB is a restored inverter output.

### 4.6 Every C-element: corners and Monte Carlo (extracted netlists of 2026-12-16)

`tclsh model/window.tcl <cell> -j 3` (11 corners of 4.3 + 200-sample mismatch Monte
Carlo at tt, seed 1), run 06:37–07:03, two cells at a time, load average 13–24 on
8 cores; 383–641 s per cell. Netlists: `build/<cell>/<cell>.rc.spice` from the
.mag files of 06:33. They were regenerated at 06:48 during the runs (views.tcl now
sorts the coupling capacitors; same .mag, same circuit), so c2_2 and c3_1 ran on the
06:33 files, drcd2_1 and lctrl_1 on the 06:48 ones, ac2_1 and c2r_1 partly on each.
c2_1 is in 4.3. ViW in mV, extracted netlist; pass = ViW > 200 mV at every corner and
Monte Carlo mean − 4.5σ > 200 mV (4.2).

| cell | min ViW over 11 corners (corner) | MC mean | MC σ | MC min | mean − 4.5σ | 200 mV minimum |
|---|---|---|---|---|---|---|
| spmuller__c2_2 | 411.5 (fs_100) | 579.0 | 29.1 | 490.8 | 448.1 | pass |
| spmuller__c3_1 | 537.5 (fs_100) | 728.0 | 36.7 | 622.3 | 562.8 | pass |
| spmuller__ac2_1 | 427.7 (fs_100) | 596.6 | 34.8 | 515.1 | 440.0 | pass |
| spmuller__c2r_1 | 454.8 (fs_100) | 640.8 | 39.8 | 548.3 | 461.7 | pass |
| spmuller__drcd2_1 | 377.6 (sf_100) | 445.3 | 21.7 | 390.2 | 347.8 | pass |
| spmuller__lctrl_1 | 230.8 (fs_100) | 400.4 | 23.6 | 338.9 | 294.2 | pass |

* lctrl_1 is the narrowest: 230.8 mV at fs_100 and 234.2 mV at ss, 31–34 mV above the
  minimum. Its Monte Carlo, not run in 4.4, is at tt only (σ 23.6 mV); no Monte
  Carlo was run at fs_100 or ss.
* **Rail margin (4.2, not part of the table): c3_1 fails at sf_n40**, ViL = 78.9 mV
  at 1.6 V (4.9 % of VDD, < 80 mV). The lowest ViL of the others is 124.0 mV
  (ac2_1) to 137.7 mV (lctrl_1), all at sf_n40; drcd2_1's is 472.0 mV. The highest ViH
  is ≤ 71.7 % of VDD in every cell (fs_n40, lctrl_1 sf_n40).
  `tests/checks/window.tcl` checks tt and ss only, so it does not see this.

### 4.7 c2_1 and drcd2_1 after their met1 changes (2026-12-16, third session)

Both cells had met1 moved for router access (c2_1: A's strap 0.10 um higher;
drcd2_1: DB track 0.05 um lower, T0 strip taller); devices and ratios
unchanged. Re-measured on the new extracted netlists with
`taskset -c 2-7 tclsh model/window.tcl <cell> -j 3` (11 corners + 200-sample
MC at tt_mm), ViW in mV:

| cell | min ViW over 11 corners (corner) | MC mean | MC σ | MC min | mean − 4.5σ | 200 mV minimum |
|---|---|---|---|---|---|---|
| spmuller__c2_1 | 427.6 (fs_100) | 595.0 | 31.3 | 518.6 | 454.2 | pass |
| spmuller__drcd2_1 | 377.8 (sf_100) | 444.9 | 21.8 | 383.5 | 346.6 | pass |

c2_1's lowest ViL is 126.1 mV (sf_n40), drcd2_1's 474.3 mV (sf_n40).

### 4.8 c2_1 redrawn (issue 26, 2026-12-17): feedback pair fed from the rails

The cell was redrawn with a conditional keeper (QB = !maj(A, B, Q), KN1..KN3 /
KP1..KP3) and a feedback pair whose far terminals are fed from the rails: N2
(0.84/0.15) from X to FN, FN from VPWR through PF (0.84) gated by AN = !A; P2
(0.42/0.15) from Y to FP, FP from VGND through NF (0.42) gated by AN; AN from a
skewed inverter NA 0.74 / PA 0.42 (schematic header). Drawn ratio N 1.135,
P 0.375 (section 4.1). Measured on the extracted netlist of the 11-site layout
with `taskset -c 0-5 tclsh model/window.tcl spmuller__c2_1 --mc 200 --mc-corners
"tt ss ss_n40 sf_n40 fs_n40 fs_100" --seed 26 -j 6 --ramp 1e-5` (12.6 min):
a 10 µs ramp each way, maximum step 10 ns. With the default 100 µs ramp and
100 ns steps four of the 200 ss_n40 samples switched early (ViH 0.73–0.75 V):
a numerical glitch, one of them rerun with 20 ns steps gives ViH 1.087 V. The
nominal corners move by at most 23 mV (ss_n40 ViH) between the two ramps.

**ngspice, mV:**

| corner | T (C) | VDD | extracted ViH / ViL / ViW | schematic ViH / ViL / ViW | schematic without keeper ViH / ViL / ViW |
|---|---|---|---|---|---|
| tt | 25 | 1.8 | 1195.4 / 687.8 / 507.5 | 1190.8 / 698.4 / 492.4 | 1174.3 / 860.4 / 313.9 |
| ss | 100 | 1.6 | 1090.9 / 755.5 / 335.4 | 1087.0 / 757.3 / 329.7 | 1069.1 / 812.6 / 256.5 |
| ff | -40 | 1.95 | 1253.4 / 710.0 / 543.4 | 1252.9 / 724.3 / 528.6 | 1238.4 / 889.2 / 349.2 |
| sf | 25 | 1.8 | 1125.3 / 632.5 / 492.9 | 1122.8 / 641.2 / 481.6 | 1112.7 / 779.4 / 333.3 |
| fs | 25 | 1.8 | 1257.0 / 741.7 / 515.3 | 1254.3 / 754.5 / 499.8 | 1230.3 / 941.9 / 288.5 |
| sf_100 | 100 | 1.6 | 1029.8 / 600.8 / 429.0 | 1024.6 / 606.6 / 418.0 | 1008.4 / 739.4 / 269.0 |
| fs_100 | 100 | 1.6 | 1150.2 / 716.7 / 433.5 | 1147.0 / 725.1 / 421.9 | 1120.1 / 897.8 / 222.3 |
| ss_n40 | -40 | 1.6 | 1093.8 / 537.6 / 556.2 | 1084.4 / 545.6 / 538.8 | 1078.5 / 724.1 / 354.4 |
| sf_n40 | -40 | 1.6 | 1014.0 / 504.8 / 509.3 | 1008.2 / 508.3 / 499.9 | 1003.8 / 643.2 / 360.6 |
| fs_n40 | -40 | 1.6 | 1133.1 / 600.6 / 532.6 | 1127.2 / 611.8 / 515.5 | 1112.8 / 817.4 / 295.5 |
| sf_n40_1v95 | -40 | 1.95 | 1173.0 / 651.7 / 521.3 | 1178.8 / 660.2 / 518.6 | 1174.4 / 805.9 / 368.5 |

**Monte Carlo** (mismatch sections `<corner>_mm`, 200 samples each, seed 26,
extracted netlist), mV:

| corner | ViH mean / min | ViL mean / max | ViW nominal | ViW mean | ViW σ | ViW min | ViW mean − 4.5σ |
|---|---|---|---|---|---|---|---|
| tt | 1196.6 / 1149.3 | 717.2 / 852.2 | 507.5 | 479.4 | 53.2 | 365.4 | 240.1 |
| ss | 1092.0 / 1044.2 | 711.1 / 804.8 | 335.4 | 381.0 | 54.4 | 301.3 | 136.3 |
| ss_n40 | 1094.1 / 1040.8 | 588.0 / 726.5 | 556.2 | 506.0 | 76.5 | 358.5 | 161.8 |
| sf_n40 | 1012.3 / 959.2 | 530.1 / 643.3 | 509.3 | 482.2 | 52.9 | 352.7 | 244.1 |
| fs_n40 | 1134.4 / 1082.4 | 612.7 / 812.8 | 532.6 | 521.7 | 52.4 | 324.2 | 286.0 |
| fs_100 | 1151.1 / 1103.0 | 749.3 / 886.4 | 433.5 | 401.8 | 57.6 | 280.5 | 142.7 |

Every one of the 1200 samples keeps ViW ≥ 280.5 mV (fs_100), so issue 26's
goal (≥ 200 mV at every corner and in 200 samples) holds; ViL ≥ 465.7 mV and
ViH ≤ 1264.7 mV (0.70 VDD) everywhere. The criterion of section 4.2, mean −
4.5σ > 200 mV, does not hold at ss (136 mV), fs_100 (143 mV) and ss_n40
(162 mV): there the ViL distribution has two modes (the P side's feed NF is on
at the falling trip only where AN has risen before it), which widens σ; a row
of `reports/unmet.md` says so.

**Model against ngspice** (st.tcl numerical; the `fed` far terminals modelled
as `rail`), mV, error = model − ngspice:

| corner | ratio N / P (fitted beta) | model with keeper ViH / ViL / ViW | error vs extracted | model without keeper | error vs schematic without keeper | (20)-(23) without keeper ViW (error) |
|---|---|---|---|---|---|---|
| tt | 1.153 / 0.413 | 1515.5 / n/a / n/a | +320.1 / n/a / n/a | 1226.5 / 769.5 / 457.0 | +52.2 / -90.9 / +143.1 | 453.3 (+139.4) |
| ss | 1.153 / 0.382 | 1406.5 / n/a / n/a | +315.6 / n/a / n/a | 1116.5 / 716.5 / 400.0 | +47.4 / -96.1 / +143.5 | 398.0 (+141.5) |
| ff | 1.120 / 0.474 | 1551.5 / n/a / n/a | +298.1 / n/a / n/a | 1300.5 / 802.5 / 498.0 | +62.1 / -86.7 / +148.8 | 487.1 (+137.9) |
| sf | 1.151 / 0.397 | 1396.5 / n/a / n/a | +271.2 / n/a / n/a | 1184.5 / 715.5 / 469.0 | +71.8 / -63.9 / +135.7 | 467.5 (+134.3) |
| fs | 1.156 / 0.415 | 1622.5 / n/a / n/a | +365.5 / n/a / n/a | 1269.5 / 823.5 / 446.0 | +39.2 / -118.4 / +157.5 | 438.9 (+150.4) |
| sf_100 | 1.151 / 0.412 | 1279.5 / n/a / n/a | +249.7 / n/a / n/a | 1066.5 / 678.5 / 388.0 | +58.1 / -60.9 / +119.0 | 382.3 (+113.2) |
| fs_100 | 1.158 / 0.423 | 1491.5 / n/a / n/a | +341.3 / n/a / n/a | 1150.5 / 789.5 / 361.0 | +30.4 / -108.3 / +138.7 | 352.4 (+130.1) |
| ss_n40 | 1.165 / 0.360 | 1330.5 / n/a / n/a | +236.7 / n/a / n/a | 1162.5 / 554.5 / 608.0 | +84.0 / -169.6 / +253.6 | 608.5 (+254.1) |
| sf_n40 | 1.148 / 0.359 | 1218.5 / n/a / n/a | +204.5 / n/a / n/a | 1105.5 / 574.5 / 531.0 | +101.7 / -68.7 / +170.4 | 530.2 (+169.6) |
| fs_n40 | 1.152 / 0.391 | 1470.5 / n/a / n/a | +337.4 / n/a / n/a | 1182.5 / 648.5 / 534.0 | +69.7 / -168.9 / +238.5 | 533.8 (+238.3) |
| sf_n40_1v95 | 1.147 / 0.379 | 1471.5 / n/a / n/a | +298.5 / n/a / n/a | 1281.5 / 740.5 / 541.0 | +107.1 / -65.4 / +172.5 | 540.2 (+171.7) |

The model without keeper overestimates the window by 113–254 mV: it puts the
P side's far terminal at VGND through the whole falling sweep, while in the
cell NF turns on only when AN rises (at about the inverter's low threshold),
so the falling trip without keeper lies 61–169 mV higher than modelled; ViH is
within +30..+107 mV. The model with keeper treats the keeper as one device
from QB to a rail gated by Q; the conditional keeper (devices on X and Y, in
series with B) is not that, and the model finds no falling trip (n/a). The
measured keeper's share is the difference between the extracted and the
no-keeper columns: 79–237 mV of window.

### 4.9 c2r_1 redrawn (issue 26, 2026-12-17)

c2_1's circuit (section 4.8) with the reset pair: NR (RESET_B, W 1.00) is the rail
side of the whole pull-down network (N0, KN1 and KN3 end on Z), PR (RESET_B,
W 1.00) pulls QB up; N2 and PF are W 1.00 (c2_1: 0.84), since NR in series
raises the falling trip. Drawn ratio N 1.351, P 0.375 (section 4.1). 13 sites.
RESET_B is held at VDD. Measured on the extracted netlist with `taskset -c 0-5
tclsh model/window.tcl spmuller__c2r_1 --mc 200 --mc-corners "tt ss ss_n40
sf_n40 fs_n40 fs_100" --seed 26 -j 6 --ramp 1e-5` (10 µs ramps, 10 ns steps, as
in 4.8).

**ngspice, mV:**

| corner | T (C) | VDD | extracted ViH / ViL / ViW | schematic ViH / ViL / ViW | schematic without keeper ViH / ViL / ViW |
|---|---|---|---|---|---|
| tt | 25 | 1.8 | 1254.9 / 689.2 / 565.7 | 1245.0 / 698.5 / 546.5 | 1226.7 / 864.5 / 362.3 |
| ss | 100 | 1.6 | 1133.6 / 762.3 / 371.3 | 1125.8 / 762.9 / 362.9 | 1107.3 / 815.9 / 291.4 |
| ff | -40 | 1.95 | 1339.1 / 711.7 / 627.4 | 1324.0 / 726.3 / 597.7 | 1307.0 / 895.7 / 411.3 |
| sf | 25 | 1.8 | 1196.0 / 634.9 / 561.1 | 1183.6 / 641.2 / 542.4 | 1168.7 / 783.1 / 385.6 |
| fs | 25 | 1.8 | 1315.8 / 743.1 / 572.7 | 1305.3 / 753.9 / 551.5 | 1281.9 / 945.0 / 336.9 |
| sf_100 | 100 | 1.6 | 1078.7 / 602.8 / 475.9 | 1070.1 / 608.6 / 461.5 | 1053.6 / 744.0 / 309.6 |
| fs_100 | 100 | 1.6 | 1197.0 / 717.6 / 479.4 | 1191.7 / 726.4 / 465.3 | 1161.7 / 903.4 / 258.4 |
| ss_n40 | -40 | 1.6 | 1132.7 / 536.9 / 595.8 | 1118.3 / 544.2 / 574.1 | 1112.5 / 723.4 / 389.1 |
| sf_n40 | -40 | 1.6 | 1072.3 / 505.6 / 566.7 | 1056.1 / 508.8 / 547.3 | 1050.4 / 643.2 / 407.2 |
| fs_n40 | -40 | 1.6 | 1171.9 / 600.8 / 571.2 | 1161.6 / 610.4 / 551.3 | 1147.1 / 817.4 / 329.7 |
| sf_n40_1v95 | -40 | 1.95 | 1287.8 / 651.0 / 636.8 | 1268.5 / 660.4 / 608.1 | 1263.1 / 808.2 / 454.9 |

**Monte Carlo** (mismatch sections `<corner>_mm`, 200 samples each, seed 26,
extracted netlist), mV:

| corner | ViH mean / min | ViL mean / max | ViW nominal | ViW mean | ViW σ | ViW min | ViW mean − 4.5σ |
|---|---|---|---|---|---|---|---|
| tt | 1255.3 / 1213.3 | 729.3 / 837.6 | 565.7 | 526.1 | 60.3 | 408.2 | 254.5 |
| ss | 1133.8 / 1093.8 | 727.3 / 800.0 | 371.3 | 406.5 | 53.3 | 328.6 | 166.4 |
| ss_n40 | 1132.9 / 1079.0 | 587.7 / 724.8 | 595.8 | 545.2 | 76.4 | 393.3 | 201.2 |
| sf_n40 | 1070.7 / 1011.8 | 530.0 / 632.0 | 566.7 | 540.8 | 51.7 | 410.4 | 308.2 |
| fs_n40 | 1172.0 / 1123.1 | 607.4 / 813.4 | 571.2 | 564.6 | 45.2 | 369.3 | 361.2 |
| fs_100 | 1197.4 / 1156.0 | 766.3 / 882.3 | 479.4 | 431.1 | 66.2 | 313.5 | 133.2 |

Every one of the 1200 samples keeps ViW ≥ 313.5 mV (fs_100); the nominal
minimum is 371.3 mV (ss). Mean − 4.5σ (section 4.2's criterion) is below 200 mV
at fs_100 (133 mV) and ss (166 mV), for the reason given for c2_1 (two-moded
ViL); a row of `reports/unmet.md` says so.

**Model against ngspice** (st.tcl numerical; `fed` modelled as `rail`), mV,
error = model − ngspice:

| corner | ratio N / P (fitted beta) | model with keeper ViH / ViL / ViW | error vs extracted | model without keeper | error vs schematic without keeper | (20)-(23) without keeper ViW (error) |
|---|---|---|---|---|---|---|
| tt | 2.429 / 0.413 | 1641.5 / n/a / n/a | +386.6 / n/a / n/a | 1329.5 / 783.5 / 546.0 | +102.8 / -81.0 / +183.7 | 545.8 (+183.5) |
| ss | 2.424 / 0.382 | 1529.5 / n/a / n/a | +395.9 / n/a / n/a | 1202.5 / 725.5 / 477.0 | +95.2 / -90.4 / +185.6 | 475.9 (+184.4) |
| ff | 2.296 / 0.474 | 1678.5 / n/a / n/a | +339.4 / n/a / n/a | 1412.5 / 822.5 / 590.0 | +105.5 / -73.2 / +178.7 | 588.9 (+177.6) |
| sf | 2.417 / 0.397 | 1512.5 / n/a / n/a | +316.5 / n/a / n/a | 1292.5 / 731.5 / 561.0 | +123.8 / -51.6 / +175.4 | 560.6 (+175.0) |
| fs | 2.447 / 0.415 | 1771.5 / n/a / n/a | +455.7 / n/a / n/a | 1368.5 / 834.5 / 534.0 | +86.6 / -110.5 / +197.1 | 532.5 (+195.6) |
| sf_100 | 2.426 / 0.412 | 1382.5 / n/a / n/a | +303.8 / n/a / n/a | 1155.5 / 696.5 / 459.0 | +101.9 / -47.5 / +149.4 | 458.8 (+149.1) |
| fs_100 | 2.453 / 0.423 | n/a / 1599.5 / n/a | n/a / +881.9 / n/a | 1235.5 / 802.5 / 433.0 | +73.8 / -100.9 / +174.6 | 431.2 (+172.8) |
| ss_n40 | 2.496 / 0.360 | 1415.5 / n/a / n/a | +282.8 / n/a / n/a | 1243.5 / 554.5 / 689.0 | +131.0 / -168.9 / +299.9 | 689.2 (+300.1) |
| sf_n40 | 2.408 / 0.359 | 1311.5 / n/a / n/a | +239.2 / n/a / n/a | 1193.5 / 574.5 / 619.0 | +143.1 / -68.7 / +211.8 | 618.3 (+211.0) |
| fs_n40 | 2.430 / 0.391 | 1597.5 / n/a / n/a | +425.6 / n/a / n/a | 1265.5 / 648.5 / 617.0 | +118.4 / -168.9 / +287.3 | 616.7 (+287.0) |
| sf_n40_1v95 | 2.412 / 0.379 | 1598.5 / n/a / n/a | +310.7 / n/a / n/a | 1401.5 / 755.5 / 646.0 | +138.4 / -52.7 / +191.1 | 646.1 (+191.3) |

The model's errors have the sign and size of c2_1's (section 4.8), for the same
reasons: the P side's feed engages only when AN has risen, and the conditional
keeper is not the one-device keeper the model knows.
