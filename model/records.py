"""The records too long for CI, on the model: the cutoff's drift after a calibration, THD against amplitude, and
the calibration over 1,000 draws of the gain's and the latch's mismatch.

drift (review case R10; `make model-drift`): for each process corner the model calibrates at the corner's own supply
and temperature (the bench model, its transistor run skipped); then, with the trim held at the code that it found,
it runs again at every supply and temperature of the port table's ranges (1.14, 1.20, 1.26 V; -40, 27, 85 C), each
with block runs made there. The drift is each cutoff against the calibrated one.

thd (`make model-thd`): the bench model with SIGNOFF_THD = 1 at the three corners: the model's own calibration,
then a 200 kHz sine of 100 to 800 mVpp through it with the amplifier's measured curve at the code found.

draws (`make model-draws`): the bench model at ss_cold and ff_hot with 30 mismatch samples, each giving the
amplifier's G, chord gain and offset at every code; the latch's offsets of `make amp-mismatch` (latch_decide, 10
samples a corner). 1,000 draws (fixed seed) of the amplifier's 192 figures from the 30 samples' mean and covariance,
and of the latch's offset from its samples' mean and sigma, each run through the model's calibration and pulse: the
spread of the code and of the calibrated cutoff, and how often SAT rises; each corner's draws also go to
FOLDER/draws_CORNER.csv (code, sat, fc_mhz) for the datasheet's plot.

Each target writes its runs under build/ and prints its table; with --table a record only tabulates runs already
made. A missing run or figure fails.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from measure.trim_range import LATCH_KEYS, RangeError, samples
from model import model_bench

CORNERS = ["tt", "ss_cold", "ff_hot"]
SUPPLIES = ["1.14", "1.2", "1.26"]
TEMPERATURES = ["-40", "27", "85"]
CONFIG = "signoff/sieve.toml"
THD_AMPLITUDES = [100, 200, 400, 600, 800]
DRAW_CORNERS = ["ss_cold", "ff_hot"]
AMP_SAMPLES = 30
DRAWS = 1000
SEED = 20261226


class RecordsError(Exception):
    """A run that is missing or can't be read."""


def read_run(folder):
    """The corner, supply, temperature, code and cutoff of one run of the bench model."""
    folder = Path(folder)
    try:
        header = (folder / "header.spice").read_text()
        log = (folder / "command.log").read_text()
    except FileNotFoundError as error:
        raise RecordsError(f"{folder}: no {Path(error.filename).name}") from None
    corner = re.match(r"^\* (\S+)", header)
    temp = re.search(r"^\.temp (\S+)$", header, re.MULTILINE)
    vdd = re.search(r"^\.param vdd=(\S+)$", header, re.MULTILINE)
    code = re.search(r"^code = (\S+)$", log, re.MULTILINE)
    fc = re.search(r"^fc_mhz = (\S+)$", log, re.MULTILINE)
    if not all((corner, temp, vdd, code, fc)):
        raise RecordsError(f"{folder}: its header or log lacks the corner, temperature, supply, code or fc_mhz")
    try:
        return {"corner": corner.group(1), "temp": float(temp.group(1)), "vdd": float(vdd.group(1)),
                "code": int(float(code.group(1))), "fc": float(fc.group(1))}
    except ValueError:
        raise RecordsError(f"{folder}: a figure is not a number") from None


def runs(folder):
    """Every run of the bench model under folder."""
    found = [read_run(log.parent) for log in sorted(Path(folder).glob("**/spec/model/*/command.log"))]
    if not found:
        raise RecordsError(f"no run of the bench model under {folder}")
    return found


