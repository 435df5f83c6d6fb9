import pytest

from withstanddac import datasheet
from withstanddac.records import RecordError


def test_spread_takes_typical_at_tt_and_extremes_everywhere():
    values = [("tt sample 1", 0.2), ("tt sample 2", 0.4), ("ss_cold sample 1", 0.9), ("ff_hot sample 1", 0.1)]
    assert datasheet.spread(values) == pytest.approx((0.1, 0.3, 0.9))
    assert datasheet.spread(list(reversed(values))) == pytest.approx((0.1, 0.3, 0.9))


def test_spread_without_tt_has_no_typical():
    assert datasheet.spread([("ss_hot", 2.0), ("ss_cold", 3.0)]) == (2.0, None, 3.0)


def test_limit_text():
    assert datasheet.limit_text({"min": 1.9, "max": 2.1}) == "≥ 1.9, ≤ 2.1"
    assert datasheet.limit_text({"min": 55, "stretch": True}) == "≥ 55 (stretch)"


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndnl,tt sample 1,zero,LSB,schematic\n")
    with pytest.raises(RecordError, match="unreadable"):
        datasheet.read_values(path)


def test_empty_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndnl,tt sample 1,0.2,LSB,schematic\ninl,tt sample 1,,LSB,schematic\n")
    with pytest.raises(RecordError, match="unreadable"):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(RecordError, match="no such table"):
        datasheet.read_values(tmp_path / "values.csv")


def test_bench_log_figures(tmp_path):
    run = tmp_path / "linearity" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "command.log").write_text("linearity bench: note\nnoise_pa_rthz = 12.5\nsfdr_dbc = 61\n")
    assert datasheet.bench_figures(tmp_path, "linearity", "command.log") == {
        "tt sample 1": {"noise_pa_rthz": 12.5, "sfdr_dbc": 61.0}}


def test_bench_without_runs_fails(tmp_path):
    with pytest.raises(RecordError, match="no runs"):
        datasheet.bench_figures(tmp_path, "linearity", "command.log")


def test_dummies_record_reads_with_its_processes():
    text = datasheet.dummies_table()
    for process in ("tt", "ss", "ff"):
        assert f"     - {process}\n" in text
    assert "dummies shorted" in text and "as drawn" in text
