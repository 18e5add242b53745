"""Self-checking cases of the lane logic, closed around the lane plant (plant.py)."""

import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange

from cocotb.types import Logic

from plant import LANES, LanePlant, unpack_codes

CORNER = os.environ.get("PLANT_CORNER", "tt")
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "."))

# register map (doc/logic.rst)
CONTROL, LANE_ENABLE, STATUS, COMMAND = 0x00, 0x01, 0x02, 0x03
SETTLE_LIMIT, CAL_BUDGET, TRAIN_BUDGET, HOLD_LIMIT, REFRESH_LIMIT, WAKE_LIMIT = 0x04, 0x05, 0x06, 0x07, 0x08, 0x09
RUN, BURST, CAL_ENABLE, TRAIN_ENABLE, PRBS_PAYLOAD, CHECK_ENABLE = 1, 2, 16, 32, 64, 128
PRBS15 = 1 << 2
OFF, SETTLE, CAL, TRAIN, IDLE, ACTIVE, REFRESH = range(7)
LANE_READY, LANE_FAULT = 3, 4
CAUSE_NONE, CAUSE_EVEN_SATURATED, CAUSE_CAL_TIMEOUT, CAUSE_DISABLED, CAUSE_NO_EVEN_EYE = 0, 1, 3, 4, 5

# whole CAL and TRAIN of sixteen lanes with the default budgets, with room to spare
TRAINING_CYCLES = 150_000


def u(handle):
    """Unsigned value of a signal, one bit or many."""
    value = handle.value
    return int(value) if isinstance(value, Logic) else value.to_unsigned()


def number(handle):
    """Value of an integer variable of the harness."""
    value = handle.value
    return value if isinstance(value, int) else value.to_signed()


def lane_status_address(lane, offset):
    return 0x40 + 4 * lane + offset


