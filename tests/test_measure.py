"""Measurement scripts against records with known answers."""

import numpy as np
import pytest
from scipy import signal

from measure import records, response, thd

PERIOD = 25e-9
EDGE = 0.1e-9
SUPPLY = 1.2


def clock_points(periods, period=PERIOD):
    """Breakpoints of PHI1 (high for 11.5 ns from each period's start) and times inside each phase."""
    offsets = np.array([0, EDGE, 3e-9, 6e-9, 11.5e-9, 11.5e-9 + EDGE, 14e-9, 18e-9, 18.01e-9, 22e-9]) * period / PERIOD
    high = np.array([0, 1, 1, 1, 1, 0, 0, 0, 0, 0]) * SUPPLY
    time = (np.arange(periods)[:, None] * period + offsets[None, :]).ravel()
    return time, np.tile(high, periods)


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def filter_record(tmp_path, numerator, denominator, gain=1.0, tone_mv=10.0, output_tone_mv=0.05, period=PERIOD,
                  swap=False, residue=0.0, sat=False):
    """A whole response record: reset, calibration, one pulse, its sampled response, then a supply tone.

    residue is what the network still holds when DONE rises, as a differential output that then decays through the
    filter's own poles."""
    periods = 400
    time, phi1 = clock_points(periods, period)
    index = np.floor(time / period + 1e-9).astype(int)
    phase = time - index * period
    rstn = np.where(time > 0.71e-6, SUPPLY, 0.0)
    release = int(np.ceil(0.71e-6 / period))
    done_cycle = release + 122
    done = np.where((index > done_cycle) | ((index == done_cycle) & (phase >= 1e-9)), SUPPLY, 0.0)
    pulse_cycle = done_cycle + 50
    # input moves in PHI2 (at 18 ns), so one PHI1 fall sees the pulse
    shifted = index - (phase < 18e-9)
    stimulus = np.where(shifted == pulse_cycle - 1, 0.4, 0.0)
    impulse = signal.lfilter(numerator, denominator, np.r_[1.0, np.zeros(periods)]) * gain
    # output value of cycle n is valid from 3 ns into PHI1; earlier it still shows the previous PHI2 value
    cycle_value = np.r_[np.zeros(pulse_cycle), 0.4 * impulse[:periods - pulse_cycle]]
    free = signal.lfilter(numerator, denominator, np.r_[1.0, np.zeros(periods)])
    cycle_value = cycle_value + residue / free.max() * np.r_[np.zeros(done_cycle), free[:periods - done_cycle]]
    current = cycle_value[index]
    previous = cycle_value[np.maximum(index - 1, 0)]
    output = np.where(phase >= 3e-9, current, previous)
    # the output shows other values in PHI2 and early in PHI1
    output = np.where(phase >= 14e-9, 0.37 * current - 0.01, output)
    output = np.where(phase < 3e-9, 0.37 * previous - 0.01, output)
    tone_start = (pulse_cycle + 130) * period
    tone = np.where(time > tone_start, tone_mv * 1e-3 * np.sin(2 * np.pi * 2e6 * (time - tone_start)), 0.0)
    output = output + np.where(time > tone_start, output_tone_mv * 1e-3 * np.sin(2 * np.pi * 2e6 * (time - tone_start)), 0.0)
    common = 0.7
    outp, outn = common + output / 2, common - output / 2
    if swap:
        outp, outn = outn, outp
    code = 37
    columns = {"time": time, "v(outp)": outp, "v(outn)": outn, "v(inp)": common + stimulus / 2,
               "v(inn)": common - stimulus / 2, "v(phi1)": phi1, "v(rstn)": rstn, "v(done)": done,
               "v(vdd)": SUPPLY + tone, "v(tone)": tone, "i(vsupply)": np.full_like(time, -0.5e-3)}
    for bit in range(6):
        columns[f"v(trim{bit})"] = np.full_like(time, SUPPLY * ((code >> bit) & 1))
    columns["v(sat)"] = np.where(done > 0, SUPPLY * sat, 0.0)
    return write(tmp_path / "response.txt", columns)


