Recorded by make record from signoff run signoff/hodmix.toml on a clean clone, HOME empty, commit cd2ce8e, run on 2026-12-25.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mixer on transistors down-converts: conversion gain at 2.44 GHz LO, 20 MHz IF, typical | at least 3 | 6.0161 | dB | tt | 6.0161 | 6.0161 | met on the schematic |
| Conversion gain, 2.44 GHz LO, 20 MHz IF, -30 dBm tone, differential IF over available source voltage, 2 pF on each IF output | at least 3 | 4.4303 | dB | ff_cold | 4.4303 | 6.3602 | met on the schematic |
| IIP3, tones at LO+20 and LO+30 MHz, -30 dBm available each, coherent 100 ns window, worse of the two IM3 sides | at least -2 | 0.441 | dBm | ss_hot | 0.441 | 6.589 | met on the schematic |
| IIP3 under device mismatch, fixed seeds, typical | at least -2 | 2.798 | dBm | tt sample 1 | 2.798 | 6.681 | met on the schematic |
| IIP3 with the auxiliary transistors active minus IIP3 with their gates grounded | at least 6 | 7.63 | dB | tt | 7.63 | 7.63 | met on the schematic |
| IIP3, stretch goal at every corner | at least 5 | 0.441 | dBm | ss_hot | 0.441 | 6.589 | missed on the schematic (stretch) |
| Worst S11 from 2.40 to 2.48 GHz, 50 ohm source on each RF input, through the lumped match | at most -8 | -15.542 | dB | ff_hot | -21.726 | -15.542 | met on the schematic |
| Conversion-gain spread over 1.62 to 1.98 V and -40 to 125 C, at each process corner | at most 3 | 1.5956 | dB | ss_hot | 0.71109 | 1.5956 | met on the schematic |
| Supply power with the LO running, LO buffer and bias included, 1.8 V, 27 C | at most 12 | 11.271 | mW | tt | 11.271 | 11.271 | met on the schematic |
| DSB noise figure at 20 MHz IF, an estimate from .noise with the switches held static | at most 14 | 18.587 | dB | tt | 18.587 | 18.587 | missed on the schematic (stretch) |
| Verilog-A model IIP3 against transistors, both at the same corner | at most 1.5 | 0.217 | dB | tt | 0.217 | 0.217 | met |
| Drawn core area (transconductor, fold sources and quad) | no limit | 21480 | um2 | the bounding box of hodmix_core | 21480 | 21480 | measured (stretch) |
| IF common mode, mean over the mix window | no limit | 0.34217 | V | tt | 0.22716 | 0.52835 | measured on the schematic (stretch) |
| IIP3 of the Verilog-A model fitted to the extracted core | at least -2 | 6.806 | dBm | tt | 6.806 | 6.806 | met |
| Noise of the 50 ohm source and the loss of the lumped match, ahead of the switches | no limit | 1.251 | source units | tt | 1.251 | 1.251 | measured on the schematic (stretch) |
| Noise of the gate terminations R_t | no limit | 0.671 | source units | tt | 0.671 | 0.671 | measured on the schematic (stretch) |
| Noise of the main transistors | no limit | 5.993 | source units | tt | 5.993 | 5.993 | measured on the schematic (stretch) |
| Noise of the auxiliary transistors and their gate networks | no limit | 0.647 | source units | tt | 0.647 | 0.647 | measured on the schematic (stretch) |
| Noise of the fold sources and cascodes | no limit | 16.344 | source units | tt | 16.344 | 16.344 | measured on the schematic (stretch) |
| Noise of the switching quad | no limit | 2.012 | source units | tt | 2.012 | 2.012 | measured on the schematic (stretch) |
| Noise of the IF loads and bleed sinks, counted at the IF only | no limit | 45.314 | source units | tt | 45.314 | 45.314 | measured on the schematic (stretch) |
| Noise of the bias block, the LO buffer and the core's dummies | no limit | 0 | source units | tt | 0 | 0 | measured on the schematic (stretch) |
| Fold cascode V_SD above its saturation voltage, worst instant of the mix window | at least 0.15 | -0.096171 | V | ss_hot | -0.096171 | 0.54558 | missed on the schematic |
| Sigma of the switch current (mean of both sides, read at the IF loads) over the mismatch seeds | at most 0.04 | 0.015452 | mA | tt, sigma of 8 samples | 0.015452 | 0.015452 | met on the schematic |
| IM3 products of the iip3 run against a run at half the time step and a tenth of reltol | at most 0.5 | 0.057 | dB | ff_cold | 0.016 | 0.057 | met on the schematic |
| Smallest real part of the LO input impedance at lop and lon, 2.3 to 2.6 GHz, worse of .ac at the switching point and the LO fundamental in a transient | at least 0 | 288.95 | ohm | ff_cold | 288.95 | 425.53 | met on the schematic |
| Pole of the differential IF load, switches held static, 2 pF on each output | at least 100 | 103.05 | MHz | ss_hot | 103.05 | 148.31 | met on the schematic |
