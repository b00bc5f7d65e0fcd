"""Behavioural model, its spectrum figures and its block-run parsers."""

import dataclasses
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
from model.allocation import element_levels, weighted_levels  # noqa: E402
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
        "comparator": {"stage_gain": 0.75, "latch_gain": 8.3, "stage_node_f": 50e-15, "latch_node_f": 37e-15,
                       "stage_noise_v2": 2.3e-5},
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


def test_cubic_input_term_bends_the_sampled_input():
    cubic = 4e-3
    amplitude = 0.8 * 10 ** (-3 / 20)
    print(f"ideal loop with a cubic input term of {cubic:g} / V^2 at -3 dBFS")
    bin_number = spectrum.coherent_bin(20e3, LENGTH)
    inputs = spectrum.tone(amplitude, bin_number, LENGTH)
    bent = ideal_parameters()
    bent.first = dataclasses.replace(bent.first, input_cubic_per_v2=cubic)
    record = simulate(bent, inputs, noise=False)

    # the same record as the straight model on the input bent beforehand
    straight = simulate(ideal_parameters(), inputs + cubic * inputs ** 3, noise=False)
    assert np.array_equal(record.codes, straight.codes) and np.array_equal(record.first, straight.first)
    assert not np.array_equal(record.codes, simulate(ideal_parameters(), inputs, noise=False).codes)

    # x + c3 x^3 gives a third harmonic of c3 A^2 / 4 of the fundamental
    power = np.abs(np.fft.rfft(record.levels_v * np.hanning(LENGTH))) ** 2
    third = np.sqrt(power[3 * bin_number - 1:3 * bin_number + 2].sum() / power[bin_number - 1:bin_number + 2].sum())
    print(f"  HD3 {20 * np.log10(third):.2f} dBc against {20 * np.log10(cubic * amplitude ** 2 / 4):.2f} dBc")
    assert third == pytest.approx(cubic * amplitude ** 2 / 4, rel=0.02)

    # records of their own cubic terms run together as each runs alone
    models = [ideal_parameters() for _ in range(3)]
    for model, value in zip(models, (0.0, cubic, -2 * cubic)):
        model.first = dataclasses.replace(model.first, input_cubic_per_v2=value)
    noises = [np.random.default_rng(seed).normal(0.0, 1e-4, 4096) for seed in range(3)]
    together = simulate_many(models, inputs[:4096], noise_v=noises, ota_v=[np.zeros(4096)] * 3)
    for model, run, noise in zip(models, together, noises):
        alone = simulate(model, inputs[:4096], noise_v=noise, ota_v=np.zeros(4096))
        assert np.array_equal(run.codes, alone.codes)
        assert np.allclose(run.first, alone.first, rtol=1e-12, atol=1e-15)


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
    for bench in ("modulator.py", "modulator_sine.py"):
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


# Records of the default mode as simulate gave them before the data-weighted mode:
# a digest of the codes and pointers and the sum of each state's magnitude
DEFAULT_RECORDS = {
    "rotating": ("3eb25f5ff8ea1e45", [420.1439799033254, 264.0873253445559, 1.161807930718069, 420.1296717047245]),
    "frozen": ("0b5ac2ba1bad943e", [420.7380120603732, 266.36117941428796, 1.210267037254323, 420.64930618706467]),
    "later": ("bfab9bc35294636d", [35.19275009420369, 22.10088527139284, 0.13084860743188223, 35.138694040647366]),
    "unchopped": ("6ee5f8d0246ea5f0", [420.04752534341566, 263.60668621000207, 1.1638807569469163,
                                       420.0446602467509]),
}


def test_default_mode_gives_the_records_it_gave_before():
    import hashlib
    model = Parameters.from_blocks(block_record(), 27.0, "tt")
    # decision noise came later and has tests of its own (tests/test_comparator_noise.py)
    model.decision_noise_v = 0.0
    model.element_plus_v = list(np.multiply(model.element_plus_v, 1 + 0.004 * np.sin(np.arange(8))))
    model.element_minus_v = list(np.multiply(model.element_minus_v, 1 + 0.003 * np.cos(np.arange(8))))
    inputs = 0.55 * np.sin(2 * np.pi * np.arange(3000) * 7 / 1024)
    trips = np.random.default_rng(2).normal(0.0, 6e-3, 15)
    records = {
        "rotating": simulate(model, inputs, seed=3),
        "frozen": simulate(model, inputs, trips, frozen=5, seed=4, weighted=False),
        "later": simulate(model, np.full(500, 0.175), noise=False, start=(0.01, -0.02), first_clock=24),
        "unchopped": simulate(model, inputs, seed=5, chop=False),
    }
    for name, record in records.items():
        digest = hashlib.sha256()
        for values in (record.codes, record.pointers):
            digest.update(np.asarray(values, dtype=np.int64).tobytes())
        sums = [float(np.sum(np.abs(getattr(record, state)))) for state in ("first", "second", "element_error_v",
                                                                             "sampled")]
        print(f"{name}: codes and pointers {digest.hexdigest()[:16]}, state sums {sums}")
        assert digest.hexdigest()[:16] == DEFAULT_RECORDS[name][0], name
        assert sums == pytest.approx(DEFAULT_RECORDS[name][1], rel=1e-12), name
        assert np.array_equal(record.minus, record.pointers), name


