"""Cases of the logic bench, each a cocotb test of revel_ctrl around the loop model."""
import os
import pathlib

import cocotb
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

from revel import model
import plant as core

PARAMS_DIR = pathlib.Path(os.environ.get("LOGIC_PARAMS_DIR", "tests/cases"))
CORNERS = ("tt", "ss", "ff")
PERIOD_NS = 4.0
COLD_START_LIMIT_US = 4.0
# Start-up budget of the band search: up to seven counts, each of 12 settling and 32 counting cycles.
SEARCH_COUNTS_LIMIT = 7
PRESET_CYCLES = 12
COUNT_CYCLES = PRESET_CYCLES + 32
BIAS_CYCLES = 25
DIV_N, BAND_OVERRIDE, COMMAND, STATUS, STATE, TRIM, CP_INDEX, CP_DATA = range(8)
STATUS_READY, STATUS_LOCK, STATUS_FAIL, STATUS_N_REFUSED = 0x01, 0x02, 0x04, 0x08
STATUS_BAND_FAIL, STATUS_LOCK_TIMEOUT, STATUS_TRIM_FAIL, STATUS_REFCLK_LOST = 0x10, 0x20, 0x40, 0x80


def parameters(corner):
    return model.load_parameters(PARAMS_DIR / f"params_{corner}.json")


def report(dut, text):
    dut._log.info(text)


# BENCH ACTIONS

def now_us():
    return get_sim_time("ns") / 1000.0


async def cycles(count):
    await Timer(count * PERIOD_NS, "ns")


async def start(dut, params, comparator=None, n=None, refclk=True, feedback=True):
    """Reset, start the plant, release reset; returns the plant and the release time (us)."""
    dut.ref_enable.value = int(refclk)
    dut.fb_enable.value = int(feedback)
    dut.reg_we.value = 0
    dut.cmp_out.value = 0
    dut.rst_n.value = 1
    await Timer(1, "ns")
    dut.rst_n.value = 0
    plant = core.Plant(dut, params, comparator)
    plant.task = cocotb.start_soon(plant.run())
    await Timer(20, "ns")
    dut.rst_n.value = 1
    plant.released_at = len(plant.history)
    released = now_us()
    if n is not None:
        # The register block leaves reset two refclk edges after rst_n rises.
        await cycles(3)
        await write(dut, DIV_N, n)
    return plant, released


async def write(dut, address, data):
    await FallingEdge(dut.refclk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.refclk)
    dut.reg_we.value = 0


async def read(dut, address):
    dut.reg_addr.value = address
    await Timer(1, "ns")
    return int(dut.reg_rdata.value)


async def wait_until(dut, condition, limit_us):
    """Polls once a reference period; returns the time (us) when condition holds, or None."""
    stop = now_us() + limit_us
    while now_us() < stop:
        if condition():
            return now_us()
        await cycles(1)
    return None


def high(signal):
    return lambda: str(signal.value) == "1"


def holds_target(params, band, target_hz):
    low, top = model.band_window(params, band)
    return low <= target_hz <= top


async def mean_frequency(plant, count=32):
    start = len(plant.history)
    await cycles(count + 1)
    values = [entry["freq_hz"] for entry in plant.history[start:start + count]]
    return sum(values) / len(values)


