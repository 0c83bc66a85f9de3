#!/usr/bin/env python3
"""Enable settling, net charge and reference spur estimate from the waveform of cp_tran_tb.sp."""
import sys

import numpy as np

REFERENCE = 250e6
KVCO = 3e9  # Hz/V near 3 GHz, from the loop budget
C1 = 11e-12
C2 = 0.35e-12
ENABLE = 2e-9


def fundamental(time, value, start, cycles):
    period = 1 / REFERENCE
    grid = start + np.arange(cycles * 400) * period / 400
    sampled = np.interp(grid, time, value)
    trend = np.polyval(np.polyfit(grid, sampled, 1), grid)
    ripple = sampled - trend
    phasor = 2 * np.mean(ripple * np.exp(-2j * np.pi * REFERENCE * grid))
    return abs(phasor), np.ptp(ripple)


def spur_dbc(amplitude, kvco=KVCO):
    beta = kvco * amplitude / REFERENCE
    return 20 * np.log10(beta / 2)


def settle_time(time, value, final, band):
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(value) - 1:
        return float("nan")
    return time[outside[-1] + 1]


def analyse(data, cfactor=1.0, start=120e-9, cycles=19):
    time, vctrl, vc1, vpa = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    if time[-1] < start + cycles / REFERENCE * 0.999:
        raise SystemExit("spur: waveform too short")
    end = start + cycles / REFERENCE
    charge = cfactor * (C1 * np.interp([start, end], time, vc1) + C2 * np.interp([start, end], time, vctrl))
    tail = time > end - 4 / REFERENCE
    final = np.mean(vpa[tail])
    amplitude, ripple = fundamental(time, vctrl, start, cycles)
    return {
        "enable_settle_ns": (settle_time(time, vpa, final, 0.005) - ENABLE) * 1e9,
        "vpa_final_v": final,
        "net_charge_fc": (charge[1] - charge[0]) / cycles * 1e15,
        "ripple_fundamental_uv": amplitude * 1e6,
        "ripple_pp_uv": ripple * 1e6,
        "spur_dbc": spur_dbc(amplitude),
    }


def main(path, cfactor="1.0"):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] < 6:
        raise SystemExit("spur: no waveform")
    for name, value in analyse(data, float(cfactor)).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(*sys.argv[1:])
