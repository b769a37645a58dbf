#!/usr/bin/env python3
"""Stops per runs of the channel deck, cut just after the first decision, over mismatch seeds."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "cv_readout.limits.toml"
CONFIG = ROOT / "signoff" / "cv_readout.toml"
DECK = ROOT / "benches" / "channel.sp"


def corner(name):
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"stoprate: no corner {name} in {LIMITS}")


def header(entry, seed):
    """The kit's mismatch models at a corner, as the sign-off loads them for one sample."""
    config = tomllib.loads(CONFIG.read_text())
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = entry["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{entry.get('res', 'typ')}",
                "CAP": f"cap_{entry.get('cap', 'typ')}", "HBT": f"hbt_{entry.get('hbt', 'typ')}"}
    lines = [f".lib {models}/corner{name}.lib {section}_mismatch" for name, section in sections.items()]
    lines.append(f".lib {models}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}")
    lines.append(f".include {models}/sg13g2_bondpad.lib")
    lines.append(f".option seed={seed} {config['spice']['options']}")
    lines.append(f".temp {entry['temp']}")
    lines += [f".include {path}" for path in netlists(config)]
    return lines


def netlists(config):
    """Each leaf cell's netlist; a drawn cell is simulated from the extraction that the sign-off names."""
    drawn = {entry["name"]: entry for entry in config.get("cell", []) if entry.get("layout")}

    def netlist(cell):
        if cell not in drawn:
            return ROOT / "cells" / f"{cell}.spice"
        return ROOT / drawn[cell].get("extracted", f"build/extracted/{cell}.spice")
    return [netlist(cell) for cell in config["library"]["cells"]]


def expand(text, folder):
    """A netlist with its .include lines written out, as the sign-off hands it to ngspice."""
    def include(match):
        path = (folder / match[1]).resolve()
        return expand(path.read_text(), path.parent)
    return re.sub(r"(?m)^\.include\s+(\S+)\s*$", include, text).replace("$ROOT", str(ROOT))


def deck(entry, seed, cut, params, control=()):
    title, body = DECK.read_text().split("\n", 1)
    body = expand(body, DECK.parent)
    body, count = re.subn(r"(?m)^(tran \S+) \S+", rf"\g<1> {cut}", body)
    if count != 1:
        raise SystemExit(f"stoprate: no single tran line in {DECK}")
    # trial settings go in just before the transient
    body = re.sub(r"(?m)^(tran )", lambda match: "".join(line + "\n" for line in control) + match[1], body)
    body = re.sub(r"(?m)^(let |wrdata ).*\n", "", body)
    body = re.sub(r"(?m)^\.end\s*\Z", "", body)

    # the corner's and the run's parameters come last and win over the deck's defaults
    values = {"vdd": entry["vdd"], **entry.get("params", {}), **params}
    tail = [f".param {name}={value}" for name, value in values.items()]
    return "\n".join([title, *header(entry, seed), body.rstrip(), *tail, ".end", ""])


def outcome(log, returncode):
    """'stop' for a timestep failure, 'done' for a clean run, 'error' for anything else."""
    if re.search(r"timestep too small", log, re.I):
        return "stop"
    if re.search(r"unable to open|simulation\(s\) aborted|^\s*(error|fatal)\b", log, re.I | re.M):
        return "error"
    if returncode == 0:
        return "done"
    return "error"


def spiceinit(folder):
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    (folder / ".spiceinit").write_text("\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n")


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    trouble = re.findall(r"(?im)^.*(?:trouble with node|timestep too small).*$", log)
    return outcome(log, done.returncode), "; ".join(line.strip() for line in trouble[:2])


def seeds(text):
    first, _, last = text.partition("-")
    return list(range(int(first), int(last or first) + 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--seeds", type=seeds, default=seeds("101-124"))
    parser.add_argument("--cut", default="16.6u", help="end of each transient")
    parser.add_argument("--param", action="append", default=["imbalance=-1p"], help="NAME=VALUE for the deck")
    parser.add_argument("--control", action="append", default=[], help="a control line to try, e.g. 'set xtrtol=3'")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "stoprate")
    args = parser.parse_args()
    params = dict(item.split("=", 1) for item in args.param)
    missing = [str(path) for path in netlists(tomllib.loads(CONFIG.read_text())) if not path.is_file()]
    if missing:
        raise SystemExit("stoprate: no netlist " + " ".join(missing) + " (`make reduced` writes the drawn cells)")

    points = [(name, seed) for name in args.corners for seed in args.seeds]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda point: run(args.out / point[0] / f"seed{point[1]}",
                                                  deck(corner(point[0]), point[1], args.cut, params, args.control)), points))

    failed = False
    for name in args.corners:
        mine = [(seed, result) for (where, seed), result in zip(points, results) if where == name]
        stops = [seed for seed, (kind, _) in mine if kind == "stop"]
        errors = [seed for seed, (kind, _) in mine if kind == "error"]
        print(f"{name}: {len(stops)} stops in {len(mine)} runs" + (f" (seeds {' '.join(map(str, stops))})" if stops else ""))
        for seed, (kind, trouble) in mine:
            if kind != "done":
                print(f"  seed {seed}: {kind}: {trouble}")
        failed |= bool(errors)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