async def check_running(dut, plant, params, n, comparator=None):
    """Checks of a running PLL at N; returns a list of problems."""
    problems = []
    target = n * params["reference_hz"]
    band = int(dut.band.value)
    if str(dut.lock.value) != "1" or str(dut.fail.value) != "0":
        problems.append(f"lock {dut.lock.value}, fail {dut.fail.value} while ready")
    if int(dut.div_sel.value) != n - 8:
        problems.append(f"div_sel {int(dut.div_sel.value)} for N = {n}")
    if not holds_target(params, band, target):
        problems.append(f"band {band} does not hold {target / 1e9:.3f} GHz")
    if int(dut.cp_code.value) != model.cp_code(n, band):
        problems.append(f"cp_code {int(dut.cp_code.value)}, table entry {model.cp_code(n, band)}")
    controls = {name: int(getattr(dut, name).value) for name in
                ("cp_en", "pre", "dcc_en", "verr_preset", "dcc_cal", "dcc_swap")}
    if controls != {"cp_en": 1, "pre": 0, "dcc_en": 1, "verr_preset": 0, "dcc_cal": 0, "dcc_swap": 0}:
        problems.append(f"core controls {controls} while ready")
    comparator = comparator or plant.comparator
    trim = int(dut.trim.value)
    problems += trim_problems(trim, comparator.imbalance_codes)
    frequency = await mean_frequency(plant)
    if abs(frequency / target - 1) > 1e-3:
        problems.append(f"ring at {frequency / 1e9:.4f} GHz against {target / 1e9:.4f} GHz")
    report(dut, f"running: N = {n}, band {band}, cp_code {int(dut.cp_code.value)}, trim {trim}, "
                f"{frequency / 1e9:.4f} GHz")
    return problems


def trim_problems(trim, balance):
    """The load must be the code nearest the balance when that lies on a code or half code (a half
    code may go either way), and one of the two codes around it otherwise."""
    on_grid = float(2 * balance).is_integer()
    miss = abs(trim - balance)
    if (on_grid and miss > 0.5) or (not on_grid and miss >= 1):
        return [f"trim {trim}, balance {balance:g} ({miss:g} DAC codes off)"]
    return []


async def retrim(dut, plant, balance, clock_error=None, offset_v=None):
    """A re-trim request at a new comparator balance; returns the trim code, or None on fail."""
    comparator = plant.comparator
    comparator.imbalance_codes = balance
    if clock_error is not None:
        comparator.clock_error_codes = clock_error
    if offset_v is not None:
        comparator.offset_v = offset_v
    await write(dut, COMMAND, 0x01)
    if await wait_until(dut, high(dut.dcc_cal), 0.1) is None:
        raise AssertionError(f"no trim started at balance {balance:g}")
    ended = await wait_until(dut, lambda: str(dut.ready.value) == "1" or str(dut.fail.value) == "1",
                             COLD_START_LIMIT_US)
    if ended is None:
        raise AssertionError(f"neither ready nor fail after the trim at balance {balance:g}")
    return None if str(dut.fail.value) == "1" else int(dut.trim.value)


async def cold_start(dut, params, n, comparator=None):
    """Reset to ready at N; returns the plant, the cold start time (us) and problems."""
    plant, released = await start(dut, params, comparator, n=n)
    ready_at = await wait_until(dut, high(dut.ready), 3 * COLD_START_LIMIT_US)
    if ready_at is None:
        status = await read(dut, STATUS)
        return plant, None, [f"no ready within {3 * COLD_START_LIMIT_US:g} us (status {status:#04x}, "
                             f"fail {dut.fail.value})"]
    elapsed = ready_at - released
    problems = []
    if elapsed > COLD_START_LIMIT_US:
        problems.append(f"cold start {elapsed:.3f} us, over {COLD_START_LIMIT_US:g} us")
    counts = search_counts(plant)
    if counts > SEARCH_COUNTS_LIMIT:
        problems.append(f"band search took {counts} counts, over {SEARCH_COUNTS_LIMIT}")
    problems += await check_running(dut, plant, params, n, comparator)
    report(dut, f"cold start {elapsed:.3f} us at N = {n}, band search {counts} counts")
    return plant, elapsed, problems


def search_counts(plant):
    """Band search length in counts, from reset release to the first cycle with the pump on.

    The few cycles of the register write, the search start and the plant's half-cycle lag are
    rounded off.
    """
    pumped = next(index for index in range(plant.released_at, len(plant.history))
                  if plant.history[index]["pump"])
    return round((pumped - plant.released_at - BIAS_CYCLES - PRESET_CYCLES) / COUNT_CYCLES)


def verdict(problems):
    if problems:
        raise AssertionError("; ".join(problems))


