"""Behavioural model, its spectrum figures and its block-run parsers."""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, spectrum  # noqa: E402
from model.blocks import dac1_elements, int1_noise, ngspice, ota_transfer  # noqa: E402
from model.allocation import element_levels  # noqa: E402
from model.modulator import Integrator, ModelError, Parameters, chop_states, simulate, simulate_many  # noqa: E402

LENGTH = 65536


def ideal_parameters(element_errors=None, offset_v=0.0, step_gain=1.0, flicker_k=0.0):
    """The plan's coefficients with equal elements, infinite gain and no noise unless given."""
    perfect = Integrator(0.0, [-1.0, 1.0], [1e12, 1e12], (-10.0, 10.0), 1e-12, 1e12)
    elements = 0.02 * (1 + np.asarray(element_errors if element_errors is not None else np.zeros(8)))
    return Parameters(0.2, -0.01, list(elements), list(elements), 1.25, 0.375,
                      [0.05 * 2 ** bit for bit in range(4)], [(k - 7) * 0.025 for k in range(15)],
                      perfect, perfect, 0.0, 0.0, flicker_k, offset_v, step_gain)


def block_record():
    return {
        "elements": {"p_f": [62.5e-15] * 8, "n_f": [62.5e-15] * 8, "baseline_p_f": 31.25e-15, "baseline_n_f": 31.25e-15},
        "dac2": {"p_f": [2 ** bit * 15.5e-15 for bit in range(4)], "n_f": [2 ** bit * 15.5e-15 for bit in range(4)]},
        "loop": {"input_gain": 0.2, "offset1_v": -0.01, "element_level_v": 0.02, "element_difference_v": 0.0,
                 "element_difference_uncertainty_v": 0.0, "level_square_v": 0.0, "level_square_uncertainty_v": 0.0,
                 "interstage_gain": 1.25, "offset2_v": 0.375, "dac2_scale_v": 0.75,
                 "dac2_weights_v": [0.05, 0.1, 0.2, 0.4],
                 "tau1_s": 2e-9, "slew1_v_per_s": 1e9, "tau2_s": 2e-9, "slew2_v_per_s": 1e9},
        "ota1": {"levels_v": [-0.5, 0.0, 0.5], "gains": [1000.0, 3000.0, 1000.0], "clip_v": [-0.7, 0.7],
                 "offset_v": 0.4e-3, "loop_offset_v": 1e-3, "outside_f": 7.5e-15},
        "ota2": {"levels_v": [-0.5, 0.0, 0.5], "gains": [1000.0, 3000.0, 1000.0], "clip_v": [-0.7, 0.7]},
        "trips_v": [(k - 7) * 0.025 for k in range(15)],
        "noise": {"ota_noise_uv": 50.0, "ota_white_uv": 30.0, "ota_flicker_k": 1.6e-10, "noise_uv": 70.0,
                  "top_wiring_f": 30e-15},
    }


def test_dc_mean_follows_the_input():
    print("ideal loop at +0.25 V and -0.13 V")
    for level in (0.25, -0.13):
        record = simulate(ideal_parameters(), np.full(2048, level), noise=False)
        mean = float(np.mean(record.levels_v[24:]))
        print(f"  input {level:+.3f} V, mean level {mean:+.5f} V")
        assert abs(mean - level) < 1e-3


