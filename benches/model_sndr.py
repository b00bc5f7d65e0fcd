"""Model SNDR at one corner from its block runs."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks, corner, spectrum  # noqa: E402
from model.modulator import ModelError, simulate  # noqa: E402

LENGTH = 65536
WARM_UP = 512
AMPLITUDE_V = 0.8 * 10 ** (-3 / 20)
TONES_HZ = (20e3, 120e3)
TRIP_SIGMA_V = 6e-3
TRIP_DRAWS = 4


def tone_sndr(parameters, bin_number, trip_errors, frozen=None):
    inputs = np.concatenate([np.zeros(WARM_UP), spectrum.tone(AMPLITUDE_V, bin_number, LENGTH)])
    record = simulate(parameters, inputs, trip_errors, frozen=frozen, seed=bin_number)
    return spectrum.sndr_db(record.levels_v[WARM_UP:], bin_number), record


def main():
    parameters = corner.parameters()
    print(f"model at {parameters.label}: input noise {parameters.input_noise_v * 1e6:.1f} uV rms a clock "
          "(kT/C and the OTA's .noise estimate)", flush=True)

    # every tone against every draw of trip-point errors
    worst = None
    for draw in range(1, TRIP_DRAWS + 1):
        errors = np.random.default_rng(draw).normal(0.0, TRIP_SIGMA_V, 15)
        for frequency in TONES_HZ:
            bin_number = spectrum.coherent_bin(frequency, LENGTH)
            sndr, _ = tone_sndr(parameters, bin_number, errors)
            print(f"draw {draw}, tone {bin_number * spectrum.CLOCK_HZ / LENGTH / 1e3:.2f} kHz: "
                  f"SNDR {sndr:.2f} dB", flush=True)
            worst = sndr if worst is None else min(worst, sndr)

    # element error in band with rotation and with the pointer frozen
    bin_number = spectrum.coherent_bin(TONES_HZ[0], LENGTH)
    _, rotating = tone_sndr(parameters, bin_number, None)
    _, frozen = tone_sndr(parameters, bin_number, None, frozen=0)
    rotating_rms = spectrum.in_band_rms(rotating.element_error_v[WARM_UP:])
    frozen_rms = spectrum.in_band_rms(frozen.element_error_v[WARM_UP:])
    if rotating_rms <= 0 or frozen_rms <= 0:
        raise ModelError("the element errors give no in-band power")
    print(f"element error in band: {rotating_rms * 1e6:.3f} uV rotating, {frozen_rms * 1e6:.3f} uV frozen")

    print("SNDR is an estimate: its noise includes the OTA noise estimate from .noise")
    print(f"sndr_db = {worst:.3f}")
    print(f"mismatch_suppression_db = {20 * np.log10(frozen_rms / rotating_rms):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, blocks.BlockError, ValueError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        sys.exit(1)
