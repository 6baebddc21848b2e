# Hodmix

Hodmix is a 2.4 GHz double-balanced down-conversion mixer IP on SKY130 for the
receiver of a wireless microcontroller. Its transconductor is a tail-less
pseudo-differential common-source pair linearised by multiple gated
transistors (MGTR): a main transistor in strong inversion and an auxiliary
transistor in subthreshold, whose g_m'' cancel. The RF current is folded into
a PMOS switching quad, so no branch stacks more than one device under its
load. The target is an IIP3 of at least -2 dBm at every corner from -40 to
125 C with no trim, from a 1.62 to 1.98 V supply.

The core (transconductor, fold sources and quad) is drawn and extracted, and
the whole-mixer benches simulate its extraction. Load, bias and LO buffer are
schematics.

```
            testbench                                      hodmix
 50 ohm - Lm 8.2 nH (Q 10) -> rfp -+
 50 ohm - Lm 8.2 nH (Q 10) -> rfn -+-> gm: MT + AT --fold_p/fold_n--> quad (PMOS) --> ifp/ifn --> load: R_L, C_L, bleed sink
                                         ^ vbm ^ vba       ^ fold: cascoded PMOS      ^ LO gates, AC coupled       +-> 2 pF each
 ibias, shift[2:0], aux_en ----------> bias ---------------------------------------------+
 50 ohm - lop/lon ------------------> lobuf: two inverter chains -------------------------+
```

## Blocks

| Cell | Contents |
|---|---|
| hodmix_gm | MT 8/0.15 (4 fingers) and AT 18/0.15 (9 fingers) per side, DC block of 3 x 1.8 pF, 0.36 pF shunt MIM, 650 ohm termination to vbm, AT gate coupled from the MT gate and biased from vba through 3.2 kohm |
| hodmix_fold | PMOS fold source 560/0.5 under a 120/0.15 cascode; 1.26 mA a side reaches the switches at tt (iip3 bench, extracted core, recorded run of commit cd2ce8e) |
| hodmix_quad | four PMOS switches 50/0.15, 1 pF LO coupling, 3 kohm gate returns to vblp and vbln |
| hodmix_load | 600 ohm res_high_po and 0.13 pF MIM on each IF output, 0.71 mA NMOS bleed sink (140/1) |
| hodmix_bias | MT, fold and bleed replicas fed from ibias; AT bias vba as the mean of an AT replica and a long-channel replica on one 3-bit shift string; aux_en switch; fold cascode bias vbc from one pfet diode; switch-gate bias vbl from a switch replica under a PTAT drop |
| hodmix_lobuf | two identical two-stage inverter chains (stage 1 6/18, stage 2 11.8/36), 270 ohm gate resistors, 5.1 and 3.6 kohm across the complementary pairs, 12 fF stage-2 neutralisation MIMs to the other chain |
| hodmix_core, hodmix | wiring only |

## Ports of hodmix

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rfp, rfn | input | RF, 2.40 to 2.48 GHz, after the lumped match (series Lm of 8.2 nH, Q 10, outside the IP); DC-blocked inside |
| lop, lon | input | complementary rail-to-rail LO, 2.40 to 2.48 GHz |
| ifp, ifn | output | differential IF up to 100 MHz, 2 pF load each, DC level set by R_L and what the bleed sink leaves |
| ibias | input | reference current sunk by the IP, 20 uA at 27 C, proportional to absolute temperature |
| shift2, shift1, shift0 | input | static code of the auxiliary bias, default 100; each step moves vba by 10.8 mV at tt and 7.5 to 16.1 mV over the corners (bias_block bench, schematic; doc/notes/at-bias-law.md) |
| aux_en | input | high: auxiliary transistors biased; low: their gates at vss |

## Results

Every figure below is from the recorded run of `signoff run
signoff/hodmix.toml` at commit cd2ce8e on a clean clone (doc/data/signoff),
with shift code 100 and aux_en high, unless the row says otherwise.
"Extracted" means the whole mixer with the extracted hodmix_core
(capacitance only) and the schematics of hodmix_load, hodmix_bias and
hodmix_lobuf; signoff labels such runs "on the schematic" because those three
blocks are not drawn. The mgtr row runs the schematic core, with the wire and
plate capacitance of its extraction (`make wires`), as the specification
sets it. Conversion gain is the differential IF amplitude at 20 MHz over the
available source voltage, into 2 pF on each output.

