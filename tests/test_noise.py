"""Output noise reader"""

import os

# Pin BLAS to one thread before numpy loads, because the test machine is shared.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from nevbuf import RawFileError, write_raw
from nevbuf.ngspice import Setup, run
from nevbuf.noise import (NoiseError, flicker_corner, integrate, read_noise, spot_density,
                          write_deck)

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15


def run_case(name: str, folder: Path) -> Path:
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run((CASES / f"{name}.cir").read_text(), name, folder)
    return folder


@pytest.fixture(scope="module")
def rc_folder(tmp_path_factory):
    return run_case("noise_rc", tmp_path_factory.mktemp("noise_rc"))


def grid(points_per_decade=50, start=1.0, stop=1e9):
    decades = round(math.log10(stop / start))
    return np.logspace(math.log10(start), math.log10(stop), decades * points_per_decade + 1)


def write_spectrum(folder: Path, vectors: dict, total: float) -> None:
    write_raw(folder / "noise.raw", vectors, plotname="Noise Spectral Density Curves")
    write_raw(folder / "noise_total.raw", {"v(onoise_total)": np.array([total])},
              plotname="Integrated Noise")


# known answers from ngspice

def test_rc_gives_kt_over_c(rc_folder):
    result = read_noise(rc_folder, band=(1, 1e12), require_resistors=False)
    expected = math.sqrt(BOLTZMANN * KELVIN_27C / 1e-12)
    print(f"RC output noise {result.rms * 1e6:.4g} uV rms, kT/C gives {expected * 1e6:.4g}")
    assert result.rms == pytest.approx(expected, rel=0.02)
    assert result.ngspice_total == pytest.approx(result.sweep_rms, rel=0.01)
    assert result.flicker_corner is None
    assert result.resistor_share is None


def test_noiseless_resistor_halves_the_power(tmp_path):
    result = read_noise(run_case("noise_rc_quiet", tmp_path), band=(1, 1e12),
                        require_resistors=False)
    expected = math.sqrt(BOLTZMANN * KELVIN_27C / 2e-12)
    print(f"RC behind noisy=0 gives {result.rms * 1e6:.4g} uV rms, kT/2C {expected * 1e6:.4g}")
    assert result.rms == pytest.approx(expected, rel=0.02)


# integrator on analytic densities

@pytest.mark.parametrize("low, high", [(10, 100e6), (37, 23e6), (1, 1e9)])
def test_single_pole_integral(low, high):
    frequency = grid()
    white, pole = (20e-9) ** 2, 16e6
    power = white / (1 + (frequency / pole) ** 2)
    expected = math.sqrt(white * pole * (math.atan(high / pole) - math.atan(low / pole)))
    assert integrate(frequency, power, low, high) == pytest.approx(expected, rel=1e-3)


def test_spot_density_and_flicker_corner():
    frequency = grid()
    white, corner = (40e-9) ** 2, 20e3
    flicker = white * corner / frequency
    density = np.sqrt(white + flicker)
    assert spot_density(frequency, density, 1e3) == pytest.approx(math.sqrt(21 * white))
    assert spot_density(frequency, density, 3.3e5) == pytest.approx(
        math.sqrt(white * (1 + corner / 3.3e5)), rel=1e-3)
    assert flicker_corner(frequency, flicker, white + flicker) == pytest.approx(corner, rel=1e-6)
    assert flicker_corner(frequency, 0 * flicker, white + 0 * flicker) is None


