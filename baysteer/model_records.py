import argparse
import json
import math
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

import numpy as np

from baysteer import trim
from baysteer.linearity import DNL_LIMIT, INL_LIMIT, LinearityError, endpoint_fit

CONFIG = "signoff/baysteer.toml"
GROUPS = [f"t{k}" for k in range(15)] + ["b3", "b2", "b1", "b0", "dump"]
UNITS = {**{f"t{k}": 16 for k in range(15)}, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "dump": 1}
PINS = [f"t{k}" for k in range(14, -1, -1)] + ["b3", "b2", "b1", "b0"]
SEEDS = {"tt": 1, "slow": 2, "fast": 3}
ELECTRODE_SEEDS = {"slow": 4}
SAMPLES = 300
PARTS = 1000
TRIMMED_BAND = 0.05


class RecordError(ValueError):
    pass


def read_bench(path):
    """Parameters and unit sigma that the model bench wrote, checked for every key the records use."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"can't read the model bench's record {path}: {error}") from None
    parameters = record.get("parameters")
    sigma = record.get("unit_sigma")
    if not isinstance(parameters, dict) or not isinstance(sigma, (int, float)):
        raise RecordError(f"{path} holds no parameters or unit_sigma")
    if missing := [f"error_{name}" for name in GROUPS if f"error_{name}" not in parameters]:
        raise RecordError(f"{path} has no {', '.join(missing)}")
    if not 0 < sigma < 0.5:
        raise RecordError(f"{path} gives a unit sigma of {sigma}")
    return parameters, float(sigma)


def electrode_sigma(record):
    """Unit sigma of the electrode range from a model bench record, whose parameters must hold range_ratio."""
    sigma = record.get("unit_sigma_electrode")
    ratio = record.get("parameters", {}).get("range_ratio")
    if not isinstance(sigma, (int, float)) or not 0 < sigma < 0.5:
        raise RecordError(f"the model bench's record gives no electrode range unit sigma: {sigma}")
    if not isinstance(ratio, (int, float)) or not ratio > 0:
        raise RecordError(f"the model bench's record gives no range_ratio: {ratio}")
    return float(sigma)


def draw_errors(parameters, sigma, normals):
    """Group errors of one part: the block run's own error plus sigma/sqrt(units) times a standard normal."""
    if len(normals) != len(GROUPS):
        raise RecordError(f"need {len(GROUPS)} normal draws, got {len(normals)}")
    drawn = dict(parameters)
    for name, normal in zip(GROUPS, normals):
        drawn[f"error_{name}"] = parameters[f"error_{name}"] + sigma / math.sqrt(UNITS[name]) * normal
    return drawn


def code_levels():
    """Code lines from the swept code source, half a code off so that floor never lands on an integer."""
    lines = [f"bt{k} t{k} 0 v = v(vdd)*(v(code) > {16 * k + 15.5} ? 1 : 0)" for k in range(15)]
    lines += [f"bb{k} b{k} 0 v = v(vdd)*(floor((v(code) + 0.5)/{2 ** k}) - 2*floor((v(code) + 0.5)/{2 ** (k + 1)}))"
              for k in range(4)]
    return lines


