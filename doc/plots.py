"""Datasheet plots from the modulator bench's block runs of a sign-off run."""

import json
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import modulator as model_bench  # noqa: E402
from model import blocks, spectrum  # noqa: E402
from model.blocks import loop_filter  # noqa: E402
from model.modulator import Parameters, simulate  # noqa: E402

TEMPERATURES = {"tt": 27.0, "ss_hot": 125.0, "ss_cold": -40.0, "ff_cold": -40.0}


def block_folders(run):
    """Block-run folders of the modulator bench at the four corners of one sign-off run."""
    folders = {corner: Path(run) / "spec" / "modulator" / corner / "blocks" for corner in TEMPERATURES}
    missing = [str(folder) for folder in folders.values() if not (folder / "blocks.json").is_file()]
    if missing:
        raise SystemExit(f"plots: no block record in {', '.join(missing)}")
    return folders


def load(corner, folder):
    record = json.loads((folder / "blocks.json").read_text())
    return Parameters.from_blocks(record, TEMPERATURES[corner], corner)


def sample_elements(run):
    """Element capacitances of the mismatch sample whose elements spread the most."""
    found = {}
    for path in sorted((Path(run) / "spec" / "modulator").glob("tt_sample_*/blocks/blocks.json")):
        elements = json.loads(path.read_text())["elements"]
        units = np.add(elements["p_f"], elements["n_f"])
        found[path.parts[-3]] = (float(np.std(units / units.mean())), elements)
    if not found:
        raise SystemExit(f"plots: no mismatch sample's block record in {run}")
    name = max(found, key=lambda key: found[key][0])
    return name, found[name][1]


def worst_tone(parameters, record):
    """Tone and draw with the lowest SNDR, as the modulator bench reports it at a corner, with the draw's DAC2."""
    worst = None
    for errors, model in model_bench.trip_draws(parameters, record).values():
        for bin_number in model_bench.tone_bins():
            sndr, run = model_bench.tone_sndr(model, bin_number, errors)
            if worst is None or sndr < worst[0]:
                worst = (sndr, bin_number, run, errors, model.dac2_weights_v)
    return worst


def amplitude_plot(corner, record, errors, dac2_weights_v, sample, path):
    """Model SNDR against input amplitude, rotation on and frozen, on a mismatch sample's elements."""
    name, elements = sample
    record = dict(record, elements=elements)
    parameters = Parameters.from_blocks(record, TEMPERATURES[corner], corner)
    parameters.dac2_weights_v = list(dac2_weights_v)
    bin_number = spectrum.coherent_bin(model_bench.SUPPRESSION_TONE_HZ, model_bench.LENGTH)
    amplitudes = np.arange(-60, 0, 3.0).tolist() + [-1.0]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for label, frozen in (("rotating", None), ("frozen at 0", 0)):
        sndrs = []
        for dbfs in amplitudes:
            inputs = np.concatenate([np.zeros(model_bench.WARM_UP),
                                     spectrum.tone(0.8 * 10 ** (dbfs / 20), bin_number, model_bench.LENGTH)])
            run = simulate(parameters, inputs, errors, frozen=frozen, seed=bin_number)
            sndrs.append(spectrum.sndr_db(run.levels_v[model_bench.WARM_UP:], bin_number))
        print(f"{label}: SNDR {sndrs[0]:.1f} dB at {amplitudes[0]:.0f} dBFS, {max(sndrs):.1f} dB at best, "
              f"{sndrs[-1]:.1f} dB at -1 dBFS", flush=True)
        axes.plot(amplitudes, sndrs, marker=".", linewidth=0.8, label=f"{label}, peak {max(sndrs):.1f} dB")
    axes.axhline(70, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 125 kHz (dB)")
    axes.set_title(f"Model SNDR at {corner}, {bin_number * spectrum.CLOCK_HZ / model_bench.LENGTH / 1e3:.1f} kHz, "
                   f"elements of {name.replace('_', ' ')} (estimate)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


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
    bin_number = spectrum.coherent_bin(model_bench.SUPPRESSION_TONE_HZ, model_bench.LENGTH)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for label, frozen in (("rotating", None), ("frozen at 0", 0)):
        _, record = model_bench.tone_sndr(parameters, bin_number, None, frozen=frozen)
        error = record.element_error_v[model_bench.WARM_UP:]
        power = np.abs(np.fft.rfft(error * np.hanning(len(error)))) ** 2
        frequency = np.arange(len(power)) * spectrum.CLOCK_HZ / len(error)
        rms = spectrum.in_band_rms(error, bin_number)
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-40), linewidth=0.6,
                      label=f"{label}, {rms * 1e6:.2f} uV in band without the signal bins")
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


