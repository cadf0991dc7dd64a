"""Tests of the chopped noise estimate"""
import math
from pathlib import Path

import numpy
import pytest

from rebtune import chop_noise
from rebtune.chop_noise import Noise
from rebtune.measure import MeasureError

CASES = Path(__file__).parent / "cases"
CHOP_HZ = 4000.0
ZETA3 = 1.2020569031595942

# chopped 1/f at f -> 0: sum over odd k of 8 / (pi k)^2 / (k f_ch) = 7 zeta(3) / pi^2 / f_ch
FLICKER_AT_ZERO = 7 * ZETA3 / math.pi ** 2


def sweep(low, high, per_decade=40):
    decades = math.log10(high / low)
    return low * 10 ** (numpy.arange(int(round(decades * per_decade)) + 1) / per_decade)


def direct_sum(amplitude, frequency, chop_hz=CHOP_HZ, count=200000):
    """Chopped A/f by the series itself, past every harmonic that matters."""
    harmonics = numpy.arange(1, 2 * count, 2)
    weights = 8 / (math.pi ** 2 * harmonics ** 2)
    below = amplitude / numpy.abs(frequency - harmonics * chop_hz)
    above = amplitude / (frequency + harmonics * chop_hz)
    return float(numpy.sum(weights * (below + above) / 2))


