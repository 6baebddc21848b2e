# hodmix_gm sizing at 2.44 GHz

Made by `hodmix/size.py` with `python3 -m hodmix.size --freq 2.44e9 --out build/size` (366 s of CPU). The figures are ngspice results for the MT and AT of hodmix_gm (nfet_01v8, L 0.15 um, 2 um fingers, MT 8 um) with their drains on the fold node as the core presents it with the LO static: an ideal 1.62 mA fold current into the cascode of hodmix_fold, one switch of hodmix_quad on and one off, and the IF at 0.35 V. The MT runs at 0.32 mA. Both currents scale as T/300.15 K. At each corner the on-switch gate holds the fold node at 0.8 V with I_fold - I_MT, as vbl does in the core, and the cascode gate leaves 0.24 V across the fold source. G_m'' is the second derivative of a least-squares cubic through five points of G_m 5 mV apart in V_GS, at DC and at F, for MT and AT together on one fold node. The passive crossings (ss_rcl with res and cap low, ff_rch with res and cap high) run at 27 C and 1.8 V.

The residual is abs G''_sum over abs G''_MT at F. Each pick is the narrowest AT within 1 dB of the lowest residual found from 2 to 16 fingers, with the AT current held to 5 % of I_MT at tt and 15 % at the other corners. The column for a shift error gives the worse residual with the shift 6 mV off either way (2 sigma of the MT to AT threshold mismatch).

## Optimum at each corner

| Corner | V_GS,MT (V) | Fold (V) | AT fingers | Shift (mV) | I_AT (uA) | I_AT/I_MT (%) | J_AT (uA/um) | Budget binds | abs G''_MT (mS/V2) | abs G''_sum (mS/V2) | Residual (dB) | With shift error (dB) | abs G_m(F) (mS) | g_m at DC (mS) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.903 | 0.799 | 12 | 336 | 5.7 | 1.8 | 0.24 | no | 48.4 | 0.3 | -44.4 | -20.2 | 2.51 | 2.52 |
| ss_cold | 0.931 | 0.799 | 11 | 284 | 3.9 | 1.6 | 0.18 | no | 59.4 | 0.2 | -48.5 | -19.7 | 2.41 | 2.42 |
| ss_hot | 0.966 | 0.799 | 14 | 470 | 5.5 | 1.3 | 0.20 | no | 25.0 | 0.1 | -51.2 | -21.1 | 2.27 | 2.29 |
| ff_cold | 0.857 | 0.799 | 16 | 278 | 4.1 | 1.6 | 0.13 | no | 70.0 | 0.4 | -44.4 | -16.7 | 2.61 | 2.62 |
| ff_hot | 0.895 | 0.798 | 15 | 402 | 15.2 | 3.6 | 0.51 | no | 44.7 | 0.5 | -39.8 | -22.6 | 2.78 | 2.79 |
| ss_rcl | 0.940 | 0.799 | 11 | 354 | 4.2 | 1.3 | 0.19 | no | 39.3 | 0.1 | -53.2 | -19.8 | 2.35 | 2.36 |
| ff_rch | 0.868 | 0.799 | 16 | 330 | 7.5 | 2.3 | 0.23 | no | 59.1 | 0.3 | -45.1 | -19.4 | 2.70 | 2.71 |

Without the current budget the same rule picks the AT below.

| Corner | AT fingers | Shift (mV) | I_AT/I_MT (%) | Residual (dB) |
|---|---|---|---|---|
| tt | 12 | 336 | 1.8 | -44.4 |
| ss_cold | 11 | 284 | 1.6 | -48.5 |
| ss_hot | 14 | 470 | 1.3 | -51.2 |
| ff_cold | 16 | 278 | 1.6 | -44.4 |
| ff_hot | 15 | 402 | 3.6 | -39.8 |
| ss_rcl | 11 | 354 | 1.3 | -53.2 |
| ff_rch | 16 | 330 | 2.3 | -45.1 |

