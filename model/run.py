# Every model figure from one params.json

import math
import os
import sys

from model import area, channel, loop, noise, spur
from model import params as paramfile

FIGURES = ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "edge_bw_min_mhz",
           "edge_bw_max_mhz", "edge_pm_min_deg", "jitter_frac_ps",
           "jitter_int_ps", "frac_spur_dbc", "supply_spur_all_dbc",
           "lock_time_us", "lock_error_ppm", "area_mm2"]


def report(message):
    print(message, file=sys.stderr, flush=True)


def loop_figures(params, folder):
    figures, rows = loop.sweep(params)
    for row in rows:
        report(f"model: {row['group'][:-1]} N.f {row['nf']}, band {row['band']}, code {row['cp_code']}: "
               f"K {row['kvco_hz_per_v'] / 1e6:.1f} MHz/V, bandwidth {row['bw_hz'] / 1e6:.3f} MHz, "
               f"margin {row['pm_deg']:.1f} deg")
    return figures


def jitter_figures(params, folder):
    result = {}
    for name, fractional in (("jitter_frac_ps", True), ("jitter_int_ps", False)):
        total, parts, worst = noise.jitter(params, fractional)
        result[name] = total * 1e12
        labels = ", ".join(f"{key} {value * 1e12:.3f}" for key, value in parts.items())
        report(f"model: {name} at N.f {worst['nf']} (an estimate from simulated "
               f"sensitivities and device noise): {labels} ps")
        report(f"model: {name}: the tail's noise near 2 f0 takes {parts['tail_2f0'] * 1e12:.3f} ps "
               f"of {total * 1e12:.3f} ps, {100 * (parts['tail_2f0'] / total) ** 2:.2f} % of the power")
    noise.write_table(params, os.path.join(folder, "phase_noise_by_source.txt"))
    return result


def spur_figures(params, folder):
    level, rows, calibration = spur.fractional_sweep(params)
    worst = max(rows, key=lambda row: row["spur_dbc"])
    report(f"model: LMS of {spur.lms_source()}, g from {calibration['g_start']} "
           f"to {calibration['g_calibrated']}; worst spur at N.f "
           f"{worst['nf']:.5f}, {worst['offset_hz'] / 1e6:.3f} MHz")
    supply = spur.supply_spurs(params)
    report("model: supply paths " + ", ".join(
        f"{key} {value:.1f}" for key, value in supply.items() if key != "nf")
        + f" dBc at N.f {supply['nf']}")
    return {"frac_spur_dbc": level, "supply_spur_all_dbc": supply["all"]}


def channel_figures(params, folder):
    change = channel.worst_change(params)
    for key, row in (("slowest", change["slowest"]), ("largest error", change["largest"])):
        report(f"model: {key} change N.f {row['start']} to {row['target']}, noise "
               f"{row['noise_scale']}: {row['lock_time_us']:.2f} us, "
               f"{row['lock_error_ppm']:.3f} ppm")
    return {"lock_time_us": change["lock_time_us"],
            "lock_error_ppm": change["lock_error_ppm"]}


def area_figures(params, folder):
    netlist = params["netlist"]
    if not os.path.isabs(netlist):
        netlist = os.path.join(folder, netlist)
    estimate = area.estimate(netlist)
    report(f"model: area of {' '.join(estimate['tops'])}, loop filter "
           f"{estimate['lpf_m2'] * 1e6:.4f} mm2, coil {estimate['coil_m2'] * 1e6:.4f} mm2")
    return {"area_mm2": estimate["total_m2"] * 1e6}


SECTIONS = [("loop over the channels", loop_figures),
            ("phase noise and jitter", jitter_figures),
            ("fractional spur sweep and supply paths", spur_figures),
            ("channel changes across the range", channel_figures),
            ("area", area_figures)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m model.run PARAMS.json", file=sys.stderr)
        return 2
    path = argv[0]
    try:
        params = paramfile.load(path)
        if not isinstance(params.get("netlist"), str):
            raise paramfile.ParamsError("netlist: missing")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    folder = os.path.dirname(os.path.abspath(path))

    # Make each section, keeping the others when one fails
    result = {}
    status = 0
    for label, section in SECTIONS:
        report(f"model: {label}")
        try:
            result.update(section(params, folder))
        except (OSError, ValueError, KeyError, RuntimeError, ImportError) as error:
            print(f"error: {label}: {error}", file=sys.stderr)
            status = 1

    # Print the figures, failing on any missing or non-finite one
    for name in FIGURES:
        value = result.get(name)
        if value is None or not math.isfinite(value):
            print(f"error: {name} is {value}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value:.5g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