async def expect_fail(dut, flag, limit_us):
    failed_at = await wait_until(dut, high(dut.fail), limit_us)
    problems = []
    if failed_at is None:
        problems.append(f"fail not asserted within {limit_us:g} us")
        return problems
    await cycles(4)
    if str(dut.ready.value) != "0":
        problems.append("ready asserted with fail")
    if flag is not None and str(dut.ref_enable.value) == "1":
        status = await read(dut, STATUS)
        if not status & flag:
            problems.append(f"status {status:#04x} lacks flag {flag:#04x}")
    return problems


# EVERY N AT EACH CORNER

def every_n_case(corner, n):
    async def case(dut):
        params = parameters(corner)
        target = n * params["reference_hz"]
        if not any(holds_target(params, band, target) for band in model.BANDS):
            await start(dut, params, n=n)
            verdict(await expect_fail(dut, STATUS_BAND_FAIL, 3 * COLD_START_LIMIT_US))
            return
        _, _, problems = await cold_start(dut, params, n)
        verdict(problems)
    return case


for _corner in CORNERS:
    for _n in model.DIVIDER_RATIOS:
        globals()[f"every_n_{_corner}_{_n}"] = cocotb.test(name=f"every_n_{_corner}_{_n}",
                                                           timeout_time=60, timeout_unit="us")(
            every_n_case(_corner, _n))


# DUTY TRIM

def trim_case(offset, tie_up):
    async def case(dut):
        params = parameters("tt")
        # A half-code balance with no clock error lies on a threshold of one pass.
        comparator = core.Comparator(imbalance_codes=16.5 + offset, clock_error_codes=0.0, tie_up=tie_up)
        _, _, problems = await cold_start(dut, params, 13, comparator)
        verdict(problems)
    return case


for _offset in (-5, 0, 5):
    for _tie in (True, False):
        _name = f"trim_offset_{'minus' if _offset < 0 else 'plus' if _offset > 0 else 'zero'}" \
                f"{abs(_offset) if _offset else ''}_ties_{'up' if _tie else 'down'}"
        globals()[_name] = cocotb.test(name=_name, timeout_time=60, timeout_unit="us")(trim_case(_offset, _tie))


async def trim_fails(dut, comparator):
    await start(dut, parameters("tt"), comparator, n=13)
    verdict(await expect_fail(dut, STATUS_TRIM_FAIL, 3 * COLD_START_LIMIT_US))


async def trim_loads(dut, comparator, nearest):
    _, _, problems = await cold_start(dut, parameters("tt"), 13, comparator)
    if int(dut.trim.value) != nearest:
        problems.append(f"trim {int(dut.trim.value)}, nearest code {nearest}")
    verdict(problems)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def trim_saturates_high(dut):
    await trim_fails(dut, core.Comparator(imbalance_codes=36.0))


@cocotb.test(timeout_time=60, timeout_unit="us")
async def trim_saturates_low(dut):
    await trim_fails(dut, core.Comparator(imbalance_codes=-4.0))


@cocotb.test(timeout_time=60, timeout_unit="us")
async def trim_end_code_inside(dut):
    # Pass 1 balances at 30.7 and ends on its last code, and the extra compare at DAC 31.5 finds
    # the balance inside.
    await trim_loads(dut, core.Comparator(imbalance_codes=29.8, clock_error_codes=0.9), 30)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def trim_end_code_inside_low(dut):
    # Pass 2 balances at 0.3 and ends on code 0, and the extra compare at DAC 0 finds the balance
    # inside. Pass 1 balances at 2.1 and keeps its threshold at DAC 0.5.
    await trim_loads(dut, core.Comparator(imbalance_codes=1.2, clock_error_codes=0.9), 1)


