"""Folding of the first integrator's .noise totals."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import int1_noise  # noqa: E402

KELVIN_27 = 300.15


def ktc(kelvin, cap=1e-12):
    return math.sqrt(1.380649e-23 * kelvin / cap)


def write_density(folder, frequency, white, flicker, name=None):
    """Single-frequency print file with OTA parts of W and K/f, a switch and a leakage part."""
    parts = [("onoise_spectrum", 1.0), ("inoise_spectrum", 1e6),
             ("onoise_n.xota.xm1.nsg13_lv_pmos", 1e3),
             ("onoise_n.xota.xm1.nsg13_lv_pmos_flicker", math.sqrt(flicker / frequency)),
             ("onoise_n.xota.xm1.nsg13_lv_pmos_idid", math.sqrt(white)),
             ("onoise_n.xota.xm1.nsg13_lv_pmos_igs", 1e-3),
             ("onoise_n.xtgp.nsg13_lv_nmos_idid", 1e-6)]
    lines = [f"frequency = {frequency:.10e}"] + [f"{part} = {value:.10e}" for part, value in parts]
    name = name or dict(int1_noise.DENSITY_FILES)[frequency]
    (folder / name).write_text("\n".join(lines) + "\n")


# referral of 8.5 units and 30 fF of wiring over 8 units, and the check source
SAMPLING_F = 0.5e-12
UNITS_F = 0.53125e-12
WIRING_F = 30e-15
REFERRAL = (UNITS_F + WIRING_F) / SAMPLING_F
CHECK_OHM = 1e4
# charge on CI1 over Cs, with the OTA input and the quad beside the units
OLD_REFERRAL = (UNITS_F + WIRING_F + 20e-15 + 340e-15) / SAMPLING_F


def source_root(kelvin=KELVIN_27, resistance=CHECK_OHM):
    return math.sqrt(4 * 1.380649e-23 * kelvin * resistance)


def write_referral(folder, sampling=SAMPLING_F, units=UNITS_F, wiring=WIRING_F, resistance=CHECK_OHM,
                   gains=None):
    """Capacitance and gain print of the deck, both sides alike, the gains by default those of the capacitances."""
    phase1, phase2 = gains or ((units + wiring) / sampling, (units + wiring) / sampling)
    lines = [f"sampling_p_f = {sampling:.10e}", f"sampling_n_f = {sampling:.10e}",
             f"top1_p_f = {units + wiring:.10e}", f"top1_n_f = {units + wiring:.10e}",
             f"units_p_f = {units:.10e}", f"units_n_f = {units:.10e}",
             f"wiring_p_f = {wiring:.10e}", f"wiring_n_f = {wiring:.10e}",
             f"phase1_gain_p = {phase1:.10e}", f"phase1_gain_n = {phase1:.10e}",
             f"phase2_gain_p = {phase2:.10e}", f"phase2_gain_n = {phase2:.10e}",
             f"check_resistance = {resistance:.10e}"]
    (folder / "referral.txt").write_text("\n".join(lines) + "\n")


def write_check(folder, value, frequency=1e4):
    """Check run print with the source's part, an OTA part and a switch part."""
    lines = [f"frequency = {frequency:.10e}", "onoise_spectrum = 1.0e-07",
             "onoise_n.xota.xm1.nsg13_lv_pmos_idid = 5.0e-08", "onoise_n.xtgp.nsg13_lv_nmos_idid = 1.0e-09",
             f"onoise_rcheck = {value:.10e}", f"onoise_rcheck_thermal = {value:.10e}", "onoise_rcheck_1overf = 0"]
    (folder / "noise_check.txt").write_text("\n".join(lines) + "\n")


