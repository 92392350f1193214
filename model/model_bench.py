"""The bench `model`: block runs at the corner, the real-number model through its calibration and a pulse, and the
transistor filter at the model's code.

Run by signoff (a command bench) once for each corner, in the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set. The steps, each in SIGNOFF_DIR:
1. Block runs (ngspice, the corner's header and netlist): the reference ladder (model/ladder_block.sp) for k and
   Vcal; the drawn amplifier with its trim, extracted (model/amp_block.sp), for G, the chord gain and the offset at
   every code and its input and output capacitance; one half of the network (model/net_block.sp) for the
   capacitance at nodes 1 to 4 and at the output, beside lone copies of its MIM capacitors.
2. The parameters (model_params.txt, model_gains.txt), and the model (model/sieve_model.sv with rtl/sieve_cal.sv,
   Icarus) through its calibration and a pulse (model_record.txt).
3. The model's cutoff by the response bench's own code (measure/response.py).
   With SIGNOFF_CODE set, the model skips its search and runs at that code (TRIM_OVR high), for the records of the
   cutoff's drift after a calibration. With SIGNOFF_THD = 1 it then takes the amplifier's curve at its code
   (model/amp_block.sp with curve_code) and runs a 200 kHz sine at 100 to 800 mVpp through the model: THD against
   amplitude.
4. Unless SIGNOFF_TRANSISTORS is 0: the transistor filter with TRIM_OVR high and TRIM_IN at the model's code
   (benches/model_check.sp), and its cutoff by the same code; fc_err_pct is the difference of the two.
Any failed simulation, missing figure or unreadable record ends the bench with exit status 1.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from measure.records import RecordError, read, report
from measure.response import COLUMNS, cutoff, extend, measure, overshoot, pulse_response
from measure.thd import distortion

THD_AMPLITUDES_MVPP = [100, 200, 400, 600, 800]   # differential, peak to peak; full scale is 400
CURVE_POINTS = 81                                 # -0.5 to +0.5 V, differential (800 mVpp needs +-0.41 V)
THD_PERIODS = 4                                   # analysed: the last 800 PHI1 falls of the 1,200 of a sine run

CLOCK_PERIOD = 25.0e-9
NEXT_STAGE = 0.5e-12       # the port table's load on each output
LATCH_OFFSET = 0.0         # nominal: the latch's halves are alike (its mismatch is the long records' draw)
REFERENCE = 0.2            # the reference's difference, VREFP - VREFN (V)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) =(.*)$")
MIM = re.compile(r"^xc([1-6])\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$", re.IGNORECASE)


class BenchError(Exception):
    """A block run or a record that the bench can't use."""


def figures(text, source):
    """The 'name = number' lines of a run's output; a name printed without a number is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{source}: {name} is printed without a number ('{value}')") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{source}: {name} is not finite")
    return found


def require(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no figure {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    return [found[name] for name in names]


def mim_sizes(path):
    """The six MIM capacitors of spice/sieve_net.spice, (w, l) in um, by number."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        match = MIM.match(line.strip())
        if match:
            number = int(match.group(1))
            if number in sizes:
                raise BenchError(f"{path}: C{number} is drawn twice")
            sizes[number] = (float(match.group(2)), float(match.group(3)))
    if sorted(sizes) != [1, 2, 3, 4, 5, 6]:
        raise BenchError(f"{path}: C1 to C6 as cap_cmim w=..u l=..u not all found (found {sorted(sizes)})")
    return sizes


