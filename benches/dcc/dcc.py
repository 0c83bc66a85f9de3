#!/usr/bin/env python3
"""Corrector bench: enable, trim by the logic's own module, then input duty 35, 50 and 65% after a verr preset."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "dcc"))
import corrector  # noqa: E402
import model_figures  # noqa: E402

# PHASE LENGTHS (ns)
# The untrimmed phase starts from the bench's verr preset, and the first running phase from the preset
# that follows the trim. At tt (3.25 and 2.0 GHz) the 10 ns means came within 0.1% of their final duty
# 54 and 64 ns into the untrimmed phase, 32 and 30 ns after the preset's release in the 35% phase, 38 and
# 46 ns into the 50% phase and 26 and 28 ns into the 65% phase (doc/notes/dcc-run-cost.md). Each phase ends
# about 10 ns or more after the later of the two, and at 2.0 GHz the untrimmed phase is longer. The 35%
# phase holds the sequencer's whole preset (VERR_PRESET_CYCLES) ahead of its time after the release.
PRESET_RUN_NS = corrector.preset_cycles() * corrector.REFCLK_NS
UNTRIMMED_NS = 66
RUNNING = [(35.0, PRESET_RUN_NS + 48.0), (50.0, 64.0), (65.0, 44.0)]
UNTRIMMED_LOW_F_NS = 74
# The duty-alter moves the edges by a delay, so its gain per volt of verr, and with it the loop's tail, falls
# with f_out and is slowest at ss, where the phases are longer. At ff the loop is faster, and the shorter
# phases there pay for the shorter time step.
CORNER_PHASES = {("ss", 2.0e9): (82, [(35.0, PRESET_RUN_NS + 52.0), (50.0, 68.0), (65.0, 52.0)]),
                 ("ss", 3.25e9): (74, [(35.0, PRESET_RUN_NS + 52.0), (50.0, 60.0), (65.0, 48.0)]),
                 ("ff", 2.0e9): (66, [(35.0, PRESET_RUN_NS + 48.0), (50.0, 64.0), (65.0, 36.0)]),
                 ("ff", 3.25e9): (58, [(35.0, PRESET_RUN_NS + 44.0), (50.0, 52.0), (65.0, 36.0)])}


def lengths(corner, f_out):
    """Untrimmed length and running phases for the corner and f_out."""
    for (name, frequency), plan in CORNER_PHASES.items():
        if name == corner and abs(f_out - frequency) < 1e6:
            return plan
    if abs(f_out - 2.0e9) < 1e6:
        return UNTRIMMED_LOW_F_NS, RUNNING
    return UNTRIMMED_NS, RUNNING


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_F_OUT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"dcc: run through signoff ({', '.join(missing)} unset)")
    return {name: os.environ[name] for name in names}


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    f_out = float(env["SIGNOFF_F_OUT"])
    plan = corrector.schedule(*lengths(env["SIGNOFF_CORNER"], f_out))
    waves, statistics = corrector.run(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"], plan,
                                      f_out, vdd, step_ps=corrector.step_for(env["SIGNOFF_CORNER"]))

    trim, trials = corrector.trim_figures(waves, plan, vdd)
    trim["detector_slope_trials_mv_per_code"] = trim.pop("detector_slope_mv_per_code")

    # DETECTOR SLOPE AT THE CORNER
    # From the detectors' operating points with their outputs held at the running level.
    detector = model_figures.detector_figures(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                              pathlib.Path(env["SIGNOFF_DIR"]) / "detector")
    trim["detector_slope_mv_per_code"] = detector["detector_slope_mv_per_code"]
    for key in statistics:
        statistics[key] += detector[key]
    for trial in trials:
        print(f"trial at {trial['time_ns']:.1f} ns: swap {trial['swap']}, code {trial['code']:g},"
              f" detect_a - detect_b {trial['detect_mv']:+.2f} mV, cmp_out {trial['cmp_out']}")
    phases = corrector.phase_figures(waves, plan, vdd)
    for phase in plan.phases:
        if phase.name in phases:
            figures = phases[phase.name]
            print(f"{phase.name}: input {figures['input_duty_pct']:.2f}%, clkout {figures['duty_pct']:.3f}%,"
                  f" drift over the last window {figures['drift_pct']:+.3f}%, verr {figures['verr_v']:.3f} V")

    running = [phase for phase in plan.phases if phase.name.startswith("run")]
    moving = corrector.unsettled(phases, ["untrimmed"] + [phase.name for phase in running])
    figures = {**trim, **statistics}
    if not any(phase.name in moving for phase in running):
        after = [phases[phase.name]["duty_pct"] for phase in running]
        figures.update(duty_min_pct=min(after), duty_max_pct=max(after),
                       worst_drift_pct=max(abs(phases[phase.name]["drift_pct"]) for phase in running))
    if "untrimmed" not in moving:
        figures.update(untrimmed_duty_pct=phases["untrimmed"]["duty_pct"],
                       untrimmed_error_pct=abs(phases["untrimmed"]["duty_pct"] - 50.0))

    # The other figures are printed before the settling times, which fail the run when they can't be measured.
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")

    # SETTLING
    # settle_ns runs from the rise of en, where the sequencer raises dcc_en on the trim's first cycle, so the
    # trim and the verr preset after it are inside. settle_from_release_ns ends at the same cycle.
    settle = corrector.settle_figures(waves, plan, vdd, trim["trim_done_ns"] * 1e-9)
    for key, value in settle.items():
        print(f"{key} = {value:.6g}")

    # A duty read from a phase that is still moving is no result, so the run fails.
    if moving:
        raise corrector.BenchError(f"phase {', '.join(moving)} still moved by more than {corrector.SETTLED_PCT}%"
                                   f" over its last {corrector.WINDOW_NS:g} ns")


if __name__ == "__main__":
    try:
        main()
    except (corrector.BenchError, corrector.measure.MeasureError, corrector.ngspice.SimulationError) as error:
        raise SystemExit(f"dcc: {error}")