def sweep_case(balances):
    async def case(dut):
        params = parameters("tt")
        plant, _, problems = await cold_start(dut, params, 13)
        for index, balance in enumerate(balances):
            plant.comparator.tie_up = index % 2 == 0
            trim = await retrim(dut, plant, balance, clock_error=0.0)
            if trim is None:
                # A balance on code 0 lies on the end compare at DAC 0, which may fail.
                if balance != 0:
                    problems.append(f"trim failed at balance {balance:g}")
                break
            problems += trim_problems(trim, balance)
            report(dut, f"balance {balance:g}: trim {trim}")
        verdict(problems)
    return case


# Code 0 comes last, because a fail there ends the run.
trim_every_code = cocotb.test(name="trim_every_code", timeout_time=120, timeout_unit="us")(
    sweep_case([float(code) for code in range(31, -1, -1)]))
trim_every_half_code = cocotb.test(name="trim_every_half_code", timeout_time=120, timeout_unit="us")(
    sweep_case([code + 0.5 for code in range(31)]))


def offset_case(offset_v):
    async def case(dut):
        # The trim clock's error and the comparator's offset move the two passes' balances apart
        # by 1.8 codes and about 0.34 code, and the load holds neither.
        params = parameters("tt")
        plant, _, problems = await cold_start(dut, params, 13)
        for code in (3, 8, 12, 16, 19, 24, 28):
            trim = await retrim(dut, plant, float(code), clock_error=0.9, offset_v=offset_v)
            if trim != code:
                problems.append(f"trim {trim} at balance {code} with the offset")
            report(dut, f"balance {code}, offset {offset_v * 1e3:g} mV: trim {trim}")
        verdict(problems)
    return case


trim_offset_cancels_plus = cocotb.test(name="trim_offset_cancels_plus", timeout_time=80, timeout_unit="us")(
    offset_case(0.04))
trim_offset_cancels_minus = cocotb.test(name="trim_offset_cancels_minus", timeout_time=80, timeout_unit="us")(
    offset_case(-0.04))


# BAND SEARCH

@cocotb.test(timeout_time=60, timeout_unit="us")
async def band_above_top_of_middle_band(dut):
    # Target above band 6's top and below band 7's middle: the middle-level search lands on 6.
    base = parameters("ss")
    target = 11 * base["reference_hz"]
    low6 = 0.985 * target / 1.2075
    params = core.with_windows(base, core.geometric_windows(low6 / 1.15 ** 6, 1.15, 1.2075))
    _, _, problems = await cold_start(dut, params, 11)
    if int(dut.band.value) != 7:
        problems.append(f"band {int(dut.band.value)}, expected 7")
    verdict(problems)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def band_gap_fails(dut):
    # Band 6 ends 2% below the target and band 7 starts 2% above it, so no window holds it.
    base = parameters("tt")
    target = 11 * base["reference_hz"]
    low6 = 0.98 * target / 1.152
    params = core.with_windows(base, core.geometric_windows(low6 / 1.2 ** 6, 1.2, 1.152))
    await start(dut, params, n=11)
    verdict(await expect_fail(dut, STATUS_BAND_FAIL, 3 * COLD_START_LIMIT_US))


@cocotb.test(timeout_time=60, timeout_unit="us")
async def band_overlap_five_percent(dut):
    # Bands 5 and 6 overlap by 5% and the target sits 2.5% inside each.
    base = parameters("tt")
    target = 12 * base["reference_hz"]
    low6 = 0.975 * target
    params = core.with_windows(base, core.geometric_windows(low6 / 1.15 ** 6, 1.15, 1.15 * 1.025 / 0.975))
    _, _, problems = await cold_start(dut, params, 12)
    if int(dut.band.value) not in (5, 6):
        problems.append(f"band {int(dut.band.value)}, expected 5 or 6")
    verdict(problems)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def band0_starts_at_1g97(dut):
    base = parameters("ff")
    params = core.with_windows(base, core.geometric_windows(1.97e9, 1.15, 1.21))
    _, _, problems = await cold_start(dut, params, 8)
    if int(dut.band.value) != 0:
        problems.append(f"band {int(dut.band.value)}, expected 0")
    verdict(problems)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def top_band_short_fails(dut):
    base = parameters("ss")
    top7 = 13 * base["reference_hz"] / 1.015
    params = core.with_windows(base, core.geometric_windows(top7 / 1.21 / 1.15 ** 7, 1.15, 1.21))
    await start(dut, params, n=13)
    verdict(await expect_fail(dut, STATUS_BAND_FAIL, 3 * COLD_START_LIMIT_US))


