import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_csv(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no result file {path}")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0:
        raise ValueError(f"{path} holds no rows")
    return data


def lock_transient(run_dir, output, label):
    cycles = read_csv(Path(run_dir) / "cycles.csv")
    for name in ("cycle", "error_ps", "model_error_ps", "units"):
        if name not in cycles.dtype.names:
            raise ValueError(f"cycles.csv has no column {name}")
    # the step response, from the cycle that the model starts in
    counted = np.isfinite(cycles["model_error_ps"])
    if not np.any(counted):
        raise ValueError("cycles.csv holds no cycle of the step response")
    figure, (phase, code) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    phase.plot(cycles["cycle"][counted], cycles["error_ps"][counted], "o-", ms=3, label="transistors")
    phase.plot(cycles["cycle"][counted], cycles["model_error_ps"][counted], "--", label="phase-domain model")
    phase.axhline(0, color="grey", lw=0.5)
    phase.set_ylabel("DIV - REF - lock point (ps)")
    phase.legend(fontsize=8)
    phase.set_title(label, fontsize=9)
    code.step(cycles["cycle"], cycles["units"], where="post")
    code.set_ylabel("fine units on")
    code.set_xlabel("REF cycle after the wake edge")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def tuning_curves(folder, output, label):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    curves = (("tt", "tt", "-", "C0"), ("ss", "ss", "--", "C3"), ("ff", "ff", ":", "C2"),
              ("ff_hot", "ff, 105 C", ":", "C1"), ("ss_low_passives", "ss, low R and C", "-.", "C4"))
    for index, (name, label_text, style, color) in enumerate(curves):
        bands = read_csv(Path(folder) / f"bands_{name}.csv")
        # corners side by side within each code
        offset = (index - 2) * 0.12
        for band in bands:
            axis.plot([band["band"] + offset] * 2, [band["f_units_on_hz"] / 1e9, band["f_units_off_hz"] / 1e9],
                      style, color=color, lw=2)
        axis.plot([], [], style, color=color, label=label_text)
    axis.axhspan(3.12, 3.28, color="grey", alpha=0.15, label="3.12 to 3.28 GHz")
    axis.set_xlabel("coarse code")
    axis.set_ylabel("frequency (GHz), fine code 64 to 0")
    axis.set_title(label, fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv):
    if len(argv) != 4 or argv[0] not in ("lock", "tuning"):
        raise SystemExit("usage: python3 -m model.plots lock|tuning INPUT OUTPUT.png LABEL")
    kind, source, output, label = argv
    if kind == "lock":
        lock_transient(source, output, label)
    else:
        tuning_curves(source, output, label)


if __name__ == "__main__":
    main(sys.argv[1:])
