"""Datasheet plots from the block runs of a sign-off run."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model_sndr  # noqa: E402
from model import blocks, spectrum  # noqa: E402
from model.modulator import Parameters  # noqa: E402

TEMPERATURES = {"tt": 27.0, "ss_hot": 125.0, "ss_cold": -40.0, "ff_cold": -40.0}


def load(folder):
    corner = folder.name.rsplit("-", 1)[0]
    if corner not in TEMPERATURES:
        raise SystemExit(f"plots: {folder} is not a corner's block folder")
    record = json.loads((folder / "blocks.json").read_text())
    return corner, Parameters.from_blocks(record, TEMPERATURES[corner], corner)


def worst_tone(parameters):
    """Tone and draw with the lowest SNDR, as model_sndr reports it."""
    worst = None
    for draw in range(1, model_sndr.TRIP_DRAWS + 1):
        errors = np.random.default_rng(draw).normal(0.0, model_sndr.TRIP_SIGMA_V, 15)
        for frequency in model_sndr.TONES_HZ:
            bin_number = spectrum.coherent_bin(frequency, model_sndr.LENGTH)
            sndr, record = model_sndr.tone_sndr(parameters, bin_number, errors)
            if worst is None or sndr < worst[0]:
                worst = (sndr, bin_number, record)
    return worst


def spectrum_plot(corner, sndr, bin_number, record, path):
    levels = record.levels_v[model_sndr.WARM_UP:]
    window = np.hanning(len(levels))
    power = np.abs(np.fft.rfft((levels - levels.mean()) * window)) ** 2
    peak = power[bin_number - 3: bin_number + 4].sum()
    frequency = np.arange(len(power)) * spectrum.CLOCK_HZ / len(levels)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / peak + 1e-30), linewidth=0.6)
    axes.axvline(spectrum.BAND_HZ, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlim(1e3, 4e6)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dB against the tone")
    axes.set_title(f"Model output spectrum at {corner}, {frequency[bin_number] / 1e3:.1f} kHz, "
                   f"SNDR {sndr:.1f} dB (estimate)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def mismatch_plot(corner, parameters, path):
    bin_number = spectrum.coherent_bin(model_sndr.TONES_HZ[0], model_sndr.LENGTH)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for label, frozen in (("rotating", None), ("frozen at 0", 0)):
        _, record = model_sndr.tone_sndr(parameters, bin_number, None, frozen=frozen)
        error = record.element_error_v[model_sndr.WARM_UP:]
        power = np.abs(np.fft.rfft(error * np.hanning(len(error)))) ** 2
        frequency = np.arange(len(power)) * spectrum.CLOCK_HZ / len(error)
        rms = spectrum.in_band_rms(error)
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-40), linewidth=0.6,
                      label=f"{label}, {rms * 1e6:.2f} uV in band")
    axes.axvline(spectrum.BAND_HZ, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlim(1e3, 4e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("element error (dB, arbitrary)")
    axes.set_title(f"DAC1 element error at {corner}, extracted elements (model)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def settling_plot(folders, path):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    schedule = blocks.loop_schedule()
    full = len(schedule) - 4
    start = blocks.FIRST_RISE_S + full * blocks.CLOCK_S + 62.5e-9
    for folder in folders:
        table = blocks.read_columns(folder / "loop_filter" / "integrators.txt", 4)
        window = (table[:, 0] >= start - 2e-9) & (table[:, 0] <= start + 60e-9)
        time = (table[window, 0] - start) * 1e9
        values = table[window, 1]
        final = np.interp(start + 59.5e-9, table[:, 0], table[:, 1])
        axes.plot(time, (values - final) * 1e3, linewidth=0.8, label=folder.name.rsplit("-", 1)[0])
    axes.set_xlabel("time from the phase 2 rise (ns)")
    axes.set_ylabel("I1 from its final value (mV)")
    axes.set_title("First integrator, full-scale DAC1 step, extracted DAC1 (block run)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    folders = sorted({Path(name).resolve().parent for name in sys.argv[1:]})
    if not folders:
        raise SystemExit("usage: python3 doc/plots.py build/blocks/CORNER-KEY/blocks.json ...")
    worst = None
    for folder in folders:
        corner, parameters = load(folder)
        sndr, bin_number, record = worst_tone(parameters)
        print(f"{corner}: worst SNDR {sndr:.2f} dB at bin {bin_number}", flush=True)
        if worst is None or sndr < worst[0]:
            worst = (sndr, corner, parameters, bin_number, record)
    sndr, corner, parameters, bin_number, record = worst
    spectrum_plot(corner, sndr, bin_number, record, ROOT / "doc" / "spectrum.png")
    mismatch_plot(corner, parameters, ROOT / "doc" / "mismatch.png")
    settling_plot(folders, ROOT / "doc" / "settling.png")
    print("wrote doc/spectrum.png, doc/mismatch.png and doc/settling.png")


if __name__ == "__main__":
    main()
