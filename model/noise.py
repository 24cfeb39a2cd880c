# Output phase noise by source and integrated jitter

import math
import os

import numpy as np

from model import loop as loopmodel
from model import params as paramsmodule

TWO_PI = 2 * math.pi
BOLTZMANN = 1.380649e-23
JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 50e6

# Supply noise on the shared rail, an assumption: 100 nV per root hertz,
# white, across the whole integration band
SUPPLY_DENSITY_V = 100e-9

# Edge jitter of the pfd and the counter's retiming, an assumption made
# from the kit inverters' slopes at typical (no bench measures it yet)
PFD_JITTER_S = 100e-15
COUNTER_JITTER_S = 100e-15

SOURCES = ["oscillator", "tail", "tail_2f0", "pump", "r1", "edges", "dtc_residue", "supply"]


def interpolate_log(f_table, y_table, f, slope_ends=False):
    """Interpolation in log frequency, held flat outside the table, or with
    slope_ends continued along the slope of the table's end segments (an
    oscillator's dBc/Hz keeps falling past the last point)."""
    x_table = np.log10(np.asarray(f_table, dtype=float))
    y_table = np.asarray(y_table, dtype=float)
    order = np.argsort(x_table)
    x_table, y_table = x_table[order], y_table[order]
    x = np.log10(np.asarray(f, dtype=float))
    y = np.interp(x, x_table, y_table)
    if slope_ends and x_table.size >= 2:
        low = (y_table[1] - y_table[0]) / (x_table[1] - x_table[0])
        high = (y_table[-1] - y_table[-2]) / (x_table[-1] - x_table[-2])
        y = np.where(x < x_table[0], y_table[0] + low * (x - x_table[0]), y)
        y = np.where(x > x_table[-1], y_table[-1] + high * (x - x_table[-1]), y)
    return y


def white_time(sigma, fref):
    """One-sided PSD of a white sequence of edge times at fref:
    S_t = 2 sigma^2 / fref (s^2/Hz)."""
    return 2 * sigma ** 2 / fref


def residue_sigma(params):
    """DTC residue left after LMS: the code rounding (step / sqrt 12) and
    the INL left after a straight-line fit over the codes that span one
    oscillator period, added in power."""
    dtc = params["dtc"]
    step = float(dtc["step_s"])
    codes = np.asarray(dtc["codes"], dtype=float)
    delays = np.asarray(dtc["delays_s"], dtype=float)
    order = np.argsort(codes)
    codes, delays = codes[order], delays[order]
    period = 1.0 / min(c["f_hz"] for c in params["channels"])

    # Fit over the codes of one period; where fewer than three were measured
    # there, take the three lowest, which widens the span the INL is read on
    used = codes <= codes[0] + period / step + 1
    if used.sum() < 3:
        used = np.arange(codes.size) < 3
    if used.sum() < 3:
        raise ValueError("noise: fewer than three DTC codes were measured")
    fit = np.polyfit(codes[used], delays[used], 1)
    inl = delays[used] - np.polyval(fit, codes[used])
    return math.sqrt(step ** 2 / 12 + float(np.mean(inl ** 2)))


