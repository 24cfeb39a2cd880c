# Measured noise tables for tests on the built-in typical set

import math

import numpy as np

from model import noise


def tail_table(gain=5e10, density=1e-22, density_2f0=0.0, isf2=0.0):
    """A flat tail current noise of density (A^2/Hz) with gain Ki (Hz/A),
    and its density near 2 f0 with the sensitivity's second harmonic."""
    f = np.logspace(4, 8, 21)
    return {"f_hz": f.tolist(), "a2_per_hz": [density] * f.size, "hz_per_a": gain,
            "a2_per_hz_2f0": density_2f0, "isf2_rad_per_c": isf2}


def measured(params, density=None, gain=5e10):
    """params with a flat tail table and a flat DTC density of edge times up
    to fref/2, by default that of a white sequence of the set's DTC jitter."""
    if density is None:
        density = noise.white_time(params["dtc"]["jitter_s"], params["fref_hz"])
    f = np.logspace(4, math.log10(params["fref_hz"] / 2), 20)
    dtc = dict(params["dtc"], jitter_psd={"f_hz": f.tolist(), "s2_per_hz": [density] * f.size})
    return dict(params, tail_noise=tail_table(gain), dtc=dtc)
