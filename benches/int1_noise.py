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

# PSP gate and junction current parts
# In the static network these currents charge the virtual ground, which has no
# DC path but a noiseless 1 GOhm, so .noise integrates them as 1/f^2 from 1 Hz.
# In the clocked loop only the charge of one clock counts, so they are estimated
# from the leakage current instead.
LEAKAGE_PART = re.compile(r"_i[gb][a-z]*$")
DEVICE_TOTAL = re.compile(r"n(sg13_lv_[np]mos|r\d+)$")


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


def device_parts(entries):
    """Output noise parts of each device, without the device totals."""
    parts = []
    for name, value in entries:
        if not name.startswith("onoise_total_"):
            continue
        part = name[len("onoise_total_"):]
        if DEVICE_TOTAL.search(part):
            continue
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"noise part {name} is {value}")
        parts.append((part, value))
    if not parts:
        raise NoiseError("no device noise parts found")
    return parts


def root_sum_square(parts, within=None):
    return math.sqrt(sum(value ** 2 for name, value in parts
                         if not LEAKAGE_PART.search(name)
                         and (within is None or within in name)))


def estimate(folder, temperature_c):
    """In-band input-referred totals, in uV, of the whole network and of the OTA."""
    folder = Path(folder)
    sampling = device_parts(read_totals(folder / "noise_phase1.txt"))
    integrating = device_parts(read_totals(folder / "noise_phase2.txt"))
    band = device_parts(read_totals(folder / "noise_band.txt"))
    if not any(".xota." in name for name, _ in integrating):
        raise NoiseError("the integrating network has no OTA noise parts")

    # check that rppd makes thermal noise
    rppd = dict(read_totals(folder / "noise_rppd.txt"))
    if "onoise_total" not in rppd:
        raise NoiseError("noise_rppd.txt has no onoise_total")
    kelvin = temperature_c + 273.15
    ratio = rppd["onoise_total"] / math.sqrt(BOLTZMANN * kelvin / RPPD_CHECK_CAP_F)
    if abs(ratio - 1) > RPPD_TOLERANCE:
        raise NoiseError(f"rppd gives {ratio:.3f} of kT/C, so its thermal noise is not modelled")

    # fold the sampled totals into the band, add the direct low-frequency part
    phase1 = root_sum_square(sampling)
    phase2 = root_sum_square(integrating)
    direct = root_sum_square(band)
    ota_phase2 = root_sum_square(integrating, ".xota.")
    ota_direct = root_sum_square(band, ".xota.")
    total = math.sqrt((phase1 ** 2 + phase2 ** 2) / OVERSAMPLING + direct ** 2)
    ota = math.sqrt(ota_phase2 ** 2 / OVERSAMPLING + ota_direct ** 2)
    switches = math.sqrt(max(phase1 ** 2 + phase2 ** 2 - ota_phase2 ** 2, 0) / OVERSAMPLING)

    # leakage shot noise as the charge it adds in a clock
    leakage = dict(read_totals(folder / "leakage_current.txt"))
    if "leakage_current" not in leakage:
        raise NoiseError("leakage_current.txt has no leakage_current")
    leakage_variance = 2 * ELECTRON * abs(leakage["leakage_current"]) * CLOCK_S / SAMPLING_CAP_F ** 2
    leakage_noise = math.sqrt(leakage_variance / OVERSAMPLING)
    return {"noise_uv": total * 1e6, "ota_noise_uv": ota * 1e6, "ktc_noise_uv": switches * 1e6,
            "leakage_noise_uv": leakage_noise * 1e6, "rppd_ktc_ratio": ratio}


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
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
