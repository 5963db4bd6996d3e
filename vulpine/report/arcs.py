# ----------------------------------------------------------------------------
# arcs.py  worst Liberty arc error per cell from signoff
# ----------------------------------------------------------------------------
import json
import sys
from pathlib import Path

from .. import VulpineError

REPORT = Path("build/signoff/vulpine/report.json")


def worst_arcs(report):
    """{cell: (item, table ps, ngspice ps, error %)} of the arc item furthest from ngspice, for each cell.

    signoff gives one ngspice figure for each side state that an item runs.
    A table states the largest delay and the largest slew over its states, so
    each item is compared with the largest of them.
    """
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError) as error:
        raise VulpineError("the report has no arcs check with items") from error
    worst = {}
    for item in items:
        if "table_ps" not in item:
            continue
        cell = item["name"].split("/")[0]
        measured = item.get("ngspice_ps") or []
        if not measured:
            raise VulpineError(f"arc item {item['name']} has a table figure but no ngspice figure")
        largest = max(measured)
        error = 100 * (item["table_ps"] / largest - 1)
        if cell not in worst or abs(error) > abs(worst[cell][3]):
            worst[cell] = (item["name"], item["table_ps"], largest, error)
    if not worst:
        raise VulpineError("the report's arcs check holds no delay or slew item")
    return worst


def main(argv=None):
    path = Path((argv or sys.argv[1:] or [REPORT])[0])
    if not path.is_file():
        print(f"arcs: {path}: report not found", file=sys.stderr)
        return 1
    try:
        report = json.loads(path.read_text())
        worst = worst_arcs(report)
    except (ValueError, VulpineError) as error:
        print(f"arcs: {path}: {error}", file=sys.stderr)
        return 1
    print(f"verdict {report.get('verdict')}, figures {report.get('figures')}")
    for cell, (name, table, measured, error) in sorted(worst.items()):
        print(f"{cell:28s} {name:48s} table {table:9.4g} ps  ngspice {measured:9.4g} ps  {error:+6.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