class Record:
    """Checks of one case, written to LOGIC_RESULTS/<case>.json for benches/logic.py."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.checks = []

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed), "detail": str(detail)})
        self.dut._log.info("%s %s: %s %s", self.case, name, "pass" if passed else "FAIL", detail)

    def finish(self):
        RESULTS.mkdir(parents=True, exist_ok=True)
        failed = [c for c in self.checks if not c["passed"]]
        (RESULTS / f"{self.case}.json").write_text(json.dumps(
            {"case": self.case, "checks": self.checks, "failures": len(failed)}, indent=1))
        assert self.checks, "no check ran"
        assert not failed, f"{len(failed)} of {len(self.checks)} checks failed: " + \
            ", ".join(c["name"] for c in failed)


# harness access
async def reg_write(dut, address, data):
    await FallingEdge(dut.clk)
    dut.reg_address.value = address
    dut.reg_write_data.value = data
    dut.reg_write.value = 1
    await FallingEdge(dut.clk)
    dut.reg_write.value = 0


async def reg_read(dut, address):
    await FallingEdge(dut.clk)
    dut.reg_address.value = address
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    value = dut.reg_read_data.value
    assert value.is_resolvable, f"register {address:#04x} reads {value}"
    return value.to_unsigned()


async def reset(dut):
    dut.rst_n.value = 0
    dut.burst_request.value = 0
    dut.reg_write.value = 0
    await ClockCycles(dut.clk, 10)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 5)


def mode_of(dut):
    return u(dut.mode)


async def wait_mode(dut, target, limit_cycles):
    """Wait until the group mode is target; False if limit_cycles pass first."""
    deadline = Timer(limit_cycles * 1000, "ps")
    while mode_of(dut) != target:
        fired = await First(ValueChange(dut.mode), deadline)
        if fired is deadline:
            return False
        await ReadOnly()
    await FallingEdge(dut.clk)
    return True


async def run_plant(dut, plant, seed=1):
    """Close the loops: probabilities follow the codes, and bits are drawn every core cycle."""
    dut.bit_delay.value = sum(int(d) << (5 * lane) for lane, d in enumerate(plant.bit_delay))
    rng = np.random.default_rng(seed)
    p_one = np.zeros((LANES, 16))
    p_error = np.zeros((LANES, 16))
    weights = (1 << np.arange(16, dtype=np.uint64)).astype(np.uint64)

    async def follow_codes():
        while True:
            value = dut.codes.value
            if value.is_resolvable:
                te, to, sk, dcl, dcc = unpack_codes(value.to_unsigned())
                for lane in range(LANES):
                    p_one[lane, 0::2], p_one[lane, 1::2] = plant.p_one(lane, te[lane], to[lane])
                    p_error[lane, 0::2], p_error[lane, 1::2] = plant.p_error(lane, sk[lane], dcl[lane], dcc)
            await ValueChange(dut.codes)

    cocotb.start_soon(follow_codes())
    last = {"decisions": 0, "flips": 0}
    while True:
        await RisingEdge(dut.clk)
        for name, p in (("decisions", p_one), ("flips", p_error)):
            drawn = (rng.random((LANES, 16)) < p).astype(np.uint64)
            words = (drawn * weights).sum(axis=1)
            value = 0
            for lane in range(LANES):
                value |= int(words[lane]) << (16 * lane)
            if value != last[name]:
                getattr(dut, name).value = value
                last[name] = value


class WordMonitor:
    """Words sent through open gates and words received, per lane, while running.

    The first LEAD words received come out of the pipeline from before the monitor started, so
    the comparisons begin after them.
    """

    LEAD = 8

    def __init__(self, dut):
        self.dut = dut
        self.sent = [[] for _ in range(LANES)]
        self.received = [[] for _ in range(LANES)]
        self.running = False

    async def run(self):
        dut = self.dut
        self.running = True
        while self.running:
            await RisingEdge(dut.clk)
            await ReadOnly()
            if u(dut.send_now):
                words = u(dut.tx_words)
                for lane in range(LANES):
                    self.sent[lane].append((words >> (16 * lane)) & 0xFFFF)
            valid = u(dut.rx_valid)
            if valid:
                payload = u(dut.rx_payload)
                for lane in range(LANES):
                    if valid >> lane & 1:
                        self.received[lane].append((payload >> (16 * lane)) & 0xFFFF)

    def word_offset(self, lane, start=LEAD):
        """Whole-word offset at which the received words (from start) match those sent, or None."""
        received = self.received[lane][start:]
        sent = self.sent[lane]
        if len(received) < 4:
            return None
        for offset in range(len(sent) - len(received) + 1):
            if sent[offset:offset + len(received)] == received:
                return offset - start
        return None

    def bit_offset(self, lane, start=LEAD):
        """Bit offset at which the received bits (from start) match those sent, or None."""
        def bits(words):
            return "".join(format(w, "016b")[::-1] for w in words)
        received = bits(self.received[lane][start:])
        sent = bits(self.sent[lane])
        if len(received) < 64:
            return None
        index = sent.find(received)
        return None if index < 0 else index - 16 * start


async def read_lanes(dut):
    lanes = []
    for lane in range(LANES):
        status = await reg_read(dut, lane_status_address(lane, 0))
        trim = await reg_read(dut, lane_status_address(lane, 1))
        skew = await reg_read(dut, lane_status_address(lane, 2))
        errors = await reg_read(dut, lane_status_address(lane, 3))
        lanes.append({
            "state": status & 7, "cause": status >> 4 & 0xF, "slip": status >> 8 & 0xF,
            "overflow": status >> 12 & 1, "locked": status >> 13 & 1,
            "te": trim & 0x7F, "to": trim >> 8 & 0x7F, "sk": skew & 0x3F, "dcl": skew >> 8 & 0x1F,
            "errors": errors & 0xFFFF})
    return lanes


async def check_no_overflow(dut, record, lanes):
    """No FIFO overflow, as read through the synchronised flags in LANE_STATUS and STATUS."""
    status = await reg_read(dut, STATUS)
    flagged = [lane for lane, info in enumerate(lanes) if info["overflow"]]
    record.check("no_fifo_overflow", not flagged and not status >> 16 & 1,
                 f"lanes with overflow {flagged}, STATUS {status:#x}")


def check_trained(record, plant, lanes, dcc, skip=()):
    """Every lane outside skip is READY with small residual offsets and centred samples."""
    limit_mv = 2 * plant.p["trim_range_mv"] / 63.5
    half = plant.p["eye_half_width_ps"]
    not_ready, offsets, phases = [], [], []
    for lane, info in enumerate(lanes):
        if lane in skip:
            continue
        if info["state"] != LANE_READY:
            not_ready.append((lane, info["state"], info["cause"]))
            continue
        residual = plant.residual_mv(lane, info["te"], info["to"])
        if max(abs(r) for r in residual) > limit_mv:
            offsets.append((lane, [round(r, 2) for r in residual]))
        errors = plant.phase_errors(lane, info["sk"], info["dcl"], dcc)
        if max(abs(e) for e in errors) > half / 2:
            phases.append((lane, [round(e, 1) for e in errors]))
    record.check("lanes_ready", not not_ready, f"not ready (lane, state, cause): {not_ready}")
    record.check("residual_offset", not offsets, f"over {limit_mv:.2f} mV: {offsets}")
    record.check("sampling_centred", not phases, f"over {half / 2} ps from centre: {phases}")


async def progress(dut):
    """Mode and engine lanes every 5 us of simulated time, for the log."""
    while True:
        await Timer(5, "us")
        dut._log.info("mode %d, calibration lane %d, deskew lane %d", u(dut.mode),
                      u(dut.dut.u_cal.lane), u(dut.dut.u_deskew.lane))


async def start_case(dut, plant, settle=2000):
    cocotb.start_soon(run_plant(dut, plant))
    cocotb.start_soon(progress(dut))
    await reset(dut)
    await reg_write(dut, SETTLE_LIMIT, settle)


async def burst(dut, cycles):
    await FallingEdge(dut.clk)
    dut.burst_request.value = 1
    await ClockCycles(dut.clk, cycles)
    await FallingEdge(dut.clk)
    dut.burst_request.value = 0
    await wait_mode(dut, IDLE, 50)


async def enables_at_release(dut, cycles=20):
    """Receiver and driver enables at the clock release of a burst from IDLE; None if the gates stay shut."""
    await FallingEdge(dut.clk)
    dut.burst_request.value = 1
    deadline = Timer(10_000, "ps")
    fired = await First(RisingEdge(dut.gate_en), deadline)
    enables = None
    if fired is not deadline:
        await ReadOnly()
        enables = (u(dut.rx_en), u(dut.tx_en))
    await ClockCycles(dut.clk, cycles)
    await FallingEdge(dut.clk)
    dut.burst_request.value = 0
    await wait_mode(dut, IDLE, 50)
    return enables


async def train(dut, record):
    await reg_write(dut, CONTROL, RUN | CAL_ENABLE | TRAIN_ENABLE)
    reached = await wait_mode(dut, IDLE, TRAINING_CYCLES)
    record.check("training_ends_in_idle", reached, f"mode {mode_of(dut)}")


async def data_burst_check(dut, record, lanes_expected, cycles=60):
    """One PRBS burst after training: no checker flag and words aligned on every expected lane."""
    monitor = WordMonitor(dut)
    cocotb.start_soon(monitor.run())
    await reg_write(dut, COMMAND, 1)
    await reg_write(dut, CONTROL, RUN | CAL_ENABLE | TRAIN_ENABLE | PRBS_PAYLOAD | CHECK_ENABLE)
    await burst(dut, cycles)
    await ClockCycles(dut.clk, 10)
    monitor.running = False
    lanes = await read_lanes(dut)
    flagged = [(lane, lanes[lane]["errors"]) for lane in lanes_expected if lanes[lane]["errors"]]
    record.check("burst_no_errors", not flagged, f"lanes with checker flags: {flagged}")
    unlocked = [lane for lane in lanes_expected if not lanes[lane]["locked"]]
    record.check("burst_checkers_locked", not unlocked, f"lanes whose checker never locked: {unlocked}")
    misaligned = [lane for lane in lanes_expected if monitor.word_offset(lane) is None]
    record.check("burst_words_aligned", not misaligned, f"lanes whose words don't match: {misaligned}")
    await check_no_overflow(dut, record, lanes)


@cocotb.test()
async def case_normal(dut):
    """Sixteen lanes calibrated and trained from seeded offsets, then one PRBS burst."""
    record = Record(dut, "case_normal")
    plant = LanePlant(CORNER, seed=101)
    await start_case(dut, plant)
    await train(dut, record)
    status = await reg_read(dut, STATUS)
    dcc = status >> 8 & 0xF
    lanes = await read_lanes(dut)
    check_trained(record, plant, lanes, dcc)
    record.check("dcc_near_group_optimum", abs(dcc - plant.best_dcc()) <= 2,
                 f"dcc {dcc}, plant optimum {plant.best_dcc():.2f}")
    await data_burst_check(dut, record, range(LANES))
    record.check("no_early_release", number(dut.early_releases) == 0,
                 f"{number(dut.early_releases)} releases under 8 UI after enable")
    record.finish()


@cocotb.test()
async def case_saturated(dut):
    """Lane 5's even slicer offset lies beyond the trim range."""
    record = Record(dut, "case_saturated")
    plant = LanePlant(CORNER, seed=202)
    plant.offset_even[5] = 1.4 * plant.p["trim_range_mv"]
    await start_case(dut, plant)
    await train(dut, record)
    dcc = (await reg_read(dut, STATUS)) >> 8 & 0xF
    lanes = await read_lanes(dut)
    record.check("lane5_fault_saturated",
                 lanes[5]["state"] == LANE_FAULT and lanes[5]["cause"] == CAUSE_EVEN_SATURATED,
                 f"state {lanes[5]['state']}, cause {lanes[5]['cause']}")
    check_trained(record, plant, lanes, dcc, skip=(5,))

    # every receiver is off in IDLE, so the enables are read when a burst releases the gates
    enables = await enables_at_release(dut)
    record.check("released_in_burst", enables is not None,
                 "gates released" if enables is not None else "gates never released")
    rx_en, tx_en = enables or (0, 0)
    others = 0xFFFF & ~(1 << 5)
    record.check("lane5_receiver_off", not rx_en >> 5 & 1 and not tx_en >> 5 & 1,
                 f"rx_en {rx_en:#06x}, tx_en {tx_en:#06x} at the release")
    record.check("other_lanes_on", rx_en & others == others and tx_en & others == others,
                 f"rx_en {rx_en:#06x}, tx_en {tx_en:#06x} at the release")
    record.finish()


