# ----------------------------------------------------------------------------
# test_executor.py  job count, progress, errors and interrupts
# ----------------------------------------------------------------------------
import concurrent.futures
import os
import signal
import sys
import textwrap
import threading
import time

import pytest

from vulpine import VulpineError
from vulpine.__main__ import main
from vulpine.sim import executor

from conftest import interrupted, ngspice_under


# Job count
@pytest.mark.parametrize("text", ["0", "-1", "abc", "", "2.5"])
def test_bad_job_counts_fail_naming_the_variable_and_value(monkeypatch, text):
    monkeypatch.setenv("VULPINE_JOBS", text)
    with pytest.raises(VulpineError, match=f"VULPINE_JOBS={text!r}"):
        executor.default_jobs()


@pytest.mark.parametrize("text, jobs", [("1", 1), ("3", 3), ("12", 12)])
def test_good_job_counts_are_taken(monkeypatch, text, jobs):
    monkeypatch.setenv("VULPINE_JOBS", text)
    assert executor.default_jobs() == jobs


def test_job_count_defaults_to_the_usable_cores(monkeypatch):
    monkeypatch.delenv("VULPINE_JOBS", raising=False)
    assert executor.default_jobs() == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("text", ["0", "-1", "abc"])
def test_command_line_refuses_a_bad_job_count_before_any_work(monkeypatch, tmp_path, capsys, text):
    monkeypatch.setenv("VULPINE_JOBS", text)
    assert main(["--root", str(tmp_path), "sample"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert f"VULPINE_JOBS={text!r}" in error
    assert list(tmp_path.iterdir()) == []


# Progress
def test_progress_line_after_each_batch(capsys):
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        found = executor.run_all(lambda number: number * 2, [1, 2, 3], pool, "tt round 1", time.monotonic())
    assert found == [2, 4, 6]
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(",")[0] for line in lines] == [f"tt round 1: {done} of 3 batches done" for done in (1, 2, 3)]
    assert all(line.endswith(" s") for line in lines)


def test_no_progress_without_a_title(capsys):
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        executor.run_all(abs, [-1, -2], pool)
    assert capsys.readouterr().out == ""


# Errors
def test_an_error_cancels_the_batches_not_started():
    started = []

    def batch(number):
        started.append(number)
        if number == 0:
            raise VulpineError("batch 0 failed")
        return number

    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        with pytest.raises(VulpineError, match="batch 0 failed"):
            executor.run_all(batch, range(6), pool)
    assert started == [0]


def test_an_interrupt_names_what_was_left_unfinished():
    release, started = threading.Event(), []

    def batch(number):
        started.append(number)
        if number == 0:
            threading.Timer(0.2, signal.pthread_kill, (threading.main_thread().ident, signal.SIGINT)).start()
            release.wait(5)
        return number

    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        threading.Timer(1.0, release.set).start()
        with pytest.raises(executor.Interrupted, match="tt round 2: 0 of 4 batches done, the other 4 stopped or cancelled"):
            executor.run_all(batch, range(4), pool, "tt round 2")
    assert started == [0]


# Interrupt of a local pool
SCRIPT = textwrap.dedent('''
    import sys
    from pathlib import Path
    from vulpine.sim import executor, ngspice

    DECK = """* long rc
    v1 a 0 pwl(0 0 1n 1)
    r1 a b 1k
    c1 b 0 1p
    .control
    tran 1e-15 1u
    .endc
    .end
    """

    def batch(folder):
        return ngspice.run(folder, DECK)

    if __name__ == "__main__":
        root = Path(sys.argv[1])
        try:
            with executor.Pool(2) as pool:
                executor.run_all(batch, [root / f"b{number}" for number in range(5)], pool, "long")
        except executor.Interrupted as error:
            print(f"interrupted: {error}", file=sys.stderr)
            sys.exit(130)
''')


@pytest.mark.ngspice
def test_interrupt_ends_running_ngspice_and_cancels_the_rest(tmp_path):
    script = tmp_path / "long.py"
    script.write_text(SCRIPT)
    runs = tmp_path / "runs"

    code, output, error = interrupted([sys.executable, str(script), str(runs)], runs, lambda found: len(found) == 2)

    assert code == 130
    assert error.strip().splitlines() == ["interrupted: long: 0 of 5 batches done, the other 5 stopped or cancelled"]
    assert ngspice_under(runs) == []
    assert sorted(path.name for path in runs.iterdir()) == ["b0", "b1"]


# Interrupt of a step
@pytest.mark.parametrize("raised, message", [
    (KeyboardInterrupt(), "check at tt left unfinished; no report written"),
    (executor.Interrupted("round 2: 1 of 4 batches done"),
     "check at tt left unfinished (round 2: 1 of 4 batches done); no report written"),
], ids=["keyboard interrupt", "interrupted batches"])
def test_an_interrupted_step_names_itself_and_what_it_kept(raised, message):
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        with pytest.raises(executor.Interrupted) as caught:
            with executor.batches(pool, 0.0, "check at tt", "no report written"):
                raise raised
    assert str(caught.value) == message
