# Fractional and supply spurs

import math

import numpy as np

from model import defaults
from model import loop as loopmodel
from model import params as paramsmodule
from model.plant import Plant

TWO_PI = 2 * math.pi
RIPPLE_V = 10e-3
RIPPLE_HZ = 10e6

# Fraction sweep: words that are multiples of 8, so every pattern repeats
# within the 8192-cycle record and each tone falls on an FFT bin
SPREAD_WORDS = [32768, 16384, 49152, 8192, 57344, 4096, 2048, 1024, 512,
                8, 64512, 65024, 65528, 19664, 45880, 26216, 39320, 6552,
                58984]
SIMPLE_DENOMINATORS = [2, 3, 4, 5, 8]
BESIDE_OFFSET = 8


def beside_words(denominators=SIMPLE_DENOMINATORS, offset=BESIDE_OFFSET):
    """Words offset either side of k/m of the 16-bit word (k = 1 to m - 1),
    each from the multiple of 8 nearest k 65536 / m, in order of m and k
    and without repeats. Near k/m the m residues of a pattern drift slowly
    through the codes, so the DTC's code-periodic nonlinearity folds to a
    tone inside the loop's band. The words stay multiples of 8, so their
    patterns stay coherent in the record."""
    if offset % 8:
        raise ValueError(f"spur: an offset of {offset} leaves the multiples of 8")
    words = []
    for m in denominators:
        for k in range(1, m):
            centre = 8 * round(k * 65536 / m / 8)
            for word in (centre - offset, centre + offset):
                if 0 < word < 65536 and word not in words:
                    words.append(word)
    return words


# Sweep the spread words, then the words beside simple fractions
FRACTION_WORDS = SPREAD_WORDS + [word for word in beside_words() if word not in SPREAD_WORDS]
UPPER_WORDS = [8, 512, 1024, 4096, 16384, 32768]
RECORD = 8192
SETTLE = 8192
CALIBRATION_CYCLES = 40000
CALIBRATION_WORD = 24576
NEAR_INTEGER_WORD = 1024
LOCK_LIMIT = 12500
CALIBRATION_LIMIT = 125000


def sweep_channels():
    """(integer part, fraction word) over N.f 30.0 to 31.5."""
    return ([(30, word) for word in FRACTION_WORDS]
            + [(31, word) for word in UPPER_WORDS])


class Modulator:
    """Bit-true mirror of rtl/modulator.sv: at each fb edge the code comes
    from the accumulator before the add, round(g a / 2^20) clipped to 2047,
    and the carry of the add sets N = 2P + S for the following count."""

    def __init__(self, integer_part, frac, g, dtc_en=True):
        self.integer_part = integer_part
        self.frac = frac
        self.g = g
        self.dtc_en = dtc_en
        self.accumulator = 0
        self.p, self.s, self.code = 15, 0, 0
        self.residue = 0

    def step(self):
        total = self.accumulator + self.frac
        ratio = self.integer_part + (total >> 16)
        product = self.g * self.accumulator
        rounded = (product + 524288) >> 20
        self.residue = self.accumulator
        self.accumulator = total & 0xFFFF
        self.p, self.s = ratio >> 1, ratio & 1
        if self.frac == 0 or not self.dtc_en:
            self.code = 0
        else:
            self.code = min(rounded, 2047)
        return self.p, self.s, self.code


class SignLms:
    """Sign-data LMS, g (15 bits, 4 fractional) moved by
    mu sign(bbpd) (r - 1/2), r the 16-bit residue of the judged edge:
        g <- g - sign (r - 2^15) >> shift,
    sign +1 for fb late (bbpd_q = 1). Within 1/64 of an integer g is held,
    since this LMS has no update across accumulator wraps."""

    def __init__(self, g, shift=13):
        self.g = int(g)
        self.shift = shift

    def update(self, bbpd_q, residue, frac):
        if min(frac, 65536 - frac) <= NEAR_INTEGER_WORD:
            return self.g
        sign = 1 if bbpd_q else -1
        delta = (residue - 32768) >> self.shift if residue >= 32768 \
            else -((32768 - residue) >> self.shift)
        self.g = min(max(self.g - sign * delta, 0), (1 << 15) - 1)
        return self.g


