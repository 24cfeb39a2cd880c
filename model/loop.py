# Loop gain, crossover, phase margin and jitter bandwidth

import argparse
import math
import sys

import numpy as np
from scipy.optimize import brentq

from model import defaults
from model import logic
from model import params as paramfile

TWO_PI = 2 * math.pi


class Loop:
    """Charge-pump loop with the passive second-order filter at one
    operating point."""

    def __init__(self, kvco, icp, n, r1=defaults.R1_OHM, c1=defaults.C1_F,
                 c2=defaults.C2_F, fref=defaults.FREF_HZ,
                 delay=2.0e-9):
        self.kvco = float(kvco)
        self.icp = float(icp)
        self.n = float(n)
        self.r1, self.c1, self.c2 = float(r1), float(c1), float(c2)
        self.fref = float(fref)
        self.delay = float(delay)
        for name in ("kvco", "icp", "n", "r1", "c1", "c2", "fref"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"loop: {name} must be positive and finite")
        if not math.isfinite(self.delay) or self.delay < 0:
            raise ValueError("loop: delay must be finite and not negative")

    def impedance(self, f):
        """Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))"""
        s = 1j * TWO_PI * np.asarray(f, dtype=float)
        ctot = self.c1 + self.c2
        return ((1 + s * self.r1 * self.c1)
                / (s * ctot * (1 + s * self.r1 * self.c1 * self.c2 / ctot)))

    def total_delay(self):
        """Half a reference period (zero-order hold of the detector) plus
        the feedback path."""
        return 0.5 / self.fref + self.delay

    def gain(self, f):
        """G(s) = Icp / (2 pi) Z(s) 2 pi K / s / N e^(-s (T/2 + t_fb))"""
        f = np.asarray(f, dtype=float)
        s = 1j * TWO_PI * f
        return (self.icp / TWO_PI * self.impedance(f) * TWO_PI * self.kvco / s
                / self.n * np.exp(-s * self.total_delay()))

    def jitter_transfer(self, f):
        """Reference to output phase, divided by N: G / (1 + G)"""
        g = self.gain(f)
        return g / (1 + g)

    def error_transfer(self, f):
        """Oscillator to output phase: 1 / (1 + G)"""
        return 1 / (1 + self.gain(f))

    def crossover(self):
        """Frequency where |G| = 1."""
        def excess(log_f):
            return math.log(abs(self.gain(10 ** log_f)))
        return 10 ** brentq(excess, 2.0, math.log10(self.fref * 10), xtol=1e-12)

    def phase_margin(self):
        """PM = atan(w R1 C1) - atan(w R1 C1 C2 / Ctot) - w (T/2 + t_fb) at
        crossover, unwrapped, so an unstable loop reads negative."""
        w = TWO_PI * self.crossover()
        ctot = self.c1 + self.c2
        margin = (math.atan(w * self.r1 * self.c1)
                  - math.atan(w * self.r1 * self.c1 * self.c2 / ctot)
                  - w * self.total_delay())
        return math.degrees(margin)

    def bandwidth(self):
        """Highest frequency below fref/2 where |G / (1 + G)| falls through
        -3 dB, past any peaking."""
        grid = np.logspace(3, math.log10(self.fref / 2), 4000)
        level = np.abs(self.jitter_transfer(grid)) ** 2 - 0.5
        above = np.nonzero(level > 0)[0]
        if not len(above) or above[-1] + 1 >= len(grid):
            raise ValueError("loop: no -3 dB point of the jitter transfer")
        low, high = grid[above[-1]], grid[above[-1] + 1]
        return brentq(lambda f: abs(self.jitter_transfer(f)) ** 2 - 0.5,
                      low, high, xtol=1.0)

    def peaking_db(self):
        grid = np.logspace(3, math.log10(self.fref / 2), 4000)
        return float(20 * np.log10(np.max(np.abs(self.jitter_transfer(grid)))))


