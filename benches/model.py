#!/usr/bin/env python3
"""Block runs at the corner of the run, the model fitted to them, and the model against the whole macro away from its fit."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from baysteer.linearity import endpoint_fit
from baysteer.model_fit import (ModelFitError, case_errors, code_lines, macro_control, mode_times, range_ratio,
                                read_currents, relative_conductance, share_curve, trim_bits, trim_gain, trim_gains,
                                worst)
from baysteer.model_records import code_levels
from benches.trimmed import macro_deck, run_macro

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
SUPPLY = float(os.environ["SIGNOFF_VDD"])

SEGMENTS = [f"t{k}" for k in range(15)]
BITS = [f"b{k}" for k in range(4)]
GROUPS = SEGMENTS + BITS
UNITS = {**{name: 16 for name in SEGMENTS}, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "dump": 1}
NOMINAL_TRIM = 16
FIT_TRIMS = (0, NOMINAL_TRIM, 31)
VREF = 0.25
IOUT_FIT = 0.6
IOUT_HIGH = 1.0
SIGMA_UNITS = 256

# Every instance of a leaf cell in the block runs. The trim mirror's outputs reach the reference stack
# of bias_gen and source_array through the range divider, I_T enters the stack's drain, and bias_amp
# drives VBN. bias_amp and switch_bias take their own bias from VBP, which the V-to-I converter gives in
# every block run; in the array and sigma runs I_T and I_CAS come from the bench.
TRIM_MIRROR = "xtrim vdd 0 vbp trim4 trim3 trim2 trim1 trim0 it icas vcas vcas vdd 0 trim_mirror"
RANGE_DIVIDER = "xrange vdd 0 it icas divided_it divided_icas range range_divider"
BIAS_PORTS = "vbn vcas stack_drain 0 vcas"
IT_NODE = "stack_drain"
BIAS_AMP = "xbias_amp vdd 0 vbp stack_drain vbn 0 range bias_amp"
SWITCH = "xsw_{name} {select} d_{name} iout dump vh vdd 0 0 vdd switch_cell"
UNIT = "xunit_{index} d_{index} vbn vcas 0 unit_cell"
BIAS_LINE = """.include {root}/spice/vtoi.spice
vref_source vref_source 0 {vref}
rref vref_source vref 10k
xvtoi vdd 0 vref vbp 0 vdd vtoi
xswitch_bias vdd 0 vbp vh 0 switch_bias"""
NODESET = (".nodeset v(vbp)=0.72 v(xvtoi.gate)=0.52 v(xvtoi.fb)=0.25 v(vbn)=0.22 v(vcas)=0.35 v(stack_drain)=0.44\n"
           "+ v(xbias_amp.tail)=0.68 v(xbias_amp.n1)=0.13 v(xbias_amp.set)=0.42 v(xbias_amp.return)=0.42")

# macro runs, none of which gives a parameter: (label, trim code, code, IOUT voltage, RANGE), in the
# order run. The fit points check the bench's bias feed in each range, and the cases make fs_error_pct.
FIT_POINT = ("fit", NOMINAL_TRIM, 255, IOUT_FIT, 0)
ELECTRODE_FIT_POINT = ("electrode_fit", NOMINAL_TRIM, 255, IOUT_FIT, 1)
LED_CASES = [
    ("iout300mv", NOMINAL_TRIM, 255, 0.3, 0),
    ("code192", NOMINAL_TRIM, 192, IOUT_FIT, 0),
    ("code128", NOMINAL_TRIM, 128, IOUT_FIT, 0),
    ("code64", NOMINAL_TRIM, 64, IOUT_FIT, 0),
    ("trim26", 26, 255, IOUT_FIT, 0),
    ("trim7", 7, 255, IOUT_FIT, 0),
]

# with RANGE high, IOUT at 1.0 V (the electrode load's level) is a case, since no conductance is fitted there
ELECTRODE_CASES = [(f"electrode_{label}", trim, code, iout, 1) for label, trim, code, iout, _ in LED_CASES]
ELECTRODE_CASES.insert(0, ("electrode_iout1v", NOMINAL_TRIM, 255, IOUT_HIGH, 1))
CASES = LED_CASES + ELECTRODE_CASES
MACRO_RUNS = [FIT_POINT] + LED_CASES + [ELECTRODE_FIT_POINT] + ELECTRODE_CASES

# EN falls and rises once in a transient of the macro at the fit point, with 1 ns edges
EN_FALL = 0.5e-6
EN_RISE = EN_FALL + 20e-6
RUN_END = EN_RISE + 15e-6
EDGE = 1e-9
WAKE = """* power-down of 20 us and wake, from the fit point's operating point
alter @ven[pwl] = [ 0 $supply {fall:.6g} $supply {fall_end:.6g} 0 {rise:.6g} 0 {rise_end:.6g} $supply ]
tran 10n {end:.6g} 0 50n
let current = -i(vout)
set wr_singlescale
set wr_vecnames
wrdata {path} v(en) current
"""

TRIM_PINS = """vtrim4 trim4_source 0 {{vdd*{bit4}}}
vtrim3 trim3_source 0 {{vdd*{bit3}}}
vtrim2 trim2_source 0 {{vdd*{bit2}}}
vtrim1 trim1_source 0 {{vdd*{bit1}}}
vtrim0 trim0_source 0 {{vdd*{bit0}}}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
"""

REFERENCE = """model block run: I_REF and the trim mirror's outputs into bias_gen
.include {header}
.include {netlist}
.include {root}/spice/vtoi.spice
vdd vdd 0 {{vdd}}
vref_source vref_source 0 {vref}
rref vref_source vref 10k
{trim_pins}
vrange range_source 0 0
rrange range_source range 1k
xvtoi vdd 0 vref vbp 0 vdd vtoi
{trim_mirror}
{range_divider}
vit divided_it {it_node} 0
vicas divided_icas vcas 0
xbias {bias_ports} bias_gen
{bias_amp}
{nodeset}