@cocotb.test()
async def case_unsettled(dut):
    """Lane 9's decisions are random, so its calibration never settles."""
    record = Record(dut, "case_unsettled")
    plant = LanePlant(CORNER, seed=303)
    plant.random_decisions[9] = True
    await start_case(dut, plant)
    await reg_write(dut, CONTROL, RUN | CAL_ENABLE | TRAIN_ENABLE)
    await wait_mode(dut, CAL, 3000)
    start = get_sim_time("ns")
    await wait_mode(dut, TRAIN, 80_000)
    cal_cycles = get_sim_time("ns") - start
    reached = await wait_mode(dut, IDLE, TRAINING_CYCLES)
    record.check("training_ends_in_idle", reached, f"mode {mode_of(dut)}")
    dcc = (await reg_read(dut, STATUS)) >> 8 & 0xF
    lanes = await read_lanes(dut)
    record.check("lane9_fault_timeout",
                 lanes[9]["state"] == LANE_FAULT and lanes[9]["cause"] == CAUSE_CAL_TIMEOUT,
                 f"state {lanes[9]['state']}, cause {lanes[9]['cause']}")
    check_trained(record, plant, lanes, dcc, skip=(9,))
    # one budget for lane 9 and a short search for each of the others
    record.check("cal_time_one_budget", 3000 <= cal_cycles <= 3000 + 15 * 400,
                 f"CAL took {cal_cycles:.0f} cycles")
    record.finish()


