"""Output noise of the buffer"""

from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .ngspice import Setup, SimulationError, run
from .rawfile import RawFile, RawFileError, read_raw

VIN = 0.4
SOURCE_OHMS = 2e3
CLOAD = 10e-12
SWEEP = (1.0, 1e9)
# 50 points a decade keep the trapezoid within 0.05% of a single pole or a 1/f slope
POINTS_PER_DECADE = 50
BAND = (10.0, 100e6)
SPOT_FREQUENCIES = (1e3, 1e6)

# a running buffer draws hundreds of uA, a disabled or unbiased one nA
ON_CURRENT = 100e-6
ON_OFFSET = 0.05

# largest gap between the trapezoid and ngspice's own total over the sweep
TOTAL_AGREEMENT = 0.01

SPECTRUM_RAW = "noise.raw"
TOTAL_RAW = "noise_total.raw"
OP_RAW = "op.raw"

# the devices' contributions must add up to the total within this share
SUM_AGREEMENT = 0.01

_FLICKER = re.compile(r"[._]1overf$")
# the kit's poly resistors are a head and a body resistor inside a subcircuit
_POLY_RESISTOR = re.compile(r"^r\.(.+)\.(rbody|rhead)$")


class NoiseError(ValueError):
    """A noise figure that cannot be read: missing, damaged, out of the sweep or zero."""


@dataclass
class NoiseResult:
    """Output noise at vout of the follower, read from a .noise analysis.

    The figures are estimates from .noise, because ngspice's devices make no
    noise in a transient run. Densities are in V/sqrt(Hz), rms values in V.
    """
    rms: float
    band: tuple[float, float]
    density_1khz: float
    density_1mhz: float
    flicker_corner: float | None
    resistor_share: float | None
    resistor_shares: dict[str, float]
    sweep_rms: float
    ngspice_total: float
    frequency: np.ndarray = field(repr=False)
    density: np.ndarray = field(repr=False)


# deck

def write_deck(setup: Setup, vin: float = VIN, cload: float = CLOAD,
               points_per_decade: int = POINTS_PER_DECADE) -> str:
    """Return a .noise deck of the whole buffer as a unity-gain follower."""
    vdd = f"{setup.vdd:g}"
    return f"""nevbuf output noise, unity-gain follower into {cload * 1e12:g} pF
{setup.includes()}

* supply, enabled and released
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k noisy=0
vrel relsrc 0 {vdd}
rrel relsrc unclamp_raw 1k noisy=0
rrdy unclamp_raw ready_raw 1k noisy=0
rseq vdd_seq 0 1meg noisy=0
crst rst_n 0 5f

* DAC source at {vin:g} V
* The bench resistors, the 2 kOhm source included, are noiseless, so only the macro's devices count.
vsrc src 0 dc {vin:g} ac 1
rsrc src vin {SOURCE_OHMS:g} noisy=0

* range pin at 0, the on-chip load
vrange range_level 0 0
rrange range_level range 1k noisy=0

xdut vdd 0 vin vout vout en range ready vdd_seq rst_n unclamp_raw ready_raw nevbuf_analog
cload vout 0 {cload:g}
cready ready 0 50f

.control
op
write {OP_RAW} v(vout) v(vin) i(vdd)
* one point a summary adds every device's own contribution to the spectrum
noise v(vout) vsrc dec {points_per_decade} {SWEEP[0]:g} {SWEEP[1]:g} 1
setplot noise1
write {SPECTRUM_RAW} all
setplot noise2
write {TOTAL_RAW} onoise_total
.endc
.end
"""


# spectra

def _spectrum(frequency, values, what: str):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or values.shape != frequency.shape:
        raise NoiseError(f"{what}: frequency and density differ in shape")
    if len(frequency) < 2:
        raise NoiseError(f"{what}: fewer than two points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(values)):
        raise NoiseError(f"{what}: NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{what}: frequency is not positive and increasing")
    if np.any(values < 0):
        raise NoiseError(f"{what}: negative density")
    return frequency, values


def _tolerant(frequency, at: float) -> float:
    # snap to a sweep point that differs only by rounding (ngspice writes 1000.0000000000106)
    nearest = frequency[np.argmin(np.abs(frequency - at))]
    return float(nearest) if abs(nearest - at) <= 1e-9 * at else at


def _log_interp(frequency, values, at: float) -> float:
    # interpolate in log-log, except where a density is zero
    index = int(np.searchsorted(frequency, at))
    if index < len(frequency) and frequency[index] == at:
        return float(values[index])
    low, high = index - 1, index
    if values[low] <= 0 or values[high] <= 0:
        return float(np.interp(at, frequency[low:high + 1], values[low:high + 1]))
    share = math.log(at / frequency[low]) / math.log(frequency[high] / frequency[low])
    return float(math.exp(math.log(values[low])
                          + share * math.log(values[high] / values[low])))


def integrate(frequency, power, low: float, high: float, what: str = "noise") -> float:
    """Return the rms value of a V^2/Hz density over [low, high], by the trapezoid rule.

    The band must lie within the sweep and hold at least two of its points. The
    densities at the band edges are interpolated in log-log.
    """
    frequency, power = _spectrum(frequency, power, what)
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise NoiseError(f"{what}: band {low:g} to {high:g} Hz is empty or not a number")
    low = _tolerant(frequency, low)
    high = _tolerant(frequency, high)
    if low < frequency[0] or high > frequency[-1]:
        raise NoiseError(f"{what}: band {low:g} to {high:g} Hz leaves the sweep "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency > low) & (frequency < high)
    edges = np.count_nonzero(frequency == low) + np.count_nonzero(frequency == high)
    if np.count_nonzero(inside) + edges < 2:
        raise NoiseError(f"{what}: fewer than two sweep points in {low:g} to {high:g} Hz")
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([_log_interp(frequency, power, low)], power[inside],
                             [_log_interp(frequency, power, high)]))
    return math.sqrt(float(np.trapezoid(values, points)))