| Row | Limit | Figure | Worst corner | Netlist, bench | Status |
|---|---|---|---|---|---|
| Conversion gain, typical | >= 3 dB | 6.02 dB | tt | extracted, mix | met |
| Conversion gain | >= 3 dB | 4.43 to 6.36 dB | ff_cold | extracted, mix | met |
| IIP3 | >= -2 dBm | +0.44 to +6.59 dBm (ss_cold +2.50, ff_cold +2.69) | ss_hot | extracted, iip3 | met |
| IIP3, eight mismatch seeds | >= -2 dBm | +2.80 to +6.68 dBm | tt | extracted, iip3 | met |
| MGTR step (AT biased against AT gates at vss) | >= 6 dB | 7.63 dB (+6.64 against -0.99 dBm) | tt | schematic with wire loads, mgtr | met |
| S11, 2.40 to 2.48 GHz | <= -8 dB | -15.5 to -21.7 dB | ff_hot | extracted, s11 | met |
| Gain spread over supply and temperature | <= 3 dB | 0.71 to 1.60 dB | ss_hot | extracted, spread | met |
| Power, LO buffer and bias included | <= 12 mW | 11.27 mW | tt | extracted, mix | met |
| IIP3, stretch | >= +5 dBm | +0.44 dBm | ss_hot | extracted, iip3 | missed (stretch), listed |
| DSB noise figure, an estimate from .noise with the switches static, IF-side devices counted at the IF only | <= 14 dB | 18.59 dB | tt | extracted, noise | missed (stretch), listed |
| IF common mode, reported | none | 0.23 to 0.53 V (0.34 V at tt) | ss_hot highest, ff_cold lowest | extracted, mix | reported |
| Model IIP3 against transistors | <= 1.5 dB | 0.22 dB (model +6.81, transistors +6.59 dBm) | tt | model and extracted, model | met |
| Model IIP3, a project row | >= -2 dBm | +6.81 dBm | tt | model, model | met |
| LO input real part, 2.3 to 2.6 GHz, a project row | >= 0 ohm | 289 to 426 ohm | ff_cold | extracted, lo_port | met |
| IF pole with 2 pF on each output, a project row | >= 100 MHz | 103 to 148 MHz | ss_hot | extracted, if_pole | met |
| Fold cascode margin, a project row | >= 0.15 V | -0.096 V (0.159 to 0.546 V elsewhere) | ss_hot | extracted, mix | missed, pending |
| Switch-current sigma over the eight seeds, a project row | <= 40 uA | 15.5 uA | tt | extracted, iip3 | met |
| Solver agreement of the IM3 products, a project row | <= 0.5 dB | 0.046 (tt), 0.016 (ss_hot) and 0.057 dB (ff_cold) | ff_cold | extracted, tolerance | met |
| Core transconductance, LO held, a row of hodmix_core | >= 1.9 mS | 2.14 to 2.58 mS (signoff run signoff/hodmix_core.toml in the CI run of commit 76ce970) | ss_cold | extracted core, core_gm | met |

The run ended `SIGNOFF OPEN`, with the fold cascode margin at ss_hot as its
only open row, and both planted circuit faults caught. With 5 % more bench
current (`--at ibias_scale=1.05`) the mix bench at tt on the extracted core
reads 11.61 mW, within the 12 mW limit (a scratch copy with the circuit of commit e0c1660, which is that of the recorded run).
Over the eight mismatch seeds the MGTR step reads 5.62 to 7.73 dB on the
schematic, two seeds under 6 dB (doc/notes/mgtr-step.md, section
"Mismatch"); the row itself is nominal.

`doc/datasheet.md` gives every row at each corner from the recorded run.
Crossings outside the CI corners are in `doc/crossings.md` (`make
crossings`), run on an earlier circuit. Open items, with their reasons and
best figures, are listed in `signoff/pending`. The design reviews and their
coverage are in `doc/design_review.rst`, and design failures met on the way
are in `doc/notes/`.

## Getting started

The main job, conversion gain, two-tone, S11 and supply power of the whole
mixer at one point (typical by default):

    make sim CORNER=tt TEMP=27 VDD=1.8

The tests, which CI runs:

    make test

`make test` draws the core, runs the pytest tests of the measurement code and
then `signoff run` on each configuration in `signoff/`. Other targets are
`make size F=2.44e9` (AT width and bias from ngspice sweeps, checked at tt by
a two-tone transient of the stage, written to `build/size/`; 366 s of CPU in the
run of doc/notes/at-bias-law.md), `make iip3 CORNER=ff`, `make split`
(IIP3 of the MGTR stage and of the quad apart, the stage against its drain
termination, the switches alone, and the RF current share), `make split-stack`
(the stack without bleed sinks and fold cascode, one element at a time, about
40 runs of the two-tone at tt; doc/notes/noise.md), `make stress`
(largest voltage across every terminal pair of every MOS), `make window` (the
mix figures against a settled window) and `make crossings` (the crossings
outside CI, written to `doc/crossings.md`; 8.5 CPU minutes on the first
core, not timed again).
`doc/size_table.md` is the committed copy of `build/size/size_table.md`.

