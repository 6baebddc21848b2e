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
import tomllib
from pathlib import Path

import numpy as np

from hodmix.iip3 import MeasurementError, Plan, Record, measure

ROOT = Path(__file__).resolve().parent.parent
GM_CELL = ROOT / "cells" / "hodmix_gm.spice"
FOLD_CELL = ROOT / "cells" / "hodmix_fold.spice"
QUAD_CELL = ROOT / "cells" / "hodmix_quad.spice"
BIAS_CELL = ROOT / "cells" / "hodmix_bias.spice"
RF_FIXTURE = ROOT / "benches" / "fixture_rf.spice"
LIMITS = ROOT / "signoff" / "hodmix.limits.toml"


class SizingError(Exception):
    pass


def instance(path, name):
    """Model and parameters of one device line of a cell, its continuation lines joined."""
    lines = Path(path).read_text().splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() != name:
            continue
        for follow in lines[k + 1:]:
            if not follow.startswith("+"):
                break
            words += follow[1:].split()
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        values = {}
        for word in words:
            key, equals, value = word.partition("=")
            if equals:
                try:
                    values[key.lower()] = float(value)
                except ValueError:
                    raise SizingError(f"{path}: {name} has {word}, not a number") from None
        missing = {"w", "l", "nf", "ad", "as", "pd", "ps"} - set(values)
        if model is None or missing:
            raise SizingError(f"{path}: {name} lacks {', '.join(sorted(missing)) or 'a model'}")
        return dict(model=model, **values)
    raise SizingError(f"{path}: no device {name}")


def parameters(device):
    return (f"w={device['w']:g} l={device['l']:g} nf={device['nf']:g} ad={device['ad']:g} as={device['as']:g} "
            f"pd={device['pd']:g} ps={device['ps']:g}")


def spice_param(path, name):
    """A numeric .param of a deck, with SPICE scale suffixes."""
    found = re.search(rf"^\.param\b.*?\b{name}=([0-9.eE+-]+)([a-zA-Z]*)", Path(path).read_text(), re.M)
    if found is None:
        raise SizingError(f"{path}: no .param {name}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}.get(found[2].lower())
    if scale is None:
        raise SizingError(f"{path}: {name} has the unit {found[2]}")
    return float(found[1]) * scale


# geometry, read from the cells so the sizing cannot drift from them
MT = instance(GM_CELL, "xmt_p")
AT = instance(GM_CELL, "xat_p")
SWITCH = instance(QUAD_CELL, "xsw_pp")
CASCODE = instance(FOLD_CELL, "xcas_p")
LENGTH = AT["l"]
FINGER = AT["w"] / AT["nf"]
AT_FINGERS = round(AT["nf"])
AT_REFERENCE_FINGERS = AT_FINGERS
LONG = instance(BIAS_CELL, "xlong_diode")
MATCH_INDUCTOR = spice_param(RF_FIXTURE, "lm")

# bias at 27 C, from the cells and the bias_block bench at tt; every current scales as T/300.15 K
# MT: the MT replica's 2 x 80 uA feed on 2 of the MT's 4 fingers, i_mt 0.322 mA
MT_CURRENT = 0.32e-3
# fold source: 14 x the 116 uA fold sink (hodmix_fold, 1.62 mA at 2.9 uA/um), i_fold 1.625 mA
FOLD_CURRENT = 1.62e-3
# fold source V_SD with the fold node at 0.8 V, vsd_fold 0.244 V
FOLD_SOURCE_VSD = 0.24
# IF common mode that the 0.71 mA bleed sinks leave on the 600 ohm loads (hodmix_load)
IF_LEVEL = 0.35
# fold level that vbl is set for (hodmix_bias, switch gate bias)
FOLD_TARGET = 0.8

T_REFERENCE = 300.15
STEP = 5e-3
CHUNK = 200
SWEEP = (0.30, 1.15)
FINGERS = (2, 16)
COARSE_FINGERS = range(2, 17, 2)
COARSE_SHIFTS = np.arange(0.12, 0.505, 0.010)
FINE_SHIFT = 2e-3
FINE_SPAN = 12e-3
SHIFT_ERROR = 6e-3
TOLERANCE_DB = 1.0

# bench reference current at 27 C, PTAT (benches/fixture.spice)
IBIAS = 20e-6
CODES = range(8)
DEFAULT_CODE = 4

# bias laws: diode densities at 27 C, blend weights of the AT replica
REPLICA_DENSITIES = np.geomspace(0.01e-6, 10e-6, 61)
BLEND_WEIGHTS = np.round(np.arange(0.05, 1.0001, 0.05), 2)

# two-tone check at tt
TONE_OFFSETS = (20e6, 30e6)
PIN_DBM = -30.0
SOURCE_TONE = 14.142e-3
MATCH_Q = 10
TWO_TONE_SHIFTS = np.arange(-40e-3, 40.5e-3, 10e-3)
TWO_TONE_STEP = 2e-12
TWO_TONE_STARTS = (2e-9, 102e-9)
TWO_TONE_WINDOW = 100e-9

# The passive crossings at 27 C and 1.8 V stand for ss and ff at room temperature.
CROSSINGS = [
    dict(name="ss_rcl", process="ss", vdd=1.8, temp=27, passives="low"),
    dict(name="ff_rch", process="ff", vdd=1.8, temp=27, passives="high"),
]


def locked_corners(path=LIMITS):
    """The corners of the locked limits, in its order, with their passive corner."""
    with open(path, "rb") as stream:
        entries = tomllib.load(stream).get("corner", [])
    corners = []
    for entry in entries:
        if entry.get("res", "nom") != entry.get("cap", "nom"):
            raise SizingError(f"{path}: corner {entry.get('name')} splits res and cap")
        corners.append(dict(name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
                            temp=float(entry["temp"]), passives=entry.get("res", "nom")))
    if not corners or corners[0]["name"] != "tt":
        raise SizingError(f"{path}: tt must be the first corner")
    return corners


ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"unable to open|undefined parameter|no such command|is not a valid .* line|too (few|many) parameters",
                   re.I | re.M)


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


