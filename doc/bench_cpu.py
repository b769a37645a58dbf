#!/usr/bin/env python3
"""CPU seconds of each bench of a sign-off run, summed from the CPU lines in its run logs."""
import argparse
import re
import sys
from pathlib import Path

LOGS = ("run.log", "command.log")
LINE = re.compile(r"^(ngspice|flow|sar) cpu time (\S+) s\s*$", re.M)


class LogError(Exception):
    pass


def run_cpu(folder):
    """CPU seconds of one run folder: every CPU line of its deck's or command's log. A command's
    own decks keep logs of their own, which its total already counts."""
    total, found = 0.0, 0
    for log in (folder / name for name in LOGS):
        if not log.is_file():
            continue
        text = log.read_text(errors="replace")
        for match in LINE.finditer(text):
            try:
                total += float(match[2])
            except ValueError:
                raise LogError(f"{log}: unreadable CPU time {match[2]!r}") from None
            found += 1
    if not found:
        raise LogError(f"{folder}: no CPU line in its logs")
    return total


def bench_cpu(spec):
    """{bench: (runs, CPU seconds)} for a run's spec folder, one subfolder per bench and run."""
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in sorted(bench.iterdir()) if path.is_dir()]
        if not runs:
            raise LogError(f"{bench}: no runs")
        benches[bench.name] = (len(runs), sum(run_cpu(run) for run in runs))
    if not benches:
        raise LogError(f"{spec}: no benches")
    return benches


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="a sign-off run's spec folder, e.g. build/signoff/cv_readout/spec")
    arguments = parser.parse_args(argv)
    try:
        benches = bench_cpu(arguments.spec)
    except (OSError, LogError) as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    for name, (runs, seconds) in sorted(benches.items(), key=lambda item: -item[1][1]):
        print(f"{name:16s} {runs:3d} runs {seconds:8.1f} s")
    print(f"{'total':16s} {sum(runs for runs, _ in benches.values()):3d} runs "
          f"{sum(seconds for _, seconds in benches.values()):8.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
