"""First integrator noise estimate from the .noise totals of int1_noise.sp."""

import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
OVERSAMPLING = 32
CLOCK_S = 125e-9
SAMPLING_CAP_F = 0.5e-12
RPPD_CHECK_CAP_F = 1e-12
RPPD_TOLERANCE = 0.1

# referral check
# A source of 4kTR in series with one OTA input must reach the sensor as
# (C + Ctw)/Cs of its root density, missed only by the OTA's finite loop gain.
# The charge on CI1 would add the OTA input and the chopper quad to C.
CHECK_SOURCE = "rcheck"
CHECK_HZ = 1e4
CHECK_TOLERANCE = 0.01
REFERRAL_NAMES = ("sampling_p_f", "sampling_n_f", "top1_p_f", "top1_n_f", "units_p_f", "units_n_f",
                  "wiring_p_f", "wiring_n_f", "phase1_gain_p", "phase1_gain_n", "phase2_gain_p", "phase2_gain_n",
                  "check_resistance")
GAIN_TOLERANCE = 1e-6

# OTA white and flicker split
# The flicker part is counted from 1 Hz to the band edge, the same span as the
# band run, so that it lines up with the direct part of ota_noise_uv.
FLICKER_LOW_HZ = 1.0
BAND_HZ = 125e3
DENSITY_FILES = ((1e3, "noise_density_1k.txt"), (1e4, "noise_density_10k.txt"),
                 (1e5, "noise_density_100k.txt"), (1e6, "noise_density_1meg.txt"),
                 (2e6, "noise_density_2meg.txt"))
FIT_LOW_HZ = 1e3
FIT_TOLERANCE = 0.03
FREQUENCY_TOLERANCE = 1e-6

# PSP gate and junction current parts
# In the static network these currents charge the virtual ground, which has no
# DC path but a noiseless 1 GOhm, so .noise integrates them as 1/f^2 from 1 Hz.
# In the clocked loop only the charge of one clock counts, so they are estimated
# from the leakage current instead.
LEAKAGE_PART = re.compile(r"_i[gb][a-z]*$")
DEVICE_TOTAL = re.compile(r"n(sg13_lv_[np]mos|r\d+)$")

# OTA share
# The chopper's straight switches sit in series with the OTA through the
# integrating phase, so their noise counts with the OTA's and not with the
# sampled kT/C. The crossed switches are off in the held state, and their
# channel part is then the shot noise of their leakage current, which the
# static network integrates on the virtual ground with no DC path, as it does
# the gate and junction current parts, so they are left out with those.
AMPLIFIER = ".xota."
CHOPPER = ".xchop."
CHOPPER_ON = (".xchop.xis", ".xchop.xos")
CHOPPER_OFF = re.compile(r"\.xchop\.x[io]x")
OTA_PARTS = (AMPLIFIER,) + CHOPPER_ON


class NoiseError(Exception):
    pass


