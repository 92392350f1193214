"""measure/trim_range.py against sample logs with known spreads."""

import statistics

import pytest

from measure import trim_range


def write_corner(folder, corner, lows, highs, offsets, kcal=200.0, amp_offsets=None, zero_offsets=None):
    amp_offsets = amp_offsets if amp_offsets is not None else [0.0] * len(lows)
    zero_offsets = zero_offsets if zero_offsets is not None else [0.0] * len(lows)
    for index, (low, high, amp_offset, zero_offset) in enumerate(zip(lows, highs, amp_offsets, zero_offsets),
                                                                 start=1):
        log = folder / "amp_gain" / "spec" / "amp_gain" / f"{corner}_sample_{index}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"gain_code0 = 0.9\nrange_low_pct = {low}\nrange_high_pct = {high}\n"
                       f"gain_code32 = 0.97\nlsb_max_pct = 0.5\noffset_out_mv = {zero_offset}\n"
                       f"offset_vcal_mv = {amp_offset}\nfailed_analyses = 0\n")
    for index, offset in enumerate(offsets, start=1):
        log = folder / "latch_decide" / "spec" / "latch_decide" / f"{corner}_sample_{index}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"pol=0 threshold_mv = 1 kcal_mv = {kcal}\nwrong_decisions = 0\nfailed_steps = 0\n"
                       f"threshold_at_edge = 0\noffset_mv = {offset}\nkcal_mv = {kcal}\n")


def test_known_margins(tmp_path):
    # low -10 +-1 (sigma 1), high +12 +-0.5, offset sigma 2 mV against 200 mV: latch share 1 %
    write_corner(tmp_path, "ss_cold", [-11, -10, -9], [11.5, 12, 12.5], [-2, 0, 2])
    results, worst_low, worst_high = trim_range.evaluate(tmp_path, ["ss_cold"])
    r = results["ss_cold"]
    assert r["latch_sigma_pct"] == pytest.approx(1.0)
    # code 0: -(-10 + 4*1) - (4*1 + 2) = 0; code 63: (12 - 4*0.5) - 6 = 4
    assert r["margin_low_pct"] == pytest.approx(0.0, abs=1e-12)
    assert r["margin_high_pct"] == pytest.approx(4.0)
    assert worst_low == worst_high == "ss_cold"


def test_latch_share_scales_with_kcal(tmp_path):
    # a kcal twice as large halves the latch's share: a factor of 2 must show
    write_corner(tmp_path, "tt", [-11, -10, -9], [11.5, 12, 12.5], [-2, 0, 2], kcal=400.0)
    r = trim_range.evaluate(tmp_path, ["tt"])[0]["tt"]
    assert r["latch_sigma_pct"] == pytest.approx(0.5)
    assert r["margin_low_pct"] == pytest.approx(2.0)


@pytest.mark.parametrize("order", [["ss_cold", "ff_hot"], ["ff_hot", "ss_cold"]])
def test_worst_corner_in_both_orders(tmp_path, order):
    # ss_cold short at code 0, ff_hot short at code 63; the verdict must name each whatever the order
    write_corner(tmp_path, "ss_cold", [-7, -6, -5], [15, 15, 15], [-1, 0, 1])
    write_corner(tmp_path, "ff_hot", [-15, -15, -15], [6, 7, 8], [-1, 0, 1])
    results, worst_low, worst_high = trim_range.evaluate(tmp_path, order)
    assert worst_low == "ss_cold"
    assert worst_high == "ff_hot"
    assert results["ss_cold"]["margin_low_pct"] < results["ff_hot"]["margin_low_pct"]
    assert trim_range.main([str(tmp_path), "--corners", ",".join(order)]) == 1


def test_covered_exits_zero_and_sign_matters(tmp_path, capsys):
    write_corner(tmp_path, "ss_cold", [-14, -14.5, -15], [14, 14.5, 15], [-1, 0, 1])
    assert trim_range.main([str(tmp_path), "--corners", "ss_cold"]) == 0
    assert "trim_range: covered" in capsys.readouterr().out
    # the same figures with the signs swapped (code 0 above the target) must fail
    other = tmp_path / "swapped"
    write_corner(other, "ss_cold", [14, 14.5, 15], [-14, -14.5, -15], [-1, 0, 1])
    assert trim_range.main([str(other), "--corners", "ss_cold"]) == 1


def test_garbled_figure_fails(tmp_path):
    write_corner(tmp_path, "ss_cold", [-11, -10, -9], [11.5, 12, 12.5], [-2, 0, 2])
    log = tmp_path / "amp_gain" / "spec" / "amp_gain" / "ss_cold_sample_1" / "run.log"
    log.write_text(log.read_text().replace("range_low_pct = -11", "range_low_pct = -1l"))
    with pytest.raises(trim_range.RangeError):
        trim_range.evaluate(tmp_path, ["ss_cold"])
    assert trim_range.main([str(tmp_path), "--corners", "ss_cold"]) == 2


def test_missing_figure_or_folder_fails(tmp_path):
    write_corner(tmp_path, "ss_cold", [-11, -10, -9], [11.5, 12, 12.5], [-2, 0, 2])
    log = tmp_path / "latch_decide" / "spec" / "latch_decide" / "ss_cold_sample_2" / "run.log"
    log.write_text("offset_mv = 1\n")
    assert trim_range.main([str(tmp_path), "--corners", "ss_cold"]) == 2
    assert trim_range.main([str(tmp_path / "none"), "--corners", "ss_cold"]) == 2


