# ----------------------------------------------------------------------------
# step_rule.py  sweep step rules against a fine reference
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import functools
import re
import time
from pathlib import Path

from vulpine import kit as kits
from vulpine.drivers import characterise, liberty, sweep as sweeps
from vulpine.sim import executor as executors
from vulpine.solver.measure import Thresholds

# Limit of the halving check: 0.1 ps or 0.1%, whichever is larger
LIMIT_PS    = 0.1
LIMIT_SHARE = 0.001

CHUNK = 50


@dataclasses.dataclass
class RuleBatch(sweeps.Batch):
    rule: str = "project"

    def steps(self):
        if self.rule == "project":
            return super().steps()
        if self.rule == "fixed 2 ps":
            return [min(max(self.setup.thresholds.ramp(point.slew) / 40, 0.1e-12), 2e-12) for point in self.points]
        share = int(self.rule.split("/")[1])
        return [stop / share for stop in self.stops]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def counted(batch):
    """Outcomes of one batch and the time points of each run, from the ngspice log."""
    started = time.monotonic()
    outcomes = sweeps.run_batch(batch)
    return outcomes, rows_of(batch.folder / "ngspice.log", len(batch.points)), time.monotonic() - started


def rows_of(log, runs):
    """Time points of each run that an ngspice log reports, one count a run."""
    rows = [int(found) for found in re.findall(r"No\. of Data Rows : (\d+)", Path(log).read_text())]
    if len(rows) != runs:
        raise SystemExit(f"{log}: {len(rows)} counts of time points for {runs} runs")
    return rows


def run_rule(name, rule, share, works, run_all, folder):
    """{(arc, point): figures} and the time points of every run, rerun longer where one ended early."""
    results, rows, seconds = {}, 0, 0.0
    cells = {work.cell.name: work for work in works}
    waiting = {(work.cell.name, arc): characterise.grid_points(work.slews, work.loads, arc.inputs)
               for work in works for arc in work.arcs}
    for attempt in range(sweeps.ATTEMPTS):
        batches, keys = [], []
        for (cell, arc), points in waiting.items():
            work = cells[cell]
            expected = work.expected[arc]
            for start in range(0, len(points), CHUNK):
                chunk = points[start:start + CHUNK]
                settle = None if rule == "fixed 2 ps" else expected
                stops = [work.setup.stop(point, attempt, settle and settle.at(point), arc.lead, arc.span) for point in chunk]
                where = folder / name / characterise._safe(arc.label) / f"a{attempt}-{start:03d}"
                batches.append(RuleBatch(work.setup, arc, where, chunk, stops, expected, share, rule=rule))
                keys.append((cell, arc))
        if not batches:
            break
        waiting = {}
        for key, batch, (outcomes, counts, spent) in zip(keys, batches, run_all(counted, batches, title=f"{name}, attempt {attempt}")):
            rows, seconds = rows + sum(counts), seconds + spent
            for point, figures in outcomes:
                if figures is None:
                    waiting.setdefault(key, []).append(point)
                else:
                    results[(batch.arc.label, point)] = figures
    if waiting:
        raise SystemExit(f"{name}: {sum(map(len, waiting.values()))} runs had not settled")
    return results, rows, seconds


def worst(results, reference):
    """(share of the limit, figure, arc, point, moved) furthest from the reference."""
    found = (0.0, None, None, None, 0.0)
    for key, figures in reference.items():
        # A disable run after the rough ones states its delay alone.
        for figure in ("delay", "transition"):
            if figure not in figures:
                continue
            moved = results[key][figure] - figures[figure]
            share = abs(moved) / max(LIMIT_PS * 1e-12, LIMIT_SHARE * abs(figures[figure]))
            if share > found[0]:
                found = (share, figure, key[0], key[1], moved)
    return found


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="sweep step rules against a fine reference on the kit's grid")
    parser.add_argument("--root", default=".")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()

    kit = kits.load()
    corner = kit.corner("tt")
    library = liberty.read(kit.liberty("tt"))
    works = [characterise.prepare(kit, corner, cell, arguments.root, library, Thresholds())
             for cell in arguments.cells or kit.sample["cells"]]
    folder = Path(arguments.root) / "build" / "bench" / "step_rule"
    rules = [("reference", "project", 0.125), ("project rule", "project", 1.0), ("halved", "project", 0.5),
             ("fixed 2 ps", "fixed 2 ps", 1.0), ("ngspice run/500", "own/500", 1.0),
             ("ngspice run/2000", "own/2000", 1.0), ("ngspice run/8000", "own/8000", 1.0)]

    with executors.Pool(executors.default_jobs()) as pool:
        run_all = functools.partial(executors.run_all, executor=pool)
        characterise.expect_figures(works, run_all)
        found = {name: run_rule(name, rule, share, works, run_all, folder) for name, rule, share in rules}

    reference = found["reference"][0]
    print(f"{'rule':18s} {'time points':>12s} {'batch seconds':>14s} {'worst':>7s}  where")
    for name, (results, rows, seconds) in found.items():
        share, figure, arc, point, moved = worst(results, reference)
        where = (f"{figure} {moved * 1e12:+.3f} ps, {arc} slew {point.slew * 1e12:.0f} ps load {point.load * 1e15:.1f} fF "
                 f"{'rise' if point.sense > 0 else 'fall'}") if figure else "-"
        print(f"{name:18s} {rows:12d} {seconds:14.1f} {share:6.2f}x  {where}")


if __name__ == "__main__":
    main()
