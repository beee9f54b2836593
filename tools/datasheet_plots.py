"""Plots of the datasheet, each 800 by 500 pixels."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402
from matplotlib.colors import ListedColormap  # noqa: E402
from matplotlib.patches import Patch, Rectangle  # noqa: E402

SIZE = (8, 5)
DPI = 100
LANE = 1.4


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def timing_diagram(lanes, marks, span, path):
    """Stacked lanes, top first: (label, time, level from 0 to 1) or (label, changes, texts) for a bus.

    A bus lane gives the times at which its value changes inside span and the value shown from each.
    """
    figure, axes = plt.subplots(figsize=SIZE)
    start, stop = span
    for row, (label, first, second) in enumerate(lanes):
        base = (len(lanes) - 1 - row) * LANE
        if isinstance(second[0], str):
            edges = [start, *first, stop]
            for left, right, text in zip(edges[:-1], edges[1:], second):
                inner = min(0.3, (right - left) / 4)
                low_left = left + inner if left > start else left
                low_right = right - inner if right < stop else right
                axes.plot([left, low_left, low_right, right], [base + 0.5, base + 0.1, base + 0.1, base + 0.5], color="k",
                          linewidth=1)
                axes.plot([left, low_left, low_right, right], [base + 0.5, base + 0.9, base + 0.9, base + 0.5], color="k",
                          linewidth=1)
                axes.text((left + right) / 2, base + 0.5, text, ha="center", va="center", fontsize=8)
        else:
            axes.plot(first, base + second, linewidth=1.2)
        axes.text(start - 0.5, base + 0.5, label, ha="right", va="center", fontsize=9)
    for number, (when, text) in enumerate(marks):
        axes.axvline(when, color="0.5", linestyle=":", linewidth=1)
        axes.text(when + 0.2, len(lanes) * LANE + 0.1 + 0.35 * (number % 2), text, ha="left", va="bottom", fontsize=8,
                  color="0.3")
    axes.set_xlim(start, stop)
    axes.set_ylim(-0.2, len(lanes) * LANE + 0.9)
    axes.set_yticks([])
    axes.set_xlabel("time from the write's CLK rise (ns)")
    axes.spines[["left", "right", "top"]].set_visible(False)
    _save(figure, path)


def access_against_supply(curves, limit, path):
    """curves: {temperature: [(vdd, access_ns)]}."""
    figure, axes = plt.subplots(figsize=SIZE)
    for temperature, points in sorted(curves.items()):
        supply, access = zip(*sorted(points))
        axes.plot(supply, access, "o-", label=f"{temperature:g} C")
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1, label=f"limit {limit:g} ns")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access, CLK to Q (ns)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend()
    _save(figure, path)


def shmoo(grids, models, supplies, codes, path):
    """grids: {column: {(vdd, code): True for a pass}}, one panel each; models: the same from the model."""
    figure, panels = plt.subplots(1, len(grids), figsize=SIZE, sharey=True, squeeze=False)
    for axes, (column, grid) in zip(panels[0], grids.items()):
        image = numpy.array([[1.0 if grid[(vdd, code)] else 0.0 for code in codes] for vdd in supplies])
        axes.imshow(image, origin="lower", aspect="auto", cmap=ListedColormap(["#d62728", "#2ca02c"]), vmin=0, vmax=1)
        for row, vdd in enumerate(supplies):
            for place, code in enumerate(codes):
                axes.text(place, row, "pass" if grid[(vdd, code)] else "fail", ha="center", va="center", fontsize=8,
                          color="white")
                if models[column][(vdd, code)] != grid[(vdd, code)]:
                    axes.add_patch(Rectangle((place - 0.5, row - 0.5), 1, 1, fill=False, hatch="//",
                                             edgecolor="black", linewidth=0))
        axes.set_xticks(range(len(codes)), [str(code) for code in codes])
        axes.set_yticks(range(len(supplies)), [f"{vdd:.2f}" for vdd in supplies])
        axes.set_xticks(numpy.arange(len(codes) + 1) - 0.5, minor=True)
        axes.set_yticks(numpy.arange(len(supplies) + 1) - 0.5, minor=True)
        axes.grid(which="minor", color="white", linewidth=2)
        axes.tick_params(which="minor", length=0)
        axes.set_xlabel("REF code")
        axes.set_title(f"{column} column", fontsize=10)
    panels[0][0].set_ylabel("VDD (V)")
    figure.legend(handles=[Patch(facecolor="white", edgecolor="black", hatch="//", label="model differs")],
                  loc="lower center", ncol=1, fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def offset_histogram(values, sigma, path):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(values, bins=12, color="tab:blue", edgecolor="white")
    mean = float(numpy.mean(values))
    axes.axvline(mean, color="0.3", linestyle="--", linewidth=1)
    axes.text(0.98, 0.95, f"mean {mean:.1f} mV\nsigma {sigma:.2f} mV", transform=axes.transAxes, ha="right", va="top",
              fontsize=9, bbox={"facecolor": "white", "edgecolor": "0.8"})
    axes.set_xlabel("input trip point, RBL - VREF at LAT (mV)")
    axes.set_ylabel(f"samples (of {len(values)})")
    _save(figure, path)


def butterfly(sweep, out_a, out_b, margin, path):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(sweep, out_a, label="half cell a, output against input")
    axes.plot(out_b, sweep, label="half cell b, mirrored")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.set_title(f"hold noise margin {margin:.0f} mV (smaller lobe)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="center left", bbox_to_anchor=(1.02, 0.5), fontsize=8)
    _save(figure, path)


def power_against_rate(points, limit, path):
    """points: [(clock in MHz, power in uW)]; limit: (MHz, uW) of the specification's row."""
    figure, axes = plt.subplots(figsize=SIZE)
    rate, power = zip(*sorted(points))
    axes.plot(rate, power, "o-", label="alternating read and write, tt")
    axes.plot([limit[0]], [limit[1]], "v", color="tab:red", label=f"limit {limit[1]:g} uW at {limit[0]:g} MHz")
    axes.set_xlabel("clock (MHz)")
    axes.set_ylabel("average power (uW)")
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend()
    _save(figure, path)
