Recorded by make record from signoff run signoff/hodmix.toml on a clean clone with an empty HOME, commit 8aa0da0, run on 2026-12-24.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mixer on transistors down-converts: conversion gain at 2.44 GHz LO, 20 MHz IF, typical | at least 3 | 6.298 | dB | tt | 6.298 | 6.298 | met on the schematic |
| Conversion gain, 2.44 GHz LO, 20 MHz IF, -30 dBm tone, differential IF over available source voltage, 2 pF on each IF output | at least 3 | 4.6815 | dB | ff_cold | 4.6815 | 7.0267 | met on the schematic |
| IIP3, tones at LO+20 and LO+30 MHz, -30 dBm available each, coherent 100 ns window, worse of the two IM3 sides | at least -2 | 2.181 | dBm | ff_cold | 2.181 | 7.455 | met on the schematic |
| IIP3 under device mismatch, fixed seeds, typical | at least -2 | 5.865 | dBm | tt sample 4 | 5.865 | 6.966 | met on the schematic |
| IIP3 with the auxiliary transistors active minus IIP3 with their gates grounded | at least 6 | 2.35 | dB | tt | 2.35 | 2.35 | missed on the schematic |
| IIP3, stretch goal at every corner | at least 5 | 2.181 | dBm | ff_cold | 2.181 | 7.455 | missed on the schematic (stretch) |
| Worst S11 from 2.40 to 2.48 GHz, 50 ohm source on each RF input, through the lumped match | at most -8 | -14.694 | dB | ss_hot | -26.409 | -14.694 | met on the schematic |
| Conversion-gain spread over 1.62 to 1.98 V and -40 to 125 C, at each process corner | at most 3 | 2.4967 | dB | ss_hot | 0.75449 | 2.4967 | met on the schematic |
| Supply power with the LO running, LO buffer and bias included, 1.8 V, 27 C | at most 12 | 11.64 | mW | tt | 11.64 | 11.64 | met on the schematic |
| DSB noise figure at 20 MHz IF, an estimate from .noise with the switches held static | at most 14 | 16.829 | dB | tt | 16.829 | 16.829 | missed on the schematic (stretch) |
| Verilog-A model IIP3 against transistors, both at the same corner | at most 1.5 | 0.527 | dB | tt | 0.527 | 0.527 | met |
| Drawn core area (transconductor, fold sources and quad) | no limit | 17087 | um2 | the bounding box of hodmix_core | 17087 | 17087 | measured (stretch) |
| IIP3 of the Verilog-A model fitted to the extracted core | at least -2 | 6.871 | dBm | tt | 6.871 | 6.871 | met |
| Fold cascode V_SD above its saturation voltage, worst instant of the mix window | at least 0.15 | -0.10811 | V | ss_hot | -0.10811 | 0.55777 | missed on the schematic |
| Sigma of the switch current (mean of both sides, read at the IF loads) over the mismatch seeds | at most 0.04 | 0.038487 | mA | tt, sigma of 8 samples | 0.038487 | 0.038487 | met on the schematic |
| IM3 products of the iip3 run against a run at half the time step and a tenth of reltol | at most 0.5 | 0.104 | dB | ff_cold | 0.048 | 0.104 | met on the schematic |
