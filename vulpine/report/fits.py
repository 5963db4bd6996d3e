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


def table(selection, target, found=None, added=None):
    """Text table of one net: each element's errors, the histogram of every unseen point, and its passivity.

    found is the passivity report and added the weighted change of the
    response that enforcement made at each held-back point.
    """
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
    if found is not None:
        output.write(passivity_text(found))
    if added is not None:
        output.write(f"\n{'added by enforcement, held':<28} {'points':>10}\n")
        for label, count in zip(labels(), histogram(added[:, rows, columns])):
            output.write(f"{label:<28} {count:>10d}\n")
    return output.getvalue()


def _band_text(band):
    return (f"{band['low']:.6g} Hz to {band['high']:.6g} Hz, peak {band['value']:.9f} at {band['peak']:.6g} Hz")


def passivity_text(found):
    """Lines of a net's passivity check and enforcement."""
    output = io.StringIO()
    touching = found["touching"]
    output.write(f"\npassivity  {'passive' if found['passive'] else found['failure']}\n")
    output.write(f"touching point at DC: {touching['modes']} common modes, singular value {touching['at_dc']:.15f}, "
                 f"Hamiltonian eigenvalues up to {touching['share']:.3e} of the largest, within "
                 f"{touching['within_hz']:.4g} Hz\n")
    for when in ("before", "after"):
        bands = found[f"bands_{when}"]
        output.write(f"bands {when} enforcement: {len(bands)}\n")
        for band in bands:
            output.write(f"  {_band_text(band)}\n")
    output.write(f"rounds {found['rounds']}, largest singular value after {found['largest']:.15f} at "
                 f"{found['frequency']:.6g} Hz, methods {'agree' if found['agree'] else 'disagree'}\n")
    output.write(f"common-mode conductance at DC {found['common_mode']:.3e} S\n")
    if found["added_held"] is not None:
        output.write(f"error added by enforcement: held-back {found['added_held']:.3e}, unseen "
                     f"{found['added_unseen']:.3e}\n")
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


def added_picture(selection, added):
    """PNG of the histogram of the weighted change that enforcement made at every held-back point."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    rows, columns = np.triu_indices(added.shape[-1])
    edges = np.concatenate([[EDGES[0] / 10], EDGES, [EDGES[-1] * 10]])
    figure, axes = pyplot.subplots(figsize=(6, 3.5), dpi=100)
    axes.stairs(histogram(added[:, rows, columns]), edges, fill=True, color="0.35")
    axes.set_xscale("log")
    axes.set_xlabel("weighted change of the response by enforcement, held-back frequencies")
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
                 f"{'bands':>5} {'rounds':>6} {'sigma after - 1':>15} {'added':>9}  verdict\n")
    for entry in entries:
        if entry["order"] is None:
            output.write(f"{entry['net']:<22} {'none':>5}  converged at no order{'':<127} {entry['verdict']}\n")
            continue
        output.write(f"{entry['net']:<22} {entry['order']:>5d} {entry['real_poles']:>5d} {entry['pairs']:>5d} "
                     f"{entry['iterations']:>5d} {'yes' if entry['settled'] else 'no':>7} {entry['surplus']:>7d} "
                     f"{entry['max']:>10.3e} {entry['fitted_max']:>10.3e} {entry['unseen_rms']:>10.3e} "
                     f"{entry['unseen_max']:>10.3e}  {entry['element']:<24} {_passivity_columns(entry['passivity'])}  "
                     f"{entry['verdict']}\n")
    return output.getvalue()


def _passivity_columns(found):
    if found is None:
        return f"{'':>5} {'':>6} {'':>15} {'':>9}"
    added = "" if found["added_held"] is None else f"{found['added_held']:.2e}"
    return (f"{len(found['bands_before']):>5d} {found['rounds']:>6d} {found['largest'] - 1:>15.3e} {added:>9}")