def test_resistor_share_from_device_vectors(tmp_path):
    frequency = grid()
    pole = 16e6
    shape = 1 / (1 + (frequency / pole) ** 2)
    mosfet = "onoise.m.xdut.xcore.x3.msky130_fd_pr__pfet_01v8"
    body = "onoise_r.xdut.xcore.x51.x0.rbody"
    head = "onoise_r.xdut.xcore.x51.x0.rhead"
    bias = "onoise_r.xdut.xbias.xrb.rbody"
    powers = {mosfet: 6e-16 * shape, body: 3e-16 * shape, head: 0.5e-16 * shape,
              bias: 0.5e-16 * shape}
    total = sum(powers.values())
    vectors = {"frequency": frequency, "inoise_spectrum": np.sqrt(total),
               "onoise_spectrum": np.sqrt(total)}
    for name, power in powers.items():
        vectors[name] = np.sqrt(power)
    vectors[mosfet + ".id"] = np.sqrt(powers[mosfet])
    vectors[mosfet + ".1overf"] = 0 * frequency
    vectors[body + "_thermal"] = np.sqrt(powers[body])
    vectors[body + "_1overf"] = 0 * frequency
    write_spectrum(tmp_path, vectors, math.sqrt(np.trapezoid(total, frequency)))

    result = read_noise(tmp_path)
    assert result.resistor_share == pytest.approx(0.4, rel=1e-9)
    assert result.resistor_shares == pytest.approx({"xdut.xbias.xrb": 0.05,
                                                    "xdut.xcore.x51": 0.35})

    # silent resistors are a fault
    for name in (body, head, bias, body + "_thermal"):
        vectors[name] = 0 * frequency
    vectors["onoise_spectrum"] = np.sqrt(powers[mosfet])
    write_spectrum(tmp_path, vectors, math.sqrt(np.trapezoid(powers[mosfet], frequency)))
    with pytest.raises(NoiseError, match="make no noise"):
        read_noise(tmp_path)


# missing and damaged inputs

def test_empty_and_truncated_raw_files_fail(rc_folder, tmp_path):
    for name in ("noise_total.raw",):
        shutil.copy(rc_folder / name, tmp_path / name)
    data = (rc_folder / "noise.raw").read_bytes()
    for cut in (0, len(data) // 2, len(data) - 8):
        (tmp_path / "noise.raw").write_bytes(data[:cut])
        with pytest.raises(RawFileError):
            read_noise(tmp_path, require_resistors=False)


def test_missing_total_fails(rc_folder, tmp_path):
    shutil.copy(rc_folder / "noise.raw", tmp_path / "noise.raw")
    with pytest.raises(RawFileError, match="no such raw file"):
        read_noise(tmp_path, require_resistors=False)


def test_missing_output_vector_fails(tmp_path):
    frequency = grid()
    write_spectrum(tmp_path, {"frequency": frequency, "inoise_spectrum": 0 * frequency + 1e-8},
                   1e-4)
    with pytest.raises(RawFileError, match="no vector onoise_spectrum"):
        read_noise(tmp_path, require_resistors=False)


def test_band_without_points_fails(rc_folder):
    frequency = grid()
    power = 0 * frequency + 1e-16
    with pytest.raises(NoiseError, match="fewer than two"):
        integrate(frequency, power, 1.01e3, 1.02e3)
    with pytest.raises(NoiseError, match="leaves the sweep"):
        integrate(frequency, power, 10, 2e9)
    with pytest.raises(NoiseError, match="empty"):
        integrate(frequency, power, 1e6, 1e3)
    with pytest.raises(NoiseError, match="leaves the sweep"):
        read_noise(rc_folder, band=(2e12, 3e12), require_resistors=False)


def test_garbled_density_fails():
    frequency = grid()
    power = 0 * frequency + 1e-16
    power[10] = -1e-16
    with pytest.raises(NoiseError, match="negative"):
        integrate(frequency, power, 10, 1e8)
    power[10] = np.nan
    with pytest.raises(NoiseError, match="NaN"):
        integrate(frequency, power, 10, 1e8)
    with pytest.raises(NoiseError, match="increasing"):
        integrate(frequency[::-1], 0 * frequency + 1e-16, 10, 1e8)


# deck

def test_deck_silences_the_source_and_asks_for_contributions(tmp_path):
    setup = Setup(folder=tmp_path, header=tmp_path / "header.spice",
                  netlist=tmp_path / "cells.spice", root=tmp_path, corner="tt", vdd=1.8,
                  temp=27)
    deck = write_deck(setup, vin=0.4)
    assert "rsrc src vin 2000 noisy=0" in deck
    assert "vsrc src 0 dc 0.4 ac 1" in deck
    assert "noise v(vout) vsrc dec 50 1 1e+09 1" in deck
    assert "xdut vdd 0 vin vout vout en" in deck
