"""Pulse response, calibration and supply rejection of the filter."""

import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.records import (RecordError, clock_falls, crossings, default_record, first_time, print_figures, read,
                             sample)

CUTOFF_HZ = 1.0e6
SAMPLES = 80
FIT_FROM = 10
EXTENDED = 480
BASELINE = 30
SETTLED = 5e-5
RESIDUE_FIT = 2e-6
PASSBAND_HZ = 50.0e3
STOPBAND_HZ = 6.0e6
TONE_HZ = 2.0e6
TONE_DELAY = 0.5e-6
TONE_PERIODS = 2
COLUMNS = ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(phi1)", "v(rstn)", "v(done)", "v(vdd)", "v(tone)", "i(vsupply)",
           *[f"v(trim{bit})" for bit in range(6)], "v(sat)"]


def spectrum(impulse, frequencies, period):
    """The transfer function of a sampled impulse response at the given frequencies."""
    steps = np.arange(len(impulse))
    return np.array([np.sum(impulse * np.exp(-2j * np.pi * f * period * steps)) for f in np.atleast_1d(frequencies)])


def cutoff(impulse, period):
    """The -3 dB frequency relative to the gain at 50 kHz, with that gain and the 6 MHz attenuation."""
    reference = abs(spectrum(impulse, PASSBAND_HZ, period)[0])
    if reference <= 0:
        raise RecordError("the response has no passband")
    grid = np.linspace(PASSBAND_HZ, 0.5 / period, 20000)
    magnitude = np.abs(spectrum(impulse, grid, period))
    below = np.nonzero(magnitude < reference / np.sqrt(2))[0]
    if not below.size:
        raise RecordError("the response never falls 3 dB below its passband")
    index = below[0]
    target = reference / np.sqrt(2)
    low, high = magnitude[index - 1], magnitude[index]
    frequency = grid[index - 1] + (low - target) / (low - high) * (grid[index] - grid[index - 1])
    stopband = abs(spectrum(impulse, STOPBAND_HZ, period)[0])
    return frequency, 20 * np.log10(reference), 20 * np.log10(reference / stopband)


def extend(impulse, length=EXTENDED):
    """The impulse response continued past its last sample by the second-order recursion that its tail follows.

    After its first few samples the response of a second-order section obeys y[n] = a1*y[n-1] + a2*y[n-2]. The two
    coefficients are fitted by least squares on the samples from FIT_FROM on, and the recursion carries the record to
    `length` samples, so that a slowly decaying tail is not cut off where the simulation ends."""
    tail = np.asarray(impulse[FIT_FROM:], dtype=float)
    if len(tail) < 8:
        raise RecordError("too few samples to continue the response")
    past = np.column_stack([tail[1:-1], tail[:-2]])
    (a1, a2), *_ = np.linalg.lstsq(past, tail[2:], rcond=None)
    if np.max(np.abs(np.roots([1.0, -a1, -a2]))) >= 1.0:
        raise RecordError("the response's tail does not decay")
    extended = list(impulse)
    while len(extended) < length:
        extended.append(a1 * extended[-1] + a2 * extended[-2])
    return np.array(extended)


def overshoot(impulse):
    """Overshoot of the step response, the running sum of the impulse response, in percent."""
    step = np.cumsum(impulse)
    final = step[-1]
    if final <= 0:
        raise RecordError("the step response does not settle to a positive value")
    return max(0.0, (step.max() - final) / final * 100)


def free_response(before, count):
    """The output's own decay before the pulse, continued over the next count samples.

    What the network still holds from the calibration decays through the filter's two poles towards a constant, so
    it obeys y[n] = a1*y[n-1] + a2*y[n-2] + d. The three coefficients are fitted on the samples before the pulse and
    the recursion continues them; the pulse response is what the output does beyond that."""
    past = np.column_stack([before[1:-1], before[:-2], np.ones(len(before) - 2)])
    (a1, a2, offset), *_ = np.linalg.lstsq(past, before[2:], rcond=None)
    misfit = np.sqrt(np.mean((past @ [a1, a2, offset] - before[2:]) ** 2))
    poles = np.abs(np.roots([1.0, -a1, -a2]))
    continued = list(before[-2:])
    for _ in range(count):
        continued.append(a1 * continued[-1] + a2 * continued[-2] + offset)
    return np.array(continued[2:]), misfit, np.max(poles)


def pulse_response(output, stimulus):
    """Impulse response from the sampled output and input, around the one sample that the pulse covers."""
    baseline_input = np.median(stimulus)
    height = np.abs(stimulus - baseline_input)
    hits = np.nonzero(height > 0.5 * height.max())[0]
    if height.max() < 1e-3 or len(hits) != 1:
        raise RecordError(f"the input pulse must cover exactly one sampling instant, not {len(hits)}")
    start = hits[0]
    if start < BASELINE:
        raise RecordError(f"only {start} samples before the pulse, not {BASELINE}")
    if start + SAMPLES > len(output):
        raise RecordError(f"only {len(output) - start} samples after the pulse, not {SAMPLES}")
    pulse = stimulus[start] - baseline_input
    before = output[start - BASELINE:start]
    if np.ptp(before) <= SETTLED * abs(pulse):
        baseline = np.mean(before)
    else:
        baseline, misfit, pole = free_response(before, SAMPLES)
        if pole >= 1.0 or misfit > RESIDUE_FIT * abs(pulse):
            raise RecordError(f"the output still moves by {np.ptp(before) * 1e3:.3f} mV in the {BASELINE} samples "
                              f"before the pulse, and not as a decay of the filter ({misfit * 1e6:.3f} uV from it)")
    return (output[start:start + SAMPLES] - baseline) / pulse, start


