"""Fit of the Verilog-A model to the extracted core, and the model's two-tone."""

import argparse
import cmath
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from hodmix.iip3 import MeasurementError, Plan, bin_phasor, clean_time, measure, read_record, resample


class FitError(Exception):
    """A simulation or a fit that cannot give a trustworthy coefficient."""


ROOT = os.getcwd()
F_LO, F_RF1, F_RF2 = 2.44e9, 2.46e9, 2.47e9
A_30DBM = 14.142e-3
C_BENCH = 2e-12
STARTS = (100e-9, 200e-9)
OSDI = "build/hodmix.osdi"


def amplitude(pin_dbm):
    """Source amplitude of each side for an available power of pin_dbm a tone."""
    return A_30DBM * 10 ** ((pin_dbm + 30) / 20)


def run_ngspice(deck, name, folder, reuse=False):
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    if reuse and os.path.isfile(log) and os.path.isfile(path) and open(path).read() == deck:
        return open(log, errors="replace").read()
    with open(path, "w") as handle:
        handle.write(deck)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    # ngspice keeps going after many errors, so its log is read as well
    if done.returncode != 0 or re.search(r"^\s*(Error|error):", text, re.M) or "simulation(s) aborted" in text:
        raise FitError(f"{name}: ngspice failed, see {log}")
    return text


