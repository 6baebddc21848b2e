"""AT width and gate shift of the MGTR transconductor, from ngspice sweeps with the fold-node termination.

The complex G_m'' method is that of the thesis "Low-Power and High-Linearity Mixer Adopting Derivative
Cancellation by Complex Transconductance Equivalent Circuit", section 4.2.3.
"""

import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from hodmix.iip3 import MeasurementError, Plan, Record, measure

LENGTH = 0.15
FINGER = 2.0
MT_FINGERS = 10
AT_REFERENCE_FINGERS = 8
SWITCH = "w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64"
FOLD_CAP = 250e-15
IF_LEVEL = 0.35
FOLD_TARGET = 0.8
MT_CURRENT = 0.8e-3
FOLD_CURRENT = 1.85e-3
T_REFERENCE = 300.15
STEP = 5e-3
CHUNK = 200
SWEEP = (0.30, 1.15)
FINGERS = (4, 32)
COARSE_FINGERS = range(4, 33, 4)
COARSE_SHIFTS = np.arange(0.12, 0.505, 0.010)
FINE_SHIFT = 2e-3
FINE_SPAN = 12e-3
SHIFT_ERROR = 6e-3
TOLERANCE_DB = 1.0

# two-tone check at tt
TONE_OFFSETS = (20e6, 30e6)
PIN_DBM = -30.0
SOURCE_TONE = 14.142e-3
MATCH_INDUCTOR = 3.3e-9
MATCH_Q = 10
TWO_TONE_SHIFTS = np.arange(-40e-3, 40.5e-3, 10e-3)
TWO_TONE_STEP = 2e-12
TWO_TONE_STARTS = (2e-9, 102e-9)
TWO_TONE_WINDOW = 100e-9
GM_CELL = Path(__file__).resolve().parent.parent / "cells" / "hodmix_gm.spice"

CORNERS = [
    dict(name="tt", process="tt", vdd=1.8, temp=27, passives="nom"),
    dict(name="ss_cold", process="ss", vdd=1.62, temp=-40, passives="high"),
    dict(name="ss_hot", process="ss", vdd=1.62, temp=125, passives="high"),
    dict(name="ff_cold", process="ff", vdd=1.98, temp=-40, passives="low"),
    dict(name="ff_hot", process="ff", vdd=1.98, temp=125, passives="low"),
    dict(name="ss_rcl", process="ss", vdd=1.8, temp=27, passives="low"),
    dict(name="ff_rch", process="ff", vdd=1.8, temp=27, passives="high"),
]

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"unable to open|undefined parameter|no such command|is not a valid .* line|too (few|many) parameters",
                   re.I | re.M)


class SizingError(Exception):
    pass


def at_budget(corner):
    """Largest AT current as a fraction of I_MT: 5 % at tt, 15 % at every other corner."""
    return 0.05 if corner["name"] == "tt" else 0.15


def ptat(corner):
    return (corner["temp"] + 273.15) / T_REFERENCE


def geometry(fingers):
    """Instance parameters of an nfet_01v8 of 2 um fingers, junctions from the finger layout."""
    wf = FINGER
    odd, even = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"w={fingers * wf:g} l={LENGTH:g} nf={fingers} ad={odd * wf * 0.29:.4g} as={even * wf * 0.29:.4g} "
            f"pd={2 * odd * (wf + 0.29):.4g} ps={2 * even * (wf + 0.29):.4g}")


# Models

def model_header(corner, folder):
    """Models of one corner, built from the kit's .lib section with the passive corner swapped in.

    Only the continuous models are loaded. The section's legacy discrete files (RF, vpp, SONOS, SRAM) are
    left out because nothing here uses them and they cost most of the load time.
    """
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    text = (kit / "sky130.lib.spice").read_text()
    section = re.search(rf"^\.lib {corner['process']}\s*$(.*?)^\.endl", text, re.S | re.M)
    if section is None:
        raise SizingError(f"no section {corner['process']} in {kit / 'sky130.lib.spice'}")
    lines = []
    for line in section[1].splitlines():
        words = line.split()
        if line.startswith(".param"):
            lines.append(line)
        elif line.startswith(".include") and words[1].strip("\"'").startswith("continuous/"):
            name = words[1].strip("\"'")
            if corner["passives"] != "nom":
                name = name.replace("res_nom", f"res_{corner['passives']}").replace("cap_nom", f"cap_{corner['passives']}")
            lines.append(f".include {kit / name}")
    if not any("parameters_fet" in line for line in lines) or not any("models_fet" in line for line in lines):
        raise SizingError(f"section {corner['process']} gave no transistor models")
    path = folder / f"models_{corner['name']}.spice"
    path.write_text(f"* {corner['name']} models from sky130.lib.spice section {corner['process']}\n" + "\n".join(lines) + "\n")
    return path


# ngspice

def run_deck(path, body, folder):
    path.write_text(body)
    log = path.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=environment, timeout=600)
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise SizingError(f"{path.name} failed: {reason}; see {log}")
    return text


def read_raw(path):
    """Vectors of an ngspice binary raw file with one plot, by lower-case name."""
    if not path.exists():
        raise SizingError(f"{path} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SizingError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    complex_data = "complex" in fields["Flags"]
    start = header.index("Variables:") + 1
    names = [header[start + k].split()[1].lower() for k in range(count)]
    width = 2 if complex_data else 1
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=marker + 8)
    if values.size != points * count * width:
        raise SizingError(f"{path} is truncated")
    values = values.reshape(points, count, width)
    table = values[..., 0] + 1j * values[..., 1] if complex_data else values[..., 0]
    return {name: table[:, k] for k, name in enumerate(names)}


def control(freq, saves):
    lines = [".save " + " ".join(saves[k:k + 40]) for k in range(0, len(saves), 40)]
    return "\n".join(lines + [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        "write op.raw",
        "ac lin 1 1 1",
        "write lf.raw",
        f"ac lin 1 {freq:.6g} {freq:.6g}",
        "write rf.raw",
        ".endc",
        ".end",
    ]) + "\n"


def preamble(title, models, corner, gate_switch):
    return "\n".join([
        title,
        f".include {models}",
        f".temp {corner['temp']}",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        f"vdd vdd 0 {corner['vdd']}",
        f"vif if 0 {IF_LEVEL}",
        f"vgsw gsw 0 {gate_switch:.6f}",
    ]) + "\n"