def table(folder):
    """For each corner: its calibration (code and cutoff), then the cutoff and its drift at every supply and
    temperature. Every corner needs its calibration and all nine runs at its code."""
    calibrated = {run["corner"]: run for run in runs(Path(folder) / "calibrated")}
    lines = ["| Corner, calibrated at | code | fc (MHz) | " + " | ".join(
        f"{v} V, {t} C" for v in SUPPLIES for t in TEMPERATURES) + " |",
        "|---|---|---|" + "---|" * (len(SUPPLIES) * len(TEMPERATURES))]
    worst = {}
    for corner in CORNERS:
        if corner not in calibrated:
            raise RecordsError(f"no calibration run at {corner}")
        start = calibrated[corner]
        held = {(run["vdd"], run["temp"]): run for run in runs(Path(folder) / corner)}
        cells = []
        for v in SUPPLIES:
            for t in TEMPERATURES:
                run = held.get((float(v), float(t)))
                if run is None:
                    raise RecordsError(f"{corner}: no run at {v} V, {t} C")
                if run["code"] != start["code"]:
                    raise RecordsError(f"{corner}: the run at {v} V, {t} C held code {run['code']}, not "
                                     f"{start['code']}")
                drift = (run["fc"] / start["fc"] - 1) * 100
                worst[corner] = max(worst.get(corner, 0.0), abs(drift))
                cells.append(f"{run['fc']:.5f} ({drift:+.2f} %)")
        lines.append(f"| {corner}, {start['vdd']:g} V, {start['temp']:g} C | {start['code']} | {start['fc']:.5f} | "
                     + " | ".join(cells) + " |")
    lines.append("")
    lines += [f"largest drift at {corner}: {worst[corner]:.2f} %" for corner in CORNERS]
    return "\n".join(lines)


def drift_simulate(folder):
    """The calibrations, then the runs at the held codes, by signoff sim."""
    folder = Path(folder)
    sim(["--corner", ",".join(CORNERS), "--at", "transistors=0", "-j", "3", "--out", str(folder / "calibrated")])
    calibrated = {run["corner"]: run for run in runs(folder / "calibrated")}
    for corner in CORNERS:
        sim(["--corner", corner, "--at", "transistors=0", "--at", f"code={calibrated[corner]['code']}", "--at",
             f"vdd={','.join(SUPPLIES)}", "--at", f"temp={','.join(TEMPERATURES)}", "-j", "8", "--out",
             str(folder / corner)])


def sim(args):
    """Runs of the bench model by signoff sim. Its exit status is not read: it is 1 whenever a row of the bench is
    not measured, and row model_agreement needs the transistor run that these records skip. Every run that a table
    takes is read, and one that is missing or lacks a figure fails there."""
    command = ["signoff", "sim", CONFIG, "model", *([] if "--samples" in args else ["--samples", "0"]), *args]
    subprocess.run(command, cwd=ROOT, check=False)


def logged(folder, names):
    """Named figures of one run's command log."""
    text = (Path(folder) / "command.log").read_text()
    found = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise RecordsError(f"{folder}: no {name} in its log")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise RecordsError(f"{folder}: {name} is not a number") from None
    return found


def thd_table(folder):
    """THD against amplitude at each corner, from the runs of the bench model with SIGNOFF_THD = 1."""
    names = [f"thd_{a}mvpp_db" for a in THD_AMPLITUDES] + ["code"]
    rows = {}
    for log in sorted(Path(folder).glob("**/spec/model/*/command.log")):
        run = read_run(log.parent)
        rows[run["corner"]] = logged(log.parent, names)
    lines = ["| Corner | code | " + " | ".join(f"{a} mVpp" for a in THD_AMPLITUDES) + " |",
             "|---|---|" + "---|" * len(THD_AMPLITUDES)]
    for corner in CORNERS:
        if corner not in rows:
            raise RecordsError(f"no THD run at {corner}")
        row = rows[corner]
        lines.append(f"| {corner} | {row['code']:.0f} | "
                     + " | ".join(f"{row[f'thd_{a}mvpp_db']:.1f} dB" for a in THD_AMPLITUDES) + " |")
    return "\n".join(lines)


def read_params(folder):
    """A run's model parameters (model_params.txt: name = value) and gains (model_gains.txt: code, G, chord gain,
    offset)."""
    folder = Path(folder)
    try:
        params = {}
        for line in (folder / "model_params.txt").read_text().splitlines():
            name, value = (word.strip() for word in line.split("="))
            params[name] = float(value)
        gains = np.loadtxt(folder / "model_gains.txt", ndmin=2)
    except (FileNotFoundError, ValueError) as error:
        raise RecordsError(f"{folder}: its parameters can't be read ({error})") from None
    if gains.shape != (64, 4) or not np.array_equal(gains[:, 0], np.arange(64)):
        raise RecordsError(f"{folder}: model_gains.txt is not 64 codes of 4 columns")
    return params, gains