.control
op
let supply = v(vdd)
set supply = "$&supply"

* alter keeps the operating point of the last code as the next guess
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let level = (floor($k/2^$bit) - 2*floor($k/2^($bit + 1)))*$supply
    alter vtrim$bit dc = $&level
  end
  op
  let i_ref = @n.xvtoi.xstage.xmf.nsg13_lv_nmos[ids]
  let i_t = i(vit)
  let i_cas = i(vicas)
  echo "i_ref_$k = $&i_ref"
  echo "i_t_$k = $&i_t"
  echo "i_cas_$k = $&i_cas"
end

* the electrode range at each fit trim code
{electrode}
.endc
.end
"""

ARRAY = """model block run: group currents through their switches, bias_gen fed by the bench
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vdump dump 0 {{vdd}}
vout iout 0 {iout}
vrange range 0 0

* the trim mirror's currents of this corner, set for each run below
iit vdd {it_node} {i_t}
iicas vdd vcas {i_cas}
{bias_amp}
{bias_line}

xarray {bias_ports} a_t0 a_t1 a_t2 a_t3 a_t4 a_t5 a_t6 a_t7 a_t8 a_t9 a_t10 a_t11 a_t12 a_t13 a_t14
+ a_b0 a_b1 a_b2 a_b3 a_dump source_array
{switches}
{nodeset}

.control
{runs}
.endc
.end
"""

SIGMA = """model block run: unit currents with the kit's mismatch
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
iit vdd {it_node} {i_t}
iicas vdd vcas {i_cas}
vrange range 0 0
xbias {bias_ports} bias_gen
{bias_amp}
{bias_line}
{units}
{nodeset}

.control
op
{reads}