def test_records_run_together_equal_each_run_alone():
    """simulate_many runs its records' clocks together; each record must equal simulate's on its own, in the
    slewing, interpolated and clipped cases, with the records' element levels, trip errors, pointers and
    noises their own."""
    one = Integrator(0.8, [-0.4, -0.1, 0.2, 0.45], [300.0, 2000.0, 1500.0, 200.0], (-0.5, 0.55), 3e-9, 4e7)
    two = Integrator(0.9, [-0.3, 0.0, 0.3], [400.0, 2500.0, 600.0], (-0.42, 0.38), 5e-9, 2e7)
    models, errors, frozen, white_v, ota_v = [], [], [], [], []
    inputs = 0.9 * np.sin(np.arange(3000) * 0.013) + 0.3 * np.sin(np.arange(3000) * 1.7)
    rng = np.random.default_rng(4)
    for record in range(6):
        elements = list(0.02 * (1 + 0.01 * np.sin(np.arange(8) + record)))
        models.append(Parameters(0.2, -0.01, elements, elements[::-1], 1.25, 0.375,
                                 [0.05 * 2 ** bit for bit in range(4)], [(k - 7) * 0.025 for k in range(15)],
                                 one, two, 0.0, 0.0, 0.0, 0.0, 1.0))
        errors.append(None if record == 0 else rng.normal(0.0, 6e-3, 15))
        frozen.append(None if record == 1 else record % 8)
        white_v.append(rng.normal(0.0, 1e-3, len(inputs)))
        ota_v.append(rng.normal(0.0, 1e-4, len(inputs)))
    together = simulate_many(models, inputs, errors, frozen, white_v, ota_v)
    cases = {"slewed": 0, "interpolated": 0, "clipped": 0}
    for number, run in enumerate(together):
        alone = simulate(models[number], inputs, errors[number], frozen=frozen[number], noise_v=white_v[number],
                         ota_v=ota_v[number])
        assert np.array_equal(run.codes, alone.codes) and np.array_equal(run.pointers, alone.pointers)
        for name in ("first", "second", "element_error_v", "sampled"):
            assert np.allclose(getattr(run, name), getattr(alone, name), rtol=1e-12, atol=1e-15), name
        for integrator, states in ((one, run.first), (two, run.second)):
            cases["interpolated"] += int(np.sum((states > integrator.levels_v[0]) & (states < integrator.levels_v[-1])))
            cases["clipped"] += int(np.sum(np.isin(states, integrator.clip_v)))
        cases["slewed"] += int(np.sum(np.abs(np.diff(run.second)) > two.linear_v))
    print(f"record clocks of both integrators: {cases}")
    assert min(cases.values()) > 50


def test_records_unlike_in_more_than_elements_run_alone():
    """Records whose integrators differ are run by simulate one by one, with the same result."""
    first = ideal_parameters()
    second = ideal_parameters()
    second.second = Integrator(0.9, [-0.3, 0.3], [400.0, 600.0], (-0.4, 0.4), 5e-9, 2e7)
    together = simulate_many([first, second], np.full(500, 0.1), noise_v=[np.zeros(500)] * 2,
                             ota_v=[np.zeros(500)] * 2)
    for model, run in zip((first, second), together):
        assert np.array_equal(run.second, simulate(model, np.full(500, 0.1), noise=False).second)


def test_ideal_sqnr_against_the_difference_equations():
    print("ideal loop at -3 dBFS")
    for frequency in (20e3, 120e3):
        bin_number = spectrum.coherent_bin(frequency, LENGTH)
        inputs = spectrum.tone(0.8 * 10 ** (-3 / 20), bin_number, LENGTH)
        record = simulate(ideal_parameters(), inputs, noise=False)
        sqnr = spectrum.sndr_db(record.levels_v, bin_number)
        print(f"  tone bin {bin_number}: SQNR {sqnr:.2f} dB")
        assert 83 < sqnr < 88


def test_one_element_error_doubled_doubles_its_noise():
    bin_number = spectrum.coherent_bin(20e3, LENGTH)
    inputs = spectrum.tone(0.5, bin_number, LENGTH)
    single = np.zeros(8)
    single[3] = 0.002
    rms = []
    for errors in (single, 2 * single):
        record = simulate(ideal_parameters(errors), inputs, noise=False, frozen=0)
        rms.append(spectrum.in_band_rms(record.element_error_v))
        print(f"element 3 at {errors[3] * 100:.2f} %: in-band element error {rms[-1] * 1e6:.2f} uV")
    assert 1.8 < rms[1] / rms[0] < 2.2


