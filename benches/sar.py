#!/usr/bin/env python3
"""Run sar_cal's testbench and reset test in Icarus and print their figures."""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sar_cal.sv"
LOGIC = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases" / "sar_cases.txt"
BENCHES = (("sar_cal_tb", "failures", "FAIL "), ("sar_cal_reset_tb", "reset_unknowns", "UNKNOWN "))
SHOWN = 20


def simulate(name, figure, marker, folder, cases):
    """The figure that one bench prints, and its lines that report a failure."""
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(LOGIC / f"{name}.sv"), str(RTL)],
                              capture_output=True, text=True)
    text = compiled.stdout + compiled.stderr
    if compiled.returncode:
        log.write_text(text)
        raise SystemExit(f"{name}: iverilog stopped with exit code {compiled.returncode}; see {log}")

    done = subprocess.run(["vvp", "-n", str(image), f"+cases={cases}"], capture_output=True, text=True, cwd=folder)
    log.write_text(text + done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"{name}: vvp stopped with exit code {done.returncode}; see {log}")
    found = re.findall(rf"(?m)^{figure} = (\d+)$", done.stdout)
    if len(found) != 1:
        raise SystemExit(f"{name}: no single line '{figure} = N'; see {log}")
    return int(found[0]), [line for line in done.stdout.splitlines() if line.startswith(marker)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sar")))
    args = parser.parse_args()
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)

    figures = []
    for name, figure, marker in BENCHES:
        value, failing = simulate(name, figure, marker, args.out, args.cases.resolve())
        for line in failing[:SHOWN]:
            print(line)
        if len(failing) > SHOWN:
            print(f"{name}: {len(failing) - SHOWN} more such lines in its log")
        figures.append(f"{figure} = {value}")
    print("\n".join(figures))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sar cpu time {usage.ru_utime + usage.ru_stime:.2f} s")


if __name__ == "__main__":
    sys.exit(main())
