"""Behavioural model of the modulator"""
import dataclasses
import math

import numpy

WORD_STEPS = 31
WORD_OFFSET = 0.7
WORD_SPAN = 0.6
DECISION_REFERENCE = 1e-3
DECISION_LOW = 1e-6
DECISION_HIGH = 0.1
FULL_SCALE = 0.2
DAC_LEVEL = 0.3
SINC_LENGTH = 128
DELAY_POINTS = 1024


class ModelError(Exception):
    """A parameter set or a request that the model cannot run."""


def field(unit, about, positive=True, infinite=False):
    return dataclasses.field(metadata={"unit": unit, "about": about, "positive": positive,
                                       "infinite": infinite})


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Block parameters of one corner; `about` gives the equation each one enters."""

    clock_hz: float = field("Hz", "T = 1 / clock_hz")
    source_ohm: float = field("Ohm", "Ra = Rs + Rp, source resistance of each lead", positive=False)
    rp_ohm: float = field("Ohm", "Ra = Rs + Rp, input filter resistor")
    cd_f: float = field("F", "2 Cd dvf/dt, differential input filter capacitor")
    r1_ohm: float = field("Ohm", "(vf - vg1) / R1, input resistor with its switch")
    rdac1p_ohm: float = field("Ohm", "I1(D), DAC1 resistor of the p side")
    rdac1n_ohm: float = field("Ohm", "I1(D), DAC1 resistor of the n side")
    r2_ohm: float = field("Ohm", "(x1 - vg2) / R2, second integrator's input resistor")
    rdac2p_ohm: float = field("Ohm", "I2(D), DAC2 resistor into the p-side virtual ground")
    rdac2n_ohm: float = field("Ohm", "I2(D), DAC2 resistor into the n-side virtual ground")
    c1_nominal_f: float = field("F", "C1 = Cnom1 (0.7 + 0.6 w / 31)")
    c2_nominal_f: float = field("F", "C2 = Cnom2 (0.7 + 0.6 w / 31)")
    word: float = field("", "w in the bank law, 0 to 31", positive=False)
    vcm_v: float = field("V", "Vcm in I(D), common mode of the virtual grounds")
    dacp_q1_v: float = field("V", "Vdacp(+1)", positive=False)
    dacp_q0_v: float = field("V", "Vdacp(-1)", positive=False)
    dacn_q1_v: float = field("V", "Vdacn(+1)", positive=False)
    dacn_q0_v: float = field("V", "Vdacn(-1)", positive=False)
    dac2p_q1_v: float = field("V", "Vdac2p(+1)", positive=False)
    dac2p_q0_v: float = field("V", "Vdac2p(-1)", positive=False)
    dac2n_q1_v: float = field("V", "Vdac2n(+1)", positive=False)
    dac2n_q0_v: float = field("V", "Vdac2n(-1)", positive=False)
    int1_leak_a: float = field("A", "Il1, leakage into the first integrator's virtual grounds", positive=False)
    int2_leak_a: float = field("A", "Il2, leakage into the second integrator's virtual grounds", positive=False)
    dac1_lag_s: float = field("s", "tau di1/dt = I1(D) - i1", positive=False)
    dac2_lag_s: float = field("s", "tau di2/dt = I2(D) - i2", positive=False)
    ota1_a0_db: float = field("dB", "A0 of ota1 in dx1/dt = -(wu / A0) x1 - wu (vg1 + Vos1)", infinite=True)
    ota1_gbw_hz: float = field("Hz", "wu = 2 pi GBW of ota1, its loop crossover in the integrator", infinite=True)
    ota1_offset_v: float = field("V", "Vos1", positive=False)
    ota1_swing_v: float = field("V", "|x1| clamp", infinite=True)
    ota2_a0_db: float = field("dB", "A0 of ota2 in dx2/dt = -(wu / A0) x2 - wu (vg2 + Vos2)", infinite=True)
    ota2_gbw_hz: float = field("Hz", "wu = 2 pi GBW of ota2, its loop crossover in the integrator", infinite=True)
    ota2_offset_v: float = field("V", "Vos2", positive=False)
    ota2_swing_v: float = field("V", "|x2| clamp", infinite=True)
    comparator_offset_v: float = field("V", "Vcmp, the threshold on x2", positive=False)
    comparator_hysteresis_v: float = field("V", "Vhys, the threshold's step with the last decision", positive=False)
    comparator_delay_s: float = field("s", "t1mV, clock edge to q at 1 mV", positive=False)
    comparator_regeneration_s: float = field("s", "tau_reg in t(v)", positive=False)
    comparator_skew_s: float = field("s", "skew in t(v) -/+ skew / 2 for a q that rises / falls", positive=False)
    noise_white_v2_hz: float = field("V2/Hz", "Sw in S(f) = Sw + Kf / f", positive=False)
    noise_flicker_v2: float = field("V2", "Kf in S(f) = Sw + Kf / f", positive=False)

    @classmethod
    def from_mapping(cls, values):
        """Parameters from a mapping of name to number; a missing, unknown or bad entry fails."""
        if not isinstance(values, dict):
            raise ModelError("the parameters are not a mapping of name to number")
        names = [item.name for item in dataclasses.fields(cls)]
        missing = [name for name in names if name not in values]
        unknown = [name for name in values if name not in names]
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        checked = {}
        for item in dataclasses.fields(cls):
            value = values[item.name]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"{item.name} = {value!r} is not a number")
            value = float(value)
            if math.isnan(value) or (math.isinf(value) and not item.metadata["infinite"]):
                raise ModelError(f"{item.name} = {value} is not a finite number")
            if value < 0 and (item.metadata["positive"] or item.name.endswith(("_lag_s", "_delay_s"))):
                raise ModelError(f"{item.name} = {value} must not be negative")
            if item.metadata["positive"] and value == 0:
                raise ModelError(f"{item.name} must be above zero")
            checked[item.name] = value
        if not 0 <= checked["word"] <= WORD_STEPS:
            raise ModelError(f"word {checked['word']} lies outside 0 to {WORD_STEPS}")
        return cls(**checked)

    def as_mapping(self):
        return dataclasses.asdict(self)

    @staticmethod
    def units():
        return {item.name: item.metadata["unit"] for item in dataclasses.fields(Parameters)}


Parameters.__doc__ += "\n\n" + "\n".join(
    f"    {item.name} ({item.metadata['unit'] or 'no unit'}): {item.metadata['about']}"
    for item in dataclasses.fields(Parameters))


def bank(nominal, word):
    """C(w) = Cnom (0.7 + 0.6 w / 31)."""
    return nominal * (WORD_OFFSET + WORD_SPAN * word / WORD_STEPS)


def ideal(**changes):
    """The architecture's loop with ideal blocks: L(s) = a (1 + 1.5 sT) / (sT)^2, NRZ."""
    period = 1 / 256e3
    word = 16
    law = WORD_OFFSET + WORD_SPAN * word / WORD_STEPS
    values = dict(
        clock_hz=256e3, source_ohm=0.0, rp_ohm=0.2e6, cd_f=10e-12, r1_ohm=0.8e6,
        rdac1p_ohm=2e6, rdac1n_ohm=2e6, r2_ohm=1e6, rdac2p_ohm=1e6 / 0.3, rdac2n_ohm=1e6 / 0.3,
        c1_nominal_f=2.5 * period / 1e6 / law, c2_nominal_f=period / 1e6 / law, word=word,
        vcm_v=0.3, dacp_q1_v=0.0, dacp_q0_v=0.6, dacn_q1_v=0.6, dacn_q0_v=0.0,
        dac2p_q1_v=0.0, dac2p_q0_v=0.6, dac2n_q1_v=0.6, dac2n_q0_v=0.0,
        int1_leak_a=0.0, int2_leak_a=0.0, dac1_lag_s=0.0, dac2_lag_s=0.0,
        ota1_a0_db=math.inf, ota1_gbw_hz=math.inf, ota1_offset_v=0.0, ota1_swing_v=math.inf,
        ota2_a0_db=math.inf, ota2_gbw_hz=math.inf, ota2_offset_v=0.0, ota2_swing_v=math.inf,
        comparator_offset_v=0.0, comparator_hysteresis_v=0.0, comparator_delay_s=0.0,
        comparator_regeneration_s=0.0, comparator_skew_s=0.0, noise_white_v2_hz=0.0, noise_flicker_v2=0.0)
    values.update(changes)
    return Parameters.from_mapping(values)


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    matrix = numpy.asarray(matrix)
    norm = numpy.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm))) + 2) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = numpy.eye(matrix.shape[0], dtype=matrix.dtype)
    term = numpy.eye(matrix.shape[0], dtype=matrix.dtype)
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def forced(system, forcing, period, frequency=0.0):
    """Integral over one period of exp(M (T - t)) b exp(j w t) dt."""
    size = system.shape[0]
    augmented = numpy.zeros((size + 1, size + 1), dtype=complex)
    augmented[:size, :size] = system
    augmented[:size, size] = forcing
    augmented[size, size] = 1j * 2 * math.pi * frequency
    result = expm(augmented * period)[:size, size]
    return result.real if frequency == 0 else result