def preamble(title, models, corner, gates):
    return "\n".join([
        title,
        f".include {models}",
        f".temp {corner['temp']}",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        f"vdd vdd 0 {corner['vdd']}",
        f"vif if 0 {IF_LEVEL}",
        f"vgsw gsw 0 {gates['switch']:.6f}",
        f"vgcas gcas 0 {gates['cascode']:.6f}",
    ]) + "\n"


def fold_node(tag, node, fold_current):
    """The fold node as the core presents it with the LO static, less the MT and AT.

    An ideal fold current feeds the cascode of hodmix_fold, and the node carries one switch of hodmix_quad on and
    one off (gate at vdd), both into the IF level. The schematic has no wire load on the fold nodes.
    """
    return [f"ifold_{tag} vdd s_{tag} {fold_current:.6e}",
            f"xcas_{tag} {node} gcas s_{tag} vdd {CASCODE['model']} {parameters(CASCODE)}",
            f"xon_{tag} if gsw {node} vdd {SWITCH['model']} {parameters(SWITCH)}",
            f"xoff_{tag} if vdd {node} vdd {SWITCH['model']} {parameters(SWITCH)}"]


def fold_bench(tag, fold_current, mt_gate=None, at_gate=None, at_fingers=0):
    """One fold node (fold_node) with the MT and/or AT on it.

    The drain currents are sensed from the fold node into each drain, so each gate's AC source of 1 V gives G_m.
    """
    lines = fold_node(tag, f"f_{tag}", fold_current)
    saves = [f"v(f_{tag})"]
    if mt_gate is not None:
        lines += [f"vgm_{tag} gm_{tag} 0 dc {mt_gate:.6f} ac 1",
                  f"vsm_{tag} f_{tag} dm_{tag} 0",
                  f"xmt_{tag} dm_{tag} gm_{tag} 0 0 {MT['model']} {parameters(MT)}"]
        saves.append(f"i(vsm_{tag})")
    if at_gate is not None:
        lines += [f"vga_{tag} ga_{tag} 0 dc {at_gate:.6f} ac 1",
                  f"vsa_{tag} f_{tag} da_{tag} 0",
                  f"xat_{tag} da_{tag} ga_{tag} 0 0 {AT['model']} {geometry(at_fingers)}"]
        saves.append(f"i(vsa_{tag})")
    return "\n".join(lines) + "\n", saves


def simulate(name, benches, models, corner, folder, freq, gates):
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
        run_deck(deck, preamble(title, models, corner, gates) + text + control(freq, saves), folder)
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

def solve_gate(name, corner, models, folder, lines, sense, current, span):
    """Gate voltage (node g) at which a DC sweep draws the current from the source sense."""
    deck = "\n".join([
        f"{name} gate for the sizing bench at {corner['name']}",
        f".include {models}",
        f".temp {corner['temp']}",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        f"vdd vdd 0 {corner['vdd']}",
        f"vif if 0 {IF_LEVEL}",
        "vg g 0 0",
        *lines,
        f".save i({sense})",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"dc vg {span[0]:g} {span[1]:g} 0.002",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]) + "\n"
    run_deck(folder / f"{name}.sp", deck, folder)
    raw = read_raw(folder / f"{name}.raw")
    gate, drawn = next(iter(raw.values())), -raw[f"i({sense})"].real
    order = np.argsort(drawn)
    if not drawn.min() < current < drawn.max():
        raise SizingError(f"{name} at {corner['name']}: no gate voltage carries {current * 1e3:.3f} mA")
    return float(np.interp(current, drawn[order], gate[order]))


def switch_gate(corner, models, folder):
    """Gate of the static on-switch that holds the fold node at 0.8 V with I_fold - I_MT, as vbl does in the core."""
    current = (FOLD_CURRENT - MT_CURRENT) * ptat(corner)
    lines = [f"vfold f 0 {FOLD_TARGET}", f"xsw if g f vdd {SWITCH['model']} {parameters(SWITCH)}"]
    return solve_gate("switch", corner, models, folder, lines, "vfold", current, (-0.8, 0.4))


def cascode_gate(corner, models, folder):
    """Gate of the fold cascode that carries I_fold with the fold source's V_SD and the fold node at 0.8 V."""
    current = FOLD_CURRENT * ptat(corner)
    lines = [f"vsrc s 0 {corner['vdd'] - FOLD_SOURCE_VSD:.6f}", f"vfold f 0 {FOLD_TARGET}",
             f"xcas f g s vdd {CASCODE['model']} {parameters(CASCODE)}"]
    return solve_gate("cascode", corner, models, folder, lines, "vsrc", current, (-0.6, corner["vdd"]))