* the same units at the electrode range's currents
alter iit dc = {i_t_electrode}
alter iicas dc = {i_cas_electrode}
alter vrange dc = {supply}
op
{electrode_reads}
.endc
.end
"""

MODEL = """model comparison: the Verilog-A model at the macro's cases, then over every code
.temp {temp}
.param vdd={vdd}
vdd vdd 0 {{vdd}}
vdump dump 0 {{vdd}}
vref_source vref_source 0 {vref}
rref vref_source vref 10k
.model baysteer_fit baysteer {parameters}

* every code at the nominal trim code
{trim_pins}
vcode code 0 255
{code_lines}
n1 vdd 0 vref iout dump trim4 trim3 trim2 trim1 trim0 vdd 0
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 baysteer_fit
vout iout 0 {iout}

* one static instance a case
{cases}

.control
op
{reads}
dc vcode 0 255 1
let transfer = -i(vout)
wrdata {transfer} transfer
.endc
.end
"""


def fail(message):
    sys.exit(f"model: {message}")


def simulate(name, deck):
    """Run one deck in the run folder and return its echoed 'name = number' values."""
    path = RUN / f"{name}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=ROOT)
    log = run.stdout + run.stderr
    (RUN / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE):
        fail(f"the {name} simulation failed, see {name}.log")
    values = {}
    for key, text in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE):
        try:
            values[key] = float(text)
        except ValueError:
            fail(f"the {name} simulation printed {key} = {text}, see {name}.log")
    return values


def need(values, keys, name):
    if missing := [key for key in keys if key not in values or not np.isfinite(values[key])]:
        fail(f"the {name} simulation gave no {', '.join(missing)}, see {name}.log")
    return [values[key] for key in keys]


def bias_line():
    return BIAS_LINE.format(root=ROOT, vref=VREF)


def trim_pins(code):
    return TRIM_PINS.format(**{f"bit{bit}": (code >> bit) & 1 for bit in range(5)})


def mismatch_header():
    """The corner's header with the kit's statistical MOS models in place of the plain ones."""
    text = Path(HEADER).read_text()
    changed, count = re.subn(r"(?m)^(\.lib \S*cornerMOSlv\.lib mos_\w\w)\s*$", r"\1_mismatch", text)
    if count != 1:
        fail(f"no single sg13_lv model line to switch to mismatch in {HEADER}")
    path = RUN / "header_mismatch.spice"
    path.write_text(changed)
    return path


def reference():
    electrode = ["alter vrange dc = $supply"]
    for code in FIT_TRIMS:
        electrode += [f"alter vtrim{bit} dc = {'$supply' if high else 0}" for bit, high in trim_bits(code).items()]
        electrode += ["op", "let i_t = i(vit)", "let i_cas = i(vicas)",
                      f'echo "i_t_electrode_{code} = $&i_t"', f'echo "i_cas_electrode_{code} = $&i_cas"']
    values = simulate("reference", REFERENCE.format(header=HEADER, netlist=NETLIST, root=ROOT, vref=VREF,
                                                    trim_pins=trim_pins(NOMINAL_TRIM), it_node=IT_NODE,
                                                    trim_mirror=TRIM_MIRROR, range_divider=RANGE_DIVIDER,
                                                    bias_ports=BIAS_PORTS, bias_amp=BIAS_AMP, nodeset=NODESET,
                                                    electrode="\n".join(electrode)))
    codes = range(32)
    i_ref = need(values, [f"i_ref_{k}" for k in codes], "reference")
    i_t = np.array(need(values, [f"i_t_{k}" for k in codes], "reference"))
    i_cas = np.array(need(values, [f"i_cas_{k}" for k in codes], "reference"))
    electrode = {code: need(values, [f"i_t_electrode_{code}", f"i_cas_electrode_{code}"], "reference")
                 for code in FIT_TRIMS}
    if not min(i_ref) > 0 or not min(i_t) > 0 or not min(i_cas) > 0 or not min(map(min, electrode.values())) > 0:
        fail("the reference simulation gave a current that is not positive, see reference.log")
    return i_ref[NOMINAL_TRIM], i_t, i_cas, electrode


def groups(i_t, i_cas, electrode):
    """Group currents at each fit trim code with IOUT at IOUT_FIT, IOUT at IOUT_HIGH at the nominal code,
    and the groups at the electrode range's currents of each fit code."""
    names = GROUPS + ["dump"]
    switches = [f"vd_{name} a_{name} d_{name} 0\n" + SWITCH.format(name=name, select="vdd") for name in GROUPS]
    switches.append("vd_dump a_dump d_dump 0\n* the dump unit's switch is held low, as in the macro\n"
                    + SWITCH.format(name="dump", select="0"))

    runs = [(f"trim{NOMINAL_TRIM}", i_t[NOMINAL_TRIM], i_cas[NOMINAL_TRIM], IOUT_FIT),
            ("high", i_t[NOMINAL_TRIM], i_cas[NOMINAL_TRIM], IOUT_HIGH)]
    runs += [(f"trim{code}", i_t[code], i_cas[code], IOUT_FIT) for code in FIT_TRIMS if code != NOMINAL_TRIM]
    runs += [(f"electrode{code}", *electrode[code], IOUT_FIT) for code in FIT_TRIMS]
    control = []
    for label, current, cascode_current, iout in runs:
        # bias_amp's sense path follows RANGE, as in the macro
        level = SUPPLY if label.startswith("electrode") else 0
        control += [f"alter iit dc = {current:.9g}", f"alter iicas dc = {cascode_current:.9g}",
                    f"alter vout dc = {iout}", f"alter vrange dc = {level}", "op"]
        control += [f"let i_{name}_{label} = -i(vd_{name})\necho \"i_{name}_{label} = $&i_{name}_{label}\""
                    for name in names]
        control.append(f"let i_out_{label} = -i(vout)\necho \"i_out_{label} = $&i_out_{label}\"")
    values = simulate("array", ARRAY.format(header=HEADER, netlist=NETLIST, iout=IOUT_FIT,
                                            i_t=f"{i_t[NOMINAL_TRIM]:.9g}", i_cas=f"{i_cas[NOMINAL_TRIM]:.9g}",
                                            it_node=IT_NODE, bias_ports=BIAS_PORTS, bias_amp=BIAS_AMP,
                                            bias_line=bias_line(), nodeset=NODESET,
                                            switches="\n".join(switches), runs="\n".join(control)))

    found = {}
    for label, _, _, iout in runs:
        if iout == IOUT_FIT:
            found[label] = dict(zip(names, need(values, [f"i_{name}_{label}" for name in names], "array")))
            if min(found[label].values()) <= 0:
                fail(f"the array simulation gave a group current in run {label} that is not positive, see array.log")
    fit_out, high_out = need(values, [f"i_out_trim{NOMINAL_TRIM}", "i_out_high"], "array")
    if not high_out > fit_out > 0:
        fail("the array simulation gave IOUT that does not rise from 0.6 V to 1.0 V, see array.log")
    currents = {code: found[f"trim{code}"] for code in FIT_TRIMS}
    electrode_currents = {code: found[f"electrode{code}"] for code in FIT_TRIMS}
    return currents, electrode_currents, fit_out, high_out


