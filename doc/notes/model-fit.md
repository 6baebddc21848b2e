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

The model bench on the extracted core. tt is from the recorded run of
commit 24c60a3 (`signoff run signoff/hodmix.toml`); ss_hot,
the corner of lowest IIP3, from `signoff sim signoff/hodmix.toml model
--corner ss_hot --samples 0` in the `make sweep` clone of commit d1c3c29, the
same circuit:

| Corner | Transistors (dBm) | Model (dBm) | Error (dB) |
|---|---|---|---|
| tt | +6.589 | +6.806 | 0.22 |
| ss_hot | +0.441 | +4.314 | 3.87 |

The row model_iip3_agreement (at most 1.5 dB) is held at tt only, where it is
met. At ss_hot the held-LO fit misses 3.9 dB of the running mixer's IM3. The
fold cascode leaves saturation there at the crossover (fold-cascode-headroom.md),
and the held LO has no crossover, which is the likely cause; it was not run
apart. The first core read 0.53 dB at tt and 1.80 dB at ff_cold in the same
bench.

`make sweep` runs the model from -40 to +5 dBm a tone (doc/data/sweep_tt.csv
and sweep_ss_hot.csv): extrapolated IIP3 +6.77 dBm at tt and +4.26 dBm at
ss_hot. Neither fit compresses by 1 dB within the sweep: the single-tone
gain rises by 4.15 dB (tt) and 6.60 dB (ss_hot) at +5 dBm, so the fitted
cubic term expands the gain. The model is a cubic with no supply limit, so
its curves at high power say nothing of the transistors.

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
