"""Tests of the sine-tracking post script."""

import math
import os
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
