# Discrete-time loop plant

import math

import numpy as np

from model import defaults
from model.params import ParamsError, check

VPRE_V = 0.60
TRIM_MIDDLE = 16
TRIM_STEP_S = 1.5e-12
PUMP_SUBSTEP_S = 0.5e-9
EVENT_LIMIT = 256


def complete_bands(bands):
    """A tuning table with all 32 bands. A band without f_mid takes it from
    a line (a parabola with three or more, a constant with one) through the
    measured f_mid against the code; a band without f_low or f_high takes the offsets of
    the nearest complete band, scaled as f^3. Returns the table and the
    bands filled in."""
    codes = list(bands["band"])
    known = {b: bands["f_mid_hz"][i] for i, b in enumerate(codes)
             if bands["f_mid_hz"][i] is not None}
    complete = {b: (bands["f_low_hz"][i], bands["f_mid_hz"][i], bands["f_high_hz"][i])
                for i, b in enumerate(codes)
                if None not in (bands["f_low_hz"][i], bands["f_mid_hz"][i],
                                bands["f_high_hz"][i])}
    if not complete:
        raise ValueError("plant: the band table has no band with all three points")
    order = min(2, len(known) - 1)
    fit = np.polyfit(list(known), list(known.values()), order)
    table = {"band": list(range(32)), "f_low_hz": [], "f_mid_hz": [], "f_high_hz": []}
    filled = []
    for band in range(32):
        if band in complete:
            low, mid, high = complete[band]
        else:
            mid = known.get(band)
            if mid is None:
                mid = float(np.polyval(fit, band))
            nearest = min(complete, key=lambda b: abs(b - band))
            n_low, n_mid, n_high = complete[nearest]
            scale = (mid / n_mid) ** 3
            low, high = mid + (n_low - n_mid) * scale, mid + (n_high - n_mid) * scale
            filled.append(band)
        table["f_low_hz"].append(low)
        table["f_mid_hz"].append(mid)
        table["f_high_hz"].append(high)
    return table, filled


def tuning(params, band, vctrl):
    """f(band, v) and K = df/dv from the band's three points."""
    return defaults.tuning(params["bands"], band, vctrl)


def noise_at(table, key, f_hz):
    """Table value at f_hz, interpolated in log frequency."""
    f = np.asarray(table["f_hz"], dtype=float)
    y = np.asarray(table[key], dtype=float)
    return float(np.interp(math.log10(f_hz), np.log10(f), y))


def filter_step(v1, v2, current, dt, r1, c1, c2):
    """Exact step of R1 in series with C1, with C2, under a constant pump
    current I:
        vm = (C1 v1 + C2 v2) / Ctot rises as I t / Ctot,
        d = v2 - v1 relaxes to I R1 C1 / Ctot with tau = R1 C1 C2 / Ctot,
        v2 = vm + C1 d / Ctot.
    Returns v1, v2 and the integral of v2 over the step."""
    ctot = c1 + c2
    tau = r1 * c1 * c2 / ctot
    vm0 = (c1 * v1 + c2 * v2) / ctot
    d0 = v2 - v1
    dinf = current * r1 * c1 / ctot
    decay = math.exp(-dt / tau)
    d = dinf + (d0 - dinf) * decay
    vm = vm0 + current * dt / ctot
    v2_new = vm + c1 * d / ctot
    area = (vm0 * dt + current * dt * dt / (2 * ctot)
            + c1 / ctot * (dinf * dt + (d0 - dinf) * tau * (1 - decay)))
    return v2_new - d, v2_new, area


def prescaler_edges(phase, p, s):
    """Prescaler output edges within a count of 2P + S periods, up to the
    oscillator phase given: S periods of 3, then periods of 2."""
    phase = max(phase, 0.0)
    if phase < 3 * s:
        return int(math.floor(phase / 3))
    return min(s + int(math.floor((phase - 3 * s) / 2)), p)