class Loop:
    """The loop's linear system for one parameter set: dy/dt = M y + b_in vin + b_dac(D) + b_c.

    Between two DAC edges the loop is linear and time invariant, so each clock is integrated
    exactly with matrix exponentials computed once. Every voltage and current is differential
    (p side less n side), and every resistor and capacitor is the value of one side. With vg1
    and vg2 the virtual grounds and i1, i2 the DAC currents into them:

        2 Cd dvf/dt = (vin - vf) / Ra - (vf - vg1) / R1         input filter, Ra = Rs + Rp
        C1 du1/dt   = (vf - vg1) / R1 + i1 - vg1 / Rdac1 + Il1  u1 = vg1 - x1, across C1
        C2 du2/dt   = (x1 - vg2) / R2 + i2 - vg2 / Rdac2 + Il2  u2 = vg2 - x2, across C2
        dx/dt       = -(wu / A0) x - wu (vg + Vos)               each OTA, one pole
        tau di/dt   = I(D) - i                                   each DAC, lag of its resistor
        C(w)        = Cnom (0.7 + 0.6 w / 31)                    both banks

    with wu = 2 pi GBW and Il the leakage of the switches at the virtual grounds, p side less
    n side. An OTA of infinite gain holds vg = -Vos, and a DAC of zero lag gives i = I(D) at
    once. The DAC current of each state is

        I1(D) = (Vdacp(D) - Vcm) / Rdac1p - (Vdacn(D) - Vcm) / Rdac1n
        I2(D) = (Vdac2n(D) - Vcm) / Rdac2p - (Vdac2p(D) - Vcm) / Rdac2n

    where Rdac2p is the resistor into the p-side virtual ground (Rdac2 is crossed).
    """

    def __init__(self, parameters):
        if not isinstance(parameters, Parameters):
            raise ModelError("the model needs a Parameters set")
        p = self.parameters = parameters
        self.period = 1 / p.clock_hz
        names = ["vf", "u1", "x1", "u2", "x2"]
        if p.dac1_lag_s > 0:
            names.append("i1")
        if p.dac2_lag_s > 0:
            names.append("i2")
        self.names = names
        index = self.index = {name: position for position, name in enumerate(names)}
        size = len(names)

        def unit(name):
            vector = numpy.zeros(size)
            vector[index[name]] = 1.0
            return vector

        # bank values and DAC currents of each state
        c1 = bank(p.c1_nominal_f, p.word)
        c2 = bank(p.c2_nominal_f, p.word)
        self.dac_current = {
            1: ((p.dacp_q1_v - p.vcm_v) / p.rdac1p_ohm - (p.dacn_q1_v - p.vcm_v) / p.rdac1n_ohm,
                (p.dac2n_q1_v - p.vcm_v) / p.rdac2p_ohm - (p.dac2p_q1_v - p.vcm_v) / p.rdac2n_ohm),
            -1: ((p.dacp_q0_v - p.vcm_v) / p.rdac1p_ohm - (p.dacn_q0_v - p.vcm_v) / p.rdac1n_ohm,
                 (p.dac2n_q0_v - p.vcm_v) / p.rdac2p_ohm - (p.dac2p_q0_v - p.vcm_v) / p.rdac2n_ohm),
        }
        g_dac1 = (1 / p.rdac1p_ohm + 1 / p.rdac1n_ohm) / 2
        g_dac2 = (1 / p.rdac2p_ohm + 1 / p.rdac2n_ohm) / 2
        source = p.source_ohm + p.rp_ohm

        # virtual grounds as coefficients on the states and a constant
        def virtual_ground(stage, gain_db, gbw, offset):
            if math.isinf(gain_db) and math.isinf(gbw):
                return numpy.zeros(size), -offset
            if math.isinf(gbw):
                raise ModelError(f"ota{stage} has a finite gain but no bandwidth")
            return unit(f"u{stage}") + unit(f"x{stage}"), 0.0

        vg1, vg1_constant = virtual_ground(1, p.ota1_a0_db, p.ota1_gbw_hz, p.ota1_offset_v)
        vg2, vg2_constant = virtual_ground(2, p.ota2_a0_db, p.ota2_gbw_hz, p.ota2_offset_v)

        system = numpy.zeros((size, size))
        constant = numpy.zeros(size)
        self.b_in = numpy.zeros(size)
        self.b_dac = {1: numpy.zeros(size), -1: numpy.zeros(size)}

        # input filter: 2 Cd dvf/dt = (vin - vf) / Ra - (vf - vg1) / R1
        row = index["vf"]
        system[row] = (-(1 / source + 1 / p.r1_ohm) * unit("vf") + vg1 / p.r1_ohm) / (2 * p.cd_f)
        constant[row] = vg1_constant / p.r1_ohm / (2 * p.cd_f)
        self.b_in[row] = 1 / source / (2 * p.cd_f)

        # integrators: C du/dt = (vin - vg) / R + i - vg / Rdac + Il
        stages = ((1, c1, p.r1_ohm, g_dac1, vg1, vg1_constant, unit("vf"), p.dac1_lag_s,
                   p.ota1_a0_db, p.ota1_gbw_hz, p.ota1_offset_v, p.int1_leak_a),
                  (2, c2, p.r2_ohm, g_dac2, vg2, vg2_constant, unit("x1"), p.dac2_lag_s,
                   p.ota2_a0_db, p.ota2_gbw_hz, p.ota2_offset_v, p.int2_leak_a))
        for stage, capacitance, resistance, g_dac, vg, vg_constant, drive, lag, gain_db, gbw, offset, leak in stages:
            u, x = index[f"u{stage}"], index[f"x{stage}"]
            system[u] = (drive / resistance - (1 / resistance + g_dac) * vg) / capacitance
            constant[u] = (leak - (1 / resistance + g_dac) * vg_constant) / capacitance
            if lag > 0:
                # the lag state is R i, a voltage, so that the system stays well scaled
                current = index[f"i{stage}"]
                system[u, current] += 1 / (resistance * capacitance)
                system[current, current] = -1 / lag
                for state in (1, -1):
                    self.b_dac[state][current] = resistance * self.dac_current[state][stage - 1] / lag
            else:
                for state in (1, -1):
                    self.b_dac[state][u] = self.dac_current[state][stage - 1] / capacitance

            # OTA: dx/dt = -(wu / A0) x - wu (vg + Vos), or x = vg - u when ideal
            if math.isinf(gain_db) and math.isinf(gbw):
                system[x] = -system[u]
                constant[x] = -constant[u]
                for state in (1, -1):
                    self.b_dac[state][x] = -self.b_dac[state][u]
            else:
                crossover = 2 * math.pi * gbw
                gain = 10 ** (gain_db / 20)
                system[x] = -crossover / gain * unit(f"x{stage}") - crossover * vg
                constant[x] = -crossover * offset

        self.system = system
        self.constant = constant
        self.vg = ((vg1, vg1_constant), (vg2, vg2_constant))

        # one clock: y[n+1] = Phi y[n] + Gamma_in vin + Gamma_dac(D) + Gamma_c
        self.transition = expm(system * self.period)
        self.gamma_in = forced(system, self.b_in, self.period)
        self.gamma_dac = {state: forced(system, self.b_dac[state], self.period) for state in (1, -1)}
        self.gamma_constant = forced(system, constant, self.period)

        # The first t of a clock still carries the old DAC state. Its share,
        # H(t) = integral over 0..t of exp(M (T - s)) ds (b[+1] - b[-1]), is tabulated over the
        # longest decision and read between grid points.
        self.delay_limit = max(self.delay(DECISION_LOW, 1), self.delay(DECISION_LOW, -1))
        step = self.b_dac[1] - self.b_dac[-1]
        self.delay_grid = numpy.linspace(0, self.delay_limit, DELAY_POINTS)
        table = numpy.zeros((DELAY_POINTS, size))
        for row, delay in enumerate(self.delay_grid[1:], start=1):
            table[row] = expm(system * (self.period - delay)) @ forced(system, step, delay)
        self.delay_table = table

    def delay(self, overdrive, decision):
        """Comparator decision time t(v) = t1mV + tau_reg ln(1 mV / |v|) - D skew / 2."""
        p = self.parameters
        level = min(max(abs(overdrive), DECISION_LOW), DECISION_HIGH)
        regeneration = p.comparator_regeneration_s * math.log(DECISION_REFERENCE / level)
        return max(0.0, p.comparator_delay_s + regeneration - decision * p.comparator_skew_s / 2)

    def steady(self, level):
        """States held at a DC input with the DAC at zero mean: the input filter's settled voltage."""
        state = numpy.zeros(len(self.names))
        p = self.parameters
        source = p.source_ohm + p.rp_ohm
        state[self.index["vf"]] = level * p.r1_ohm / (source + p.r1_ohm)
        return state


