# Hodmix

Hodmix is a 2.4 GHz double-balanced down-conversion mixer IP on SKY130 for the
receiver of a wireless microcontroller. Its transconductor is a tail-less
pseudo-differential common-source pair linearised by multiple gated
transistors (MGTR): a main transistor in strong inversion and an auxiliary
transistor in subthreshold, whose g_m'' cancel. The RF current is folded into
a PMOS switching quad, so no branch stacks more than one device under its
load. The target is an IIP3 of at least -2 dBm at every corner from -40 to
125 C with no trim, from a 1.62 to 1.98 V supply.

This is the first circuit on transistors. The core (transconductor, fold
sources and quad) is drawn; load, bias and LO buffer are schematics, and the
whole-mixer benches still simulate the core's schematic.

```
            testbench                               hodmix
 50 ohm - Lm (Q 10) -> rfp -+
 50 ohm - Lm (Q 10) -> rfn -+-> gm: MT + AT --fold_p/fold_n--> quad (PMOS) --> ifp/ifn --> load: R_L, C_L, bleed sink
                                  ^ vbm ^ vba       ^ fold: cascoded PMOS      ^ LO gates, AC coupled       +-> 2 pF each
 ibias, shift[2:0], aux_en ---> bias ---------------------------------------------+
 50 ohm - lop/lon -----------> lobuf: two inverter chains -------------------------+
```

## Blocks

| Cell | Contents |
|---|---|
| hodmix_gm | MT 20/0.15 and AT 46/0.15 per side, DC block, 0.55 pF shunt MIM, 113 ohm termination to vbm, AT gate coupled from the MT gate and biased from vba |
| hodmix_fold | PMOS fold source 320/0.5 under a 100/0.15 cascode, 1.85 mA per side at 27 C |
| hodmix_quad | four PMOS switches 70/0.15, 1 pF LO coupling, 3 kohm gate returns to vblp and vbln |
| hodmix_load | 500 ohm res_high_po and 0.3 pF MIM on each IF output, 0.3 mA NMOS bleed sink |
| hodmix_bias | MT, AT, fold and bleed replicas fed from ibias, 3-bit shift string, aux_en switch, switch-gate bias vbl |
| hodmix_lobuf | two identical two-stage inverter chains |
| hodmix_core, hodmix | wiring only |

## Ports of hodmix

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rfp, rfn | input | RF, 2.40 to 2.48 GHz, after the lumped match (series Lm near 3.3 nH); DC-blocked inside |
| lop, lon | input | complementary rail-to-rail LO, 2.40 to 2.48 GHz |
| ifp, ifn | output | differential IF up to 100 MHz, common mode near 0.35 V at 27 C, 2 pF load each |
| ibias | input | reference current sunk by the IP, 20 uA at 27 C, proportional to absolute temperature |
| shift2, shift1, shift0 | input | static code of the auxiliary bias, default 100; each step moves vba by about 10 mV |
| aux_en | input | high: auxiliary transistors biased; low: their gates at vss |

## Results

All figures come from `signoff run signoff/hodmix.toml` on the schematic
netlists with the kit's transistor models, shift code 100 and aux_en high.
Conversion gain is the differential IF amplitude at 20 MHz over the available
source voltage, into 2 pF on each output. The specification sets gain, IIP3,
S11 and spread on the extracted core, which does not exist yet, so those
figures are schematic figures only.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| Conversion gain, typical | >= 3 dB | 7.0 dB | tt | met |
| Conversion gain | >= 3 dB | 4.8 to 7.8 dB | worst ff_cold | met |
| IIP3 | >= -2 dBm | +4.3 to +10.1 dBm | worst ff_cold | met |
| IIP3, eight mismatch seeds | >= -2 dBm | +4.1 to +6.6 dBm | tt | met |
| MGTR step (AT biased against AT gates at vss) | >= 6 dB | 2.3 dB | tt | missed, pending |
| S11, 2.40 to 2.48 GHz | <= -8 dB | -15.0 to -20.5 dB | worst ss_hot | met |
| Gain spread over supply and temperature | <= 3 dB | 0.8 to 1.9 dB | worst ff_cold | met |
| Power, LO buffer and bias included | <= 12 mW | 11.2 mW | tt | met |
| IIP3, stretch | >= +5 dBm | +4.3 dBm | ff_cold | missed (stretch) |
| DSB noise figure, an estimate from .noise with the switches static | <= 14 dB | 16.4 dB | tt | missed (stretch) |
| Model IIP3 against transistors | <= 1.5 dB | no model yet | tt | pending |
| Fold cascode margin, a project row | >= 0.15 V | -0.18 V | ss_hot | missed, pending |
| Solver agreement of the IM3 products, a project row | <= 0.5 dB | 0.08 dB | tt, ss_cold | met |

