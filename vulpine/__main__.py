# ----------------------------------------------------------------------------
# __main__.py  command line of the flow's steps
# ----------------------------------------------------------------------------
import argparse
import sys
import time
from pathlib import Path

from . import VulpineError, kit as kits
from .drivers import characterise, dcalc, mapping
from .extract import cells, lines, wires
from .fit import wires as fitted
from .sim import admittance
from .kit import netlist_path
from .sim import executor as executors


def _extract(kit, corners, names, root):
    for corner in corners:
        for name in names:
            started = time.monotonic()
            try:
                path = cells.extract(kit, corner, name, root)
            except KeyboardInterrupt:
                raise executors.Interrupted(f"extraction of {name} at {corner} left unfinished; its netlist "
                                            f"{netlist_path(corner, name, root)} is replaced whole or not at all") from None
            print(f"extracted {name} at {corner}: {path} ({time.monotonic() - started:.1f} s)")


def _characterise(kit, corners, names, root):
    for corner in corners:
        started = time.monotonic()
        report = characterise.characterise(kit, corner, names, root)
        for name in report["rebuilt"]:
            summary, worst = report["cells"][name], report["cells"][name]["worst"]
            verdict = "meets" if summary["meets_bound"] else "misses"
            sizes = sorted({(entry["slews"], entry["loads"]) for entry in summary["indexes"].values()},
                           key=lambda size: size[0] * size[1])
            spread = " to ".join(dict.fromkeys(f"{slews} by {loads}" for slews, loads in (sizes[0], sizes[-1])))
            count = len(summary["indexes"])
            print(f"{name} at {corner}: {count} {'index' if count == 1 else 'indexes'} of {spread} slews by loads, worst centre "
                  f"{worst['table']} {worst['error'] * 1e12:.3g} ps of {worst['bound'] * 1e12:.3g} ps allowed, {verdict} the bound")
        for name, state in report["kept"].items():
            print(f"{name} at {corner}: kept from the earlier library ({state})")
        for name in report["left_out"]:
            if name not in report["rebuilt"]:
                print(f"{name} at {corner}: still left out, it missed the bound in an earlier run")
        print(f"wrote {report['liberty']} with {len(report['library_cells'])} cells, {len(report['rebuilt'])} run now "
              f"and {len(report['kept'])} kept ({time.monotonic() - started:.0f} s)")


def _sets(names):
    known = {line_set.name: line_set for line_set in lines.read_sets()}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise VulpineError(f"{lines.TABLE}: no line set named {', '.join(unknown)}")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise VulpineError(f"line set {', '.join(twice)} named twice")
    return [known[name] for name in names] if names else list(known.values())


def _lines(kit, corners, names, liberty, root, rows, checks_only):
    sets = _sets(names)
    try:
        reports, problems, listing = wires.run(kit, corners, sets, liberty, root, checks_only=checks_only)
    except (executors.Interrupted, KeyboardInterrupt) as error:
        where = f" ({error})" if isinstance(error, executors.Interrupted) else ""
        raise executors.Interrupted(f"lines left unfinished{where}; each file that it wrote is whole, and the "
                                    f"report of a corner not reached keeps its earlier figures") from None
    for corner, report in reports.items():
        misses = sum(item["verdict"] == "misses" for item in report["items"])
        written = "checks only" if checks_only else (f"ladders of K {report['sections']}, {len(report['spef'])} "
                                                      f"SPEF figures matched in OpenSTA")
        print(f"lines at {corner}: {written}, {len(report['items'])} check items of which {misses} miss")
        for kind, key in report["worst"].items():
            item = next(entry for entry in report["items"] if entry["key"] == key)
            print(f"lines at {corner}: worst {kind} item {key}, {item['error']:+.2%} against {item['tolerance']:.2%}")
    if rows:
        print("\n".join(listing))
    for problem in problems:
        print(f"vulpine: lines: {problem}", file=sys.stderr)
    return 1 if problems else 0


def _sweep(kit, corners, names, root):
    try:
        found = admittance.run(kit, corners, _sets(names), root)
    except (executors.Interrupted, KeyboardInterrupt) as error:
        where = f" ({error})" if isinstance(error, executors.Interrupted) else ""
        raise executors.Interrupted(f"sweep left unfinished{where}; each samples file that it wrote is whole") from None
    for corner in corners:
        count = sum(name.endswith(f"/{corner}") for name in found)
        print(f"sweep at {corner}: {count} nets at {admittance.FREQUENCIES.size} grid and "
              f"{admittance.UNSEEN_COUNT} unseen frequencies, samples in {admittance.folder(corner, root)}")
    return 0


def _fit(corners, names, root, rows):
    try:
        reports, problems, listing = fitted.run(corners, _sets(names), root)
    except (executors.Interrupted, KeyboardInterrupt) as error:
        where = f" ({error})" if isinstance(error, executors.Interrupted) else ""
        raise executors.Interrupted(f"fit left unfinished{where}; each model and report that it wrote is whole, "
                                    f"and the report of a corner not reached keeps its earlier figures") from None
    for corner, report in reports.items():
        mine = [entry for entry in report["nets"] if entry["net"] in report["last_run"]]
        misses = [entry["net"] for entry in mine if entry["verdict"] == "misses"]
        converged = [entry for entry in mine if entry["order"] is not None]
        line = (f"fit at {corner}: {len(mine)} nets, {len(misses)} miss the target of {report['target']:.1%} on the "
                f"unseen frequencies")
        if converged:
            worst = max(converged, key=lambda entry: entry["error"])
            line += (f"; orders {min(entry['order'] for entry in converged)} to "
                     f"{max(entry['order'] for entry in converged)}, "
                     f"worst {worst['net']} at order {worst['order']}, unseen error {worst['error']:.3e} on "
                     f"{worst['element']} (held-out {worst['max']:.3e}, fitted points {worst['fitted_max']:.3e})")
        print(line)
    if rows:
        print("\n".join(listing))
    for problem in problems:
        print(f"vulpine: fit: {problem}", file=sys.stderr)
    return 1 if problems else 0


