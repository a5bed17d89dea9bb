#!/usr/bin/env python3
"""Time every bench of a configuration at each corner, on 8 and on 2 cores, and write the table."""

import argparse
import os
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path


def measure(config, bench, corner, cores):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    run = subprocess.run(["taskset", "-c", f"0-{cores - 1}", "signoff", "sim", config, bench, "--corner", corner],
                         capture_output=True, text=True)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    status = "ran" if run.returncode == 0 else f"exit {run.returncode}"
    return cpu, wall, status


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("output")
    parser.add_argument("--cores", type=int, nargs="+", default=[8, 2])
    parser.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    args = parser.parse_args()

    if max(args.cores) > os.cpu_count():
        sys.exit(f"bench_times: this machine has {os.cpu_count()} cores")
    benches = [bench["name"] for bench in tomllib.loads(Path(args.config).read_text())["bench"]]

    rows = []
    for bench in benches:
        for corner in args.corners:
            cells = [bench, corner]
            for cores in args.cores:
                cpu, wall, status = measure(args.config, bench, corner, cores)
                cells += [f"{cpu / 60:.1f}", f"{wall / 60:.1f}", status]
                print(" ".join(cells), flush=True)
            rows.append(cells)

    header = ["Bench", "Corner"]
    for cores in args.cores:
        header += [f"CPU min ({cores} cores)", f"wall min ({cores} cores)", f"result ({cores} cores)"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    Path(args.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
