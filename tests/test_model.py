"""Tests of the behavioural model"""
import math

import numpy
import pytest

from rebtune import model
from rebtune.model import ModelError

CLOCK_HZ = 256e3
LOOP_GAIN = 0.12


def textbook_loop(ratio, bits):
    """x2 of the discrete loop with NTF (1 - z^-1)^2, driven by the model's own bits.

    The NRZ pulse of the DAC reaches x2 m clocks later as m + 1 (L(z) = (2z^-1 - z^-2)/(1 - z^-1)^2)
    and the input, which enters the first integrator only, as m - 1/2.
    """
    input_sum = input_moment = bit_sum = bit_moment = 0.0
    levels = numpy.empty(len(bits))
    for n, bit in enumerate(bits):
        levels[n] = input_moment - 0.5 * input_sum - bit_moment - bit_sum
        input_sum += ratio
        input_moment += input_sum
        bit_sum += bit
        bit_moment += bit_sum
    return levels


@pytest.mark.parametrize("ratio", [math.sqrt(2) - 1, -math.pi / 5])
def test_ideal_loop_is_the_textbook_loop(ratio):
    bits, _, x2 = model.simulate(model.ideal(), 8000, level=model.DAC_LEVEL * ratio, noise=False, record=True)
    levels = textbook_loop(ratio, bits)
    decided = numpy.where(levels > 0, 1, -1)
    error = numpy.max(numpy.abs(x2 / LOOP_GAIN - levels))
    print(f"model: ratio {ratio:.4f}, x2 against the textbook loop within {error:.2e} of {numpy.abs(levels).max():.2f}")
    assert numpy.array_equal(decided, bits)
    assert error < 1e-6 * numpy.abs(levels).max() * 8000


def band_power(frequencies, power, low, high):
    inside = (frequencies >= low) & (frequencies < high)
    return power[inside].sum()


def test_ideal_noise_rises_as_the_textbook_transfer():
    bits = model.simulate(model.ideal(), 2 ** 16, amplitude=0.1, frequency=250, noise=False)
    frequencies, power = model.spectrum(bits, CLOCK_HZ)
    low = band_power(frequencies, power, 1e3, 2e3)
    high = band_power(frequencies, power, 10e3, 20e3)

    # |1 - z^-1|^4 summed over the same two bands
    shape = (2 * numpy.sin(numpy.pi * frequencies / CLOCK_HZ)) ** 4
    expected = band_power(frequencies, shape, 10e3, 20e3) / band_power(frequencies, shape, 1e3, 2e3)
    measured = high / low
    print(f"model: 10-20 kHz over 1-2 kHz {10 * math.log10(measured):.2f} dB, textbook "
          f"{10 * math.log10(expected):.2f} dB")
    assert abs(10 * math.log10(measured / expected)) < 1.5


def test_ideal_sndr_at_osr_512():
    clocks = 2 ** 19
    bits = model.simulate(model.ideal(), clocks + 2048, amplitude=0.1, frequency=40, noise=False)
    sndr = model.sndr(bits[2048:], CLOCK_HZ, 40)
    print(f"model: ideal SNDR {sndr:.1f} dB at -6 dBFS, 40 Hz")
    assert 100 < sndr < 130


def dc_reading(parameters, level):
    bits = model.simulate(parameters, 4096 + 64 * 256, level=level, noise=False)
    return float(model.sinc2_windows(bits[4096:]).mean())


@pytest.mark.parametrize("level", [0.07, -0.07, 0.14])
def test_ideal_dc_transfer(level):
    reading = dc_reading(model.ideal(), level)
    print(f"model: {1e3 * level:+.1f} mV reads {1e3 * reading:+.4f} mV")
    assert abs(reading - level) < 1e-4


def test_half_the_dac_current_reads_twice_the_input():
    reading = dc_reading(model.ideal(rdac1p_ohm=4e6, rdac1n_ohm=4e6, rdac2p_ohm=2e6 / 0.3, rdac2n_ohm=2e6 / 0.3), 0.07)
    print(f"model: with twice Rdac, +70 mV reads {1e3 * reading:.3f} mV")
    assert abs(reading - 0.14) < 2e-4


def test_ota1_offset_enters_with_the_noise_gain():
    # vg = -Vos drives Rin and Rdac1 alike: the input reads Vos (1 + Rin / Rdac1) high
    reading = dc_reading(model.ideal(ota1_offset_v=1e-3), 0.07)
    print(f"model: 1 mV of ota1 offset moves +70 mV to {1e3 * reading:.4f} mV")
    assert abs(reading - (0.07 + 1.5e-3)) < 1e-4


def test_finite_amplifiers_and_delays_keep_the_transfer():
    parameters = model.ideal(ota1_a0_db=70, ota1_gbw_hz=1.5e6, ota2_a0_db=65, ota2_gbw_hz=1.5e6,
                             dac1_lag_s=0.2e-6, comparator_delay_s=3e-9, comparator_regeneration_s=0.2e-9,
                             comparator_skew_s=0.3e-9)
    reading = dc_reading(parameters, 0.07)
    print(f"model: with finite amplifiers and delays +70 mV reads {1e3 * reading:.4f} mV")
    assert abs(reading - 0.07) < 2e-4


def test_unequal_dac_levels_shift_the_reading():
    # q high pulls dacp only to 10 mV: I1(+1) falls by 5 nA against 150 nA a side
    reading = dc_reading(model.ideal(dacp_q1_v=0.01), 0.07)
    print(f"model: dacp 10 mV above ground reads {1e3 * reading:.4f} mV")
    assert reading > 0.07 + 1e-3