def channel_loop(params, channel):
    """The loop at one channel's operating point of params, with the
    channel's own pump current where it carries one (a per-band code)."""
    return Loop(kvco=channel["kvco_hz_per_v"],
                icp=channel.get("icp_a", params["icp_a"]),
                n=channel["nf"], r1=params["r1_ohm"], c1=params["c1_f"],
                c2=params["c2_f"], fref=params["fref_hz"],
                delay=params["feedback_delay_s"])


def sweep(params):
    """Bandwidth and phase margin over the channels and share edges of
    params, each at the pump current of its band's code; returns the
    figures and the rows. The range's figures take the edges with the
    channels, and the edge_ figures the edges alone, where params has any."""
    params = paramfile.band_pumps(params)
    rows = []
    for group in ("channels", "edges"):
        for channel in params.get(group, []):
            loop = channel_loop(params, channel)
            rows.append({"group": group, "nf": channel["nf"], "band": channel["band"],
                         "cp_code": channel.get("cp_code"), "icp_a": loop.icp,
                         "kvco_hz_per_v": channel["kvco_hz_per_v"],
                         "crossover_hz": loop.crossover(),
                         "bw_hz": loop.bandwidth(), "pm_deg": loop.phase_margin(),
                         "peaking_db": loop.peaking_db()})
    figures = {"bw_min_mhz": min(r["bw_hz"] for r in rows) / 1e6,
               "bw_max_mhz": max(r["bw_hz"] for r in rows) / 1e6,
               "pm_min_deg": min(r["pm_deg"] for r in rows)}
    edges = [r for r in rows if r["group"] == "edges"]
    if edges:
        figures.update({"edge_bw_min_mhz": min(r["bw_hz"] for r in edges) / 1e6,
                        "edge_bw_max_mhz": max(r["bw_hz"] for r in edges) / 1e6,
                        "edge_pm_min_deg": min(r["pm_deg"] for r in edges)})
    return figures, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.loop")
    parser.add_argument("--kvco", type=float, required=True, help="Hz/V")
    parser.add_argument("--icp", type=float, required=True, help="A")
    parser.add_argument("--n", type=float, required=True)
    parser.add_argument("--r1", type=float, default=defaults.R1_OHM)
    parser.add_argument("--c1", type=float, default=defaults.C1_F)
    parser.add_argument("--c2", type=float, default=defaults.C2_F)
    parser.add_argument("--fref", type=float, default=defaults.FREF_HZ)
    parser.add_argument("--delay", type=float, default=2.0e-9,
                        help="feedback path delay, s")
    parser.add_argument("--band", type=int,
                        help="oscillator band: take the pump current at the logic's code for it")
    parser.add_argument("--icp-code", type=int, default=logic.PUMP_RESET,
                        help="pump code at which --icp was measured")
    parser.add_argument("--icp-step", type=float,
                        help="pump current a code, A (with --band)")
    args = parser.parse_args(argv)
    try:
        icp = args.icp
        code = None
        if args.band is not None:
            if not 0 <= args.band <= 31:
                raise ValueError("loop: band must lie in 0 to 31")
            if args.icp_step is None:
                raise ValueError("loop: --band needs --icp-step")
            code = logic.pump_code(logic.PUMP_RESET, args.band)
            icp = paramfile.pump_current({"icp_a": args.icp, "icp_code": args.icp_code,
                                          "icp_step_a": args.icp_step}, code)
        loop = Loop(args.kvco, icp, args.n, args.r1, args.c1, args.c2,
                    args.fref, args.delay)
        bw = loop.bandwidth()
        pm = loop.phase_margin()
    except (ValueError, paramfile.ParamsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"bw_mhz = {bw / 1e6:.4f}")
    print(f"pm_deg = {pm:.3f}")
    if code is not None:
        print(f"cp_code = {code}")
        print(f"icp_ua = {icp * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
