"""The datasheet's curves, drawn from named runs (make plots).

    python3 doc/plots.py RUN DRAWS OUT

RUN is a `signoff run signoff/sieve.toml` output folder (build/signoff/sieve of a CI run): its nominal response runs
at tt, ss_cold and ff_hot and its THD run at tt. DRAWS is the folder of `make model-draws`, with each corner's
draws as CSV. OUT gets five small PNGs: the frequency response at the three corners, the step response, the
calibration's code against cycle, the THD spectrum, and the model's calibrated cutoff over its draws. The figures
come from the same code that measures the rows (measure/response.py, measure/thd.py); a missing record fails.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import records, response, thd  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SIZE = (5.0, 3.2)


def impulse_of(record):
    """The extended impulse response, the clock period, and the calibration's codes at each PHI1 fall."""
    time = record["time"]
    supply = float(np.median(record["v(vdd)"][time > time[-1] * 0.5]))
    falls, period = records.clock_falls(time, record["v(phi1)"], supply)
    output = records.sample(time, record["v(outp)"] - record["v(outn)"], falls)
    stimulus = records.sample(time, record["v(inp)"] - record["v(inn)"], falls)
    _, done = response.calibration_cycles(record, supply)
    after = falls > done
    impulse, _ = response.pulse_response(output[after], stimulus[after])
    releases = records.crossings(time, record["v(rstn)"], 0.5 * supply, rising=True)
    searching = falls[(falls > releases[0]) & (falls <= done + 2 * period)]
    codes = [response.trim_code(record, supply, at) for at in searching]
    return response.extend(impulse), period, codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run")
    parser.add_argument("draws")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        found = {}
        for corner in CORNERS:
            found[corner] = impulse_of(records.read(run / "spec/response" / corner / "response.txt",
                                                    response.COLUMNS))
        tone = records.read(run / "spec/thd/tt/thd.txt", thd.COLUMNS)
        draws = {corner: np.loadtxt(Path(args.draws) / f"draws_{corner}.csv", delimiter=",", skiprows=1, ndmin=2)
                 for corner in ("ss_cold", "ff_hot")}
    except (records.RecordError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # frequency response
    figure, axes = plt.subplots(figsize=SIZE)
    frequencies = np.logspace(4, np.log10(19.9e6), 400)
    for corner, (impulse, period, _) in found.items():
        gain = 20 * np.log10(np.abs(response.spectrum(impulse, frequencies, period)))
        axes.semilogx(frequencies, gain, color=COLOURS[corner], label=corner)
    axes.axhline(-3, color="grey", lw=0.5)
    axes.axvline(1e6, color="grey", lw=0.5)
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-60, 5), title="Calibrated response, nominal")
    axes.legend()
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(out / "response.png", dpi=110)

    # step response
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (impulse, period, _) in found.items():
        step = np.cumsum(impulse)
        axes.plot(np.arange(60) * period * 1e6, step[:60], color=COLOURS[corner], label=corner, drawstyle="steps-post")
    axes.set(xlabel="time after the step (us)", ylabel="output / input", title="Step response (running sum of h)")
    axes.legend()
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(out / "step.png", dpi=110)

    # calibration: code against cycle
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (_, _, codes) in found.items():
        axes.plot(np.arange(1, len(codes) + 1), codes, color=COLOURS[corner], label=corner, drawstyle="steps-post")
    axes.set(xlabel="PHI1 cycle after RSTN rises", ylabel="TRIM code", ylim=(0, 64),
             title="Calibration: pass A, pass B, the mean")
    axes.legend()
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(out / "calibration.png", dpi=110)

    # THD spectrum at tt: the last period of the THD bench's output, sampled at PHI1's falls
    time = tone["time"]
    supply = float(np.median(tone["v(vdd)"][time > time[-1] * 0.5]))
    falls, period = records.clock_falls(time, tone["v(phi1)"], supply)
    count = round(thd.PERIODS / thd.TONE_HZ / period)
    samples = records.sample(time, tone["v(outp)"] - tone["v(outn)"], falls[-count:])
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    level = 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[thd.PERIODS])
    harmonics = np.arange(1, 10)
    figure, axes = plt.subplots(figsize=SIZE)
    floor = -140
    axes.bar(harmonics * thd.TONE_HZ / 1e3, level[harmonics * thd.PERIODS] - floor, bottom=floor, width=60,
             color="black")
    axes.set(xlabel="frequency (kHz)", ylabel="dBc", ylim=(floor, 5),
             title=f"400 mVpp at 200 kHz, tt: THD {thd.distortion(samples, thd.PERIODS)[0]:.1f} dB")
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(out / "thd_spectrum.png", dpi=110)

    # the model's calibrated cutoff over its draws
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, table in draws.items():
        axes.hist(table[:, 2], bins=40, histtype="step", color=COLOURS[corner], label=f"{corner}, {len(table)} draws")
    for limit in (0.98, 1.02):
        axes.axvline(limit, color="grey", lw=0.5)
    axes.set(xlabel="calibrated cutoff (MHz)", ylabel="draws",
             title="Model: gain and latch mismatch drawn")
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "fc_spread.png", dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
