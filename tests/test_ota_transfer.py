"""Tests of the OTA transfer run's readings."""

import numpy as np
import pytest

from model.blocks import ngspice, ota_transfer


def test_ota1_input_read_from_the_transfer_log():
    log = "offset1_v = -1.25e-03\noffset2_v = 4.0e-04\nota1_outside_f = 7.54e-15\n"
    found = ota_transfer.ota1_input(log)
    print(f"OTA1 offset {found['offset_v']} V, {found['outside_f']} F outside the input quad")
    assert found == {"offset_v": -1.25e-3, "outside_f": 7.54e-15}


@pytest.mark.parametrize("log", [
    "offset1_v = 1e-3\n",
    "offset1_v = 1e-3\nota1_outside_f = 7.5e-15\nota1_outside_f = 7.5e-15\n",
    "offset1_v = 1e-3\nota1_outside_f = nan\n",
    "offset1_v = 1e-3\nota1_outside_f = 0\n",
    "offset1_v = 1e-3\nota1_outside_f = -7.5e-15\n",
    "offset1_v = 1e-3\nota1_outside_f = 3.6e-13\n",
    "offset1_v = 1e-3\nota1_input_f = 3.6e-13\n",
    "offset1_v = 0.00999\nota1_outside_f = 7.5e-15\n",
    "offset1_v = garbled\nota1_outside_f = 7.5e-15\n",
    "offset1_v = 1e-3\nota1_outside_f = 7.5e-\n",
])
def test_missing_or_garbled_ota1_input_fails(log):
    print(f"refusing {log!r}")
    with pytest.raises((ngspice.BlockError, ValueError)):
        ota_transfer.ota1_input(log)


def transfer_table(common_v, offset_v=0.0):
    inputs = np.linspace(offset_v - 2e-3, offset_v + 2e-3, 1001)
    outputs = 0.7 * np.tanh((inputs - offset_v) * 3000 / 0.7)
    return np.column_stack([inputs, outputs, inputs, np.full_like(inputs, common_v)])


def test_transfer_read_about_the_offset_at_its_common_mode():
    found = ota_transfer.ota_transfer(transfer_table(0.61, offset_v=0.8e-3))
    middle = found["gains"][len(found["gains"]) // 2]
    print(f"gain at zero output {middle:.1f} with a 0.8 mV offset and the common mode 10 mV high")
    assert middle == pytest.approx(3000, rel=0.01)


@pytest.mark.parametrize("common_v", [0.625, 0.575, 0.86])
def test_transfer_off_its_common_mode_fails(common_v):
    print(f"refusing a sweep whose common mode is {common_v} V at zero output")
    with pytest.raises(ngspice.BlockError, match="common mode"):
        ota_transfer.ota_transfer(transfer_table(common_v))


def test_transfer_without_its_common_mode_fails():
    with pytest.raises(ngspice.BlockError, match="common mode"):
        ota_transfer.ota_transfer(transfer_table(0.6)[:, :2])