def spot_density(frequency, density, at: float, what: str = "noise") -> float:
    """Return a V/sqrt(Hz) density at one frequency of the sweep, interpolated in log-log."""
    frequency, density = _spectrum(frequency, density, what)
    at = _tolerant(frequency, at)
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"{what}: {at:g} Hz lies outside the sweep "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    return _log_interp(frequency, density, at)


def flicker_corner(frequency, flicker, total) -> float | None:
    """Return where the flicker power first falls to the rest, or None if it never crosses.

    Both are V^2/Hz densities; the rest is total minus flicker.
    """
    frequency, flicker = _spectrum(frequency, flicker, "flicker noise")
    _, total = _spectrum(frequency, total, "total noise")
    rest = total - flicker
    above = flicker > rest
    if not above[0]:
        return None
    below = np.flatnonzero(~above)
    if len(below) == 0:
        return None
    index = int(below[0])
    before = math.log(flicker[index - 1] / rest[index - 1]) if rest[index - 1] > 0 else math.inf
    after = math.log(flicker[index] / rest[index]) if flicker[index] > 0 and rest[index] > 0 \
        else -math.inf
    if not (math.isfinite(before) and math.isfinite(after)):
        return float(frequency[index])
    share = before / (before - after)
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share)


# contributions

def device_contributions(raw: RawFile) -> dict[str, np.ndarray]:
    """Return each device's own output noise in V^2/Hz, keyed by its ngspice name.

    ngspice writes a device's total as onoise_<device> (onoise.<device> for a
    MOSFET) and each of its sources under that name with .<source> or _<source>
    added, so a vector whose name extends another one's is left out.
    """
    names = {name.lower(): name for name in raw.names[1:]
             if name.lower().startswith("onoise") and name.lower() != "onoise_spectrum"}
    devices = {}
    for key, name in names.items():
        parents = {key.rsplit(mark, 1)[0] for mark in "._" if mark in key} - {key}
        if parents & names.keys():
            continue
        devices[key[len("onoise") + 1:]] = raw.vector(name) ** 2
    return devices


def poly_resistors(devices: dict[str, np.ndarray]) -> dict[str, np.ndarray]:
    """Group the head and body of every kit poly resistor under its instance path."""
    groups = {}
    for name, power in devices.items():
        match = _POLY_RESISTOR.match(name)
        if not match:
            continue
        path = match.group(1)
        # the fixed-width devices wrap the scalable one as x0
        path = re.sub(r"\.x0$", "", path)
        groups[path] = groups.get(path, 0) + power
    return groups


def flicker_power(raw: RawFile) -> np.ndarray:
    """Return the sum of the devices' 1/f sources in V^2/Hz."""
    total = np.zeros(raw.points)
    for name in raw.names[1:]:
        if name.lower().startswith("onoise") and _FLICKER.search(name.lower()):
            total += raw.vector(name) ** 2
    return total


# results