def expected(numerator, denominator, gain):
    frequencies = np.linspace(50e3, 20e6, 400001)
    _, h = signal.freqz(numerator, denominator, worN=frequencies, fs=1 / PERIOD)
    h = np.abs(h) * gain
    cutoff = frequencies[np.nonzero(h < h[0] / np.sqrt(2))[0][0]]
    _, stop = signal.freqz(numerator, denominator, worN=[6e6], fs=1 / PERIOD)
    return cutoff, 20 * np.log10(h[0]), 20 * np.log10(h[0] / (abs(stop[0]) * gain))


def figures(path, untrimmed=False):
    return dict(response.measure(records.read(path, response.COLUMNS), untrimmed))


@pytest.mark.parametrize("cutoff_hz, gain", [(1.0e6, 0.97), (0.8e6, 1.03)])
def test_response_known_filter(tmp_path, cutoff_hz, gain):
    print(f"butterworth at {cutoff_hz / 1e6} MHz, gain {gain}")
    numerator, denominator = signal.butter(2, cutoff_hz, fs=1 / PERIOD)
    found = figures(filter_record(tmp_path, numerator, denominator, gain))
    cutoff, passband, stopband = expected(numerator, denominator, gain)
    assert found["fc_mhz"] == pytest.approx(cutoff / 1e6, rel=2e-3)
    assert found["gain_50k_db"] == pytest.approx(passband, abs=0.01)
    assert found["att_6m_db"] == pytest.approx(stopband, abs=0.05)
    # edges 29 to 151 inclusive: the 123rd edge after the release raises DONE
    assert found["cal_cycles"] == 123
    assert found["idd_ma"] == pytest.approx(0.5, rel=1e-6)
    assert found["rejection_db"] == pytest.approx(20 * np.log10(10 / 0.05), abs=0.2)
    assert found["trim_code"] == 37
    assert found["sat"] == 0
    assert found["clock_mhz"] == pytest.approx(40.0, rel=1e-6)


def test_sat_after_done_is_read(tmp_path):
    print("SAT raised with DONE reads 1; the same record with SAT low reads 0")
    numerator, denominator = signal.butter(2, 1.0e6, fs=1 / PERIOD)
    assert figures(filter_record(tmp_path, numerator, denominator, sat=True))["sat"] == 1
    assert figures(filter_record(tmp_path, numerator, denominator, sat=False))["sat"] == 0


def test_overshoot_known_step(tmp_path):
    print("a Chebyshev biquad with 3 dB ripple, whose step overshoot is computed independently")
    numerator, denominator = signal.cheby1(2, 3.0, 1e6, fs=1 / PERIOD)
    step = np.cumsum(signal.lfilter(numerator, denominator, np.r_[1.0, np.zeros(119)]))
    wanted = (step.max() - step[-1]) / step[-1] * 100
    assert wanted > 5
    found = figures(filter_record(tmp_path, numerator, denominator, 1.0))
    assert found["overshoot_pct"] == pytest.approx(wanted, rel=1e-3)


def test_tail_is_continued():
    print("the first 80 samples of a slow biquad continued to 480 match its true response; a growing tail fails")
    numerator, denominator = signal.cheby1(2, 3.0, 0.7e6, fs=1 / PERIOD)
    true = signal.lfilter(numerator, denominator, np.r_[1.0, np.zeros(479)])
    assert abs(true[80]) > 1e-3 * np.max(np.abs(true))
    assert np.allclose(response.extend(true[:80]), true, atol=1e-9)
    with pytest.raises(records.RecordError, match="decay"):
        response.extend(1.05 ** np.arange(80) * np.cos(0.3 * np.arange(80)))


