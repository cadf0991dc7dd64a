"""Plot of the chopped conversion's first integrator"""
import sys
from pathlib import Path

import numpy

from . import measure
from .measure import CLOCK_PERIOD, MeasureError

PERIODS = 3
ZOOM = 0.6e-6


def load(source):
    """Time, x1, the virtual grounds' difference, the crossed phase's rising edges after ready, the clock and vdd."""
    waves = measure.read_waves(source)
    time = waves["time"]
    vdd = float(numpy.median(waves["v(vdd)"][-100:]))
    ready = measure.first_rise(time, waves["v(ready)"], vdd / 2, after=0)
    crossed = measure.crossings(time, waves["v(xdut.crossed)"], vdd / 2, rising=True)
    crossed = crossed[crossed > ready]
    if crossed.size < PERIODS + 1:
        raise MeasureError(f"only {crossed.size} chop periods after ready")
    x1 = waves["v(xdut.x1p)"] - waves["v(xdut.x1n)"]
    ground = waves["v(xdut.xint1.sp)"] - waves["v(xdut.xint1.sn)"]
    return time, x1, ground, crossed, waves["v(clk)"], vdd


def main(arguments):
    if len(arguments) < 3 or len(arguments) % 2 == 0:
        raise SystemExit("usage: python3 -m rebtune.chop_plot OUTPUT.png LABEL CONVERT.dat [LABEL CONVERT.dat]")
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    target = Path(arguments[0])
    runs = list(zip(arguments[1::2], map(Path, arguments[2::2])))
    figure, axes = pyplot.subplots(len(runs), 2, figsize=(9, 2.6 * len(runs)), dpi=90, squeeze=False)
    for (label, source), (left, right) in zip(runs, axes):
        print(f"chop_plot: reading {source}")
        try:
            time, x1, ground, crossed, clock, vdd = load(source)
        except MeasureError as error:
            print(f"chop_plot: {error}", file=sys.stderr)
            return 1

        # plot three chop periods, x1 at every strobe and its mean over half a chop period
        start, stop = crossed[0] - 0.25 * (crossed[1] - crossed[0]), crossed[PERIODS]
        window = (time >= start) & (time <= stop)
        left.plot(1e6 * time[window], 1e3 * x1[window], lw=0.4, color="lightgrey", label="x1")
        strobes = measure.crossings(time, clock, vdd / 2, rising=True)
        strobes = strobes[(strobes >= start) & (strobes <= stop)]
        sampled = numpy.interp(strobes - 1e-9, time, x1)
        half = int(round((crossed[1] - crossed[0]) / CLOCK_PERIOD / 2))
        mean = numpy.convolve(sampled, numpy.ones(half) / half, mode="valid")
        left.plot(1e6 * strobes, 1e3 * sampled, ".", ms=2, label="x1 at each strobe")
        left.plot(1e6 * strobes[half - 1:], 1e3 * mean, lw=1.2, label=f"mean of {half} strobes")
        left.set_xlabel("time (us)")
        left.set_ylabel("x1 (mV)")
        left.set_title(f"{label}: x1 over {PERIODS} chop periods", fontsize=9)
        left.grid(True, alpha=0.3)
        left.legend(fontsize=6, loc="lower right")
        for edge in crossed[:PERIODS + 1]:
            left.axvline(1e6 * edge, color="grey", lw=0.5, ls=":")

        # zoom on one chop edge, half a clock after a DAC edge
        edge = crossed[1]
        window = (time >= edge - 0.5 * CLOCK_PERIOD - 0.1e-6) & (time <= edge + ZOOM)
        right.plot(1e6 * (time[window] - edge), 1e3 * ground[window], lw=0.8)
        right.set_xlabel("time from a chop edge (us)")
        right.set_ylabel("sp - sn (mV)")
        right.set_title(f"{label}: virtual grounds across a DAC edge and a chop edge", fontsize=9)
        right.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"chop_plot: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