def unit_sigma(i_t, i_cas, electrode):
    """σ(I)/I of the units at the nominal code's currents, and of the same units in the electrode range."""
    units = "\n".join(UNIT.format(index=k) + f"\nvd_{k} d_{k} 0 {IOUT_FIT}" for k in range(SIGMA_UNITS))
    reads = {prefix: "\n".join(f"let {prefix}_{k} = -i(vd_{k})\necho \"{prefix}_{k} = $&{prefix}_{k}\""
                               for k in range(SIGMA_UNITS)) for prefix in ("i", "i_electrode")}
    values = simulate("sigma", SIGMA.format(header=mismatch_header(), netlist=NETLIST, units=units,
                                            reads=reads["i"], electrode_reads=reads["i_electrode"],
                                            i_t=f"{i_t:.9g}", i_cas=f"{i_cas:.9g}",
                                            i_t_electrode=f"{electrode[0]:.9g}", i_cas_electrode=f"{electrode[1]:.9g}", supply=SUPPLY,
                                            it_node=IT_NODE, bias_ports=BIAS_PORTS, bias_amp=BIAS_AMP,
                                            bias_line=bias_line(), nodeset=NODESET))
    spreads = []
    for prefix in ("i", "i_electrode"):
        currents = np.array(need(values, [f"{prefix}_{k}" for k in range(SIGMA_UNITS)], "sigma"))
        if not currents.min() > 0:
            fail("the sigma simulation gave a unit current that is not positive, see sigma.log")
        spread = currents.std(ddof=1) / currents.mean()
        if not spread > 0:
            fail("every unit gave the same current, so the mismatch models were not applied, see sigma.log")
        spreads.append(float(spread))
    return spreads


