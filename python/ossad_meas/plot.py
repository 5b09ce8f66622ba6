# ==============================================================================
# plot.py : datasheet plots from bench run folders
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .loop import margins
from .measure import logic_level
from .model import loop_data, loop_gain, read_params
from .table import MeasureError, read_table

BITS = ["b5", "b4", "b3", "b2", "b1", "b0"]
LOOP_PARAMS = ("a0", "gbw", "f2", "q2")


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
    finish(figure, axes, path)


def new_figure(rows, height):
    figure = Figure(figsize=(8, height), dpi=100)
    FigureCanvasAgg(figure)
    return figure, figure.subplots(rows, 1, sharex=True, squeeze=False)[:, 0]


def label(axes, upper, lower, horizontal, legend):
    axes[0].set_ylabel(upper)
    axes[0].legend(loc=legend)
    axes[1].set_ylabel(lower)
    axes[1].set_xlabel(horizontal)


def finish(figure, axes, path):
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def plot_step(transistor, model, path, edge_us=1.001, span_ns=400.0):
    """Rising step on the sampling capacitor, transistors against the model,
    and the error from the final value on a +-2 mV scale."""
    figure, axes = new_figure(2, 6)
    for name, columns in (("transistors", transistor), ("model", model)):
        time = (columns["time"] * 1e6 - edge_us) * 1e3
        keep = (time >= -20) & (time <= span_ns)
        final = np.interp(edge_us * 1e-6 + 2e-6, columns["time"], columns["vsamp"])
        axes[0].plot(time[keep], columns["vsamp"][keep], label=name, linewidth=1)
        axes[1].plot(time[keep], (columns["vsamp"][keep] - final) * 1e3, label=name, linewidth=1)
    for bound in (-0.4, 0.4):
        axes[1].axhline(bound, color="grey", linewidth=0.6, linestyle="--")
    axes[1].set_ylim(-2, 2)
    label(axes, "vsamp (V)", "error (mV)", "time from the input edge (ns)", "lower right")
    finish(figure, axes, path)


def plot_loop(folder, path):
    """Loop gain and phase of the transistors with the model's fit, both margins marked."""
    hz, gains = loop_data(Path(folder))
    found = margins(hz, gains)
    params = read_params(Path(folder) / "model_params.spice", LOOP_PARAMS)
    fitted = loop_gain(params["a0"], params["gbw"], params["f2"], params["q2"], hz)
    figure, axes = new_figure(2, 6)
    for name, curve in (("transistors", gains), ("model", fitted)):
        axes[0].semilogx(hz, 20 * np.log10(np.abs(curve)), label=name, linewidth=1)
        axes[1].semilogx(hz, np.degrees(np.unwrap(np.angle(curve))), label=name, linewidth=1)
    axes[1].set_ylim(-270, 0)

    # phase margin at unity gain, gain margin at -180 degrees
    unity, turn = found["ugf_hz"], found["phase180_hz"]
    for axis in axes:
        axis.axvline(unity, color="grey", linewidth=0.6, linestyle="--")
        axis.axvline(turn, color="grey", linewidth=0.6, linestyle=":")
    axes[0].axhline(0, color="grey", linewidth=0.6)
    axes[1].axhline(-180, color="grey", linewidth=0.6)
    axes[0].annotate(f"gain margin {found['gm_db']:.1f} dB", (turn, -found["gm_db"]),
                     xytext=(8, -4), textcoords="offset points", fontsize=8)
    axes[1].annotate(f"phase margin {found['pm_deg']:.1f} deg", (unity, found["pm_deg"] - 180),
                     xytext=(8, 4), textcoords="offset points", fontsize=8)
    label(axes, "loop gain (dB)", "phase (deg)", "frequency (Hz)", "upper right")
    finish(figure, axes, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ossad_meas.plot",
                                     description="Datasheet plots from bench run folders.")
    parser.add_argument("kind", choices=["wake", "step", "loop"])
    parser.add_argument("source", help="wake.dat of the wake bench, or the model bench's run folder")
    parser.add_argument("png", help="output file")
    args = parser.parse_args(argv)

    try:
        if args.kind == "wake":
            plot_wake(read_table(args.source, ["vin", "vsamp", "ready", *BITS]), args.png)
        elif args.kind == "step":
            folder = Path(args.source)
            plot_step(read_table(folder / "step_transistor.dat", ["vsamp"]),
                      read_table(folder / "step_model.dat", ["vsamp"]), args.png)
        else:
            plot_loop(args.source, args.png)
    except (MeasureError, OSError) as error:
        print(f"ossad_meas.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
