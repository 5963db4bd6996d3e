# ----------------------------------------------------------------------------
# fits.py  held-out error tables and histograms of fitted nets
# ----------------------------------------------------------------------------
import io

import numpy as np

# Decade bins of the weighted error, each closed at its upper edge, so an
# error at the fit target counts with those that meet it
EDGES = 10.0 ** np.arange(-12, 1)


def element_name(ports, row, column):
    return f"{ports[row]}/{ports[column]}"


def histogram(points):
    """Counts of the errors up to the first edge, in each decade above it, and above the last edge."""
    values = np.asarray(points, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("a histogram needs finite errors")
    return np.bincount(np.searchsorted(EDGES, values, side="left"), minlength=EDGES.size + 1)


def labels():
    return ([f"up to {EDGES[0]:.0e}"] + [f"{low:.0e} to {high:.0e}" for low, high in zip(EDGES[:-1], EDGES[1:])]
            + [f"above {EDGES[-1]:.0e}"])


def _upper(errors):
    count = errors.largest.shape[0]
    rows, columns = np.triu_indices(count)
    return rows, columns, errors.unseen[:, rows, columns]


def table(selection, target):
    """Text table of one net: each element's held-back, fitted and unseen error, then the histogram of every unseen point."""
    model, errors = selection.model, selection.errors
    output = io.StringIO()
    if model is None:
        output.write(f"{selection.net}  misses the fit target of {target:.1%}, it converged at no order\n\n")
        for order, _, note in selection.tried:
            output.write(f"order {order:>2d}  {note}\n")
        return output.getvalue()
    rows, columns, points = _upper(errors)
    verdict = "meets" if selection.meets else "misses"
    output.write(f"{selection.net}  order {model.order}, {verdict} the fit target of {target:.1%} on the unseen "
                 f"frequencies\n")
    output.write(f"order chosen as {selection.chosen}\n")
    output.write(f"held-back points {errors.points.shape[0]}, unseen points {points.shape[0]}, elements "
                 f"{points.shape[1]} (upper triangle, Y is symmetric)\n\n")
    output.write(f"{'element':<28} {'held-back rms':>13} {'held-back max':>13} {'fitted max':>12} {'unseen rms':>12} "
                 f"{'unseen max':>12}\n")
    for row, column in zip(rows, columns):
        output.write(f"{element_name(model.ports, row, column):<28} {errors.rms[row, column]:>13.3e} "
                     f"{errors.largest[row, column]:>13.3e} {errors.fitted[row, column]:>12.3e} "
                     f"{errors.unseen_rms[row, column]:>12.3e} {errors.unseen_largest[row, column]:>12.3e}\n")
    output.write(f"\n{'weighted error, unseen':<28} {'points':>10}\n")
    for label, count in zip(labels(), histogram(points)):
        output.write(f"{label:<28} {count:>10d}\n")
    return output.getvalue()


def picture(selection, target):
    """PNG of the histogram of every unseen point's weighted error, with the fit target marked."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # Bars from the table's counts, the open ends drawn one decade wide
    _, _, points = _upper(selection.errors)
    edges = np.concatenate([[EDGES[0] / 10], EDGES, [EDGES[-1] * 10]])
    figure, axes = pyplot.subplots(figsize=(6, 3.5), dpi=100)
    axes.stairs(histogram(points), edges, fill=True, color="0.35")
    axes.set_xscale("log")
    axes.axvline(target, color="k", linestyle="--", linewidth=1, label=f"fit target {target:.1%}")
    axes.legend(loc="upper left", fontsize=8, frameon=False)
    axes.set_xlabel("weighted error at unseen frequencies")
    axes.set_ylabel("points")
    axes.set_title(f"{selection.net}, order {selection.model.order}", fontsize=10)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", metadata={"Software": None})
    pyplot.close(figure)
    return buffer.getvalue()


def summary(entries, target):
    """Text table of every net of a corner."""
    output = io.StringIO()
    output.write(f"fit target {target:.1%}, on the largest weighted error of any element at the unseen frequencies; "
                 f"the order is the smallest within half the target at the held-back and fitted frequencies\n\n")
    output.write(f"{'net':<22} {'order':>5} {'real':>5} {'pairs':>5} {'loops':>5} {'settled':>7} {'surplus':>7} "
                 f"{'held max':>10} {'fitted max':>10} {'unseen rms':>10} {'unseen max':>10}  {'element':<24} "
                 f"verdict\n")
    for entry in entries:
        if entry["order"] is None:
            output.write(f"{entry['net']:<22} {'none':>5}  converged at no order{'':<86} {entry['verdict']}\n")
            continue
        output.write(f"{entry['net']:<22} {entry['order']:>5d} {entry['real_poles']:>5d} {entry['pairs']:>5d} "
                     f"{entry['iterations']:>5d} {'yes' if entry['settled'] else 'no':>7} {entry['surplus']:>7d} "
                     f"{entry['max']:>10.3e} {entry['fitted_max']:>10.3e} {entry['unseen_rms']:>10.3e} "
                     f"{entry['unseen_max']:>10.3e}  {entry['element']:<24} {entry['verdict']}\n")
    return output.getvalue()
