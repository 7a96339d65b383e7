import os

import numpy as np
import pytest

from romtau import post

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_levels(folder, cells, vbias=0.64, vtrim=0.5):
    names = ["vdd", "vbias", "cell1", "cell2", "cell3", "cell4", "vtrim"]
    values = [1.2, vbias] + list(cells) + [vtrim]
    (folder / "levels.txt").write_text(" ".join(names) + "\n" + " ".join(f"{v:.9e}" for v in values) + "\n")


def write_line(folder, h, f):
    rows = "\n".join(f"{x:.9e} {y.real:.9e} {y.imag:.9e}" for x, y in zip(f, h))
    (folder / "line_ac.txt").write_text("frequency h_re h_im\n" + rows + "\n")


def write_trim(folder, gains, used):
    for code, gain in enumerate(gains):
        (folder / f"trim_g{code}.txt").write_text(f"frequency gain_db\n1.75e9 {gain:.9e}\n")
    (folder / "trim_code.txt").write_text(f"yes trim_code\n1 {used:.9e}\n")


GAINS = [1.9, 1.2, 0.6, -0.1, -0.7, -1.3, -2.0, -2.6]


def figures(text):
    return {name.strip(): float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines()) if value}


F = np.logspace(7, 10, 601)


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_known_delay_and_level(folder, capsys):
    write_trim(folder, GAINS, 3)
    write_levels(folder, [0.641, 0.639, 0.650, 0.645])
    write_line(folder, 0.5 * np.exp(-2j * np.pi * F * 400e-12), F)
    assert post.main(["post", "delay"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["level_error_mv"] == pytest.approx(10.0, abs=1e-6)
    assert out["level_worst_cell"] == 3
    assert out["trim_code"] == 3
    assert out["delay_ps"] == pytest.approx(400.0, abs=0.5)
    assert out["line_gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert out["rms_error_ps"] == pytest.approx(0.0, abs=0.01)


def test_dead_line_keeps_its_level_but_gives_no_delay(folder, capsys):
    write_trim(folder, GAINS, 3)
    write_levels(folder, [0.59, 0.50, 0.10, 0.02])
    write_line(folder, -0.01 * np.exp(-2j * np.pi * F * 400e-12), F)
    assert post.main(["post", "delay"]) == 0
    captured = capsys.readouterr()
    out = figures(captured.out)
    assert out["level_error_mv"] == pytest.approx(620.0, abs=1e-6)
    assert "delay_ps" not in out and "flatness_db" not in out
    assert "no delay figures" in captured.err


def test_garbled_line_table_fails(folder):
    write_trim(folder, GAINS, 3)
    write_levels(folder, [0.641, 0.639, 0.650, 0.645])
    (folder / "line_ac.txt").write_text(open(f"{CASES}/wrdata_garbled.txt").read())
    assert post.main(["post", "delay"]) == 1


def test_missing_levels_fail(folder):
    write_trim(folder, GAINS, 3)
    write_line(folder, np.exp(-2j * np.pi * F * 400e-12), F)
    assert post.main(["post", "delay"]) == 1


def test_delay_at_a_code_other_than_the_trims_fails(folder):
    write_trim(folder, GAINS, 4)
    write_levels(folder, [0.641, 0.639, 0.650, 0.645])
    write_line(folder, 0.5 * np.exp(-2j * np.pi * F * 400e-12), F)
    assert post.main(["post", "delay"]) == 1


def test_trim_follows_the_gains_in_reverse_order(folder, capsys):
    write_trim(folder, GAINS[::-1], 4)
    write_levels(folder, [0.641, 0.639, 0.650, 0.645])
    write_line(folder, 0.5 * np.exp(-2j * np.pi * F * 400e-12), F)
    assert post.main(["post", "delay"]) == 0
    assert figures(capsys.readouterr().out)["trim_code"] == 4


def test_missing_trim_gain_fails(folder):
    write_trim(folder, GAINS, 3)
    (folder / "trim_g6.txt").unlink()
    write_levels(folder, [0.641, 0.639, 0.650, 0.645])
    write_line(folder, 0.5 * np.exp(-2j * np.pi * F * 400e-12), F)
    assert post.main(["post", "delay"]) == 1


def test_codes_at_a_code_other_than_the_trims_fails(folder, capsys):
    write_trim(folder, GAINS, 0)
    assert post.main(["post", "codes"]) == 1
    assert "gains choose 3" in capsys.readouterr().err


def write_supply(folder, delays):
    for volts, tau in delays.items():
        h = 0.9 * np.exp(-2j * np.pi * F_SUPPLY * tau)
        rows = "\n".join(f"{x:.9e} {y.real:.9e} {y.imag:.9e}" for x, y in zip(F_SUPPLY, h))
        (folder / f"supply_{volts:.2f}.txt").write_text("frequency h_re h_im\n" + rows + "\n")


F_SUPPLY = np.logspace(7, np.log10(3e9), 300)


def test_supply_prints_each_delay_and_the_change_from_1v2(folder, capsys):
    write_supply(folder, {1.08: 412e-12, 1.2: 400e-12, 1.32: 452e-12})
    assert post.main(["post", "supply"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["delay_108_ps"] == pytest.approx(412.0, abs=0.1)
    assert out["delay_132_ps"] == pytest.approx(452.0, abs=0.1)
    assert out["change_pct"] == pytest.approx(13.0, abs=0.05)
    assert out["worst_supply_v"] == pytest.approx(1.32)


def test_supply_with_a_missing_table_fails(folder):
    write_supply(folder, {1.08: 412e-12, 1.32: 452e-12})
    assert post.main(["post", "supply"]) == 1


def test_supply_with_a_garbled_table_fails(folder):
    write_supply(folder, {1.08: 412e-12, 1.2: 400e-12, 1.32: 452e-12})
    (folder / "supply_1.20.txt").write_text(open(f"{CASES}/wrdata_garbled.txt").read())
    assert post.main(["post", "supply"]) == 1


def write_admittance(folder, load_farad, cell_farad, f=1.75e9):
    w = 2 * np.pi * f
    (folder / "load_admittance.txt").write_text(
        "frequency y_load_re y_load_im y_cell_re y_cell_im\n"
        f"{f:.9e} 1e-5 {w * load_farad:.9e} 2e-5 {w * cell_farad:.9e}\n")


def test_load_lighter_than_a_cell_reads_negative(folder, capsys):
    write_admittance(folder, 81e-15, 94e-15)
    assert post.main(["post", "load"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["load_cin_ff"] == pytest.approx(81.0, abs=0.01)
    assert out["cell_cin_ff"] == pytest.approx(94.0, abs=0.01)
    assert out["cin_error_pct"] == pytest.approx(-13.83, abs=0.01)


def test_load_heavier_than_a_cell_reads_positive(folder, capsys):
    write_admittance(folder, 94e-15, 81e-15)
    assert post.main(["post", "load"]) == 0
    assert figures(capsys.readouterr().out)["cin_error_pct"] == pytest.approx(16.05, abs=0.01)


def test_load_at_another_frequency_fails(folder):
    write_admittance(folder, 94e-15, 81e-15, f=1.0e9)
    assert post.main(["post", "load"]) == 1


def test_load_with_a_missing_or_garbled_table_fails(folder):
    assert post.main(["post", "load"]) == 1
    (folder / "load_admittance.txt").write_text(open(f"{CASES}/wrdata_garbled.txt").read())
    assert post.main(["post", "load"]) == 1
