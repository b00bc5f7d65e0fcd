"""Tests of the OTA transfer run's readings."""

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
