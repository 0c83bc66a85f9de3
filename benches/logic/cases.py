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
# Start-up budget of the band search: up to seven counts, each of 20 settling and 32 counting cycles.
SEARCH_COUNTS_LIMIT = 7
PRESET_CYCLES = 12
COUNT_CYCLES = 20 + 32
BIAS_CYCLES = 25
LOCK_LOSS_LIMIT = 3
DIV_N, BAND_OVERRIDE, COMMAND, STATUS, STATE, TRIM, CP_INDEX, CP_DATA, LOCK_LOSS = range(9)
STATUS_READY, STATUS_LOCK, STATUS_FAIL, STATUS_N_REFUSED = 0x01, 0x02, 0x04, 0x08
STATUS_BAND_FAIL, STATUS_LOCK_TIMEOUT, STATUS_TRIM_FAIL, STATUS_REFCLK_LOST = 0x10, 0x20, 0x40, 0x80
LOCK_LOSS_FAIL = 0x04
SEQ_TRIM, SEQ_VERR_PRESET = 6, 7  # sequencer.sv
SEARCH_WINDOW = 2  # band_search.sv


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


async def ready_again(dut):
    """Time (us) at which ready rises within three cold-start limits, or None."""
    return await wait_until(dut, high(dut.ready), 3 * COLD_START_LIMIT_US)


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


async def running_again(dut, plant, params, n, after):
    """Problems with the loop once ready rises again after an event, or the lack of ready."""
    if await ready_again(dut) is None:
        return [f"no ready after {after}"]
    return await check_running(dut, plant, params, n)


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
    ready_at = await ready_again(dut)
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


class Trace:
    """Sequencer signals inside revel_ctrl at every falling refclk edge, once the case starts it."""

    def __init__(self, dut):
        self.writes = {}   # register writes, by the cycle on which the write pulse is wanted
        core = dut.dut
        self.signals = {"state": core.u_sequencer.state, "trim_done": core.trim_done,
                        "n_written": core.n_written, "search_start": core.search_start,
                        "restart_pending": core.u_sequencer.restart_pending, "dcc_cal": core.dcc_cal}
        self.rows = []
        self.task = cocotb.start_soon(self.run(dut))

    async def run(self, dut):
        while True:
            await FallingEdge(dut.refclk)
            row = {}
            for name, signal in self.signals.items():
                value = signal.value
                row[name] = int(value) if value.is_resolvable else None
            self.rows.append(row)
            # reg_we is sampled at the next rising edge, and the pulse is seen on the next row.
            cycle = len(self.rows)
            if cycle in self.writes:
                dut.reg_addr.value, dut.reg_wdata.value = self.writes[cycle]
                dut.reg_we.value = 1
            elif cycle - 1 in self.writes:
                dut.reg_we.value = 0

    def cycles_where(self, condition, first=0):
        return [index for index in range(first, len(self.rows)) if condition(self.rows[index])]


def last_trim_cycles(trace):
    """Cycles on which the sequencer is in the trim with trim_done high."""
    return trace.cycles_where(lambda row: row["state"] == SEQ_TRIM and row["trim_done"] == 1)


async def count_pulses(signal, stop_us):
    """Rising edges of signal until stop_us."""
    pulses = 0
    while now_us() < stop_us:
        await cycles(1)
        if str(signal.value) == "1":
            pulses += 1
            while str(signal.value) == "1" and now_us() < stop_us:
                await cycles(1)
    return pulses


