"""Tests of model/records.py's readers of the bench model's runs."""

import numpy as np
import pytest

from model import records


def fake_run(folder, corner, vdd, temp, code, fc, extra=""):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner} code={code}\n.lib x\n.temp {temp}\n.param vdd={vdd}\n")
    (folder / "command.log").write_text(f"g_code32 = 0.97\ncode = {code}\nfc_mhz = {fc}\n{extra}")
    (folder / "command.log.cmd").write_text("")


def drift_tree(root, skip=None, code_at=None):
    for corner, code, fc in (("tt", 32, 0.9965), ("ss_cold", 29, 1.0056), ("ff_hot", 36, 0.9861)):
        fake_run(root / "calibrated/spec/model" / corner, corner, 1.2, 27, code, fc)
        for vdd in records.SUPPLIES:
            for temp in records.TEMPERATURES:
                if skip == (corner, vdd, temp):
                    continue
                held = code + 1 if code_at == (corner, vdd, temp) else code
                fake_run(root / corner / "spec/model" / f"{corner}_{vdd}_{temp}", corner, vdd, temp, held,
                         fc * (1 + 0.01 * float(temp) / 85))


def test_drift_is_each_cutoff_against_the_calibrated_one(tmp_path):
    drift_tree(tmp_path)
    text = records.table(tmp_path)
    assert "| tt, 1.2 V, 27 C | 32 | 0.99650 |" in text
    assert "(+1.00 %)" in text and "(-0.47 %)" in text
    assert "largest drift at ss_cold: 1.00 %" in text


def test_a_missing_run_or_a_changed_code_fails(tmp_path):
    drift_tree(tmp_path / "a", skip=("ff_hot", "1.26", "-40"))
    with pytest.raises(records.RecordsError):
        records.table(tmp_path / "a")
    drift_tree(tmp_path / "b", code_at=("tt", "1.14", "85"))
    with pytest.raises(records.RecordsError):
        records.table(tmp_path / "b")


def test_a_log_without_its_cutoff_fails(tmp_path):
    folder = tmp_path / "run"
    fake_run(folder, "tt", 1.2, 27, 32, 0.99)
    (folder / "command.log").write_text("code = 32\n")
    with pytest.raises(records.RecordsError):
        records.read_run(folder)
    (folder / "command.log").write_text("code = 32\nfc_mhz = nan?\n")
    with pytest.raises(records.RecordsError):
        records.read_run(folder)


def test_thd_table_lists_every_amplitude_and_needs_every_corner(tmp_path):
    for corner in records.CORNERS:
        lines = "".join(f"thd_{a}mvpp_db = {-100 + a / 10}\n" for a in records.THD_AMPLITUDES)
        fake_run(tmp_path / "spec/model" / corner, corner, 1.2, 27, 32, 1.0, lines)
    text = records.thd_table(tmp_path)
    assert "| ss_cold | 32 | -90.0 dB | -80.0 dB | -60.0 dB | -40.0 dB | -20.0 dB |" in text
    (tmp_path / "spec/model/ff_hot/command.log").write_text("code = 36\nfc_mhz = 1\n")
    with pytest.raises(records.RecordsError):
        records.thd_table(tmp_path)


def test_parameters_are_read_and_a_short_gain_table_fails(tmp_path):
    (tmp_path / "model_params.txt").write_text("c1 = 3.1e-13\nk = 0.9697\n")
    np.savetxt(tmp_path / "model_gains.txt", np.c_[np.arange(64), np.ones((64, 3))])
    params, gains = records.read_params(tmp_path)
    assert params == {"c1": 3.1e-13, "k": 0.9697} and gains.shape == (64, 4)
    np.savetxt(tmp_path / "model_gains.txt", np.c_[np.arange(60), np.ones((60, 3))])
    with pytest.raises(records.RecordsError):
        records.read_params(tmp_path)
