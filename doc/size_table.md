# hodmix_gm sizing at 2.44 GHz

Made by `hodmix/size.py` with `python3 -m hodmix.size --freq 2.44e9 --out build/size` (253 s of CPU). The figures are ngspice results for nfet_01v8 (L 0.15 um, 2 um fingers) with the drain on the fold node as the core presents it with the LO static: a 1.85 mA x T/300.15 K fold source, one on-switch (pfet_01v8 70/0.15, gate at -0.348 V, drain at 0.35 V) and 250 fF. The MT is 20 um (10 fingers) at 0.8 mA x T/300.15 K. G_m'' is the second derivative of a least-squares cubic through five points of G_m 5 mV apart in V_GS, at DC and at F, for MT and AT together on one fold node. The bench holds no kit resistor or capacitor, so the passive crossings (ss_rcl with res and cap low, ff_rch with res and cap high) are run at 27 C and 1.8 V and differ from ss and ff only in temperature and supply.

The residual is abs G''_sum over abs G''_MT at F. Each pick is the narrowest AT within 1 dB of the lowest residual found from 4 to 32 fingers, with the AT current held to 5 % of I_MT at tt and 15 % at the other corners. The column for a shift error gives the worse residual with the shift 6 mV off either way (2 sigma of the MT to AT threshold mismatch).

## Optimum at each corner

| Corner | V_GS,MT (V) | Fold (V) | AT fingers | Shift (mV) | I_AT (uA) | I_AT/I_MT (%) | J_AT (uA/um) | Budget binds | abs G''_MT (mS/V2) | abs G''_sum (mS/V2) | Residual (dB) | With shift error (dB) | abs G_m(F) (mS) | g_m at DC (mS) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.903 | 0.797 | 23 | 298 | 25.2 | 3.2 | 0.55 | no | 132.4 | 22.0 | -15.6 | -14.8 | 6.24 | 6.34 |
| ss_cold | 0.924 | 0.901 | 25 | 256 | 17.8 | 2.9 | 0.36 | no | 167.3 | 26.2 | -16.1 | -15.1 | 6.03 | 6.16 |
| ss_hot | 0.966 | 0.780 | 20 | 408 | 23.0 | 2.2 | 0.57 | no | 67.3 | 8.6 | -17.8 | -16.7 | 5.61 | 5.70 |
| ff_cold | 0.859 | 0.788 | 23 | 232 | 21.1 | 3.4 | 0.46 | no | 204.4 | 48.2 | -12.5 | -12.0 | 6.53 | 6.60 |
| ff_hot | 0.906 | 0.659 | 24 | 330 | 76.2 | 7.2 | 1.59 | no | 119.3 | 30.9 | -11.7 | -11.6 | 7.01 | 7.07 |
| ss_rcl | 0.935 | 0.861 | 24 | 326 | 16.8 | 2.1 | 0.35 | no | 108.0 | 13.6 | -18.0 | -16.3 | 5.81 | 5.92 |
| ff_rch | 0.873 | 0.724 | 24 | 276 | 36.9 | 4.6 | 0.77 | no | 161.4 | 36.8 | -12.8 | -12.4 | 6.73 | 6.80 |

Without the current budget the same rule picks the AT below.

| Corner | AT fingers | Shift (mV) | I_AT/I_MT (%) | Residual (dB) |
|---|---|---|---|---|
| tt | 23 | 298 | 3.2 | -15.6 |
| ss_cold | 25 | 256 | 2.9 | -16.1 |
| ss_hot | 20 | 408 | 2.2 | -17.8 |
| ff_cold | 23 | 232 | 3.4 | -12.5 |
| ff_hot | 24 | 330 | 7.2 | -11.7 |
| ss_rcl | 24 | 326 | 2.1 | -18.0 |
| ff_rch | 24 | 276 | 4.6 | -12.8 |

## Bias law with the AT at 23 fingers

The AT width is fixed in the layout, so the law is judged with the tt pick at every corner. The best shift and density are free at each corner. The fixed-shift law keeps the tt shift. The PTAT replica keeps the tt density times T/300.15 K, as a replica fed from the PTAT reference does, and the flat replica keeps the tt density. These columns ignore the budget.