def logic_class():
    """model.logic.Logic where the logic is there, else None."""
    try:
        from model.logic import Logic
    except ImportError:
        return None
    return Logic


def lms_source():
    if logic_class() is not None:
        return "model.logic (bit-true logic, its own LMS)"
    return "model.spur (own sign-data LMS and modulator)"


def tone_dbc(amplitude_rad):
    """Sideband of a phase tone of peak beta: 20 log10(beta / 2)."""
    return 20 * math.log10(max(amplitude_rad, 1e-30) / 2)


def pattern_bins(word, length=RECORD):
    """FFT bins of the harmonics of a fraction word's residue pattern,
    which repeats every 65536 / gcd(word, 65536) periods."""
    period = 65536 // math.gcd(word, 65536)
    if period > length or length % period:
        raise ValueError(f"spur: pattern of {period} periods not coherent in {length}")
    spacing = length // period
    return list(range(spacing, length // 2 + 1, spacing))


def spectrum_spur(theta_cycles, skip=1, bins=None):
    """Largest sideband (dBc) and its bin in a coherent record of the
    oscillator's excess phase, in cycles, one sample a reference period,
    over every bin from skip or over the bins given. The mean and the
    straight-line trend are removed first."""
    theta = np.asarray(theta_cycles, dtype=float)
    if theta.size < 16 or not np.all(np.isfinite(theta)):
        raise ValueError("spur: record too short or not finite")
    index = np.arange(theta.size)
    theta = theta - np.polyval(np.polyfit(index, theta, 1), index)
    amplitude = 2 * np.abs(np.fft.rfft(theta)) / theta.size
    amplitude[-1] /= 2 if theta.size % 2 == 0 else 1
    if bins is None:
        bins = np.arange(skip, amplitude.size)
    bins = np.asarray(bins, dtype=int)
    peak = int(bins[int(np.argmax(amplitude[bins]))])
    return tone_dbc(TWO_PI * amplitude[peak]), peak


def timing_spur_dbc(amplitude_s, f_mod, f0, transfer):
    """Sideband from a timing tone of peak amplitude A at the detector:
    beta = 2 pi f0 A |H(fm)|, H the jitter transfer."""
    return tone_dbc(TWO_PI * f0 * amplitude_s * abs(transfer(f_mod)))


def ideal_g(params, f_hz):
    """DTC codes per oscillator period in g's 4 fractional bits."""
    return int(round(16 / (f_hz * params["dtc"]["step_s"])))


class FractionalRun:
    """The plant with the bit-true modulator and own LMS at one channel."""

    def __init__(self, params, integer_part, frac, g, seed=1):
        self.params = params
        nf = integer_part + frac / 65536
        self.f_hz = nf * params["fref_hz"]
        self.plant = Plant(params, seed=seed)
        self.band, _, _ = defaults.operating_point(self.plant.params["bands"], self.f_hz)
        self.modulator = Modulator(integer_part, frac, g)
        self.lms = SignLms(g)
        self.frac = frac
        self.pending_residue = None
        self.drive = dict(p=15, s=0, code=0)

    @property
    def g(self):
        return self.modulator.g

    def lock(self, noise_scale):
        self.run(SETTLE, noise_scale)

    def run(self, cycles, noise_scale=0.0):
        """Advance; returns the excess phase (cycles) at each period's end."""
        plant = self.plant
        plant.noise_scale = noise_scale
        theta = np.empty(cycles)
        for k in range(cycles):
            starting = plant.time < 3 * plant.period
            obs = plant.cycle(band=self.band, closed=not starting,
                              preset=starting, dtc_en=True, **self.drive)
            theta[k] = obs["osc_cycles"] - self.f_hz * obs["time_s"]

            # Pair the sign with the residue of the edge it judged
            if obs["fb_edges"] == 1 and self.pending_residue is not None:
                self.modulator.g = self.lms.update(obs["bbpd_q"],
                                                   self.pending_residue, self.frac)

            # Step the modulator on each fb edge, as its fb clock does
            for _ in range(obs["fb_edges"]):
                p, s, code = self.modulator.step()
                self.pending_residue = self.modulator.residue
                self.drive = dict(p=p, s=s, code=code)
        return theta


class LogicRun:
    """The plant around model.logic at one channel, from reset to lock."""

    def __init__(self, params, integer_part, frac, g, seed=1):
        self.f_hz = (integer_part + frac / 65536) * params["fref_hz"]
        self.plant = Plant(params, seed=seed)
        self.logic = logic_class()(integer_part, frac, g=g)
        self.obs = self.plant.cycle()
        self.drive = None

    @property
    def g(self):
        return self.drive["g"]

    def step(self):
        self.drive = self.logic.cycle(self.obs)
        self.obs = self.plant.cycle(**self.drive)
        return self.obs

    def lock(self, noise_scale):
        """Run until the logic flags lock, then SETTLE cycles more."""
        self.plant.noise_scale = noise_scale
        for _ in range(LOCK_LIMIT):
            self.step()
            if self.drive["locked"]:
                break
        else:
            raise RuntimeError(f"spur: no lock within {LOCK_LIMIT} cycles "
                               f"at {self.f_hz / 1e9:.6f} GHz")
        self.run(SETTLE, noise_scale)

    def run(self, cycles, noise_scale=0.0):
        """Advance; returns the excess phase (cycles) at each period's end.
        A lock lost on the way fails the record."""
        self.plant.noise_scale = noise_scale
        theta = np.empty(cycles)
        for k in range(cycles):
            obs = self.step()
            if not self.drive["locked"]:
                raise RuntimeError(f"spur: lock lost at {self.f_hz / 1e9:.6f} GHz")
            theta[k] = obs["osc_cycles"] - self.f_hz * obs["time_s"]
        return theta


def new_run(params, integer_part, frac, g, seed=1):
    if logic_class() is not None:
        return LogicRun(params, integer_part, frac, g, seed)
    return FractionalRun(params, integer_part, frac, g, seed)


def calibrate(params, seed=1):
    """Start-up calibration with budget noise: the logic's own, from its
    reset value of g, where model.logic is there; else the own LMS on a
    mid-range fraction from 90 % of the ideal g. Returns g, its start and
    the N.f of the calibration. The logic's g is the one it carries out of
    the calibration channel, before it is scaled to the next channel."""
    if logic_class() is not None:
        from model import logic
        nf = logic.CAL_INTEGER + logic.CAL_FRAC / 65536
        run = LogicRun(params, 30, CALIBRATION_WORD, None, seed=seed)
        run.plant.noise_scale = 1.0
        carried = None
        for _ in range(CALIBRATION_LIMIT):
            run.step()

            # Take g as the logic carries it out of the calibration channel,
            # since a later Logic(g=...) scales it from that channel
            if carried is None and run.logic.calibrated and run.logic.sc_phase == logic.G_SUBTRACTING:
                carried = run.logic.g_before
            if run.drive["locked"]:
                break
        else:
            raise RuntimeError("spur: the start-up calibration did not end in lock")
        if run.drive["lms_fail"]:
            raise RuntimeError("spur: the start-up calibration failed")
        if carried is None:
            raise RuntimeError("spur: the calibration ended without carrying g to a channel")
        return carried, logic.G_START, nf
    nf = 30 + CALIBRATION_WORD / 65536
    start = int(round(ideal_g(params, nf * params["fref_hz"]) * 0.9))
    run = FractionalRun(params, 30, CALIBRATION_WORD, start, seed=seed)
    run.run(CALIBRATION_CYCLES, noise_scale=1.0)
    return run.g, start, nf


def fractional_sweep(params, channels=None, seed=1, scale_g=False,
                     record_noise=0.0):
    """Worst sideband over the fraction sweep after calibration. Each
    channel locks and settles with budget noise and the LMS running, then
    its record is taken at record_noise (none by default), the LMS still
    running, so no spur hides under the noise floor. g carries over from the calibration, or
    with scale_g is first scaled by N.f(calibration) / N.f(channel)."""
    g_cal, start, nf_cal = calibrate(params, seed)
    rows = []
    for integer_part, word in channels or sweep_channels():
        nf = integer_part + word / 65536
        g = int(round(g_cal * nf_cal / nf)) if scale_g else g_cal
        run = new_run(params, integer_part, word, g, seed=seed)
        run.lock(1.0)
        theta = run.run(RECORD, noise_scale=record_noise)
        level, peak = spectrum_spur(theta)
        pattern, _ = spectrum_spur(theta, bins=pattern_bins(word))
        rows.append({"nf": nf, "word": word, "spur_dbc": level,
                     "pattern_dbc": pattern,
                     "offset_hz": peak * params["fref_hz"] / RECORD,
                     "g": run.g,
                     "g_ideal": ideal_g(params, nf * params["fref_hz"])})
    worst = max(rows, key=lambda row: row["spur_dbc"])
    return worst["spur_dbc"], rows, {"g_start": start, "g_calibrated": g_cal}


def l_sup(k_hz_per_v, v_rms, f_offset):
    """L_sup(df) = 10 log10(K^2 v^2 / (2 df^2)); a tone of peak Vm has
    v = Vm / sqrt 2, a noise density v in V/sqrt(Hz) gives dBc/Hz."""
    return 10 * math.log10(k_hz_per_v ** 2 * v_rms ** 2 / (2 * f_offset ** 2))


def supply_spurs(params, ripple_v=RIPPLE_V, ripple_hz=RIPPLE_HZ):
    """Sideband of each path under ripple_v peak at ripple_hz, per channel,
    and the worst sum in phase:
      oscillator  beta = K Vm / fm |1 / (1 + G)|
      feedback    beta = 2 pi f0 p_fb Vm |G / (1 + G)|, p_fb the divider's and
                  the DTC's pushing
      outbuf      beta = 2 pi f0 p_out Vm"""
    worst = None
    for channel in params["channels"]:
        loop = loopmodel.channel_loop(params, channel)
        f0 = channel["f_hz"]
        beta = {
            "oscillator": params["kpush_hz_per_v"] * ripple_v / ripple_hz
            * abs(loop.error_transfer(ripple_hz)),
            "feedback": TWO_PI * f0 * paramsmodule.feedback_pushing(params) * ripple_v
            * abs(loop.jitter_transfer(ripple_hz)),
            "outbuf": TWO_PI * f0 * params["outbuf_pushing_s_per_v"] * ripple_v,
        }
        # Take magnitudes, since a pushing may be measured negative
        beta = {name: abs(value) for name, value in beta.items()}
        levels = {name: tone_dbc(value) for name, value in beta.items()}
        levels["all"] = tone_dbc(sum(beta.values()))
        if worst is None or levels["all"] > worst["all"]:
            worst = dict(levels, nf=channel["nf"])
    return worst


if __name__ == "__main__":
    import sys
    params = defaults.typical()
    print("supply:", supply_spurs(params))
    scale = "--scale-g" in sys.argv
    level, rows, calibration = fractional_sweep(params, scale_g=scale)
    print("LMS:", lms_source())
    print("calibration:", calibration)
    for row in rows:
        print(f"N.f {row['nf']:.5f}: {row['spur_dbc']:.1f} dBc at "
              f"{row['offset_hz'] / 1e6:.3f} MHz (pattern {row['pattern_dbc']:.1f}), g {row['g']} "
              f"(ideal {row['g_ideal']})")
    print(f"worst {level:.1f} dBc")