def best_band(params, target_hz):
    """The band that holds target_hz farthest from both ends of its window."""
    def inside(band):
        low, top = model.band_window(params, band)
        return min(target_hz - low, top - target_hz)
    return max(model.BANDS, key=inside)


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
async def count_window_after_change(dut):
    # Every count of the search at ss, N = 13, that follows a change of band or preset level at
    # the core's inputs must start counting ring edges 16 reference cycles after the change, and
    # count for 32 cycles. The count_clk counter is read at every falling refclk edge, and the
    # time at which it held the window's start count is interpolated between two readings.
    params = parameters("ss")
    await start(dut, params, n=13)
    search = dut.dut.u_search
    counter = dut.dut.u_count_counter.count
    rows = []
    problems = []
    while len(rows) < 2 or str(dut.cp_en.value) != "1":
        await FallingEdge(dut.refclk)
        rows.append((now_us(), int(dut.pre.value), int(dut.band.value), int(search.state.value),
                     int(search.count_start.value), int(counter.value)))
        if len(rows) > 3000:
            raise AssertionError("the pump was never enabled")

    # The 10-bit counter wraps, so its readings are unwrapped first.
    counts = [rows[0][5]]
    for row in rows[1:]:
        counts.append(counts[-1] + (row[5] - counts[-1]) % 1024)

    def crossing(value, first, last):
        for row in range(first, last):
            if counts[row] <= value < counts[row + 1]:
                fraction = (value - counts[row]) / (counts[row + 1] - counts[row])
                return rows[row][0] + (rows[row + 1][0] - rows[row][0]) * fraction
        raise AssertionError(f"the count_clk counter never held the window's start count {value}")

    judged = 0
    previous = 0
    for index in range(1, len(rows)):
        if not (rows[index][3] == SEARCH_WINDOW and rows[index - 1][3] != SEARCH_WINDOW):
            continue
        changes = [row for row in range(previous + 1, index) if rows[row][1:3] != rows[row - 1][1:3]]
        previous = index
        if not changes:
            continue
        judged += 1
        change = changes[-1]
        # The core sees the change at the rising edge half a period before the row that shows it.
        changed_us = rows[change][0] - PERIOD_NS / 2000
        start_count = counts[index] - (counts[index] - rows[index][4]) % 1024
        delay = (crossing(start_count, change - 1, index) - changed_us) * 1000 / PERIOD_NS
        length = next(row for row in range(index, len(rows)) if rows[row][3] != SEARCH_WINDOW) - index
        report(dut, f"count after pre {rows[change][1]}, band {rows[change][2]}: opens {delay:.2f} cycles "
                    f"after the change, {length} cycles long")
        if not 15.5 <= delay <= 16.5 or length != 32:
            problems.append(f"count after pre {rows[change][1]}, band {rows[change][2]} opens {delay:.2f} cycles "
                            f"after the change and lasts {length}")
    if judged < 4:
        problems.append(f"{judged} counts after a change before the pump was enabled")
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
        relocked = await ready_again(dut)
        if relocked is None:
            problems.append("no relock")
        else:
            if abs(int(dut.band.value) - band) != 1:
                problems.append(f"relock on band {int(dut.band.value)}, not a neighbour of {band}")
            problems += await check_running(dut, plant, plant.params, 10)
    verdict(problems)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def railed_loop_never_locks(dut):
    # The band override holds band 5, which holds the target while the search counts its ends and
    # then moves, before the pump is enabled, so that its top ends 1.5% below the target. The loop
    # rails 1.5% slow: lock must never be asserted, and the lock time-out fails.
    base = parameters("tt")
    target = 13 * base["reference_hz"]
    top5 = target / 1.015
    short = core.with_windows(base, core.geometric_windows(top5 / 1.3 / 1.15 ** 5, 1.15, 1.3))
    params = core.scaled_band(short, 5, 1.05)
    plant, _ = await start(dut, params)
    await cycles(3)
    await write(dut, BAND_OVERRIDE, 0x08 | 5)
    problems = []
    if await wait_until(dut, high(dut.dut.search_done), 2.0) is None:
        problems.append("the override band was never accepted")
    if str(dut.cp_en.value) != "0":
        problems.append("the pump was enabled with the search")
    plant.change_parameters(short)
    locked = await wait_until(dut, high(dut.lock), 3 * COLD_START_LIMIT_US)
    if locked is not None:
        problems.append(f"lock asserted at {locked:.3f} us on a loop railed 1.5% slow")
    problems += await expect_fail(dut, STATUS_LOCK_TIMEOUT, 1.0)
    verdict(problems)


# OVERRIDE BANDS AND REPEATED LOSSES OF LOCK

def short_top(base, band, n, shortfall):
    """Parameters whose band ends shortfall (a fraction) below N x fref, at base's band 3 shape."""
    target = n * base["reference_hz"]
    top = target * (1 - shortfall)
    return core.with_windows(base, core.geometric_windows(top / 1.3 / 1.15 ** band, 1.15, 1.3))


async def fail_cause(dut):
    status = await read(dut, STATUS)
    losses = await read(dut, LOCK_LOSS)
    causes = [name for name, present in (("band search", status & STATUS_BAND_FAIL),
                                         ("lock time-out", status & STATUS_LOCK_TIMEOUT),
                                         ("trim", status & STATUS_TRIM_FAIL),
                                         ("repeated loss of lock", losses & LOCK_LOSS_FAIL)) if present]
    return causes, status, losses