# LOCK DETECTOR AND RESTARTS

@cocotb.test(timeout_time=80, timeout_unit="us")
async def band_shift_after_lock(dut):
    # Band 4 holds the target 6% inside; after lock it moves so that its top ends 2% short.
    base = parameters("tt")
    target = 10 * base["reference_hz"]
    low4 = target / 1.22
    params = core.with_windows(base, core.geometric_windows(low4 / 1.15 ** 4, 1.15, 1.3))
    plant, _, problems = await cold_start(dut, params, 10)
    band = int(dut.band.value)
    if band != 4:
        problems.append(f"first lock on band {band}, expected 4")
    top = model.band_window(params, band)[1]
    plant.change_parameters(core.scaled_band(params, band, target / 1.02 / top))
    shifted = now_us()
    dropped = await wait_until(dut, lambda: str(dut.lock.value) == "0", 2.0)
    if dropped is None:
        problems.append("lock held for 2 us after the shift")
    else:
        drop_cycles = (dropped - shifted) * 1000 / PERIOD_NS
        report(dut, f"lock dropped {drop_cycles:.0f} cycles after the shift")
        if drop_cycles > 200:
            problems.append(f"lock dropped {drop_cycles:.0f} cycles after the shift")
        await cycles(2)
        if str(dut.ready.value) != "0":
            problems.append("ready held two cycles after loss of lock")
        relocked = await wait_until(dut, high(dut.ready), 3 * COLD_START_LIMIT_US)
        if relocked is None:
            problems.append("no relock")
        else:
            if abs(int(dut.band.value) - band) != 1:
                problems.append(f"relock on band {int(dut.band.value)}, not a neighbour of {band}")
            problems += await check_running(dut, plant, plant.params, 10)
    verdict(problems)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def railed_loop_never_locks(dut):
    # The band override skips the search and forces a band that ends 1.5% short of the target,
    # so the loop rails 1.5% slow: lock must never be asserted, and the lock time-out fails.
    base = parameters("tt")
    target = 13 * base["reference_hz"]
    top5 = target / 1.015
    params = core.with_windows(base, core.geometric_windows(top5 / 1.3 / 1.15 ** 5, 1.15, 1.3))
    await start(dut, params)
    await cycles(3)
    await write(dut, BAND_OVERRIDE, 0x08 | 5)
    locked = await wait_until(dut, high(dut.lock), 3 * COLD_START_LIMIT_US)
    problems = [f"lock asserted at {locked:.3f} us on a loop railed 1.5% slow"] if locked is not None else []
    problems += await expect_fail(dut, STATUS_LOCK_TIMEOUT, 1.0)
    verdict(problems)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def n_rewrite_while_ready(dut):
    params = parameters("tt")
    plant, _, problems = await cold_start(dut, params, 8)
    await write(dut, DIV_N, 13)
    await cycles(2)
    if str(dut.ready.value) != "0":
        problems.append("ready held after a write of N")
    relocked = await wait_until(dut, high(dut.ready), 3 * COLD_START_LIMIT_US)
    if relocked is None:
        problems.append("no relock at N = 13")
    else:
        problems += await check_running(dut, plant, params, 13)
    verdict(problems)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def band_override(dut):
    params = parameters("tt")
    plant, _, problems = await cold_start(dut, params, 13)
    chosen = int(dut.band.value)
    forced = next(band for band in (chosen + 1, chosen - 1)
                  if band in model.BANDS and holds_target(params, band, 13 * params["reference_hz"]))
    await write(dut, BAND_OVERRIDE, 0x08 | forced)
    await cycles(2)
    if str(dut.ready.value) != "0":
        problems.append("ready held after a write of the band override")
    if await wait_until(dut, high(dut.ready), 3 * COLD_START_LIMIT_US) is None:
        problems.append(f"no relock on the override band {forced}")
    else:
        if int(dut.band.value) != forced:
            problems.append(f"band {int(dut.band.value)} with the override at {forced}")
        problems += await check_running(dut, plant, params, 13)
    verdict(problems)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def retrim_request(dut):
    params = parameters("tt")
    plant, _, problems = await cold_start(dut, params, 13)
    plant.comparator.imbalance_codes = 21.3
    await write(dut, COMMAND, 0x01)
    await cycles(5)
    if str(dut.ready.value) != "0" or str(dut.dcc_cal.value) != "1":
        problems.append(f"ready {dut.ready.value}, dcc_cal {dut.dcc_cal.value} after a re-trim request")
    if await wait_until(dut, high(dut.ready), 3 * COLD_START_LIMIT_US) is None:
        problems.append("no ready after the re-trim")
    else:
        problems += await check_running(dut, plant, params, 13)
    verdict(problems)