def test_rotation_moves_element_error_out_of_band():
    bin_number = spectrum.coherent_bin(20e3, LENGTH)
    inputs = spectrum.tone(0.5, bin_number, LENGTH)
    errors = np.array([0.3, -0.2, 0.1, -0.4, 0.25, 0.05, -0.15, 0.05]) / 100
    rotating = simulate(ideal_parameters(errors), inputs, noise=False)
    frozen = simulate(ideal_parameters(errors), inputs, noise=False, frozen=0)
    suppression = 20 * np.log10(spectrum.in_band_rms(frozen.element_error_v) / spectrum.in_band_rms(rotating.element_error_v))
    print(f"rotation against frozen: {suppression:.1f} dB")
    assert suppression > 10


def test_block_record_gives_parameters_and_a_missing_figure_fails():
    parameters = Parameters.from_blocks(block_record(), 27.0)
    print(f"white input noise {parameters.white_noise_v * 1e6:.1f} uV a clock")
    # kT/C as 4kT (C + Ctw)/Cs^2 with C = 0.53125 pF, Ctw = 30 fF and Cs = 0.5 pF at 300 K, and 30 uV of
    # white OTA noise in band
    ktc = np.sqrt(4 * 1.380649e-23 * 300.15 * 0.56125e-12 / 0.5e-12 ** 2)
    assert parameters.ktc_noise_v == pytest.approx(ktc, rel=1e-6)
    assert parameters.ota_white_v == pytest.approx(30e-6 * np.sqrt(32), rel=1e-6)
    assert parameters.white_noise_v == pytest.approx(np.hypot(ktc, 30e-6 * np.sqrt(32)), rel=1e-6)
    assert parameters.ota_flicker_k == 1.6e-10
    # CI1 = 0.5 pF / 0.2 and Cp = 7.5 fF outside the input quad and 20 fF of route
    assert parameters.chop_step_gain == pytest.approx(1 + 27.5e-15 / 2.5e-12, rel=1e-9)
    assert parameters.ota_offset_v == 1e-3
    for group, name in (("noise", "ota_white_uv"), ("noise", "ota_flicker_k"), ("noise", "top_wiring_f"),
                        ("loop", "tau1_s"), ("loop", "dac2_scale_v"), ("elements", "p_f"), ("dac2", "p_f"),
                        ("dac2", "n_f"), ("ota1", "offset_v"), ("ota1", "loop_offset_v"), ("ota1", "outside_f")):
        record = block_record()
        del record[group][name]
        with pytest.raises(ModelError, match=name):
            Parameters.from_blocks(record, 27.0)
    record = block_record()
    record["trips_v"] = record["trips_v"][:14]
    with pytest.raises(ModelError, match="trips_v"):
        Parameters.from_blocks(record, 27.0)


@pytest.mark.parametrize("wiring_f", [0.0, 30e-15, 60e-15])
def test_ktc_follows_the_top_plate_wiring_of_the_noise_referral(wiring_f):
    record = block_record()
    record["noise"]["top_wiring_f"] = wiring_f
    parameters = Parameters.from_blocks(record, 27.0)
    print(f"kT/C {parameters.ktc_noise_v * 1e6:.2f} uV a clock with {wiring_f * 1e15:.0f} fF of top-plate wiring")
    assert parameters.ktc_noise_v ** 2 == pytest.approx(4 * 1.380649e-23 * 300.15 * (0.53125e-12 + wiring_f)
                                                        / 0.5e-12 ** 2, rel=1e-9)


def test_silent_parameters_need_no_top_plate_wiring():
    record = block_record()
    del record["noise"]
    silent = Parameters.from_blocks(record, 27.0, "tt", noise=False)
    print(f"silent parameters: kT/C {silent.ktc_noise_v}")
    assert silent.ktc_noise_v is None
    with pytest.raises(ModelError, match="silent model only"):
        silent.white_noise_v


@pytest.mark.parametrize("wiring_f", [-1e-15, float("nan"), 1e-9])
def test_unusable_top_plate_wiring_stops_the_model(wiring_f):
    record = block_record()
    record["noise"]["top_wiring_f"] = wiring_f
    with pytest.raises(ModelError, match="top-plate wiring"):
        Parameters.from_blocks(record, 27.0)