def draws(folder, latch_folder, count=DRAWS, seed=SEED):
    """The calibration over `count` draws of the amplifier's and the latch's mismatch at ss_cold and ff_hot."""
    generator = np.random.default_rng(seed)
    lines = ["| Corner | amplifier samples, latch samples | code: mean, sigma, least to most | fc (MHz): mean, sigma, "
             "least to most | outside 2 %, 5 % | SAT |", "|---|---|---|---|---|---|"]
    for corner in DRAW_CORNERS:
        nominal = [log.parent for log in Path(folder, "nominal").glob("**/spec/model/*/command.log")
                   if read_run(log.parent)["corner"] == corner]
        if len(nominal) != 1:
            raise RecordsError(f"{folder}/nominal: {len(nominal)} nominal runs at {corner}, not 1")
        params, _ = read_params(nominal[0])
        tables = [read_params(log.parent)[1] for log in sorted(Path(folder, "samples").glob(
            f"**/spec/model/{corner}_*sample_*/command.log"))]
        if len(tables) < 10:
            raise RecordsError(f"{folder}/samples: {len(tables)} amplifier samples at {corner}, not at least 10")
        try:
            latch = [row["offset_mv"] * 1e-3 for row in samples(Path(latch_folder), corner, LATCH_KEYS)]
        except RangeError as error:
            raise RecordsError(str(error)) from None
        # the amplifier: G, chord gain and offset at every code, drawn from the samples' mean and covariance
        vectors = np.array([np.r_[table[:, 1], table[:, 2], table[:, 3]] for table in tables])
        mean = vectors.mean(axis=0)
        deviations = (vectors - mean) / np.sqrt(len(vectors) - 1)
        latch_mean, latch_sigma = float(np.mean(latch)), float(np.std(latch, ddof=1))
        work = Path(folder, "draws", corner)
        work.mkdir(parents=True, exist_ok=True)
        model_bench.compile_model(work)
        codes, cutoffs, flags = [], [], []
        for draw in range(count):
            vector = mean + deviations.T @ generator.standard_normal(len(vectors))
            gains = [(code, vector[code], vector[64 + code], vector[128 + code]) for code in range(64)]
            drawn = dict(params, vos_latch=latch_mean + latch_sigma * generator.standard_normal())
            figures = model_bench.model_figures(model_bench.run_model(work, drawn, gains, name="draw"))
            codes.append(figures["code"])
            cutoffs.append(figures["fc_mhz"])
            flags.append(figures["sat"])
        codes, cutoffs = np.array(codes), np.array(cutoffs)
        np.savetxt(Path(folder, f"draws_{corner}.csv"), np.c_[codes, flags, cutoffs], delimiter=",",
                   header="code,sat,fc_mhz", comments="", fmt=["%d", "%d", "%.6f"])
        outside = [np.mean(np.abs(cutoffs - 1.0) > limit) * 100 for limit in (0.02, 0.05)]
        lines.append(f"| {corner} | {len(tables)}, {len(latch)} | {codes.mean():.2f}, {codes.std(ddof=1):.2f}, "
                     f"{codes.min()} to {codes.max()} | {cutoffs.mean():.5f}, {cutoffs.std(ddof=1):.5f}, "
                     f"{cutoffs.min():.5f} to {cutoffs.max():.5f} | {outside[0]:.1f} %, {outside[1]:.1f} % | "
                     f"{sum(flags)} of {count} |")
    return "\n".join(lines)


def draws_simulate(folder):
    sim(["--corner", ",".join(DRAW_CORNERS), "--at", "transistors=0", "-j", "2", "--out",
         str(Path(folder) / "nominal")])
    sim(["--corner", ",".join(DRAW_CORNERS), "--samples", str(AMP_SAMPLES), "--at", "transistors=0", "-j", "8",
         "--out", str(Path(folder) / "samples")])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record", choices=["drift", "thd", "draws"])
    parser.add_argument("folder", help="where the runs go (or are, with --table)")
    parser.add_argument("--table", action="store_true", help="tabulate runs already made")
    parser.add_argument("--latch", default=str(ROOT / "build/amp-mismatch/latch_decide"),
                        help="latch_decide's mismatch runs, for draws (make amp-mismatch)")
    args = parser.parse_args(argv)
    try:
        if args.record == "drift":
            if not args.table:
                drift_simulate(args.folder)
            print(table(args.folder))
        elif args.record == "thd":
            if not args.table:
                sim(["--corner", ",".join(CORNERS), "--at", "transistors=0", "--at", "thd=1", "-j", "3", "--out",
                     args.folder])
            print(thd_table(args.folder))
        else:
            if not args.table:
                draws_simulate(args.folder)
            print(draws(args.folder, args.latch))
    except (RecordsError, model_bench.BenchError, subprocess.CalledProcessError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
