"""Datasheet plots from the model bench's block runs of a sign-off run."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model as model_bench  # noqa: E402
from model import blocks, spectrum  # noqa: E402
from model.modulator import Parameters  # noqa: E402

TEMPERATURES = {"tt": 27.0, "ss_hot": 125.0, "ss_cold": -40.0, "ff_cold": -40.0}


def block_folders(run):
    """Block-run folders of the model bench at the four corners of one sign-off run."""
    folders = {corner: Path(run) / "spec" / "model" / corner / "blocks" for corner in TEMPERATURES}
    missing = [str(folder) for folder in folders.values() if not (folder / "blocks.json").is_file()]
    if missing:
        raise SystemExit(f"plots: no block record in {', '.join(missing)}")
    return folders


def load(corner, folder):
    record = json.loads((folder / "blocks.json").read_text())
    return Parameters.from_blocks(record, TEMPERATURES[corner], corner)


def worst_tone(parameters):
    """Tone and draw with the lowest SNDR, as the model bench reports it at a corner."""
    worst = None
    for draw in range(1, model_bench.TRIP_DRAWS + 1):
        errors = np.random.default_rng(draw).normal(0.0, model_bench.TRIP_SIGMA_V, 15)
        for frequency in model_bench.TONES_HZ:
            bin_number = spectrum.coherent_bin(frequency, model_bench.LENGTH)
            sndr, record = model_bench.tone_sndr(parameters, bin_number, errors)
            if worst is None or sndr < worst[0]:
                worst = (sndr, bin_number, record)
    return worst


def spectrum_plot(corner, sndr, bin_number, record, path):
    levels = record.levels_v[model_bench.WARM_UP:]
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
    bin_number = spectrum.coherent_bin(model_bench.TONES_HZ[0], model_bench.LENGTH)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for label, frozen in (("rotating", None), ("frozen at 0", 0)):
        _, record = model_bench.tone_sndr(parameters, bin_number, None, frozen=frozen)
        error = record.element_error_v[model_bench.WARM_UP:]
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
    for corner, folder in folders.items():
        table = blocks.read_columns(folder / "loop_filter" / "integrators.txt", 4)
        window = (table[:, 0] >= start - 2e-9) & (table[:, 0] <= start + 60e-9)
        time = (table[window, 0] - start) * 1e9
        values = table[window, 1]
        final = np.interp(start + 59.5e-9, table[:, 0], table[:, 1])
        axes.plot(time, (values - final) * 1e3, linewidth=0.8, label=corner)
    axes.set_xlabel("time from the phase 2 rise (ns)")
    axes.set_ylabel("I1 from its final value (mV)")
    axes.set_title("First integrator, full-scale DAC1 step, extracted DAC1 (block run)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 doc/plots.py build/signoff/modulator")
    folders = block_folders(sys.argv[1])
    worst = None
    for corner, folder in folders.items():
        parameters = load(corner, folder)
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