def test_top_plate_wiring_read_from_the_noise_referral(tmp_path):
    lines = ["sampling_p_f = 4.9971200000e-13", "units_p_f = 5.3094375000e-13", "wiring_p_f = 3.0000000000e-14",
             "wiring_n_f = 3.2000000000e-14", "check_resistance = 1.0000000000e+04"]
    (tmp_path / "referral.txt").write_text("\n".join(lines) + "\n")
    wiring = int1_noise.top_wiring(tmp_path)
    print(f"top-plate wiring {wiring * 1e15:.2f} fF")
    assert wiring == pytest.approx(31e-15, rel=1e-9)
    for broken in (lines[:3], lines + ["wiring_n_f = 3e-14"], lines[:3] + ["wiring_n_f = garbled"],
                   lines[:3] + ["wiring_n_f = -3e-14"]):
        (tmp_path / "referral.txt").write_text("\n".join(broken) + "\n")
        with pytest.raises(blocks.BlockError, match="wiring_n_f"):
            int1_noise.top_wiring(tmp_path)
    (tmp_path / "referral.txt").unlink()
    with pytest.raises(blocks.BlockError, match="missing"):
        int1_noise.top_wiring(tmp_path)


def test_model_dac2_follows_the_measured_bits():
    record = block_record()
    record["dac2"]["p_f"][0] *= 1.006
    record["loop"]["dac2_weights_v"] = [0.06, 0.1, 0.2, 0.4]
    parameters = Parameters.from_blocks(record, 27.0)
    weights = np.array(parameters.dac2_weights_v)
    print(f"DAC2 weights {np.round(weights * 1e3, 4)} mV from an LSB 0.6 % high on its p side")
    assert weights.sum() == pytest.approx(0.75, rel=1e-12)
    assert weights[0] / weights[1] == pytest.approx(2.006 / 4, rel=1e-12)
    assert weights[2] / weights[1] == pytest.approx(2.0, rel=1e-12)
    for change in ({"p_f": [15.5e-15, 31e-15, 62e-15]}, {"n_f": [0.0, 31e-15, 62e-15, 124e-15]}):
        record = block_record()
        record["dac2"] |= change
        with pytest.raises(ModelError, match="DAC2 bit capacitances"):
            Parameters.from_blocks(record, 27.0)


def test_record_without_noise_serves_a_silent_model_only():
    record = block_record()
    del record["noise"]
    with pytest.raises(ModelError, match="noise.ota_white_uv"):
        Parameters.from_blocks(record, 27.0)
    silent = Parameters.from_blocks(record, 27.0, "tt", noise=False)
    full = Parameters.from_blocks(block_record(), 27.0, "tt")
    inputs = np.full(256, 0.25)
    # the silent model converts exactly as the full one does without noise
    assert np.array_equal(simulate(silent, inputs, noise=False).codes, simulate(full, inputs, noise=False).codes)
    with pytest.raises(ModelError, match="silent model only"):
        simulate(silent, inputs)
    # a record that holds noise figures still needs them to be valid
    record = block_record()
    record["noise"]["ota_flicker_k"] = -1.0
    with pytest.raises(ModelError, match="not a noise density"):
        Parameters.from_blocks(record, 27.0)


def test_bench_without_its_corner_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for bench in ("model.py", "modulator_dc.py"):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / bench)], cwd=tmp_path,
                              capture_output=True, text=True, env=environment)
        print(f"{bench}: exit {done.returncode}, {done.stderr.strip()}")
        assert done.returncode != 0
        assert "is not set" in done.stderr


def test_sndr_of_a_tone_with_known_noise():
    rng = np.random.default_rng(3)
    bin_number = spectrum.coherent_bin(20e3, LENGTH)
    signal = spectrum.tone(0.5, bin_number, LENGTH)
    noise = rng.normal(0.0, 1e-3, LENGTH)
    # white noise of 1 mV rms puts 1/32 of its power in band
    expected = 10 * np.log10(0.5 ** 2 / 2 / (1e-6 / 32))
    measured = spectrum.sndr_db(signal + noise, bin_number)
    print(f"SNDR {measured:.2f} dB against {expected:.2f} dB")
    assert measured == pytest.approx(expected, abs=0.3)
    assert spectrum.sndr_db(signal + 2 * noise, bin_number) == pytest.approx(expected - 6.02, abs=0.3)
    assert spectrum.in_band_rms(noise) == pytest.approx(1e-3 / np.sqrt(32), rel=0.05)


