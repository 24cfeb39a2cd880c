# Phase-step response against the settling run

import argparse
import math
import sys

import numpy as np

from model import params as paramfile
from model.plant import Plant
from model.spur import Modulator, ideal_g

SETTLE_KEYS = ["nf", "band", "vctrl_v", "kvco_hz_per_v", "icp_a", "r1_ohm",
               "c1_f", "c2_f", "refbuf_delay_s", "feedback_delay_s"]
FINAL_CYCLES = 32


def read_trace(path):
    """cycle time_s fb_minus_ref_s, one reference cycle a line; returns the
    phase errors (s)."""
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#")[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: three fields expected")
            try:
                value = float(fields[2])
                float(fields[1])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from error
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: not finite")
            values.append(value)
    if len(values) < 2 * FINAL_CYCLES:
        raise ValueError(f"{path}: {len(values)} cycles, at least "
                         f"{2 * FINAL_CYCLES} needed")
    return np.array(values)


def read_settle_params(path):
    """name value lines of the loop bench."""
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: name value expected")
            table[fields[0]] = paramfile.finite(float(fields[1]), fields[0])
    for key in SETTLE_KEYS:
        if key not in table:
            raise ValueError(f"{path}: {key} missing")
    return table


def operating_point(path):
    """The settling run's operating point from PARAMS.json (its step_nf
    and the nearest channel) or from the loop bench's name value file."""
    if path.endswith(".json"):
        params = paramfile.load(path)
        if "step_nf" not in params:
            raise ValueError(f"{path}: step_nf missing")
        nf = paramfile.finite(params["step_nf"], "step_nf")
        channel = min(params["channels"], key=lambda c: abs(c["nf"] - nf))
        point = dict(params, nf=nf, band=channel["band"],
                     vctrl_v=channel["vctrl_v"],
                     kvco_hz_per_v=channel["kvco_hz_per_v"])
    else:
        point = read_settle_params(path)
        point["fref_hz"] = point.get("fref_hz", 125e6)
    return point


def linear_params(point):
    """A plant parameter set with one band, linear at K around the
    operating point, so the oscillator sits at N.f fref at vctrl."""
    fref = point["fref_hz"]
    f_op = point["nf"] * fref
    k = point["kvco_hz_per_v"]
    v = point["vctrl_v"]
    band = int(point["band"])
    step = point.get("dtc", {}).get("step_s", 0.46e-12)
    codes = list(range(2048))
    return {
        "fref_hz": fref, "vdd": 1.2,
        "r1_ohm": point["r1_ohm"], "c1_f": point["c1_f"], "c2_f": point["c2_f"],
        "icp_a": point["icp_a"], "icp_code": 16,
        "refbuf_delay_s": point["refbuf_delay_s"],
        "feedback_delay_s": point["feedback_delay_s"],
        "channels": [{"nf": point["nf"], "f_hz": f_op, "band": band,
                      "vctrl_v": v, "kvco_hz_per_v": k}],
        "bands": {"band": [band],
                  "f_low_hz": [f_op + k * (0.35 - v)],
                  "f_mid_hz": [f_op + k * (0.60 - v)],
                  "f_high_hz": [f_op + k * (0.85 - v)]},
        "dtc": point.get("dtc") or {"codes": codes,
                                    "delays_s": [c * step for c in codes],
                                    "step_s": step, "jitter_s": 0.0,
                                    "pushing_s_per_v": 0.0},
        "pump_noise": {"f_hz": [1e6], "a2_per_hz": [0.0]},
        "vco_noise": {"f_hz": [1e6], "dbc_per_hz": [-200.0]},
    }


def simulate(point, initial_s, cycles):
    """Noiseless plant from vctrl at the operating point with the first fb
    edge initial_s after the first reference edge; returns fb - ref (s)
    a cycle."""
    params = linear_params(point)
    plant = Plant(params, seed=1)
    band = params["channels"][0]["band"]
    plant.v1 = plant.v2 = point["vctrl_v"]
    integer_part = int(math.floor(point["nf"]))
    word = int(round((point["nf"] - integer_part) * 65536))
    modulator = Modulator(integer_part, word,
                          ideal_g(params, point["nf"] * point["fref_hz"]))
    f_op = point["nf"] * point["fref_hz"]

    # Place the first div edge so that its fb edge, DTC delay included,
    # lands initial_s after the reference edge of the first period
    p, s, code = modulator.step()
    plant.count_p, plant.count_s = p, s
    p, s, code = modulator.step()
    fb_time = 0.5 * plant.period + initial_s
    if fb_time < 0 or fb_time >= plant.period:
        raise ValueError("step: initial phase error outside half a period")
    delay = plant.path_delay + (plant._code_delay(code) if word else 0.0)
    div_time = fb_time - delay
    if div_time >= 0:
        plant.phase = (2 * plant.count_p + plant.count_s) - f_op * div_time
        drive = dict(p=p, s=s, code=code)
    else:
        plant.pending_fb = [fb_time]
        plant.count_p, plant.count_s = p, s
        plant.phase = -f_op * div_time
        p, s, code = modulator.step()
        drive = dict(p=p, s=s, code=code)

    errors = []
    for _ in range(cycles):
        obs = plant.cycle(band=band, closed=True, dtc_en=word != 0, **drive)
        errors.append(obs["fb_minus_ref_ps"] * 1e-12 if obs["fb_edges"] else math.nan)

        # Step the modulator on each fb edge, as its fb clock does
        for _ in range(obs["fb_edges"]):
            p, s, code = modulator.step()
            drive = dict(p=p, s=s, code=code)
    return np.array(errors)


def step_error_pct(trace, model):
    """Largest |model - trace| over the response, each taken from its own
    final value (mean of the last 32 cycles), as a percentage of the
    trace's initial step."""
    if not np.all(np.isfinite(model)):
        raise ValueError("model: a cycle without a feedback edge")
    trace_dev = trace - trace[-FINAL_CYCLES:].mean()
    model_dev = model - model[-FINAL_CYCLES:].mean()
    step = abs(trace_dev[0])
    if step == 0:
        raise ValueError("trace: no initial step")
    return 100 * float(np.max(np.abs(model_dev - trace_dev))) / step


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.step")
    parser.add_argument("params")
    parser.add_argument("trace")
    args = parser.parse_args(argv)
    try:
        trace = read_trace(args.trace)
        point = operating_point(args.params)
        print(f"model.step: N.f {point['nf']}, K {point['kvco_hz_per_v'] / 1e6:.1f} MHz/V, "
              f"initial {trace[0] * 1e12:.1f} ps, {len(trace)} cycles", file=sys.stderr)
        model = simulate(point, trace[0], len(trace))
        figure = step_error_pct(trace, model)
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"step_error_pct = {figure:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
