import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["typical", "slow_cold", "fast_hot"]


def garbled(tmp_path, old, new):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "values.csv").read_text().replace(old, new, 1))
    return path


def rows_of(values, name):
    return [row for row in values if row["row"] == name]


def test_good_values_are_read():
    print("reading a good values.csv")
    values = datasheet.read_values(CASES / "values.csv")
    assert len(values) == 10
    assert values[0] == {"row": "peaking_time", "where": "typical", "value": 1.2194, "unit": "us", "netlist": "schematic"}


def test_missing_values_fail(tmp_path):
    print("reading a values.csv that is not there")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("old, new, message", [
    ("1367.47", "13x7.47", "not a number"),
    ("noise,slow_cold,1287.1,e-,schematic", "noise,slow_cold,1287.1", "expected 5 fields"),
    ("row,where", "name,where", "header"),
    ("1434.2", "nan", "not finite"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    print(f"reading a values.csv with {new!r} in place of {old!r}")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(garbled(tmp_path, old, new))


def test_least_typical_greatest_in_both_orders():
    print("summarizing rows with their values in both orders")
    values = datasheet.read_values(CASES / "values.csv")
    peaking = {"min": 0.9, "max": 1.6}
    for order in (values, values[::-1]):
        summary = datasheet.summarize(rows_of(order, "peaking_time"), peaking, CORNERS)
        assert (summary["least"], summary["greatest"]) == (0.95, 1.53)
        # 1.2114 is nearer the lower limit than 1.2194 is to either
        assert summary["typical"] == 1.2114
        assert summary["corners"] == {"typical": 1.2114, "slow_cold": 1.53, "fast_hot": 0.95}
        noise = datasheet.summarize(rows_of(order, "noise"), {"max": 1500}, CORNERS)
        assert (noise["least"], noise["typical"], noise["greatest"]) == (1287.1, 1367.47, 1434.2)


def test_samples_are_grouped_by_corner():
    print("summarizing mismatch samples")
    values = datasheet.read_values(CASES / "values.csv")
    summary = datasheet.summarize(rows_of(values, "held_peak_error"), {"max": 3.0}, CORNERS)
    assert summary["corners"] == {"typical": 1.2337, "slow_cold": 1.71}
    assert (summary["least"], summary["typical"], summary["greatest"]) == (1.1266, 1.2337, 1.71)


def test_unknown_corner_fails():
    print("summarizing a row from a corner that is not configured")
    rows = [{"row": "noise", "where": "ss_low", "value": 1.0}]
    with pytest.raises(datasheet.DatasheetError, match="ss_low"):
        datasheet.summarize(rows, {"max": 1500}, CORNERS)


def test_model_record_is_read():
    print("reading a model record")
    record = datasheet.read_record(CASES / "records" / "enc_cdet.csv", datasheet.RECORDS["enc_cdet"])
    assert record["comments"][0].startswith("Made-up test input")
    assert record["rows"][0] == {"corner": "typical", "cdet_pf": 0.0, "enc_e": 300.0}


def test_missing_or_garbled_record_fails(tmp_path):
    print("reading a missing record and a garbled one")
    with pytest.raises(datasheet.DatasheetError, match="make records"):
        datasheet.read_record(tmp_path / "transfer.csv", datasheet.RECORDS["transfer"])
    path = tmp_path / "enc_cdet.csv"
    path.write_text("# test input\ncorner,cdet_pf,enc_e\ntypical,75,many\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_record(path, datasheet.RECORDS["enc_cdet"])


def test_held_peaks_need_every_energy(tmp_path):
    print("reading the held peaks of a linearity log")
    lines = [f"held_{energy}mev_mv = {8.0 * energy:.4f}" for energy in datasheet.ENERGIES_MEV]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert datasheet.read_held_peaks(tmp_path)[100] == 800.0
    (tmp_path / "run.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="held_100mev_mv"):
        datasheet.read_held_peaks(tmp_path)


def test_generated_section_is_replaced(tmp_path):
    print("rewriting a generated section and refusing a file without markers")
    begin = datasheet.MARKER.format(name="results", edge="begin")
    end = datasheet.MARKER.format(name="results", edge="end")
    path = tmp_path / "README.md"
    path.write_text(f"before\n{begin}\nold\n{end}\nafter\n")
    datasheet.replace_between(path, "results", ["new"])
    assert path.read_text() == f"before\n{begin}\nnew\n{end}\nafter\n"
    path.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.replace_between(path, "results", ["new"])


def test_sequencer_trace_shows_one_event(tmp_path):
    print("running the sequencer trace testbench under Icarus")
    trace = datasheet.sequencer_trace(tmp_path)
    phases = [(name, length) for name, _, length in datasheet.phases_of(trace["state"])]
    assert phases[1:-1] == [("open", 1), ("track", 48), ("open", 1), ("read", 40), ("open", 1), ("reset", 8)]
    assert phases[0][0] == phases[-1][0] == "idle"


def test_enc_line_is_read(tmp_path):
    print("reading the ENC line from a noise post.log, then a garbled and a missing one")
    path = tmp_path / "post.log"
    path.write_text("enc_e = 1300.00\nenc_zero_pf_e = 1008.30\nenc_slope_e_per_pf = 3.838\n")
    assert datasheet.read_enc_line(path) == (1008.3, 3.838)
    path.write_text("enc_e = 1300.00\nenc_zero_pf_e = oops\nenc_slope_e_per_pf = 3.838\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_enc_line(path)
    path.write_text("enc_e = 1300.00\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_enc_line(path)


def test_enc_line_rows_take_least_and_greatest():
    print("summarizing ENC lines given in both orders")
    lines = {"typical": (1008.0, 3.8), "slow_cold": (950.0, 3.5), "fast_hot": (1050.0, 4.1)}
    rows = datasheet.enc_line_table(lines, "signoff run signoff/epihold.toml", "schematic")
    assert "| 950 | 1008 | 1050 | e |" in rows[0]
    assert "| 3.50 | 3.80 | 4.10 | e/pF |" in rows[1]
    reversed_rows = datasheet.enc_line_table(dict(reversed(list(lines.items()))), "run", "schematic")
    assert rows[0].split("|")[2:5] == reversed_rows[0].split("|")[2:5]
    assert rows[1].split("|")[2:5] == reversed_rows[1].split("|")[2:5]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.enc_line_table({}, "run", "schematic")
