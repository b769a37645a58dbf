#!/usr/bin/env python3
"""Wiring capacitance of charge_amp's sense inputs, side P against side M, from an extracted netlist."""
import argparse
import sys
from pathlib import Path

from merge_fingers import NetlistError, logical_lines, number

CELL = "charge_amp"
INPUTS = ("CIP", "CIM")
SWAP = {"cip": "cim", "von": "vop", "f1": "f2", "t1": "t2", "bx1": "bx2"}
SWAP |= {right: left for left, right in SWAP.items()}

# P side's net for each named row; the M side's is its mirror image
NAMED = [("own output", "VON"), ("other output", "VOP"), ("RST", "RST"), ("RSTB", "RSTB"),
         ("RNG", "RNG"), ("RNGB", "RNGB"), ("VCMFB", "VCMFB"), ("own plate", "BX1"), ("other plate", "BX2"),
         ("VSS", "VSS"), ("VDD", "VDD")]
# named nets inside the cell, which must show up in the wiring capacitors instead of the ports
INTERNAL = {"BX1", "BX2"}
# rows whose P and M values may differ by at most LIMIT
SYMMETRIC = {"own output", "other output", "RST", "RSTB", "RNG", "RNGB", "VCMFB", "own plate", "other plate"}
LIMIT = 0.5      # fF
SHOWN = 0.5      # fF, other nets are listed above this


def mirrored(net):
    return SWAP.get(net.lower(), net.lower())


def couplings(text):
    """{frozenset of two nets: fF} of the cell's wiring capacitors, net names in lower case, and
    the cell's ports."""
    ports, caps, inside = None, {}, False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == CELL:
            ports, inside = [word.lower() for word in words[2:]], True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"unparsed capacitor: {line}")
            a, b = words[1].lower(), words[2].lower()
            value = number(words[3]) * 1e15
            if a != b:
                key = frozenset((a, b))
                caps[key] = caps.get(key, 0.0) + value
    if ports is None:
        raise NetlistError(f"no .subckt {CELL}")
    if not caps:
        raise NetlistError(f"{CELL} has no wiring capacitors")
    return caps, ports


def table(caps, ports):
    """Rows of (name, P pair, M pair, P fF, M fF, required symmetric)."""
    nodes = {net for key in caps for net in key}
    missing = [net for net in list(INPUTS) + [net for _, net in NAMED]
               if net.lower() not in (nodes if net in INTERNAL else ports)]
    if missing:
        raise NetlistError(f"{CELL} lacks the nets {' '.join(missing)}")
    p, m = (net.lower() for net in INPUTS)

    def value(a, b):
        return caps.get(frozenset((a, b)), 0.0)

    rows = [(name, ("CIP", net), ("CIM", mirrored(net).upper()), value(p, net.lower()), value(m, mirrored(net)),
             name in SYMMETRIC) for name, net in NAMED]
    rows.append(("other input", ("CIP", "CIM"), ("CIM", "CIP"), value(p, m), value(m, p), False))
    named = {p, m} | {net.lower() for _, net in NAMED} | {mirrored(net) for _, net in NAMED}
    others = set()
    for key, fF in caps.items():
        for own, partner in ((p, m), (m, p)):
            if own in key and fF > SHOWN:
                (net,) = key - {own}
                if net not in named:
                    others.add(net if own == p else mirrored(net))
    for net in sorted(others):
        rows.append((net, ("CIP", net), ("CIM", mirrored(net)), value(p, net), value(m, mirrored(net)), False))
    return rows


def report(rows, source):
    lines = [f"Wiring capacitance of {CELL}'s sense inputs in {source} (fF)",
             f"{'':14} {'P pair':14} {'M pair':14} {'P':>8} {'M':>8} {'P-M':>7}"]
    failed = []
    for name, p_pair, m_pair, p_value, m_value, symmetric in rows:
        difference = p_value - m_value
        flag = ""
        if symmetric:
            flag = "  ok" if abs(difference) <= LIMIT else f"  over {LIMIT:g}"
            if abs(difference) > LIMIT:
                failed.append(name)
        lines.append(f"{name:14} {'-'.join(p_pair):14} {'-'.join(m_pair):14} {p_value:8.2f} {m_value:8.2f} "
                     f"{difference:7.2f}{flag}")
    return "\n".join(lines), failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/charge_amp.spice")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        rows = table(*couplings(text))
    except (OSError, NetlistError) as error:
        print(f"coupling: {args.netlist}: {error}", file=sys.stderr)
        return 2
    text, failed = report(rows, args.netlist)
    print(text)
    if failed:
        print(f"coupling: P and M differ by more than {LIMIT:g} fF in: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
