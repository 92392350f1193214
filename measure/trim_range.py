"""Trim range against the corners and the mismatch (review cases R19 and R26).

Reads the run logs of `make amp-mismatch`: the amp_gain and latch_decide benches with the same fixed-seed samples
at each corner, one sign-off output folder per bench (FOLDER/amp_gain, FOLDER/latch_decide), with one run log a
sample (.../CORNER_sample_N/run.log) holding that sample's figures as `name = value` lines.

In calibration the latch compares G*Vcal plus the amplifier's output offset with k*Vcal plus the latch's own
offset, so each pass lands at k(1 -+ (offset_vcal_mv + offset_mv) / kcal_mv), where offset_vcal_mv is the even part
of the amplifier's output at +Vcal and -Vcal (amp_gain); the two POL passes average the offsets out, but each pass
must stay inside the range. At a corner, code 0 must reach below the target and code 63 above it
by
    4 sigma of the gain's mismatch (range_low_pct, range_high_pct over the samples)
  + the offsets' share: the amplifier's and the latch's mean offsets, each taken as a magnitude, plus 4 sigma of
    the two spreads together (separate draws, so their variances add), over kcal_mv
  + 2 % to spare,
the corner's own spread being in the samples' mean. A sample whose bench reports a failed analysis, a transient
that stopped early, a wrong decision or a threshold at the edge of its search is refused. The margins left at each
end are printed; the worst corner decides, and the script fails if either end falls short.
"""
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

SIGMAS = 4.0
SPARE_PCT = 2.0
GAIN_KEYS = ("range_low_pct", "range_high_pct", "gain_code32", "lsb_max_pct", "offset_out_mv", "offset_vcal_mv",
             "failed_analyses")
LATCH_KEYS = ("offset_mv", "kcal_mv", "failed_steps", "wrong_decisions", "threshold_at_edge")
FLAGS = ("failed_analyses", "failed_steps", "wrong_decisions", "threshold_at_edge")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RangeError(Exception):
    pass


def figures(log, keys):
    """The named figures of one run log; a missing or unreadable one is an error."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match and match.group(1) in keys:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RangeError(f"{log}: {match.group(1)} reads '{match.group(2)}', not a number") from None
            if value != value:
                raise RangeError(f"{log}: {match.group(1)} is NaN")
            found[match.group(1)] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise RangeError(f"{log}: no {', '.join(missing)}")
    return found


def samples(folder, corner, keys):
    """Figures of every sample's run log of one bench at one corner."""
    logs = sorted(Path(folder).glob(f"**/{corner}_sample_*/run.log"))
    if len(logs) < 2:
        raise RangeError(f"{folder}: {len(logs)} sample run logs at {corner}, a spread needs at least 2")
    rows = []
    for log in logs:
        row = figures(log, keys)
        raised = [f"{flag} = {row[flag]:g}" for flag in FLAGS if flag in row and row[flag] != 0]
        if raised:
            raise RangeError(f"{log}: the sample is refused ({', '.join(raised)})")
        rows.append(row)
    return rows


def spread(rows, key):
    values = [row[key] for row in rows]
    return statistics.fmean(values), statistics.stdev(values), min(values), max(values)