# REGISTERS

@cocotb.test(timeout_time=20, timeout_unit="us")
async def cp_table_write_read(dut):
    params = parameters("tt")
    await start(dut, params)
    problems = []
    for index in range(48):
        await write(dut, CP_INDEX, index)
        value = await read(dut, CP_DATA)
        expected = model.cp_code(8 + index // 8, index % 8)
        if value != expected:
            problems.append(f"entry {index} resets to {value}, table {expected}")
    pattern = [(7 * index + 3) % 16 for index in range(48)]
    for index, value in enumerate(pattern):
        await write(dut, CP_INDEX, index)
        await write(dut, CP_DATA, value)
    for index, value in enumerate(pattern):
        await write(dut, CP_INDEX, index)
        if await read(dut, CP_DATA) != value:
            problems.append(f"entry {index} reads back {await read(dut, CP_DATA)}, wrote {value}")
    running = (int(dut.div_sel.value)) * 8 + int(dut.band.value)
    if int(dut.cp_code.value) != pattern[running]:
        problems.append(f"cp_code {int(dut.cp_code.value)} does not follow entry {running} ({pattern[running]})")
    verdict(problems)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def invalid_n_refused(dut):
    params = parameters("tt")
    _, _, problems = await cold_start(dut, params, 13)
    for value in (7, 14, 0, 0x1D, 0xFF):
        await write(dut, DIV_N, value)
        await cycles(2)
        status = await read(dut, STATUS)
        n = await read(dut, DIV_N)
        if not status & STATUS_N_REFUSED:
            problems.append(f"N = {value:#04x} not flagged (status {status:#04x})")
        if n != 13 or int(dut.div_sel.value) != 5:
            problems.append(f"N = {value:#04x} taken (N reads {n})")
        if str(dut.ready.value) != "1":
            problems.append(f"N = {value:#04x} dropped ready")
    await write(dut, DIV_N, 12)
    await cycles(2)
    if await read(dut, STATUS) & STATUS_N_REFUSED:
        problems.append("flag not cleared by a valid N")
    verdict(problems)


# MISSING CLOCKS

@cocotb.test(timeout_time=20, timeout_unit="us")
async def refclk_missing(dut):
    params = parameters("tt")
    await start(dut, params, refclk=False)
    verdict(await expect_fail(dut, STATUS_REFCLK_LOST, 2.0))


@cocotb.test(timeout_time=60, timeout_unit="us")
async def refclk_stops_while_ready(dut):
    params = parameters("tt")
    _, _, problems = await cold_start(dut, params, 13)
    dut.ref_enable.value = 0
    problems += await expect_fail(dut, STATUS_REFCLK_LOST, 1.0)
    verdict(problems)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def feedback_missing(dut):
    params = parameters("tt")
    await start(dut, params, n=13, feedback=False)
    verdict(await expect_fail(dut, STATUS_LOCK_TIMEOUT, 3 * COLD_START_LIMIT_US))
