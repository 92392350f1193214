"""Noise estimate against densities and networks with known answers."""

from pathlib import Path

import numpy as np
import pytest

from measure import noise, records

CASES = Path(__file__).parent / "cases"


def write_density(path, frequency, density):
    lines = ["frequency onoise_spectrum"] + [f"{f:.9e} {d:.9e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_capacitors_from_netlist():
    print("six 1 pF capacitors read back from a netlist")
    caps = noise.capacitors((CASES / "net_unit_caps.spice").read_text())
    assert sorted(caps) == [f"c{index}" for index in range(1, 7)]
    for value in caps.values():
        assert value == pytest.approx(1e-12, rel=1e-5)


def test_ktc_known_value():
    print("kT/C of four events on 1, 3, 3 and 3 pF at 300 K, both halves")
    caps = {f"c{index}": 1e-12 for index in range(1, 7)}
    wanted = 2 * 1.380649e-23 * 300 * (1 / 1e-12 + 3 / 3e-12)
    assert noise.sampled_ktc(caps, 300) == pytest.approx(wanted, rel=1e-9)
    assert noise.sampled_ktc(caps, 300) == pytest.approx(1.6568e-8, rel=1e-3)


def test_white_density_in_band(tmp_path):
    print("10 nV/rtHz to 1 GHz: 316 uV in all, 70.7 uV in the 1 MHz band after sampling at 40 MHz")
    frequency = np.linspace(0, 1e9, 10001)
    path = write_density(tmp_path / "noise.txt", frequency, np.full_like(frequency, 10e-9))
    record = records.read(path, ["onoise_spectrum"], scale="frequency")
    caps = {f"c{index}": 1.0 for index in range(1, 7)}
    amplifier, switches, total = noise.estimate(record["frequency"], record["onoise_spectrum"], caps, 300)
    assert amplifier == pytest.approx(70.71e-6, rel=1e-3)
    assert switches < 1e-9
    assert total == pytest.approx(amplifier, rel=1e-6)


def test_bad_inputs_fail(tmp_path):
    print("a missing capacitor, a negative density and a missing record each fail")
    with pytest.raises(records.RecordError, match="no c6"):
        noise.capacitors((CASES / "net_unit_caps.spice").read_text().replace("xc6", "* xc6"))
    with pytest.raises(records.RecordError, match="below zero"):
        noise.integrated(np.array([0.0, 1.0]), np.array([1e-9, -1e-9]))
    assert noise.main([str(tmp_path / "absent.txt"), "--network", str(CASES / "net_unit_caps.spice")]) == 1
    path = write_density(tmp_path / "noise.txt", np.array([1.0, 2.0]), np.array([1e-9, 1e-9]))
    assert noise.main([str(path), "--network", str(tmp_path / "absent.spice")]) == 1