def spice_init(folder, osdi=None):
    lines = ["set ngbehavior=hsa", "set skywaterpdk"]
    if osdi:
        lines.append(f"osdi {osdi}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def rf_params(pin_dbm, ac=0.0, tones=2):
    a = amplitude(pin_dbm)
    second = a if tones == 2 else 0
    return (f".param f_lo={F_LO} f_rf1={F_RF1} f_rf2={F_RF2} a_rf1={a} a_rf2={second} ac_rf={ac}\n"
            f".include {ROOT}/benches/fixture_rf.spice\n")


LO_DRIVE = """
* LO, complementary rail to rail, 40 ps edges, 50 ohm each
.param t_lo={1/f_lo}
vlop losrcp 0 pulse(0 {vdd} 0 40p 40p {t_lo/2-40p} {t_lo})
vlon losrcn 0 pulse({vdd} 0 0 40p 40p {t_lo/2-40p} {t_lo})
rlop losrcp lop 50
rlon losrcn lon 50
"""

BIAS_DRIVE = """
* PTAT reference from vdd, code 100, auxiliary transistors on
.param ibias_scale={ibias_scale}
vdd vdd 0 {{vdd}}
bref vdd ibias i=ibias_scale*20u*(temper+273.15)/300.15
vshift2 shift2 0 {{vdd}}
vshift1 shift1 0 0
vshift0 shift0 0 0
vaux aux_en 0 {{vdd}}
"""


def bias_drive():
    # --at ibias_scale=X reaches a command bench through its environment
    text = os.environ.get("SIGNOFF_IBIAS_SCALE", "1")
    try:
        scale = float(text)
    except ValueError:
        raise FitError(f"ibias_scale {text!r} is not a number") from None
    return BIAS_DRIVE.format(ibias_scale=scale)


TWO_TONE = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
tran {step} 300n 99n
let vdiff = v(ifp) - v(ifn)
wrdata {record} vdiff {saves}
.endc
.end
"""


def transistor_deck(header, netlist):
    """The whole mixer with the extracted core, as the iip3 bench runs it."""
    blocks = "".join(f".include {ROOT}/cells/{cell}.spice\n"
                     for cell in ("hodmix_load", "hodmix_bias", "hodmix_lobuf", "hodmix"))
    saves = "v(xdut.vbm) v(xdut.vba) v(xdut.xcore.fold_p) v(xdut.xcore.fold_n) " \
            "v(xdut.xcore.gate_p) v(xdut.xcore.gate_n) v(ifp) v(ifn)"
    return ("* model bench: two tones into the whole mixer\n"
            f".include {header}\n.include {netlist}\n{blocks}"
            + rf_params(-30) + LO_DRIVE + bias_drive() +
            "cifp ifp 0 2p\ncifn ifn 0 2p\n"
            "xdut vdd 0 rfp rfn lop lon ifp ifn ibias shift2 shift1 shift0 aux_en hodmix\n"
            f".save v(ifp) v(ifn) {saves}\n"
            + TWO_TONE.format(step="5p", record="mixer.txt", saves=saves))


def static_circuit(header, netlist, gate_on, gate_off, ac=0.0):
    """The extracted core with its switch gates held, current probes at its IF outputs."""
    blocks = "".join(f".include {ROOT}/cells/{cell}.spice\n" for cell in ("hodmix_load", "hodmix_bias"))
    return (f".include {header}\n.include {netlist}\n{blocks}"
            + rf_params(-30, ac) + bias_drive() +
            "* LO held: buffer outputs at mid supply, switch gates from sources\n"
            "vlo lo_mid 0 {vdd/2}\n"
            f"vgate_p vblp 0 {gate_on}\nvgate_n vbln 0 {gate_off}\n"
            "xcore vdd 0 rfp rfn lo_mid lo_mid core_ifp core_ifn vbm vba vbp vbc vblp vbln hodmix_core\n"
            "vprobe_p core_ifp ifp 0\nvprobe_n core_ifn ifn 0\n"
            "xload ifp ifn vbn 0 hodmix_load\n"
            "xbias vdd 0 ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl hodmix_bias\n"
            "cifp ifp 0 2p\ncifn ifn 0 2p\n")


def static_two_tone_deck(header, netlist, gate_on, gate_off):
    return ("* model bench: two tones into the core, LO held\n"
            + static_circuit(header, netlist, gate_on, gate_off) +
            ".save v(rfp) v(rfn) i(vprobe_p) i(vprobe_n) v(vbm) v(vba)\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption reltol=1e-4\n"
            "tran 5p 250n 49n\n"
            "let vin = v(rfp) - v(rfn)\nlet iout = i(vprobe_p) - i(vprobe_n)\nlet icommon = i(vprobe_p) + i(vprobe_n)\n"
            "wrdata static.txt vin iout icommon v(vbm) v(vba)\n.endc\n.end\n")


def match_inductance(path=None):
    """The bench's series Lm in henry, from the value in benches/fixture_rf.spice."""
    path = path or os.path.join(ROOT, "benches", "fixture_rf.spice")
    try:
        text = open(path).read()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from None
    found = re.search(r"^\.param\s+lm=([0-9.eE+-]+)(n?)\b", text, re.M)
    if not found:
        raise FitError(f"no .param lm in {path}")
    return float(found.group(1)) * (1e-9 if found.group(2) else 1.0)


def match_resistance(path=None):
    """Series loss of the bench's Lm (Q 10 at 2.44 GHz)."""
    return 2 * math.pi * F_LO * match_inductance(path) / 10


def small_signal_deck(header, netlist, gate_middle, differences):
    """Input admittance, IF impedance and the static commutation over the gate difference."""
    r_match = match_resistance()
    lines = ["* model bench: small signal with the LO held",
             static_circuit(header, netlist, gate_middle, gate_middle, ac=0.5),
             "iinject 0 ifp dc 0 ac 0",
             ".control", "set num_threads=1"]
    for index, difference in enumerate(differences):
        lines += [f"alter vgate_p dc = {gate_middle + difference / 2:.6f}",
                  f"alter vgate_n dc = {gate_middle - difference / 2:.6f}",
                  f"ac lin 1 {F_LO} {F_LO}",
                  "let gain = (i(vprobe_p) - i(vprobe_n)) / (v(rfp) - v(rfn))",
                  "let part_re = real(gain)", "let part_im = imag(gain)",
                  f"echo \"commutation {index} $&part_re $&part_im\"",
                  f"let admittance = (v(matchp) - v(rfp)) / {r_match:.6g} / v(rfp)",
                  "let part_re = real(admittance)", "let part_im = imag(admittance)",
                  f"echo \"input {index} $&part_re $&part_im\""]
    lines += ["alter vrf1p acmag = 0", "alter vrf1n acmag = 0", "alter iinject acmag = 1",
              "ac dec 1 1e6 1e8",
              "let part_re = real(v(ifp)[0])", "let part_im = imag(v(ifp)[0])",
              "echo \"load_low $&part_re $&part_im\"",
              "let part_re = real(v(ifp)[2])", "let part_im = imag(v(ifp)[2])",
              "echo \"load_high $&part_re $&part_im\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def model_deck(params, pin_dbm, step="1p", record="model.txt", tones=2):
    cards = " ".join(f"{key}={value:.9g}" for key, value in params.items() if key in MODEL_KEYS)
    return ("* model bench: two tones into the Verilog-A model\n"
            f".param vdd={params['vdd']}\n"
            + rf_params(pin_dbm, tones=tones) + LO_DRIVE +
            f".model hodmix_card hodmix_model {cards}\n"
            "nmixer rfp rfn lop lon ifp ifn 0 hodmix_card\n"
            "cifp ifp 0 2p\ncifn ifn 0 2p\n"
            ".save v(ifp) v(ifn)\n"
            + TWO_TONE.format(step=step, record=record, saves="v(ifp) v(ifn)"))


def model_two_tone(params, pin_dbm, folder, name="model", reuse=False):
    """IIP3 of the model, checked against a run at half the step.

    The tanh commutation switches within a few ps, so a 5 ps step leaves a
    periodic integration error that the window difference cannot see.
    """
    plan = Plan(pin_dbm=pin_dbm, starts=STARTS, settle_nodes=())
    results = []
    for step in ("1p", "0.5p"):
        run_ngspice(model_deck(params, pin_dbm, step, f"{name}_{step}.txt"), f"{name}_{step}", folder, reuse)
        results.append(measure(read_record(os.path.join(folder, f"{name}_{step}.txt")), plan))
    shift = max(abs(results[0][f"im3_{side}_dbv"] - results[1][f"im3_{side}_dbv"]) for side in ("low", "high"))
    if shift > 0.1:
        raise FitError(f"model IM3 moves {shift:.2f} dB between 1 and 0.5 ps steps")
    return results[0]


MODEL_KEYS = ("r_in", "c_in", "f0", "g1_re", "g1_im", "g2", "g3_re", "g3_im", "v_edge", "r_if", "c_if", "i_if")


def tone_phasors(record, names, bins, starts):
    """Phasors of each named column at whole-cycle bins in two windows, and their difference."""
    plan = Plan(window=100e-9, starts=starts, samples=262144, max_gap=10e-12)
    record = clean_time(record, plan)
    late, floor = {}, {}
    for name in names:
        early = resample(record, name, starts[0], plan)
        last = resample(record, name, starts[1], plan)
        for key, cycles in bins.items():
            late[name, key] = bin_phasor(last, cycles)
            floor[name, key] = bin_phasor(last - early, cycles)
    return late, floor


def fit_static(record):
    """Per-side g1, g2 and g3 from the held-LO two-tone, referred to the RF pins."""
    bins = {"f1": 246, "f2": 247, "im3_low": 245, "im3_high": 248, "beat": 1}
    late, floor = tone_phasors(record, ("vin", "iout", "icommon"), bins, (50e-9, 150e-9))
    v1, v2 = late["vin", "f1"], late["vin", "f2"]
    i1, i2 = late["iout", "f1"], late["iout", "f2"]
    for key in ("im3_low", "im3_high"):
        product, difference = abs(late["iout", key]), abs(floor["iout", key])
        margin = 20 * math.log10(product / difference) if product > 0 and difference > 0 else \
            (math.inf if product > 0 else -math.inf)
        if margin < 20:
            raise FitError(f"held-LO IM3 {key} only {margin:.1f} dB above the window-difference floor")
    g1 = (i1 / v1 + i2 / v2) / 2
    # IM3 phasor = 3/4 c3 V1^2 V2*, and per side g3 = 4 c3 for pins at +-v/2
    c3_low = late["iout", "im3_low"] / (0.75 * v1 * v1 * v2.conjugate())
    c3_high = late["iout", "im3_high"] / (0.75 * v2 * v2 * v1.conjugate())
    g3 = 4 * (c3_low + c3_high) / 2
    # common mode at the beat: i_p + i_n = g2 v^2 / 2
    g2 = (2 * late["icommon", "beat"] / (v1 * v2.conjugate())).real
    return {"g1": g1, "g2": g2, "g3": g3, "g3_low": 4 * c3_low, "g3_high": 4 * c3_high, "v1": abs(v1)}


def parse_small_signal(text, differences):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("commutation", "input", "load_low", "load_high"):
            try:
                numbers = [float(word) for word in words[1:]]
            except ValueError:
                raise FitError(f"unparsed line: {line}") from None
            key = words[0] if words[0].startswith("load") else (words[0], int(numbers.pop(0)))
            values[key] = complex(numbers[0], numbers[1])
    needed = [("commutation", index) for index in range(len(differences))] + \
             [("input", index) for index in range(len(differences))] + ["load_low", "load_high"]
    missing = [key for key in needed if key not in values]
    if missing:
        raise FitError(f"small-signal run printed no {missing[0]}")
    return values


def fit_edge(differences, gains):
    """Edge voltage of tanh over the gate difference, from the held-LO gains.

    The first difference is the full negative swing, the state of the held-LO
    two-tone, and every gain is taken relative to it.
    """
    steer = np.array([(gain / gains[0]).real for gain in gains])
    differences = np.array(differences)
    best, best_error = None, math.inf
    for edge in np.geomspace(0.01, 2.0, 400):
        error = np.sum((np.tanh(differences / edge) / math.tanh(differences[0] / edge) - steer) ** 2)
        if error < best_error:
            best, best_error = edge, error
    return best, float(np.sqrt(best_error / len(differences)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hodmix.model")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--reuse", action="store_true", help="keep the runs of an earlier call whose decks are unchanged")
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.dir)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: no figure: signoff environment missing ({error})", file=sys.stderr)
        return 2
    osdi = os.path.join(ROOT, OSDI)
    if not os.path.isfile(osdi):
        print(f"model: no figure: {OSDI} is not built (make model)", file=sys.stderr)
        return 2
    spice_init(folder, osdi)
    try:
        # transistors: the whole mixer's two-tone, and its switch-gate levels
        run_ngspice(transistor_deck(header, netlist), "mixer", folder, args.reuse)
        mixer = read_record(os.path.join(folder, "mixer.txt"))
        transistor = measure(mixer, Plan(starts=STARTS))
        window = (mixer.time >= STARTS[1]) & (mixer.time <= STARTS[1] + 100e-9)
        gate = mixer.columns["gate_p"][window]
        gate_on, gate_off = float(np.min(gate)), float(np.max(gate))
        gate_middle, gate_swing = (gate_on + gate_off) / 2, gate_off - gate_on
        if_common = float(np.mean((mixer.columns["ifp"][window] + mixer.columns["ifn"][window]) / 2))

        # core with the LO held in the on state of the running mixer
        run_ngspice(static_two_tone_deck(header, netlist, gate_on, gate_off), "static", folder, args.reuse)
        static = fit_static(read_record(os.path.join(folder, "static.txt")))

        # gate difference gate_p - gate_n from the held state (side p to ifp) to the other
        differences = [gate_swing * fraction for fraction in (-1, -0.5, -0.25, -0.12, -0.06, 0.06, 0.12, 0.25, 0.5, 1)]
        text = run_ngspice(small_signal_deck(header, netlist, gate_middle, differences), "small_signal", folder, args.reuse)
        values = parse_small_signal(text, differences)
    except (FitError, MeasurementError) as error:
        print(f"model: no figure: {error}", file=sys.stderr)
        return 2

    edge_gate, edge_rms = fit_edge(differences, [values["commutation", i] for i in range(len(differences))])
    admittance = values["input", 0]
    omega = 2 * math.pi * F_LO
    load_low = values["load_low"]
    load_high = 1 / values["load_high"]
    r_if = load_low.real
    params = {
        "vdd": vdd, "f0": F_LO,
        "r_in": 1 / admittance.real, "c_in": admittance.imag / omega,
        "g1_re": static["g1"].real, "g1_im": static["g1"].imag, "g2": static["g2"],
        "g3_re": static["g3"].real, "g3_im": static["g3"].imag,
        # the model's LO is the pin difference, which swings +-vdd where the gates swing +-gate_swing
        "v_edge": edge_gate * vdd / gate_swing,
        "r_if": r_if, "c_if": max(load_high.imag / (2 * math.pi * 1e8) - C_BENCH, 0.0),
        "i_if": if_common / r_if,
    }
    with open(os.path.join(folder, "params.json"), "w") as handle:
        json.dump(params, handle, indent=1)

    try:
        model = model_two_tone(params, -30, folder, reuse=args.reuse)
    except (FitError, MeasurementError) as error:
        print(f"model: no figure: {error}", file=sys.stderr)
        return 2

    print(f"transistor_iip3_dbm = {transistor['iip3_dbm']:.3f}")
    print(f"model_iip3_dbm = {model['iip3_dbm']:.3f}")
    print(f"iip3_error_db = {abs(model['iip3_dbm'] - transistor['iip3_dbm']):.3f}")
    print(f"# gate levels {gate_on:.3f} and {gate_off:.3f} V, edge fit rms {edge_rms:.3f}")
    print(f"# held-LO g3 from the two IM3 products: {static['g3_low']:.4g} and {static['g3_high']:.4g}")
    for key in MODEL_KEYS:
        print(f"# {key} = {params[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
