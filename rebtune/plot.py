"""Plot of the typical conversion"""
import sys
from pathlib import Path

import numpy

from . import measure
from .measure import CLOCK_PERIOD, MeasureError


def sliding(values, weights):
    return numpy.convolve(values, weights, mode="valid")


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m rebtune.plot CONVERT.dat OUTPUT.png")
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    source, target = Path(arguments[0]), Path(arguments[1])
    print(f"plot: reading {source}")
    try:
        waves = measure.read_waves(source)
        time = waves["time"]
        vdd = float(numpy.median(waves["v(vdd)"][-100:]))
        ready = measure.first_rise(time, waves["v(ready)"], vdd / 2, after=0)
        edges = measure.crossings(time, waves["v(clk)"], vdd / 2, rising=True)
        edges = edges[edges > ready]
        bits = measure.bits_at_edges(time, waves["v(bs)"], edges[3:], vdd / 2)
        pin = measure.interval_means(time, waves["v(inp)"] - waves["v(inn)"], edges[:-2])
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    weights = measure.sinc2_weights()
    count = min(bits.size, pin.size)
    converted = 1e3 * measure.DAC_LEVEL * sliding(bits[:count], weights)
    applied = 1e3 * sliding(pin[:count], weights)
    axis_time = 1e6 * (edges[weights.size - 1:weights.size - 1 + converted.size])

    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(axis_time, converted, label="sinc2 of bs x 300 mV")
    axis.plot(axis_time, applied, label="sinc2 of the pin voltage")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential (mV)")
    axis.set_title("Typical conversion at +0.9 FS (schematic, tt)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
