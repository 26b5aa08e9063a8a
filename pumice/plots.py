import sys
from pathlib import Path

import numpy as np

from model.phase import phase_errors
from pumice.measure import edges
from pumice.spice import ROOT, read_table

RUNS = ROOT / "build" / "signoff" / "pumice-tile" / "spec"
IMAGES = ROOT / "doc" / "img"


def tuning_curves(runs, corner="tt"):
    import matplotlib.pyplot as plt

    path = runs / "model" / corner / "vco_table.csv"
    table = np.loadtxt(path, delimiter=",", ndmin=2)
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in range(1, table.shape[1]):
        axes.plot(table[:, 0], table[:, band], marker=".", label=f"band {band - 1}")
    axes.axvspan(0.15, 0.45, color="0.92", zorder=0)
    axes.axhline(2.0, color="0.5", lw=0.8, ls="--")
    axes.axhline(4.0, color="0.5", lw=0.8, ls="--")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator bands, schematic, {corner}", fontsize=10)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(IMAGES / f"tuning_{corner}.png")


def lock_transient(runs, corner="tt", vdd=0.7):
    import matplotlib.pyplot as plt

    # a settling run that collapsed at its first step was repeated at 2 ps, and the repeat is the one judged
    folder = runs / "loop" / corner / "runs"
    settle = folder / "settle_2ps" if (folder / "settle_2ps" / "loop.txt").exists() else folder / "settle"
    data = read_table(settle / "loop.txt")
    t, ref, div, vtune = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    when, error, _ = phase_errors(edges(t, ref, vdd / 2), edges(t, div, vdd / 2), 4e-9)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=100)
    upper.plot(t * 1e9, vtune * 1e3, lw=0.6)
    upper.set_ylabel("vtune (mV)")
    lower.plot(when * 1e9, error * 1e12, ".", ms=2)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (ns)")
    upper.set_title(f"Settling run at 3.3 GHz (N = 13.2), {corner}: schematic PFD, pump, filter,\n"
                    "bias and regulator; ring and divider behavioural, fitted to the tables", fontsize=8)
    figure.tight_layout()
    figure.savefig(IMAGES / f"lock_{corner}.png")
    plt.close(figure)


def model_settling(runs, corner):
    import matplotlib.pyplot as plt

    path = runs / "model" / corner / "model_settling.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: the model bench has not run at {corner}")
    label = path.read_text().splitlines()[0].lstrip("# ").split(", ", 1)[1]
    data = np.loadtxt(path, delimiter=",", skiprows=2, ndmin=2)
    t, vtune, error = data[:, 0], data[:, 1], data[:, 2]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    upper.plot(t, vtune * 1e3, lw=0.8)
    upper.set_ylabel("vtune (mV)")
    lower.plot(t, error, lw=0.8)
    lower.axhspan(-20, 20, color="0.9", zorder=0)
    lower.set_yscale("symlog", linthresh=20)
    lower.set_ylabel("64-cycle average (ppm)")
    lower.set_xlabel("time after the step (ns)")
    upper.set_xlim(-100, 1500)
    upper.set_title(f"Model bench, phase-domain model on schematic block tables,\n{label}", fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / f"settle_model_{corner}.png")
    plt.close(figure)


def phase_noise(runs, corner, run, archive=None):
    """The closed-loop phase noise by source at this corner, from the model bench's archive in runs, or from
    the archive given (the noise bench's own run, named by run)."""
    from model.plots import phase_noise as draw

    source = run if archive else f"model bench in {run}"
    archive = archive or runs / "model" / corner / "phase_noise.npz"
    title = (f"Closed-loop phase noise by source, {corner}, 3.3 GHz channel\n"
             f"model estimate from schematic sensitivities and device noise\n{source}")
    draw(archive, corner, title, IMAGES / f"phase_noise_{corner}.png")


def main(argv):
    """Redraw the plots from a sign-off run's folder (default: this tree's last signoff run);
    further arguments pick the plots, tuning, lock, model or noise, and run=NAME names the run in
    the phase-noise titles."""
    words = [word for word in argv[1:] if not word.startswith("run=")]
    named = [word[4:] for word in argv[1:] if word.startswith("run=")]
    run = named[0] if named else "the sign-off run of this checkout"
    runs = Path(words[0]) if words else RUNS
    which = words[1:] or ["tuning", "lock", "model", "noise"]
    IMAGES.mkdir(parents=True, exist_ok=True)
    if "tuning" in which:
        tuning_curves(runs)
    if "lock" in which:
        for corner, vdd in (("tt", 0.70), ("ss", 0.665), ("ff", 0.735)):
            if (runs / "loop" / corner / "runs").exists():
                lock_transient(runs, corner, vdd)
            else:
                print(f"no loop bench run at {corner} in {runs}")
    if "model" in which:
        for corner in ("tt", "ss", "ff"):
            if (runs / "model" / corner / "model_settling.csv").exists():
                model_settling(runs, corner)
            else:
                print(f"no model settling run at {corner} in {runs}")
    if "noise" in which:
        for corner in ("tt", "ss", "ff"):
            if (runs / "model" / corner / "phase_noise.npz").exists():
                phase_noise(runs, corner, run)
            else:
                print(f"no phase noise by source at {corner} in {runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