Open items, with their reasons and best figures, are listed in
`signoff/pending`. The design review and its coverage are in
`doc/design_review.rst`, and design failures met on the way are in
`doc/notes/`.

## Getting started

The main job, conversion gain, two-tone, S11 and supply power of the whole
mixer at one point (typical by default):

    make sim CORNER=tt TEMP=27 VDD=1.8

The tests, which CI runs:

    make test

`make test` draws the core, runs the pytest tests of the measurement code and
then `signoff run` on each configuration in `signoff/`. Other targets are
`make size F=2.44e9` (AT width and bias from ngspice sweeps, checked at tt by
a two-tone transient of the stage, written to `build/size/`; 253 s of CPU, of
which the two-tone check took 20 s), `make iip3 CORNER=ff` and `make split`
(IIP3 of the MGTR stage and of the quad apart, and the RF current share).
`doc/size_table.md` is the committed copy of `build/size/size_table.md`.

## Core layout

`layout/hodmix_core.tcl` draws `hodmix_core` in Magic from the kit's device
generators and writes `build/gds/hodmix_core.gds`. The sizes are variables at
the top of the script, and placement and wiring follow from them, so a new
width, length, finger count, MIM side or resistor size is a change of those
lines and of the schematic. The MT and AT of both sides share one
common-centroid row of one- and two-finger units between dummies, each fold
node's two switches share one diffusion, and the fold sources are one
interdigitated diffusion under the cascodes.

    make layout       # build/gds/hodmix_core.gds, about 1 s
    make extract      # build/extracted/hodmix_core.spice, capacitance only, about 3 s
    make lvs          # signoff's LVS of the layout against cells/hodmix_core.spice and its blocks

`signoff run signoff/hodmix_core.toml` checks DRC, LVS and extraction, and the
row core_transconductance: the differential RF-to-IF transconductance at
2.44 GHz with the LO held (`benches/core_gm.sp`), at least 4.5 mS at tt,
ss_cold and ff_hot. It took 16 s of wall time on two cores. The drawn core
measures 4.77 to 5.56 mS against 5.29 to 5.78 mS for its schematic, and it
covers 17,087 um2.

![hodmix_core layout](doc/hodmix_core.png)

`doc/hodmix_core.png` is generated by `make layout-png` (`doc/layout_png.py`).

## Tools

The project needs ngspice (45 was used), Magic (8.3.629 was used), the
SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest, and
`signoff`, the project's sign-off command. The layout picture also needs
KLayout's Python module. No script uses scipy yet, so it is not installed. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. Today the run ends `SIGNOFF OPEN`, because the
items in `signoff/pending` are still open. `.ci/run` installs the Python
packages (and ngspice from Debian if it is missing) and runs `make test`.

## Run time

One `signoff run signoff/hodmix.toml -j 3` took 5.3 minutes of wall time and
14.3 CPU minutes. CPU time of one run of each bench at
tt, measured with `signoff sim`:

| Bench | What it runs | CPU time |
|---|---|---|
| mix | 70 ns transient, one tone | 9 s |
| iip3 | 400 ns two-tone transient | 35 s |
| mgtr | two 400 ns two-tone transients | 66 s |
| s11 | .ac, 17 points | 1.5 s |
| spread | four 70 ns transients | 24 s |
| noise | two .noise and two .ac points | 1.9 s |
| tolerance | 400 ns two-tone at the bench's settings and at half step, reltol 1e-5 | 110 s |

A whole `signoff run` holds 5 mix, 13 iip3 (eight of them mismatch seeds),
1 mgtr, 5 s11, 3 spread, 1 noise and 2 tolerance runs. The CI run on a clean
clone, pytest included, took 3.1 minutes of wall time (14.3 CPU minutes).
