# LO buffer power

The buffer holds its outputs inside the rails with 3.6 kohm across lo_p and
lo_n and 5.1 kohm across the stage-1 outputs (device-voltages.md). The
output resistor carries about 0.9 mW, and taking it out was tried as the way
to bring the mixer to 11 mW with 5 % more bench current (11.61 mW: mix
bench at tt with `--at ibias_scale=1.05`, extracted core, a scratch copy with
the circuit of commit e0c1660, which is that of a6bb069).

## What fails without the output resistor

Two things fail, both on the first LO edge after the operating point. At the
operating point the coupling capacitors hold the switch gates at vbl with
the buffer outputs at the rails, so the first edge lifts a gate by the whole
output swing. Without the resistor the swing is wider, and V_GD of xsw_nn
reached 2.023 V at ff, 1.98 V and -40 C. The peak is set by the gate-return
current through the stage-2 pfet just after the edge. The high output also
rests exactly at vdd, since no gate-return current flows at the operating
point, and the first stage-1 edge kicks it over through the stage-2
gate-drain capacitance (V_DS of xn2_n 2.031 V at ff_cold, 2.013 V at ff_hot).

The fixes that hold the first edge all slow the switch-gate edges or move
the level where the two outputs cross, and the fold cascode margin and the
MGTR step follow those two closely.

## Attempts

Every row is a scratch copy of the buffer of commit a6bb069 with the change
named, on the schematic (`signoff sim --schematic --samples 0`): mix at tt,
ss_cold and ff_hot, mgtr at tt, and stress at ff and 1.98 V at -40 and
125 C, start included.

| Buffer | Power at tt (mW) | Step (dB), AT on (dBm) | Fold cascode margin tt, ss_cold, ff_hot (V) | Largest V at ff_cold, ff_hot (V), devices over 1.99 V |
|---|---|---|---|---|
| a6bb069 | 10.77 | 7.63, +6.64 | 0.209, 0.129, 0.166 | 1.981, 1.980, none |
| 1. output resistor removed, stage 2 9.4/24, 17 fF neutralisation, 3.8 kohm on stage 1 | 10.03 | 6.72, +5.63 | 0.206, 0.127, 0.174 | 1.986, 2.013, one at ff_hot |
| 2. 50 ohm in each stage-2 pfet drain, pfet 32, nfet 9, stage-1 pfet 15, neutralisation split 8 fF on the output and 12 fF on the pfet drain, 26 kohm on the outputs, 5.7 kohm on stage 1 | 10.16 | 7.36, +6.27 | 0.160, 0.092, 0.099 | 1.989, 1.987, none |
| 3. as 2 with the stage-1 pfet at 18, nfet 9.4, 14 kohm on the outputs, 5.1 kohm on stage 1 | 10.29 | 7.11, +6.04 | 0.188, 0.114, 0.141 | 1.983, 1.986, none |
| 4. output resistor 5.4 kohm | 10.63 | 7.62, +6.63 | 0.215, 0.137, 0.168 | 1.988, 1.996, one at ff_hot |
| 5. output resistor 7.2 kohm | 10.55 | 7.62, +6.64 | 0.217, 0.141, 0.168 | 1.998, 2.006, one at each |
| 6. output resistor 10.8 kohm | 10.48 | 7.60, +6.62 | 0.220, 0.146, 0.168 | 2.008, 2.016, three and two |
| 7. the drain resistors and split neutralisation of 2 in the a6bb069 buffer, output resistor 10.8 kohm | 10.54 | 7.15, +6.12 | 0.212, 0.130, 0.170 | 1.982, 1.981, none |
| 8. as 7, output resistor 21.6 kohm | 10.47 | 7.13, +6.10 | 0.214, 0.135, 0.173 | 1.982, 1.996, one at ff_hot |
| 9. as 7, no output resistor | 10.37 | 7.14, +6.11 | 0.218, 0.141, 0.175 | 1.997, 2.012, one at each |

Attempts 1 to 3 were run in two rounds of a scratch clone, 4 to 9 in one
clone each. The extracted core draws about 0.5 mW more than the schematic at
tt (11.27 mW in the recorded run of commit cd2ce8e, extracted, against
10.77 mW for a6bb069 on the schematic above; the circuit is the same), so the 11 mW target with 5 % more
bench current needs about 0.6 mW off the schematic figure at tt.

## What was kept

The buffer of a6bb069 stays. Attempts 1 and 9 overstress a device on the
first edge, 4 to 6 and 8 as well, and 2 and 3 hold the stress but break the
fold cascode margin at ss_cold (the extracted core reads about 0.03 V above
the schematic there, 0.159 V in the recorded run of commit cd2ce8e against
0.129 V above, and 0.15 V is the row). Attempt 7 holds every row and
the stress but saves 0.23 mW for 0.48 dB of MGTR step and 0.5 dB of AT-on
IIP3 at tt, where two of the eight mismatch seeds already read under 6 dB
(mgtr-step.md). No attempt that holds the stress and the margin reaches the
0.6 mW needed, so the 11 mW target stays open in signoff/pending.
