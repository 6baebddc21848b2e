# Model fit and the 5 ps step

`model/hodmix.va` is the mixer as a polynomial transconductor on each side
(g1, g2 and g3 on the pin voltage, g1 and g3 complex), tanh commutation by the
LO pin difference and a single-pole IF load. The model bench
(`python3 -m hodmix.model`, run by signoff on the extracted hodmix_core) fits
it and compares it with transistors in one run:

1. The whole mixer's two-tone, as the iip3 bench runs it. It also gives the
   switch-gate levels and the IF common mode.
2. The core with the LO held in the on state of step 1 (gates at their lowest
   and highest level), the real bias and load blocks, and the same two tones.
   The output currents at the tones and at both IM3 products give g1 and g3,
   the beat in the common mode gives g2.
3. Small-signal runs with the LO held give the input admittance at 2.44 GHz
   (r_in, c_in), the IF node (r_if, c_if) and the steering over the gate
   difference, which sets the tanh edge (v_edge, in pin volts through the gate
   swing of step 1).
4. The model's two-tone at 1 ps and 0.5 ps steps.

## Results

`signoff sim signoff/hodmix.toml model` on this checkout, with the fitted
parameters in `doc/data/sweep_summary.json`:

| Corner | Transistors (dBm) | Model (dBm) | Error (dB) |
|---|---|---|---|
| tt | +6.344 | +6.871 | 0.53 |
| ff_cold | +2.172 | +3.968 | 1.80 |

The row model_iip3_agreement (at most 1.5 dB) is held at tt only, where it is
met. The core alone with the LO held gives +6.96 dBm at tt, within 0.6 dB of
the running mixer, so at tt most of the quad side's IM3 is already there with
the LO held: the on switch's source impedance, and so the share of RF current
lost to the fold capacitance, moves with the signal. At ff_cold the held-LO
fit misses 1.8 dB of the running mixer's IM3, which we put down to the
crossover, where both switches conduct and the model has none of their
distortion. This was not run apart.

`make sweep` runs the model from -40 to +5 dBm a tone (extrapolated IIP3
+6.84 dBm at tt and +3.95 dBm at ff_cold, single-tone P1dB +0.35 and
-2.97 dBm). The model is a cubic, so above its compression point the curves
bend upward and say nothing of the transistors.

## The 5 ps step gave 6 dB too little IIP3

The first model two-tone used the iip3 bench's 5 ps maximum step and gave
+0.73 dBm at tt against +6.34 dBm on transistors, although the same model
with the LO held gave +6.91 dBm against +6.96 dBm for the held core. With a
1 ps step the model gave +6.87 dBm, with 0.5 ps +6.87 dBm, and with a soft
edge (v_edge 1.5 V) at 5 ps +6.90 dBm. Cause: the tanh of a 40 ps pin edge
switches within about 6 ps, and a 5 ps step leaves an integration error that
repeats every LO period. The window difference cannot see it, and the floor
margin read 175 dB. Fix: the model's two-tone runs at 1 ps and again at
0.5 ps, and gives no figure when the IM3 products of the two differ by more
than 0.1 dB. The transistor benches keep 5 ps, where the tolerance bench shows
0.05 to 0.10 dB.
