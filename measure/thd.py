"""Harmonic distortion of the sampled filter output."""

import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.records import RecordError, clock_falls, default_record, print_figures, read, sample

TONE_HZ = 200.0e3
PERIODS = 1
HARMONICS = range(2, 10)
COLUMNS = ["v(outp)", "v(outn)", "v(phi1)", "v(vdd)", "v(done)"]


def distortion(samples, cycles):
    """THD in dB of a record that holds exactly this many periods of its fundamental."""
    spectrum = np.fft.rfft(samples - np.mean(samples))
    if len(spectrum) <= cycles * max(HARMONICS):
        raise RecordError("too few samples for the harmonics asked for")
    fundamental = abs(spectrum[cycles])
    if fundamental == 0:
        raise RecordError("no fundamental in the record")
    harmonics = np.sqrt(sum(abs(spectrum[cycles * order]) ** 2 for order in HARMONICS))
    return 20 * np.log10(max(harmonics, 1e-30) / fundamental), 2 * fundamental / len(samples)


def measure(record):
    time = record["time"]
    supply = float(np.median(record["v(vdd)"][time > time[-1] * 0.5]))
    falls, period = clock_falls(time, record["v(phi1)"], supply)
    count = round(PERIODS / TONE_HZ / period)
    if len(falls) < count + 1:
        raise RecordError(f"only {len(falls)} clock edges, not the {count} that {PERIODS} periods need")
    chosen = falls[-count:]
    if np.any(sample(time, record["v(done)"], chosen) < 0.5 * supply):
        raise RecordError("the calibration is not done throughout the analysed periods")
    output = sample(time, record["v(outp)"] - record["v(outn)"], chosen)
    thd, amplitude = distortion(output, PERIODS)
    return [("thd_db", thd), ("amplitude_mv", amplitude * 1e3)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/thd.txt)")
    args = parser.parse_args(argv)
    path = default_record(args.record, "thd.txt")
    return print_figures("thd", lambda: measure(read(path, COLUMNS)))


if __name__ == "__main__":
    sys.exit(main())