class Plant:
    """One reference period a call: the oscillator from the band table and
    K, the pulse-swallow divider counting 2P + S periods, the DTC, a
    tri-state PFD and pump on the filter, and the bbpd with its trim."""

    def __init__(self, params=None, seed=1):
        params = defaults.typical() if params is None else params
        check(params, plant_only=True)
        table, self.filled_bands = complete_bands(params["bands"])
        self.params = dict(params, bands=table)
        p = self.params
        self.period = 1.0 / p["fref_hz"]
        self.r1, self.c1, self.c2 = p["r1_ohm"], p["c1_f"], p["c2_f"]
        # Step the pump linearly from the code measured; a set without a
        # measured step takes the pump as proportional to its code
        self.icp_a, self.icp_code = p["icp_a"], p["icp_code"]
        self.icp_step = p.get("icp_step_a", p["icp_a"] / p["icp_code"])
        if isinstance(self.icp_step, bool) or not isinstance(self.icp_step, (int, float)) \
                or not math.isfinite(self.icp_step) or self.icp_step <= 0:
            raise ParamsError(f"icp_step_a: must be positive and finite ({self.icp_step!r})")
        self.path_delay = p["feedback_delay_s"] - p["refbuf_delay_s"]
        dtc = p["dtc"]
        # Look up each code's own delay, from code 0
        self.dtc_delay = np.empty(len(dtc["codes"]))
        self.dtc_delay[np.asarray(dtc["codes"], dtype=int)] = dtc["delays_s"]
        self.dtc_delay -= self.dtc_delay[0]
        self.dtc_jitter = float(dtc["jitter_s"])
        self.rng = np.random.default_rng(seed)
        self._size_noise()

        # knobs
        self.noise_scale = 0.0
        self.static_phase_ps = 0.0
        self.offset_hz = None
        self.ref_running = True
        self.dtc_gain_scale = 1.0

        # state
        self.time = 0.0
        self.v1 = VPRE_V
        self.v2 = VPRE_V
        self.count_p = 15
        self.phase = self._start_phase()
        self.count_s = 0
        self.pending_fb = []
        self.osc_cycles = 0
        self.up = False
        self.down = False
        self.bbpd_q = 0
        self.last_fb_minus_ref_s = 0.0
        self.ratio_history = [30] * 1024
        self.ratio_index = 0
        self.hold_hz = None

    def _start_phase(self):
        """Phase that puts the first fb edge on the first reference edge at
        N = 30 with the middle channel's band at 0.60 V."""
        band = self.params["channels"][len(self.params["channels"]) // 2]["band"]
        f, _ = tuning(self.params, band, VPRE_V)
        return max(30 - f * (0.5 * self.period - self.path_delay), 0.0)

    def _size_noise(self):
        """Per-period sigmas at noise_scale 1:
        oscillator random walk sigma^2 = c T with c = L(df) df^2 / f0^2 at
        1 MHz; pump, pfd and R1 lumped as a charge Icp sigma_t a period with
        sigma_t^2 = i^2 T / (2 Icp^2), the pump density at 1 MHz; refbuf and
        DTC as edge jitter."""
        p = self.params
        f0 = p["channels"][len(p["channels"]) // 2]["f_hz"]
        level = noise_at(p["vco_noise"], "dbc_per_hz", 1e6)
        c = 10 ** (level / 10) * 1e12 / f0 ** 2
        self.sigma_osc_s = math.sqrt(c * self.period)
        density = noise_at(p["pump_noise"], "a2_per_hz", 1e6)
        self.sigma_pump_s = math.sqrt(density * self.period / 2) / p["icp_a"]
        self.sigma_ref_s = float(p.get("refbuf_jitter_s", 50e-15))

    def _code_delay(self, code):
        code = int(min(max(code, 0), len(self.dtc_delay) - 1))
        return self.dtc_gain_scale * float(self.dtc_delay[code])

    def _frequency(self, band):
        if self.hold_hz is not None:
            return self.hold_hz, 0.0
        return tuning(self.params, band, self.v2)

    def _advance(self, dt, current, band):
        """Move filter and oscillator phase by dt, with the oscillator
        linearised at the step's start."""
        f, k = self._frequency(band)
        v2_start = self.v2
        self.v1, self.v2, area = filter_step(
            self.v1, self.v2, current, dt, self.r1, self.c1, self.c2)
        self.phase += f * dt + k * (area - v2_start * dt)

        # Hold vctrl inside the supply, as the pump's compliance does
        vdd = self.params.get("vdd", 1.2)
        if self.v2 < 0.0 or self.v2 > vdd:
            clipped = min(max(self.v2, 0.0), vdd)
            self.v1 += clipped - self.v2
            self.v2 = clipped

    def _crossing(self, dt_max, current, band, target):
        """Time within dt_max at which the phase reaches target under the
        present current, or None; Newton on the closed form."""
        if self.phase >= target:
            return 0.0
        f, k = self._frequency(band)
        v2_start = self.v2

        def phase_at(dt):
            _, v2, area = filter_step(self.v1, self.v2, current, dt,
                                      self.r1, self.c1, self.c2)
            return (self.phase + f * dt + k * (area - v2_start * dt),
                    f + k * (v2 - v2_start))

        end_phase, _ = phase_at(dt_max)
        if end_phase < target:
            return None
        dt = (target - self.phase) / max(f, 1.0)
        for _ in range(8):
            dt = min(max(dt, 0.0), dt_max)
            value, slope = phase_at(dt)
            dt -= (value - target) / max(slope, 1.0)
        return min(max(dt, 0.0), dt_max)

    def _hold_target(self):
        ratio = sum(self.ratio_history) / len(self.ratio_history)
        return ratio * self.params["fref_hz"]

    def pump_current(self, cp_code):
        return max(self.icp_a + (cp_code - self.icp_code) * self.icp_step, 0.0)

    def cycle(self, band=16, p=15, s=0, code=0, trim=TRIM_MIDDLE, cp_code=16,
              closed=False, preset=False, dtc_en=False, **_):
        """Advance one reference period, centred on its reference edge."""
        scale = self.noise_scale
        start = self.time
        end = start + self.period
        ref_time = start + 0.5 * self.period
        if scale:
            ref_time += scale * self.sigma_ref_s * self.rng.standard_normal()
        ref_pending = self.ref_running
        icp = self.pump_current(cp_code) if closed else 0.0

        # Record the ratio programmed, for a held offset
        self.ratio_history[self.ratio_index] = 2 * p + s
        self.ratio_index = (self.ratio_index + 1) % len(self.ratio_history)
        if self.offset_hz is None:
            self.hold_hz = None
        elif self.hold_hz is None:
            self.hold_hz = self._hold_target() + self.offset_hz

        # Preset the filter, or add the pump's noise charge
        if preset:
            self.v1 = self.v2 = VPRE_V
        elif scale and closed:
            charge = icp * scale * self.sigma_pump_s * self.rng.standard_normal()
            self.v2 += charge / self.c2

        # Walk the oscillator phase, counting any prescaler edge it crosses
        # so that an edge near a window boundary is never counted twice
        presc = 0
        if scale:
            f, _ = self._frequency(band)
            before = self.phase
            self.phase += f * scale * self.sigma_osc_s * self.rng.standard_normal()
            presc += (prescaler_edges(self.phase, self.count_p, self.count_s)
                      - prescaler_edges(before, self.count_p, self.count_s))

        count = 2 * self.count_p + self.count_s
        fb_edges = 0
        fb_times = []
        now = start
        for _ in range(EVENT_LIMIT):
            current = icp * ((1 if self.up else 0) - (1 if self.down else 0))
            horizon = end
            if ref_pending:
                horizon = min(horizon, ref_time)
            if self.pending_fb:
                horizon = min(horizon, self.pending_fb[0])
            if current:
                horizon = min(horizon, now + PUMP_SUBSTEP_S)
            dt_max = max(horizon - now, 0.0)

            # Divider edge before the next event
            crossing = self._crossing(dt_max, current, band, count)
            if crossing is not None:
                before = self.phase
                self._advance(crossing, current, band)
                now += crossing
                presc += self.count_p - prescaler_edges(before, self.count_p,
                                                        self.count_s)
                self.phase -= count
                self.osc_cycles += count
                self.count_p, self.count_s = p, s
                count = 2 * p + s
                delay = self.path_delay
                if dtc_en:
                    delay += self._code_delay(code)
                if scale:
                    delay += scale * self.dtc_jitter * self.rng.standard_normal()
                self.pending_fb.append(now + delay)
                self.pending_fb.sort()
                continue

            before = self.phase
            self._advance(dt_max, current, band)
            presc += (prescaler_edges(self.phase, self.count_p, self.count_s)
                      - prescaler_edges(before, self.count_p, self.count_s))
            now = horizon
            if now >= end:
                break

            # Reference edge into PFD
            if ref_pending and now >= ref_time:
                ref_pending = False
                if self.down:
                    self.down = False
                else:
                    self.up = True
                continue

            # Feedback edge into PFD and bbpd
            if self.pending_fb and now >= self.pending_fb[0]:
                edge = self.pending_fb.pop(0)
                fb_edges += 1
                fb_times.append(edge)
                if self.up:
                    self.up = False
                else:
                    self.down = True
        else:
            raise RuntimeError("plant: event limit reached in one period")

        # Judge the last fb edge against this period's reference edge
        if fb_times:
            self.last_fb_minus_ref_s = fb_times[-1] - ref_time
            if self.ref_running:
                seen = self.last_fb_minus_ref_s + self.static_phase_ps * 1e-12
                offset = (trim - TRIM_MIDDLE) * TRIM_STEP_S
                self.bbpd_q = 1 if seen > offset else 0

        self.time = end
        f_osc, _ = self._frequency(band)
        return {
            "ref": bool(self.ref_running),
            "fb_edges": fb_edges,
            "fb_minus_ref_ps": self.last_fb_minus_ref_s * 1e12,
            "bbpd_q": self.bbpd_q,
            "presc_edges": presc,
            "f_osc_hz": f_osc,
            "vctrl_v": self.v2,
            "time_s": end,
            "osc_cycles": self.osc_cycles + self.phase,
        }