## The AT of hodmix_gm (9 fingers)

| Corner | Best shift (mV) | Best AT gate (V) | J_AT (uA/um) | J_AT x 300.15 K/T (uA/um) | I_AT/I_MT (%) | Residual (dB) | With shift error (dB) |
|---|---|---|---|---|---|---|---|
| tt | 318 | 0.585 | 0.36 | 0.36 | 2.0 | -37.9 | -20.5 |
| ss_cold | 272 | 0.659 | 0.25 | 0.32 | 1.8 | -39.4 | -20.2 |
| ss_hot | 438 | 0.528 | 0.35 | 0.26 | 1.5 | -36.6 | -21.4 |
| ff_cold | 250 | 0.607 | 0.28 | 0.36 | 2.0 | -34.5 | -17.8 |
| ff_hot | 354 | 0.541 | 1.08 | 0.82 | 4.6 | -34.7 | -23.4 |
| ss_rcl | 342 | 0.598 | 0.25 | 0.25 | 1.4 | -39.0 | -20.2 |
| ff_rch | 294 | 0.574 | 0.51 | 0.51 | 2.9 | -36.2 | -21.1 |

## Bias laws

Code 100 of hodmix_bias puts the AT gate at 0.612 V at tt, 27 mV above the stage's optimum, because the whole mixer peaks there. Each law is held to that vba at tt, and its target at every other corner is the stage's optimum plus the same 27 mV. The error is given in code steps of hodmix_bias at that corner, and the residual is taken at the law's vba less that offset. The AT replica's density is what the pin at tt leaves free, and each blend is taken at the weight of the AT replica that gives the smallest worst error over the locked corners. The MT replica term is the bias block's vbm, and the long-channel replica is the bias block's (80/1) at its tt density of 0.23 uA/um x T/300.15 K.

| Law | AT replica weight | AT replica density at 27 C (uA/um) | Worst error (steps) | Where | Worst residual (dB) | Where |
|---|---|---|---|---|---|---|
| AT replica at a PTAT density | 1.00 | 0.248 | -3.88 | ff_hot | -5.4 | ss_hot |
| AT replica blended with the MT replica | 0.95 | 0.165 | -3.94 | ff_hot | -5.2 | ss_hot |
| AT replica blended with the long-channel replica | 0.45 | 0.239 | +2.56 | ss_hot | -4.5 | ss_hot |
| bias block as built | - | - | +2.50 | ss_hot | -4.8 | ss_hot |

