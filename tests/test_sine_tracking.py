"""Tests of the sine-tracking post script."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import sine_tracking as st  # noqa: E402

CLOCK = 125e-9
FREQUENCY = 125e3
AMPLITUDE = 0.566
OMEGA = 2 * math.pi * FREQUENCY * CLOCK


def stimulus(**changes):
    values = {
        "frequency_hz": FREQUENCY,
        "amplitude_v": AMPLITUDE,
        "clock_s": CLOCK,
        "first_clock_s": 5e-9,
        "sample_offset_s": 60e-9,
        "phase_rad": 0.0,
        "settle_clocks": 24,
        "record_clocks": 96,
    }
    values.update(changes)
    return values


def ideal_codes(values, clocks):
    """Codes of an ideal second-order loop with the project's coefficients."""
    i1 = i2 = 0.0
    codes = []
    for n in range(clocks):
        t = values["first_clock_s"] + n * values["clock_s"] + values["sample_offset_s"]
        u = values["amplitude_v"] * math.sin(2 * math.pi * values["frequency_hz"] * t + values["phase_rad"])
        code = sum(1 for j in range(-7, 8) if i2 > j * 0.025)
        v = 0.1 * (code - 7.5)
        i2 = i2 + 1.25 * i1 - 0.5 * v
        i1 = i1 + 0.2 * (u - v)
        codes.append(code)
    return codes


def record_length(values):
    return int(values["settle_clocks"] + values["record_clocks"])


def write_record(folder, codes, values):
    with open(folder / "codes.txt", "w") as handle:
        for index, code in enumerate(codes):
            handle.write(f" {float(index):.10e}  {float(code):.10e} \n")
    with open(folder / "stimulus.txt", "w") as handle:
        for key, value in values.items():
            handle.write(f"{key} {value}\n")


def test_known_tone_ratio():
    print("two tones of known ratio through the sinc3 filter")
    clocks = np.arange(1024)
    ratio_db = 50.0
    spur = AMPLITUDE * 10 ** (-ratio_db / 20)
    levels = AMPLITUDE * np.sin(OMEGA * clocks + 0.3) + spur * np.sin(3 * OMEGA * clocks)
    values = stimulus()
    result = st.track(levels, values, 0)
    expected = ratio_db + 20 * math.log10(st.sinc3_gain(OMEGA) / st.sinc3_gain(3 * OMEGA))
    assert result["tracking_db"] == pytest.approx(expected, abs=0.3)
    assert result["fitted_amplitude_v"] == pytest.approx(AMPLITUDE * st.sinc3_gain(OMEGA), rel=1e-3)


def test_ideal_loop_record(tmp_path):
    print("ideal loop record: tracks with no gain or phase error")
    values = stimulus()
    write_record(tmp_path, ideal_codes(values, record_length(values)), values)
    result = st.analyse(str(tmp_path))
    assert result["tracking_db"] > 45
    assert abs(result["gain_error_db"]) < 0.2
    assert abs(result["phase_error_deg"]) < 3


def test_half_amplitude_is_caught(tmp_path):
    print("codes at half the stated amplitude must fail")
    values = stimulus()
    write_record(tmp_path, ideal_codes(stimulus(amplitude_v=AMPLITUDE / 2), record_length(values)), values)
    with pytest.raises(st.RecordError, match="dB from the input sine"):
        st.analyse(str(tmp_path))


def test_double_amplitude_is_caught(tmp_path):
    print("stated amplitude twice the converted one must fail")
    values = stimulus(amplitude_v=AMPLITUDE / 2)
    write_record(tmp_path, ideal_codes(stimulus(), record_length(values)), values)
    with pytest.raises(st.RecordError, match="dB from the input sine"):
        st.analyse(str(tmp_path))


def test_swapped_sign_is_caught(tmp_path):
    print("inverted input must fail on phase")
    values = stimulus()
    write_record(tmp_path, ideal_codes(stimulus(phase_rad=math.pi), record_length(values)), values)
    with pytest.raises(st.RecordError, match="phase"):
        st.analyse(str(tmp_path))


def test_missing_code_file(tmp_path):
    print("missing code record must fail")
    values = stimulus()
    write_record(tmp_path, ideal_codes(values, record_length(values)), values)
    os.remove(tmp_path / "codes.txt")
    with pytest.raises(st.RecordError, match="missing"):
        st.analyse(str(tmp_path))


def test_garbled_code_line(tmp_path):
    print("a garbled code line must fail")
    values = stimulus()
    write_record(tmp_path, ideal_codes(values, record_length(values)), values)
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    lines[40] = " 4.0000000000e+01  nan?"
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(st.RecordError, match="not a number"):
        st.analyse(str(tmp_path))


def test_code_out_of_range(tmp_path):
    print("a code above 15 must fail")
    values = stimulus()
    codes = ideal_codes(values, record_length(values))
    codes[60] = 17
    write_record(tmp_path, codes, values)
    with pytest.raises(st.RecordError, match="4-bit code"):
        st.analyse(str(tmp_path))


def test_truncated_record(tmp_path):
    print("a record cut short must fail")
    values = stimulus()
    write_record(tmp_path, ideal_codes(values, record_length(values) - 1), values)
    with pytest.raises(st.RecordError, match="expected"):
        st.analyse(str(tmp_path))


def test_main_exit_code(tmp_path, monkeypatch, capsys):
    print("main exits non-zero without a record and prints the figure with one")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert st.main() == 1
    values = stimulus()
    write_record(tmp_path, ideal_codes(values, record_length(values)), values)
    assert st.main() == 0
    assert "tracking_db = " in capsys.readouterr().out