def spectra(params, channel, f, fractional=True):
    """Output phase noise S_phi (rad^2/Hz, one-sided) of each source at
    one channel:
      oscillator   S_vco |1 / (1 + G)|^2
      tail         Ki^2 i^2 / f^2 |1 / (1 + G)|^2, the tail current's noise i^2
                   moving the frequency by Ki (Hz/A) in common mode
      tail_2f0     c2^2 i2^2 / (2 (2 pi f)^2) |1 / (1 + G)|^2, the tail's noise i2^2
                   near 2 f0 mixed down by the second harmonic c2 (rad/C) of
                   its sensitivity
      pump, bias   i^2 (2 pi N / Icp)^2 |G / (1 + G)|^2, i^2 scaled with Icp
                   on a channel with its own pump current
      R1           4 k T R1 |C1 / (s R1 C1 C2 + Ctot)|^2 |2 pi K / s|^2 |1 / (1 + G)|^2
      edges        (2 pi f0)^2 S_t |G / (1 + G)|^2, S_t white from refbuf, pfd
                   and counter, plus the DTC's measured density of edge times
      residue      the same with sigma of residue_sigma (fractional only)
      supply       v^2 [ (Kp / f)^2 |1/(1+G)|^2 + (2 pi f0 p_fb)^2 |G/(1+G)|^2
                        + (2 pi f0 p_out)^2 ]"""
    loop = loopmodel.channel_loop(params, channel)
    f = np.asarray(f, dtype=float)
    s = 1j * TWO_PI * f
    f0 = channel["f_hz"]
    n = channel["nf"]
    fref = params["fref_hz"]
    high = np.abs(loop.error_transfer(f)) ** 2
    low = np.abs(loop.jitter_transfer(f)) ** 2
    temp_k = 273.15 + float(params.get("temp", 27))
    result = {}

    # Oscillator
    level = interpolate_log(params["vco_noise"]["f_hz"],
                            params["vco_noise"]["dbc_per_hz"], f, slope_ends=True)
    result["oscillator"] = 2 * 10 ** (level / 10) * high

    # Tail source
    tail = params.get("tail_noise")
    if not isinstance(tail, dict):
        raise ValueError("noise: the parameters lack tail_noise")
    density = interpolate_log(tail["f_hz"], tail["a2_per_hz"], f)
    result["tail"] = (float(tail["hz_per_a"]) / f) ** 2 * density * high
    for key in ("a2_per_hz_2f0", "isf2_rad_per_c"):
        if key not in tail:
            raise ValueError(f"noise: the parameters lack tail_noise.{key}")
    result["tail_2f0"] = (float(tail["isf2_rad_per_c"]) ** 2 * float(tail["a2_per_hz_2f0"])
                          / (2 * (TWO_PI * f) ** 2) * high)

    # Pump and bias
    density = interpolate_log(params["pump_noise"]["f_hz"],
                              params["pump_noise"]["a2_per_hz"], f)
    icp = channel.get("icp_a", params["icp_a"])
    result["pump"] = density * (icp / params["icp_a"]) * (TWO_PI * n / icp) ** 2 * low

    # R1 thermal
    r1, c1, c2 = params["r1_ohm"], params["c1_f"], params["c2_f"]
    to_vctrl = c1 / (s * r1 * c1 * c2 + c1 + c2)
    result["r1"] = (4 * BOLTZMANN * temp_k * r1 * np.abs(to_vctrl) ** 2
                    * (channel["kvco_hz_per_v"] / f) ** 2 * high)

    # Reference path and edges
    dtc_psd = params["dtc"].get("jitter_psd")
    if not isinstance(dtc_psd, dict):
        raise ValueError("noise: the parameters lack dtc.jitter_psd")
    dtc_density = interpolate_log(dtc_psd["f_hz"], dtc_psd["s2_per_hz"], f)
    refbuf = float(params.get("refbuf_jitter_s", 50e-15))
    sigma2 = refbuf ** 2 + PFD_JITTER_S ** 2 + COUNTER_JITTER_S ** 2
    result["edges"] = ((TWO_PI * f0) ** 2 * (white_time(math.sqrt(sigma2), fref) + dtc_density)
                       * low)

    # DTC residue after LMS
    if fractional:
        sigma = residue_sigma(params)
        result["dtc_residue"] = (TWO_PI * f0) ** 2 * white_time(sigma, fref) * low
    else:
        result["dtc_residue"] = np.zeros_like(f)

    # Supply through K and the delay pushings
    v2 = SUPPLY_DENSITY_V ** 2
    result["supply"] = v2 * (
        (params["kpush_hz_per_v"] / f) ** 2 * high
        + (TWO_PI * f0 * paramsmodule.feedback_pushing(params)) ** 2 * low
        + (TWO_PI * f0 * params["outbuf_pushing_s_per_v"]) ** 2)
    return result


def integrate(f, s_phi, f0, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ):
    """sigma_t = sqrt(integral of S_phi df) / (2 pi f0), trapezoids in
    frequency over low to high."""
    f = np.asarray(f, dtype=float)
    keep = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    if keep.sum() < 2:
        raise ValueError("noise: no frequencies inside the integration band")
    power = np.trapezoid(np.asarray(s_phi)[keep], f[keep])
    return math.sqrt(power) / (TWO_PI * f0)


def grid():
    return np.logspace(math.log10(JITTER_LOW_HZ), math.log10(JITTER_HIGH_HZ), 1200)


def jitter(params, fractional=True):
    """Worst channel's integrated jitter, and its jitter by source (s).
    Integer figures take the channels with no fraction where there are
    any, with the DTC at code 0 and no residue."""
    channels = params["channels"]
    if not fractional:
        whole = [c for c in channels if abs(c["nf"] - round(c["nf"])) < 1e-9]
        channels = whole or channels
    f = grid()
    worst = None
    for channel in channels:
        parts = spectra(params, channel, f, fractional)
        by_source = {name: integrate(f, parts[name], channel["f_hz"])
                     for name in SOURCES}
        total = math.sqrt(sum(v ** 2 for v in by_source.values()))
        if worst is None or total > worst[0]:
            worst = (total, by_source, channel)
    return worst


def write_table(params, path, fractional=True):
    """L(f) in dBc/Hz of each source and the sum at the worst channel."""
    _, _, channel = jitter(params, fractional)
    f = grid()
    parts = spectra(params, channel, f, fractional)
    total = sum(parts[name] for name in SOURCES)
    with open(path, "w") as handle:
        handle.write(f"# nf {channel['nf']} f0_hz {channel['f_hz']:.6e} "
                     f"{'fractional' if fractional else 'integer'}, "
                     "L(f) in dBc/Hz, an estimate from simulated "
                     "sensitivities and device noise\n")
        handle.write("f_hz " + " ".join(SOURCES) + " total\n")
        for i, freq in enumerate(f):
            values = [parts[name][i] for name in SOURCES] + [total[i]]
            levels = " ".join(f"{10 * math.log10(max(v / 2, 1e-30)):.2f}"
                              for v in values)
            handle.write(f"{freq:.6e} {levels}\n")
    return path


if __name__ == "__main__":
    from model import defaults
    params = defaults.typical()
    for label, fractional in (("fractional", True), ("integer", False)):
        total, parts, channel = jitter(params, fractional)
        print(f"{label} N.f {channel['nf']}: {total * 1e12:.3f} ps rms")
        for name, value in parts.items():
            print(f"  {name} = {value * 1e12:.3f} ps")
    print("wrote", write_table(params, os.path.join(os.getcwd(),
                                                    "phase_noise_by_source.txt")))