def read_totals(path):
    """Name and value of every line 'name = value' of a print file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, separator, value = line.partition(" = ")
        if not separator:
            raise NoiseError(f"{path} line {number} is not 'name = value': {line!r}")
        try:
            entries.append((name.strip(), float(value)))
        except ValueError:
            raise NoiseError(f"{path} line {number} has no number: {line!r}") from None
    if not entries:
        raise NoiseError(f"{path} holds no values")
    return entries


def device_parts(entries, prefix="onoise_total_"):
    """Output noise parts of each device, without the device totals and the check source, which must be silent."""
    parts = []
    for name, value in entries:
        if not name.startswith(prefix) or name == "onoise_spectrum":
            continue
        part = name[len(prefix):]
        if DEVICE_TOTAL.search(part):
            continue
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"noise part {name} is {value}")
        if part == CHECK_SOURCE or part.startswith(CHECK_SOURCE + "_"):
            if value != 0:
                raise NoiseError(f"noise part {name} is {value:.4g}, but the referral check source must be "
                                 "silent outside the check run")
            continue
        parts.append((part, value))
    if not parts:
        raise NoiseError("no device noise parts found")
    return parts


def root_sum_square(parts, within=None, white_only=False):
    """Root sum square of the parts, optionally only those whose name holds one of within."""
    return math.sqrt(sum(value ** 2 for name, value in parts
                         if not LEAKAGE_PART.search(name) and not CHOPPER_OFF.search(name)
                         and (within is None or any(device in name for device in within))
                         and not (white_only and name.endswith("_flicker"))))


def read_single_frequency(path, frequency):
    """Entries of a print file of one noise run at one frequency, which must be the one given."""
    entries = read_totals(path)
    labels = [value for name, value in entries if name == "frequency"]
    if len(labels) != 1:
        raise NoiseError(f"{path} holds {len(labels)} frequency lines, not one")
    if abs(labels[0] / frequency - 1) > FREQUENCY_TOLERANCE:
        raise NoiseError(f"{path} is at {labels[0]:.6g} Hz, not at {frequency:.6g} Hz")
    return entries


def ota_density(path, frequency):
    """OTA density in V^2/Hz of one single-frequency print file."""
    entries = read_single_frequency(path, frequency)
    parts = device_parts(entries, prefix="onoise_")
    if not any(AMPLIFIER in name for name, _ in parts):
        raise NoiseError(f"{path} has no OTA noise parts")
    return root_sum_square(parts, OTA_PARTS) ** 2


def read_referral(path):
    """(C + Ctw)/Cs of each side and the check resistance from the deck's print of its capacitances.

    The sensor gains that the deck read back must add up to the capacitances they stand for.
    """
    entries = read_totals(path)
    values = {}
    for name in REFERRAL_NAMES:
        found = [value for entry, value in entries if entry == name]
        if len(found) != 1:
            raise NoiseError(f"{path} holds {len(found)} values of {name}, not one")
        if not math.isfinite(found[0]) or found[0] <= 0:
            raise NoiseError(f"{path} gives {name} = {found[0]}")
        values[name] = found[0]
    sides = []
    for side in "pn":
        sampling = values[f"sampling_{side}_f"]
        referrals = {1: values[f"top1_{side}_f"] / sampling,
                     2: (values[f"units_{side}_f"] + values[f"wiring_{side}_f"]) / sampling}
        for phase, referral in referrals.items():
            gain = values[f"phase{phase}_gain_{side}"]
            if abs(gain / referral - 1) > GAIN_TOLERANCE:
                raise NoiseError(f"the phase {phase} sensor gains of side {side} add up to {gain:.6g}, "
                                 f"not to the {referral:.6g} of its capacitances")
        sides.append(referrals[2])
    return sides, values["check_resistance"]


def referral_check(folder, temperature_c):
    """Referral of the units' charge and the check source's own referral through the sensor."""
    folder = Path(folder)
    sides, resistance = read_referral(folder / "referral.txt")
    referral = sum(sides) / 2

    # read the check source's part at its one frequency
    path = folder / "noise_check.txt"
    entries = read_single_frequency(path, CHECK_HZ)
    found = [value for name, value in entries if name == f"onoise_{CHECK_SOURCE}"]
    if len(found) != 1:
        raise NoiseError(f"{path} holds {len(found)} values of onoise_{CHECK_SOURCE}, not one")
    if not math.isfinite(found[0]) or found[0] < 0:
        raise NoiseError(f"{path} gives onoise_{CHECK_SOURCE} = {found[0]}")

    # compare with (C + Ctw)/Cs of the source's root density
    source = math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * resistance)
    measured = found[0] / source
    miss = measured / referral - 1
    if abs(miss) > CHECK_TOLERANCE:
        raise NoiseError(f"the referral check source reaches the sensor at {measured:.4f} of its root density, "
                         f"{miss * 100:+.2f} % from (C + Ctw)/Cs = {referral:.4f}, more than "
                         f"{CHECK_TOLERANCE * 100:.0f} %")
    return referral, measured, miss


def fit_flicker(points):
    """White level W and flicker coefficient K of S(f) = W + K/f, fitted in relative error."""
    if len(points) < 3:
        raise NoiseError(f"the fit needs at least 3 densities, got {len(points)}")

    # solve the 2 by 2 normal equations of rows (1/S, 1/(f S)) against 1
    sums = [[0.0, 0.0], [0.0, 0.0]]
    right = [0.0, 0.0]
    for frequency, density in points:
        if not density > 0:
            raise NoiseError(f"the OTA density at {frequency:.6g} Hz is {density}")
        row = (1 / density, 1 / (frequency * density))
        for i in range(2):
            right[i] += row[i]
            for j in range(2):
                sums[i][j] += row[i] * row[j]
    determinant = sums[0][0] * sums[1][1] - sums[0][1] * sums[1][0]
    if determinant <= 0:
        raise NoiseError("the density fit is singular")
    white = (right[0] * sums[1][1] - right[1] * sums[0][1]) / determinant
    flicker = (right[1] * sums[0][0] - right[0] * sums[1][0]) / determinant

    # check signs and every point
    if white < 0 or flicker < 0:
        raise NoiseError(f"the density fit gives W = {white:.4g} V^2/Hz and K = {flicker:.4g} V^2, "
                         "and neither may be negative")
    for frequency, density in points:
        miss = (white + flicker / frequency) / density - 1
        if abs(miss) > FIT_TOLERANCE:
            raise NoiseError(f"the W + K/f fit misses the OTA density at {frequency:.6g} Hz by "
                             f"{miss * 100:+.1f} %, more than {FIT_TOLERANCE * 100:.0f} %")
    return white, flicker


def estimate(folder, temperature_c):
    """In-band input-referred totals, in uV, of the whole network and of the OTA."""
    folder = Path(folder)
    sampling = device_parts(read_totals(folder / "noise_phase1.txt"))
    integrating = device_parts(read_totals(folder / "noise_phase2.txt"))
    band = device_parts(read_totals(folder / "noise_band.txt"))
    if not any(AMPLIFIER in name for name, _ in integrating):
        raise NoiseError("the integrating network has no OTA noise parts")

    # check that rppd makes thermal noise
    rppd = dict(read_totals(folder / "noise_rppd.txt"))
    if "onoise_total" not in rppd:
        raise NoiseError("noise_rppd.txt has no onoise_total")
    kelvin = temperature_c + 273.15
    ratio = rppd["onoise_total"] / math.sqrt(BOLTZMANN * kelvin / RPPD_CHECK_CAP_F)
    if abs(ratio - 1) > RPPD_TOLERANCE:
        raise NoiseError(f"rppd gives {ratio:.3f} of kT/C, so its thermal noise is not modelled")

    referral, check_referral, check_miss = referral_check(folder, temperature_c)

    # fold the sampled totals into the band, add the direct low-frequency part
    phase1 = root_sum_square(sampling)
    phase2 = root_sum_square(integrating)
    direct = root_sum_square(band)
    ota_phase2 = root_sum_square(integrating, OTA_PARTS)
    ota_direct = root_sum_square(band, OTA_PARTS)
    total = math.sqrt((phase1 ** 2 + phase2 ** 2) / OVERSAMPLING + direct ** 2)
    ota = math.sqrt(ota_phase2 ** 2 / OVERSAMPLING + ota_direct ** 2)
    switches = math.sqrt(max(phase1 ** 2 + phase2 ** 2 - ota_phase2 ** 2, 0) / OVERSAMPLING)
    chopper = math.sqrt(root_sum_square(integrating, (CHOPPER,)) ** 2 / OVERSAMPLING
                        + root_sum_square(band, (CHOPPER,)) ** 2)

    # split the OTA share into white and flicker parts
    # The sampled total loses its flicker parts, which the model draws as 1/f
    # only, and keeps its white parts folded as in ota_noise_uv.
    points = [(frequency, ota_density(folder / name, frequency)) for frequency, name in DENSITY_FILES]
    white_density, flicker_k = fit_flicker(points)
    ota_white = math.sqrt(root_sum_square(integrating, OTA_PARTS, white_only=True) ** 2 / OVERSAMPLING
                          + white_density * (BAND_HZ - FLICKER_LOW_HZ))
    ota_flicker = math.sqrt(flicker_k * math.log(BAND_HZ / FLICKER_LOW_HZ))

    # check the fit against the band run above its lowest point
    # Below 1 kHz the static network's 1 GOhm DC path shapes the band run, by
    # a factor of 0.7 to 3 in power depending on the corner, so ota_noise_uv is
    # compared with the split as a figure and not checked against it.
    fit_span = root_sum_square(device_parts(read_totals(folder / "noise_band_fit.txt")), OTA_PARTS) ** 2
    fitted = white_density * (BAND_HZ - FIT_LOW_HZ) + flicker_k * math.log(BAND_HZ / FIT_LOW_HZ)
    band_miss = fitted / fit_span - 1 if fit_span > 0 else math.inf
    if abs(band_miss) > FIT_TOLERANCE:
        raise NoiseError(f"the W + K/f fit gives {band_miss * 100:+.1f} % of the OTA power of the band run "
                         f"from 1 kHz to 125 kHz, more than {FIT_TOLERANCE * 100:.0f} %")
    split = math.hypot(ota_white, ota_flicker) / ota - 1

    # leakage shot noise as the charge it adds in a clock
    leakage = dict(read_totals(folder / "leakage_current.txt"))
    if "leakage_current" not in leakage:
        raise NoiseError("leakage_current.txt has no leakage_current")
    leakage_variance = 2 * ELECTRON * abs(leakage["leakage_current"]) * CLOCK_S / SAMPLING_CAP_F ** 2
    leakage_noise = math.sqrt(leakage_variance / OVERSAMPLING)
    return {"noise_uv": total * 1e6, "ota_noise_uv": ota * 1e6, "ota_white_uv": ota_white * 1e6,
            "ota_flicker_k": flicker_k, "ota_flicker_uv": ota_flicker * 1e6,
            "ota_white_density": white_density, "ota_band_fit_pct": band_miss * 100,
            "ota_split_pct": split * 100, "chopper_noise_uv": chopper * 1e6,
            "ktc_noise_uv": switches * 1e6, "leakage_noise_uv": leakage_noise * 1e6,
            "rppd_ktc_ratio": ratio, "referral": referral, "check_referral": check_referral,
            "check_miss_pct": check_miss * 100}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        print("int1_noise: SIGNOFF_TEMP is not set", file=sys.stderr)
        return 1
    try:
        figures = estimate(folder, float(temperature))
    except NoiseError as error:
        print(f"int1_noise: {error}", file=sys.stderr)
        return 1
    print("Estimates from .noise, folded into 125 kHz at OSR 32, input-referred, differential.")
    print("Gate and junction current parts are left out of the sums and estimated per clock from the leakage.")
    print("The phase 2 sensor takes the charge that the units and the wiring take away, (C + Ctw)/Cs of the "
          "top-plate voltage, checked with a source of 4kTR in series with one OTA input.")
    print("The OTA share is split by a W + K/f fit of its phase 2 density from 1 kHz to 2 MHz, "
          "flicker counted from 1 Hz to 125 kHz.")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
