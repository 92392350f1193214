"""In-band output noise: an estimate from .noise and kT/C."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.records import RecordError, default_record, print_figures, read

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 40.0e6
BAND_HZ = 1.0e6
MIM_F_PER_UM2 = 1.5e-15
NETWORK = Path(__file__).resolve().parent.parent / "spice" / "sieve_net.spice"
CAPACITOR = re.compile(r"^xc([1-6])\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$", re.I | re.M)


def capacitors(text):
    """C1 to C6 of one half of the network, in farads, from the cap_cmim lines."""
    found = {}
    for match in CAPACITOR.finditer(text):
        name = f"c{match[1]}"
        if name in found:
            raise RecordError(f"the network lists {name} twice")
        found[name] = MIM_F_PER_UM2 * float(match[2]) * float(match[3])
    missing = [f"c{index}" for index in range(1, 7) if f"c{index}" not in found]
    if missing:
        raise RecordError(f"the network has no {', '.join(missing)}")
    return found


def sampled_ktc(caps, kelvin):
    """Differential kT/C power of the four switch openings of a period, both halves."""
    events = [caps["c1"], caps["c2"] + caps["c3"] + caps["c6"], caps["c1"] + caps["c2"] + caps["c6"],
              caps["c3"] + caps["c4"] + caps["c5"]]
    return 2 * BOLTZMANN * kelvin * sum(1 / value for value in events)


def integrated(frequency, density):
    """Output noise power from a spectral density in V/sqrt(Hz)."""
    if np.any(density < 0):
        raise RecordError("a noise density below zero")
    return float(np.trapezoid(density ** 2, frequency))


def estimate(frequency, density, caps, kelvin):
    """Noise in 0 to BAND_HZ, taking both sources as white once sampled at CLOCK_HZ."""
    share = 2 * BAND_HZ / CLOCK_HZ
    amplifier = integrated(frequency, density) * share
    switches = sampled_ktc(caps, kelvin) * share
    return np.sqrt(amplifier), np.sqrt(switches), np.sqrt(amplifier + switches)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file of the output noise density (default: $SIGNOFF_DIR/noise.txt)")
    parser.add_argument("--network", default=str(NETWORK), help="the network netlist that holds C1 to C6")
    args = parser.parse_args(argv)
    path = default_record(args.record, "noise.txt")

    def figures():
        network = Path(args.network)
        if not network.is_file():
            raise RecordError(f"no network netlist {network}")
        kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
        record = read(path, ["onoise_spectrum"], scale="frequency")
        amplifier, switches, total = estimate(record["frequency"], record["onoise_spectrum"],
                                              capacitors(network.read_text()), kelvin)
        print("note: an estimate from .noise and kT/C, both taken as white after sampling; no periodic noise analysis")
        return [("amplifier_uvrms", amplifier * 1e6), ("ktc_uvrms", switches * 1e6), ("out_uvrms", total * 1e6)]

    return print_figures("noise", figures)


if __name__ == "__main__":
    sys.exit(main())