## Noise

The noise bench holds the switches static and counts each device at the
2.46 GHz sideband, except those of hodmix_load, which count at the IF only,
because a switching mixer does not bring their sideband noise down. It
prints the split by block in units of the source's own noise (rows nf_part_*,
reported). In the recorded run of commit cd2ce8e at tt on the extracted core
the bleed sinks and R_L take 45.3 of the 72.2 units and the fold sources and cascodes 16.3. The
attempts at the 14 dB stretch, and why the stack stays, are in
doc/notes/noise.md.

## Model

`model/hodmix.va` is the Verilog-A model: a polynomial transconductor on each
side (g1, g2 and g3 of the pin voltage, g1 and g3 complex at 2.44 GHz), tanh
commutation by the LO pins and a single-pole IF load.

    make model        # build/hodmix.osdi, compiled with OpenVAF
    make sweep        # model fit at tt and ss_hot, then -40 to +5 dBm a tone, into doc/data/

The model bench of `signoff/hodmix.toml` (`hodmix/model.py`) fits it to the
extracted core with the LO held and runs the model's two-tone and the whole
mixer's transistor two-tone in the same run. The fit, its agreement and a
step-size trap are in `doc/notes/model-fit.md`. `make sweep`
(`hodmix/sweep.py`) writes `doc/data/sweep_tt.csv`, `sweep_ss_hot.csv` and
`sweep_summary.json`, about 4 CPU minutes for each fit and 3 for each sweep.

## Datasheet

`make datasheet` writes `doc/datasheet.md` and its plots in `doc/datasheet/`
(`hodmix/datasheet.py`). It reads a whole `signoff run` recorded in
`doc/data/signoff/`, the curve CSVs in `doc/data/` and the Verilog-A model's
power sweep, and it stops with a message naming any input that is missing or
does not parse.

`make record` copies `build/signoff/hodmix/spec/table.md` and `values.csv`
into `doc/data/signoff/` with a first line naming the command, commit and date
of the run. It refuses a run whose inputs differ from the commit's files.
The copy there is a run of commit cd2ce8e on a clean clone:

    make record RUN=/path/to/run COMMIT=cd2ce8e DATE=2026-12-25 COMMAND="signoff run signoff/hodmix.toml on a clean clone, HOME empty"

The curves run outside CI from `signoff/datasheet/hodmix_datasheet.toml`,
which includes `signoff/hodmix.toml`, three runs at a time. The benches take
the shift code from the parameter shift_code (4, code 100, unless given), so
`--at shift_code=N` runs another code. Every deck that drives its own
reference current scales it by ibias_scale (1 unless given), so
`--at ibias_scale=1.05` runs with 5 % more bench current.

| Target | Runs | Output | CPU time |
|---|---|---|---|
| make curve-iip3 | iip3 at tt for codes 000 to 111, and with aux_en low at code 100 | doc/data/iip3_code.csv | 1407 s |
| make curve-gain | mix at tt, -40, 0, 27, 85 and 125 C at 1.62, 1.8 and 1.98 V | doc/data/gain_temperature.csv | 667 s |
| make curve-s11 | s11_sweep, 2.30 to 2.60 GHz, at the five corners | doc/data/s11_sweep.csv | 21 s |
| make code-scan | iip3 for codes 000 to 111 at the five corners; `SCAN_CORNERS=ff_cold` runs one corner | doc/data/code_scan.csv, code_scan.md | about 2 CPU hours |

`make curves` runs all three. The gain sweep also shows the fold cascode
margin below its 0.15 V at tt outside the CI corners: 0.095 V at 1.62 V and
27 C, down to -0.062 V at 1.62 V and 125 C, and 0.049 V at 1.8 V and 125 C.

The code scan writes one row for each corner and code, with the IIP3, both
floor margins, vba and the commit that the run started from. A run that gives
no IIP3 (IM3 too close to the window floor, for example) keeps its row with
the reason, and the target then exits non-zero. `code_scan.md` gives each
corner's best code and whether code 100 lies within one step of it. A corner
where any code has no figure is not judged, and a corner run alone replaces
only its own rows. The committed scan (runs of commit e0c1660, the circuit of
the recorded run, 6348 CPU s at three runs at a time) finds code 100 best at
tt and three or four codes off the best at the other four corners; the AT
bias law is listed in `signoff/pending` for that (doc/notes/at-bias-law.md).