def pure_sine(clocks, shift=0, amplitude=AMPLITUDE):
    return amplitude * np.sin(OMEGA * (np.arange(clocks) - shift) + 0.4)


def signal_rms():
    return AMPLITUDE * st.sinc3_gain(OMEGA) / math.sqrt(2)


def test_identical_records_agree_to_the_cap():
    print("identical records give the cap")
    levels = pure_sine(96)
    assert st.agreement_db(levels, levels.copy(), AMPLITUDE, OMEGA) == st.AGREEMENT_CAP_DB


def test_known_offset():
    print("a 10 mV offset between the records")
    levels = pure_sine(96)
    expected = 20 * math.log10(signal_rms() / 0.01)
    assert st.agreement_db(levels, levels + 0.01, AMPLITUDE, OMEGA) == pytest.approx(expected, abs=1e-6)


def test_one_code_offset_through_the_code_check():
    print("codes one step apart give the 0.1 V offset")
    codes = np.array(ideal_codes(stimulus(), 120)[24:])
    assert codes.max() < 15
    first = st.check_codes(codes, 96, "transistor")
    second = st.check_codes(codes + 1, 96, "model")
    expected = 20 * math.log10(signal_rms() / 0.1)
    assert expected == pytest.approx(11.39, abs=0.01)
    assert st.agreement_db(first, second, AMPLITUDE, OMEGA) == pytest.approx(expected, abs=1e-6)


def test_one_clock_shift():
    print("a record one clock late, over one whole period after the filter")
    clocks = 64 + len(st.sinc3_kernel()) - 1
    expected = -20 * math.log10(2 * math.sin(OMEGA / 2))
    assert expected == pytest.approx(20.16, abs=0.01)
    figure = st.agreement_db(pure_sine(clocks), pure_sine(clocks, shift=1), AMPLITUDE, OMEGA)
    assert figure == pytest.approx(expected, abs=0.01)


def test_half_amplitude_and_inverted_model():
    print("a model at half amplitude and one of inverted sign")
    levels = pure_sine(96)
    half = st.agreement_db(levels, levels / 2, AMPLITUDE, OMEGA)
    inverted = st.agreement_db(levels, -levels, AMPLITUDE, OMEGA)
    clocks = 64 + len(st.sinc3_kernel()) - 1
    whole = st.agreement_db(pure_sine(clocks), pure_sine(clocks) / 2, AMPLITUDE, OMEGA)
    assert whole == pytest.approx(20 * math.log10(2), abs=0.01)
    assert half == pytest.approx(20 * math.log10(2), abs=0.5)
    assert inverted == pytest.approx(-20 * math.log10(2), abs=0.5)


def test_two_loops_from_one_state_agree():
    print("two ideal loops from one state, one with 2 mV trip-point errors, agree above 34 dB")
    values = stimulus()
    rng = np.random.default_rng(3)
    times = values["first_clock_s"] + np.arange(120) * CLOCK + values["sample_offset_s"]
    inputs = AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * times)
    trips = np.array([j * 0.025 for j in range(-7, 8)])
    records = []
    for errors in (np.zeros(15), rng.normal(0.0, 0.002, 15)):
        i1 = i2 = 0.0
        codes = []
        for u in inputs:
            code = int(np.sum(i2 > trips + errors))
            v = 0.1 * (code - 7.5)
            i1, i2 = i1 + 0.2 * (u - v), i2 + 1.25 * i1 - 0.5 * v
            codes.append(code)
        records.append(st.check_codes(codes[24:], 96, "loop"))
    assert np.any(records[0] != records[1])
    assert st.agreement_db(records[0], records[1], AMPLITUDE, OMEGA) > 34


def test_missing_or_short_record_fails():
    print("an empty, short or unequal record must fail")
    levels = pure_sine(96)
    with pytest.raises(st.RecordError, match="cannot be compared"):
        st.agreement_db(levels, [], AMPLITUDE, OMEGA)
    with pytest.raises(st.RecordError, match="cannot be compared"):
        st.agreement_db(levels, levels[:95], AMPLITUDE, OMEGA)
    with pytest.raises(st.RecordError, match="shorter than the filter"):
        st.agreement_db(levels[:20], levels[:20], AMPLITUDE, OMEGA)
    with pytest.raises(st.RecordError, match="96 expected"):
        st.check_codes(np.full(95, 7), 96, "model")


def test_garbled_record_fails():
    print("a value that is not a number or not a 4-bit code must fail")
    levels = pure_sine(96)
    garbled = levels.copy()
    garbled[50] = math.nan
    with pytest.raises(st.RecordError, match="not a number"):
        st.agreement_db(levels, garbled, AMPLITUDE, OMEGA)
    codes = np.full(96, 7.0)
    codes[10] = 7.5
    with pytest.raises(st.RecordError, match="4-bit code"):
        st.check_codes(codes, 96, "transistor")
    codes[10] = 16
    with pytest.raises(st.RecordError, match="4-bit code"):
        st.check_codes(codes, 96, "transistor")
    with pytest.raises(st.RecordError, match="not positive"):
        st.agreement_db(levels, levels, 0.0, OMEGA)


def test_sine_bench_without_its_corner_exits_non_zero():
    print("the sine bench outside signoff exits non-zero with a message")
    root = os.path.join(os.path.dirname(__file__), "..")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join("benches", "modulator_sine.py")], cwd=root,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "modulator_sine: SIGNOFF_DIR is not set" in done.stderr
