# Typical parameter set

import math
import os

import numpy as np

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Reference and supply
FREF_HZ = 125e6
VDD_V = 1.2

# Loop filter as drawn in blocks/lpf.spice (12 kohm, 36 pF, 1.8 pF), with
# the 0.2 pF of pump and varactor load on vctrl that virga-synth
# architecture (Blocks, lpf) allows added to C2
R1_OHM = 12e3
C1_F = 36e-12
C2_F = 1.8e-12 + 0.2e-12

# Pump of virga-synth architecture (Blocks, cp): 240 uA at code 16 in 15 uA
# steps
ICP_CODE = 16
ICP_STEP_A = 15e-6
ICP_A = ICP_CODE * ICP_STEP_A

# Band table shaped on the first cut in virga-synth architecture (Frequency
# plan): 3.34 to 4.06 GHz over 32 bands, steps of 16 to 28 MHz rising with
# the code, spans of 48 to 55 MHz at typical process, bands 20 to 27 at
# 0.60 V covering the channels. The gain at 0.60 V comes out near
# 100 MHz/V, inside the 90 to 120 MHz/V given there.
BAND_F20_HZ = 3.745e9
BAND_STEP20_HZ = 24.5e6
BAND_STEP_SLOPE_HZ = 0.5e6
BAND_SPAN_HZ = 51e6


def band_table():
    """f_mid(b) = f20 + s20 (b - 20) + (ds / 2) (b - 20)^2 at 0.60 V, with
    the span over 0.35 to 0.85 V growing as f^3 (fixed varactor, shrinking
    bank), split 52 % below and 48 % above 0.60 V."""
    bands = list(range(32))
    f_mid = [BAND_F20_HZ + BAND_STEP20_HZ * (b - 20)
             + 0.5 * BAND_STEP_SLOPE_HZ * (b - 20) ** 2 for b in bands]
    span = [BAND_SPAN_HZ * (f / 3.85e9) ** 3 for f in f_mid]
    f_low = [f - 0.52 * w for f, w in zip(f_mid, span)]
    f_high = [f + 0.48 * w for f, w in zip(f_mid, span)]
    return {"band": bands, "f_low_hz": f_low, "f_mid_hz": f_mid,
            "f_high_hz": f_high}


def tuning(bands, band, vctrl):
    """Quadratic through the band's three points at 0.35, 0.60 and 0.85 V;
    returns frequency and gain (Hz, Hz/V), extrapolated linearly outside."""
    index = list(bands["band"]).index(band)
    f_low = bands["f_low_hz"][index]
    f_mid = bands["f_mid_hz"][index]
    f_high = bands["f_high_hz"][index]
    if f_low is None or f_mid is None or f_high is None:
        raise ValueError(f"band {band} has no tuning points")
    half = 0.25
    slope = (f_high - f_low) / (2 * half)
    curve = (f_high - 2 * f_mid + f_low) / (2 * half * half)
    v = min(max(vctrl, 0.35), 0.85)
    x = v - 0.60
    f = f_mid + slope * x + 0.5 * curve * x * x
    k = slope + curve * x
    f += k * (vctrl - v)
    return f, k


def operating_point(bands, f_hz):
    """Band whose 0.60 V frequency is nearest, then vctrl by Newton on the
    quadratic."""
    mids = np.array([np.nan if f is None else f for f in bands["f_mid_hz"]],
                    dtype=float)
    if np.all(np.isnan(mids)):
        raise ValueError("no band has tuning points")
    band = int(bands["band"][int(np.nanargmin(np.abs(mids - f_hz)))])
    v = 0.60
    for _ in range(20):
        f, k = tuning(bands, band, v)
        v -= (f - f_hz) / k
    return band, v, tuning(bands, band, v)[1]


# DTC: mean step of 0.46 ps (virga-synth architecture, Blocks, dtc: the slow
# corner, the widest step) with a bow of 0.6 ps and a thermometer-segment
# pattern of 0.15 ps, inside the 0.5 to 0.8 ps INL that the design notes
# record for the charge-step DTC
DTC_STEP_S = 0.46e-12
DTC_INL_BOW_S = 0.6e-12
DTC_INL_SEGMENT_S = 0.15e-12


def dtc_table():
    """delay(c) = c step + bow sin(pi c / 2047) + seg sin(2 pi c / 256)."""
    codes = np.arange(2048)
    inl = (DTC_INL_BOW_S * np.sin(math.pi * codes / 2047)
           + DTC_INL_SEGMENT_S * np.sin(2 * math.pi * codes / 256))
    delays = 2.2e-10 + codes * DTC_STEP_S + inl
    return {"codes": codes.tolist(), "delays_s": delays.tolist(),
            "step_s": DTC_STEP_S, "inl_s": inl.tolist(),
            "jitter_s": 1.5e-13,                 # architecture, full scale
            "pushing_s_per_v": 0.52e-12 / 1e-3,  # datasheet, typ
            "jitter_psd": dtc_jitter_psd()}


