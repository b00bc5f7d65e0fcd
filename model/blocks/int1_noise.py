"""Noise estimate of the first integrator, by the int1_noise bench's own script."""

import os
import re
import subprocess

from model.blocks.ngspice import ROOT, BlockError

NOISE_FIGURES = ("noise_uv", "ota_noise_uv", "ota_white_uv", "ota_flicker_k")


def noise_estimate(folder):
    done = subprocess.run(["python3", str(ROOT / "benches" / "int1_noise.py")], cwd=folder,
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)", done.stdout))
    missing = [name for name in NOISE_FIGURES if name not in values]
    if done.returncode != 0 or missing:
        raise BlockError(f"int1_noise.py gave no {', '.join(missing) or 'result'}: "
                         f"{done.stdout[-400:]} {done.stderr[-400:]}")
    return {name: float(values[name]) for name in NOISE_FIGURES}