| Corner | Best shift (mV) | Best J_AT (uA/um) | Best J_AT x 300.15 K/T | Best I_AT (%) | Best residual (dB) | Fixed shift: I_AT (%) | Fixed shift: residual (dB) | PTAT replica: shift (mV) | PTAT replica: I_AT (%) | PTAT replica: residual (dB) | Flat replica: shift (mV) | Flat replica: residual (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 298 | 0.55 | 0.55 | 3.2 | -15.6 | 3.2 | -15.6 | 298 | 3.2 | -15.6 | 298 | -15.6 |
| ss_cold | 250 | 0.42 | 0.54 | 3.1 | -15.7 | 0.8 | -4.9 | 249 | 3.2 | -15.7 | 239 | -13.5 |
| ss_hot | 418 | 0.48 | 0.37 | 2.1 | -18.1 | 13.9 | 1.3 | 394 | 3.2 | -9.6 | 410 | -16.0 |
| ff_cold | 232 | 0.46 | 0.59 | 3.4 | -12.5 | 0.5 | -2.3 | 235 | 3.1 | -12.3 | 226 | -12.0 |
| ff_hot | 324 | 1.73 | 1.31 | 7.5 | -11.5 | 10.9 | -9.9 | 382 | 3.1 | -6.7 | 400 | -5.2 |
| ss_rcl | 324 | 0.37 | 0.37 | 2.1 | -17.9 | 3.7 | -8.7 | 305 | 3.2 | -11.2 | 305 | -11.2 |
| ff_rch | 272 | 0.83 | 0.83 | 4.8 | -12.7 | 2.8 | -9.1 | 293 | 3.1 | -10.0 | 293 | -10.0 |

## Bias law

With the AT held at 23 fingers, the best shift runs from 232 mV (ff_cold) to 418 mV (ss_hot), while the best current density times 300.15 K/T runs from 0.37 uA/um (ss_hot) to 1.31 uA/um (ff_hot). The worst residual over the corners is -6.7 dB at ff_hot for a replica at the tt current density times T/300.15 K, -5.2 dB at ff_hot for a replica at the tt current density held flat, 1.3 dB at ss_hot for a fixed shift. The table therefore supports a replica at the tt current density times T/300.15 K. At 27 C the best density is 0.37 uA/um at ss_rcl, 0.55 uA/um at tt, 0.83 uA/um at ff_rch, so the AT needs more current, relative to its own threshold, as the process gets faster. A law that follows the AT alone cannot give that, and the residual it leaves is largest where the process is furthest from typical. Under a replica at the tt current density times T/300.15 K the AT draws at most 3.2 % of I_MT (ss_cold).

## Two-tone check at tt

The G_m'' pick is checked with a two-tone transient of the MT and the 23-finger AT on the same fold node (fold source, on-switch and 250 fF), with ideal gate tones at 2.46 and 2.47 GHz. Each tone is what -30 dBm available from the 50 ohm source gives at the MT gate through the bench's match and hodmix_gm's input network (9.42 mV, from an .ac run), and the AT gate gets 0.970 of it at +2.6 degrees, as its coupling capacitor passes it. IIP3 is taken from the MT and AT drain current with the 100 ns window of the iip3 measurement, referred to the available power. The match's own nonlinearity and the LO are left out, so these figures rank shifts and are not the mixer's IIP3.

| Shift (mV) | AT gate (V) | I_AT (uA) | I_AT/I_MT (%) | IIP3 (dBm) |
|---|---|---|---|---|
| 258 | 0.645 | 57.3 | 7.2 | 10.4 |
| 268 | 0.635 | 47.0 | 5.9 | 11.3 |
| 278 | 0.625 | 38.3 | 4.8 | 12.6 |
| 288 | 0.615 | 31.2 | 3.9 | 14.3 |
| 298 | 0.605 | 25.2 | 3.2 | 14.7 |
| 308 | 0.595 | 20.4 | 2.5 | 13.2 |
| 318 | 0.585 | 16.4 | 2.0 | 11.6 |
| 328 | 0.575 | 13.1 | 1.6 | 10.3 |
| 338 | 0.565 | 10.5 | 1.3 | 9.4 |

The G_m'' pick of 298 mV gives 14.7 dBm. The two-tone optimum, the vertex of the IM3 power through the best shift and its neighbours, is 294.9 mV (AT gate at 0.608 V, 26.9 uA or 0.59 uA/um), and its own run gives 14.9 dBm. The scan and that run took 20 s of CPU.