@cocotb.test(timeout_time=120, timeout_unit="us")
async def override_band_short_fails(dut):
    # N = 13 with the override on band 5, whose top lies 0.3% under 3.25 GHz. Lock accepts about
    # 0.5% of steady error, so the band's end counts must fail it, or the bound on losses of lock
    # must end its relocks. Either way fail is asserted, ready stays low and status names the cause.
    params = short_top(parameters("tt"), 5, 13, 0.003)
    await start(dut, params)
    await cycles(3)
    await write(dut, BAND_OVERRIDE, 0x08 | 5)
    ready_task = cocotb.start_soon(count_pulses(dut.ready, now_us() + 60.0))
    problems = []
    failed_at = await wait_until(dut, high(dut.fail), 50.0)
    if failed_at is None:
        problems.append("fail not asserted within 50 us")
    else:
        causes, status, losses = await fail_cause(dut)
        report(dut, f"fail at {failed_at:.3f} us ({', '.join(causes) or 'no cause'}, status {status:#04x}, "
                    f"lock losses {losses:#04x})")
        if len(causes) != 1 or causes[0] not in ("band search", "repeated loss of lock"):
            problems.append(f"fail with causes {causes} (status {status:#04x}, lock losses {losses:#04x})")
    await ready_task
    pulses = ready_task.result()
    if pulses > LOCK_LOSS_LIMIT:
        problems.append(f"{pulses} ready pulses, over {LOCK_LOSS_LIMIT}")
    if str(dut.ready.value) != "0" or str(dut.fail.value) != "1":
        problems.append(f"ready {dut.ready.value}, fail {dut.fail.value} at {now_us():.1f} us")
    verdict(problems)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def override_band_outside_fails_search(dut):
    # The override band's top ends 1.5% below the target: its two end counts fail it before the
    # pump is ever enabled.
    params = short_top(parameters("tt"), 5, 13, 0.015)
    await start(dut, params)
    await cycles(3)
    await write(dut, BAND_OVERRIDE, 0x08 | 5)
    pumped = await wait_until(dut, lambda: str(dut.cp_en.value) == "1" or str(dut.fail.value) == "1", 3.0)
    problems = []
    if pumped is not None and str(dut.cp_en.value) == "1":
        problems.append(f"pump enabled at {pumped:.3f} us on a band that does not hold the target")
    problems += await expect_fail(dut, STATUS_BAND_FAIL, 3.0)
    if int(dut.band.value) != 5:
        problems.append(f"band {int(dut.band.value)} with the override at 5")
    verdict(problems)


async def follow_drift(dut, plant, nominal, drifted):
    """The drifted ring from each rise of ready, the nominal one again once the pump is off."""
    while True:
        await dut.ready.value_change
        if str(dut.ready.value) == "1":
            plant.change_parameters(drifted)
            while str(dut.cp_en.value) == "1":
                await cycles(1)
            plant.change_parameters(nominal)


@cocotb.test(timeout_time=150, timeout_unit="us")
async def lock_loss_limit(dut):
    # Band 5 holds the target 5% inside while it is counted and locked, and moves so that its top
    # lies 1% short of the target whenever ready rises, so each lock is lost about 200 cycles
    # later. (With the pump's 2 mV of compliance past the window, a band 0.3% short still holds
    # the loop at the target with a static phase error in the model.) The third loss on the same N
    # and band fails until a write, and a write of the override clears the count and starts again.
    base = parameters("tt")
    target = 13 * base["reference_hz"]
    nominal = short_top(base, 5, 13, -0.05)
    drifted = core.scaled_band(nominal, 5, 0.99 * target / model.band_window(nominal, 5)[1])
    plant, _ = await start(dut, nominal)
    await cycles(3)
    await write(dut, BAND_OVERRIDE, 0x08 | 5)
    drift = cocotb.start_soon(follow_drift(dut, plant, nominal, drifted))
    ready_task = cocotb.start_soon(count_pulses(dut.ready, now_us() + 40.0))
    problems = []
    failed_at = await wait_until(dut, high(dut.fail), 40.0)
    if failed_at is None:
        problems.append("fail not asserted within 40 us")
    else:
        causes, status, losses = await fail_cause(dut)
        report(dut, f"fail at {failed_at:.3f} us ({', '.join(causes)}, lock losses {losses:#04x})")
        if causes != ["repeated loss of lock"] or losses != LOCK_LOSS_FAIL | LOCK_LOSS_LIMIT:
            problems.append(f"fail with causes {causes}, lock losses {losses:#04x}")
    await ready_task
    if ready_task.result() != LOCK_LOSS_LIMIT:
        problems.append(f"{ready_task.result()} ready pulses, not {LOCK_LOSS_LIMIT}")

    drift.cancel()
    plant.change_parameters(nominal)
    await write(dut, BAND_OVERRIDE, 0x08 | 5)
    await cycles(2)
    losses = await read(dut, LOCK_LOSS)
    if losses != 0 or str(dut.fail.value) != "0":
        problems.append(f"lock losses {losses:#04x}, fail {dut.fail.value} after a write of the override")
    problems += await running_again(dut, plant, nominal, 13, "the write")
    verdict(problems)


