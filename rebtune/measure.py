"""Rebtune measurements"""
import math

import numpy

CLOCK_PERIOD = 1 / 256e3
FULL_SCALE = 0.2
DAC_LEVEL = 0.3
SINC_LENGTH = 128


class MeasureError(Exception):
    """A measurement that cannot be made from the data it was given."""


def read_table(path, names=str.split):
    """The vector names and the data of an ngspice wrdata file written with wr_vecnames.

    names turns the header line into the vector names, one for each column.
    """
    try:
        with open(path) as handle:
            header = names(handle.readline())
            rows = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} has no data")
    try:
        data = numpy.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a garbled line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns for {len(header)} names")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")
    return header, data


def read_waves(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    header, data = read_table(path)
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def sinc2_weights(length=SINC_LENGTH):
    """Triangular window of two boxcars of `length` samples, summing to one."""
    box = numpy.ones(length)
    window = numpy.convolve(box, box)
    return window / window.sum()


def sinc2(samples, length=SINC_LENGTH):
    """Sinc2 average of the last full window of `samples`."""
    weights = sinc2_weights(length)
    samples = numpy.asarray(samples, dtype=float)
    if samples.size < weights.size:
        raise MeasureError(f"sinc2 needs {weights.size} samples, got {samples.size}")
    return float(numpy.dot(weights, samples[-weights.size:]))


def crossings(time, signal, level, rising=True):
    """Times at which `signal` crosses `level` in the given direction, interpolated."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    above = signal > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, at):
    """Values of `signal` at the times `at`, by linear interpolation inside the record."""
    at = numpy.atleast_1d(numpy.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sample time lies outside the record")
    return numpy.interp(at, time, signal)


def interval_means(time, signal, edges):
    """Mean of `signal` over each interval between consecutive `edges` (trapezoidal)."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("interval means need at least two edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("an interval lies outside the record")
    grid = numpy.union1d(time, edges)
    values = numpy.interp(grid, time, signal)
    area = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(grid) * (values[1:] + values[:-1]) / 2)))
    at_edges = numpy.interp(edges, grid, area)
    return numpy.diff(at_edges) / numpy.diff(edges)


def bits_at_edges(time, bitstream, edges, threshold):
    """Bitstream read at the given clock edges, as +1 and -1."""
    values = sample(time, bitstream, edges)
    return numpy.where(values > threshold, 1.0, -1.0)


def conversion_error(time, clock, bitstream, pin, start, vdd, samples=2 * SINC_LENGTH - 1,
                     delay_clocks=2):
    """Sinc2 of the bitstream against the same window of the pin voltage, in % of full scale.

    Bit k is read at rising clock edge k; it was decided `delay_clocks` edges earlier, so it is
    weighted against the pin voltage averaged over the clock before that decision.
    """
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges >= start]
    needed = samples + delay_clocks + 1
    if edges.size < needed:
        raise MeasureError(f"{edges.size} clock edges after {start:.6g} s, {needed} needed")
    edges = edges[:needed]
    bit_edges = edges[delay_clocks + 1:]
    bits = bits_at_edges(time, bitstream, bit_edges, vdd / 2)
    pin_means = interval_means(time, pin, edges[:samples + 1])
    weights = sinc2_weights()
    converted = DAC_LEVEL * float(numpy.dot(weights, bits))
    applied = float(numpy.dot(weights, pin_means))
    return 100 * (converted - applied) / FULL_SCALE, converted, applied


def dc_error(time, clock, bitstream, source, start, vdd):
    """Sinc2 of the bitstream against a DC source voltage, in % of full scale."""
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges >= start]
    count = 2 * SINC_LENGTH - 1
    if edges.size < count:
        raise MeasureError(f"{edges.size} clock edges after {start:.6g} s, {count} needed")
    bits = bits_at_edges(time, bitstream, edges[:count], vdd / 2)
    converted = DAC_LEVEL * sinc2(bits)
    return 100 * (converted - source) / FULL_SCALE, converted


def recovery_clocks(bits, limit_pct=1.0, hold=SINC_LENGTH):
    """Clocks after an overload until every later sinc2 window of `bits` reads within limit_pct.

    `bits` are the +1 and -1 bits from the first clock after the input returned to zero. The
    answer is the start of the first window from which on every window reads within limit_pct %
    of full scale of zero. At least `hold` windows must follow it, so that a pass through zero is
    not taken for a recovery.
    """
    bits = numpy.asarray(bits, dtype=float)
    weights = sinc2_weights()
    if bits.size < weights.size + hold:
        raise MeasureError(f"{bits.size} bits after the overload, {weights.size + hold} needed")
    windows = DAC_LEVEL * numpy.convolve(bits, weights[::-1], mode="valid")
    bad = numpy.nonzero(numpy.abs(windows) > limit_pct / 100 * FULL_SCALE)[0]
    recovered = int(bad[-1]) + 1 if bad.size else 0
    if windows.size - recovered < hold:
        raise MeasureError(f"the loop is not back within {limit_pct:g}% FS for {hold} windows "
                           f"before the record ends ({windows.size} windows, last miss at {recovered - 1})")
    return recovered