def test_swing_limit_clips_an_overloaded_loop():
    _, x1, x2 = model.simulate(model.ideal(ota1_swing_v=0.2, ota2_swing_v=0.3), 4000, level=0.29, noise=False,
                               record=True)
    print(f"model: overloaded x1 within {numpy.abs(x1).max():.3f} V, x2 within {numpy.abs(x2).max():.3f} V")
    assert numpy.abs(x1).max() <= 0.2 + 1e-12
    assert numpy.abs(x2).max() <= 0.3 + 1e-12


def test_noise_sequence_has_the_given_density():
    white = 1e-14
    noise = model.noise_sequence(model.ideal(noise_white_v2_hz=white), 2 ** 16, seed=3)
    expected = white * CLOCK_HZ / 2
    print(f"model: white noise variance {noise.var():.3e} V2, expected {expected:.3e} V2")
    assert abs(noise.var() / expected - 1) < 0.03

    flicker = model.noise_sequence(model.ideal(noise_flicker_v2=1e-12), 2 ** 16, seed=3)
    transform = numpy.abs(numpy.fft.rfft(flicker)) ** 2
    frequencies = numpy.fft.rfftfreq(flicker.size, 1 / CLOCK_HZ)
    low = transform[(frequencies > 10) & (frequencies < 100)].mean()
    high = transform[(frequencies > 1e3) & (frequencies < 1e4)].mean()
    print(f"model: flicker 10-100 Hz over 1-10 kHz {10 * math.log10(low / high):.1f} dB")
    assert 18 < 10 * math.log10(low / high) < 22


def test_noise_is_seeded():
    parameters = model.ideal(noise_white_v2_hz=1e-14)
    assert numpy.array_equal(model.noise_sequence(parameters, 4096, 7), model.noise_sequence(parameters, 4096, 7))
    assert not numpy.array_equal(model.noise_sequence(parameters, 4096, 7), model.noise_sequence(parameters, 4096, 8))


def test_sndr_of_a_known_tone_in_white_noise():
    generator = numpy.random.default_rng(5)
    clocks = 2 ** 19
    time = numpy.arange(clocks) / CLOCK_HZ
    sigma = 1e-3
    amplitude = 0.1
    samples = amplitude * numpy.sin(2 * numpy.pi * 40 * time) + sigma * generator.standard_normal(clocks)

    # white noise spreads sigma^2 evenly up to fs / 2
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * (250 - 0.5) / (CLOCK_HZ / 2)))
    measured = model.sndr(samples / model.DAC_LEVEL, CLOCK_HZ, 40)
    print(f"model: SNDR {measured:.2f} dB, expected {expected:.2f} dB")
    assert abs(measured - expected) < 0.5

    louder = amplitude * 2 * numpy.sin(2 * numpy.pi * 40 * time) + sigma * generator.standard_normal(clocks)
    assert abs(model.sndr(louder / model.DAC_LEVEL, CLOCK_HZ, 40) - measured - 6.02) < 0.5


def test_sndr_needs_a_long_record():
    with pytest.raises(ModelError):
        model.sndr(numpy.ones(2 ** 16), CLOCK_HZ, 40)


def parameter_values():
    return model.ideal().as_mapping()


def test_parameters_round_trip():
    values = parameter_values()
    assert model.Parameters.from_mapping(values) == model.ideal()


def test_missing_parameter_fails():
    values = parameter_values()
    del values["r1_ohm"]
    with pytest.raises(ModelError, match="r1_ohm"):
        model.Parameters.from_mapping(values)


def test_unknown_parameter_fails():
    values = parameter_values()
    values["r1_kohm"] = 800
    with pytest.raises(ModelError, match="r1_kohm"):
        model.Parameters.from_mapping(values)


@pytest.mark.parametrize("name, value", [("r1_ohm", "0.8meg"), ("r1_ohm", float("nan")), ("r1_ohm", -8e5),
                                         ("c1_nominal_f", 0.0), ("word", 40), ("dac1_lag_s", -1e-9),
                                         ("comparator_offset_v", float("inf")), ("cd_f", None), ("word", True)])
def test_garbled_parameter_fails(name, value):
    values = parameter_values()
    values[name] = value
    with pytest.raises(ModelError):
        model.Parameters.from_mapping(values)


def test_a_mapping_is_needed():
    with pytest.raises(ModelError):
        model.Parameters.from_mapping([("r1_ohm", 8e5)])


def test_finite_gain_needs_a_bandwidth():
    with pytest.raises(ModelError):
        model.Loop(model.ideal(ota1_a0_db=70))


def test_bank_law():
    assert model.bank(10e-12, 0) == pytest.approx(7e-12)
    assert model.bank(10e-12, 31) == pytest.approx(13e-12)
    assert model.bank(10e-12, 15.5) == pytest.approx(10e-12)


def test_leakage_enters_as_an_input_current():
    # 1 nA into the p-side virtual ground adds to the input's own current: +1 mV through Rin = 1 MOhm
    reading = dc_reading(model.ideal(int1_leak_a=1e-9), 0.07)
    print(f"model: 1 nA of leakage moves +70 mV to {1e3 * reading:.4f} mV")
    assert abs(reading - (0.07 + 1e-3)) < 1e-4
