"""Pump current spread under device mismatch, and the loop bandwidth at its three-sigma ends."""
import copy
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "model"))

import blocks  # noqa: E402
from revel import model  # noqa: E402

SIGMAS = 3
SIDES = ("up", "down")


class SpreadError(ValueError):
    """Seeded currents that can't give a spread."""


# SPREAD OF EACH CODE

def code_spread(nominal, seeds):
    """{code: {side: (mean, sigma)}} as shares of the nominal current, from the seeds' currents.

    nominal is {code: (up, down)} and seeds is {code: (ups, downs)}, in amperes.
    """
    if not nominal or set(nominal) != set(seeds):
        raise SpreadError("the nominal and seeded runs do not hold the same codes")
    found = {}
    for code in sorted(nominal):
        if len(nominal[code]) != 2 or len(seeds[code]) != 2:
            raise SpreadError(f"code {code} does not hold an up and a down current")
        found[code] = {}
        for side, centre, values in zip(SIDES, nominal[code], seeds[code]):
            values = np.asarray(values, dtype=float)
            if not (isinstance(centre, (int, float)) and math.isfinite(centre) and centre > 0):
                raise SpreadError(f"code {code}: the nominal {side} current is not a positive number")
            if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise SpreadError(f"code {code}: the {side} currents are not two or more positive numbers")
            found[code][side] = (float(values.mean() / centre), float(values.std(ddof=1) / centre))
    return found


def worst_sigma(spread):
    """(sigma, code, side) of the widest relative spread over every code and both sides."""
    return max(((sigma, code, side) for code, sides in spread.items() for side, (_, sigma) in sides.items()),
               key=lambda item: item[0])


def current_factors(spread, sigmas=SIGMAS):
    """{code: (low, high)}: the pump current at its seeds' mean less and plus sigmas sigma, over nominal.

    Each end takes the worse side, because a phase error of one sign is corrected by one current alone.
    """
    factors = {}
    for code, sides in spread.items():
        low = min(mean - sigmas * sigma for mean, sigma in sides.values())
        high = max(mean + sigmas * sigma for mean, sigma in sides.values())
        if low <= 0:
            raise SpreadError(f"code {code}: the current at minus {sigmas} sigma is not positive ({low:.3f} of nominal)")
        factors[code] = (low, high)
    return factors


# BANDWIDTH AT THE ENDS

def scaled(params, code, factor):
    """The parameters with one code's up and down currents multiplied by factor."""
    out = copy.deepcopy(params)
    for side in ("up_a", "down_a"):
        out["pump"][side][code] = [value * factor for value in params["pump"][side][code]]
    return out


def end_points(params, points, factors):
    """The nominal operating points again with each point's pump current at its low and its high end."""
    ends = {"low": [], "high": []}
    for point in points:
        code = point["cp_code"]
        if code not in factors:
            raise SpreadError(f"no seeded currents for code {code} (N = {point['n']}, band {point['band']})")
        for end, factor in zip(("low", "high"), factors[code]):
            found = model.operating_point(scaled(params, code, factor), point["n"], point["band"], code)
            if found is None:
                raise SpreadError(f"N = {point['n']}, band {point['band']} lost its lock point")
            ends[end].append(found)
    return ends


def figures(spread, ends):
    """The printed figures: widest sigma, least bandwidth at minus and greatest at plus three sigma."""
    sigma, code, side = worst_sigma(spread)
    out = {"pump_sigma_pct": 100 * sigma, "pump_sigma_code": code}
    for name in SIDES:
        widest = max(spread, key=lambda key: spread[key][name][1])
        out[f"pump_sigma_{name}_pct"] = 100 * spread[widest][name][1]
        out[f"pump_sigma_{name}_code"] = widest
    low = min(ends["low"], key=lambda point: point["bandwidth_hz"])
    high = max(ends["high"], key=lambda point: point["bandwidth_hz"])
    everything = ends["low"] + ends["high"]
    if not all(math.isfinite(point["bandwidth_hz"]) and point["stable"] for point in everything):
        raise SpreadError("the sampled loop is unstable or has no crossing at a three-sigma end")
    margin = min(everything, key=lambda point: point["phase_margin_deg"])
    out.update({
        f"bw_min_minus{SIGMAS}sigma_mhz": low["bandwidth_hz"] / 1e6, f"bw_min_minus{SIGMAS}sigma_n": low["n"],
        f"bw_min_minus{SIGMAS}sigma_band": low["band"],
        f"bw_max_plus{SIGMAS}sigma_mhz": high["bandwidth_hz"] / 1e6, f"bw_max_plus{SIGMAS}sigma_n": high["n"],
        f"bw_max_plus{SIGMAS}sigma_band": high["band"],
        f"pm_min_{SIGMAS}sigma_deg": margin["phase_margin_deg"],
    })
    return out, side


# RUN AND REPORT

def report(params, points, header, netlist, folder):
    """Run the seeded pump at the corner, print its spread and the loop at its ends; returns figures and cost."""
    bench = blocks.load("benches/cp/pump_mismatch.py")
    if bench is None:
        raise SystemExit("model_bench: benches/cp/pump_mismatch.py has no measure()")
    run = bench.measure(header, netlist, pathlib.Path(folder))
    spread = code_spread(run["nominal"], run["seeds"])
    factors = current_factors(spread)
    print(f"# pump under mismatch: {run['seed_count']} seeds, vtsigma {run['sigma_v'] * 1e3:g} mV on every unit of "
          f"bias and cp, vctrl {run['vctrl']:.3f} V, {run['cpu_s']:.1f} CPU s")
    print(f"# {'code':>4} {'up_ua':>7} {'up_mean':>7} {'up_sig%':>7} {'dn_ua':>7} {'dn_mean':>7} {'dn_sig%':>7} "
          f"{'low':>6} {'high':>6}")
    for code, sides in spread.items():
        up, down = run["nominal"][code]
        print(f"# {code:>4} {up * 1e6:>7.3f} {sides['up'][0]:>7.4f} {100 * sides['up'][1]:>7.2f} "
              f"{down * 1e6:>7.3f} {sides['down'][0]:>7.4f} {100 * sides['down'][1]:>7.2f} "
              f"{factors[code][0]:>6.3f} {factors[code][1]:>6.3f}")
    found, side = figures(spread, end_points(params, points, factors))
    print(f"# widest spread: {side} current of code {found['pump_sigma_code']}")
    return found, {key: run[key] for key in blocks.STATISTICS}