def corner_margins(gain_rows, latch_rows):
    low_mean, low_sigma, low_min, low_max = spread(gain_rows, "range_low_pct")
    high_mean, high_sigma, high_min, high_max = spread(gain_rows, "range_high_pct")
    amp_mean, amp_sigma, _, _ = spread(gain_rows, "offset_vcal_mv")
    zero_mean, zero_sigma, _, _ = spread(gain_rows, "offset_out_mv")
    latch_mean, latch_sigma, _, _ = spread(latch_rows, "offset_mv")
    kcal = statistics.fmean(row["kcal_mv"] for row in latch_rows)
    if kcal <= 0:
        raise RangeError(f"kcal_mv averages {kcal}, not a positive calibration step")
    offset_mean_pct = 100.0 * (abs(amp_mean) + abs(latch_mean)) / kcal
    offset_sigma_pct = 100.0 * math.hypot(amp_sigma, latch_sigma) / kcal
    need = offset_mean_pct + SIGMAS * offset_sigma_pct + SPARE_PCT
    return {
        "range_low_pct": (low_mean, low_sigma, low_min, low_max),
        "range_high_pct": (high_mean, high_sigma, high_min, high_max),
        "gain_code32": spread(gain_rows, "gain_code32"),
        "lsb_max_pct": spread(gain_rows, "lsb_max_pct"),
        "offset_mv": (latch_mean, latch_sigma),
        "offset_vcal_mv": (amp_mean, amp_sigma),
        "offset_out_mv": (zero_mean, zero_sigma),
        "kcal_mv": kcal,
        "latch_sigma_pct": 100.0 * latch_sigma / kcal,
        "amp_sigma_pct": 100.0 * amp_sigma / kcal,
        "offset_mean_pct": offset_mean_pct,
        "offset_sigma_pct": offset_sigma_pct,
        # code 0 must reach below -need even for a sample 4 sigma above the mean, code 63 above +need 4 sigma below
        "margin_low_pct": -(low_mean + SIGMAS * low_sigma) - need,
        "margin_high_pct": (high_mean - SIGMAS * high_sigma) - need,
    }


def evaluate(folder, corners):
    results = {}
    for corner in corners:
        gain_rows = samples(Path(folder) / "amp_gain", corner, GAIN_KEYS)
        latch_rows = samples(Path(folder) / "latch_decide", corner, LATCH_KEYS)
        results[corner] = corner_margins(gain_rows, latch_rows)
    worst_low = min(corners, key=lambda corner: results[corner]["margin_low_pct"])
    worst_high = min(corners, key=lambda corner: results[corner]["margin_high_pct"])
    return results, worst_low, worst_high


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("--corners", default="ss_cold,ff_hot")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        results, worst_low, worst_high = evaluate(args.folder, corners)
    except (RangeError, OSError) as error:
        print(f"trim_range: {error}", file=sys.stderr)
        return 2
    for corner in corners:
        r = results[corner]
        print(f"{corner}: code 0 {r['range_low_pct'][0]:+.3f} % (sigma {r['range_low_pct'][1]:.3f}, "
              f"{r['range_low_pct'][2]:+.3f} .. {r['range_low_pct'][3]:+.3f}), "
              f"code 63 {r['range_high_pct'][0]:+.3f} % (sigma {r['range_high_pct'][1]:.3f}, "
              f"{r['range_high_pct'][2]:+.3f} .. {r['range_high_pct'][3]:+.3f})")
        print(f"{corner}: G(32) {r['gain_code32'][0]:.5f} (sigma {r['gain_code32'][1]:.5f}), "
              f"largest LSB {r['lsb_max_pct'][3]:.3f} %")
        print(f"{corner}: amplifier output offset at zero input {r['offset_out_mv'][0]:+.3f} mV "
              f"(sigma {r['offset_out_mv'][1]:.3f}), at +-Vcal {r['offset_vcal_mv'][0]:+.3f} mV "
              f"(sigma {r['offset_vcal_mv'][1]:.3f})")
        print(f"{corner}: "
              f"latch offset {r['offset_mv'][0]:+.3f} mV (sigma {r['offset_mv'][1]:.3f}) against kcal "
              f"{r['kcal_mv']:.1f} mV: mean {r['offset_mean_pct']:.3f} %, sigma {r['offset_sigma_pct']:.3f} %")
        print(f"{corner}: margin_low_pct = {r['margin_low_pct']:.3f}  margin_high_pct = {r['margin_high_pct']:.3f}")
    low = results[worst_low]["margin_low_pct"]
    high = results[worst_high]["margin_high_pct"]
    print(f"trim_range.margin_low_pct = {low:.3f} ({worst_low})")
    print(f"trim_range.margin_high_pct = {high:.3f} ({worst_high})")
    if low < 0 or high < 0:
        print("trim_range: the range does not cover the corners, the offsets and 4 sigma of the mismatch with 2 % to "
              "spare")
        return 1
    print("trim_range: covered")
    return 0


if __name__ == "__main__":
    sys.exit(main())