def test_harmonics_count_as_distortion():
    bin_number = spectrum.coherent_bin(20e3, LENGTH)
    signal = spectrum.tone(0.5, bin_number, LENGTH)
    third = spectrum.tone(0.5e-3, 3 * bin_number, LENGTH)
    fifth = spectrum.tone(0.5e-3, 5 * bin_number, LENGTH)
    measured = spectrum.sndr_db(signal + third + fifth, bin_number)
    print(f"two harmonics at -60 dBc: SNDR {measured:.2f} dB")
    assert measured == pytest.approx(60 - 10 * np.log10(2), abs=0.2)
    with pytest.raises(ValueError):
        spectrum.sndr_db(signal, 2000)


def test_element_capacitances_parse_and_refuse():
    lines = ["baseline cp_f = 3.0E-14", "baseline cn_f = 3.1E-14"]
    for element in range(8):
        lines += [f"element {element} cp_f = {9.3e-14 + element * 1e-17:.6E}", f"element {element} cn_f = 9.4E-14"]
    found = dac1_elements.element_capacitances("\n".join(lines))
    print(found)
    assert found["p_f"][7] == pytest.approx(6.3e-14 + 7e-17)
    assert found["n_f"][0] == pytest.approx(6.3e-14)
    with pytest.raises(blocks.BlockError, match=r"\[5\]"):
        dac1_elements.element_capacitances("\n".join(line for line in lines if not line.startswith("element 5 cn")))
    with pytest.raises(blocks.BlockError, match="no capacitance"):
        dac1_elements.element_capacitances("\n".join(lines).replace("element 2 cp_f = 9.302", "element 2 cp_f = 2.902"))


def test_settling_time_constant_and_slope():
    time = np.linspace(0, 60e-9, 6001)
    for tau in (3e-9, 6e-9):
        values = 0.1 * (1 - np.exp(-time / tau))
        found, slope = ngspice.settling(time, values, 0.0, 60e-9)
        print(f"tau {tau * 1e9:.1f} ns found {found * 1e9:.3f} ns, slope {slope:.3g} V/s")
        assert found == pytest.approx(tau, rel=0.02)
        assert slope == pytest.approx(0.1 / tau, rel=0.02)
    falling = -0.1 * (1 - np.exp(-time / 3e-9))
    assert ngspice.settling(time, falling, 0.0, 60e-9)[0] == pytest.approx(3e-9, rel=0.02)
    with pytest.raises(blocks.BlockError):
        ngspice.settling(time, np.zeros_like(time), 0.0, 60e-9)


