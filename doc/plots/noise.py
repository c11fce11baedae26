#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noise.py  phase noise by source from a model bench run
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "noise"))
import budget  # noqa: E402

import numpy as np  # noqa: E402


def drawer(png, run_name):
    """A stand-in for budget.draw that writes png with the run in its title"""
    def draw(_path, f, sources, total, free, settings):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        figure, axes = plt.subplots(figsize=(7, 4.4), dpi=100)
        axes.semilogx(f, 10 * np.log10(free / 2), ":", color="grey", label="ring, free running")
        for name, density in sources.items():
            axes.semilogx(f, 10 * np.log10(density / 2), label=name)
        axes.semilogx(f, 10 * np.log10(total / 2), "k--", linewidth=1, label="total")
        axes.set_xlabel("offset frequency (Hz)")
        axes.set_ylabel("L(f) (dBc/Hz)")
        axes.set_title(f"Phase noise by source at {settings['n'] * settings['fref'] / 1e6:.0f} MHz, "
                       f"{settings['vdd']:g} V, {settings['temp']:g} C, model bench\n"
                       f"estimate from simulated sensitivities and device noise\n{run_name}", fontsize=8)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(png)
        plt.close(figure)
    return draw


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "--figures":
        results = budget.main(arguments[1], plot=False)
        for name, value in results.items():
            print(f"{name} = {value:.4g}")
        return
    if len(arguments) not in (2, 3):
        sys.exit("usage: noise.py RUN_FOLDER PNG [RUN_NAME] | noise.py --figures RUN_FOLDER")
    folder, png = arguments[:2]
    budget.draw = drawer(png, arguments[2] if len(arguments) == 3 else folder)
    budget.main(folder, plot=True)
    print(f"wrote {png}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (budget.BudgetError, KeyError, OSError, ValueError) as error:
        sys.exit(f"noise.py: {error}")
