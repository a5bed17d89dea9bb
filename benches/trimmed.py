#!/usr/bin/env python3
"""Trim at 27 C and 1.2 V with the production procedure, then measure the full scale at the row's conditions."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()

DECK = """{title}
.include {header}
{conditions}
.include {netlist}
.param trim={trim} code={code}
.include {root}/benches/macro.inc
.param range={range}
.include {root}/benches/code_drive.inc
.param tmask={{pow(2, floor(code/16)) - 1}} bmask={{code - 16*floor(code/16)}}
xcode t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 code_drive tmask={{tmask}} bmask={{bmask}}
vout iout 0 {iout}

.control
{control}
.endc
.end
"""

FULL_SCALE = """op
let fs_ua = -i(vout)*256/255*1e6
echo "fs_ua = $&fs_ua"
"""


def macro_deck(title, trim, control, conditions="", code=255, iout=0.6, electrode=False):
    """The whole macro at one trim code, code, IOUT voltage and range, with the given control block."""
    return DECK.format(title=title, trim=trim, code=code, iout=iout, range=int(electrode),
                       control=control.rstrip("\n"), header=os.environ["SIGNOFF_HEADER"], conditions=conditions,
                       netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT)


def run_macro(name, deck, caller="trimmed"):
    """Run a macro deck in the run folder and return its standard output, failing on any error."""
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    path = run_folder / f"{name}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=ROOT)
    (run_folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.MULTILINE):
        sys.exit(f"{caller}: the {name} simulation failed, see {name}.log")
    return run.stdout


def full_scale(name, trim, conditions, electrode=False):
    deck = macro_deck(f"trimmed full scale at trim code {trim}", trim, FULL_SCALE, conditions, electrode=electrode)
    output = run_macro(name, deck)
    values = re.findall(r"^fs_ua = (\S+)$", output, re.MULTILINE)
    if len(values) != 1:
        sys.exit(f"trimmed: the {name} simulation gave no single full scale, see {name}.log")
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
    electrode = full_scale("electrode", code, "", electrode=True)
    print(f"measured_ua = {measured}")
    print(f"code = {code}")
    print(f"fs_ua = {trimmed}")
    print(f"electrode_fs_ua = {electrode}")


if __name__ == "__main__":
    main()