def write_case(folder, phase1, phase2, band, rppd=None, leakage=-1e-11, white=None, flicker=None, check=None):
    """Print files as ngspice writes them, each part given as (name, volts).

    The OTA densities default to a flicker law that carries the band's OTA parts,
    and the check source's part to (C + Ctw)/Cs of its root density at 27 C.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for name, parts in (("noise_phase1.txt", phase1), ("noise_phase2.txt", phase2),
                        ("noise_band.txt", band)):
        total = math.sqrt(sum(value ** 2 for _, value in parts))
        lines = [f"inoise_total = {total * 3:.10e}", f"onoise_total = {total:.10e}"]
        for part, value in parts:
            device = part.rsplit("_", 1)[0]
            lines.append(f"onoise_total_{device} = {value * 1e10:.10e}")
            lines.append(f"onoise_total_{part} = {value:.10e}")
        lines += [f"onoise_total_{device} = 0" for device in ("rcheck", "rcheck_thermal")]
        (folder / name).write_text("\n".join(lines) + "\n")
    write_referral(folder)
    write_check(folder, REFERRAL * source_root() if check is None else check)
    rppd = ktc(KELVIN_27) if rppd is None else rppd
    (folder / "noise_rppd.txt").write_text(f"onoise_total = {rppd:.10e}\n")
    (folder / "leakage_current.txt").write_text(f"leakage_current = {leakage:.10e}\n")

    # densities and the band power above 1 kHz
    band_ota = sum(value ** 2 for part, value in band if ".xota." in part and "_ig" not in part)
    white = 1e-22 if white is None else white
    flicker = band_ota / math.log(125e3) if flicker is None else flicker
    for frequency, _ in int1_noise.DENSITY_FILES:
        write_density(folder, frequency, white, flicker)
    fit_span = white * (125e3 - 1e3) + flicker * math.log(125)
    (folder / "noise_band_fit.txt").write_text(
        f"onoise_total = {math.sqrt(fit_span):.10e}\n"
        f"onoise_total_n.xota.xm1.nsg13_lv_pmos_flicker = {math.sqrt(fit_span):.10e}\n")
    return folder


SWITCH = "n.xtgp.nsg13_lv_nmos_idid"
OTA_THERMAL = "n.xota.xm1.nsg13_lv_pmos_idid"
OTA_FLICKER = "n.xota.xm1.nsg13_lv_pmos_flicker"
OTA_GATE = "n.xota.xm1.nsg13_lv_pmos_igs"
SWITCH_JUNCTION = "n.xtgp.nsg13_lv_nmos_ibs"
CHOPPER_THERMAL = "n.xchop.xis1.nsg13_lv_nmos_idid"


def test_known_totals(tmp_path):
    print("folding 120 uV and 100 uV sampled, 160 uV of OTA and 40 uV in band")
    case = write_case(tmp_path, [(SWITCH, 120e-6)], [(SWITCH, 100e-6), (OTA_THERMAL, 160e-6)],
                      [(OTA_FLICKER, 40e-6)])
    figures = int1_noise.estimate(case, 27)
    assert figures["noise_uv"] == pytest.approx(math.sqrt((120 ** 2 + 100 ** 2 + 160 ** 2) / 32 + 40 ** 2), rel=1e-6)
    assert figures["ota_noise_uv"] == pytest.approx(math.sqrt(160 ** 2 / 32 + 40 ** 2), rel=1e-6)
    assert figures["ktc_noise_uv"] == pytest.approx(math.sqrt((120 ** 2 + 100 ** 2) / 32), rel=1e-6)
    assert figures["rppd_ktc_ratio"] == pytest.approx(1, abs=1e-6)


def test_doubled_ota_noise_moves_its_share(tmp_path):
    print("doubling the OTA thermal part")
    base = int1_noise.estimate(write_case(tmp_path / "base", [(SWITCH, 120e-6)],
                                          [(OTA_THERMAL, 160e-6)], [(OTA_FLICKER, 1e-9)]), 27)
    double = int1_noise.estimate(write_case(tmp_path / "double", [(SWITCH, 120e-6)],
                                            [(OTA_THERMAL, 320e-6)], [(OTA_FLICKER, 1e-9)]), 27)
    assert double["ota_noise_uv"] == pytest.approx(2 * base["ota_noise_uv"], rel=1e-4)


def test_chopper_parts_count_with_the_ota(tmp_path):
    print("adding 120 uV of input-quad switch noise in phase 2")
    case = write_case(tmp_path, [(SWITCH, 120e-6)], [(OTA_THERMAL, 160e-6), (CHOPPER_THERMAL, 120e-6)],
                      [(OTA_FLICKER, 40e-6)])
    figures = int1_noise.estimate(case, 27)
    assert figures["ota_noise_uv"] == pytest.approx(math.sqrt((160 ** 2 + 120 ** 2) / 32 + 40 ** 2), rel=1e-6)
    assert figures["ktc_noise_uv"] == pytest.approx(120 / math.sqrt(32), rel=1e-6)
    assert figures["chopper_noise_uv"] == pytest.approx(120 / math.sqrt(32), rel=1e-6)


def test_leakage_parts_left_out(tmp_path):
    print("adding large gate and junction current parts")
    plain = write_case(tmp_path / "plain", [(SWITCH, 120e-6)], [(OTA_THERMAL, 160e-6)], [(OTA_FLICKER, 40e-6)])
    gated = write_case(tmp_path / "gated", [(SWITCH, 120e-6)], [(OTA_THERMAL, 160e-6), (OTA_GATE, 900e-6)],
                       [(OTA_FLICKER, 40e-6), (OTA_GATE, 900e-6), (SWITCH_JUNCTION, 500e-6)])
    assert int1_noise.estimate(gated, 27)["noise_uv"] == pytest.approx(
        int1_noise.estimate(plain, 27)["noise_uv"], rel=1e-9)


def test_leakage_charge(tmp_path):
    print("leakage of 100 pA")
    figures = int1_noise.estimate(write_case(tmp_path, [(SWITCH, 1e-6)], [(OTA_THERMAL, 1e-6)],
                                             [(OTA_FLICKER, 1e-9)], leakage=1e-10), 27)
    expected = math.sqrt(2 * 1.602176634e-19 * 1e-10 * 125e-9 / 0.5e-12 ** 2 / 32) * 1e6
    assert figures["leakage_noise_uv"] == pytest.approx(expected, rel=1e-6)


def test_rppd_without_thermal_noise_fails(tmp_path):
    print("rppd giving half of kT/C")
    case = write_case(tmp_path, [(SWITCH, 1e-4)], [(OTA_THERMAL, 1e-4)], [(OTA_FLICKER, 1e-5)],
                      rppd=ktc(KELVIN_27) / 2)
    with pytest.raises(int1_noise.NoiseError, match="rppd"):
        int1_noise.estimate(case, 27)


def test_rppd_check_uses_the_corner_temperature(tmp_path):
    print("kT/C at 125 C judged at 125 C and at -40 C")
    case = write_case(tmp_path, [(SWITCH, 1e-4)], [(OTA_THERMAL, 1e-4)], [(OTA_FLICKER, 1e-5)],
                      rppd=ktc(398.15), check=REFERRAL * source_root(398.15))
    assert int1_noise.estimate(case, 125)["rppd_ktc_ratio"] == pytest.approx(1, abs=1e-6)
    with pytest.raises(int1_noise.NoiseError, match="rppd"):
        int1_noise.estimate(case, -40)


def test_missing_ota_parts_fail(tmp_path):
    print("integrating network without OTA parts")
    case = write_case(tmp_path, [(SWITCH, 1e-4)], [(SWITCH, 1e-4)], [(SWITCH, 1e-5)])
    with pytest.raises(int1_noise.NoiseError, match="OTA"):
        int1_noise.estimate(case, 27)


def test_missing_file_fails(tmp_path):
    print("band file removed")
    case = write_case(tmp_path, [(SWITCH, 1e-4)], [(OTA_THERMAL, 1e-4)], [(OTA_FLICKER, 1e-5)])
    (case / "noise_band.txt").unlink()
    with pytest.raises(int1_noise.NoiseError, match="missing"):
        int1_noise.estimate(case, 27)


def test_garbled_line_fails(tmp_path):
    print("phase 2 file with a cut line")
    case = write_case(tmp_path, [(SWITCH, 1e-4)], [(OTA_THERMAL, 1e-4)], [(OTA_FLICKER, 1e-5)])
    path = case / "noise_phase2.txt"
    path.write_text(path.read_text() + "onoise_total_n.xota.xm2.nsg13_lv_pmos_idid = 3.1e\n")
    with pytest.raises(int1_noise.NoiseError, match="no number"):
        int1_noise.estimate(case, 27)


def test_command_fails_without_files(tmp_path):
    print("running the post script in an empty folder")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "int1_noise.py")],
                         env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "noise_uv" not in run.stdout


# white and flicker split

W_V2HZ = 2.65e-16
K_V2 = 1.9e-10


def split_case(folder, white=W_V2HZ, flicker=K_V2):
    return write_case(folder, [(SWITCH, 120e-6)], [(SWITCH, 100e-6), (OTA_THERMAL, 200e-6)],
                      [(OTA_FLICKER, math.sqrt(white * 125e3 + flicker * math.log(125e3)))],
                      white=white, flicker=flicker)


def test_fit_recovers_known_law():
    print("densities of W + K/f at the fit points")
    points = [(frequency, W_V2HZ + K_V2 / frequency) for frequency, _ in int1_noise.DENSITY_FILES]
    white, flicker = int1_noise.fit_flicker(points)
    assert white == pytest.approx(W_V2HZ, rel=1e-9)
    assert flicker == pytest.approx(K_V2, rel=1e-9)


def test_split_figures(tmp_path):
    print("split of 200 uV sampled white and a known W + K/f")
    figures = int1_noise.estimate(split_case(tmp_path), 27)
    assert figures["ota_flicker_k"] == pytest.approx(K_V2, rel=1e-6)
    assert figures["ota_white_density"] == pytest.approx(W_V2HZ, rel=1e-6)
    assert figures["ota_flicker_uv"] == pytest.approx(math.sqrt(K_V2 * math.log(125e3)) * 1e6, rel=1e-6)
    white = math.sqrt(200e-6 ** 2 / 32 + W_V2HZ * (125e3 - 1)) * 1e6
    assert figures["ota_white_uv"] == pytest.approx(white, rel=1e-6)
    assert math.hypot(figures["ota_white_uv"], figures["ota_flicker_uv"]) == pytest.approx(
        figures["ota_noise_uv"], rel=1e-4)
    assert figures["ota_split_pct"] == pytest.approx(0, abs=0.01)


def test_doubled_flicker_is_caught(tmp_path):
    print("densities with 2 K, band power with K")
    doubled = int1_noise.estimate(split_case(tmp_path / "doubled", flicker=2 * K_V2), 27)["ota_flicker_k"]
    assert abs(doubled / K_V2 - 1) > int1_noise.FIT_TOLERANCE
    case = split_case(tmp_path / "mixed")
    for frequency, _ in int1_noise.DENSITY_FILES:
        write_density(case, frequency, W_V2HZ, 2 * K_V2)
    with pytest.raises(int1_noise.NoiseError, match="band run"):
        int1_noise.estimate(case, 27)


def test_one_doubled_point_misses_the_fit(tmp_path):
    print("flicker doubled at 10 kHz only")
    case = split_case(tmp_path)
    write_density(case, 1e4, W_V2HZ, 2 * K_V2)
    with pytest.raises(int1_noise.NoiseError, match="misses"):
        int1_noise.estimate(case, 27)


def test_swapped_files_fail(tmp_path):
    print("1 kHz and 10 kHz files swapped")
    case = split_case(tmp_path)
    low, high = case / "noise_density_1k.txt", case / "noise_density_10k.txt"
    text = low.read_text()
    low.write_text(high.read_text())
    high.write_text(text)
    with pytest.raises(int1_noise.NoiseError, match="not at"):
        int1_noise.estimate(case, 27)


def test_swapped_values_fail(tmp_path):
    print("1 kHz and 10 kHz densities swapped under their own frequency lines")
    case = split_case(tmp_path)
    for frequency, other in ((1e3, 1e4), (1e4, 1e3)):
        text = (case / dict(int1_noise.DENSITY_FILES)[other]).read_text().splitlines()
        text[0] = f"frequency = {frequency:.10e}"
        (case / dict(int1_noise.DENSITY_FILES)[frequency]).write_text("\n".join(text) + "\n")
    with pytest.raises(int1_noise.NoiseError, match="negative|misses"):
        int1_noise.estimate(case, 27)


def test_missing_frequency_fails(tmp_path):
    print("1 MHz file removed, then its frequency line removed")
    case = split_case(tmp_path)
    path = case / "noise_density_1meg.txt"
    text = path.read_text()
    path.unlink()
    with pytest.raises(int1_noise.NoiseError, match="missing"):
        int1_noise.estimate(case, 27)
    path.write_text("\n".join(text.splitlines()[1:]) + "\n")
    with pytest.raises(int1_noise.NoiseError, match="0 frequency lines"):
        int1_noise.estimate(case, 27)


def test_constants_only_fail(tmp_path):
    print("density file from a failed run, which prints the constants")
    case = split_case(tmp_path)
    (case / "noise_density_2meg.txt").write_text("false = 0\ntrue = 1\nboltz = 1.38e-23\npi = 3.14159\n")
    with pytest.raises(int1_noise.NoiseError, match="frequency"):
        int1_noise.estimate(case, 27)


def test_garbled_density_fails(tmp_path):
    print("density file with a cut line")
    case = split_case(tmp_path)
    path = case / "noise_density_100k.txt"
    path.write_text(path.read_text() + "onoise_n.xota.xm2.nsg13_lv_pmos_idid = 4.2e-\n")
    with pytest.raises(int1_noise.NoiseError, match="no number"):
        int1_noise.estimate(case, 27)


def test_negative_white_fails():
    print("densities falling faster than 1/f")
    points = [(frequency, K_V2 / frequency - 2e-17) for frequency, _ in int1_noise.DENSITY_FILES]
    with pytest.raises(int1_noise.NoiseError, match="negative"):
        int1_noise.fit_flicker(points)


def test_negative_flicker_fails():
    print("densities rising with frequency")
    points = [(frequency, W_V2HZ - 1e-14 / frequency) for frequency, _ in int1_noise.DENSITY_FILES]
    with pytest.raises(int1_noise.NoiseError, match="negative"):
        int1_noise.fit_flicker(points)


def test_the_off_chopper_switches_are_left_out():
    parts = [("n.xota.xm1.nsg13_lv_pmos_idid", 3e-6), ("n.xchop.xis1.nsg13_lv_nmos_idid", 4e-6),
             ("n.xchop.xix1.nsg13_lv_nmos_idid", 100e-6), ("n.xchop.xoxn2.nsg13_lv_nmos_idid", 100e-6)]
    print("OTA share of an OTA part, a straight switch and two crossed switches")
    assert int1_noise.root_sum_square(parts, int1_noise.OTA_PARTS) == pytest.approx(5e-6, rel=1e-9)
    assert int1_noise.root_sum_square(parts) == pytest.approx(5e-6, rel=1e-9)


# referral check

def plain_case(folder, check=None):
    return write_case(folder, [(SWITCH, 120e-6)], [(OTA_THERMAL, 160e-6)], [(OTA_FLICKER, 40e-6)], check=check)


def test_check_known_answer(tmp_path):
    print("check source at (C + Ctw)/Cs of 4kTR at 27 C")
    figures = int1_noise.estimate(plain_case(tmp_path), 27)
    assert figures["referral"] == pytest.approx(1.1225, rel=1e-9)
    assert figures["check_referral"] == pytest.approx(1.1225, rel=1e-9)
    assert figures["check_miss_pct"] == pytest.approx(0, abs=1e-6)


def test_check_passes_within_its_tolerance(tmp_path):
    print("check source 0.5 % high and 0.5 % low")
    for factor in (1.005, 0.995):
        case = plain_case(tmp_path / f"{factor}", check=factor * REFERRAL * source_root())
        assert int1_noise.estimate(case, 27)["check_miss_pct"] == pytest.approx((factor - 1) * 100, rel=1e-6)


@pytest.mark.parametrize("label, reading", [("doubled", 2 * REFERRAL), ("the old referral", OLD_REFERRAL),
                                            ("halved", REFERRAL / 2), ("removed", 0.0),
                                            ("1.5 % high", 1.015 * REFERRAL)])
def test_check_misses_fail(tmp_path, label, reading):
    print(f"check source at {reading:.4f} of its root density, {label}")
    with pytest.raises(int1_noise.NoiseError, match="referral check"):
        int1_noise.estimate(plain_case(tmp_path, check=reading * source_root()), 27)


def test_check_uses_the_corner_temperature(tmp_path):
    print("check source of 4kTR at 125 C judged at 125 C and at 27 C")
    case = write_case(tmp_path, [(SWITCH, 120e-6)], [(OTA_THERMAL, 160e-6)], [(OTA_FLICKER, 40e-6)],
                      rppd=ktc(398.15), check=REFERRAL * source_root(398.15))
    assert int1_noise.estimate(case, 125)["check_referral"] == pytest.approx(REFERRAL, rel=1e-9)
    with pytest.raises(int1_noise.NoiseError, match="referral check"):
        int1_noise.referral_check(case, 27)


def test_check_follows_the_printed_capacitances(tmp_path):
    print("wiring printed as 60 fF, source at the 30 fF referral")
    case = plain_case(tmp_path)
    write_referral(case, wiring=60e-15)
    with pytest.raises(int1_noise.NoiseError, match="referral check"):
        int1_noise.estimate(case, 27)
    write_check(case, (UNITS_F + 60e-15) / SAMPLING_F * source_root())
    assert int1_noise.estimate(case, 27)["referral"] == pytest.approx(1.1825, rel=1e-9)


def test_missing_check_files_fail(tmp_path):
    print("check run print removed, then the capacitance print removed")
    case = plain_case(tmp_path)
    (case / "noise_check.txt").unlink()
    with pytest.raises(int1_noise.NoiseError, match="missing"):
        int1_noise.estimate(case, 27)
    case = plain_case(tmp_path / "referral")
    (case / "referral.txt").unlink()
    with pytest.raises(int1_noise.NoiseError, match="missing"):
        int1_noise.estimate(case, 27)


def test_garbled_check_files_fail(tmp_path):
    print("check run print with a cut line, then one without its source part")
    case = plain_case(tmp_path)
    path = case / "noise_check.txt"
    text = path.read_text()
    path.write_text(text + "onoise_rcheck_thermal = 1.4e-\n")
    with pytest.raises(int1_noise.NoiseError, match="no number"):
        int1_noise.estimate(case, 27)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("onoise_rcheck ")) + "\n")
    with pytest.raises(int1_noise.NoiseError, match="0 values of onoise_rcheck"):
        int1_noise.estimate(case, 27)


def test_check_at_another_frequency_fails(tmp_path):
    print("check run print at 100 kHz, then a constants-only print")
    case = plain_case(tmp_path)
    write_check(case, REFERRAL * source_root(), frequency=1e5)
    with pytest.raises(int1_noise.NoiseError, match="not at"):
        int1_noise.estimate(case, 27)
    (case / "noise_check.txt").write_text("false = 0\ntrue = 1\nboltz = 1.38e-23\n")
    with pytest.raises(int1_noise.NoiseError, match="frequency"):
        int1_noise.estimate(case, 27)


def test_garbled_capacitance_print_fails(tmp_path):
    print("capacitance print with a doubled line, a zero, a missing line and a cut line")
    case = plain_case(tmp_path)
    path = case / "referral.txt"
    text = path.read_text()
    path.write_text(text + "units_p_f = 5.3e-13\n")
    with pytest.raises(int1_noise.NoiseError, match="2 values of units_p_f"):
        int1_noise.estimate(case, 27)
    path.write_text(text.replace(f"sampling_n_f = {SAMPLING_F:.10e}", "sampling_n_f = 0"))
    with pytest.raises(int1_noise.NoiseError, match="sampling_n_f = 0"):
        int1_noise.estimate(case, 27)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("wiring_n_f")) + "\n")
    with pytest.raises(int1_noise.NoiseError, match="0 values of wiring_n_f"):
        int1_noise.estimate(case, 27)
    path.write_text(text + "check_resistance = 1e\n")
    with pytest.raises(int1_noise.NoiseError, match="no number"):
        int1_noise.estimate(case, 27)


def test_gains_that_did_not_take_fail(tmp_path):
    print("phase 1 gains without the wiring, then phase 2 gains left at the CI1 charge")
    case = plain_case(tmp_path)
    write_referral(case, gains=(UNITS_F / SAMPLING_F, REFERRAL))
    with pytest.raises(int1_noise.NoiseError, match="phase 1 sensor gains"):
        int1_noise.estimate(case, 27)
    write_referral(case, gains=(REFERRAL, OLD_REFERRAL))
    with pytest.raises(int1_noise.NoiseError, match="phase 2 sensor gains"):
        int1_noise.estimate(case, 27)


def test_check_source_on_in_the_network_runs_fails(tmp_path):
    print("check source audible in the phase 2 totals")
    case = plain_case(tmp_path)
    path = case / "noise_phase2.txt"
    path.write_text(path.read_text().replace("onoise_total_rcheck_thermal = 0", "onoise_total_rcheck_thermal = 3e-05"))
    with pytest.raises(int1_noise.NoiseError, match="silent"):
        int1_noise.estimate(case, 27)


def test_check_source_is_left_out_of_the_check_sums():
    print("check source part beside an OTA part")
    entries = [("onoise_n.xota.xm1.nsg13_lv_pmos_idid", 3e-6), ("onoise_rcheck", 0.0), ("onoise_rcheck_thermal", 0.0)]
    assert int1_noise.device_parts(entries, prefix="onoise_") == [("n.xota.xm1.nsg13_lv_pmos_idid", 3e-6)]
