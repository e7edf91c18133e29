# ---------------------------------------------------------------------------
# plot_wake.py  datasheet picture of the three wakes from en
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt

from elbamp import measure
from elbamp.measure import MeasureError
from elbamp.rawfile import read_vectors

WAKES = {"short": "after 10 us of sleep",
         "long":  "from a settled sleep",
         "ramp":  "en low through the supply ramp"}
SPAN  = (-0.5e-6, 4e-6)    # window around each en edge
BAND  = 5e-3               # V, as the wake bench's post


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the wakes of one wake_up run.")
    parser.add_argument("folder", type=Path, help="run folder of the wake_up bench")
    parser.add_argument("out", type=Path, help="PNG file")
    args = parser.parse_args(argv)

    # every record is read and measured before drawing
    records = {}
    try:
        for name in WAKES:
            path = args.folder / f"wake_{name}.raw"
            data = read_vectors(path, ("time", "vout", "vocm", "ready"))
            ready = float(data["ready"][0])
            settle = measure.settling(data["time"], (data["vout"], data["vocm"]), BAND,
                                      start=ready)
            records[name] = (data, ready, settle)
    except (MeasureError, OSError) as error:
        sys.stderr.write(f"plot_wake.py: {' '.join(str(error).split())}\n")
        return 1

    figure, panels = plt.subplots(1, 2, sharex=True, figsize=(6.0, 3.5))
    for name, (data, ready, settle) in records.items():
        shown = (data["time"] >= ready + SPAN[0]) & (data["time"] <= ready + SPAN[1])
        offset = (data["time"][shown] - ready) * 1e6
        label = f"{WAKES[name]}, {settle * 1e6:.2f} us"
        panels[0].plot(offset, data["vout"][shown], label=label)
        panels[1].plot(offset, data["vocm"][shown], label=label)
    panels[0].set_ylabel("Differential output (V)")
    panels[1].set_ylabel("Output common mode (V)")
    for axes in panels:
        axes.set_xlabel("Time from en high (us)")
        axes.grid(True, linewidth=0.3)
    panels[0].legend(fontsize=7, loc="center right")
    figure.suptitle(f"Wake from power-down at {args.folder.name}, 50 mV input offset, 50 pF",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    plt.close(figure)
    print(f"{args.out}: three wakes at {args.folder.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
