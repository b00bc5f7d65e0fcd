"""Known-answer tests of the DAC2 bit capacitance reader."""

import pytest

from model.blocks import dac2_weights, ngspice

UNIT_F = 31.2317e-15


def bits_log(positive=None, negative=None, baseline=(1e-21, 15 * UNIT_F)):
    """Output lines of the dac2_weights block run for the given bit capacitances."""
    positive = positive or [2 ** bit * UNIT_F for bit in range(4)]
    negative = negative or [2 ** bit * UNIT_F for bit in range(4)]
    lines = [f"baseline cp_f = {baseline[0]:.6g}", f"baseline cn_f = {baseline[1]:.6g}"]
    for bit, (p, n) in enumerate(zip(positive, negative)):
        lines += [f"bit {bit} cp_f = {p:.6g}", f"bit {bit} cn_f = {n:.6g}"]
    return "\n".join(["Circuit: * DAC2 bit capacitances", *lines, "Total analysis time (seconds) = 0.01"]) + "\n"


def test_binary_bits_read_with_their_proportions():
    found = dac2_weights.bit_capacitances(bits_log())
    print(f"proportions {found['proportions']}, worst {found['binary_error_pct']:+.5f} %")
    assert found["p_f"] == pytest.approx([UNIT_F, 2 * UNIT_F, 4 * UNIT_F, 8 * UNIT_F], rel=1e-5)
    assert found["proportions"] == pytest.approx([1 / 15, 2 / 15, 4 / 15, 8 / 15], rel=1e-5)
    assert found["baseline_n_f"] == pytest.approx(15 * UNIT_F, rel=1e-6)


def test_uneven_sides_give_each_bit_its_sum():
    positive = [1.01 * UNIT_F, 2 * UNIT_F, 4 * UNIT_F, 8 * UNIT_F]
    negative = [UNIT_F, 2 * UNIT_F, 4 * UNIT_F, 7.9 * UNIT_F]
    found = dac2_weights.bit_capacitances(bits_log(positive, negative))
    print(f"proportions {found['proportions']}, worst {found['binary_error_pct']:+.4f} %")
    total = sum(positive) + sum(negative)
    assert found["proportions"] == pytest.approx([(p + n) / total for p, n in zip(positive, negative)], rel=1e-5)
    # the p side's LSB stands 1.3 % above one unit of the mean, further off than the n side's MSB
    assert found["binary_error_pct"] == pytest.approx((1.01 / (29.91 / 30) - 1) * 100, rel=1e-4)


@pytest.mark.parametrize("positive", [[2 * UNIT_F, UNIT_F, 4 * UNIT_F, 8 * UNIT_F],
                                      [2 * UNIT_F, 2 * UNIT_F, 4 * UNIT_F, 8 * UNIT_F]],
                         ids=["swapped", "doubled"])
def test_bits_off_binary_fail(positive):
    print(f"refusing p bits {[round(value / UNIT_F, 2) for value in positive]} units")
    with pytest.raises(ngspice.BlockError, match="off its binary weight"):
        dac2_weights.bit_capacitances(bits_log(positive))


def test_missing_or_garbled_lines_fail():
    text = bits_log()
    with pytest.raises(ngspice.BlockError, match=r"no capacitance for \[3\]"):
        dac2_weights.bit_capacitances("\n".join(line for line in text.splitlines() if "bit 3 cn_f" not in line))
    with pytest.raises(ngspice.BlockError, match="no number"):
        dac2_weights.bit_capacitances(text.replace("bit 2 cp_f = ", "bit 2 cp_f = garbled"))
    with pytest.raises(ngspice.BlockError, match="no capacitance"):
        dac2_weights.bit_capacitances(bits_log(negative=[-UNIT_F, 2 * UNIT_F, 4 * UNIT_F, 8 * UNIT_F]))
    with pytest.raises(ngspice.BlockError, match=r"no capacitance for \['baseline', 0, 1, 2, 3\]"):
        dac2_weights.bit_capacitances("")


def test_deck_echoes_every_bit_on_both_sides():
    deck = (ngspice.DECKS / "dac2_weights.sp").read_text()
    print(f"reading {ngspice.DECKS / 'dac2_weights.sp'}")
    assert deck.splitlines()[0] == "DAC2 bit capacitances"
    for bit in range(4):
        for side in ("cp", "cn"):
            assert deck.count(f'echo "bit {bit} {side}_f = $&{side}"') == 1
    assert ".include" not in deck