def fold_bench(tag, fold_current, mt_gate=None, at_gate=None, at_fingers=0):
    """One fold node: ideal fold source, static on-switch, lumped capacitance, and MT and/or AT on it.

    The drain currents are sensed from the fold node into each drain, so each gate's AC source of 1 V gives G_m.
    """
    lines = [
        f"ifold_{tag} vdd f_{tag} {fold_current:.6e}",
        f"xsw_{tag} if gsw f_{tag} vdd sky130_fd_pr__pfet_01v8 {SWITCH}",
        f"cfold_{tag} f_{tag} 0 {FOLD_CAP:.3e}",
    ]
    saves = [f"v(f_{tag})"]
    if mt_gate is not None:
        lines += [f"vgm_{tag} gm_{tag} 0 dc {mt_gate:.6f} ac 1",
                  f"vsm_{tag} f_{tag} dm_{tag} 0",
                  f"xmt_{tag} dm_{tag} gm_{tag} 0 0 sky130_fd_pr__nfet_01v8 {geometry(MT_FINGERS)}"]
        saves.append(f"i(vsm_{tag})")
    if at_gate is not None:
        lines += [f"vga_{tag} ga_{tag} 0 dc {at_gate:.6f} ac 1",
                  f"vsa_{tag} f_{tag} da_{tag} 0",
                  f"xat_{tag} da_{tag} ga_{tag} 0 0 sky130_fd_pr__nfet_01v8 {geometry(at_fingers)}"]
        saves.append(f"i(vsa_{tag})")
    return "\n".join(lines) + "\n", saves


def simulate(name, benches, models, corner, folder, freq, gate_switch):
    """Operating point, 1 Hz and F results of many fold benches, as one dict per analysis.

    The benches go in decks of at most CHUNK, because ngspice's time per bench grows with the size of the deck.
    """
    op, low, high = {}, {}, {}
    for first in range(0, len(benches), CHUNK):
        part = benches[first:first + CHUNK]
        text = "".join(bench for bench, _ in part)
        saves = [save for _, names in part for save in names]
        deck = folder / f"{name}_{first // CHUNK:03d}.sp"
        title = f"{name} {first // CHUNK} at {corner['name']}"
        run_deck(deck, preamble(title, models, corner, gate_switch) + text + control(freq, saves), folder)
        for plot, analysis in ((op, "op"), (low, "lf"), (high, "rf")):
            raw = read_raw(folder / f"{analysis}.raw")
            missing = [save for save in saves if save not in raw]
            if missing:
                raise SizingError(f"{deck.name}: {missing[0]} missing from {analysis}.raw")
            plot.update({key: value[0] for key, value in raw.items()})
            (folder / f"{analysis}.raw").rename(folder / f"{name}_{first // CHUNK:03d}_{analysis}.raw")
    return op, low, high


# Derivatives

def _fit_kernels(points=5):
    """Rows that give the first and second derivative at the centre of a least-squares cubic through equally spaced points."""
    x = np.arange(points) - points // 2
    solve = np.linalg.pinv(np.vander(x, 4, increasing=True))
    return solve[1], 2 * solve[2]


FIRST, SECOND = _fit_kernels()


def derivatives(values, step):
    """First and second derivative of sampled values along the last axis, from local cubic fits; nan at the ends.

    This is the fit used for every G_m'' here: G_m (complex at F, or real at DC) is fitted by least squares with a
    cubic in V_GS over five points 5 mV apart (a Savitzky-Golay filter), and the fit's derivatives are taken at the
    centre point. The window is kept short because the AT's g_m'' changes by e^1 in n kT/q (about 25 mV at -40 C).
    """
    values = np.asarray(values)
    half = len(FIRST) // 2
    blank = complex(np.nan, np.nan) if np.iscomplexobj(values) else np.nan
    first = np.full(values.shape, blank, dtype=values.dtype)
    second = np.full(values.shape, blank, dtype=values.dtype)
    for k in range(half, values.shape[-1] - half):
        window = values[..., k - half:k + half + 1]
        first[..., k] = window @ FIRST / step
        second[..., k] = window @ SECOND / step ** 2
    return first, second


def centre_derivatives(window, step):
    window = np.asarray(window)
    return window @ FIRST / step, window @ SECOND / step ** 2


# Switch gate

def switch_gate(corner, models, folder):
    """Gate voltage of the static on-switch that holds the fold node at 0.8 V with I_fold - I_MT at tt."""
    current = (FOLD_CURRENT - MT_CURRENT) * ptat(corner)
    deck = "\n".join([
        "switch gate for the sizing bench",
        f".include {models}",
        f".temp {corner['temp']}",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        f"vdd vdd 0 {corner['vdd']}",
        f"vfold f 0 {FOLD_TARGET}",
        f"vif if 0 {IF_LEVEL}",
        "vgsw gsw 0 0",
        f"xsw if gsw f vdd sky130_fd_pr__pfet_01v8 {SWITCH}",
        ".save i(vfold)",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "dc vgsw -0.8 0.4 0.002",
        "write switch.raw",
        ".endc",
        ".end",
    ]) + "\n"
    run_deck(folder / "switch.sp", deck, folder)
    raw = read_raw(folder / "switch.raw")
    gate, drawn = next(iter(raw.values())), -raw["i(vfold)"]
    order = np.argsort(drawn)
    if not drawn.min() < current < drawn.max():
        raise SizingError("the on-switch cannot carry the fold current at 0.8 V")
    return float(np.interp(current, drawn[order], gate[order]))


# Sweeps

def sweep(corner, models, folder, freq, gate_switch):
    """MT alone and the reference AT alone, one fold node for each V_GS point."""
    grid = np.round(np.arange(SWEEP[0], SWEEP[1] + STEP / 2, STEP), 6)
    fold = FOLD_CURRENT * ptat(corner)
    # AT alone sees the fold current less the MT's bias current, so the switch runs as in the core.
    fold_less_mt = (FOLD_CURRENT - MT_CURRENT) * ptat(corner)
    benches = []
    for k, v in enumerate(grid):
        benches.append(fold_bench(f"m{k}", fold, mt_gate=v))
        benches.append(fold_bench(f"a{k}", fold_less_mt, at_gate=v, at_fingers=AT_REFERENCE_FINGERS))
    op, low, high = simulate("sweep", benches, models, corner, folder, freq, gate_switch)
    result = {"v": grid}
    for kind, sense, tag in (("mt", "vsm_m", "m"), ("at", "vsa_a", "a")):
        current = np.array([op[f"i({sense}{k})"] for k in range(len(grid))])
        gm_dc = np.array([low[f"i({sense}{k})"].real for k in range(len(grid))])
        gm_rf = np.array([high[f"i({sense}{k})"] for k in range(len(grid))])
        fold_v = np.array([op[f"v(f_{tag}{k})"] for k in range(len(grid))])
        g1_dc, g2_dc = derivatives(gm_dc, STEP)
        g1_rf, g2_rf = derivatives(gm_rf, STEP)
        check_gm(kind, corner, grid, current, gm_dc)
        result[kind] = dict(current=current, gm_dc=gm_dc, gm1_dc=g1_dc, gm2_dc=g2_dc, gm_rf=gm_rf, gm1_rf=g1_rf,
                            gm2_rf=g2_rf, fold=fold_v)
    return result