@cocotb.test(timeout_time=150, timeout_unit="us")
async def n_and_override_written_in_turn(dut):
    # Writes are not losses of lock: a host that writes N and then the override, again and again,
    # must lock every time, whether it waits for ready between the two writes or not.
    params = parameters("tt")
    plant, _, problems = await cold_start(dut, params, 13)
    for n in (12, 13, 11, 13):
        band = best_band(params, n * params["reference_hz"])
        await write(dut, DIV_N, n)
        await cycles(2)
        if await ready_again(dut) is None:
            problems.append(f"no ready after the write of N = {n}")
            break
        await write(dut, BAND_OVERRIDE, 0x08 | band)
        await cycles(2)
        if await ready_again(dut) is None:
            problems.append(f"no ready after the override on band {band} at N = {n}")
            break
        if int(dut.band.value) != band:
            problems.append(f"band {int(dut.band.value)} with the override at {band}")
        problems += await check_running(dut, plant, params, n)
        report(dut, f"N = {n}, override band {band}: ready")
    for n in (12, 13):
        band = best_band(params, n * params["reference_hz"])
        await write(dut, DIV_N, n)
        await cycles(2)
        await write(dut, BAND_OVERRIDE, 0x08 | band)
        await cycles(2)
        if await ready_again(dut) is None:
            problems.append(f"no ready after N = {n} and the override on band {band} written together")
            break
        problems += await check_running(dut, plant, params, n)
    losses = await read(dut, LOCK_LOSS)
    if losses != 0:
        problems.append(f"lock losses {losses:#04x} after writes alone")
    verdict(problems)


# WRITES AROUND THE TRIM'S LAST CYCLE

