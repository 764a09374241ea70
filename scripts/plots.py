"""Datasheet plots from the runs of `make plots`, written as PNG into doc/."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}


def rows(path):
    """Numeric rows of a whitespace table; comments skipped, an empty table is an error."""
    table = []
    with open(path) as source:
        for line in source:
            if line.strip() and not line.lstrip().startswith("#"):
                table.append([float(field) for field in line.split()])
    if not table:
        raise SystemExit(f"plots: {path} holds no data")
    return table


def one(pattern):
    found = glob.glob(pattern)
    if len(found) != 1:
        raise SystemExit(f"plots: {len(found)} files match {pattern}, 1 expected")
    return found[0]


def offset_against_code(runs, out):
    figure, (curves, errors) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                            gridspec_kw={"height_ratios": [3, 1.4]})
    for corner in CORNERS:
        table = rows(one(f"{runs}/curves/spec/model/{corner}/model_vos.txt"))
        codes = [row[0] for row in table]
        transistors = [row[1] for row in table]
        model = [row[2] for row in table]
        curves.plot(codes, transistors, "o", ms=3, color=COLOURS[corner],
                    label=f"{corner} transistors")
        curves.plot(codes, model, "-", lw=1, color=COLOURS[corner], label=f"{corner} model")
        errors.plot(codes, [1000 * (m - t) for m, t in zip(model, transistors)],
                    "-", color=COLOURS[corner], label=corner)
    curves.set_ylabel("input-referred offset (mV)")
    curves.grid(True, alpha=0.3)
    curves.legend(fontsize=7, ncol=3)
    errors.axhline(150, color="k", lw=0.8, ls="--")
    errors.axhline(-150, color="k", lw=0.8, ls="--")
    errors.set_ylim(-180, 180)
    errors.set_ylabel("model − transistors (µV)")
    errors.set_xlabel("trim code")
    errors.grid(True, alpha=0.3)
    figure.suptitle("Offset against code, extracted core and model, no mismatch", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def trimmed_offset(runs, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    paths = sorted(glob.glob(f"{runs}/trim_tt/spec/trim/tt_sample_*/trim_held.txt"))
    if len(paths) != 24:
        raise SystemExit(f"plots: {len(paths)} trim samples at tt, 24 expected")
    for path in paths:
        table = [row for row in rows(path) if abs(row[1] - 1.8) < 1e-9]
        table.sort()
        axes.plot([row[0] for row in table], [row[2] for row in table], "o-", ms=3, lw=0.8,
                  color="tab:blue", alpha=0.7)
    for limit in (1.0, -1.0):
        axes.axhline(limit, color="k", lw=0.8, ls="--")
    for limit in (2.0, -2.0):
        axes.axhline(limit, color="k", lw=0.8, ls=":")
    axes.set_ylim(-2.2, 2.2)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("input-referred offset (mV)")
    axes.set_title("Trimmed offset at 1.8 V, code found at 27 C, 24 samples at tt", fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def response(runs, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        table = rows(one(f"{runs}/curves/spec/bw/{corner}/bw_response.txt"))
        axes.semilogx([row[0] for row in table], [row[1] for row in table],
                      color=COLOURS[corner], label=corner)
    axes.axvline(200e3, color="k", lw=0.8, ls="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-20, 35)
    axes.set_title("Closed-loop response into 10 pF and 4 pF, extracted core", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    runs, doc = sys.argv[1:3]
    offset_against_code(runs, os.path.join(doc, "offset_code.png"))
    trimmed_offset(runs, os.path.join(doc, "trimmed_offset.png"))
    response(runs, os.path.join(doc, "response.png"))


if __name__ == "__main__":
    main()