def fit(i_ref, i_t, currents, electrode_currents, fit_out, high_out, times):
    gain = i_t / i_ref
    parameters = {"transconductance": i_ref / VREF}
    try:
        parameters |= trim_gains(gain)
    except ModelFitError as error:
        fail(str(error))
    modelled = np.array([trim_gain(parameters, code) for code in range(32)])

    # the share is placed on the modelled gain, so that the model meets each fit code's sum
    shares = {code: sum(currents[code].values()) / 256 / i_t[code] for code in FIT_TRIMS}
    try:
        parameters |= share_curve([modelled[code] for code in FIT_TRIMS], [shares[code] for code in FIT_TRIMS],
                                  FIT_TRIMS.index(NOMINAL_TRIM))
        conductance = relative_conductance(fit_out, IOUT_FIT, high_out, IOUT_HIGH)
        # the ratio moves with the trim code where bias_amp's offset current takes a share of the stack's
        # current, so it follows the trim gain as the unit share does
        ratios = [range_ratio(currents[code], electrode_currents[code]) for code in FIT_TRIMS]
        ratio_curve = share_curve([modelled[code] for code in FIT_TRIMS], ratios, FIT_TRIMS.index(NOMINAL_TRIM))
    except ModelFitError as error:
        fail(str(error))
    unit = parameters["unit"]
    for name, current in currents[NOMINAL_TRIM].items():
        parameters[f"error_{name}"] = current / (UNITS[name] * unit * i_t[NOMINAL_TRIM]) - 1
    parameters["relative_conductance"] = conductance
    parameters["vref_out"] = IOUT_FIT
    parameters["range_ratio"] = ratio_curve["unit"]
    parameters["range_slope"] = ratio_curve["unit_slope"]
    parameters["range_curvature"] = ratio_curve["unit_curvature"]
    # the DNL needs no mode times, and the model's own defaults stand in for them there
    if times is not None:
        parameters["wake_time"] = times["wake"]
        parameters["off_time"] = times["off"]
    return parameters, float(np.max(np.abs(modelled / gain - 1))), shares


def macro_runs():
    """The whole macro on transistors at the fit points and at every case, one operating point after another,
    with the power-down transient after the first."""
    waveform = RUN / "wake.txt"
    waveform.unlink(missing_ok=True)
    transient = WAKE.format(fall=EN_FALL, fall_end=EN_FALL + EDGE, rise=EN_RISE, rise_end=EN_RISE + EDGE,
                            end=RUN_END, path=waveform)
    _, trim, code, iout, _ = FIT_POINT
    # at slow every operating point here fails the direct Newton iteration and goes on to gmin stepping,
    # and at tt most do, so the deck starts there
    deck = macro_deck("model comparison: the whole macro at cases away from the fit", trim,
                      macro_control(MACRO_RUNS, transient), conditions=".option noopiter", code=code, iout=iout)
    output = run_macro("macro", deck, caller="model")
    try:
        currents = read_currents(output, [case[0] for case in MACRO_RUNS])
        times = mode_times(waveform, float(os.environ["SIGNOFF_VDD"]))
    except ModelFitError as error:
        fail(f"{error}, see macro.log")
    return currents, times


