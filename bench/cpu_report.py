#!/usr/bin/env python3
import os
import re
import sys

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = +([0-9.eE+-]+)", re.MULTILINE)


def bench_seconds(root):
    """Seconds of ngspice runs under root, by bench, from each run.log.

    ngspice prints the elapsed time of its whole process, every analysis of the deck included,
    at the end of a batch run and on `rusage everything`; the time is cumulative, so the last
    and largest value counts. With one single-threaded run a core it equals the CPU time.
    """
    totals = {}
    for folder, _, files in os.walk(root):
        if "run.log" not in files:
            continue
        parts = folder.split(os.sep)
        if "spec" not in parts or parts.index("spec") + 1 >= len(parts):
            continue
        bench = parts[parts.index("spec") + 1]
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            text = handle.read()
        found = ELAPSED.findall(text)
        if not found:
            raise ValueError(f"{folder}: run.log has no elapsed time")
        runs, seconds = totals.get(bench, (0, 0.0))
        totals[bench] = (runs + 1, seconds + max(float(value) for value in found))
    return totals


def main(argv):
    if len(argv) != 2 or not os.path.isdir(argv[1]):
        print("usage: cpu_report.py BUILD_FOLDER", file=sys.stderr)
        return 2
    try:
        totals = bench_seconds(argv[1])
    except ValueError as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        return 2
    if not totals:
        print("cpu_report: no ngspice runs found", file=sys.stderr)
        return 2
    print(f"{'bench':<16}{'runs':>6}{'cpu s':>10}")
    for bench, (runs, seconds) in sorted(totals.items()):
        print(f"{bench:<16}{runs:>6}{seconds:>10.0f}")
    print(f"{'total':<16}{sum(r for r, _ in totals.values()):>6}{sum(s for _, s in totals.values()):>10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
