"""Wire and plate capacitance of the extracted hodmix_core, typed out for the schematic core's benches."""

import argparse
import re
import sys

# extracted net names of hodmix_core against the nets of benches/twotone_schematic.spice
NETS = {"vss": "0", "vblp": "vbl", "vbln": "vbl", "xgm_gp": "xgm.gp", "xgm_gn": "xgm.gn",
        "xgm_ga_p": "xgm.ga_p", "xgm_ga_n": "xgm.ga_n"}
PORTS = {"vdd", "rfp", "rfn", "lo_p", "lo_n", "ifp", "ifn", "vbm", "vba", "vbp", "vbc",
         "fold_p", "fold_n", "src_p", "src_n", "gate_p", "gate_n"}
SMALLEST = 0.1e-15
CARD = re.compile(r"^[Cc]\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")


class WireError(Exception):
    pass


def bench_net(name):
    if name in NETS:
        return NETS[name]
    if name in PORTS:
        return name
    raise WireError(f"extracted net {name} has no name in the schematic benches")


def wire_loads(text):
    """(node, node, farad) of every extracted capacitor of hodmix_core, both ends renamed."""
    start = text.find(".subckt hodmix_core")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise WireError("no hodmix_core subcircuit in the extraction")
    loads = []
    for line in text[start:end].splitlines():
        if not line[:1] in "Cc":
            continue
        found = CARD.match(line)
        if not found:
            raise WireError(f"unparsed capacitor line: {line}")
        first, second, value = bench_net(found.group(1)), bench_net(found.group(2)), float(found.group(3))
        if first != second and value >= SMALLEST:
            loads.append((first, second, value))
    if not loads:
        raise WireError("the extraction holds no wire capacitance")
    return loads


def deck(loads, source):
    lines = [f"* Wire and plate capacitance of the extracted hodmix_core, written by hodmix/wire_loads.py from {source}",
             f"* {len(loads)} capacitors of {SMALLEST * 1e15:g} fF and more, {sum(v for _, _, v in loads) * 1e15:.0f} fF in all", ""]
    lines += [f"cwire{k} {a} {b} {value * 1e15:.2f}f" for k, (a, b, value) in enumerate(loads)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hodmix.wire_loads")
    parser.add_argument("extraction")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = open(args.extraction).read()
        loads = wire_loads(text)
    except (OSError, WireError) as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 2
    with open(args.out, "w") as handle:
        handle.write(deck(loads, args.extraction))
    return 0


if __name__ == "__main__":
    sys.exit(main())
