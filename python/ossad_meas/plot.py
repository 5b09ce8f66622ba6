# ==============================================================================
# plot.py : plot a wake run's levels, DAC code and READY
# ==============================================================================
import argparse
import sys

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .measure import logic_level
from .table import MeasureError, read_table

BITS = ["b5", "b4", "b3", "b2", "b1", "b0"]


def dac_code(columns):
    return sum(logic_level(columns[bit]).astype(int) << (5 - index)
               for index, bit in enumerate(BITS))


def plot_wake(columns, path):
    time = columns["time"] * 1e6
    figure = Figure(figsize=(8, 6), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.subplots(3, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1, 1]})

    # levels
    axes[0].plot(time, columns["vin"], label="vin", linewidth=1)
    axes[0].plot(time, columns["vsamp"], label="vsamp", linewidth=1)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")

    # code and ready
    axes[1].step(time, dac_code(columns), where="post", linewidth=1)
    axes[1].set_ylabel("DAC code")
    axes[1].set_ylim(-2, 65)
    axes[2].plot(time, columns["ready"], linewidth=1)
    axes[2].set_ylabel("ready (V)")
    axes[2].set_xlabel("time (us)")

    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ossad_meas.plot",
                                     description="Plot a wake run to a PNG file.")
    parser.add_argument("table", help="wake.dat written by the wake bench")
    parser.add_argument("png", help="output file")
    args = parser.parse_args(argv)

    try:
        columns = read_table(args.table, ["vin", "vsamp", "ready", *BITS])
        plot_wake(columns, args.png)
    except (MeasureError, OSError) as error:
        print(f"ossad_meas.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