def perfect_parameters(plus_errors, minus_errors):
    """The plan's loop with integrators that settle at once and elements of their own errors on either side."""
    from model import ideal
    parameters = ideal_parameters(plus_errors)
    parameters.element_minus_v = list(0.02 * (1 + np.asarray(minus_errors)))
    parameters.first, parameters.second = ideal.perfect(parameters.first), ideal.perfect(parameters.second)
    return parameters


PLUS_ERRORS = np.array([0.3, -0.2, 0.1, -0.4, 0.25, 0.05, -0.15, 0.05]) / 100
MINUS_ERRORS = np.array([-0.1, 0.35, -0.25, 0.0, 0.15, -0.3, 0.2, 0.1]) / 100


def pointer_loop(parameters, inputs_v):
    """Codes, plus and minus pointers and input-referred element error of the loop, clock by clock, with the
    allocation of each clock taken from model.allocation.Pointer released with dwa_en held high."""
    from model.allocation import Pointer
    pointer = Pointer()
    pointer.assert_reset()
    for _ in range(3):
        pointer.rise(0, 0, dwa_en=1, code=8)
    pointer.release_reset()
    plus_v, minus_v = parameters.element_plus_v, parameters.element_minus_v
    mean_plus, mean_minus = float(np.mean(plus_v)), float(np.mean(minus_v))
    trips = sorted(parameters.trips_v)
    first = second = 0.0
    previous = 8
    codes, pluses, minuses, errors = [], [], [], []
    for value in inputs_v:
        code = int(sum(trip < second for trip in trips))
        pluses.append(pointer.rise(0, 0, dwa_en=1, code=previous))
        minuses.append(pointer.minus)
        assert pointer.weighted
        dac1 = error = 0.0
        for element, level in enumerate(pointer.levels(code)):
            if level == 1:
                dac1 += plus_v[element]
                error += plus_v[element] - mean_plus
            elif level == -1:
                dac1 -= minus_v[element]
                error -= minus_v[element] - mean_minus
        dac2 = sum(weight for bit, weight in enumerate(parameters.dac2_weights_v) if code >> bit & 1)
        first, second = (first + parameters.input_gain * value + parameters.offset1_v - dac1,
                         second + parameters.interstage_gain * first + parameters.offset2_v - dac2)
        codes.append(code)
        errors.append(error / parameters.input_gain)
        previous = code
    return np.array(codes), np.array(pluses), np.array(minuses), np.array(errors)