def bias_codes(corner, models, folder):
    """vba of hodmix_bias at every shift code and vbm, from operating points with the bench's PTAT ibias."""
    lines = [f"{corner['name']} bias block codes", f".include {models}", f".include {BIAS_CELL}",
             f".temp {corner['temp']}", f"vdd vdd 0 {corner['vdd']}", f"iref vdd ibias dc {IBIAS * ptat(corner):.6e}",
             "vshift2 shift2 0 0", "vshift1 shift1 0 0", "vshift0 shift0 0 0", f"vaux aux_en 0 {corner['vdd']}",
             "xbias vdd 0 ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl hodmix_bias",
             ".control", "set num_threads=1", "set filetype=binary"]
    for code in CODES:
        for bit in range(3):
            lines.append(f"alter vshift{bit} dc = {corner['vdd'] * (code >> bit & 1):g}")
        lines += ["op", "let long_id = @m.xbias.xlong_diode.msky130_fd_pr__nfet_01v8[id]",
                  f"write bias_{code}.raw v(vba) v(vbm) long_id"]
    lines += [".endc", ".end"]
    run_deck(folder / "bias.sp", "\n".join(lines) + "\n", folder)
    vba, vbm, long = [], [], []
    for code in CODES:
        raw = read_raw(folder / f"bias_{code}.raw")
        vba.append(float(raw["v(vba)"][0].real))
        vbm.append(float(raw["v(vbm)"][0].real))
        long.append(float(raw["long_id"][0].real))
    vba = np.array(vba)
    if not np.all(np.isfinite(vba)) or np.any(np.diff(vba) >= 0):
        raise SizingError(f"bias block at {corner['name']}: vba does not fall with the code ({np.round(vba, 4)})")
    if not long[DEFAULT_CODE] > 0:
        raise SizingError(f"bias block at {corner['name']}: the long-channel replica carries no current")
    return dict(vba=vba, vbm=vbm[DEFAULT_CODE], long_density=long[DEFAULT_CODE] / LONG["w"] / ptat(corner))


def replica_curves(corner, models, folder):
    """V_GS of diode-connected single fingers of the AT and of the long-channel replica against density x T/300.15 K."""
    lines = [f"{corner['name']} replica diodes", f".include {models}", f".temp {corner['temp']}",
             f"vdd vdd 0 {corner['vdd']}"]
    kinds = {"at": AT, "long": LONG}
    for kind, device in kinds.items():
        finger = device["w"] / device["nf"]
        single = dict(device, w=finger, nf=1, ad=finger * 0.29, pd=2 * (finger + 0.29))
        single["as"], single["ps"] = single["ad"], single["pd"]
        for k, density in enumerate(REPLICA_DENSITIES):
            lines += [f"i_{kind}{k} vdd d_{kind}{k} {density * finger * ptat(corner):.6e}",
                      f"x_{kind}{k} d_{kind}{k} d_{kind}{k} 0 0 {device['model']} {parameters(single)}"]
    saves = [f"v(d_{kind}{k})" for kind in kinds for k in range(len(REPLICA_DENSITIES))]
    lines += [".save " + " ".join(saves[k:k + 40]) for k in range(0, len(saves), 40)]
    lines += [".control", "set num_threads=1", "set filetype=binary", "op", "write replicas.raw", ".endc", ".end"]
    run_deck(folder / "replicas.sp", "\n".join(lines) + "\n", folder)
    raw = read_raw(folder / "replicas.raw")
    curves = {}
    for kind in kinds:
        voltage = np.array([raw[f"v(d_{kind}{k})"][0].real for k in range(len(REPLICA_DENSITIES))])
        if not np.all(np.isfinite(voltage)) or np.any(np.diff(voltage) <= 0):
            raise SizingError(f"{kind} replica at {corner['name']}: V_GS does not rise with the density")
        curves[kind] = voltage
    return curves


def replica_voltage(curve, density):
    """V_GS at a density (A/um at 27 C), log-interpolated; outside the grid is an error."""
    if not REPLICA_DENSITIES[0] <= density <= REPLICA_DENSITIES[-1]:
        raise SizingError(f"replica density {density * 1e6:.3g} uA/um is outside the grid")
    return float(np.interp(math.log(density), np.log(REPLICA_DENSITIES), curve))


def replica_density(curve, voltage):
    """Density (A/um at 27 C) at which a replica diode sits at a voltage, or None outside the grid."""
    if not curve[0] <= voltage <= curve[-1]:
        return None
    return float(np.exp(np.interp(voltage, curve, np.log(REPLICA_DENSITIES))))


def code_of(vba, gate):
    """Fractional shift code that would put the AT gate at a voltage, extended past the ends by the end steps."""
    codes = np.array(CODES, dtype=float)
    if gate >= vba[0]:
        return float((gate - vba[0]) / (vba[1] - vba[0]))
    if gate <= vba[-1]:
        return float(codes[-1] + (gate - vba[-1]) / (vba[-1] - vba[-2]))
    return float(np.interp(-gate, -vba, codes))


# Sweeps