def model_run(name, parameters):
    text = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    instances, reads = [], []
    for label, trim, code, iout, electrode in MACRO_RUNS:
        trims = " ".join(f"trim{bit}_{label}" for bit in range(4, -1, -1))
        lines = " ".join(f"{line}_{label}" for line in [f"t{k}" for k in range(14, -1, -1)] + ["b3", "b2", "b1", "b0"])
        instances += [f"vtrim{bit}_{label} trim{bit}_{label} 0 {{vdd*{(trim >> bit) & 1}}}" for bit in range(5)]
        instances += [f"v{line}_{label} {line}_{label} 0 {{vdd*{level}}}" for line, level in code_lines(code).items()]
        instances += [f"vrange_{label} range_{label} 0 {{vdd*{electrode}}}",
                      f"n_{label} vdd 0 vref iout_{label} dump {trims} vdd range_{label} {lines} baysteer_fit",
                      f"vout_{label} iout_{label} 0 {iout}"]
        reads += [f"let current_{label} = -i(vout_{label})", f'echo "iout_{label} = $&current_{label}"']

    transfer = RUN / f"{name}_transfer.txt"
    deck = MODEL.format(temp=os.environ["SIGNOFF_TEMP"], vdd=os.environ["SIGNOFF_VDD"], vref=VREF,
                        trim_pins=trim_pins(NOMINAL_TRIM), code_lines="\n".join(code_levels()), parameters=text,
                        iout=IOUT_FIT, cases="\n".join(instances), reads="\n".join(reads), transfer=transfer)
    values = simulate(name, deck)
    labels = [case[0] for case in MACRO_RUNS]
    currents = dict(zip(labels, need(values, [f"iout_{label}" for label in labels], name)))
    try:
        rows = np.loadtxt(transfer, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"can't read the model's transfer {transfer.name}: {error}")
    if rows.shape != (256, 2) or not np.array_equal(rows[:, 0], np.arange(256)):
        fail(f"the model's transfer {transfer.name} does not hold the 256 codes")
    return currents, rows[:, 1]


