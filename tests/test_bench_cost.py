# ----------------------------------------------------------------------------
# test_bench_cost.py  characterisation cost benchmark counts and picks
# ----------------------------------------------------------------------------
import importlib.util
import json
import subprocess
import sys

import pytest

from conftest import ROOT

specification = importlib.util.spec_from_file_location("characterise_cost", ROOT / "bench" / "characterise_cost.py")
cost = importlib.util.module_from_spec(specification)
specification.loader.exec_module(cost)


# ngspice runs
def test_runs_are_counted_from_every_deck_below_the_corner(tmp_path):
    for folder, runs in (("inv/round1/a", 3), ("inv/round2/a", 1), ("pins/c00", 2)):
        (tmp_path / "build/runs/tt" / folder).mkdir(parents=True)
        (tmp_path / "build/runs/tt" / folder / "deck.sp").write_text(
            ".control\n" + "alter cload = 1e-15\ntran 1e-12 1e-9 0 1e-12\n" * runs + "* tran in a comment\n.endc\n")

    assert cost.ngspice_runs(tmp_path) == 6


# Worst centres
@pytest.mark.parametrize("order", [1, -1])
def test_worst_centre_is_the_share_of_each_cells_worst(tmp_path, order):
    cells = dict(list({"a": {"worst": {"error": 1e-12, "bound": 4e-12}},
                       "b": {"worst": {"error": 3e-12, "bound": 5e-12}}}.items())[::order])
    (tmp_path / "build/lib/tt").mkdir(parents=True)
    (tmp_path / "build/lib/tt/characterisation.json").write_text(json.dumps({"cells": cells}))

    assert cost.worst_centres(tmp_path) == pytest.approx({"a": 0.25, "b": 0.6}, rel=1e-12, abs=0)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cost.worst_centres(tmp_path)


# Sample cells
def test_sample_cells_come_from_the_commits_kit_table(tmp_path):
    (tmp_path / "vulpine").mkdir()
    (tmp_path / "vulpine/kit.toml").write_text('sample = { corners = ["tt"], cells = ["nokit_a",\n "nokit_b"] }\n')
    assert cost.sample_cells(tmp_path) == ["nokit_a", "nokit_b"]


def test_a_kit_table_without_sample_cells_fails(tmp_path):
    (tmp_path / "vulpine").mkdir()
    (tmp_path / "vulpine/kit.toml").write_text('name = "nokit"\n')
    with pytest.raises(SystemExit, match="no sample cells"):
        cost.sample_cells(tmp_path)


# Run times
def test_each_run_is_timed_to_its_own_end(tmp_path):
    runs = []
    for seconds in (2.0, 0.2):
        process = subprocess.Popen([sys.executable, "-c", f"import time; time.sleep({seconds})"], stdout=subprocess.PIPE,
                                   text=True)
        runs.append((process, type("Reader", (), {"join": lambda self: None})()))

    (slow_status, slow_wall, _), (fast_status, fast_wall, _) = cost.finish(runs, cost.time.monotonic())

    assert (slow_status, fast_status) == (0, 0)
    assert fast_wall < 1.0 < slow_wall