def first_rise(time, signal, level, after):
    """First time after `after` at which `signal` rises through `level`."""
    times = crossings(time, signal, level, rising=True)
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no rise through {level:g} after {after:.6g} s")
    return float(times[0])


def last_violation(time, good, before, after):
    """End of the last stretch before `before` (and after `after`) where `good` is false.

    Returns `after` when the condition holds over the whole interval.
    """
    mask = (time > after) & (time <= before)
    if not numpy.any(mask):
        raise MeasureError("no samples in the interval")
    bad = numpy.nonzero(mask & ~numpy.asarray(good, dtype=bool))[0]
    if bad.size == 0:
        return after
    index = bad[-1]
    return float(time[min(index + 1, time.size - 1)])


def resistor_drive(input_voltage, dac_voltage, ground, ratio):
    """Drive of an integrator, referred to its input resistor R.

    The input resistor sees input_voltage less the virtual ground, and the DAC resistor R / ratio
    sees dac_voltage less the virtual ground.
    """
    return input_voltage - ground + ratio * (dac_voltage - ground)


def integrator_tau(time, across, drive, ground, start, stop, points=400):
    """Time constant of an inverting RC integrator, from its waveforms.

    `across` is the voltage across the integrating capacitor, `drive` the voltage across the
    input resistor with every other resistor's current referred to it (resistor_drive) and
    `ground` the virtual ground. The fit is of the integrated form
    across(t) = -(1/tau) * integral(drive) + k ground(t) + b, where k takes the charge of the
    capacitance at the virtual ground.
    """
    time = numpy.asarray(time, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("the fit window lies outside the record")
    grid = numpy.linspace(start, stop, points)
    output = numpy.interp(grid, time, across)
    level = numpy.interp(grid, time, drive)
    virtual = numpy.interp(grid, time, ground)
    if numpy.ptp(level) <= 0:
        raise MeasureError("the drive does not move: no time constant to fit")
    charge = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(grid) * (level[1:] + level[:-1]) / 2)))
    columns = numpy.vstack([charge, virtual, numpy.ones_like(grid)]).T
    solution, _, rank, _ = numpy.linalg.lstsq(columns, output, rcond=None)
    if rank < columns.shape[1]:
        raise MeasureError("the waveforms do not separate the time constant from the other terms")
    if solution[0] >= 0:
        raise MeasureError("the integrator does not integrate against its input (slope of wrong sign)")
    return -1 / solution[0]


def edge_kicks(time, signal, edges, lead=0.4e-6, guard=20e-9, span=1.5e-6):
    """Largest departure of `signal` from its own trend after each edge.

    The trend is a straight line fitted over [edge - lead, edge - guard] and carried on over
    [edge, edge + span], so a steady ramp of the integrator does not count as a kick.
    """
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    edges = numpy.atleast_1d(numpy.asarray(edges, dtype=float))
    if edges.size == 0:
        raise MeasureError("no edges to measure a kick at")
    kicks = []
    for edge in edges:
        if edge - lead < time[0] or edge + span > time[-1]:
            raise MeasureError(f"the kick window at {edge:.6g} s lies outside the record")
        before = (time >= edge - lead) & (time <= edge - guard)
        after = (time >= edge) & (time <= edge + span)
        if numpy.count_nonzero(before) < 3 or not numpy.any(after):
            raise MeasureError(f"too few samples around the edge at {edge:.6g} s")
        slope, offset = numpy.polyfit(time[before] - edge, signal[before], 1)
        trend = offset + slope * (time[after] - edge)
        kicks.append(float(numpy.max(numpy.abs(signal[after] - trend))))
    return numpy.array(kicks)


def checked(values):
    """Values to pick a worst from, as floats; none missing, none not a number."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no value to pick the worst of")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a value to pick the worst of is not a number")
    return values


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    return max(checked(values), key=abs)


def lowest(values):
    """The smallest value: the worst of a margin."""
    return min(checked(values))


def word_at(time, bits, at, vdd):
    """Five-bit word read from bit waveforms (LSB first) at time `at`."""
    levels = [float(sample(time, bit, at)[0]) for bit in bits]
    for level in levels:
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasureError(f"a word bit sits at {level:.3g} V, neither 0 nor 1")
    return sum(1 << index for index, level in enumerate(levels) if level > vdd / 2)


def differing_bits(first, second):
    """Number of bits in which two words differ."""
    return bin(int(first) ^ int(second)).count("1")