def check_gm(kind, corner, grid, current, gm_dc):
    """The 1 Hz G_m must be the slope of the operating-point current; a mismatch means the bench or the raw file is wrong."""
    slope = np.gradient(current, grid)
    live = (current > 20e-6) & (current < 0.7 * current.max())
    error = np.abs(slope[live] - gm_dc[live]) / np.abs(gm_dc[live])
    if not live.any() or np.nanmax(error) > 0.02:
        raise SizingError(f"{kind} at {corner['name']}: 1 Hz G_m disagrees with the DC slope")


def mt_bias(data, target):
    """V_GS at which MT alone draws the target current, by Newton steps on the local quadratic."""
    v, current, gm, gm1 = data["v"], data["mt"]["current"], data["mt"]["gm_dc"], data["mt"]["gm1_dc"]
    k = int(np.searchsorted(current, target))
    if k < 3 or k > len(v) - 3:
        raise SizingError("MT bias point outside the sweep")
    k = k if abs(current[k] - target) < abs(current[k - 1] - target) else k - 1
    dv = 0.0
    for _ in range(20):
        residue = current[k] + gm[k] * dv + 0.5 * gm1[k] * dv ** 2 - target
        dv -= residue / (gm[k] + gm1[k] * dv)
    return float(v[k] + dv)


def shift_for_density(data, bias, density):
    """Shift that puts the AT at a current density (A per finger) at this corner's MT bias."""
    per_finger = data["at"]["current"] / AT_REFERENCE_FINGERS
    live = per_finger > 1e-12
    gate = float(np.interp(np.log(density), np.log(per_finger[live]), data["v"][live]))
    return bias - gate