def linearity():
    """The model's DNL and INL over every code from the block runs alone, without the macro's operating points."""
    i_ref, i_t, i_cas, electrode = reference()
    currents, electrode_currents, fit_out, high_out = groups(i_t, i_cas, electrode)
    parameters, _, _ = fit(i_ref, i_t, currents, electrode_currents, fit_out, high_out, None)
    _, transfer = model_run("model", parameters)
    dnl, inl = endpoint_fit(transfer)
    print(f"dnl_lsb = {float(np.max(np.abs(dnl))):.4f}")
    print(f"inl_lsb = {float(np.max(np.abs(inl))):.4f}")


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--linearity"]):
        fail(f"unknown arguments: {' '.join(arguments)}")
    if arguments:
        linearity()
        return
    i_ref, i_t, i_cas, electrode = reference()
    currents, electrode_currents, fit_out, high_out = groups(i_t, i_cas, electrode)
    sigma, electrode_sigma = unit_sigma(i_t[NOMINAL_TRIM], i_cas[NOMINAL_TRIM], electrode[NOMINAL_TRIM])
    transistors, times = macro_runs()
    parameters, gain_residual, shares = fit(i_ref, i_t, currents, electrode_currents, fit_out, high_out, times)

    modelled, transfer = model_run("model", parameters)
    labels = [case[0] for case in CASES]
    fit_points = [FIT_POINT[0], ELECTRODE_FIT_POINT[0]]
    try:
        errors = case_errors({label: modelled[label] for label in labels},
                             {label: transistors[label] for label in labels})
        fit_errors = case_errors({label: modelled[label] for label in fit_points},
                                 {label: transistors[label] for label in fit_points})
        worst_case, worst_error = worst(errors)
    except ModelFitError as error:
        fail(str(error))
    dnl, inl = endpoint_fit(transfer)
    full_scales = {label: (transistors[label] * 256 / 255, modelled[label] * 256 / 255) for label in fit_points}
    transistor_fs, model_fs = full_scales[FIT_POINT[0]]
    electrode_transistor_fs, electrode_model_fs = full_scales[ELECTRODE_FIT_POINT[0]]
    current_ratio = electrode[NOMINAL_TRIM][0] / i_t[NOMINAL_TRIM]

    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"),
              "temp": float(os.environ["SIGNOFF_TEMP"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
              "parameters": parameters, "unit_sigma": sigma, "unit_sigma_electrode": electrode_sigma,
              "sigma_units": SIGMA_UNITS, "i_t": list(i_t), "i_cas": list(i_cas), "i_ref": i_ref,
              "i_t_electrode": electrode[NOMINAL_TRIM][0], "i_cas_electrode": electrode[NOMINAL_TRIM][1], "current_ratio": current_ratio,
              "unit_shares": {str(code): share for code, share in shares.items()},
              "group_currents": {str(code): values for code, values in currents.items()},
              "group_currents_electrode": electrode_currents[NOMINAL_TRIM],
              "iout_array": {str(IOUT_FIT): fit_out, str(IOUT_HIGH): high_out},
              "mode_times": times, "gain_residual": gain_residual,
              "transistor_fs": transistor_fs, "model_fs": model_fs,
              "electrode_transistor_fs": electrode_transistor_fs, "electrode_model_fs": electrode_model_fs,
              "cases": {label: {"trim": trim, "code": code, "iout": iout, "range": electrode_range,
                                "transistors": transistors[label], "model": modelled[label]}
                        for label, trim, code, iout, electrode_range in MACRO_RUNS},
              "errors_pct": errors, "fit_errors_pct": fit_errors, "worst_case": worst_case}
    (RUN / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"transistor_fs_ua = {transistor_fs * 1e6:.4f}")
    print(f"model_fs_ua = {model_fs * 1e6:.4f}")
    print(f"electrode_transistor_fs_ua = {electrode_transistor_fs * 1e6:.5f}")
    print(f"electrode_model_fs_ua = {electrode_model_fs * 1e6:.5f}")
    print(f"fit_error_pct = {fit_errors[FIT_POINT[0]]:.4f}")
    print(f"electrode_fit_error_pct = {fit_errors[ELECTRODE_FIT_POINT[0]]:.4f}")
    for label in labels:
        print(f"error_{label}_pct = {errors[label]:.4f}")
    print(f"fs_error_signed_pct = {worst_error:.4f}")
    print(f"fs_error_pct = {abs(worst_error):.4f}")
    print(f"dnl_lsb = {float(np.max(np.abs(dnl))):.4f}")
    print(f"inl_lsb = {float(np.max(np.abs(inl))):.4f}")
    print(f"unit_sigma_pct = {sigma * 100:.4f}")
    print(f"unit_sigma_electrode_pct = {electrode_sigma * 100:.4f}")
    print(f"iref_ua = {i_ref * 1e6:.5f}")
    for code in FIT_TRIMS:
        print(f"it{code}_ua = {i_t[code] * 1e6:.5f}")
        print(f"icas{code}_ua = {i_cas[code] * 1e6:.5f}")
        print(f"share{code} = {shares[code]:.6g}")
    print(f"it_electrode_ua = {electrode[NOMINAL_TRIM][0] * 1e6:.5f}")
    print(f"icas_electrode_ua = {electrode[NOMINAL_TRIM][1] * 1e6:.5f}")
    print(f"current_ratio = {current_ratio:.6g}")
    print(f"wake_us = {times['wake'] * 1e6:.4f}")
    print(f"off_us = {times['off'] * 1e6:.4f}")
    print(f"gain_residual_pct = {gain_residual * 100:.4f}")
    for key, value in parameters.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