def test_untrimmed_error_sign(tmp_path):
    print("a filter at 0.9 MHz reads -10 % before trim; one at 1.1 MHz reads +10 %")
    for cutoff_hz, sign in ((0.9e6, -1), (1.1e6, 1)):
        numerator, denominator = signal.butter(2, cutoff_hz, fs=1 / PERIOD)
        found = figures(filter_record(tmp_path, numerator, denominator), untrimmed=True)
        assert found["fc_err_pct"] == pytest.approx(sign * 10, abs=0.2)
        assert "rejection_db" not in found


def test_record_without_tone(tmp_path):
    print("a record cut before the supply tone: the calibrated figures without the tone's, and a failure if asked for it")
    numerator, denominator = signal.butter(2, 1e6, fs=1 / PERIOD)
    path = filter_record(tmp_path, numerator, denominator, 0.97)
    record = records.read(path, response.COLUMNS)
    keep = record["time"] < (records.crossings(record["time"], record["v(done)"], 0.6, rising=True)[0] + 130 * PERIOD)
    cut = {name: values[keep] for name, values in record.items()}
    found = dict(response.measure(cut, tone=False))
    cutoff, passband, _ = expected(numerator, denominator, 0.97)
    assert found["fc_mhz"] == pytest.approx(cutoff / 1e6, rel=2e-3)
    assert found["gain_50k_db"] == pytest.approx(passband, abs=0.01)
    assert found["cal_cycles"] == 123
    assert "rejection_db" not in found
    with pytest.raises(records.RecordError, match="tone"):
        response.measure(cut)


def test_swapped_output_fails(tmp_path):
    print("outputs swapped: the step settles negative, which must fail")
    numerator, denominator = signal.butter(2, 1e6, fs=1 / PERIOD)
    with pytest.raises(records.RecordError, match="positive"):
        figures(filter_record(tmp_path, numerator, denominator, swap=True))


def test_sampling_edge_matters(tmp_path):
    print("samples taken at the rising edge read the previous phase's value and must not match")
    numerator, denominator = signal.butter(2, 1e6, fs=1 / PERIOD)
    path = filter_record(tmp_path, numerator, denominator)
    record = records.read(path, response.COLUMNS)
    rises = records.crossings(record["time"], record["v(phi1)"], 0.6, rising=True)
    falls, _ = records.clock_falls(record["time"], record["v(phi1)"], 1.2)
    difference = record["v(outp)"] - record["v(outn)"]
    assert not np.allclose(records.sample(record["time"], difference, rises[5:300]),
                           records.sample(record["time"], difference, falls[4:299]), atol=1e-4)


def test_wrong_clock_is_refused(tmp_path):
    print("a record clocked at 41.7 MHz is refused (review finding R6)")
    numerator, denominator = signal.butter(2, 1e6, fs=1 / PERIOD)
    path = filter_record(tmp_path, numerator, denominator, period=1 / 41.7e6)
    with pytest.raises(records.RecordError, match="41.7"):
        figures(path)


def test_missing_and_garbled_records(tmp_path):
    print("a missing file, a garbled line and a missing column each fail")
    with pytest.raises(records.RecordError, match="no record"):
        records.read(tmp_path / "absent.txt", response.COLUMNS)
    numerator, denominator = signal.butter(2, 1e6, fs=1 / PERIOD)
    path = filter_record(tmp_path, numerator, denominator)
    lines = path.read_text().split("\n")
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(records.RecordError, match="not numbers"):
        records.read(path, response.COLUMNS)
    path.write_text("time v(outp)\n0 1\n1e-9 1\n")
    with pytest.raises(records.RecordError, match="no column"):
        records.read(path, response.COLUMNS)
    assert response.main([str(tmp_path / "absent.txt")]) == 1


