import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def test_number_keeps_four_significant_digits():
    assert datasheet.number(16.5783) == "16.58"
    assert datasheet.number(-0.07213) == "-0.07213"
    assert datasheet.number(1234.4) == "1234"
    assert datasheet.number(0.0) == "0"


def test_list_table_layout():
    text = datasheet.list_table("caption", ["a", "b"], [["1", "2"]], widths=[3, 4])
    assert text == (".. list-table:: caption\n   :header-rows: 1\n   :widths: 3 4\n\n"
                    "   * - a\n     - b\n   * - 1\n     - 2\n")


def harmonic_rows(corner, points):
    return [{"sweep": "amplitude", "corner": corner, "amplitude_vpp": str(amplitude), "hd3_dbc": str(hd3)}
            for amplitude, hd3 in points]


def test_swing_interpolates_in_db():
    rows = harmonic_rows("tt", [(0.5, -60.0), (1.0, -44.0), (1.5, -36.0)])
    rows += harmonic_rows("slow_hot_low_r", [(0.5, -30.0), (1.0, -20.0)])
    rows.append({"sweep": "frequency", "corner": "tt", "amplitude_vpp": "0.5", "hd3_dbc": "-20"})
    assert datasheet.swing(rows, "tt") == pytest.approx(1.25)
    assert datasheet.swing(rows, "tt", level=-50.0) == pytest.approx(0.5 + 0.5 * 10 / 16)


def test_swing_that_never_reaches_the_level_fails():
    rows = harmonic_rows("tt", [(0.5, -70.0), (1.0, -60.0)])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.swing(rows, "tt")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.swing(rows, "slow_hot")


def test_matching_takes_consecutive_seeds_as_two_sections():
    names = ("gain_5mhz_db", "phase_5mhz_deg", "gain_10mhz_db", "phase_10mhz_deg")
    values = np.array([1.0, 0.0, 3.0, 0.0, 5.0, 1.0, 7.0])
    result = datasheet.matching({name: values for name in names})
    expected = np.std([1.0, 3.0, 4.0], ddof=1)
    for name in names:
        assert result[name] == pytest.approx(expected)


def test_matching_needs_every_column():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.matching({"gain_5mhz_db": np.ones(4)})


def write_figures(root, bench, corner, text, name="run.log"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_characteristics_give_least_typical_and_greatest(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUN", tmp_path)
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    monkeypatch.setattr(datasheet, "CHARACTERISTICS", [
        ("Response", None),
        ("Pole frequency", "", "ac", "fp_mhz", "MHz"),
        ("Noise", "1 MHz", "model", "noise_1mhz_nv", "nV"),
    ])
    frequencies = dict(zip(datasheet.CORNERS, [16.58, 13.6, 14.0, 20.3, 19.4]))
    for corner, value in frequencies.items():
        write_figures(tmp_path, "ac", corner, f"note line\nfp_mhz = {value}\n", name="post.log")
        write_figures(tmp_path, "model", corner, f"noise_1mhz_nv = {100 + len(corner)}\n", name="command.log")
    rows = datasheet.characteristics()
    assert rows[0] == ["**Response**", "", "", "", "", ""]
    assert rows[1] == ["Pole frequency", "", "13.60", "16.58", "20.30", "MHz"]
    assert rows[2][2:5] == ["102.0", "102.0", "114.0"]


def test_characteristics_fail_on_a_missing_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUN", tmp_path)
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    monkeypatch.setattr(datasheet, "CHARACTERISTICS", [("Pole frequency", "", "ac", "fp_mhz", "MHz")])
    for corner in datasheet.CORNERS:
        write_figures(tmp_path, "ac", corner, "qp = 4.0\n" if corner == "slow_cold" else "fp_mhz = 16\n")
    with pytest.raises(datasheet.DatasheetError, match="fp_mhz at slow_cold"):
        datasheet.characteristics()


def test_characteristics_fail_on_a_corner_that_did_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUN", tmp_path)
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    monkeypatch.setattr(datasheet, "CHARACTERISTICS", [("Pole frequency", "", "ac", "fp_mhz", "MHz")])
    for corner in datasheet.CORNERS[:-1]:
        write_figures(tmp_path, "ac", corner, "fp_mhz = 16\n")
    with pytest.raises(datasheet.DatasheetError, match="holds no figures"):
        datasheet.characteristics()


def test_verification_reads_the_sign_off_table(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    table = tmp_path / "table.md"
    table.write_text("| about | limit | a | b | c | d | e | status |\n|---|---|---|---|---|---|---|---|\n"
                     "| Pole Q | 3.4 to 4.8 | 1 | 2 | 3 | 4 | 5 | met on the layout |\n"
                     "| Model pole Q | 3 % | 1 | 2 | 3 | 4 | 5 | met |\n")
    rows = datasheet.verification(table, lambda about: "model" if about.startswith("Model") else "extracted core")
    assert rows == [["Pole Q", "3.4 to 4.8", "extracted core", "met"], ["Model pole Q", "3 %", "model", "met"]]


def test_verification_refuses_a_short_line(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    table = tmp_path / "table.md"
    table.write_text("| about | limit |\n|---|---|\n| Pole Q | 3.4 to 4.8 |\n")
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.verification(table, lambda about: "extracted core")


def test_readme_block_is_replaced_and_the_rest_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{datasheet.README_START}\nold\n{datasheet.README_END}\nafter\n")
    datasheet.readme([["Pole Q", "", "3.6", "4.0", "4.4", ""]], "a run")
    text = readme.read_text()
    assert text.startswith("before\n") and text.endswith("\nafter\n")
    assert "old" not in text
    assert "| Pole Q |   | 3.6 | 4.0 | 4.4 |   |" in text


def test_readme_without_its_block_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "README.md").write_text("no block\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.readme([], "a run")


def test_missing_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.load_report(tmp_path / "run")


def test_changed_input_makes_the_run_stale(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("v1 a 0 1\n")
    recorded = datasheet.digest(deck)
    monkeypatch.setattr(datasheet, "COMMAND_SOURCES", [])
    monkeypatch.setattr(datasheet.subprocess, "run",
                        lambda *args, **kwargs: type("Done", (), {"returncode": 0, "stdout": "deck.sp\n"})())
    report = {"inputs": {"deck.sp": recorded}}
    assert datasheet.stale_inputs(report, deck.stat().st_mtime + 1) == []
    deck.write_text("v1 a 0 2\n")
    assert datasheet.stale_inputs(report, deck.stat().st_mtime + 1) == ["deck.sp"]
    assert datasheet.stale_inputs(report, deck.stat().st_mtime - 1) == ["deck.sp", "deck.sp"]
