# Parameter file reading and checks

import json
import math

from model import logic

SCALARS = ["fref_hz", "r1_ohm", "c1_f", "c2_f", "icp_a", "icp_code",
           "icp_step_a", "kpush_hz_per_v", "outbuf_pushing_s_per_v",
           "divider_pushing_s_per_v", "refbuf_delay_s", "feedback_delay_s"]
PLANT_SCALARS = ["fref_hz", "r1_ohm", "c1_f", "c2_f", "icp_a", "icp_code",
                 "refbuf_delay_s", "feedback_delay_s"]
POSITIVE = ["fref_hz", "r1_ohm", "c1_f", "c2_f", "icp_a", "icp_code",
            "icp_step_a"]
CHANNEL_KEYS = ["nf", "f_hz", "band", "vctrl_v", "kvco_hz_per_v"]
DTC_KEYS = ["step_s", "jitter_s", "pushing_s_per_v"]
DTC_CODES = 2048


class ParamsError(ValueError):
    pass


def finite(value, name):
    """A finite number, or ParamsError naming the field."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{name}: not a number ({value!r})")
    if not math.isfinite(value):
        raise ParamsError(f"{name}: not finite ({value!r})")
    return float(value)


def series(table, key, name, length=None):
    values = table.get(key) if isinstance(table, dict) else None
    if not isinstance(values, list) or not values:
        raise ParamsError(f"{name}.{key}: missing or empty")
    if length is not None and len(values) != length:
        raise ParamsError(f"{name}.{key}: {len(values)} values, {length} expected")
    return [finite(v, f"{name}.{key}[{i}]") for i, v in enumerate(values)]


def check(params, plant_only=False):
    """Raise ParamsError on any missing, non-finite or unphysical field."""
    if not isinstance(params, dict):
        raise ParamsError("params: not an object")
    for key in PLANT_SCALARS if plant_only else SCALARS:
        if key not in params:
            raise ParamsError(f"{key}: missing")
        finite(params[key], key)
    for key in POSITIVE:
        if key in params and finite(params[key], key) <= 0:
            raise ParamsError(f"{key}: must be positive")

    # Channels, and the share edges where given
    rows = params.get("channels")
    if not isinstance(rows, list) or not rows:
        raise ParamsError("channels: missing or empty")
    edges = params.get("edges", [])
    if not isinstance(edges, list):
        raise ParamsError("edges: not a list")
    for name, group in (("channels", rows), ("edges", edges)):
        for i, row in enumerate(group):
            for key in CHANNEL_KEYS:
                if not isinstance(row, dict) or key not in row:
                    raise ParamsError(f"{name}[{i}].{key}: missing")
                finite(row[key], f"{name}[{i}].{key}")
            if row["kvco_hz_per_v"] <= 0:
                raise ParamsError(f"{name}[{i}].kvco_hz_per_v: must be positive")
            if "icp_a" in row and finite(row["icp_a"], f"{name}[{i}].icp_a") <= 0:
                raise ParamsError(f"{name}[{i}].icp_a: must be positive")

    # Bands used by the channels
    bands = params.get("bands")
    if not isinstance(bands, dict) or not isinstance(bands.get("band"), list):
        raise ParamsError("bands: missing")
    count = len(bands["band"])
    for key in ("f_low_hz", "f_mid_hz", "f_high_hz"):
        values = bands.get(key)
        if not isinstance(values, list) or len(values) != count:
            raise ParamsError(f"bands.{key}: missing or of the wrong length")
    for key in ("f_low_hz", "f_mid_hz", "f_high_hz"):
        for index, value in enumerate(bands[key]):
            if value is not None:
                finite(value, f"bands.{key}[{index}]")
    for row in rows + edges:
        if row["band"] not in bands["band"]:
            raise ParamsError(f"bands: band {row['band']} of a channel missing")
        index = bands["band"].index(row["band"])
        for key in ("f_low_hz", "f_mid_hz", "f_high_hz"):
            finite(bands[key][index], f"bands.{key}[{index}]")

    # DTC
    dtc = params.get("dtc")
    if not isinstance(dtc, dict):
        raise ParamsError("dtc: missing")
    codes = series(dtc, "codes", "dtc")
    series(dtc, "delays_s", "dtc", len(codes))
    if sorted(codes) != list(range(DTC_CODES)):
        raise ParamsError(f"dtc.codes: not every code 0 to {DTC_CODES - 1} once "
                          f"({len(codes)} codes)")
    for key in DTC_KEYS:
        if key not in dtc:
            raise ParamsError(f"dtc.{key}: missing")
        finite(dtc[key], f"dtc.{key}")
    if not plant_only:
        psd = dtc.get("jitter_psd")
        if not isinstance(psd, dict):
            raise ParamsError("dtc.jitter_psd: missing")
        f = series(psd, "f_hz", "dtc.jitter_psd")
        series(psd, "s2_per_hz", "dtc.jitter_psd", len(f))
        if min(f) <= 0:
            raise ParamsError("dtc.jitter_psd.f_hz: must be positive")

    # Noise tables
    tables = [("pump_noise", "a2_per_hz"), ("vco_noise", "dbc_per_hz")]
    if not plant_only:
        tail = params.get("tail_noise")
        if not isinstance(tail, dict) or "hz_per_a" not in tail:
            raise ParamsError("tail_noise: missing")
        finite(tail["hz_per_a"], "tail_noise.hz_per_a")
        for key in ("a2_per_hz_2f0", "isf2_rad_per_c"):
            if key not in tail:
                raise ParamsError(f"tail_noise.{key}: missing")
            if finite(tail[key], f"tail_noise.{key}") < 0:
                raise ParamsError(f"tail_noise.{key}: must not be negative")
        tables.append(("tail_noise", "a2_per_hz"))
    for name, key in tables:
        table = params.get(name)
        if not isinstance(table, dict):
            raise ParamsError(f"{name}: missing")
        f = series(table, "f_hz", name)
        series(table, key, name, len(f))
        if min(f) <= 0:
            raise ParamsError(f"{name}.f_hz: must be positive")
    return params


def feedback_pushing(params):
    """Delay pushing of the feedback path in s/V: the divider's and the DTC's
    magnitudes added, since the DTC's sign is not kept."""
    return (abs(finite(params["divider_pushing_s_per_v"], "divider_pushing_s_per_v"))
            + abs(finite(params["dtc"]["pushing_s_per_v"], "dtc.pushing_s_per_v")))