def test_one_sample_is_no_spread(tmp_path):
    write_corner(tmp_path, "ss_cold", [-11], [11.5], [-2])
    with pytest.raises(trim_range.RangeError):
        trim_range.evaluate(tmp_path, ["ss_cold"])


def test_sigma_is_the_sample_deviation(tmp_path):
    lows = [-10.0, -9.0, -8.5, -7.0]
    write_corner(tmp_path, "ss_cold", lows, [12, 12, 12, 12], [0, 0, 1, 1])
    r = trim_range.evaluate(tmp_path, ["ss_cold"])[0]["ss_cold"]
    assert r["range_low_pct"][1] == pytest.approx(statistics.stdev(lows))
    assert r["range_low_pct"][2:] == (-10.0, -7.0)


def test_amplifier_offset_spread_adds_to_the_latch(tmp_path):
    # amplifier and latch each with sigma 2 mV against 200 mV: together 2*sqrt(2)/200 = 1.414 %
    write_corner(tmp_path, "ss_cold", [-11, -10, -9], [11.5, 12, 12.5], [-2, 0, 2], amp_offsets=[2, 0, -2])
    r = trim_range.evaluate(tmp_path, ["ss_cold"])[0]["ss_cold"]
    assert r["amp_sigma_pct"] == pytest.approx(1.0)
    assert r["offset_sigma_pct"] == pytest.approx(2 ** 0.5)
    assert r["margin_high_pct"] == pytest.approx(10.0 - 4 * 2 ** 0.5 - 2)


@pytest.mark.parametrize("shift", [10.0, -10.0])
def test_ten_millivolts_at_one_input_fails(tmp_path, shift):
    # 3.5 % left at each end with no amplifier offset; 10 mV in series with one input (about 9.7 mV at the
    # output, against 200 mV) takes 4.85 % of each end, and either sign must fail
    write_corner(tmp_path, "ss_cold", [-9, -9.5, -10], [9, 9.5, 10], [-1, 0, 1])
    r = trim_range.evaluate(tmp_path, ["ss_cold"])[0]["ss_cold"]
    assert r["margin_low_pct"] == pytest.approx(3.5)
    assert trim_range.main([str(tmp_path), "--corners", "ss_cold"]) == 0
    other = tmp_path / "shifted"
    write_corner(other, "ss_cold", [-9, -9.5, -10], [9, 9.5, 10], [-1, 0, 1],
                 amp_offsets=[shift * 0.97 + 0.1, shift * 0.97, shift * 0.97 - 0.1])
    r = trim_range.evaluate(other, ["ss_cold"])[0]["ss_cold"]
    assert r["offset_mean_pct"] == pytest.approx(4.85)
    assert trim_range.main([str(other), "--corners", "ss_cold"]) == 1


@pytest.mark.parametrize("bench, flag", [("latch_decide", "failed_steps"), ("latch_decide", "wrong_decisions"),
                                         ("latch_decide", "threshold_at_edge"), ("amp_gain", "failed_analyses")])
def test_a_flagged_sample_is_refused(tmp_path, bench, flag):
    write_corner(tmp_path, "ss_cold", [-14, -14.5, -15], [14, 14.5, 15], [-1, 0, 1])
    log = tmp_path / bench / "spec" / bench / "ss_cold_sample_3" / "run.log"
    log.write_text(log.read_text().replace(f"{flag} = 0", f"{flag} = 1"))
    with pytest.raises(trim_range.RangeError, match=flag):
        trim_range.evaluate(tmp_path, ["ss_cold"])
    assert trim_range.main([str(tmp_path), "--corners", "ss_cold"]) == 2


def test_the_offset_at_vcal_decides(tmp_path):
    # the pass sees the amplifier's offset at +-Vcal; the zero-input figure is printed, not taken
    write_corner(tmp_path, "ss_cold", [-9, -9.5, -10], [9, 9.5, 10], [-1, 0, 1], amp_offsets=[0, 0, 0],
                 zero_offsets=[9.8, 9.7, 9.6])
    r = trim_range.evaluate(tmp_path, ["ss_cold"])[0]["ss_cold"]
    assert r["offset_out_mv"][0] == pytest.approx(9.7)
    assert r["margin_low_pct"] == pytest.approx(3.5)
    other = tmp_path / "at_vcal"
    write_corner(other, "ss_cold", [-9, -9.5, -10], [9, 9.5, 10], [-1, 0, 1], amp_offsets=[9.8, 9.7, 9.6],
                 zero_offsets=[0, 0, 0])
    assert trim_range.main([str(other), "--corners", "ss_cold"]) == 1


def test_missing_offset_at_vcal_fails(tmp_path):
    write_corner(tmp_path, "ss_cold", [-11, -10, -9], [11.5, 12, 12.5], [-2, 0, 2])
    log = tmp_path / "amp_gain" / "spec" / "amp_gain" / "ss_cold_sample_1" / "run.log"
    log.write_text(log.read_text().replace("offset_vcal_mv", "offset_vcal"))
    assert trim_range.main([str(tmp_path), "--corners", "ss_cold"]) == 2