def candidates(stage, corner, models, folder, freq, gate_switch, bias, plan):
    """MT + AT on one fold node for each (fingers, shift), five V_GS points around the MT bias each."""
    fold = FOLD_CURRENT * ptat(corner)
    offsets = (np.arange(len(FIRST)) - len(FIRST) // 2) * STEP
    centre = len(offsets) // 2
    benches = [fold_bench(f"r{j}", fold, mt_gate=bias + offset) for j, offset in enumerate(offsets)]
    for c, (fingers, shift) in enumerate(plan):
        for j, offset in enumerate(offsets):
            benches.append(fold_bench(f"c{c}_{j}", fold, mt_gate=bias + offset, at_gate=bias + offset - shift,
                                      at_fingers=fingers))
    op, low, high = simulate(stage, benches, models, corner, folder, freq, gate_switch)

    rf = np.array([high[f"i(vsm_r{j})"] for j in range(len(offsets))])
    dc = np.array([low[f"i(vsm_r{j})"].real for j in range(len(offsets))])
    mt_alone = dict(gm2_rf=centre_derivatives(rf, STEP)[1], gm2_dc=centre_derivatives(dc, STEP)[1], gm_rf=rf[centre],
                    gm_dc=dc[centre], current=op[f"i(vsm_r{centre})"], fold=op[f"v(f_r{centre})"])
    rows = []
    for c, (fingers, shift) in enumerate(plan):
        tags = [f"c{c}_{j}" for j in range(len(offsets))]
        rf = np.array([high[f"i(vsm_{t})"] + high[f"i(vsa_{t})"] for t in tags])
        dc = np.array([low[f"i(vsm_{t})"].real + low[f"i(vsa_{t})"].real for t in tags])
        middle = tags[centre]
        rows.append(dict(fingers=fingers, shift=shift, gm2_rf=centre_derivatives(rf, STEP)[1],
                         gm2_dc=centre_derivatives(dc, STEP)[1], gm_rf=rf[centre], gm_dc=dc[centre],
                         i_mt=op[f"i(vsm_{middle})"], i_at=op[f"i(vsa_{middle})"], fold=op[f"v(f_{middle})"]))
    return mt_alone, rows


def final_sweep(corner, models, folder, freq, gate_switch, data, fingers, shift):
    """MT + AT and AT alone on the MT's grid at the chosen size, with g_m, g_m' and g_m'' at DC and at F."""
    grid = data["v"][data["v"] - shift >= SWEEP[0] - 1e-9]
    fold = FOLD_CURRENT * ptat(corner)
    fold_less_mt = (FOLD_CURRENT - MT_CURRENT) * ptat(corner)
    benches = []
    for k, v in enumerate(grid):
        benches.append(fold_bench(f"s{k}", fold, mt_gate=v, at_gate=v - shift, at_fingers=fingers))
        benches.append(fold_bench(f"a{k}", fold_less_mt, at_gate=v - shift, at_fingers=fingers))
    op, low, high = simulate("final", benches, models, corner, folder, freq, gate_switch)
    count = range(len(grid))
    result = {"v": grid}
    for part, pick in (("sum", lambda plot, k: plot[f"i(vsm_s{k})"] + plot[f"i(vsa_s{k})"]),
                       ("at", lambda plot, k: plot[f"i(vsa_a{k})"])):
        gm_dc = np.array([pick(low, k).real for k in count])
        gm_rf = np.array([pick(high, k) for k in count])
        g1_dc, g2_dc = derivatives(gm_dc, STEP)
        g1_rf, g2_rf = derivatives(gm_rf, STEP)
        result[part] = dict(gm_dc=gm_dc, gm1_dc=g1_dc, gm2_dc=g2_dc, gm_rf=gm_rf, gm1_rf=g1_rf, gm2_rf=g2_rf)
    return result


# Two-tone check

def gate_drive(corner, models, folder, freq, gate_switch, bias, shift):
    """MT gate tone per volt of source EMF and the AT gate's tone relative to it, at each tone frequency.

    One .ac run of hodmix_gm behind the bench's match (50 ohm, Lm with Q 10), its drains on the fold nodes and its
    gates biased at the pick, so the transient below can drive ideal gates with what the match delivers.
    """
    tones = [freq + offset for offset in TONE_OFFSETS]
    series = 2 * math.pi * freq * MATCH_INDUCTOR / MATCH_Q
    fold = FOLD_CURRENT * ptat(corner)
    lines = [f".include {GM_CELL}", f"vbm vbm 0 {bias:.6f}", f"vba vba 0 {bias - shift:.6f}"]
    for side, phase in (("p", 0), ("n", 180)):
        lines += [f"vs_{side} s_{side} 0 dc 0 ac 1 {phase}",
                  f"rs_{side} s_{side} a_{side} 50",
                  f"lm_{side} a_{side} b_{side} {MATCH_INDUCTOR:.4e}",
                  f"rm_{side} b_{side} rf{side} {series:.4f}",
                  f"ifold_{side} vdd fold_{side} {fold:.6e}",
                  f"xsw_{side} if gsw fold_{side} vdd sky130_fd_pr__pfet_01v8 {SWITCH}",
                  f"cfold_{side} fold_{side} 0 {FOLD_CAP:.3e}"]
    lines += ["xgm rfp rfn fold_p fold_n vbm vba 0 hodmix_gm",
              ".save v(xgm.gp) v(xgm.ga_p)",
              ".control", "set num_threads=1", "set filetype=binary",
              f"ac lin 11 {tones[0]:.6g} {tones[1]:.6g}", "write drive.raw", ".endc", ".end"]
    run_deck(folder / "drive.sp", preamble(f"gate drive at {corner['name']}", models, corner, gate_switch)
             + "\n".join(lines) + "\n", folder)
    raw = read_raw(folder / "drive.raw")
    ends = [0, -1]
    if not np.allclose(raw["frequency"][ends].real, tones):
        raise SizingError("gate drive: the .ac run missed the tone frequencies")
    mt, at = raw["v(xgm.gp)"][ends], raw["v(xgm.ga_p)"][ends]
    if not (np.all(np.isfinite(mt)) and np.all(np.abs(mt) > 0.1)):
        raise SizingError("gate drive: the MT gate gets no signal through the match")
    return dict(tones=tones, mt=np.abs(mt), at=at / mt)


def two_tone(tag, corner, models, folder, gate_switch, bias, fingers, shifts, drive):
    """IIP3 of MT + AT on one fold node for each shift, from one transient with ideal gate tones.

    The fold node is the one the G_m'' sweeps use. Each shift has its own fold node, and all share the MT and AT
    gate tones. The step is fixed, so the samples fall on one grid and no interpolation enters the bins.
    """
    fold = FOLD_CURRENT * ptat(corner)
    amplitude = SOURCE_TONE * drive["mt"]
    at_amplitude = amplitude * np.abs(drive["at"])
    at_phase = np.degrees(np.angle(drive["at"]))
    low, high = drive["tones"]
    stop = TWO_TONE_STARTS[1] + TWO_TONE_WINDOW
    lines = [f"vmt1 mt1 0 dc {bias:.6f} sin({bias:.6f} {amplitude[0]:.6e} {low:.6g})",
             f"vmt2 mt mt1 dc 0 sin(0 {amplitude[1]:.6e} {high:.6g})",
             f"vat1 at1 0 dc {bias:.6f} sin({bias:.6f} {at_amplitude[0]:.6e} {low:.6g} 0 0 {at_phase[0]:.4f})",
             f"vat2 at at1 dc 0 sin(0 {at_amplitude[1]:.6e} {high:.6g} 0 0 {at_phase[1]:.4f})"]
    saves = []
    for k, shift in enumerate(shifts):
        lines += [f"ifold_t{k} vdd f_t{k} {fold:.6e}",
                  f"xsw_t{k} if gsw f_t{k} vdd sky130_fd_pr__pfet_01v8 {SWITCH}",
                  f"cfold_t{k} f_t{k} 0 {FOLD_CAP:.3e}",
                  f"vsd_t{k} f_t{k} d_t{k} 0",
                  f"xmt_t{k} d_t{k} mt 0 0 sky130_fd_pr__nfet_01v8 {geometry(MT_FINGERS)}",
                  f"vsh_t{k} ga_t{k} at dc {-shift:.6f}",
                  f"xat_t{k} d_t{k} ga_t{k} 0 0 sky130_fd_pr__nfet_01v8 {geometry(fingers)}"]
        saves.append(f"i(vsd_t{k})")
    lines += [".save " + " ".join(saves[k:k + 40]) for k in range(0, len(saves), 40)]
    lines += [".control", "set num_threads=1", "set filetype=binary",
              f"tran {TWO_TONE_STEP:.3g} {stop:.6g} 0 {TWO_TONE_STEP:.3g}", "linearize", f"write {tag}.raw",
              ".endc", ".end"]
    run_deck(folder / f"{tag}.sp", preamble(f"{tag} two-tone at {corner['name']}", models, corner, gate_switch)
             + "\n".join(lines) + "\n", folder)
    raw = read_raw(folder / f"{tag}.raw")
    plan = Plan(pin_dbm=PIN_DBM, if_tones=tuple(drive["tones"]), window=TWO_TONE_WINDOW, starts=TWO_TONE_STARTS,
                signal="drain", settle_nodes=(), samples=round(TWO_TONE_WINDOW / TWO_TONE_STEP),
                max_gap=1.5 * TWO_TONE_STEP)
    rows = []
    for k, shift in enumerate(shifts):
        try:
            result = measure(Record(raw["time"], {"drain": raw[f"i(vsd_t{k})"]}), plan)
        except MeasurementError as error:
            raise SizingError(f"{tag} at shift {shift * 1e3:.1f} mV: {error}") from None
        rows.append(dict(shift=float(shift), iip3=result["iip3_dbm"]))
    return rows


def two_tone_optimum(rows):
    """Shift of the lowest IM3 in a scan of (shift, IIP3 in dBm) rows.

    The IM3 phasor moves smoothly with the shift even where its size dips, so the IM3 power relative to the tones
    is close to a parabola in the shift near its lowest point. The vertex through the best row and its two
    neighbours is taken. A best row at either end of the scan gives no optimum.
    """
    if len(rows) < 3:
        raise SizingError("two-tone scan has fewer than three shifts")
    rows = sorted(rows, key=lambda row: row["shift"])
    shift = np.array([row["shift"] for row in rows], dtype=float)
    iip3 = np.array([row["iip3"] for row in rows], dtype=float)
    if not np.all(np.isfinite(shift)) or not np.all(np.isfinite(iip3)):
        raise SizingError("two-tone scan holds a value that is not finite")
    if np.any(np.diff(shift) <= 0):
        raise SizingError("two-tone scan repeats a shift")
    k = int(np.argmax(iip3))
    if k == 0 or k == len(rows) - 1:
        raise SizingError(f"two-tone optimum at the edge of the scan ({shift[k] * 1e3:.0f} mV)")
    power = 10 ** ((PIN_DBM - iip3[k - 1:k + 2]) / 5)
    curve = np.polyfit(shift[k - 1:k + 2], power, 2)
    if curve[0] <= 0:
        return float(shift[k])
    return float(np.clip(-curve[1] / (2 * curve[0]), shift[k - 1], shift[k + 1]))


def two_tone_check(corner, models, folder, freq, gate_switch, data, bias, chosen):
    """Two-tone scan around the G_m'' pick, then one run at the optimum it gives."""
    started = cpu_seconds()
    drive = gate_drive(corner, models, folder, freq, gate_switch, bias, chosen["shift"])
    shifts = chosen["shift"] + TWO_TONE_SHIFTS
    scan = two_tone("scan", corner, models, folder, gate_switch, bias, chosen["fingers"], shifts, drive)
    best = two_tone_optimum(scan)
    confirm = two_tone("optimum", corner, models, folder, gate_switch, bias, chosen["fingers"], [best], drive)[0]
    for row in scan + [confirm]:
        row["i_at"] = at_current(data, bias - row["shift"], chosen["fingers"])
    return dict(scan=scan, optimum=confirm, pick=scan[len(scan) // 2], drive=drive, fingers=chosen["fingers"],
                bias=bias, cpu=cpu_seconds() - started)


def at_current(data, gate, fingers):
    """AT drain current at a gate voltage, from the reference AT of the sweep (log-interpolated)."""
    per_finger = data["at"]["current"] / AT_REFERENCE_FINGERS
    live = per_finger > 1e-12
    return float(np.exp(np.interp(gate, data["v"][live], np.log(per_finger[live])))) * fingers


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + time.process_time()


def write_curves(path, tt, final):
    """g_m, g_m' and g_m'' of MT, AT and the sum at tt against the MT's V_GS, at DC and at F."""
    data = tt["data"]
    first = int(np.searchsorted(data["v"], final["v"][0] - 1e-9))
    names = ["vgs_mt_v"]
    columns = [final["v"]]
    for part, source in (("mt", {key: value[first:] for key, value in data["mt"].items()}), ("at", final["at"]),
                         ("sum", final["sum"])):
        for key in ("gm", "gm1", "gm2"):
            names.append(f"{part}_{key}_dc")
            columns.append(source[f"{key}_dc"])
            names += [f"{part}_{key}_rf_re", f"{part}_{key}_rf_im"]
            columns += [source[f"{key}_rf"].real, source[f"{key}_rf"].imag]
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(names)
        for row in zip(*columns):
            writer.writerow([f"{value:.6e}" for value in row])


# Corner

def best_shift(rows):
    """Shift of the lowest residual, refined by a parabola through its neighbours on the grid."""
    rows = sorted(rows, key=lambda row: row["shift"])
    residual = np.array([row["residual"] for row in rows])
    k = int(np.argmin(residual))
    if 0 < k < len(rows) - 1:
        a, b, c = residual[k - 1:k + 2]
        step = rows[k + 1]["shift"] - rows[k]["shift"]
        curve = a - 2 * b + c
        if curve > 0:
            return rows[k]["shift"] + 0.5 * step * (a - c) / curve
    return rows[k]["shift"]


def pick(rows, tolerance_db=TOLERANCE_DB):
    """The smallest AT whose residual is within the tolerance of the lowest one found.

    Past about 16 fingers the residual falls only slowly with width, because what is left is mostly the imaginary
    part that the fold node's phase gives both transistors. A wider AT buys little there and loads the input and
    the fold node, so the tolerance stops the search at the narrowest AT that is nearly as good.
    """
    lowest = min(row["residual"] for row in rows)
    good = [row for row in rows if row["residual"] <= lowest * 10 ** (tolerance_db / 20)]
    narrowest = min(row["fingers"] for row in good)
    return min((row for row in good if row["fingers"] == narrowest), key=lambda row: row["residual"])


def size_corner(corner, models, folder, freq, gate_switch, design=None):
    """Sweep, coarse and fine grids of real MT + AT sums, and the checks of the picks; design is the tt AT.

    Every pick is made on MT and AT together on one fold node. Adding the AT alone to the MT alone overstates the
    AT by about a third, because the MT swings the fold node by about 0.7 of the gate swing, and the AT's drain
    coupling (DIBL) works against its gate. The fold node's phase at F also gives both transistors the imaginary
    G_m'' that the AT cannot cancel.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    target = MT_CURRENT * ptat(corner)
    budget = at_budget(corner) * target
    data = sweep(corner, models, folder, freq, gate_switch)
    bias = mt_bias(data, target)

    coarse_plan = [(n, round(float(s), 4)) for n in COARSE_FINGERS for s in COARSE_SHIFTS]
    mt_alone, coarse = candidates("coarse", corner, models, folder, freq, gate_switch, bias, coarse_plan)
    for row in coarse:
        row["residual"] = abs(row["gm2_rf"])
    centres = [best_shift([row for row in coarse if row["fingers"] == n]) for n in COARSE_FINGERS]
    fine_plan = set()
    for n in range(FINGERS[0], FINGERS[1] + 1):
        centre = np.interp(n, list(COARSE_FINGERS), centres)
        for k in range(-round(FINE_SPAN / FINE_SHIFT), round(FINE_SPAN / FINE_SHIFT) + 1):
            fine_plan.add((n, round(FINE_SHIFT * round(centre / FINE_SHIFT) + k * FINE_SHIFT, 4)))
    _, rows = candidates("fine", corner, models, folder, freq, gate_switch, bias, sorted(fine_plan))
    for row in rows:
        row["residual"] = abs(row["gm2_rf"])
        row["allowed"] = row["i_at"] <= budget
    allowed = [row for row in rows if row["allowed"]]
    if not allowed:
        raise SizingError(f"no candidate within the AT budget at {corner['name']}")
    picks = {"chosen": pick(allowed), "free": pick(rows)}
    fingers = design["fingers"] if design else picks["chosen"]["fingers"]
    picks["at_design"] = min((row for row in rows if row["fingers"] == fingers), key=lambda row: row["residual"])
    laws = {}
    if design:
        laws["fixed_shift"] = design["shift"]
        laws["ptat_density"] = shift_for_density(data, bias, design["density"] * ptat(corner))
        laws["fixed_density"] = shift_for_density(data, bias, design["density"])

    # Checks: each pick with the shift off by the error, and the laws at their exact shifts.
    check_plan = []
    for row in picks.values():
        check_plan += [(row["fingers"], row["shift"] - SHIFT_ERROR), (row["fingers"], row["shift"] + SHIFT_ERROR)]
    check_plan += [(fingers, shift) for shift in laws.values()]
    _, checks = candidates("check", corner, models, folder, freq, gate_switch, bias, check_plan)
    for row in checks:
        row["residual"] = abs(row["gm2_rf"])
    for k, row in enumerate(picks.values()):
        row["error_residual"] = max(checks[2 * k]["residual"], checks[2 * k + 1]["residual"])
    law_rows = dict(zip(laws, checks[2 * len(picks):]))
    if not design:
        # Every law gives back the tt pick at tt, by construction.
        law_rows = dict.fromkeys(("fixed_shift", "ptat_density", "fixed_density"), picks["chosen"])
    return dict(corner=corner, data=data, bias=bias, target=target, budget=budget, mt=mt_alone, rows=rows,
                laws=law_rows, **picks)


SPICEINIT = "\n".join([
    "* sky130 needs nf to split W and the bins to follow the finger width, as in the signoff runs",
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set num_threads=1",
]) + "\n"


# Report

def density(row):
    return row["i_at"] / (row["fingers"] * FINGER) * 1e6


def decibels(value, mt):
    return 20 * math.log10(value / abs(mt["gm2_rf"]))


def table_rows(results):
    rows = []
    for result in results:
        corner, chosen, free, design, mt = (result[key] for key in ("corner", "chosen", "free", "at_design", "mt"))
        row = {
            "corner": corner["name"], "process": corner["process"], "vdd_v": corner["vdd"], "temp_c": corner["temp"],
            "res_cap": corner["passives"], "i_mt_target_ua": result["target"] * 1e6, "vgs_mt_v": result["bias"],
            "fold_v": chosen["fold"], "at_fingers": chosen["fingers"], "at_width_um": chosen["fingers"] * FINGER,
            "shift_mv": chosen["shift"] * 1e3, "i_at_ua": chosen["i_at"] * 1e6,
            "i_at_pct": 100 * chosen["i_at"] / chosen["i_mt"], "at_density_ua_um": density(chosen),
            "budget_pct": 100 * result["budget"] / result["target"],
            "budget_binds": "yes" if free["i_at"] > result["budget"] else "no",
            "gm2_mt_rf": abs(mt["gm2_rf"]) * 1e3, "gm2_sum_rf": chosen["residual"] * 1e3,
            "residual_db": decibels(chosen["residual"], mt),
            "residual_shift_error_db": decibels(chosen["error_residual"], mt),
            "gm2_mt_dc": mt["gm2_dc"] * 1e3, "gm2_sum_dc": chosen["gm2_dc"] * 1e3,
            "gm_rf_ms": abs(chosen["gm_rf"]) * 1e3, "gm_phase_deg": math.degrees(np.angle(chosen["gm_rf"])),
            "gm_dc_ms": chosen["gm_dc"] * 1e3,
            "free_fingers": free["fingers"], "free_shift_mv": free["shift"] * 1e3,
            "free_i_at_pct": 100 * free["i_at"] / free["i_mt"], "free_residual_db": decibels(free["residual"], mt),
            "design_fingers": design["fingers"], "design_shift_mv": design["shift"] * 1e3,
            "design_density_ua_um": density(design),
            "design_density_ptat_ua_um": density(design) * T_REFERENCE / (corner["temp"] + 273.15),
            "design_i_at_pct": 100 * design["i_at"] / design["i_mt"],
            "design_residual_db": decibels(design["residual"], mt),
            "design_residual_shift_error_db": decibels(design["error_residual"], mt),
        }
        for law, law_row in result["laws"].items():
            row[f"{law}_shift_mv"] = law_row["shift"] * 1e3
            row[f"{law}_i_at_pct"] = 100 * law_row["i_at"] / law_row["i_mt"]
            row[f"{law}_residual_db"] = decibels(law_row["residual"], mt)
        for key, value in row.items():
            if isinstance(value, float) and not math.isfinite(value):
                raise SizingError(f"{corner['name']}: {key} is not finite")
        rows.append(row)
    return rows


LAWS = {"fixed_shift": "a fixed shift", "ptat_density": "a replica at the tt current density times T/300.15 K",
        "fixed_density": "a replica at the tt current density held flat"}


def law_paragraph(rows):
    """Which AT bias law the table supports, from its numbers."""
    tt = rows[0]
    worst = {law: max(rows, key=lambda row: row[f"{law}_residual_db"]) for law in LAWS}
    ranked = sorted(LAWS, key=lambda law: worst[law][f"{law}_residual_db"])
    best = ranked[0]
    low = min(rows, key=lambda row: row["design_shift_mv"])
    high = max(rows, key=lambda row: row["design_shift_mv"])
    sparse = min(rows, key=lambda row: row["design_density_ptat_ua_um"])
    dense = max(rows, key=lambda row: row["design_density_ptat_ua_um"])
    current = max(rows, key=lambda row: row[f"{best}_i_at_pct"])
    text = [
        f"With the AT held at {tt['design_fingers']} fingers, the best shift runs from {low['design_shift_mv']:.0f} mV "
        f"({low['corner']}) to {high['design_shift_mv']:.0f} mV ({high['corner']}), while the best current density "
        f"times 300.15 K/T runs from {sparse['design_density_ptat_ua_um']:.2f} uA/um ({sparse['corner']}) to "
        f"{dense['design_density_ptat_ua_um']:.2f} uA/um ({dense['corner']}).",
        "The worst residual over the corners is "
        + ", ".join(f"{worst[law][f'{law}_residual_db']:.1f} dB at {worst[law]['corner']} for {LAWS[law]}" for law in ranked)
        + ".",
        f"The table therefore supports {LAWS[best]}.",
    ]
    margin = worst[ranked[1]][f"{ranked[1]}_residual_db"] - worst[best][f"{best}_residual_db"]
    if margin < 1.0:
        text.append(f"Its lead over {LAWS[ranked[1]]} is only {margin:.1f} dB, so either would do at these corners.")
    room = [row for row in rows if row["temp_c"] == 27]
    if len({row["process"] for row in room}) == 3:
        room.sort(key=lambda row: row["design_density_ua_um"])
        text.append(
            "At 27 C the best density is " + ", ".join(f"{row['design_density_ua_um']:.2f} uA/um at {row['corner']}" for row in room)
            + ", so the AT needs more current, relative to its own threshold, as the process gets faster. A law that "
            "follows the AT alone cannot give that, and the residual it leaves is largest where the process is "
            "furthest from typical.")
    text.append(f"Under {LAWS[best]} the AT draws at most {current[f'{best}_i_at_pct']:.1f} % of I_MT "
                f"({current['corner']}).")
    return " ".join(text)


def markdown(rows, freq, command, gate_switch, cpu, check):
    tt = rows[0]
    lines = [
        f"# hodmix_gm sizing at {freq / 1e9:g} GHz",
        "",
        f"Made by `hodmix/size.py` with `{command}` ({cpu:.0f} s of CPU). The figures are ngspice results for nfet_01v8 "
        f"(L 0.15 um, 2 um fingers) with the drain on the fold node as the core presents it with the LO static: a "
        f"{FOLD_CURRENT * 1e3:g} mA x T/300.15 K fold source, one on-switch (pfet_01v8 70/0.15, gate at "
        f"{gate_switch:.3f} V, drain at {IF_LEVEL} V) and {FOLD_CAP * 1e15:.0f} fF. The MT is 20 um (10 fingers) at "
        f"{MT_CURRENT * 1e3:g} mA x T/300.15 K. G_m'' is the second derivative of a least-squares cubic through five "
        f"points of G_m 5 mV apart in V_GS, at DC and at F, for MT and AT together on one fold node. The bench holds "
        f"no kit resistor or capacitor, so the passive crossings (ss_rcl with res and cap low, ff_rch with res and cap "
        f"high) are run at 27 C and 1.8 V and differ from ss and ff only in temperature and supply.",
        "",
        f"The residual is abs G''_sum over abs G''_MT at F. Each pick is the narrowest AT within {TOLERANCE_DB:g} dB of "
        f"the lowest residual found from {FINGERS[0]} to {FINGERS[1]} fingers, with the AT current held to 5 % of "
        f"I_MT at tt and 15 % at the other corners. The column for a shift error gives the worse residual with the "
        f"shift {SHIFT_ERROR * 1e3:.0f} mV off either way (2 sigma of the MT to AT threshold mismatch).",
        "",
        "## Optimum at each corner",
        "",
        "| Corner | V_GS,MT (V) | Fold (V) | AT fingers | Shift (mV) | I_AT (uA) | I_AT/I_MT (%) | J_AT (uA/um) "
        "| Budget binds | abs G''_MT (mS/V2) | abs G''_sum (mS/V2) | Residual (dB) | With shift error (dB) "
        "| abs G_m(F) (mS) | g_m at DC (mS) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['corner']} | {row['vgs_mt_v']:.3f} | {row['fold_v']:.3f} | {row['at_fingers']} | {row['shift_mv']:.0f} "
            f"| {row['i_at_ua']:.1f} | {row['i_at_pct']:.1f} | {row['at_density_ua_um']:.2f} | {row['budget_binds']} "
            f"| {row['gm2_mt_rf']:.1f} | {row['gm2_sum_rf']:.1f} | {row['residual_db']:.1f} "
            f"| {row['residual_shift_error_db']:.1f} | {row['gm_rf_ms']:.2f} | {row['gm_dc_ms']:.2f} |")
    lines += [
        "",
        "Without the current budget the same rule picks the AT below.",
        "",
        "| Corner | AT fingers | Shift (mV) | I_AT/I_MT (%) | Residual (dB) |",
        "|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['free_fingers']} | {row['free_shift_mv']:.0f} | {row['free_i_at_pct']:.1f} "
                     f"| {row['free_residual_db']:.1f} |")
    lines += [
        "",
        f"## Bias law with the AT at {tt['design_fingers']} fingers",
        "",
        "The AT width is fixed in the layout, so the law is judged with the tt pick at every corner. The best shift "
        "and density are free at each corner. The fixed-shift law keeps the tt shift. The PTAT replica keeps the tt "
        "density times T/300.15 K, as a replica fed from the PTAT reference does, and the flat replica keeps the tt "
        "density. These columns ignore the budget.",
        "",
        "| Corner | Best shift (mV) | Best J_AT (uA/um) | Best J_AT x 300.15 K/T | Best I_AT (%) | Best residual (dB) "
        "| Fixed shift: I_AT (%) | Fixed shift: residual (dB) | PTAT replica: shift (mV) | PTAT replica: I_AT (%) "
        "| PTAT replica: residual (dB) | Flat replica: shift (mV) | Flat replica: residual (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['corner']} | {row['design_shift_mv']:.0f} | {row['design_density_ua_um']:.2f} "
            f"| {row['design_density_ptat_ua_um']:.2f} | {row['design_i_at_pct']:.1f} | {row['design_residual_db']:.1f} "
            f"| {row['fixed_shift_i_at_pct']:.1f} | {row['fixed_shift_residual_db']:.1f} "
            f"| {row['ptat_density_shift_mv']:.0f} | {row['ptat_density_i_at_pct']:.1f} "
            f"| {row['ptat_density_residual_db']:.1f} | {row['fixed_density_shift_mv']:.0f} "
            f"| {row['fixed_density_residual_db']:.1f} |")
    lines += ["", "## Bias law", "", law_paragraph(rows)]
    lines += ["", "## Two-tone check at tt", ""] + two_tone_lines(check)
    return "\n".join(lines) + "\n"


def two_tone_lines(check):
    pick, optimum, drive = check["pick"], check["optimum"], check["drive"]
    tones = " and ".join(f"{tone / 1e9:g}" for tone in drive["tones"])
    lines = [
        f"The G_m'' pick is checked with a two-tone transient of the MT and the {check['fingers']}-finger AT on the "
        f"same fold node (fold source, on-switch and {FOLD_CAP * 1e15:.0f} fF), with ideal gate tones at {tones} GHz. "
        f"Each tone is what {PIN_DBM:g} dBm available from the 50 ohm source gives at the MT gate through the bench's "
        f"match and hodmix_gm's input network ({SOURCE_TONE * drive['mt'][0] * 1e3:.2f} mV, from an .ac run), and "
        f"the AT gate gets {abs(drive['at'][0]):.3f} of it at {math.degrees(np.angle(drive['at'][0])):+.1f} degrees, "
        f"as its coupling capacitor passes it. IIP3 is taken from the MT and AT drain current with the "
        f"{TWO_TONE_WINDOW * 1e9:g} ns window of the iip3 measurement, referred to the available power. The match's "
        f"own nonlinearity and the LO are left out, so these figures rank shifts and are not the mixer's IIP3.",
        "",
        "| Shift (mV) | AT gate (V) | I_AT (uA) | I_AT/I_MT (%) | IIP3 (dBm) |",
        "|---|---|---|---|---|",
    ]
    for row in check["scan"]:
        lines.append(f"| {row['shift'] * 1e3:.0f} | {check['bias'] - row['shift']:.3f} | {row['i_at'] * 1e6:.1f} "
                     f"| {100 * row['i_at'] / MT_CURRENT:.1f} | {row['iip3']:.1f} |")
    width = check["fingers"] * FINGER
    lines += [
        "",
        f"The G_m'' pick of {pick['shift'] * 1e3:.0f} mV gives {pick['iip3']:.1f} dBm. The two-tone optimum, the "
        f"vertex of the IM3 power through the best shift and its neighbours, is {optimum['shift'] * 1e3:.1f} mV "
        f"(AT gate at {check['bias'] - optimum['shift']:.3f} V, {optimum['i_at'] * 1e6:.1f} uA or "
        f"{optimum['i_at'] / width * 1e6:.2f} uA/um), and its own run gives {optimum['iip3']:.1f} dBm. The scan and "
        f"that run took {check['cpu']:.0f} s of CPU.",
    ]
    return lines


def figure(path, tt, final):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data, chosen = tt["data"], tt["chosen"]
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 7))
    for name, v, part in (("MT alone", data["v"], data["mt"]), ("AT alone", final["v"], final["at"]),
                          ("MT + AT", final["v"], final["sum"])):
        top.plot(v, part["gm2_dc"] * 1e3, label=name)
        bottom.plot(v, np.abs(part["gm2_rf"]) * 1e3, label=name)
    for axis in (top, bottom):
        axis.axvline(tt["bias"], color="grey", linestyle=":", label="MT bias")
        axis.grid(True, alpha=0.3)
        axis.legend()
    top.set_ylabel("g_m'' at DC (mS/V$^2$)")
    top.set_ylim(-250, 250)
    bottom.set_ylabel("|G_m''| at F (mS/V$^2$)")
    bottom.set_ylim(0, 250)
    bottom.set_xlabel("MT V_GS (V)")
    bottom.set_xlim(0.6, 1.05)
    top.set_title(f"tt: MT 20 um, AT {chosen['fingers'] * FINGER:g} um, shift {chosen['shift'] * 1e3:.0f} mV")
    fig.tight_layout()
    fig.savefig(path, dpi=120)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--freq", type=float, default=2.44e9)
    parser.add_argument("--out", type=Path, default=Path("build/size"))
    parser.add_argument("--corners", default=",".join(corner["name"] for corner in CORNERS),
                        help="comma-separated; tt always runs, first")
    args = parser.parse_args(argv)
    names = set(args.corners.split(","))
    unknown = names - {corner["name"] for corner in CORNERS}
    if unknown:
        parser.error(f"unknown corners: {', '.join(sorted(unknown))}")
    corners = [corner for corner in CORNERS if corner["name"] == "tt" or corner["name"] in names]
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(SPICEINIT)
    command = "python3 -m hodmix.size " + " ".join(sys.argv[1:] if argv is None else argv)

    try:
        models = {corner["name"]: model_header(corner, out) for corner in corners}
        gate_switch = switch_gate(corners[0], models["tt"], out)
        results = []
        for corner in corners:
            started = time.time()
            design = None
            if results:
                chosen = results[0]["chosen"]
                design = dict(fingers=chosen["fingers"], shift=chosen["shift"], density=chosen["i_at"] / chosen["fingers"])
            result = size_corner(corner, models[corner["name"]], out / corner["name"], args.freq, gate_switch, design)
            results.append(result)
            chosen = result["chosen"]
            print(f"{corner['name']}: V_GS {result['bias']:.3f} V, AT {chosen['fingers']} fingers, shift "
                  f"{chosen['shift'] * 1e3:.0f} mV, I_AT {chosen['i_at'] * 1e6:.1f} uA, residual "
                  f"{decibels(chosen['residual'], result['mt']):.1f} dB ({time.time() - started:.0f} s)", flush=True)

        tt = results[0]
        final = final_sweep(tt["corner"], models["tt"], out / "tt", args.freq, gate_switch, tt["data"],
                            tt["chosen"]["fingers"], tt["chosen"]["shift"])
        at_bias = int(np.argmin(np.abs(final["v"] - tt["bias"])))
        if not all(np.isfinite(final[part]["gm2_rf"][at_bias]) for part in ("sum", "at")):
            raise SizingError("the tt curves are not finite at the MT bias")
        write_curves(out / "gm_curves_tt.csv", tt, final)
        figure(out / "gm2.png", tt, final)
        rows = table_rows(results)
        check = two_tone_check(tt["corner"], models["tt"], out / "tt", args.freq, gate_switch, tt["data"], tt["bias"],
                               tt["chosen"])
        optimum = check["optimum"]
        print(f"tt two-tone: G_m'' pick {check['pick']['shift'] * 1e3:.0f} mV gives {check['pick']['iip3']:.1f} dBm, "
              f"optimum {optimum['shift'] * 1e3:.1f} mV gives {optimum['iip3']:.1f} dBm ({check['cpu']:.0f} s)",
              flush=True)
    except (SizingError, subprocess.TimeoutExpired) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    cpu = cpu_seconds()
    with open(out / "size_table.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})
    with open(out / "two_tone_tt.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["shift_mv", "vgs_at_v", "i_at_ua", "iip3_dbm"])
        for row in check["scan"] + [check["optimum"]]:
            writer.writerow([f"{row['shift'] * 1e3:.2f}", f"{check['bias'] - row['shift']:.4f}",
                             f"{row['i_at'] * 1e6:.2f}", f"{row['iip3']:.3f}"])
    (out / "size_table.md").write_text(markdown(rows, args.freq, command, gate_switch, cpu, check))
    print(f"switch gate {gate_switch:.3f} V, CPU {cpu:.0f} s, table in {out / 'size_table.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