def tone_amplitude(time, value, frequency):
    """Amplitude of one frequency over a whole number of its periods, from uniform or sampled points."""
    phase = np.exp(-2j * np.pi * frequency * time)
    return 2 * abs(np.mean((value - np.mean(value)) * phase))


def calibration_cycles(record, supply):
    """Clock cycles from the reset's release to DONE."""
    time = record["time"]
    releases = crossings(time, record["v(rstn)"], 0.5 * supply, rising=True)
    if not releases.size:
        raise RecordError("RSTN never rises")
    dones = crossings(time, record["v(done)"], 0.5 * supply, rising=True)
    dones = dones[dones > releases[0]]
    if not dones.size:
        raise RecordError("DONE never rises after the reset's release")
    rises = crossings(time, record["v(phi1)"], 0.5 * supply, rising=True)
    return int(np.count_nonzero((rises > releases[0]) & (rises <= dones[0]))), dones[0]


def trim_code(record, supply, at):
    bits = [sample(record["time"], record[f"v(trim{bit})"], [at])[0] > 0.5 * supply for bit in range(6)]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def measure(record, untrimmed=False, tone=True):
    """Every figure of the record, as (name, value) pairs; without the supply tone, none of its figures."""
    time = record["time"]
    supply = float(np.median(record["v(vdd)"][time > time[-1] * 0.5]))
    falls, period = clock_falls(time, record["v(phi1)"], supply)
    output = sample(time, record["v(outp)"] - record["v(outn)"], falls)
    stimulus = sample(time, record["v(inp)"] - record["v(inn)"], falls)
    cycles, done = calibration_cycles(record, supply)
    after = falls > done
    impulse, start = pulse_response(output[after], stimulus[after])
    impulse = extend(impulse)
    frequency, gain, attenuation = cutoff(impulse, period)
    pulse_time = falls[after][start]
    on_rail = int(sample(time, record["v(sat)"], [pulse_time])[0] > 0.5 * supply)
    figures = [("clock_mhz", 1e-6 / period), ("trim_code", trim_code(record, supply, pulse_time)), ("sat", on_rail)]
    if untrimmed:
        return figures + [("fc_mhz_untrimmed", frequency / 1e6), ("fc_err_pct", (frequency / CUTOFF_HZ - 1) * 100)]
    window = (time >= falls[after][start]) & (time <= falls[after][start + SAMPLES - 1])
    current = -np.trapezoid(record["i(vsupply)"][window], time[window]) / np.ptp(time[window])
    filtering = [("fc_mhz", frequency / 1e6), ("gain_50k_db", gain), ("att_6m_db", attenuation),
                 ("overshoot_pct", overshoot(impulse)), ("cal_cycles", cycles), ("idd_ma", current * 1e3)]
    if not tone:
        return figures + filtering
    try:
        tone_start = first_time(time, record["v(tone)"], 1e-3)
    except RecordError:
        raise RecordError("the record holds no supply tone") from None
    begin = tone_start + TONE_DELAY
    end = begin + TONE_PERIODS / TONE_HZ
    if end > time[-1]:
        raise RecordError("the record ends before the supply tone's window does")
    chosen = falls[(falls >= begin) & (falls < end)]
    expected = round(TONE_PERIODS / TONE_HZ / period)
    if len(chosen) != expected:
        raise RecordError(f"{len(chosen)} samples in the supply tone's window, not {expected}")
    output_tone = tone_amplitude(chosen, sample(time, record["v(outp)"] - record["v(outn)"], chosen), TONE_HZ)
    uniform = np.linspace(begin, end, 4000, endpoint=False)
    supply_tone = tone_amplitude(uniform, sample(time, record["v(vdd)"], uniform), TONE_HZ)
    if supply_tone < 1e-3:
        raise RecordError(f"the supply tone is only {supply_tone * 1e3:.3f} mV at the supply pin")
    return figures + filtering + [
        ("supply_tone_mv", supply_tone * 1e3), ("rejection_db", 20 * np.log10(supply_tone / max(output_tone, 1e-12))),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/response.txt)")
    parser.add_argument("--untrimmed", action="store_true", help="print the cutoff error before trim only")
    parser.add_argument("--no-tone", action="store_true", help="the record ends after the pulse response")
    args = parser.parse_args(argv)
    path = default_record(args.record, "response.txt")
    return print_figures("response", lambda: measure(read(path, COLUMNS), args.untrimmed, not args.no_tone))


if __name__ == "__main__":
    sys.exit(main())