def test_weighted_records_follow_the_allocation_model_clock_by_clock():
    parameters = perfect_parameters(PLUS_ERRORS, MINUS_ERRORS)
    inputs = 0.72 * np.sin(2 * np.pi * np.arange(3000) * 5 / 1024) + 0.02 * np.sin(np.arange(3000) * 0.9)
    record = simulate(parameters, inputs, noise=False, weighted=True)
    codes, pluses, minuses, errors = pointer_loop(parameters, inputs)
    print(f"codes {sorted(set(codes.tolist()))}, plus pointer at {len(set(pluses.tolist()))} and minus pointer at "
          f"{len(set(minuses.tolist()))} positions, first pointers {pluses[:6].tolist()} and {minuses[:6].tolist()}")
    assert len(set(codes.tolist())) == 16 and len(set(pluses.tolist())) == len(set(minuses.tolist())) == 8
    assert np.array_equal(record.codes, codes)
    assert np.array_equal(record.pointers, pluses) and np.array_equal(record.minus, minuses)
    assert np.allclose(record.element_error_v, errors, rtol=1e-12, atol=1e-18)
    assert not np.array_equal(pluses, minuses)

    # the DAC1 level of each clock is I1's step less the integrated input, as the model's perfect loop has it
    dac1 = [sum(parameters.element_plus_v[element] if level > 0 else -parameters.element_minus_v[element]
                for element, level in enumerate(weighted_levels(int(code), int(up), int(down))) if level)
            for code, up, down in zip(codes, pluses, minuses)]
    steps = np.diff(np.concatenate([[0.0], record.first]))
    assert np.allclose(parameters.input_gain * inputs + parameters.offset1_v - steps, dac1, rtol=0, atol=1e-12)

    # barrel shifting gives another element error
    barrel = simulate(parameters, inputs, noise=False)
    assert not np.allclose(barrel.element_error_v, errors)

    # a record of the full model with noise and the chopper takes the allocation that Pointer gives its codes
    from model.allocation import Pointer
    full = Parameters.from_blocks(block_record(), 27.0, "tt")
    full.element_plus_v = list(np.multiply(full.element_plus_v, 1 + PLUS_ERRORS))
    full.element_minus_v = list(np.multiply(full.element_minus_v, 1 + MINUS_ERRORS))
    record = simulate(full, inputs, seed=6, weighted=True)
    pointer = Pointer()
    pointer.assert_reset()
    for _ in range(3):
        pointer.rise(0, 0, chop_en=1, dwa_en=1, code=8)
    pointer.release_reset()
    previous = 8
    plus_v, minus_v = np.array(full.element_plus_v), np.array(full.element_minus_v)
    for clock, code in enumerate(record.codes.tolist()):
        assert pointer.rise(0, 0, chop_en=1, dwa_en=1, code=previous) == record.pointers[clock]
        assert pointer.minus == record.minus[clock]
        levels = np.array(pointer.levels(code))
        error = (np.sum((plus_v - plus_v.mean())[levels > 0]) - np.sum((minus_v - minus_v.mean())[levels < 0]))
        assert record.element_error_v[clock] == pytest.approx(error / full.input_gain, rel=1e-9, abs=1e-18)
        previous = code
    print(f"full model: codes {sorted(set(record.codes.tolist()))} over {len(record.codes)} clocks")


def test_weighted_running_sum_follows_both_pointers():
    # From clock 2 on every pointer runs once around the elements of its sign, so the running sum of the element
    # error is each sign's partial sum of element deviations from 0 up to the next clock's pointer. The element
    # error is then the first difference of a sequence that takes one of 64 values, which is first-order shaping.
    parameters = perfect_parameters(PLUS_ERRORS, MINUS_ERRORS)
    inputs = 0.6 * np.sin(2 * np.pi * np.arange(4000) * 3 / 1024)
    record = simulate(parameters, inputs, noise=False, weighted=True)
    plus_v, minus_v = np.array(parameters.element_plus_v), np.array(parameters.element_minus_v)
    plus_sums = np.concatenate([[0.0], np.cumsum(plus_v - plus_v.mean())])
    minus_sums = np.concatenate([[0.0], np.cumsum(minus_v - minus_v.mean())])
    expected = (plus_sums[record.pointers[2:]] - minus_sums[record.minus[2:]]) / parameters.input_gain
    running = np.cumsum(record.element_error_v[1:-1])
    print(f"running sum within {np.abs(running).max() * 1e6:.2f} uV, largest miss "
          f"{np.abs(running - expected).max():.2e} V")
    assert np.allclose(running, expected, rtol=0, atol=1e-12)


def test_weighted_rotation_shapes_the_element_error():
    # data-weighted rotation shapes the element error to first order, and barrel shifting does not
    bin_number = spectrum.coherent_bin(20e3, LENGTH)
    inputs = spectrum.tone(0.8 * 10 ** (-3 / 20), bin_number, LENGTH)
    parameters = perfect_parameters(PLUS_ERRORS, MINUS_ERRORS)
    rms = {}
    for name, keywords in (("frozen", dict(frozen=0)), ("barrel", {}), ("weighted", dict(weighted=True))):
        record = simulate(parameters, inputs, noise=False, **keywords)
        rms[name] = spectrum.in_band_rms(record.element_error_v, bin_number)
    below_barrel = 20 * np.log10(rms["barrel"] / rms["weighted"])
    below_frozen = 20 * np.log10(rms["frozen"] / rms["weighted"])
    print(f"in-band element error {', '.join(f'{name} {value * 1e6:.3f} uV' for name, value in rms.items())}: "
          f"data-weighted {below_barrel:.1f} dB below barrel shifting and {below_frozen:.1f} dB below frozen")
    assert below_barrel > 12 and below_frozen > 25


def test_freeze_overrides_the_weighted_mode():
    parameters = perfect_parameters(PLUS_ERRORS, MINUS_ERRORS)
    inputs = 0.5 * np.sin(np.arange(2000) * 0.01)
    for position in (0, 5):
        barrel = simulate(parameters, inputs, noise=False, frozen=position)
        weighted = simulate(parameters, inputs, noise=False, frozen=position, weighted=True)
        for name in ("codes", "pointers", "minus", "first", "second", "element_error_v", "sampled"):
            assert np.array_equal(getattr(barrel, name), getattr(weighted, name)), name
    with pytest.raises(ModelError, match="weighted"):
        simulate(parameters, inputs, noise=False, weighted="yes")