## Core layout

`layout/hodmix_core.tcl` draws `hodmix_core` in Magic from the kit's device
generators and writes `build/gds/hodmix_core.gds`. The sizes are variables at
the top of the script, and placement and wiring follow from them, so a new
width, length, finger count, MIM side or resistor size is a change of those
lines and of the schematic. The MT and AT of both sides share one
common-centroid row of one- and two-finger units between dummies, each fold
node's two switches share one diffusion, and the fold sources are one
interdigitated diffusion under the cascodes.

    make layout       # build/gds/hodmix_core.gds, 1.6 s of wall time here
    make extract      # build/extracted/hodmix_core.spice, capacitance only, 4.4 s
    make lvs          # signoff's LVS of the layout against cells/hodmix_core.spice and its blocks

`signoff run signoff/hodmix_core.toml` checks DRC, LVS and extraction, and the
row core_transconductance: the differential RF-to-IF transconductance at
2.44 GHz with the LO held (`benches/core_gm.sp`), at least 1.9 mS at tt,
ss_cold and ff_hot, and a planted layout fault (an AT finger moved to the
other side, `tests/faults/at_unit_wrong_side.patch`) that LVS must catch. The
1.9 mS follows the same rule as the first core's 4.5 mS: the schematic core's
weakest corner (2.30 mS at ss_cold, `signoff sim --schematic
signoff/hodmix_core.toml core_gm --corner ss_cold` at commit 76ce970) less
the share of gain that the whole mixer's worst corner holds over the 3 dB
limit (16 % in amplitude), applied to the 0.4x transconductor. In the CI run
of commit 76ce970 on a clean clone it ended SIGNOFF PASS, its checks taking
2 to 10 s each. The drawn core, extracted, measures 2.14 (ss_cold) to
2.58 mS in that run and covers 21,480 um2.

![hodmix_core layout](doc/hodmix_core.png)

`doc/hodmix_core.png` is generated by `make layout-png` (`doc/layout_png.py`).

## Tools

The project needs ngspice (45 was used), Magic (8.3.629 was used), the
SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest, and
`signoff`, the project's sign-off command. The layout picture also needs
KLayout's Python module, and OpenVAF for the model. No script uses scipy yet, so it is not installed. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. Today the run ends `SIGNOFF OPEN`, because the
items in `signoff/pending` are still open. `.ci/run` installs the Python
packages (and ngspice from Debian if it is missing) and runs `make test`.

## Run time

CPU time of one run of each bench at tt, measured with `signoff sim` on this
machine while other runs shared its cores, on the circuit before the gain
partition (the benches are the same; the times were not measured again):

| Bench | Netlist | What it runs | CPU time |
|---|---|---|---|
| mix | extracted | 70 ns transient, one tone | 41 s |
| iip3 | extracted | 300 ns two-tone transient | 165 to 185 s |
| s11 | extracted | .ac, 17 points | 3 s |
| spread | extracted | four 70 ns transients | 135 to 142 s |
| noise | extracted | two .noise and two .ac points | 4 s |
| lo_port | extracted | five 12 ns transients, a DC sweep and two .ac sweeps | 42 s |
| tolerance | extracted | the iip3 run, then at half the step and a tenth of reltol | 474 s |
| mgtr | schematic | two 300 ns two-tone transients | 67 s |

A whole `signoff run` holds 5 mix, 13 iip3 (eight of them mismatch seeds),
1 mgtr, 5 s11, 3 spread, 1 noise, 5 lo_port, 5 if_pole, 3 tolerance and 1
model runs, and the faults check repeats the rows that the two circuit faults
must fail. The recorded run of commit cd2ce8e took 828 s of wall time for
its rows and 243 s for the faults on the eight cores, with nothing else
running. `.ci/run` on a clean clone of commit 76ce970 with an
empty HOME (pytest and both configurations) took 1178 s (19.6 minutes) of
wall time on the eight cores, with nothing else running; its CPU time was not
measured. `.ci/run` on a clean clone of commit b0b2e30 (the circuit of the
recorded run) with an empty HOME took 2259 s (37.6 minutes) of wall time and
190 CPU minutes on a later machine of the same kind, over the 30 minutes that
CI aims at: its rows took 1782 s and its faults 417 s, and a run was
slower among eight than alone (the mix bench at tt took 126 s in that run
and 51 s alone). The longest runs were the three tolerance runs (811 to 939 s),
which started 789 to 839 s in, after the runs of the locked rows' benches.