def _passivity(corners, names, root):
    """Checks every written model again and prints the figures that signoff's passivity rows judge.

    The largest singular value is printed to twelve decimals, the check's
    rounding tolerance, because the common mode of every floating line
    touches 1 at DC within rounding.
    """
    found = fitted.written(corners, _sets(names), root)
    checked = [(net, check, common_mode) for net, check, common_mode, _ in found if check is not None]
    for net, check, common_mode, note in found:
        if check is None:
            print(f"{net:<22} {note}")
            continue
        print(f"{net:<22} {note}, largest singular value 1 {check.largest - 1:+.3e} at {check.frequency:.4g} Hz, "
              f"{len(check.hamiltonian)} bands, common-mode conductance at DC {common_mode:.3e} S")
    if not checked:
        raise VulpineError("no written model to check")
    print(f"nets = {len(checked)}")
    print(f"sigma_max = {max(check.largest for _, check, _ in checked):.12f}")
    print(f"common_mode = {max(common_mode for _, _, common_mode in checked) * 1e15:.6g}")
    return 0 if all(check.passive for _, check, _ in checked) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vulpine", description="crosstalk models for sky130_fd_sc_hd cells")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--root", default=".", help="project folder that holds build/")
    steps = parser.add_subparsers(dest="step", required=True)
    for step in ("extract", "characterise", "dcalc"):
        command = steps.add_parser(step)
        command.add_argument("--corner", action="append", help="corner name (repeatable)")
        command.add_argument("cells", nargs="*")
    steps.add_parser("sample", help="extract and characterise the embedded default sample")
    command = steps.add_parser("map", help="map a small design onto each corner's Liberty through Yosys and OpenSTA")
    command.add_argument("--corner", action="append", help="corner name (repeatable)")
    command = steps.add_parser("lines", help="draw, extract, check and write the line sets")
    command.add_argument("--corner", action="append", help="corner name (repeatable)")
    command.add_argument("--liberty", default="build/lib/tt/vulpine_hd.lib", help="Liberty that links the SPEF check")
    command.add_argument("--rows", action="store_true", help="print the pending rows of the capacitance misses")
    command.add_argument("--checks-only", action="store_true", help="draw, extract and check, without ladders and SPEF")
    command.add_argument("sets", nargs="*")
    command = steps.add_parser("sweep", help="sweep the port admittance of the line sets in ngspice")
    command.add_argument("--corner", action="append", help="corner name (repeatable)")
    command.add_argument("sets", nargs="*")
    command = steps.add_parser("fit", help="fit the swept line sets by Vector Fitting")
    command.add_argument("--corner", action="append", help="corner name (repeatable)")
    command.add_argument("--rows", action="store_true", help="print the pending rows of the nets that miss")
    command.add_argument("sets", nargs="*")
    command = steps.add_parser("passivity", help="check every written wire model's passivity again")
    command.add_argument("--corner", action="append", help="corner name (repeatable)")
    command.add_argument("sets", nargs="*")
    arguments = parser.parse_args(argv)

    try:
        executors.default_jobs()
        kit = kits.load(arguments.kit)
        if arguments.step in ("sweep", "fit", "passivity"):
            corners = arguments.corner or list(kit.corners)
            for corner in corners:
                kit.corner(corner)
            if arguments.step == "sweep":
                return _sweep(kit, corners, arguments.sets, arguments.root)
            if arguments.step == "passivity":
                return _passivity(corners, arguments.sets, arguments.root)
            return _fit(corners, arguments.sets, arguments.root, arguments.rows)
        if arguments.step == "map":
            corners = arguments.corner or kit.sample["corners"]
            for corner in corners:
                kit.corner(corner)
            return mapping.main(kit, corners, arguments.root)
        if arguments.step == "lines":
            corners = arguments.corner or list(kit.corners)
            for corner in corners:
                kit.corner(corner)
            return _lines(kit, corners, arguments.sets, Path(arguments.root) / arguments.liberty, arguments.root,
                          arguments.rows, arguments.checks_only)
        if arguments.step == "sample":
            corners, names = kit.sample["corners"], kit.sample["cells"]
        elif arguments.step == "dcalc":
            # Without cells the check takes those whose outputs state a capacitance.
            corners, names = arguments.corner or kit.sample["corners"], arguments.cells
        else:
            corners, names = arguments.corner or kit.sample["corners"], arguments.cells or kit.sample["cells"]
        for name in names:
            kit.cell(name)
        for corner in corners:
            kit.corner(corner)
        if arguments.step in ("extract", "sample"):
            _extract(kit, corners, names, arguments.root)
        if arguments.step in ("characterise", "sample"):
            _characterise(kit, corners, names, arguments.root)
        if arguments.step == "dcalc":
            return dcalc.main(kit, corners, names, arguments.root)
    except executors.Interrupted as error:
        print(f"vulpine: interrupted: {error}", file=sys.stderr)
        return 130
    except KeyboardInterrupt:
        # Outside the ngspice and Magic runs, so the step may have written some
        # of its files, each of them whole.
        print(f"vulpine: interrupted during {arguments.step}, outside its simulation and extraction runs; "
              f"each file that it writes is replaced whole or not at all", file=sys.stderr)
        return 130
    except VulpineError as error:
        print(f"vulpine: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