# DTC edge-time noise: white, 3.3 ps rms per edge up to the 62.5 MHz of the
# reference's Nyquist band (model bench, typ, schematic DTC with the ramp
# mirror unfiltered)
def dtc_jitter_psd():
    f = np.logspace(4, 8, 19)
    density = np.full_like(f, (3.3e-12) ** 2 / 62.5e6)
    return {"f_hz": f.tolist(), "s2_per_hz": density.tolist()}


# Tail-source noise: the oscillator's 2.77 MHz/mA of tail current (model
# bench, typ) and a white 4e-18 A2/Hz with a 1/f corner at 300 kHz, near
# what the bench's common-mode .noise gave at typ; near 2 f0 the tail's
# sensitivity of 6.1e11 rad/C from the kicks of the same run, and a
# density of 1e-22 A2/Hz (assumed)
def tail_noise():
    f = np.logspace(4, 8, 21)
    density = 4e-18 * (1 + 3e5 / f)
    return {"f_hz": f.tolist(), "a2_per_hz": density.tolist(), "hz_per_a": 2.77e9,
            "a2_per_hz_2f0": 1e-22, "isf2_rad_per_c": 6.1e11}


# Oscillator noise: the L(1 MHz) budget of -110 dBc/Hz (architecture,
# Blocks, vco) on a 1/f^2 slope, a 1/f^3 corner at 100 kHz (assumed) and
# a -160 dBc/Hz floor
def vco_noise():
    f = np.logspace(3, 9, 61)
    l_white = -110.0 - 20 * np.log10(f / 1e6)
    l_flicker = 10 * np.log10(1 + 1e5 / f)
    level = 10 * np.log10(10 ** ((l_white + l_flicker) / 10) + 10 ** (-16.0))
    return {"f_hz": f.tolist(), "dbc_per_hz": level.tolist()}


# Pump and bias noise: the white density that puts the architecture's
# in-band floor of -108 dBc/Hz (Budgets, jitter) at N = 30.75, with
# L = (2 pi N / Icp)^2 i^2 / 2, and a 1/f corner at 200 kHz (assumed)
def pump_noise():
    n = 30.75
    floor = 10 ** (-108.0 / 10)
    i2 = 2 * floor * (ICP_A / (2 * math.pi * n)) ** 2
    f = np.logspace(3, 9, 61)
    density = i2 * (1 + 2e5 / f)
    return {"f_hz": f.tolist(), "a2_per_hz": density.tolist()}


def channels(bands, fractions=None):
    """Operating point of each channel of the sweep 30.0 to 31.5."""
    if fractions is None:
        fractions = [30.0, 30.25, 30.5, 30.75, 31.0, 31.25, 31.5]
    rows = []
    for nf in fractions:
        f = nf * FREF_HZ
        band, v, k = operating_point(bands, f)
        rows.append({"nf": nf, "f_hz": f, "band": band, "vctrl_v": v,
                     "kvco_hz_per_v": k})
    return rows


def typical():
    """A params.json dictionary at the typical corner."""
    bands = band_table()
    return {
        "corner": "typ", "vdd": VDD_V, "temp": 27,
        "fref_hz": FREF_HZ,
        "r1_ohm": R1_OHM, "c1_f": C1_F, "c2_f": C2_F,
        "icp_a": ICP_A, "icp_code": ICP_CODE, "icp_step_a": ICP_STEP_A,
        "pump_noise": pump_noise(),
        "vco_noise": vco_noise(),
        "channels": channels(bands),
        "bands": bands,
        "dtc": dtc_table(),
        "tail_noise": tail_noise(),
        # Datasheet (Pushing figures for integrators), typ: K 6.2 MHz/V,
        # outbuf 25.4 ps/V
        "kpush_hz_per_v": 6.2e6,
        "outbuf_pushing_s_per_v": 25.4e-12,
        # presc, cml2cmos and counter summed (divider bench, typ)
        "divider_pushing_s_per_v": -0.656e-12 / 1e-3,
        # refbuf and div-to-fb delays at code 0 (assumed, typical)
        "refbuf_delay_s": 1.7e-10, "feedback_delay_s": 2.0e-9,
        # refbuf added jitter, the architecture's budget (Blocks, refbuf)
        "refbuf_jitter_s": 50e-15,
        "netlist": os.path.join(REPO, "blocks", "pll.spice"),
        "notes": ["built-in typical set of model/defaults.py"],
    }
