import csv
import json

import numpy as np
import pytest

from withstanddac import seeds
from withstanddac.records import RecordError

LSB = 7.8125e-6


def write_run(folder, name, currents, seed):
    run = folder / "spec" / "linearity" / name
    run.mkdir(parents=True)
    if currents is not None:
        (run / "linearity.txt").write_text("v-sweep iout\n" + "".join(f"{code} {value:.12e}\n" for code, value in enumerate(currents)))
    (run / "model_parameters.json").write_text(json.dumps({"about": {"seed": seed}}))
    return run


def staircase(step_error=0.0, step=15):
    currents = 750e-6 + np.arange(256) * LSB
    currents[step + 1:] += step_error * LSB
    currents[255] -= step_error * LSB
    return currents


def read_rows(path):
    return list(csv.reader(line for line in path.read_text().splitlines() if not line.startswith("#")))


def test_each_seed_gets_its_worst_step_and_the_worst_steps_their_spread(tmp_path):
    errors = [-0.2, -0.3, -0.25]
    for sample, error in enumerate(errors, start=1):
        write_run(tmp_path, f"ss_cold_sample_{sample}", staircase(error), sample)
    rows = seeds.record(tmp_path / "seeds.csv", tmp_path / "steps.csv", tmp_path)
    table = read_rows(tmp_path / "seeds.csv")
    assert table[0] == ["corner", "sample", "seed", "dnl_lsb", "dnl_step", "inl_lsb", "inl_code", "result"]
    assert [row[2] for row in table[1:]] == ["1", "2", "3"]
    assert [row[4] for row in table[1:]] == ["15", "15", "15"]
    assert [float(row[3]) for row in table[1:]] == pytest.approx([0.2, 0.3, 0.25], abs=2e-3)
    assert {row[7] for row in table[1:]} == {"met"}
    steps = read_rows(tmp_path / "steps.csv")
    assert steps[1][:3] == ["ss_cold", "3", "15"]
    assert float(steps[1][3]) == pytest.approx(-0.25, abs=2e-3)
    assert float(steps[1][4]) == pytest.approx(0.05, abs=2e-3)


def test_worst_steps_in_both_orders():
    samples = np.zeros((4, 255))
    samples[:, 20] = [0.1, 0.1, 0.1, 0.1]
    samples[:, 200] = [0.0, 0.2, 0.0, 0.2]
    assert [step for step, _, _ in seeds.worst_steps(samples, 2)] == [200, 20]
    samples = samples[:, ::-1]
    assert [step for step, _, _ in seeds.worst_steps(samples, 2)] == [54, 234]


def test_a_seed_over_the_limit_and_a_failed_run_are_recorded(tmp_path):
    write_run(tmp_path, "tt_sample_1", staircase(-0.6), 1)
    write_run(tmp_path, "tt_sample_2", staircase(0.1), 2)
    write_run(tmp_path, "tt_sample_3", None, 3)
    write_run(tmp_path, "tt_sample_4", staircase(0.1)[:100], 4)
    rows = seeds.record(tmp_path / "seeds.csv", tmp_path / "steps.csv", tmp_path)
    results = [row[-1] for row in rows]
    assert results[0] == "over the limit: dnl"
    assert results[1] == "met"
    assert results[2].startswith("failed:") and "no such record" in results[2]
    assert results[3].startswith("failed:") and "100 codes" in results[3]
    assert read_rows(tmp_path / "steps.csv")[1][1] == "2"


def test_no_runs_fail(tmp_path):
    with pytest.raises(RecordError):
        seeds.record(tmp_path / "seeds.csv", tmp_path / "steps.csv", tmp_path)