def write_noise(path, frequency, gain, devices, sources=()):
    """A wrdata file as the noise deck writes it: spectra, device totals and their sources."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    output = sum(devices.values())
    columns = [frequency, numpy.sqrt(output / gain), numpy.sqrt(output)]
    for element, density in devices.items():
        names.append(f"onoise_{element}")
        columns.append(numpy.sqrt(density))
        for source in sources:
            names.append(f"onoise_{element}_{source}")
            columns.append(numpy.sqrt(density / len(sources)))
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in numpy.array(columns).T)
    path.write_text(" ".join(names) + "\n" + rows + "\n")
    return path


# square-wave weights and folding

def test_weights_start_at_eight_over_pi_squared_and_sum_to_one():
    harmonics, weights = chop_noise.chop_weights(100000)
    print(f"chop: first weight {weights[0]:.6f}, sum {weights.sum():.8f}")
    assert list(harmonics[:3]) == [1, 3, 5]
    assert weights[0] == pytest.approx(8 / math.pi ** 2, rel=1e-12, abs=0)
    assert weights[1] == pytest.approx(8 / (9 * math.pi ** 2), rel=1e-12, abs=0)
    assert weights.sum() == pytest.approx(1.0, abs=1e-5)


def test_white_density_stays_white():
    frequency = sweep(0.5, 1e6)
    density = numpy.full(frequency.size, 4e-16)
    folded, tail = chop_noise.chopped(frequency, density, [0.5, 10.0, 250.0], CHOP_HZ)
    print(f"chop: white folds to {folded / 4e-16}, top point's weight {tail:.4f}")
    assert folded == pytest.approx(numpy.full(3, 4e-16), rel=1e-9, abs=0)
    assert 0 < tail < 0.002


def test_flicker_moves_to_the_chopping_frequency():
    frequency = sweep(0.1, 1e9, per_decade=20)
    amplitude = 1e-12
    folded, tail = chop_noise.chopped(frequency, amplitude / frequency, [0.5], CHOP_HZ)
    expected = FLICKER_AT_ZERO * amplitude / CHOP_HZ
    print(f"chop: 1/f at 0.5 Hz folds to {folded[0] / expected:.6f} of 7 zeta(3) A / (pi^2 f_ch)")
    assert folded[0] == pytest.approx(expected, rel=1e-5, abs=0)
    assert tail < 1e-5


def test_folding_takes_both_sidebands():
    frequency = sweep(0.1, 1e9, per_decade=20)
    amplitude = 1e-12
    folded, _ = chop_noise.chopped(frequency, amplitude / frequency, [1000.0], CHOP_HZ)
    expected = direct_sum(amplitude, 1000.0)
    print(f"chop: 1/f at 1 kHz folds to {folded[0]:.6e}, series {expected:.6e}")
    assert folded[0] == pytest.approx(expected, rel=1e-4, abs=0)


def test_folding_needs_a_sweep_past_the_chopping_frequency():
    frequency = sweep(0.5, 3000.0)
    with pytest.raises(MeasureError):
        chop_noise.chopped(frequency, numpy.ones(frequency.size), [0.5], CHOP_HZ)


# integration and corner

def test_integral_of_white_and_flicker():
    frequency = sweep(0.5, 260.0, per_decade=20)
    white = chop_noise.integrate(frequency, numpy.full(frequency.size, 2e-16), 0.5, 250.0)
    flicker = chop_noise.integrate(frequency, 3e-14 / frequency, 0.5, 250.0)
    print(f"integral: white {white:.6e}, flicker {flicker:.6e}")
    assert white == pytest.approx(2e-16 * 249.5, rel=1e-12, abs=0)
    assert flicker == pytest.approx(3e-14 * math.log(500), rel=1e-12, abs=0)


def test_integral_refuses_a_band_outside_the_sweep():
    frequency = sweep(0.5, 223.0, per_decade=20)
    with pytest.raises(MeasureError):
        chop_noise.integrate(frequency, numpy.ones(frequency.size), 0.5, 250.0)


def test_flicker_corner_of_a_known_density():
    frequency = sweep(0.5, 1e7)
    white = 7.6e-16
    corner, floor = chop_noise.flicker_corner(frequency, white * (1 + 1000.0 / frequency))
    print(f"corner: {corner:.2f} Hz, floor {floor / white:.6f} of white")
    assert corner == pytest.approx(1000.0, rel=2e-3, abs=0)
    assert floor == pytest.approx(white, rel=1e-3, abs=0)


def test_flicker_corner_refuses_a_white_density():
    frequency = sweep(0.5, 1e6)
    with pytest.raises(MeasureError):
        chop_noise.flicker_corner(frequency, numpy.full(frequency.size, 1e-16))


# the estimate

def test_estimate_replaces_only_the_chopped_share():
    amplitude, white, other, noise_gain = 2e-14, 6e-16, 1.5e-14, 2.2
    band = sweep(0.5, 260.0, per_decade=20)
    wide = sweep(0.5, 1e6)
    pair = "n.xint1.xota.xinputp.nsg13_lv_pmos"
    resistor = "r.xint1.xr1p.r1"

    # integrator: the pair's own density times the noise gain, and a white resistor
    int1_gain = 1e4 / (1 + (band / 50.0) ** 2)
    devices = {
        pair: int1_gain * noise_gain * (amplitude / band + white),
        resistor: int1_gain * other * numpy.ones(band.size),
    }
    int1 = Noise(band, sum(devices.values()) / int1_gain, int1_gain, devices)
    ota1_gain = 1e8 / (1 + (wide / 10.0) ** 2)
    ota1 = Noise(wide, (amplitude / wide + white) * 1.1, ota1_gain,
                 {"n.xota.xinputp.nsg13_lv_pmos": ota1_gain * (amplitude / wide + white)})

    figures = chop_noise.estimate(int1, ["xint1.xota.xinputp"], ota1, ["xota.xinputp"], CHOP_HZ)
    chopped = (other + noise_gain * (white + FLICKER_AT_ZERO * amplitude / CHOP_HZ)) * 249.5
    unchopped = (other + noise_gain * white) * 249.5 + noise_gain * amplitude * math.log(500)
    print(f"estimate: {figures}")
    assert figures["noise_uvrms"] == pytest.approx(1e6 * math.sqrt(chopped), rel=2e-3, abs=0)
    assert figures["unchopped_uvrms"] == pytest.approx(1e6 * math.sqrt(unchopped), rel=1e-3, abs=0)
    share = noise_gain * (white * 249.5 + amplitude * math.log(500))
    assert figures["share_uvrms"] == pytest.approx(1e6 * math.sqrt(share), rel=1e-3, abs=0)
    assert figures["ota1_white_nv"] == pytest.approx(1e9 * math.sqrt(1.1 * (white + amplitude / 1e6)), rel=1e-6, abs=0)


def test_estimate_refuses_a_share_above_the_total():
    band = sweep(0.5, 260.0, per_decade=20)
    gain = numpy.full(band.size, 100.0)
    int1 = Noise(band, numpy.full(band.size, 1e-16), gain, {"n.xint1.xota.xinputp.nsg13_lv_pmos": 2e-14 * gain})
    with pytest.raises(MeasureError):
        chop_noise.estimate(int1, ["xint1.xota.xinputp"], int1, ["xint1.xota.xinputp"], CHOP_HZ)


# reading the densities

def test_read_noise_joins_names_with_spaces(tmp_path):
    frequency = sweep(0.5, 260.0, per_decade=10)
    gain = numpy.full(frequency.size, 100.0)
    devices = {"n.xint1.xota.xinputp.nsg13_lv_pmos": 4e-14 / frequency, "n.xint1.xr1.nr1": 1e-14 + 0 * frequency}
    path = write_noise(tmp_path / "noise.dat", frequency, gain, devices, sources=("flicker", "body 1/f noise"))
    noise = chop_noise.read_noise(path)
    print(f"read: {sorted(noise.devices)}")
    assert sorted(noise.devices) == sorted(devices)
    assert noise.gain_squared == pytest.approx(gain, rel=1e-8, abs=0)
    assert noise.share(["xint1.xota.xinputp"]) == pytest.approx(4e-16 / frequency, rel=1e-8, abs=0)


def test_share_refuses_an_absent_device(tmp_path):
    frequency = sweep(0.5, 260.0, per_decade=10)
    path = write_noise(tmp_path / "noise.dat", frequency, numpy.full(frequency.size, 100.0),
                       {"n.xint1.xr1.nr1": 1e-14 + 0 * frequency}, sources=("thermal",))
    with pytest.raises(MeasureError):
        chop_noise.read_noise(path).share(["xint1.xota.xinputp"])


@pytest.mark.parametrize("name", ["garbled.dat", "columns.dat", "empty.dat", "absent.dat"])
def test_read_noise_refuses_a_bad_file(name):
    with pytest.raises(MeasureError):
        chop_noise.read_noise(CASES / name)


def test_read_noise_refuses_a_file_without_devices(tmp_path):
    frequency = sweep(0.5, 260.0, per_decade=10)
    path = write_noise(tmp_path / "noise.dat", frequency, numpy.full(frequency.size, 100.0),
                       {"n.xint1.xr1.nr1": 1e-14 + 0 * frequency})
    with pytest.raises(MeasureError):
        chop_noise.read_noise(path)


def test_read_noise_refuses_a_value_that_is_not_a_number(tmp_path):
    frequency = sweep(0.5, 260.0, per_decade=10)
    path = write_noise(tmp_path / "noise.dat", frequency, numpy.full(frequency.size, 100.0),
                       {"n.xint1.xr1.nr1": 1e-14 + 0 * frequency}, sources=("thermal",))
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:2] + ["nan"] + lines[3].split()[3:])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        chop_noise.read_noise(path)


# devices between the choppers

def test_chopped_devices_of_the_drawn_hierarchy():
    cells = chop_noise.read_netlist(CASES / "chop_run.sp")
    found = chop_noise.chopped_paths(cells, "xint1")
    print(f"chopped: {found}")
    assert found == ["xint1.xota.xinputn", "xint1.xota.xinputp", "xint1.xota.xloadn1", "xint1.xota.xloadn_top",
                     "xint1.xota.xloadp1", "xint1.xota.xloadp_top", "xint1.xota.xtail"]
    assert chop_noise.chopped_paths(cells, "xota") == [path.removeprefix("xint1.") for path in found]


def test_chopped_devices_of_a_flat_extraction(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(f"* run\n.include {CASES / 'chop_flat.spice'}\nxint1 ip in x1p x1n vdd 0 vdd 0 int1\n.end\n")
    found = chop_noise.chopped_paths(chop_noise.read_netlist(deck), "xint1")
    print(f"chopped: {found}")
    assert found == ["xint1.x0", "xint1.x5", "xint1.x6"]


def test_an_amplifier_without_choppers_is_refused(tmp_path):
    text = "\n".join(line for line in (CASES / "chop_cells.spice").read_text().splitlines() if "xchop" not in line)
    (tmp_path / "cells.spice").write_text(text + "\n")
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.include cells.spice\nxota a b c d vdd 0 vdd 0 ota1\n.end\n")
    with pytest.raises(MeasureError):
        chop_noise.chopped_paths(chop_noise.read_netlist(deck), "xota")


def test_a_deck_without_the_instance_is_refused():
    with pytest.raises(MeasureError):
        chop_noise.chopped_paths(chop_noise.read_netlist(CASES / "chop_run.sp"), "xint2")


def test_a_run_folder_without_its_files_fails(tmp_path):
    with pytest.raises(MeasureError):
        chop_noise.measure_folder(tmp_path)