def read_noise(folder: Path, band: tuple[float, float] = BAND,
               require_resistors: bool = True) -> NoiseResult:
    """Read the spectrum and the total that a noise deck wrote in FOLDER.

    Without require_resistors, a spectrum with no kit poly resistor is accepted
    and its resistor share is None.
    """
    folder = Path(folder)
    raw = read_raw(folder / SPECTRUM_RAW)
    if "noise spectral density" not in raw.plotname.lower():
        raise NoiseError(f"{raw.path}: plot '{raw.plotname}' is not a noise spectrum")
    if raw.scale_name.lower() != "frequency":
        raise NoiseError(f"{raw.path}: scale is {raw.scale_name}, not frequency")
    frequency = raw.scale
    density = raw.vector("onoise_spectrum")
    power = density ** 2

    # integrate
    low, high = band
    rms = integrate(frequency, power, low, high, "output noise")
    sweep_rms = integrate(frequency, power, frequency[0], frequency[-1], "output noise")
    totals = read_raw(folder / TOTAL_RAW)
    ngspice_total = float(totals.vector("v(onoise_total)")[0])
    if not ngspice_total > 0:
        raise NoiseError(f"{totals.path}: ngspice's total output noise is {ngspice_total:g} V")
    if abs(sweep_rms / ngspice_total - 1) > TOTAL_AGREEMENT:
        raise NoiseError(f"trapezoid over the sweep gives {sweep_rms:.4g} V rms, ngspice's "
                         f"own total {ngspice_total:.4g} V rms; add points to the sweep")

    # read spot densities and the flicker corner
    spots = [spot_density(frequency, density, at, "output noise") for at in SPOT_FREQUENCIES]
    corner = flicker_corner(frequency, flicker_power(raw), power)

    # weigh the poly resistors
    devices = device_contributions(raw)
    if not devices:
        raise NoiseError(f"{raw.path}: no per-device contributions; the noise analysis "
                         "needs a points-per-summary value")
    summed = sum(devices.values())
    if np.any(np.abs(summed - power) > SUM_AGREEMENT * power):
        raise NoiseError(f"{raw.path}: the devices' contributions do not add up to the total")
    resistors = poly_resistors(devices)
    band_power = rms ** 2
    shares = {path: integrate(frequency, resistor, low, high, path) ** 2 / band_power
              for path, resistor in sorted(resistors.items())}
    share = sum(shares.values()) if shares else None
    if require_resistors:
        if not shares:
            raise NoiseError(f"{raw.path}: no kit poly resistor among the noise sources")
        if not share > 0:
            raise NoiseError(f"{raw.path}: the poly resistors make no noise "
                             f"({', '.join(shares)})")

    return NoiseResult(rms=rms, band=(low, high), density_1khz=spots[0],
                       density_1mhz=spots[1], flicker_corner=corner, resistor_share=share,
                       resistor_shares=shares, sweep_rms=sweep_rms,
                       ngspice_total=ngspice_total, frequency=frequency, density=density)


def check_operating_point(folder: Path, vin: float) -> None:
    """Fail unless the buffer is biased and follows its input."""
    raw = read_raw(Path(folder) / OP_RAW)
    vout = float(raw.vector("v(vout)")[0])
    supply = -float(raw.vector("i(vdd)")[0])
    if supply < ON_CURRENT:
        raise NoiseError(f"buffer draws {supply * 1e6:.3g} uA at its operating point, "
                         "so it is not biased")
    if abs(vout - vin) > ON_OFFSET:
        raise NoiseError(f"vout sits at {vout:.4g} V for vin = {vin:g} V")


def run_noise(setup: Setup, vin: float = VIN, band: tuple[float, float] = BAND,
              cload: float = CLOAD, points_per_decade: int = POINTS_PER_DECADE) -> NoiseResult:
    """Run the noise deck in the setup's folder and return the output noise over BAND."""
    folder = Path(setup.folder)
    for name in (SPECTRUM_RAW, TOTAL_RAW, OP_RAW):
        (folder / name).unlink(missing_ok=True)
    run(write_deck(setup, vin, cload, points_per_decade), "noise", folder)
    check_operating_point(folder, vin)
    return read_noise(folder, band)


# command bench

def _frequency_text(value: float) -> str:
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def resistor_terminals(setup: Setup, paths) -> dict[str, str]:
    """Return the two terminal nets of each resistor path, where its instance name is unique."""
    lines = []
    for netlist in (setup.netlist, setup.root / "circuits" / "nevbuf_analog.spice"):
        lines += Path(netlist).read_text().lower().splitlines()
    terminals = {}
    for path in paths:
        instance = path.rsplit(".", 1)[-1]
        found = [line.split() for line in lines
                 if line.split()[:1] == [instance] and "res_high_po" in line]
        if len(found) == 1 and len(found[0]) > 2:
            terminals[path] = f"{found[0][1]} to {found[0][2]}"
    return terminals


def main() -> int:
    try:
        setup = Setup.from_environment()
        result = run_noise(setup)
    except (NoiseError, RawFileError, SimulationError) as error:
        print(f"nevbuf.noise: {error}", file=sys.stderr, flush=True)
        return 1

    # print figures
    print(f"noise_uv_rms = {result.rms * 1e6:.4g}")
    print(f"noise_band_low_hz = {result.band[0]:.6g}")
    print(f"noise_band_high_hz = {result.band[1]:.6g}")
    print(f"noise_band: {_frequency_text(result.band[0])} to {_frequency_text(result.band[1])}")
    print(f"noise_nv_rthz_1khz = {result.density_1khz * 1e9:.4g}")
    print(f"noise_nv_rthz_1mhz = {result.density_1mhz * 1e9:.4g}")
    if result.flicker_corner is None:
        print("noise_flicker_corner: not read, no crossing in the sweep")
    else:
        print(f"noise_flicker_corner_khz = {result.flicker_corner / 1e3:.4g}")
    print(f"noise_resistor_share_pct = {result.resistor_share * 100:.4g}")
    terminals = resistor_terminals(setup, result.resistor_shares)
    for path, share in result.resistor_shares.items():
        print(f"noise_resistor {path} ({terminals.get(path, 'nets not read')}): "
              f"{share * 100:.3g} %")
    print(f"noise_sweep_uv_rms = {result.sweep_rms * 1e6:.4g}")
    print(f"noise_sweep_ngspice_uv_rms = {result.ngspice_total * 1e6:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