@cocotb.test()
async def case_disabled(dut):
    """Lane 3 is disabled in the middle of CAL and lane 11 in the middle of TRAIN."""
    record = Record(dut, "case_disabled")
    plant = LanePlant(CORNER, seed=404)
    await start_case(dut, plant)
    await reg_write(dut, CONTROL, RUN | CAL_ENABLE | TRAIN_ENABLE)
    cal = dut.dut.u_cal
    while not (u(cal.busy) and u(cal.lane) == 3):
        await ValueChange(cal.lane)
        await ReadOnly()
    await ClockCycles(dut.clk, 60)
    await reg_write(dut, LANE_ENABLE, 0xFFFF & ~(1 << 3))
    deskew = dut.dut.u_deskew
    await wait_mode(dut, TRAIN, 80_000)
    while not (u(deskew.lane) == 11 and not u(deskew.group_pass)):
        await ValueChange(deskew.lane)
        await ReadOnly()
    await ClockCycles(dut.clk, 300)
    await reg_write(dut, LANE_ENABLE, 0xFFFF & ~(1 << 3) & ~(1 << 11))
    reached = await wait_mode(dut, IDLE, TRAINING_CYCLES)
    record.check("training_ends_in_idle", reached, f"mode {mode_of(dut)}")
    dcc = (await reg_read(dut, STATUS)) >> 8 & 0xF
    lanes = await read_lanes(dut)
    for lane in (3, 11):
        record.check(f"lane{lane}_fault_disabled",
                     lanes[lane]["state"] == LANE_FAULT and lanes[lane]["cause"] == CAUSE_DISABLED,
                     f"state {lanes[lane]['state']}, cause {lanes[lane]['cause']}")
    check_trained(record, plant, lanes, dcc, skip=(3, 11))
    record.finish()