def sweep(corner, models, folder, freq, gates):
    """MT alone and the reference AT alone, one fold node for each V_GS point."""
    grid = np.round(np.arange(SWEEP[0], SWEEP[1] + STEP / 2, STEP), 6)
    fold = FOLD_CURRENT * ptat(corner)
    # AT alone sees the fold current less the MT's bias current, so the switch runs as in the core.
    fold_less_mt = (FOLD_CURRENT - MT_CURRENT) * ptat(corner)
    benches = []
    for k, v in enumerate(grid):
        benches.append(fold_bench(f"m{k}", fold, mt_gate=v))
        benches.append(fold_bench(f"a{k}", fold_less_mt, at_gate=v, at_fingers=AT_REFERENCE_FINGERS))
    op, low, high = simulate("sweep", benches, models, corner, folder, freq, gates)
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


def candidates(stage, corner, models, folder, freq, gates, bias, plan):
    """MT + AT on one fold node for each (fingers, shift), five V_GS points around the MT bias each."""
    fold = FOLD_CURRENT * ptat(corner)
    offsets = (np.arange(len(FIRST)) - len(FIRST) // 2) * STEP
    centre = len(offsets) // 2
    benches = [fold_bench(f"r{j}", fold, mt_gate=bias + offset) for j, offset in enumerate(offsets)]
    for c, (fingers, shift) in enumerate(plan):
        for j, offset in enumerate(offsets):
            benches.append(fold_bench(f"c{c}_{j}", fold, mt_gate=bias + offset, at_gate=bias + offset - shift,
                                      at_fingers=fingers))
    op, low, high = simulate(stage, benches, models, corner, folder, freq, gates)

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


def final_sweep(corner, models, folder, freq, gates, data, fingers, shift):
    """MT + AT and AT alone on the MT's grid at the chosen size, with g_m, g_m' and g_m'' at DC and at F."""
    grid = data["v"][data["v"] - shift >= SWEEP[0] - 1e-9]
    fold = FOLD_CURRENT * ptat(corner)
    fold_less_mt = (FOLD_CURRENT - MT_CURRENT) * ptat(corner)
    benches = []
    for k, v in enumerate(grid):
        benches.append(fold_bench(f"s{k}", fold, mt_gate=v, at_gate=v - shift, at_fingers=fingers))
        benches.append(fold_bench(f"a{k}", fold_less_mt, at_gate=v - shift, at_fingers=fingers))
    op, low, high = simulate("final", benches, models, corner, folder, freq, gates)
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

def gate_drive(corner, models, folder, freq, gates, bias, shift):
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
                  *fold_node(f"fold{side}", f"fold_{side}", fold)]
    lines += ["xgm rfp rfn fold_p fold_n vbm vba 0 hodmix_gm",
              ".save v(xgm.gp) v(xgm.ga_p)",
              ".control", "set num_threads=1", "set filetype=binary",
              f"ac lin 11 {tones[0]:.6g} {tones[1]:.6g}", "write drive.raw", ".endc", ".end"]
    run_deck(folder / "drive.sp", preamble(f"gate drive at {corner['name']}", models, corner, gates)
             + "\n".join(lines) + "\n", folder)
    raw = read_raw(folder / "drive.raw")
    ends = [0, -1]
    if not np.allclose(raw["frequency"][ends].real, tones):
        raise SizingError("gate drive: the .ac run missed the tone frequencies")
    mt, at = raw["v(xgm.gp)"][ends], raw["v(xgm.ga_p)"][ends]
    if not (np.all(np.isfinite(mt)) and np.all(np.abs(mt) > 0.1)):
        raise SizingError("gate drive: the MT gate gets no signal through the match")
    return dict(tones=tones, mt=np.abs(mt), at=at / mt)