def write_at_trim_done_case(offset):
    async def case(dut):
        # N = 8 is written first and N = 13 is written on the given cycle offset from the
        # sequencer's last trim cycle. A first cold start measures that cycle from the rise of
        # dcc_cal, and the second, which repeats it exactly, is the one judged.
        params = parameters("tt")
        plant, _ = await start(dut, params, n=8)
        trace = Trace(dut)
        await ready_again(dut)
        rises = trace.cycles_where(lambda row: row["dcc_cal"] == 1)
        ends = last_trim_cycles(trace)
        trace.task.cancel()
        plant.task.cancel()
        if not rises or not ends:
            raise AssertionError("the first cold start had no trim")
        trim_cycles = ends[0] - rises[0]

        plant, _ = await start(dut, params, n=8)
        trace = Trace(dut)
        if await wait_until(dut, lambda: trace.cycles_where(lambda row: row["dcc_cal"] == 1),
                            2 * COLD_START_LIMIT_US) is None:
            raise AssertionError("no trim in the second cold start")
        aim = trace.cycles_where(lambda row: row["dcc_cal"] == 1)[0] + trim_cycles + offset
        trace.writes[aim] = (DIV_N, 13)

        problems = []
        ready_at = await ready_again(dut)
        written = trace.cycles_where(lambda row: row["n_written"] == 1)
        last = last_trim_cycles(trace)
        if len(written) != 1 or len(last) < 1:
            raise AssertionError(f"writes on cycles {written}, last trim cycles {last}")
        achieved = written[0] - last[0]
        if achieved != offset:
            problems.append(f"N written {achieved} cycles from the trim's last cycle, aimed at {offset}")
        # The write is served at once, or at the trim's last cycle while the trim runs.
        served = max(last[0], written[0])
        searches = trace.cycles_where(lambda row: row["search_start"] == 1, written[0])
        if not searches or searches[0] > served + 2:
            problems.append(f"no band search started within two cycles of cycle {served} "
                            f"(search starts {searches[:3]})")
        verr = trace.cycles_where(lambda row: row["state"] == SEQ_VERR_PRESET, last[0])
        if offset <= 0 and verr and (not searches or verr[0] < searches[0]):
            problems.append(f"verr preset entered on cycle {verr[0]}, after N was written on cycle {written[0]}")
        if ready_at is None:
            problems.append("no ready at N = 13")
        else:
            problems += await check_running(dut, plant, params, 13)
            pending = [index for index in range(len(trace.rows)) if trace.rows[index]["restart_pending"]]
            if trace.rows[-1]["restart_pending"] != 0:
                problems.append(f"restart still pending while ready (set on cycles {pending[:3]}...)")
            # A re-trim request must now run the trim alone.
            before = len(trace.rows)
            band = int(dut.band.value)
            trimmed = await retrim(dut, plant, plant.comparator.imbalance_codes)
            extra = trace.cycles_where(lambda row: row["search_start"] == 1, before)
            if trimmed is None or extra or int(dut.band.value) != band:
                problems.append(f"re-trim after the write: code {trimmed}, search starts {extra[:3]}, "
                                f"band {int(dut.band.value)} from {band}")
        report(dut, f"N written {achieved} cycles from the trim's last cycle: search started "
                    f"{searches[0] - written[0] if searches else None} cycles after the write")
        verdict(problems)
    return case


for _offset in range(-4, 5):
    _name = f"write_n_at_trim_done_{'minus' if _offset < 0 else 'plus'}{abs(_offset)}"
    globals()[_name] = cocotb.test(name=_name, timeout_time=80, timeout_unit="us")(write_at_trim_done_case(_offset))


@cocotb.test(timeout_time=80, timeout_unit="us")
async def n_rewrite_while_ready(dut):
    params = parameters("tt")
    plant, _, problems = await cold_start(dut, params, 8)
    await write(dut, DIV_N, 13)
    await cycles(2)
    if str(dut.ready.value) != "0":
        problems.append("ready held after a write of N")
    relocked = await ready_again(dut)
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
    if await ready_again(dut) is None:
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
    problems += await running_again(dut, plant, params, 13, "the re-trim")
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
    # The reference domain is frozen as it was, so the flag holds after refclk runs again.
    params = parameters("tt")
    _, _, problems = await cold_start(dut, params, 13)
    dut.ref_enable.value = 0
    problems += await expect_fail(dut, STATUS_REFCLK_LOST, 1.0)
    dut.ref_enable.value = 1
    await cycles(100)
    if str(dut.fail.value) != "1" or str(dut.ready.value) != "0":
        problems.append(f"fail {dut.fail.value}, ready {dut.ready.value} after refclk ran again")
    verdict(problems)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def refclk_starts_after_reset(dut):
    # Reset is released with no refclk, which the watchdog flags. The reference domain leaves
    # reset only when refclk starts, so the flag clears and the PLL starts from reset at N = 13.
    params = parameters("tt")
    plant, _ = await start(dut, params, refclk=False)
    problems = await expect_fail(dut, STATUS_REFCLK_LOST, 2.0)
    dut.ref_enable.value = 1
    started = now_us()
    cleared = await wait_until(dut, lambda: str(dut.fail.value) == "0", 0.5)
    if cleared is None:
        problems.append("fail held 0.5 us after refclk started")
    ready_at = await ready_again(dut)
    if ready_at is None:
        problems.append("no ready after refclk started")
    else:
        if ready_at - started > COLD_START_LIMIT_US:
            problems.append(f"ready {ready_at - started:.3f} us after refclk started")
        if await read(dut, STATUS) & STATUS_REFCLK_LOST:
            problems.append("status still flags refclk lost")
        problems += await check_running(dut, plant, params, 13)
    verdict(problems)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def feedback_missing(dut):
    params = parameters("tt")
    await start(dut, params, n=13, feedback=False)
    verdict(await expect_fail(dut, STATUS_LOCK_TIMEOUT, 3 * COLD_START_LIMIT_US))