def spice(folder, name, text):
    """Run one ngspice deck in folder; its output, which must hold no error and end with failed_analyses = 0."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    (folder / f"{name}.err").write_text(result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exited {result.returncode}" + (f", {errors[0].strip()}" if errors else ""))
    found = figures(result.stdout, name)
    failed, = require(found, ["failed_analyses"], name)
    if failed != 0:
        raise BenchError(f"{name}: {failed:g} of its analyses did not run")
    return found


def block_deck(header, netlist, body, title, extra=""):
    """A block deck: its title, the corner's header and netlist, then the block's own text without its title."""
    lines = Path(body).read_text().splitlines(keepends=True)
    return (f"* {title}\n.include {header}\n.include {netlist}\n" + extra + "".join(lines[1:]))


def block_runs(folder, header, netlist):
    """Every parameter of the model from the block runs at this corner."""
    ladder = spice(folder, "ladder_block",
                   block_deck(header, netlist, ROOT / "model/ladder_block.sp", "model: the reference ladder"))
    vcalp, vcaln, kcalp, kcaln = require(ladder, ["ladder_vcalp_pol0", "ladder_vcaln_pol0", "ladder_kcalp_pol0",
                                                  "ladder_kcaln_pol0"], "ladder_block")
    vcal = vcalp - vcaln
    if vcal <= 0:
        raise BenchError(f"ladder_block: Vcal is {vcal:g} V at POL 0")

    amp = spice(folder, "amp_block",
                block_deck(header, netlist, ROOT / "model/amp_block.sp", "model: the amplifier with its trim",
                           f".param vcalp={vcalp:.9g} vcaln={vcaln:.9g} curve_code=-1 gains_run=1\n"))
    codes = range(64)
    gains = require(amp, [f"gain_{code}" for code in codes], "amp_block")
    chords = require(amp, [f"gain_cal_{code}" for code in codes], "amp_block")
    offsets = require(amp, [f"offset_cal_{code}" for code in codes], "amp_block")
    cin, cout, rout = require(amp, ["cin_amp", "cout_amp", "rout_amp"], "amp_block")

    mims = mim_sizes(ROOT / "spice/sieve_net.spice")
    lone = "".join(f"XMIM{n} MIM{n} 0 cap_cmim w={w}u l={l}u\nVMIM{n} MIM{n} 0 dc 0 ac 1\n"
                   for n, (w, l) in sorted(mims.items()))
    net = spice(folder, "net_block",
                block_deck(header, netlist, ROOT / "model/net_block.sp", "model: one half of the network",
                           f".include {ROOT / 'spice/sieve_net.spice'}\n") + lone + ".end\n")
    nodes = ["n1", "n2", "n3", "n4", "no"]
    cap = {(a, b): value for (a, b), value in
           zip([(a, b) for a in nodes for b in nodes],
               require(net, [f"cap_{a}_{b}" for a in nodes for b in nodes], "net_block"))}
    mim = dict(zip(range(1, 7), require(net, [f"mim_c{n}" for n in range(1, 7)], "net_block")))
    total = {node: -cap[node, node] for node in nodes}
    c6 = cap["n2", "no"]
    c5 = cap["n4", "no"]
    params = {
        "c1": mim[1], "c2": mim[2], "c3": mim[3], "c4": mim[4], "c5": c5, "c6": c6,
        "cp1": total["n1"] - mim[1],
        "cp2": total["n2"] - c6 - mim[2],
        "cp3": total["n3"] - mim[3],
        "cp4": total["n4"] - c5 - mim[4],
        "cpo": total["no"] - c6 - c5,
        "cin_amp": cin, "cout_amp": cout, "rout_amp": rout, "c_next": NEXT_STAGE,
        "k": (kcalp - kcaln) / vcal, "tap": vcal / REFERENCE, "vos_latch": LATCH_OFFSET,
    }
    # the capacitors to ground and the amplifier's figures must be there; a network whose C5 or C6 reaches the output
    # through nothing (a slip that ties it elsewhere) is still a network, and the model runs it
    for name in ["c1", "c2", "c3", "c4", "cin_amp", "cout_amp", "rout_amp", "k", "tap"]:
        if params[name] <= 0:
            raise BenchError(f"block runs: {name} is {params[name]:g}, not positive")
    for name in ["c5", "c6", "cp1", "cp2", "cp3", "cp4", "cpo"]:
        if params[name] < -1e-18:
            raise BenchError(f"block runs: {name} is {params[name]:g}, below zero")
    params["vcalp"], params["vcaln"] = vcalp, vcaln
    return params, list(zip(codes, gains, chords, offsets))


def amp_curve(folder, header, netlist, params, code):
    """The amplifier's output against its differential input at one code, -0.5 to +0.5 V in 12.5 mV steps, as a
    cubic spline through the measured points: for each step, its start and the cubic's four coefficients. A
    polynomial through the whole curve does not serve: it bends hard beyond +-0.25 V, where the output's headroom
    ends, and a ninth-order fit still missed by 51 uV, which reads as distortion."""
    found = spice(folder, "amp_curve",
                  block_deck(header, netlist, ROOT / "model/amp_block.sp", "model: the amplifier's curve",
                             f".param vcalp={params['vcalp']:.9g} vcaln={params['vcaln']:.9g} "
                             f"curve_code={code} gains_run=1\n"))
    points = range(CURVE_POINTS)
    inputs = np.array(require(found, [f"curve_in_{n}" for n in points], "amp_curve"))
    outputs = np.array(require(found, [f"curve_out_{n}" for n in points], "amp_curve"))
    return spline(inputs, outputs)


def spline(inputs, outputs):
    """A natural cubic spline through evenly spaced points: (first input, step, [(c0, c1, c2, c3) a step]), the
    output in a step being c0 + c1 t + c2 t^2 + c3 t^3 with t the input less the step's start."""
    steps = np.diff(inputs)
    if len(inputs) < 4 or np.any(steps <= 0) or np.ptp(steps) > 1e-9 * np.mean(steps):
        raise BenchError("the amplifier's curve is not on evenly spaced, rising inputs")
    fit = CubicSpline(inputs, outputs, bc_type="natural")
    segments = [tuple(fit.c[::-1, n]) for n in range(len(steps))]
    return float(inputs[0]), float(np.mean(steps)), segments