def pump_current(params, code):
    """Icp at a pump code, stepped linearly from the code measured."""
    for key in ("icp_a", "icp_code", "icp_step_a"):
        if key not in params:
            raise ParamsError(f"{key}: missing")
        finite(params[key], key)
    return params["icp_a"] + (code - params["icp_code"]) * params["icp_step_a"]


def band_pumps(params, base=logic.PUMP_RESET):
    """A copy of params whose channels and edges carry the pump code that
    the logic gives their band from the base code, and its current (cp_code,
    icp_a). A channel that carries its own icp_a keeps it."""
    result = dict(params)
    for name in ("channels", "edges"):
        if name not in params:
            continue
        rows = []
        for row in params[name]:
            if "icp_a" not in row:
                code = logic.pump_code(base, row["band"])
                current = pump_current(params, code)
                if not math.isfinite(current) or current <= 0:
                    raise ParamsError(f"band {row['band']}: pump code {code} gives {current!r} A")
                row = dict(row, cp_code=code, icp_a=current)
            rows.append(row)
        result[name] = rows
    return result


def load(path):
    """Read and check a params.json; each channel takes its band's pump
    current."""
    try:
        with open(path) as handle:
            params = json.load(handle)
    except OSError as error:
        raise ParamsError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: not JSON ({error.msg})") from error
    return band_pumps(check(params))
