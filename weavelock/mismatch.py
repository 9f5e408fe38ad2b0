"""Threshold mismatch for the command benches, which draw their own fixed seeds."""

import os
import re

import numpy as np

from . import spice


def sigma_vt():
    """The corner's sigma_vt in V, from signoff or else from the hand-run header."""
    if "SIGNOFF_SIGMA_VT" in os.environ:
        value = float(os.environ["SIGNOFF_SIGMA_VT"])
    else:
        match = re.search(r"(?im)^\.param\b.*\bsigma_vt\s*=\s*([-+0-9.eE]+)", spice.header_text())
        if not match:
            raise spice.SimulationFailed("neither SIGNOFF_SIGMA_VT nor the corner header gives sigma_vt")
        value = float(match[1])
    if not value > 0:
        raise ValueError(f"sigma_vt must be positive, got {value}")
    return value


def draws(seed, count, sigma):
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def seeded(body, name, new_name, offsets):
    """A copy of subcircuit name as new_name, its devices given the offsets in order as delvtrand."""
    # a positive delvtrand lowers |Vt| on this kit
    lines, count = [], 0
    for line in body.split("\n"):
        if re.match(r"(?i)n\w*\s", line):
            if count >= len(offsets):
                raise ValueError(f"{name}: more devices than offsets")
            line = f"{line} delvtrand={offsets[count]:.6f}"
            count += 1
        lines.append(line)
    if count != len(offsets):
        raise ValueError(f"{name}: {count} devices for {len(offsets)} offsets")
    text = "\n".join(lines)
    text = re.sub(rf"(?im)^(\.subckt\s+){name}\b", rf"\g<1>{new_name}", text, count=1)
    return re.sub(rf"(?im)^(\.ends)\s+{name}\b", r"\1", text)