def two_tone(tag, corner, models, folder, gates, bias, fingers, shifts, drive):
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
        lines += [*fold_node(f"t{k}", f"f_t{k}", fold),
                  f"vsd_t{k} f_t{k} d_t{k} 0",
                  f"xmt_t{k} d_t{k} mt 0 0 {MT['model']} {parameters(MT)}",
                  f"vsh_t{k} ga_t{k} at dc {-shift:.6f}",
                  f"xat_t{k} d_t{k} ga_t{k} 0 0 {AT['model']} {geometry(fingers)}"]
        saves.append(f"i(vsd_t{k})")
    lines += [".save " + " ".join(saves[k:k + 40]) for k in range(0, len(saves), 40)]
    lines += [".control", "set num_threads=1", "set filetype=binary",
              f"tran {TWO_TONE_STEP:.3g} {stop:.6g} 0 {TWO_TONE_STEP:.3g}", "linearize", f"write {tag}.raw",
              ".endc", ".end"]
    run_deck(folder / f"{tag}.sp", preamble(f"{tag} two-tone at {corner['name']}", models, corner, gates)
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


def two_tone_check(corner, models, folder, freq, gates, data, bias, chosen):
    """Two-tone scan around the G_m'' pick, then one run at the optimum it gives."""
    started = cpu_seconds()
    drive = gate_drive(corner, models, folder, freq, gates, bias, chosen["shift"])
    shifts = chosen["shift"] + TWO_TONE_SHIFTS
    scan = two_tone("scan", corner, models, folder, gates, bias, chosen["fingers"], shifts, drive)
    best = two_tone_optimum(scan)
    confirm = two_tone("optimum", corner, models, folder, gates, bias, chosen["fingers"], [best], drive)[0]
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


def size_corner(corner, models, folder, freq, gates):
    """Sweep, coarse and fine grids of real MT + AT sums, the checks of the picks, and the bias-law inputs.

    Every pick is made on MT and AT together on one fold node. Adding the AT alone to the MT alone overstates the
    AT by about a third, because the MT swings the fold node by about 0.7 of the gate swing, and the AT's drain
    coupling (DIBL) works against its gate. The fold node's phase at F also gives both transistors the imaginary
    G_m'' that the AT cannot cancel.
    """
    target = MT_CURRENT * ptat(corner)
    budget = at_budget(corner) * target
    data = sweep(corner, models, folder, freq, gates)
    bias = mt_bias(data, target)

    coarse_plan = [(n, round(float(s), 4)) for n in COARSE_FINGERS for s in COARSE_SHIFTS]
    mt_alone, coarse = candidates("coarse", corner, models, folder, freq, gates, bias, coarse_plan)
    for row in coarse:
        row["residual"] = abs(row["gm2_rf"])
    centres = [best_shift([row for row in coarse if row["fingers"] == n]) for n in COARSE_FINGERS]
    fine_plan = set()
    for n in range(FINGERS[0], FINGERS[1] + 1):
        centre = np.interp(n, list(COARSE_FINGERS), centres)
        for k in range(-round(FINE_SPAN / FINE_SHIFT), round(FINE_SPAN / FINE_SHIFT) + 1):
            fine_plan.add((n, round(FINE_SHIFT * round(centre / FINE_SHIFT) + k * FINE_SHIFT, 4)))
    _, rows = candidates("fine", corner, models, folder, freq, gates, bias, sorted(fine_plan))
    for row in rows:
        row["residual"] = abs(row["gm2_rf"])
        row["allowed"] = row["i_at"] <= budget
    allowed = [row for row in rows if row["allowed"]]
    if not allowed:
        raise SizingError(f"no candidate within the AT budget at {corner['name']}")
    picks = {"chosen": pick(allowed), "free": pick(rows)}
    fingers = AT_FINGERS
    picks["at_design"] = min((row for row in rows if row["fingers"] == fingers), key=lambda row: row["residual"])
    # each pick with the shift off by the error
    check_plan = []
    for row in picks.values():
        check_plan += [(row["fingers"], row["shift"] - SHIFT_ERROR), (row["fingers"], row["shift"] + SHIFT_ERROR)]
    _, checks = candidates("check", corner, models, folder, freq, gates, bias, check_plan)
    for k, row in enumerate(picks.values()):
        row["error_residual"] = max(abs(checks[2 * k]["gm2_rf"]), abs(checks[2 * k + 1]["gm2_rf"]))
    return dict(corner=corner, models=models, folder=folder, gates=gates, data=data, bias=bias, target=target,
                budget=budget, mt=mt_alone, rows=rows, codes=bias_codes(corner, models, folder),
                replicas=replica_curves(corner, models, folder), **picks)


# Bias laws

LAWS = {
    "replica": "AT replica at a PTAT density",
    "mt_blend": "AT replica blended with the MT replica",
    "long_blend": "AT replica blended with the long-channel replica",
}


def law_gates(results, law, weight):
    """vba of a law at every corner, pinned at tt to the code-100 vba of hodmix_bias; None if it cannot be pinned.

    The AT replica's density is what the pin leaves free. The MT replica term is the bias block's own vbm, and the
    long-channel replica runs at its density in the bias block at tt, times T/300.15 K. Every law carries the
    string's code-100 drop of that corner (vba at code 100 less vba at code 111), as the bias block does.
    """
    def string(result):
        return result["codes"]["vba"][DEFAULT_CODE] - result["codes"]["vba"][-1]

    def other(result):
        if law == "mt_blend":
            return result["codes"]["vbm"]
        return replica_voltage(result["replicas"]["long"], results[0]["codes"]["long_density"])

    tt = results[0]
    pin = tt["codes"]["vba"][DEFAULT_CODE] - string(tt)
    rest = 0.0 if law == "replica" else (1 - weight) * other(tt)
    density = replica_density(tt["replicas"]["at"], (pin - rest) / weight)
    if density is None:
        return None
    gates = {}
    for result in results:
        rest = 0.0 if law == "replica" else (1 - weight) * other(result)
        gates[result["corner"]["name"]] = weight * replica_voltage(result["replicas"]["at"], density) + rest \
            + string(result)
    return dict(weight=weight, density=density, gates=gates)


def law_steps(results, gates):
    """Distance of a law's vba from each corner's optimum in code steps of that corner, with the tt offset kept.

    The whole mixer's optimum at tt lies above the stage's, and code 100 is held there, so every corner's target
    is its stage optimum plus that tt offset.
    """
    tt = results[0]
    offset = tt["codes"]["vba"][DEFAULT_CODE] - (tt["bias"] - tt["at_design"]["shift"])
    steps = {}
    for result in results:
        name = result["corner"]["name"]
        target = result["bias"] - result["at_design"]["shift"] + offset
        step = (result["codes"]["vba"][0] - result["codes"]["vba"][-1]) / (len(CODES) - 1)
        steps[name] = (gates[name] - target) / step
    return steps, offset


def worst_step(results, steps):
    return max(abs(steps[result["corner"]["name"]]) for result in results if result["corner"]["locked"])


def choose_laws(results, freq):
    """Each law at its best weight over the locked corners, the built cell beside them, and their residuals."""
    laws = {}
    for law in LAWS:
        best, sweep = None, {}
        for weight in ([1.0] if law == "replica" else BLEND_WEIGHTS[:-1]):
            found = law_gates(results, law, float(weight))
            if found is None:
                continue
            found["steps"], offset = law_steps(results, found["gates"])
            sweep[float(weight)] = worst_step(results, found["steps"])
            if best is None or sweep[float(weight)] < worst_step(results, best["steps"]):
                best = found
        if best is None:
            raise SizingError(f"{LAWS[law]}: no weight pins tt")
        best["sweep"] = sweep
        laws[law] = best
    cell = dict(gates={result["corner"]["name"]: result["codes"]["vba"][DEFAULT_CODE] for result in results})
    cell["steps"], offset = law_steps(results, cell["gates"])
    laws["cell"] = cell

    # residual of each law at the stage gate it stands for
    for result in results:
        name = result["corner"]["name"]
        plan = [(AT_FINGERS, result["bias"] - (law["gates"][name] - offset)) for law in laws.values()]
        _, rows = candidates("law", result["corner"], result["models"], result["folder"], freq, result["gates"],
                             result["bias"], plan)
        for law, row in zip(laws.values(), rows):
            law.setdefault("residual", {})[name] = abs(row["gm2_rf"])
    return laws, offset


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


def table_rows(results, laws, offset):
    rows = []
    for result in results:
        corner, chosen, free, design, mt = (result[key] for key in ("corner", "chosen", "free", "at_design", "mt"))
        name = corner["name"]
        row = {
            "corner": name, "locked": "yes" if corner["locked"] else "no", "process": corner["process"],
            "vdd_v": corner["vdd"], "temp_c": corner["temp"], "res_cap": corner["passives"],
            "i_mt_target_ua": result["target"] * 1e6, "vgs_mt_v": result["bias"], "switch_gate_v": result["gates"]["switch"],
            "cascode_gate_v": result["gates"]["cascode"],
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
            "design_gate_v": result["bias"] - design["shift"],
            "design_density_ua_um": density(design),
            "design_density_ptat_ua_um": density(design) / ptat(corner),
            "design_i_at_pct": 100 * design["i_at"] / design["i_mt"],
            "design_residual_db": decibels(design["residual"], mt),
            "design_residual_shift_error_db": decibels(design["error_residual"], mt),
            "target_vba_v": result["bias"] - design["shift"] + offset,
            "target_code": code_of(result["codes"]["vba"], result["bias"] - design["shift"] + offset),
            "cell_vbm_v": result["codes"]["vbm"],
            "long_density_ua_um": result["codes"]["long_density"] * 1e6,
            "cell_step_mv": 1e3 * (result["codes"]["vba"][0] - result["codes"]["vba"][-1]) / (len(CODES) - 1),
        }
        for law, found in laws.items():
            row[f"{law}_vba_v"] = found["gates"][name]
            row[f"{law}_steps"] = found["steps"][name]
            row[f"{law}_residual_db"] = decibels(found["residual"][name], mt)
        for key, value in row.items():
            if isinstance(value, float) and not math.isfinite(value):
                raise SizingError(f"{name}: {key} is not finite")
        rows.append(row)
    return rows


def law_summary(rows, laws):
    """Worst code-step error and residual of each law over the locked corners."""
    locked = [row for row in rows if row["locked"] == "yes"]
    summary = {}
    for law in laws:
        worst = max(locked, key=lambda row: abs(row[f"{law}_steps"]))
        residual = max(locked, key=lambda row: row[f"{law}_residual_db"])
        summary[law] = dict(steps=worst[f"{law}_steps"], where=worst["corner"],
                            residual=residual[f"{law}_residual_db"], residual_where=residual["corner"])
    return summary


def law_paragraph(rows, laws, summary):
    """Which AT bias law the table supports, from its numbers."""
    ranked = sorted(LAWS, key=lambda law: abs(summary[law]["steps"]))
    best = ranked[0]
    room = sorted((row for row in rows if row["temp_c"] == 27), key=lambda row: row["design_density_ua_um"])
    text = [
        "At 27 C the best AT density is "
        + ", ".join(f"{row['design_density_ua_um']:.2f} uA/um at {row['corner']}" for row in room)
        + ", so the AT needs more current, relative to its own threshold, as the process gets faster.",
        "Over the locked corners the worst distance of code 100 from the optimum is "
        + ", ".join(f"{abs(summary[law]['steps']):.2f} steps ({summary[law]['where']}) for {describe(law, laws)}"
                    for law in ranked) + ".",
        f"The table therefore supports {describe(best, laws)}.",
    ]
    cell = summary["cell"]
    text.append(f"The bias block as built puts code 100 at most {abs(cell['steps']):.2f} steps from the optimum "
                f"({cell['where']}), and its worst residual is {cell['residual']:.1f} dB ({cell['residual_where']}).")
    missed = [row for row in rows if row["locked"] == "yes" and abs(row["cell_steps"]) > 1.5]
    if missed:
        text.append("Code 100 lies more than one and a half steps from the optimum at "
                    + ", ".join(f"{row['corner']} ({row['cell_steps']:+.2f})" for row in missed)
                    + ", so the best code there is expected to be two or more codes away.")
    return " ".join(text)


def describe(law, laws):
    found = laws[law]
    if law == "replica":
        return f"the {LAWS[law]} ({found['density'] * 1e6:.3f} uA/um at 27 C)"
    if law == "cell":
        return "the bias block as built"
    return f"the {LAWS[law]} at weight {found['weight']:.2f} ({found['density'] * 1e6:.3f} uA/um at 27 C)"


def markdown(rows, laws, offset, freq, command, cpu, check):
    tt = rows[0]
    summary = law_summary(rows, laws)
    lines = [
        f"# hodmix_gm sizing at {freq / 1e9:g} GHz",
        "",
        f"Made by `hodmix/size.py` with `{command}` ({cpu:.0f} s of CPU). The figures are ngspice results for the MT "
        f"and AT of hodmix_gm (nfet_01v8, L {LENGTH:g} um, {FINGER:g} um fingers, MT {MT['w']:g} um) with their drains "
        f"on the fold node as the core presents it with the LO static: an ideal {FOLD_CURRENT * 1e3:g} mA fold current "
        f"into the cascode of hodmix_fold, one switch of hodmix_quad on and one off, and the IF at {IF_LEVEL} V. The "
        f"MT runs at {MT_CURRENT * 1e3:g} mA. Both currents scale as T/300.15 K. At each corner the on-switch gate "
        f"holds the fold node at {FOLD_TARGET} V with I_fold - I_MT, as vbl does in the core, and the cascode gate "
        f"leaves {FOLD_SOURCE_VSD} V across the fold source. G_m'' is the second derivative of a least-squares cubic "
        f"through five points of G_m 5 mV apart in V_GS, at DC and at F, for MT and AT together on one fold node. "
        f"The passive crossings (ss_rcl with res and cap low, ff_rch with res and cap high) run at 27 C and 1.8 V.",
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
        f"## The AT of hodmix_gm ({AT_FINGERS} fingers)",
        "",
        "| Corner | Best shift (mV) | Best AT gate (V) | J_AT (uA/um) | J_AT x 300.15 K/T (uA/um) | I_AT/I_MT (%) "
        "| Residual (dB) | With shift error (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['corner']} | {row['design_shift_mv']:.0f} | {row['design_gate_v']:.3f} "
            f"| {row['design_density_ua_um']:.2f} | {row['design_density_ptat_ua_um']:.2f} | {row['design_i_at_pct']:.1f} "
            f"| {row['design_residual_db']:.1f} | {row['design_residual_shift_error_db']:.1f} |")
    lines += [
        "",
        "## Bias laws",
        "",
        f"Code 100 of hodmix_bias puts the AT gate at {tt['cell_vba_v']:.3f} V "
        f"at tt, {offset * 1e3:.0f} mV above the stage's optimum, because the whole mixer peaks there. Each law is held "
        f"to that vba at tt, and its target at every other corner is the stage's optimum plus the same {offset * 1e3:.0f} mV. "
        "The error is given in code steps of hodmix_bias at that corner, and the residual is taken at the law's vba "
        "less that offset. The AT replica's density is what the pin at tt leaves free, and each blend is taken at the "
        "weight of the AT replica that gives the smallest worst error over the locked corners. The MT replica term is "
        f"the bias block's vbm, and the long-channel replica is the bias block's ({LONG['w']:g}/{LONG['l']:g}) at "
        f"its tt density of {tt['long_density_ua_um']:.2f} uA/um x T/300.15 K.",
        "",
        "| Law | AT replica weight | AT replica density at 27 C (uA/um) | Worst error (steps) | Where "
        "| Worst residual (dB) | Where |",
        "|---|---|---|---|---|---|---|",
    ]
    for law in list(LAWS) + ["cell"]:
        found, worst = laws[law], summary[law]
        weight = f"{found['weight']:.2f}" if "weight" in found else "-"
        replica = f"{found['density'] * 1e6:.3f}" if "density" in found else "-"
        title = "bias block as built" if law == "cell" else LAWS[law]
        lines.append(f"| {title} | {weight} | {replica} | {worst['steps']:+.2f} | {worst['where']} "
                     f"| {worst['residual']:.1f} | {worst['residual_where']} |")
    lines += [
        "",
        "| Corner | Target vba (V) | Target code | Step (mV) | " + " | ".join(
            f"{'Built' if law == 'cell' else LAWS[law]}: vba (V), steps, residual (dB)" for law in list(LAWS) + ["cell"]) + " |",
        "|---|---|---|---|" + "---|" * (len(LAWS) + 1),
    ]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['target_vba_v']:.3f} | {row['target_code']:.1f} | {row['cell_step_mv']:.1f} | "
                     + " | ".join(
            f"{row[f'{law}_vba_v']:.3f}, {row[f'{law}_steps']:+.2f}, {row[f'{law}_residual_db']:.1f}"
            for law in list(LAWS) + ["cell"]) + " |")
    weights = sorted(set(laws["mt_blend"]["sweep"]) | set(laws["long_blend"]["sweep"]))
    lines += [
        "",
        "Worst error over the locked corners (steps) against the weight of the AT replica in each blend:",
        "",
        "| Law | " + " | ".join(f"{weight:.2f}" for weight in weights) + " |",
        "|---|" + "---|" * len(weights),
    ]
    for law in ("mt_blend", "long_blend"):
        sweep = laws[law]["sweep"]
        lines.append(f"| {LAWS[law]} | " + " | ".join(
            f"{sweep[weight]:.2f}" if weight in sweep else "-" for weight in weights) + " |")
    lines += ["", law_paragraph(rows, laws, summary)]
    lines += ["", "## Two-tone check at tt", ""] + two_tone_lines(check)
    return "\n".join(lines) + "\n"


