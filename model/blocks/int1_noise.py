"""Noise estimate of the first integrator, by the int1_noise bench's own script."""

import math
import os
import re
import subprocess
from pathlib import Path

from model.blocks.ngspice import ROOT, BlockError

NOISE_FIGURES = ("noise_uv", "ota_noise_uv", "ota_white_uv", "ota_flicker_k")
WIRING_NAMES = ("wiring_p_f", "wiring_n_f")


def noise_estimate(folder):
    done = subprocess.run(["python3", str(ROOT / "benches" / "int1_noise.py")], cwd=folder,
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)", done.stdout))
    missing = [name for name in NOISE_FIGURES if name not in values]
    if done.returncode != 0 or missing:
        raise BlockError(f"int1_noise.py gave no {', '.join(missing) or 'result'}: "
                         f"{done.stdout[-400:]} {done.stderr[-400:]}")
    return {name: float(values[name]) for name in NOISE_FIGURES} | {"top_wiring_f": top_wiring(Path(folder))}


def top_wiring(folder):
    """Mean top-plate wiring of the two sides that the int1_noise run referred its noise through."""
    path = Path(folder) / "referral.txt"
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    text = path.read_text()
    values = []
    for name in WIRING_NAMES:
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(found) != 1:
            raise BlockError(f"{path} holds {len(found)} values of {name}, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise BlockError(f"{path} gives no number for {name}: {found[0]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise BlockError(f"{path} gives {name} = {value}")
        values.append(value)
    return sum(values) / len(values)