def centred_plant(seed):
    """A plant whose default codes already sample at the eye centres, for sequencer cases."""
    plant = LanePlant(CORNER, seed=seed)
    step = plant.p["skew_step_ps"]
    plant.skew_ps[:] = -32 * step
    plant.lane_duty_ps[:] = 0.0
    plant.group_duty_ps = 0.5 * plant.p["dcc_step_ps"]
    return plant


async def sequencer_start(dut, plant, hold, refresh):
    await start_case(dut, plant, settle=200)
    await reg_write(dut, HOLD_LIMIT, hold)
    await reg_write(dut, REFRESH_LIMIT, refresh)
    await reg_write(dut, CONTROL, RUN | PRBS_PAYLOAD | CHECK_ENABLE)
    await wait_mode(dut, IDLE, 1000)


@cocotb.test()
async def case_refresh_wake(dut):
    """Burst requests at the first, middle and last cycle of REFRESH, each followed by a burst from IDLE."""
    record = Record(dut, "case_refresh_wake")
    plant = centred_plant(505)
    hold, refresh = 300, 60
    await sequencer_start(dut, plant, hold, refresh)
    monitor = WordMonitor(dut)
    cocotb.start_soon(monitor.run())

    # reference burst, then one natural REFRESH to learn its length
    await burst(dut, 40)
    await wait_mode(dut, REFRESH, 2 * hold)
    entered = get_sim_time("ns")
    await wait_mode(dut, IDLE, 4 * refresh)
    length = round(get_sim_time("ns") - entered)
    record.check("refresh_length", refresh <= length <= refresh + 3, f"{length} cycles")

    reference = {lane: monitor.bit_offset(lane) for lane in range(LANES)}
    record.check("reference_alignment", all(v is not None for v in reference.values()), str(reference))
    for name, delay in (("first", 0), ("middle", length // 2), ("last", length - 1)):
        # wait_mode returns half a cycle into REFRESH, so a request raised then is seen in its first cycle
        await wait_mode(dut, REFRESH, 2 * hold)
        if delay:
            await ClockCycles(dut.clk, delay)
            await FallingEdge(dut.clk)
        record.check(f"{name}_request_in_refresh", mode_of(dut) == REFRESH, f"mode {mode_of(dut)}")
        requested = get_sim_time("ns")
        dut.burst_request.value = 1
        woke = await wait_mode(dut, ACTIVE, 3)
        record.check(f"{name}_wakes_at_once", woke and get_sim_time("ns") - requested <= 3,
                     f"ACTIVE {get_sim_time('ns') - requested:.0f} ns after the request")

        # the gap is read at this wake's own release, which comes after ACTIVE
        deadline = Timer(5000, "ps")
        released = await First(RisingEdge(dut.gate_en), deadline) is not deadline
        if released:
            await ReadOnly()
        gap = number(dut.release_gap_ps) if released else None
        record.check(f"{name}_release_8ui_after_enable", gap == 500,
                     f"gates released {gap} ps after rx_en" if released else "gates not released within 5 ns")
        await ClockCycles(dut.clk, 40)
        await FallingEdge(dut.clk)
        dut.burst_request.value = 0
        await wait_mode(dut, IDLE, 50)
        await ClockCycles(dut.clk, 20)

        # a wake shorter than the refresh leaves the hold timer running, so a REFRESH may come first
        await FallingEdge(dut.clk)
        if mode_of(dut) == REFRESH:
            await wait_mode(dut, IDLE, 4 * refresh)
        await burst(dut, 40)
        await ClockCycles(dut.clk, 20)
        shifted = [lane for lane in range(LANES) if monitor.bit_offset(lane) != reference[lane]]
        record.check(f"{name}_alignment_kept", not shifted, f"lanes whose bits moved: {shifted}")
    monitor.running = False
    lanes = await read_lanes(dut)
    flagged = [(lane, info["errors"]) for lane, info in enumerate(lanes) if info["errors"]]
    record.check("no_checker_flags", not flagged, str(flagged))
    unlocked = [lane for lane, info in enumerate(lanes) if not info["locked"]]
    record.check("checkers_locked", not unlocked, f"lanes whose checker never locked: {unlocked}")
    record.check("no_early_release", number(dut.early_releases) == 0,
                 f"{number(dut.early_releases)} releases under 8 UI after enable")
    await check_no_overflow(dut, record, lanes)
    record.finish()


class LoopMonitor:
    """Open-loop cycles since the loop last stayed closed for the refresh length."""

    def __init__(self, dut, refresh):
        self.dut = dut
        self.refresh = refresh
        self.open_cycles = 0
        self.worst = 0
        self.at_refresh = []

    async def run(self):
        dut = self.dut
        last = get_sim_time("ns")
        closed = bool(u(dut.loop_en))
        mode = u(dut.mode)
        while True:
            await First(ValueChange(dut.loop_en), ValueChange(dut.mode))
            await ReadOnly()
            now = get_sim_time("ns")
            if closed and now - last >= self.refresh:
                self.open_cycles = 0
            if not closed:
                self.open_cycles += now - last
                self.worst = max(self.worst, self.open_cycles)
            new_mode = u(dut.mode)
            if new_mode == REFRESH and mode != REFRESH:
                self.at_refresh.append(self.open_cycles)
            mode = new_mode
            new_closed = bool(u(dut.loop_en))
            if new_closed != closed or not closed:
                last = now
            closed = new_closed


@cocotb.test()
async def case_short_bursts(dut):
    """Short bursts against the hold timer, then a long burst that clears it."""
    record = Record(dut, "case_short_bursts")
    plant = centred_plant(606)
    hold, refresh = 400, 100
    await sequencer_start(dut, plant, hold, refresh)
    loop = LoopMonitor(dut, refresh)
    cocotb.start_soon(loop.run())

    for _ in range(6):
        await burst(dut, 20)
        await ClockCycles(dut.clk, 300)
    record.check("refresh_during_short_bursts", len(loop.at_refresh) >= 1,
                 f"REFRESH entered {len(loop.at_refresh)} times in six short bursts")
    record.check("hold_not_exceeded", loop.worst <= hold + 4,
                 f"longest open time since a settled loop {loop.worst:.0f} cycles against {hold}")
    early = [c for c in loop.at_refresh if c < hold - 2]
    record.check("refresh_not_early", not early, f"open cycles at REFRESH entries: {loop.at_refresh}")

    # a burst longer than the refresh length clears the hold timer
    await wait_mode(dut, IDLE, 3 * hold)
    await burst(dut, refresh + 20)
    count = len(loop.at_refresh)
    await ClockCycles(dut.clk, hold - 30)
    record.check("hold_cleared_by_long_burst", len(loop.at_refresh) == count and mode_of(dut) == IDLE,
                 f"mode {mode_of(dut)} {hold - 30} cycles after a long burst")
    await ClockCycles(dut.clk, 60)
    record.check("refresh_after_full_hold", len(loop.at_refresh) == count + 1,
                 f"REFRESH entries {len(loop.at_refresh) - count} after the full hold")
    lanes = await read_lanes(dut)
    flagged = [(lane, info["errors"]) for lane, info in enumerate(lanes) if info["errors"]]
    record.check("no_checker_flags", not flagged, str(flagged))
    unlocked = [lane for lane, info in enumerate(lanes) if not info["locked"]]
    record.check("checkers_locked", not unlocked, f"lanes whose checker never locked: {unlocked}")
    record.finish()


@cocotb.test()
async def case_shared_dcc(dut):
    """dcc is trained once for the group and stays frozen while lane 7, which has no eye, faults."""
    record = Record(dut, "case_shared_dcc")
    plant = LanePlant(CORNER, seed=707)
    plant.no_eye[7] = True
    plant.group_duty_ps = 3.0 * plant.p["dcc_step_ps"]
    await start_case(dut, plant)

    changes = []
    frozen_at = []

    async def watch():
        while True:
            await First(ValueChange(dut.dcc), ValueChange(dut.dut.u_deskew.dcc_frozen))
            await ReadOnly()
            now = get_sim_time("ns")
            if u(dut.dut.u_deskew.dcc_frozen) and not frozen_at:
                frozen_at.append(now)
            changes.append((now, u(dut.dcc)))

    cocotb.start_soon(watch())
    lane_pass_writes = []

    async def watch_skew():
        deskew = dut.dut.u_deskew
        while True:
            await RisingEdge(deskew.skew_write)
            await ReadOnly()
            if not u(deskew.group_pass):
                lane_pass_writes.append(get_sim_time("ns"))

    cocotb.start_soon(watch_skew())
    await train(dut, record)
    status = await reg_read(dut, STATUS)
    dcc = status >> 8 & 0xF
    lanes = await read_lanes(dut)
    record.check("dcc_frozen", bool(status >> 6 & 1) and len(frozen_at) == 1, f"status {status:#x}")
    late = [c for c in changes if frozen_at and c[0] > frozen_at[0]]
    record.check("dcc_unchanged_after_freeze", not late, f"changes after the freeze: {late}")
    record.check("frozen_before_lane_sweeps",
                 bool(frozen_at) and bool(lane_pass_writes) and frozen_at[0] < lane_pass_writes[0],
                 f"frozen at {frozen_at}, first lane-pass deskew write at {lane_pass_writes[:1]}")
    record.check("lane7_fault_no_eye",
                 lanes[7]["state"] == LANE_FAULT and lanes[7]["cause"] == CAUSE_NO_EVEN_EYE,
                 f"state {lanes[7]['state']}, cause {lanes[7]['cause']}")
    keep = [lane for lane in range(LANES) if lane != 7]
    saved = plant.lane_duty_ps.copy()
    plant.lane_duty_ps = saved[keep]
    optimum = plant.best_dcc()
    plant.lane_duty_ps = saved
    record.check("dcc_near_group_optimum", abs(dcc - optimum) <= 2, f"dcc {dcc}, optimum {optimum:.2f}")
    check_trained(record, plant, lanes, dcc, skip=(7,))
    record.finish()


@cocotb.test()
async def case_long_burst(dut):
    """A burst that outlasts the 20-bit mode counter keeps data_valid up until it is released."""
    record = Record(dut, "case_long_burst")
    plant = centred_plant(808)
    await sequencer_start(dut, plant, 2000, 100)
    sequencer = dut.dut.u_sequencer

    await FallingEdge(dut.clk)
    dut.burst_request.value = 1
    woke = await wait_mode(dut, ACTIVE, 5)
    await ClockCycles(dut.clk, 20)
    await FallingEdge(dut.clk)
    record.check("valid_in_burst", woke and u(dut.data_valid) == 1, f"mode {mode_of(dut)}, data_valid {u(dut.data_valid)}")

    # Icarus runs about 1 100 core cycles a second here, so the count is set 100 cycles short of saturation.
    sequencer.mode_count.value = 0xFFFFF - 100
    low = 0
    for _ in range(400):
        await RisingEdge(dut.clk)
        await ReadOnly()
        low += not u(dut.data_valid)
    record.check("count_saturated", u(sequencer.mode_count) == 0xFFFFF, f"mode count {u(sequencer.mode_count):#x}")
    record.check("valid_through_saturation", low == 0, f"data_valid low in {low} of 400 cycles")

    await FallingEdge(dut.clk)
    dut.burst_request.value = 0
    reached = await wait_mode(dut, IDLE, 50)
    record.check("valid_falls_at_release", reached and u(dut.data_valid) == 0,
                 f"mode {mode_of(dut)}, data_valid {u(dut.data_valid)}")
    await ClockCycles(dut.clk, 20)
    lanes = await read_lanes(dut)
    flagged = [(lane, info["errors"]) for lane, info in enumerate(lanes) if info["errors"]]
    record.check("no_checker_flags", not flagged, str(flagged))
    unlocked = [lane for lane, info in enumerate(lanes) if not info["locked"]]
    record.check("checkers_locked", not unlocked, f"lanes whose checker never locked: {unlocked}")
    record.finish()


@cocotb.test()
async def case_restart_errors(dut):
    """A change of PRBS order, then a restart with the same CONTROL bits, each with the checkers armed."""
    record = Record(dut, "case_restart_errors")
    plant = centred_plant(909)
    control = RUN | CAL_ENABLE | PRBS_PAYLOAD | CHECK_ENABLE
    await start_case(dut, plant, settle=200)
    await reg_write(dut, HOLD_LIMIT, 2000)
    await reg_write(dut, CONTROL, control)
    await wait_mode(dut, IDLE, 20_000)

    async def lanes_now(name, locked):
        lanes = await read_lanes(dut)
        flagged = [(lane, info["errors"]) for lane, info in enumerate(lanes) if info["errors"]]
        record.check(f"{name}_no_checker_flags", not flagged, str(flagged))
        wrong = [lane for lane, info in enumerate(lanes) if info["locked"] != locked]
        record.check(f"{name}_{'locked' if locked else 'not_locked'}", not wrong, f"lanes otherwise: {wrong}")

    await burst(dut, 60)
    await lanes_now("first_burst", 1)

    # a new PRBS order rearms the checkers on the next burst
    control |= PRBS15
    await reg_write(dut, CONTROL, control)
    await lanes_now("order_change", 0)
    await burst(dut, 80)
    await lanes_now("burst_after_order_change", 1)

    # SETTLE and CAL send idle words and slicer decisions, which must not count
    await reg_write(dut, COMMAND, 1)
    await burst(dut, 60)
    await reg_write(dut, CONTROL, control & ~RUN)
    stopped = await wait_mode(dut, OFF, 10)
    await ClockCycles(dut.clk, 20)
    await reg_write(dut, CONTROL, control)
    restarted = await wait_mode(dut, IDLE, 20_000)
    record.check("restart_ends_in_idle", stopped and restarted, f"mode {mode_of(dut)}")
    await lanes_now("restart", 0)
    await burst(dut, 60)
    await lanes_now("burst_after_restart", 1)
    record.finish()


@cocotb.test()
async def case_restart_training(dut):
    """run is cleared 800 cycles into lane 3's deskew pass and set again; lane 10 has no eye."""
    record = Record(dut, "case_restart_training")
    plant = LanePlant(CORNER, seed=1010)
    plant.no_eye[10] = True
    control = RUN | CAL_ENABLE | TRAIN_ENABLE
    await start_case(dut, plant)
    await reg_write(dut, CONTROL, control)
    deskew = dut.dut.u_deskew
    await wait_mode(dut, TRAIN, 80_000)
    while not (u(deskew.lane) == 3 and not u(deskew.group_pass)):
        await ValueChange(deskew.lane)
        await ReadOnly()
    await ClockCycles(dut.clk, 800)

    await reg_write(dut, CONTROL, control & ~RUN)
    stopped = await wait_mode(dut, OFF, 10)
    await ClockCycles(dut.clk, 20)
    status = await reg_read(dut, STATUS)
    record.check("engines_stop_with_run", stopped and not status >> 4 & 3, f"mode {mode_of(dut)}, STATUS {status:#x}")

    await reg_write(dut, CONTROL, control)
    reached = await wait_mode(dut, IDLE, TRAINING_CYCLES)
    record.check("training_ends_in_idle", reached, f"mode {mode_of(dut)}")
    dcc = (await reg_read(dut, STATUS)) >> 8 & 0xF
    lanes = await read_lanes(dut)
    record.check("lane10_fault_no_eye",
                 lanes[10]["state"] == LANE_FAULT and lanes[10]["cause"] == CAUSE_NO_EVEN_EYE,
                 f"state {lanes[10]['state']}, cause {lanes[10]['cause']}")
    caused = [(lane, info["cause"]) for lane, info in enumerate(lanes) if lane != 10 and info["cause"] != CAUSE_NONE]
    record.check("no_other_cause", not caused, f"(lane, cause): {caused}")
    check_trained(record, plant, lanes, dcc, skip=(10,))
    record.finish()