def two_tone_lines(check):
    pick, optimum, drive = check["pick"], check["optimum"], check["drive"]
    tones = " and ".join(f"{tone / 1e9:g}" for tone in drive["tones"])
    lines = [
        f"The G_m'' pick is checked with a two-tone transient of the MT and the {check['fingers']}-finger AT on the "
        f"same fold node, with ideal gate tones at {tones} GHz. "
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

    data, chosen = tt["data"], tt["at_design"]
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 7))
    for name, v, part in (("MT alone", data["v"], data["mt"]), ("AT alone", final["v"], final["at"]),
                          ("MT + AT", final["v"], final["sum"])):
        top.plot(v, part["gm2_dc"] * 1e3, label=name)
        bottom.plot(v, np.abs(part["gm2_rf"]) * 1e3, label=name)
    for axis in (top, bottom):
        axis.axvline(tt["bias"], color="grey", linestyle=":", label="MT bias")
        axis.grid(True, alpha=0.3)
        axis.legend()
    shown = (data["v"] >= 0.6) & (data["v"] <= 1.05)
    scale = 1.5e3 * np.nanmax(np.abs(data["mt"]["gm2_dc"][shown]))
    top.set_ylabel("g_m'' at DC (mS/V$^2$)")
    top.set_ylim(-scale, scale)
    bottom.set_ylabel("|G_m''| at F (mS/V$^2$)")
    bottom.set_ylim(0, scale)
    bottom.set_xlabel("MT V_GS (V)")
    bottom.set_xlim(0.6, 1.05)
    top.set_title(f"make size, tt, schematic devices: MT {MT['w']:g} um, AT {chosen['fingers'] * FINGER:g} um, "
                  f"shift {chosen['shift'] * 1e3:.0f} mV")
    fig.tight_layout()
    fig.savefig(path, dpi=120)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--freq", type=float, default=2.44e9)
    parser.add_argument("--out", type=Path, default=Path("build/size"))
    parser.add_argument("--corners", help="comma-separated, of the locked corners and the crossings "
                        f"{', '.join(corner['name'] for corner in CROSSINGS)}; tt always runs, first; default all")
    args = parser.parse_args(argv)
    try:
        known = [dict(corner, locked=True) for corner in locked_corners()]
        known += [dict(corner, locked=False) for corner in CROSSINGS]
    except (SizingError, OSError, KeyError, ValueError) as error:
        print(f"size: corners: {error}", file=sys.stderr)
        return 1
    names = set(args.corners.split(",")) if args.corners else {corner["name"] for corner in known}
    unknown = names - {corner["name"] for corner in known}
    if unknown:
        parser.error(f"unknown corners: {', '.join(sorted(unknown))}")
    corners = [corner for corner in known if corner["name"] == "tt" or corner["name"] in names]
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(SPICEINIT)
    command = "python3 -m hodmix.size " + " ".join(sys.argv[1:] if argv is None else argv)

    try:
        models = {corner["name"]: model_header(corner, out) for corner in corners}
        results = []
        for corner in corners:
            started = time.time()
            folder = out / corner["name"]
            folder.mkdir(parents=True, exist_ok=True)
            # before the gate solves, which need the finger handling as well
            (folder / ".spiceinit").write_text(SPICEINIT)
            gates = dict(switch=switch_gate(corner, models[corner["name"]], folder),
                         cascode=cascode_gate(corner, models[corner["name"]], folder))
            result = size_corner(corner, models[corner["name"]], folder, args.freq, gates)
            results.append(result)
            chosen = result["chosen"]
            print(f"{corner['name']}: V_GS {result['bias']:.3f} V, AT {chosen['fingers']} fingers, shift "
                  f"{chosen['shift'] * 1e3:.0f} mV, I_AT {chosen['i_at'] * 1e6:.1f} uA, residual "
                  f"{decibels(chosen['residual'], result['mt']):.1f} dB ({time.time() - started:.0f} s)", flush=True)

        tt = results[0]
        final = final_sweep(tt["corner"], models["tt"], out / "tt", args.freq, tt["gates"], tt["data"],
                            AT_FINGERS, tt["at_design"]["shift"])
        at_bias = int(np.argmin(np.abs(final["v"] - tt["bias"])))
        if not all(np.isfinite(final[part]["gm2_rf"][at_bias]) for part in ("sum", "at")):
            raise SizingError("the tt curves are not finite at the MT bias")
        write_curves(out / "gm_curves_tt.csv", tt, final)
        figure(out / "gm2.png", tt, final)
        laws, offset = choose_laws(results, args.freq)
        rows = table_rows(results, laws, offset)
        summary = law_summary(rows, laws)
        for law in list(LAWS) + ["cell"]:
            print(f"{describe(law, laws)}: worst {summary[law]['steps']:+.2f} steps at {summary[law]['where']}",
                  flush=True)
        check = two_tone_check(tt["corner"], models["tt"], out / "tt", args.freq, tt["gates"], tt["data"],
                               tt["bias"], tt["at_design"])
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
    (out / "size_table.md").write_text(markdown(rows, laws, offset, args.freq, command, cpu, check))
    print(f"CPU {cpu:.0f} s, table in {out / 'size_table.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