def compile_model(folder):
    """The model with its testbench and the RTL, compiled by Icarus into folder."""
    vvp = Path(folder) / "sieve_model.vvp"
    sources = [ROOT / "model/sieve_model.sv", ROOT / "model/sieve_model_tb.sv", ROOT / "rtl/sieve_cal.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog exited {result.returncode}: {result.stderr.strip()[:300]}")
    return vvp


def run_model(folder, params, gains, override=None, extra=(), name="model"):
    """The model through its calibration (or the override) and a pulse (or what extra asks); its record, one row
    a PHI1 fall. Files are named after name; the model is compiled once a folder."""
    gain_file = folder / f"{name}_gains.txt"
    gain_file.write_text("".join(f"{code} {g:.9g} {gc:.9g} {vos:.9g}\n" for code, g, gc, vos in gains))
    params = {key: value for key, value in params.items() if key not in ("vcalp", "vcaln")}
    (folder / f"{name}_params.txt").write_text("".join(f"{key} = {value:.9g}\n" for key, value in params.items()))
    vvp = folder / "sieve_model.vvp"
    if not vvp.is_file():
        compile_model(folder)
    record = folder / f"{name}_record.txt"
    args = [f"+{key}={value:.9g}" for key, value in params.items()]
    args += [f"+gains={gain_file}", f"+record={record}", *extra]
    if override is not None:
        args.append(f"+override={override}")
    result = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True)
    (folder / f"{name}_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model stopped: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_model_record(record)


def thd_record(folder, header, netlist, params, gains, code):
    """THD of the model's output against amplitude at one code, with the amplifier's curve at that code."""
    first, step, segments = amp_curve(folder, header, netlist, params, code)
    curve = folder / "model_curve.txt"
    curve.write_text(f"{len(segments)} {first:.9g} {step:.9g}\n"
                     + "".join(" ".join(f"{c:.12g}" for c in segment) + "\n" for segment in segments))
    results = []
    for amplitude in THD_AMPLITUDES_MVPP:
        table = run_model(folder, params, gains, override=code, name=f"sine_{amplitude}mvpp",
                          extra=[f"+curve={curve}", f"+sine={amplitude / 2000:.6g}"])
        count = round(THD_PERIODS / 200e3 / CLOCK_PERIOD)
        done = np.nonzero(table[:, 6] > 0.5)[0]
        if not done.size or len(table) - done[0] < count:
            raise BenchError(f"the sine run at {amplitude} mVpp holds fewer than {count} samples after DONE")
        thd, peak = distortion(table[-count:, 2], THD_PERIODS)
        results += [(f"thd_{amplitude}mvpp_db", thd), (f"out_{amplitude}mvpp_mv", 2 * peak * 1e3)]
    return results


def read_model_record(path):
    """The model's record: time, input, output, trim, cal, pol, done, sat a row."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no model record {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 8:
        raise BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, not rows of 8")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: holds values that are not finite")
    return table


def model_figures(table):
    """The model's calibrated cutoff and what goes with it, by the response bench's code."""
    done = table[:, 6] > 0.5
    if not done.any():
        raise BenchError("the model's DONE never rises")
    after = np.nonzero(done)[0][0]
    impulse, start = pulse_response(table[after:, 2], table[after:, 1])
    impulse = extend(impulse)
    frequency, gain, attenuation = cutoff(impulse, CLOCK_PERIOD)
    return {
        "code": int(table[after, 3]), "sat": int(table[after, 7]), "fc_mhz": frequency / 1e6,
        "gain_50k_db": gain, "att_6m_db": attenuation, "overshoot_pct": overshoot(impulse),
    }


def expand(path, cells, seen=()):
    """A project deck with its project includes written out, as signoff writes a bench's deck: the leaf cells' own
    netlists (build/xschem) are left to the corner's netlist, which must define them, and $ROOT becomes the root."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    text = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (path.parent / words[1]).resolve()
            if target.parent == (ROOT / "build/xschem").resolve():
                if target.stem not in cells:
                    raise BenchError(f"{path.name} includes {target.name}, which the corner's netlist lacks")
                continue
            text.append(expand(target, cells, seen + (path,)))
            continue
        if words and words[0].lower() == ".end":
            continue
        text.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(text)


def kit_cells(deck, defined):
    """Kit standard cells that the deck instantiates and the netlist lacks, from the kit's library."""
    wanted = sorted(set(re.findall(r"\b(sg13g2_[a-z0-9_]+)\s*$", deck, re.MULTILINE)) - defined)
    if not wanted:
        return ""
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not library.is_file():
        raise BenchError(f"no kit cell library {library}")
    blocks = {}
    text = library.read_text()
    for name in wanted:
        match = re.search(rf"^\.subckt {name} .*?^\.ends[^\n]*", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise BenchError(f"the kit's cell library has no {name}")
        blocks[name] = match.group(0)
    return "\n".join(blocks[name] for name in wanted) + "\n"


def run_transistors(folder, header, netlist, code):
    """The transistor filter at one code, TRIM_OVR high; its cutoff by the response bench's code."""
    netlist_text = Path(netlist).read_text()
    defined = set(re.findall(r"^\.subckt (\S+)", netlist_text, re.MULTILINE | re.IGNORECASE))
    body = expand(ROOT / "benches/model_check.sp", defined)
    deck = (f"* model check at code {code}\n.include {header}\n.include {netlist}\n" + kit_cells(body, defined)
            + f".param trim_in={code}\n" + "\n".join(body.splitlines()[1:]) + "\n.end\n")
    (folder / "model_check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "model_check.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "model_check.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model_check: ngspice exited {result.returncode}")
    try:
        found = dict(measure(read(folder / "response.txt", COLUMNS), untrimmed=False, tone=False))
    except RecordError as error:
        raise BenchError(f"model_check: {error}") from None
    if int(found["trim_code"]) != code:
        raise BenchError(f"model_check: the filter ran at code {found['trim_code']:g}, not {code}")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    transistors = os.environ.get("SIGNOFF_TRANSISTORS", "1").strip() not in ("0", "0.0")
    override = None
    if os.environ.get("SIGNOFF_CODE", "").strip():
        try:
            override = int(float(os.environ["SIGNOFF_CODE"]))
        except ValueError:
            print(f"model: SIGNOFF_CODE is '{os.environ['SIGNOFF_CODE']}', not a code", file=sys.stderr)
            return 1
        if not 0 <= override <= 63:
            print(f"model: code {override} is outside 0 to 63", file=sys.stderr)
            return 1
    thd = os.environ.get("SIGNOFF_THD", "0").strip() not in ("0", "0.0")
    try:
        compile_model(folder)
        params, gains = block_runs(folder, header, netlist)
        model = model_figures(run_model(folder, params, gains, override))
        for name, value in params.items():
            if name in ("vcalp", "vcaln"):
                continue
            if name.startswith("c"):
                report(f"{name}_ff", value * 1e15, 6)
            elif name == "vos_latch":
                report("vos_latch_mv", value * 1e3, 6)
            else:
                report(name, value, 6)
        for code in (0, 32, 63):
            report(f"g_code{code}", gains[code][1], 6)
        for name in ["code", "sat", "fc_mhz", "gain_50k_db", "att_6m_db", "overshoot_pct"]:
            report(name, model[name], 6)
        if thd:
            for name, value in thd_record(folder, header, netlist, params, gains, model["code"]):
                report(name, value, 6)
        if transistors:
            filter_run = run_transistors(folder, header, netlist, model["code"])
            difference = (model["fc_mhz"] / filter_run["fc_mhz"] - 1) * 100
            report("fc_transistors_mhz", filter_run["fc_mhz"], 6)
            report("gain_50k_transistors_db", filter_run["gain_50k_db"], 6)
            report("fc_diff_pct", difference, 4)
            report("fc_err_pct", abs(difference), 4)
    except (BenchError, RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