def test_ota_transfer_gain_and_clipping():
    inputs = np.linspace(-2e-3, 2e-3, 2001)
    outputs = 0.7 * np.tanh(inputs * 3000 / 0.7)
    found = ota_transfer.ota_transfer(np.column_stack([inputs, outputs, inputs, np.full_like(inputs, 0.6)]))
    middle = found["gains"][len(found["gains"]) // 2]
    print(f"gain at the centre {middle:.1f}, clip {found['clip_v']}")
    assert middle == pytest.approx(3000, rel=0.01)
    assert found["clip_v"][1] == pytest.approx(0.7, rel=0.01)
    assert found["gains"][0] < 0.5 * middle
    with pytest.raises(blocks.BlockError):
        ota_transfer.ota_transfer(np.column_stack([inputs, np.full_like(inputs, 0.1), inputs,
                                                   np.full_like(inputs, 0.6)]))


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_columns(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 x\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(garbled, 2)
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0 1\n1 2\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(narrow, 4)


if __name__ == "__main__":
    raise SystemExit(pytest.main([__file__, "-s", "-v"]))


def test_chop_states_follow_the_release_sequence():
    assert chop_states(1, 6).tolist() == [1.0, 1.0, 1.0, -1.0, 1.0, -1.0]
    assert chop_states(0, 2).tolist() == [1.0, 1.0]
    assert chop_states(24, 3).tolist() == [-1.0, 1.0, -1.0]
    assert chop_states(1, 3, enabled=False).tolist() == [1.0, 1.0, 1.0]


def test_chopping_removes_the_ota_offset_from_the_mean():
    # The block runs hold the chopper straight, so their offsets hold the straight
    # state's -Vos. Chopping averages the virtual ground to zero, which moves the
    # mean by +Vos input-referred.
    means = {}
    for offset in (4e-3, -2e-3):
        for chop in (True, False):
            record = simulate(ideal_parameters(offset_v=offset, step_gain=1.12), np.full(4096, 0.175), noise=False,
                              chop=chop)
            means[offset, chop] = float(np.mean(record.levels_v[64:]))
        shift = means[offset, True] - means[offset, False]
        print(f"offset {offset * 1e3:+.1f} mV: mean moves by {shift * 1e3:+.3f} mV with the chopper on")
        assert shift == pytest.approx(offset, rel=0.1)


def test_chopper_toggle_steps_i1_by_twice_the_offset():
    # In an ideal loop I1 moves by the integrated input, the chopped offset that
    # enters as an input, and DAC1, and at a toggle also by k (s_before - s_after) Vos,
    # s being +1 straight: +2 k Vos into the crossed state, -2 k Vos back.
    offset, gain, level = 1e-3, 1.25, 0.175
    record = simulate(ideal_parameters(offset_v=offset, step_gain=gain), np.full(64, level), noise=False)
    # chopper state of clocks 0 to 64, straight to clock 3, then crossed in even clocks
    numbers = np.arange(0, 65)
    signs = np.where((numbers <= 3) | (numbers % 2 == 1), 1.0, -1.0)
    before, after = signs[:-1], signs[1:]
    dac1 = np.array([0.02 * sum(element_levels(int(code), int(pointer)))
                     for code, pointer in zip(record.codes, record.pointers)])
    integrated = 0.2 * (level + (1 - after) * offset) - 0.01 - dac1
    steps = np.diff(np.concatenate([[0.0], record.first])) - integrated
    crossing, returning = after < before, after > before
    print(f"{crossing.sum()} toggles into the crossed state, {returning.sum()} back, steps of "
          f"{steps[crossing].mean() * 1e3:+.4f} and {steps[returning].mean() * 1e3:+.4f} mV")
    assert crossing.sum() == 31 and returning.sum() == 30
    assert steps[crossing] == pytest.approx(np.full(31, 2 * gain * offset), abs=1e-9)
    assert steps[returning] == pytest.approx(np.full(30, -2 * gain * offset), abs=1e-9)
    assert steps[before == after] == pytest.approx(np.zeros(3), abs=1e-9)


def test_chopping_moves_ota_flicker_out_of_band():
    bin_number = spectrum.coherent_bin(20e3, LENGTH)
    inputs = spectrum.tone(0.5, bin_number, LENGTH)
    sndr = {}
    for chop in (False, True):
        record = simulate(ideal_parameters(offset_v=1e-3, step_gain=1.12, flicker_k=1e-8), inputs, seed=5, chop=chop)
        sndr[chop] = spectrum.sndr_db(record.levels_v, bin_number)
        print(f"chopper {'on' if chop else 'off'}: SNDR {sndr[chop]:.2f} dB with 1/f noise of 1e-8 V^2")
    assert sndr[True] > sndr[False] + 10


def test_noise_sequences_must_come_together():
    with pytest.raises(ModelError, match="together"):
        simulate(ideal_parameters(), np.zeros(16), noise_v=np.zeros(16))
    with pytest.raises(ModelError, match="16 clocks"):
        simulate(ideal_parameters(), np.zeros(16), noise_v=np.zeros(15), ota_v=np.zeros(16))


def test_chop_states_match_the_logic_model():
    from model.allocation import chop_sequence
    # the chopper runs clock n in the state that chop had in clock n - 1
    logic = np.array([0] + chop_sequence(40)[:-1])
    print(f"chopper state of clocks 1 to 8: {logic[:8].tolist()}")
    assert chop_states(1, 40).tolist() == np.where(logic == 0, 1.0, -1.0).tolist()