def model_deck(title, corner, parts, codes, iout, electrode=False):
    """One deck with a model instance a part, each with its own trim pins and its own IOUT source.

    parts is a list of (parameters, trim code). codes is "sweep" for a DC sweep of every code,
    or a code for one operating point. EN is high, and RANGE is high for the electrode range."""
    lines = [title, f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
             "vdd vdd 0 {vdd}", "vdump dump 0 {vdd}", "vref_source vref_source 0 0.25", "rref vref_source vref 10k",
             f"vcode code 0 {255 if codes == 'sweep' else codes}"]
    lines += code_levels()
    for index, (parameters, trim_code) in enumerate(parts):
        for bit in range(5):
            lines.append(f"vtrim{bit}_{index} trim{bit}_{index} 0 {{vdd*{(trim_code >> bit) & 1}}}")
        trims = " ".join(f"trim{bit}_{index}" for bit in range(4, -1, -1))
        lines.append(f"n{index} vdd 0 vref iout_{index} dump {trims} vdd {'vdd' if electrode else '0'} "
                     f"{' '.join(PINS)} part_{index}")
        lines.append(f".model part_{index} baysteer " + " ".join(f"{key}={value:.9g}" for key, value in parameters.items()))
        lines.append(f"vout_{index} iout_{index} 0 {iout}")
    # wrdata reads "-i(a) -i(b)" as one difference, so the signs are turned in read_output
    outputs = " ".join(f"i(vout_{index})" for index in range(len(parts)))
    analysis = "dc vcode 0 255 1" if codes == "sweep" else "op"
    lines += [".control", analysis, f"wrdata output.txt {outputs}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_output(path, parts, points):
    """Currents sunk by each part, from the IOUT source currents that wrdata wrote as column pairs."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"can't read the model output {path}: {error}") from None
    if rows.shape != (points, 2 * parts):
        raise RecordError(f"{path} holds {rows.shape[0]} rows of {rows.shape[1]} columns, not {points} of {2 * parts}")
    currents = -rows[:, 1::2].T
    if not np.all(np.isfinite(currents)):
        raise RecordError(f"{path} holds a current that is not a number")
    return currents


def linearity(transfers):
    """Largest |DNL| and |INL| of each transfer, and the DNL at every code."""
    try:
        fits = [endpoint_fit(transfer) for transfer in transfers]
    except LinearityError as error:
        raise RecordError(str(error)) from None
    dnl = np.array([fit[0] for fit in fits])
    inl = np.array([fit[1] for fit in fits])
    return np.abs(dnl).max(axis=1), np.abs(inl).max(axis=1), dnl, inl


def passing(dnl_max, inl_max):
    """Samples whose largest |DNL| and |INL| both meet the specification's limits."""
    dnl_max, inl_max = np.asarray(dnl_max), np.asarray(inl_max)
    if dnl_max.shape != inl_max.shape:
        raise RecordError("the DNL and INL figures are not of the same samples")
    return int(np.sum((dnl_max <= DNL_LIMIT) & (inl_max <= INL_LIMIT)))


def within_band(full_scales, target=trim.TARGET_A, band=TRIMMED_BAND):
    return int(np.sum(np.abs(np.asarray(full_scales) / target - 1) <= band))


class Runner:
    def __init__(self, out):
        self.out = Path(out)
        self.out.mkdir(parents=True, exist_ok=True)

    def bench(self, corner, production=False):
        """Run the model bench at a corner (or at its process with 27 C and 1.2 V) and read its record."""
        name = f"bench-{corner}" + "-production" * production
        folder = (self.out / name).resolve()
        command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(folder)]
        if production:
            command += ["--at", "temp=27", "--at", "vdd=1.2"]
        run = subprocess.run(command, capture_output=True, text=True)
        (self.out / f"{name}.txt").write_text(run.stdout + run.stderr)
        found = sorted(folder.glob("**/model.json"))
        if run.returncode != 0 or len(found) != 1:
            raise RecordError(f"the model bench at {corner} failed or wrote no single model.json, see {name}.txt")
        return (*read_bench(found[0]), json.loads(found[0].read_text()))

    def simulate(self, name, deck, parts, points):
        folder = self.out / name
        folder.mkdir(exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, cwd=folder)
        (folder / "deck.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"^\s*Error", run.stdout + run.stderr, re.MULTILINE | re.IGNORECASE):
            raise RecordError(f"the model simulation {name} failed, see {folder / 'deck.log'}")
        return read_output(folder / "output.txt", parts, points)


def spice_init(folder, osdi):
    (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi '{Path(osdi).resolve()}'\n")


def corner_conditions(record):
    return {"temp": record["temp"], "vdd": record["vdd"]}


def records(corner, runner, today):
    parameters, sigma, record = runner.bench(corner)
    conditions = corner_conditions(record)
    seed = SEEDS[corner]
    result = {"corner": corner, "date": today, "seed": seed, "unit_sigma": sigma, "conditions": conditions}

    # every code at the block-run parameters
    nominal = runner.simulate(f"transfer-{corner}", model_deck(f"model transfer at {corner}", conditions,
                                                               [(parameters, 16)], "sweep", 0.6), 1, 256)
    dnl_max, inl_max, dnl, inl = linearity(nominal)
    result["transfer"] = {"dnl_lsb": float(dnl_max[0]), "inl_lsb": float(inl_max[0])}
    with open(runner.out / f"transfer-{corner}.csv", "w") as table:
        table.write("code,current_a,dnl_lsb,inl_lsb\n")
        for code in range(256):
            step = "" if code == 0 else f"{dnl[0][code - 1]:.6f}"
            table.write(f"{code},{nominal[0][code]:.9e},{step},{inl[0][code]:.6f}\n")

    # mismatch samples, every group drawn from the unit sigma of this corner
    generator = np.random.default_rng(seed)
    normals = generator.standard_normal((SAMPLES, len(GROUPS)))
    samples = [(draw_errors(parameters, sigma, draw), 16) for draw in normals]
    transfers = runner.simulate(f"mismatch-{corner}", model_deck(f"model mismatch samples at {corner}", conditions,
                                                                 samples, "sweep", 0.6), SAMPLES, 256)
    dnl_max, inl_max, dnl, _ = linearity(transfers)
    result["mismatch"] = {
        "samples": SAMPLES, "passing": passing(dnl_max, inl_max),
        "dnl_lsb": summary(dnl_max), "inl_lsb": summary(inl_max),
        "dnl_max_lsb": [round(float(value), 6) for value in dnl_max],
        "inl_max_lsb": [round(float(value), 6) for value in inl_max],
    }
    with open(runner.out / f"mismatch-dnl-{corner}.csv", "w") as table:
        table.write("sample," + ",".join(f"code_{code}" for code in range(1, 256)) + "\n")
        for index, row in enumerate(dnl):
            table.write(f"{index}," + ",".join(f"{value:.5f}" for value in row) + "\n")

    # electrode range, every group drawn from the unit sigma of that range
    if corner in ELECTRODE_SEEDS:
        result["electrode_mismatch"] = electrode_records(corner, runner, record, parameters, conditions)

    # production trim at 27 C and 1.2 V on parts of this process, then full scale at the corner
    production, production_sigma, production_record = runner.bench(corner, production=True)
    parts = generator.standard_normal((PARTS, len(GROUPS)))
    measured = runner.simulate(f"trim-measure-{corner}", model_deck(
        f"model parts at trim code 16, 27 C and 1.2 V, {corner} process", corner_conditions(production_record),
        [(draw_errors(production, production_sigma, draw), 16) for draw in parts], 255, 0.6), PARTS, 1)[:, 0]
    codes = [trim.trim_code(float(value) * 256 / 255) for value in measured]
    trimmed = runner.simulate(f"trim-trimmed-{corner}", model_deck(
        f"model parts at their trim codes, {corner}", conditions,
        [(draw_errors(parameters, sigma, draw), code) for draw, code in zip(parts, codes)], 255, 0.6), PARTS, 1)[:, 0]
    full_scales = trimmed * 256 / 255
    result["trim"] = {"parts": PARTS, "within": within_band(full_scales),
                      "full_scale_ua": summary(full_scales * 1e6), "codes": sorted(set(codes))}
    return result


def electrode_records(corner, runner, record, parameters, conditions):
    sigma = electrode_sigma(record)
    seed = ELECTRODE_SEEDS[corner]
    normals = np.random.default_rng(seed).standard_normal((SAMPLES, len(GROUPS)))
    samples = [(draw_errors(parameters, sigma, draw), 16) for draw in normals]
    transfers = runner.simulate(f"electrode-{corner}", model_deck(
        f"model mismatch samples in the electrode range at {corner}", conditions, samples, "sweep", 0.6,
        electrode=True), SAMPLES, 256)
    dnl_max, inl_max, dnl, _ = linearity(transfers)
    with open(runner.out / f"electrode-dnl-{corner}.csv", "w") as table:
        table.write("sample," + ",".join(f"code_{code}" for code in range(1, 256)) + "\n")
        for index, row in enumerate(dnl):
            table.write(f"{index}," + ",".join(f"{value:.5f}" for value in row) + "\n")
    return {"samples": SAMPLES, "seed": seed, "unit_sigma": sigma,
            "range_ratio": parameters["range_ratio"], "full_scale_ua": summary(transfers[:, -1] * 256 / 255 * 1e6),
            "passing": passing(dnl_max, inl_max), "dnl_lsb": summary(dnl_max), "inl_lsb": summary(inl_max),
            "dnl_max_lsb": [round(float(value), 6) for value in dnl_max],
            "inl_max_lsb": [round(float(value), 6) for value in inl_max]}


def summary(values):
    values = np.asarray(values, dtype=float)
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)), "min": float(values.min()),
            "max": float(values.max()), "p99": float(np.percentile(values, 99))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_records")
    parser.add_argument("--corners", nargs="+", default=list(SEEDS), choices=list(SEEDS))
    parser.add_argument("--out", default="build/model/records")
    parser.add_argument("--osdi", default="build/model/baysteer.osdi")
    args = parser.parse_args(argv)

    runner = Runner(args.out)
    if not Path(args.osdi).is_file():
        print(f"model_records: no compiled model at {args.osdi}", file=sys.stderr)
        return 1
    spice_init(runner.out, args.osdi)
    today = date.today().isoformat()
    results = {}
    try:
        for corner in args.corners:
            for name in ("transfer", "mismatch", "electrode", "trim-measure", "trim-trimmed"):
                (runner.out / f"{name}-{corner}").mkdir(exist_ok=True)
                spice_init(runner.out / f"{name}-{corner}", args.osdi)
            results[corner] = records(corner, runner, today)
            print(json.dumps({key: value for key, value in results[corner].items() if key != "mismatch"}))
            mismatch = results[corner]["mismatch"]
            print(f"{corner}: {mismatch['passing']} of {mismatch['samples']} samples pass, "
                  f"worst DNL {mismatch['dnl_lsb']['max']:.3f} LSB, worst INL {mismatch['inl_lsb']['max']:.3f} LSB")
            if electrode := results[corner].get("electrode_mismatch"):
                print(f"{corner}, electrode range: {electrode['passing']} of {electrode['samples']} samples pass, "
                      f"worst DNL {electrode['dnl_lsb']['max']:.3f} LSB, worst INL {electrode['inl_lsb']['max']:.3f} LSB")
    except (RecordError, trim.TrimError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    (runner.out / "records.json").write_text(json.dumps(results, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