| Corner | Target vba (V) | Target code | Step (mV) | AT replica at a PTAT density: vba (V), steps, residual (dB) | AT replica blended with the MT replica: vba (V), steps, residual (dB) | AT replica blended with the long-channel replica: vba (V), steps, residual (dB) | Built: vba (V), steps, residual (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.612 | 4.0 | 10.8 | 0.612, +0.00, -37.9 | 0.612, +0.00, -37.9 | 0.612, +0.00, -37.9 | 0.612, +0.00, -37.9 |
| ss_cold | 0.685 | 2.8 | 9.4 | 0.690, +0.45, -24.7 | 0.690, +0.47, -24.1 | 0.676, -0.94, -17.1 | 0.674, -1.22, -15.1 |
| ss_hot | 0.555 | 6.5 | 16.1 | 0.593, +2.36, -5.4 | 0.593, +2.39, -5.2 | 0.596, +2.56, -4.5 | 0.595, +2.50, -4.8 |
| ff_cold | 0.634 | 2.8 | 7.5 | 0.619, -1.98, -12.3 | 0.619, -2.00, -12.2 | 0.621, -1.70, -13.6 | 0.625, -1.24, -16.4 |
| ff_hot | 0.568 | 1.7 | 12.6 | 0.519, -3.88, -8.0 | 0.518, -3.94, -7.9 | 0.537, -2.50, -11.5 | 0.539, -2.32, -12.1 |
| ss_rcl | 0.625 | 4.4 | 9.0 | 0.638, +1.51, -13.6 | 0.639, +1.57, -13.2 | 0.631, +0.71, -20.9 | 0.628, +0.35, -27.9 |
| ff_rch | 0.600 | 3.6 | 12.5 | 0.585, -1.25, -13.6 | 0.584, -1.30, -13.3 | 0.592, -0.65, -18.7 | 0.595, -0.43, -22.0 |

Worst error over the locked corners (steps) against the weight of the AT replica in each blend:

| Law | 0.05 | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| AT replica blended with the MT replica | - | - | - | - | - | - | - | - | - | - | - | - | - | - | 4.22 | 4.15 | 4.08 | 4.01 | 3.94 |
| AT replica blended with the long-channel replica | 2.71 | 2.70 | 2.68 | 2.66 | 2.64 | 2.62 | 2.60 | 2.58 | 2.56 | 2.62 | 2.75 | 2.87 | 3.00 | 3.13 | 3.25 | 3.38 | 3.50 | 3.63 | 3.75 |

At 27 C the best AT density is 0.25 uA/um at ss_rcl, 0.36 uA/um at tt, 0.51 uA/um at ff_rch, so the AT needs more current, relative to its own threshold, as the process gets faster. Over the locked corners the worst distance of code 100 from the optimum is 2.56 steps (ss_hot) for the AT replica blended with the long-channel replica at weight 0.45 (0.239 uA/um at 27 C), 3.88 steps (ff_hot) for the AT replica at a PTAT density (0.248 uA/um at 27 C), 3.94 steps (ff_hot) for the AT replica blended with the MT replica at weight 0.95 (0.165 uA/um at 27 C). The table therefore supports the AT replica blended with the long-channel replica at weight 0.45 (0.239 uA/um at 27 C). The bias block as built puts code 100 at most 2.50 steps from the optimum (ss_hot), and its worst residual is -4.8 dB (ss_hot). Code 100 lies more than one and a half steps from the optimum at ss_hot (+2.50), ff_hot (-2.32), so the best code there is expected to be two or more codes away.

## Two-tone check at tt

The G_m'' pick is checked with a two-tone transient of the MT and the 9-finger AT on the same fold node, with ideal gate tones at 2.46 and 2.47 GHz. Each tone is what -30 dBm available from the 50 ohm source gives at the MT gate through the bench's match and hodmix_gm's input network (17.70 mV, from an .ac run), and the AT gate gets 0.988 of it at +0.9 degrees, as its coupling capacitor passes it. IIP3 is taken from the MT and AT drain current with the 100 ns window of the iip3 measurement, referred to the available power. The match's own nonlinearity and the LO are left out, so these figures rank shifts and are not the mixer's IIP3.

| Shift (mV) | AT gate (V) | I_AT (uA) | I_AT/I_MT (%) | IIP3 (dBm) |
|---|---|---|---|---|
| 278 | 0.625 | 15.0 | 4.7 | 3.7 |
| 288 | 0.615 | 12.2 | 3.8 | 5.0 |
| 298 | 0.605 | 9.9 | 3.1 | 6.9 |
| 308 | 0.595 | 8.0 | 2.5 | 10.4 |
| 318 | 0.585 | 6.4 | 2.0 | 16.1 |
| 328 | 0.575 | 5.1 | 1.6 | 9.2 |
| 338 | 0.565 | 4.1 | 1.3 | 6.7 |
| 348 | 0.555 | 3.3 | 1.0 | 5.2 |
| 358 | 0.545 | 2.6 | 0.8 | 4.2 |

The G_m'' pick of 318 mV gives 16.1 dBm. The two-tone optimum, the vertex of the IM3 power through the best shift and its neighbours, is 316.6 mV (AT gate at 0.587 V, 6.6 uA or 0.37 uA/um), and its own run gives 17.6 dBm. The scan and that run took 29 s of CPU.
