# ----------------------------------------------------------------------------
# characterise_cost.py  characterisation cost of two commits side by side
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import tarfile
import threading
import time
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "bench" / "cost"
CORNER = "tt"
POLL   = 0.5


# ----------------------------------------------------------------------------
# Trees
# ----------------------------------------------------------------------------
def tree(commit, name):
    """A copy of the commit's files under build/bench/cost/NAME, with the corner's extracted netlists."""
    target = FOLDER / name
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)
    archive = target / "tree.tar"
    done = subprocess.run(["git", "archive", "--format=tar", "-o", str(archive), commit], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"git archive {commit}: {done.stderr.strip()}")
    with tarfile.open(archive) as files:
        files.extractall(target, filter="data")
    archive.unlink()
    netlists = ROOT / "build" / "extracted" / CORNER
    copied = target / "build" / "extracted" / CORNER
    copied.mkdir(parents=True)
    for path in netlists.glob("*.spice"):
        shutil.copy(path, copied / path.name)
    return target


def sample_cells(folder):
    text = (folder / "vulpine" / "kit.toml").read_text()
    found = re.search(r"cells\s*=\s*\[([^\]]*)\]", text)
    if not found:
        raise SystemExit(f"{folder}/vulpine/kit.toml: no sample cells")
    return re.findall(r'"([^"]+)"', found[1])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def start(name, folder, cells, cores):
    environment = dict(os.environ, VULPINE_JOBS="2", PYTHONPATH=str(folder))
    command = ["taskset", "-c", cores, sys.executable, "-m", "vulpine", "--root", str(folder), "characterise",
               "--corner", CORNER, *cells]
    process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, start_new_session=True)

    # Progress lines, each under the run's name
    def echo():
        with open(folder / "characterise.log", "w") as log:
            for line in process.stdout:
                log.write(line)
                print(f"{name}: {line}", end="", flush=True)
    reader = threading.Thread(target=echo, daemon=True)
    reader.start()
    return process, reader


def finish(runs, started):
    """[(exit status, wall seconds, processor seconds)] of each run as it ends, its waited-for processes included."""
    found = {}
    while len(found) < len(runs):
        for process, _ in runs:
            if process.pid in found:
                continue
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                found[pid] = (os.waitstatus_to_exitcode(status), time.monotonic() - started,
                              usage.ru_utime + usage.ru_stime)
        time.sleep(POLL)
    for process, reader in runs:
        process.returncode = found[process.pid][0]
        reader.join()
    return [found[process.pid] for process, _ in runs]


def ngspice_runs(folder):
    decks = (folder / "build" / "runs" / CORNER).rglob("deck.sp")
    return sum(len(re.findall(r"^tran ", path.read_text(), re.M)) for path in decks)


def worst_centres(folder):
    report = json.loads((folder / "build" / "lib" / CORNER / "characterisation.json").read_text())
    return {cell: summary["worst"]["error"] / summary["worst"]["bound"] for cell, summary in report["cells"].items()}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="characterise the sample at tt with two commits side by side")
    parser.add_argument("before", help="commit before the repair")
    parser.add_argument("after", nargs="?", default="HEAD", help="commit of the repair")
    parser.add_argument("--cores", nargs=2, default=["0,1", "2,3"], help="processors of each run, as taskset takes them")
    arguments = parser.parse_args()

    if not (ROOT / "build" / "extracted" / CORNER).is_dir():
        raise SystemExit(f"build/extracted/{CORNER}: no extracted netlists; run make extract first")
    names = ("before", "after")
    folders = [tree(commit, name) for commit, name in zip((arguments.before, arguments.after), names)]
    cells = sample_cells(folders[0])

    # Both at once, two cores each
    started = time.monotonic()
    runs = [start(name, folder, cells, cores) for name, folder, cores in zip(names, folders, arguments.cores)]
    try:
        outcomes = finish(runs, started)
    except KeyboardInterrupt:
        for process, _ in runs:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGINT)
        print("characterise_cost: interrupted; the runs' folders under build/bench/cost are left as they stood",
              file=sys.stderr)
        return 130

    # Table
    rows = {}
    for name, commit, folder, (status, wall, processor) in zip(names, (arguments.before, arguments.after), folders,
                                                               outcomes):
        if status != 0:
            raise SystemExit(f"{name} ({commit}) exited with status {status}; see {folder}/characterise.log")
        rows[name] = {"commit": commit, "wall_s": wall, "processor_s": processor, "ngspice_runs": ngspice_runs(folder),
                      "worst_centre_share": worst_centres(folder)}
    print(f"{'':24s} {'before':>12s} {'after':>12s}")
    for key, unit in (("wall_s", "s"), ("processor_s", "s"), ("ngspice_runs", "")):
        print(f"{key:24s} {rows['before'][key]:>11.0f}{unit:1s} {rows['after'][key]:>11.0f}{unit:1s}")
    for cell in cells:
        print(f"{cell:24s} {rows['before']['worst_centre_share'][cell]:>12.2f} {rows['after']['worst_centre_share'][cell]:>12.2f}")
    print(f"speed-up in wall time {rows['before']['wall_s'] / rows['after']['wall_s']:.2f}")
    (FOLDER / "report.json").write_text(json.dumps(rows, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