def test_weighted_record_from_a_later_clock_takes_its_pointers():
    parameters = perfect_parameters(PLUS_ERRORS, MINUS_ERRORS)
    parameters.ota_offset_v = 1e-3
    inputs = 0.6 * np.sin(np.arange(1500) * 0.013)
    whole = simulate(parameters, inputs, noise=False, weighted=True)
    with pytest.raises(ModelError, match="start_pointers"):
        simulate(parameters, inputs[99:], noise=False, weighted=True, first_clock=100)
    for wrong in ((3,), (8, 0), (1.0, 2), (-1, 3)):
        with pytest.raises(ModelError, match="start_pointers"):
            simulate(parameters, inputs[99:], noise=False, weighted=True, first_clock=100, start_pointers=wrong)
    with pytest.raises(ModelError, match="cleared"):
        simulate(parameters, inputs, noise=False, weighted=True, start_pointers=(0, 0))
    with pytest.raises(ModelError, match="start_pointers"):
        simulate(parameters, inputs, noise=False, start_pointers=(0, 0), first_clock=100)

    # clock 100 on, from the states and pointers of the whole record, gives its tail
    for first_clock in (2, 3, 100):
        index = first_clock - 1
        start = (0.0, 0.0) if index == 0 else (whole.first[index - 1], whole.second[index - 1])
        tail = simulate(parameters, inputs[index:], noise=False, weighted=True, first_clock=first_clock, start=start,
                        start_pointers=(int(whole.pointers[index]), int(whole.minus[index])))
        for name in ("codes", "pointers", "minus"):
            assert np.array_equal(getattr(tail, name), getattr(whole, name)[index:]), (first_clock, name)
        assert np.allclose(tail.element_error_v, whole.element_error_v[index:], rtol=0, atol=1e-15)


def test_weighted_records_run_together_equal_each_run_alone():
    """simulate_many with an input and a mode of each record equals simulate record by record."""
    one = Integrator(0.8, [-0.4, -0.1, 0.2, 0.45], [300.0, 2000.0, 1500.0, 200.0], (-0.5, 0.55), 3e-9, 4e7)
    two = Integrator(0.9, [-0.3, 0.0, 0.3], [400.0, 2500.0, 600.0], (-0.42, 0.38), 5e-9, 2e7)
    rng = np.random.default_rng(8)
    models, inputs, frozen, modes, white_v, ota_v = [], [], [], [], [], []
    for record in range(6):
        elements = 0.02 * (1 + 0.01 * np.sin(np.arange(8) * (record + 1)))
        models.append(Parameters(0.2, -0.01, list(elements), list(elements[::-1] * 1.001), 1.25, 0.375,
                                 [0.05 * 2 ** bit for bit in range(4)], [(k - 7) * 0.025 for k in range(15)],
                                 one, two, 0.0, 0.0, 0.0, 1e-3, 1.02))
        inputs.append((0.1 * record - 0.3) + 0.4 * np.sin(np.arange(2500) * 0.011 * (record + 1)))
        frozen.append(3 if record == 4 else None)
        modes.append(record % 2 == 0 or record == 4)
        white_v.append(rng.normal(0.0, 1e-3, 2500))
        ota_v.append(rng.normal(0.0, 1e-4, 2500))
    together = simulate_many(models, inputs, frozen=frozen, noise_v=white_v, ota_v=ota_v, weighted=modes)
    for number, run in enumerate(together):
        alone = simulate(models[number], inputs[number], frozen=frozen[number], noise_v=white_v[number],
                         ota_v=ota_v[number], weighted=modes[number])
        for name in ("codes", "pointers", "minus"):
            assert np.array_equal(getattr(run, name), getattr(alone, name)), (number, name)
        for name in ("first", "second", "element_error_v", "sampled"):
            assert np.allclose(getattr(run, name), getattr(alone, name), rtol=1e-12, atol=1e-15), (number, name)
        print(f"record {number}, {'data-weighted' if modes[number] else 'barrel'}"
              f"{', frozen at 3' if frozen[number] is not None else ''}: codes {sorted(set(run.codes.tolist()))}")
    assert not np.array_equal(together[0].pointers, together[0].minus)
    assert np.array_equal(together[1].pointers, together[1].minus)
    with pytest.raises(ModelError, match="inputs"):
        simulate_many(models, inputs[:5], noise_v=white_v, ota_v=ota_v)
    with pytest.raises(ModelError, match="modes"):
        simulate_many(models, inputs, noise_v=white_v, ota_v=ota_v, weighted=modes[:5])