def read_sweep(path):
    """Levels and the barrel and data-weighted in-band element error (uV) of one modulator bench's DC sweep file."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plots: no DC sweep file {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# benches/modulator.py at "):
        raise SystemExit(f"plots: {path} does not begin with the modulator bench's header line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != 3 or not np.isfinite(values).all():
            raise SystemExit(f"plots: {path} line {number} is not three numbers: {line!r}")
        rows.append(values)
    if len(rows) != len(model_bench.SWEEP_INPUTS_V):
        raise SystemExit(f"plots: {path} holds {len(rows)} inputs, not {len(model_bench.SWEEP_INPUTS_V)}")
    table = np.array(rows)
    if not np.allclose(table[:, 0], model_bench.SWEEP_INPUTS_V, atol=1e-6):
        raise SystemExit(f"plots: the inputs of {path} are not those of the modulator bench's sweep")
    return table[:, 0], table[:, 1], table[:, 2]


def run_name(run):
    """The commit of the checkout that holds a sign-off run folder, or the folder itself outside a checkout."""
    found = subprocess.run(["git", "-C", str(Path(run).resolve()), "rev-parse", "--short=7", "HEAD"],
                           capture_output=True, text=True)
    if found.returncode == 0 and found.stdout.strip():
        return f"sign-off run of {found.stdout.strip()}"
    return f"sign-off run in {run}"


def sweep_plot(run, cases, path):
    """In-band element error of the DC sweep in both modes, one panel a corner or sample."""
    figure, panels = plt.subplots(1, len(cases), figsize=(6, 3.2), dpi=100, sharey=True)
    for axes, case in zip(np.atleast_1d(panels), cases):
        levels, barrel, weighted = read_sweep(Path(run) / "spec" / "modulator" / case / model_bench.SWEEP_FILE)
        axes.semilogy(levels, barrel, marker=".", linewidth=0.8, label="barrel shifting")
        axes.semilogy(levels, weighted, marker=".", linewidth=0.8, label="data-weighted")
        axes.set_title(case.replace("_", " "), fontsize=9)
        axes.set_xlabel("DC input (V)")
        axes.grid(True, which="both", linewidth=0.3)
        print(f"{case}: DC sweep worst {barrel.max():.2f} uV barrel, {weighted.max():.2f} uV data-weighted",
              flush=True)
    np.atleast_1d(panels)[0].set_ylabel("element error in band (uV rms)")
    np.atleast_1d(panels)[0].legend(fontsize=8)
    figure.suptitle(f"DAC1 element error against DC input, DC bins left out (modulator bench, {run_name(run)})",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def settling_plot(folders, path):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    schedule = loop_filter.loop_schedule()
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
    sample = sample_elements(sys.argv[1])
    worst = None
    for corner, folder in folders.items():
        parameters = load(corner, folder)
        # the corner's draws take DAC2's unit areas from the netlist that its modulator bench simulated
        os.environ["SIGNOFF_NETLIST"] = str(folder.parent / "cells.spice")
        os.environ.pop("SIGNOFF_SEED", None)
        sndr, bin_number, record, errors, dac2_weights_v = worst_tone(parameters,
                                                                   json.loads((folder / "blocks.json").read_text()))
        print(f"{corner}: worst SNDR {sndr:.2f} dB at bin {bin_number}", flush=True)
        if worst is None or sndr < worst[0]:
            worst = (sndr, corner, parameters, bin_number, record, errors, dac2_weights_v)
    sndr, corner, parameters, bin_number, record, errors, dac2_weights_v = worst
    spectrum_plot(corner, sndr, bin_number, record, ROOT / "doc" / "spectrum.png")
    mismatch_plot(corner, parameters, ROOT / "doc" / "mismatch.png")
    settling_plot(folders, ROOT / "doc" / "settling.png")
    block_record = json.loads((folders[corner] / "blocks.json").read_text())
    amplitude_plot(corner, block_record, errors, dac2_weights_v, sample, ROOT / "doc" / "amplitude.png")
    sweep_plot(sys.argv[1], [corner, sample[0]], ROOT / "doc" / "dc_sweep.png")
    print("wrote doc/spectrum.png, doc/mismatch.png, doc/settling.png, doc/amplitude.png and doc/dc_sweep.png")


if __name__ == "__main__":
    main()