def noise_sequence(parameters, clocks, seed):
    """Input noise held over each clock, with one-sided density Sw + Kf / f up to fs / 2."""
    p = parameters
    if p.noise_white_v2_hz == 0 and p.noise_flicker_v2 == 0:
        return numpy.zeros(clocks)
    generator = numpy.random.default_rng(seed)
    frequencies = numpy.fft.rfftfreq(clocks, 1 / p.clock_hz)
    density = numpy.zeros_like(frequencies)
    density[1:] = p.noise_white_v2_hz + p.noise_flicker_v2 / frequencies[1:]

    # Each bin of a real sequence of N samples at fs carries S fs N / 4 in each quadrature
    scale = numpy.sqrt(density * p.clock_hz * clocks / 4)
    spectrum = scale * (generator.standard_normal(frequencies.size) + 1j * generator.standard_normal(frequencies.size))
    spectrum[0] = 0
    if clocks % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return numpy.fft.irfft(spectrum, n=clocks)


def simulate(parameters, clocks, level=0.0, amplitude=0.0, frequency=0.0, phase=0.0, noise=True, seed=1,
             record=False):
    """Run the loop for `clocks` clocks on vin = level + amplitude sin(2 pi f t + phase) + noise.

    The comparator strobes x2 at each rising edge,

        D[n] = +1 if x2(nT) > Vcmp - D[n-1] Vhys / 2, else -1

    and the DAC takes the new state only after the decision time

        t(v) = t1mV + tau_reg ln(1 mV / |v|) - D[n] skew / 2,    v = x2(nT) less the threshold

    with |v| held within 1 uV to 100 mV, so a small |x2| delays the edge. Each integrator's
    output is clamped to its swing at every edge; its virtual ground keeps its voltage and the
    charge past the limit is lost. Noise is a seeded sequence added to vin and held over each
    clock, with the one-sided density S(f) = Sw + Kf / f of the input-referred .noise.

    Returns the bits D[n] as +1 and -1, and with `record` also x1 and x2 at each strobe.
    """
    if clocks < 1:
        raise ModelError("the model needs at least one clock")
    loop = parameters if isinstance(parameters, Loop) else Loop(parameters)
    p = loop.parameters
    period = loop.period
    size = len(loop.names)

    # input per clock: DC and noise held, the tone integrated exactly
    held = numpy.full(clocks, float(level))
    if noise:
        held = held + noise_sequence(p, clocks, seed)
    forcing = numpy.outer(held, loop.gamma_in) + loop.gamma_constant
    if amplitude:
        tone = forced(loop.system, loop.b_in, period, frequency)
        rotation = numpy.exp(1j * (2 * math.pi * frequency * period * numpy.arange(clocks) + phase))
        forcing += amplitude * numpy.imag(numpy.outer(rotation, tone))
    forcing = forcing.tolist()

    transition = loop.transition.tolist()
    gamma = {state: loop.gamma_dac[state].tolist() for state in (1, -1)}
    table = loop.delay_table.tolist()
    spacing = loop.delay_grid[1] if loop.delay_limit > 0 else 1.0
    last = len(table) - 1
    rows = range(size)
    x1_index, x2_index = loop.index["x1"], loop.index["x2"]
    u1_index, u2_index = loop.index["u1"], loop.index["u2"]
    swing1, swing2 = p.ota1_swing_v, p.ota2_swing_v
    threshold = p.comparator_offset_v
    half_hysteresis = p.comparator_hysteresis_v / 2
    timed = loop.delay_limit > 0

    state = loop.steady(level + (amplitude * math.sin(phase))).tolist()
    previous = -1
    bits = numpy.empty(clocks, dtype=numpy.int8)
    x1 = numpy.empty(clocks) if record else None
    x2 = numpy.empty(clocks) if record else None
    for n in range(clocks):
        # decide, with the threshold moved by the last decision
        overdrive = state[x2_index] - threshold + previous * half_hysteresis
        decision = 1 if overdrive > 0 else -1
        bits[n] = decision
        if record:
            x1[n] = state[x1_index]
            x2[n] = state[x2_index]

        # integrate the clock, the first t(v) of it on the old DAC state
        step = gamma[decision]
        extra = forcing[n]
        new = [sum(transition[i][j] * state[j] for j in rows) + step[i] + extra[i] for i in rows]
        if timed and decision != previous:
            # b_old - b_new is previous times b[+1] - b[-1]
            position = min(loop.delay(overdrive, decision) / spacing, last - 1e-9)
            lower = int(position)
            fraction = position - lower
            below, above = table[lower], table[lower + 1]
            for i in rows:
                new[i] += previous * (below[i] + fraction * (above[i] - below[i]))
        previous = decision

        # clamp each output to its swing, keeping the virtual ground
        for x_index, u_index, swing in ((x1_index, u1_index, swing1), (x2_index, u2_index, swing2)):
            if abs(new[x_index]) > swing:
                limited = math.copysign(swing, new[x_index])
                new[u_index] += new[x_index] - limited
                new[x_index] = limited
        state = new
    if record:
        return bits, x1, x2
    return bits


