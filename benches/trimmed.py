#!/usr/bin/env python3
"""Trim at 27 C and 1.2 V with the production procedure, then measure the full scale at the row's conditions."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])

DECK = """trimmed full scale at trim code {trim}
.include {header}
{conditions}
.include {netlist}
.param trim={trim} code=255
.include {root}/benches/macro.inc
.include {root}/benches/code_drive.inc
.param tmask={{pow(2, floor(code/16)) - 1}} bmask={{code - 16*floor(code/16)}}
xcode t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 code_drive tmask={{tmask}} bmask={{bmask}}
vout iout 0 0.6

.control
op
let fs_ua = -i(vout)*256/255*1e6
echo "fs_ua = $&fs_ua"
.endc
.end
"""


def full_scale(name, trim, conditions):
    deck = RUN / f"{name}.sp"
    deck.write_text(DECK.format(trim=trim, header=os.environ["SIGNOFF_HEADER"], conditions=conditions,
                                netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=ROOT)
    (RUN / f"{name}.log").write_text(run.stdout + run.stderr)
    values = re.findall(r"^fs_ua = (\S+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(values) != 1 or re.search(r"^Error", run.stdout + run.stderr, re.MULTILINE):
        sys.exit(f"trimmed: the {name} simulation failed, see {name}.log")
    return float(values[0])


def main():
    # production conditions override the row's, since later lines win
    measured = full_scale("measure", 16, ".temp 27\n.param vdd=1.2")
    picked = subprocess.run([sys.executable, "-m", "baysteer.trim", f"{measured:.6g}uA"],
                            capture_output=True, text=True, cwd=ROOT)
    if picked.returncode != 0:
        sys.exit(f"trimmed: the trim procedure refused {measured} uA: {picked.stderr.strip()}")
    code = int(picked.stdout.strip())

    trimmed = full_scale("trimmed", code, "")
    print(f"measured_ua = {measured}")
    print(f"code = {code}")
    print(f"fs_ua = {trimmed}")


if __name__ == "__main__":
    main()
