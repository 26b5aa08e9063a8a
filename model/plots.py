import sys
from pathlib import Path

import numpy as np

from model.noise import ssb_dbc
IMAGES = Path(__file__).resolve().parents[1] / "doc" / "img"
LABELS = {"ring": "ring devices", "tail": "ring tail, V-to-I and reference", "pump": "pump",
          "filter": "filter R2, R3", "mash": "MASH 1-1-1", "regulator": "regulator", "bias": "bias block"}


def phase_noise(archive, corner, title, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.load(archive)
    f = data["f"]
    names = [name for name in data.files if name not in ("f", "ring_open")]
    figure, axes = plt.subplots(figsize=(7.0, 3.8), dpi=90)
    total = np.zeros_like(f)
    for name in names:
        total += data[name]
        axes.semilogx(f, ssb_dbc(data[name]), lw=1, label=LABELS.get(name, name))
    axes.semilogx(f, ssb_dbc(total), color="k", lw=1.6, label="sum")
    if "ring_open" in data.files:
        axes.semilogx(f, ssb_dbc(data["ring_open"]), color="0.5", lw=0.8, ls="--", label="ring devices, loop open")
    axes.set_xlim(f[0], f[-1])
    axes.set_ylim(max(ssb_dbc(total).min() - 60, -200), ssb_dbc(total).max() + 10)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(title, fontsize=7)
    axes.grid(True, which="major", lw=0.4, color="0.85")
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(image, dpi=90)


def main(argv):
    """python3 -m model.plots [archive] [run]: closed-loop phase noise by source from a noise bench run."""
    archive = Path(argv[1]) if len(argv) > 1 else IMAGES.parents[1] / "build" / "noise" / "ss" / "phase_noise.npz"
    run = argv[2] if len(argv) > 2 else "noise bench run not named"
    title = ("Closed-loop phase noise by source, ss, 3.3 GHz channel\n"
             f"model estimate from schematic sensitivities and device noise\n{run}")
    IMAGES.mkdir(parents=True, exist_ok=True)
    phase_noise(archive, "ss", title, IMAGES / "phase_noise_ss.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