def blackman_harris7(length):
    """Seven-term Blackman-Harris window, sidelobes below -180 dB."""
    coefficients = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                    0.01081174209837, 0.00077658482522, 0.00001388721735)
    phase = 2 * math.pi * numpy.arange(length) / length
    return sum((-1) ** k * a * numpy.cos(k * phase) for k, a in enumerate(coefficients))


WINDOW_HALF_WIDTH = 8


def spectrum(bits, clock_hz):
    """Frequencies and one-sided power of each bin of the bitstream in V^2; a tone's lobe sums to A^2 / 2."""
    samples = DAC_LEVEL * numpy.asarray(bits, dtype=float)
    window = blackman_harris7(samples.size)
    samples = samples - numpy.dot(window, samples) / window.sum()
    transform = numpy.fft.rfft(samples * window)
    power = 2 * numpy.abs(transform) ** 2 / (samples.size * numpy.dot(window, window))
    frequencies = numpy.fft.rfftfreq(samples.size, 1 / clock_hz)
    return frequencies, power


def sndr(bits, clock_hz, tone_hz, low_hz=0.5, high_hz=250.0):
    """Signal to noise and distortion over low_hz..high_hz, in dB.

    The signal is the window's main lobe around the tone; every other bin in the band counts
    as noise or distortion. Power is read as sine amplitude^2 / 2 for a tone.
    """
    bits = numpy.asarray(bits)
    if bits.size < 1024:
        raise ModelError(f"{bits.size} bits are too few for a spectrum")
    frequencies, power = spectrum(bits, clock_hz)
    resolution = frequencies[1]
    if resolution > low_hz:
        raise ModelError(f"a record of {bits.size} clocks resolves {resolution:.3g} Hz, above {low_hz} Hz")
    tone_bin = int(round(tone_hz / resolution))
    lobe = numpy.abs(numpy.arange(power.size) - tone_hz / resolution) <= WINDOW_HALF_WIDTH
    band = (frequencies >= low_hz) & (frequencies <= high_hz)
    if not band[tone_bin]:
        raise ModelError(f"the tone at {tone_hz} Hz lies outside the band")
    signal = power[lobe].sum()
    noise = power[band & ~lobe].sum()
    if noise <= 0 or signal <= 0:
        raise ModelError("the spectrum has no signal or no noise in the band")
    return 10 * math.log10(signal / noise)


def sinc2_windows(bits, length=SINC_LENGTH):
    """Every sinc2 average of `bits`, times the DAC level, in V."""
    box = numpy.ones(length)
    weights = numpy.convolve(box, box)
    weights /= weights.sum()
    bits = numpy.asarray(bits, dtype=float)
    if bits.size < weights.size:
        raise ModelError(f"sinc2 needs {weights.size} bits, got {bits.size}")
    return DAC_LEVEL * numpy.convolve(bits, weights[::-1], mode="valid")