@pytest.mark.parametrize("residue", [0.2, -0.05])
def test_calibration_residue_is_removed(tmp_path, residue):
    print(f"{residue * 1e3:.0f} mV left from the calibration, decaying through the filter, reads as a clean record")
    numerator, denominator = signal.butter(2, 1e6, fs=1 / PERIOD)
    clean = figures(filter_record(tmp_path, numerator, denominator, 0.97))
    path = filter_record(tmp_path, numerator, denominator, 0.97, residue=residue)
    record = records.read(path, response.COLUMNS)
    falls, _ = records.clock_falls(record["time"], record["v(phi1)"], 1.2)
    output = records.sample(record["time"], record["v(outp)"] - record["v(outn)"], falls)
    done = records.crossings(record["time"], record["v(done)"], 0.6, rising=True)[0]
    before = output[(falls > done + 20 * PERIOD) & (falls < done + 49 * PERIOD)]
    assert np.ptp(before) > 10 * response.SETTLED * 0.4
    found = figures(path)
    for name in ("fc_mhz", "gain_50k_db", "att_6m_db", "overshoot_pct"):
        assert found[name] == pytest.approx(clean[name], rel=1e-4, abs=1e-4)


def test_unsettled_baseline_fails(tmp_path):
    print("an output that drifts before the pulse in a way the filter can't (a decay plus a steady tone) fails")
    numerator, denominator = signal.butter(2, 1e6, fs=1 / PERIOD)
    record = records.read(filter_record(tmp_path, numerator, denominator), response.COLUMNS)
    time = record["time"]
    record["v(outp)"] = record["v(outp)"] + 0.2 * np.exp(-time / 2e-6) + 2e-3 * np.sin(2 * np.pi * 0.3e6 * time)
    with pytest.raises(records.RecordError, match="still moves"):
        response.measure(record)


def test_no_pulse_fails(tmp_path):
    print("a record without the input pulse fails")
    numerator, denominator = signal.butter(2, 1e6, fs=1 / PERIOD)
    path = filter_record(tmp_path, numerator, denominator)
    record = records.read(path, response.COLUMNS)
    record["v(inp)"] = record["v(inn)"].copy()
    with pytest.raises(records.RecordError, match="pulse"):
        response.measure(record)


def thd_record(tmp_path, harmonics, periods=6, done_at=1e-6):
    count = round(periods / 200e3 / PERIOD)
    time, phi1 = clock_points(count)
    falls = np.arange(count) * PERIOD + 11.5e-9 + EDGE / 2
    value = sum(amplitude * np.sin(2 * np.pi * order * 200e3 * time + 0.3 * order) for order, amplitude in harmonics.items())
    columns = {"time": time, "v(outp)": 0.7 + value / 2, "v(outn)": 0.7 - value / 2, "v(phi1)": phi1,
               "v(vdd)": np.full_like(time, SUPPLY), "v(done)": np.where(time > done_at, SUPPLY, 0.0)}
    assert falls[-1] < time[-1]
    return write(tmp_path / "thd.txt", columns)


@pytest.mark.parametrize("second, third", [(2e-3, 0.5e-3), (0.5e-3, 2e-3)])
def test_thd_known_harmonics(tmp_path, second, third):
    print(f"harmonics {second * 1e3} mV and {third * 1e3} mV on 0.2 V")
    found = dict(thd.measure(records.read(thd_record(tmp_path, {1: 0.2, 2: second, 3: third}), thd.COLUMNS)))
    wanted = 20 * np.log10(np.hypot(second, third) / 0.2)
    assert found["thd_db"] == pytest.approx(wanted, abs=0.05)
    assert found["amplitude_mv"] == pytest.approx(200, rel=1e-2)


def test_thd_short_record_fails(tmp_path):
    print("a record shorter than one period fails")
    path = thd_record(tmp_path, {1: 0.2}, periods=0.75)
    with pytest.raises(records.RecordError, match="clock edges"):
        thd.measure(records.read(path, thd.COLUMNS))


def test_thd_needs_calibration_done(tmp_path):
    print("a record whose DONE is low in the analysed periods fails")
    path = thd_record(tmp_path, {1: 0.2}, done_at=27e-6)
    with pytest.raises(records.RecordError, match="not done"):
        thd.measure(records.read(path, thd.COLUMNS))
