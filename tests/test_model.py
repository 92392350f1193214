"""Tests of the real-number model (model/sieve_model.sv) and of the bench that feeds it (model/model_bench.py)."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.response import cutoff, extend, pulse_response
from model import model_bench as bench

ROOT = Path(__file__).resolve().parent.parent
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")

# the architecture's ideal start (Architecture, Blocks: sieve_net), no parasitics, an ideal amplifier
IDEAL = {
    "c1": 0.33e-12, "c2": 0.15e-12, "c3": 0.33e-12, "c4": 1.0e-12, "c5": 0.05e-12, "c6": 2.5e-12,
    "cp1": 0.0, "cp2": 0.0, "cp3": 0.0, "cp4": 0.0, "cpo": 0.0,
    "cin_amp": 0.0, "cout_amp": 0.0, "rout_amp": 1e-3, "c_next": 0.5e-12,
    "k": 32 / 33, "tap": 1.0, "vos_latch": 0.0,
}


def gains_linear(at_k, step=0.005, offset=0.0):
    """G rising by `step` a code, equal to k where the code is at_k; the same chord gain; a fixed offset."""
    return [(code, 32 / 33 * (1 + step * (code - at_k)), 32 / 33 * (1 + step * (code - at_k)), offset)
            for code in range(64)]


def network(params, gain, inputs, offset=0.0):
    """The network's charge equations solved node by node: at each phase's end the floating node groups keep their
    charge, the closed switches make their nodes equal, and the output is G v4 plus the offset. Written apart from
    the model, as one linear system a phase, to check its closed forms."""
    cg = [params["c1"] + params["cp1"], params["c2"] + params["cp2"], params["c3"] + params["cp3"],
          params["c4"] + params["cp4"] + params["cin_amp"]]
    c6, c5 = params["c6"], params["c5"]
    # Maxwell matrix over v1, v2, v3, v4, vo
    cmat = np.diag(cg + [0.0])
    for node, coupling in ((1, c6), (3, c5)):
        cmat[node, node] += coupling
        cmat[4, 4] += coupling
        cmat[node, 4] -= coupling
        cmat[4, node] -= coupling
    v = np.zeros(5)
    out = []
    for vin in inputs:
        for phase in ("p2", "p1"):
            q = cmat @ v
            rows, rhs = [], []
            if phase == "p2":
                groups, fixed = [[0, 1], [2, 3]], []
            else:
                groups, fixed = [[1, 2], [3]], [(0, vin)]
            for group in groups:
                rows.append(cmat[group].sum(axis=0))
                rhs.append(q[group].sum())
                for a, b in zip(group, group[1:]):
                    row = np.zeros(5)
                    row[a], row[b] = 1, -1
                    rows.append(row)
                    rhs.append(0.0)
            for node, value in fixed:
                row = np.zeros(5)
                row[node] = 1
                rows.append(row)
                rhs.append(value)
            row = np.zeros(5)
            row[4], row[3] = 1, -gain
            rows.append(row)
            rhs.append(offset)
            v = np.linalg.solve(np.array(rows), np.array(rhs))
        out.append(v[4])
    return np.array(out)


def run(tmp_path, params, gains, override=None):
    return bench.run_model(tmp_path, params, gains, override)


@needs_icarus
def test_model_matches_the_charge_equations(tmp_path):
    params = dict(IDEAL, cp1=10e-15, cp2=20e-15, cp3=10e-15, cp4=30e-15, cin_amp=80e-15)
    table = run(tmp_path, params, gains_linear(31.7), override=32)
    done = np.nonzero(table[:, 6] > 0.5)[0][0]
    inputs, outputs = table[done:, 1], table[done:, 2]
    gain = 32 / 33 * (1 + 0.005 * (32 - 31.7))
    # the network keeps what reset left; start the independent solution from the same state by running it on the
    # model's inputs from a settled zero and comparing the pulse responses
    impulse, start = pulse_response(outputs, inputs)
    reference = network(params, gain, np.r_[np.zeros(40), 0.4, np.zeros(79)]) / 0.4
    assert np.max(np.abs(impulse - reference[40:120])) < 1e-9


def model_cutoff(tmp_path, params):
    table = run(tmp_path, params, gains_linear(32.0), override=32)
    done = np.nonzero(table[:, 6] > 0.5)[0][0]
    impulse, _ = pulse_response(table[done:, 2], table[done:, 1])
    impulse = extend(impulse)
    return impulse, cutoff(impulse, 25e-9)


@needs_icarus
def test_ideal_design_cuts_off_near_1_mhz_with_dc_gain_g(tmp_path):
    impulse, (frequency, gain_db, _) = model_cutoff(tmp_path, IDEAL)
    assert abs(np.sum(impulse) - 32 / 33) < 1e-3
    assert abs(gain_db - 20 * np.log10(32 / 33)) < 0.01
    assert 0.9e6 < frequency < 1.1e6
    # ratios set the cutoff: every capacitor twice as large leaves it; C1 and C3 (switched) twice as large raise it
    # by half, C4 (held) twice as large lowers it by nearly half
    scaled = dict(IDEAL, **{name: 2 * IDEAL[name] for name in ("c1", "c2", "c3", "c4", "c5", "c6")})
    assert abs(model_cutoff(tmp_path, scaled)[1][0] / frequency - 1) < 1e-6
    assert model_cutoff(tmp_path, dict(IDEAL, c1=0.66e-12, c3=0.66e-12))[1][0] > 1.4 * frequency
    assert model_cutoff(tmp_path, dict(IDEAL, c4=2.0e-12))[1][0] < 0.6 * frequency


@needs_icarus
@pytest.mark.parametrize("at_k, expected", [(20.3, 21), (43.6, 44)])
def test_search_finds_the_code_where_g_meets_k(tmp_path, at_k, expected):
    # each pass ends on the floor of where G meets k; the two floors, each taken as floor + 0.5, are averaged and
    # rounded up (rtl/sieve_cal.sv), so with no offset the code is the floor plus one
    table = run(tmp_path, IDEAL, gains_linear(at_k))
    done = np.nonzero(table[:, 6] > 0.5)[0][0]
    assert int(table[done, 3]) == expected
    assert int(table[done, 7]) == 0


@needs_icarus
@pytest.mark.parametrize("amp_offset, latch_offset", [(8e-3, 4e-3), (-8e-3, -4e-3), (8e-3, -16e-3)])
def test_two_passes_cancel_the_offsets(tmp_path, amp_offset, latch_offset):
    table = run(tmp_path, dict(IDEAL, vos_latch=latch_offset), gains_linear(30.4, offset=amp_offset))
    done = np.nonzero(table[:, 6] > 0.5)[0][0]
    assert abs(int(table[done, 3]) - 30.4) <= 1
    # pass A ran with the reference as it is: its last trial shows the offsets pulling it away from 30
    cal = table[:, 4] > 0.5
    pol = table[:, 5] > 0.5
    code_a = int(table[np.nonzero(cal & pol)[0][0] - 1, 3])
    assert abs(code_a - 30.4) > 2


@needs_icarus
def test_search_raises_sat_beyond_the_range(tmp_path):
    table = run(tmp_path, IDEAL, gains_linear(80.0))
    done = np.nonzero(table[:, 6] > 0.5)[0][0]
    assert int(table[done, 3]) == 63
    assert int(table[done, 7]) == 1


@needs_icarus
def test_missing_parameter_stops_the_model(tmp_path):
    params = dict(IDEAL)
    del params["c4"]
    with pytest.raises(bench.BenchError):
        run(tmp_path, params, gains_linear(32.0))


@needs_icarus
def test_short_gain_file_stops_the_model(tmp_path):
    with pytest.raises(bench.BenchError):
        run(tmp_path, IDEAL, gains_linear(32.0)[:40])


def test_figures_are_read_and_a_blank_one_fails():
    found = bench.figures("noise\ngain_3 = 0.97\nrout_amp = 720.1\n", "deck")
    assert found == {"gain_3": 0.97, "rout_amp": 720.1}
    with pytest.raises(bench.BenchError):
        bench.figures("rout_amp = \n", "deck")
    with pytest.raises(bench.BenchError):
        bench.figures("rout_amp = nan\n", "deck")
    with pytest.raises(bench.BenchError):
        bench.require({"a": 1.0}, ["a", "b"], "deck")


def test_mim_sizes_of_the_network(tmp_path):
    sizes = bench.mim_sizes(ROOT / "spice/sieve_net.spice")
    assert sorted(sizes) == [1, 2, 3, 4, 5, 6]
    assert sizes[6][0] > sizes[4][0] > sizes[1][0] > sizes[2][0] > sizes[5][0]
    text = (ROOT / "spice/sieve_net.spice").read_text()
    garbled = tmp_path / "net.spice"
    garbled.write_text(text.replace("xc3 N3 VSS cap_cmim", "xc3 N3 VSS cap_other"))
    with pytest.raises(bench.BenchError):
        bench.mim_sizes(garbled)
    garbled.write_text(text + "\nxc1 N1 VSS cap_cmim w=1u l=1u\n")
    with pytest.raises(bench.BenchError):
        bench.mim_sizes(garbled)


def test_model_record_must_be_whole(tmp_path):
    record = tmp_path / "record.txt"
    with pytest.raises(bench.BenchError):
        bench.read_model_record(record)
    record.write_text("1.0 0 0.1 32 1 0 0 0\n2.0 0 0.1 32 1 0\n")
    with pytest.raises(bench.BenchError):
        bench.read_model_record(record)
    record.write_text("1.0 0 0.1 32 1 0 0 0\n2.0 0 0.1 32 1 0 0 0\n")
    with pytest.raises(bench.BenchError):
        bench.model_figures(bench.read_model_record(record))


def test_deck_expansion_leaves_the_leaves_to_the_netlist():
    cells = {"sieve_tg", "sieve_amp_trim", "sieve_bias", "sieve_clk", "sieve_ref", "sieve_latch"}
    text = bench.expand(ROOT / "benches/model_check.sp", cells)
    assert ".subckt sieve_net_half" in text
    assert "$ROOT" not in text and str(ROOT / "build/rtl/sieve_cal.vvp") in text
    assert not any(line.lower().startswith(".include") for line in text.splitlines())
    with pytest.raises(bench.BenchError):
        bench.expand(ROOT / "benches/model_check.sp", cells - {"sieve_latch"})


def test_spline_follows_a_cubic_and_refuses_uneven_steps():
    inputs = np.linspace(-0.5, 0.5, 81)
    outputs = 0.97 * inputs - 0.3 * inputs ** 3
    first, step, segments = bench.spline(inputs, outputs)
    assert first == -0.5 and abs(step - 0.0125) < 1e-12 and len(segments) == 80
    # inside a step the cubic meets the function to far below a microvolt (a natural spline's ends aside)
    c0, c1, c2, c3 = segments[40]
    t = 0.006
    assert abs(c0 + c1 * t + c2 * t ** 2 + c3 * t ** 3 - (0.97 * t - 0.3 * t ** 3)) < 1e-9
    with pytest.raises(bench.BenchError):
        bench.spline(np.r_[inputs[:40], inputs[41:]], np.r_[outputs[:40], outputs[41:]])
    with pytest.raises(bench.BenchError):
        bench.spline(inputs[::-1], outputs[::-1])


def write_curve(path, gain, cubic=0.0):
    inputs = np.linspace(-0.5, 0.5, 81)
    first, step, segments = bench.spline(inputs, gain * inputs + cubic * inputs ** 3)
    path.write_text(f"{len(segments)} {first:.9g} {step:.9g}\n"
                    + "".join(" ".join(f"{c:.12g}" for c in segment) + "\n" for segment in segments))


def sine_thd(table, periods=4):
    from measure.thd import distortion
    return distortion(table[-800:, 2], periods)


@needs_icarus
def test_the_curve_distorts_by_its_cubic(tmp_path):
    gains = gains_linear(32.0)
    gain = gains[32][1]
    straight, bent = tmp_path / "straight.txt", tmp_path / "bent.txt"
    write_curve(straight, gain)
    write_curve(bent, gain, cubic=-0.3)
    clean = sine_thd(bench.run_model(tmp_path, IDEAL, gains, override=32,
                                     extra=[f"+curve={straight}", "+sine=0.2"], name="straight"))
    distorted = sine_thd(bench.run_model(tmp_path, IDEAL, gains, override=32,
                                         extra=[f"+curve={bent}", "+sine=0.2"], name="bent"))
    assert clean[0] < -100
    # a cubic of -0.3 with 0.2 V peak at the amplifier: HD3 of 0.3 * 0.2^2 / 4 / 0.194, -50 dB at the amplifier
    # alone; the filter's loop raises its harmonics near the cutoff by a few dB
    assert -51 < distorted[0] < -42
    # twice the amplitude, four times the third harmonic: 12 dB more
    louder = sine_thd(bench.run_model(tmp_path, IDEAL, gains, override=32,
                                      extra=[f"+curve={bent}", "+sine=0.4"], name="louder"))
    assert 10 < louder[0] - distorted[0] < 14
    assert 1.9 < louder[1] / distorted[1] < 2.0   # the cubic compresses the larger a little


@needs_icarus
def test_a_curve_file_that_ends_early_stops_the_model(tmp_path):
    curve = tmp_path / "curve.txt"
    write_curve(curve, 0.97)
    curve.write_text("\n".join(curve.read_text().splitlines()[:30]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.run_model(tmp_path, IDEAL, gains_linear(32.0), override=32, extra=[f"+curve={curve}", "+sine=0.2"])
