"""Self-checking cases of the lane logic, closed around the lane plant (plant.py)."""

import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange

from cocotb.types import Logic

from plant import LANES, LanePlant, draw_bits, unpack_codes

CORNER = os.environ.get("PLANT_CORNER", "tt")
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "."))

# register map (doc/logic.rst)
CONTROL, LANE_ENABLE, STATUS, COMMAND = 0x00, 0x01, 0x02, 0x03
SETTLE_LIMIT, CAL_BUDGET, TRAIN_BUDGET, HOLD_LIMIT, REFRESH_LIMIT, WAKE_LIMIT = 0x04, 0x05, 0x06, 0x07, 0x08, 0x09
RUN, BURST, CAL_ENABLE, TRAIN_ENABLE, PRBS_PAYLOAD, CHECK_ENABLE = 1, 2, 16, 32, 64, 128
PRBS15 = 1 << 2
OFF, SETTLE, CAL, TRAIN, IDLE, ACTIVE, REFRESH = range(7)
MODE_NAMES = ("off", "settle", "cal", "train", "idle", "active", "refresh", "mode7")
RECEIVING = (SETTLE, CAL, TRAIN, ACTIVE)
TRAINING = RUN | CAL_ENABLE | TRAIN_ENABLE
LANE_OFF, LANE_READY, LANE_FAULT = 0, 3, 4
CAUSE_NONE, CAUSE_EVEN_SATURATED, CAUSE_ODD_SATURATED, CAUSE_CAL_TIMEOUT, CAUSE_DISABLED, CAUSE_NO_EVEN_EYE = \
    0, 1, 2, 3, 4, 5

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


async def wait_for(condition, signals, limit_cycles):
    """Wait until condition() holds, judged at each change of signals; False if limit_cycles pass first."""
    deadline = Timer(limit_cycles * 1000, "ps")
    while not condition():
        fired = await First(*(ValueChange(signal) for signal in signals), deadline)
        if fired is deadline:
            return False
        await ReadOnly()
    return True


async def wait_mode(dut, target, limit_cycles):
    """Wait until the group mode is target and return half a cycle later; False if limit_cycles pass first."""
    if not await wait_for(lambda: mode_of(dut) == target, [dut.mode], limit_cycles):
        return False
    await FallingEdge(dut.clk)
    return True


async def wait_lane_pass(dut, lane, record, name):
    """Wait until the deskew engine takes lane up in its lane pass, with a check that it did before TRAIN ended."""
    deskew = dut.dut.u_deskew

    def held():
        return u(deskew.lane) == lane and not u(deskew.group_pass)

    await wait_for(lambda: held() or mode_of(dut) != TRAIN, [deskew.lane, deskew.group_pass, dut.mode],
                   TRAINING_CYCLES)
    record.check(name, held() and mode_of(dut) == TRAIN, f"mode {mode_of(dut)}, deskew lane {u(deskew.lane)}")


async def run_plant(dut, plant, seed=1):
    """Close the loops: probabilities follow the codes, and bits are drawn every core cycle in
    which the clock receiver is on."""
    for name, value in plant.park_vectors().items():
        getattr(dut, name).value = value
    rng = np.random.default_rng(seed)
    p_one = np.zeros((LANES, 16))
    p_error = np.zeros((LANES, 16))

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
        clocked = str(dut.clock_rx_en.value) == "1"
        for name, p in (("decisions", p_one), ("flips", p_error)):
            value = draw_bits(rng, p, clocked)
            if value is not None and value != last[name]:
                getattr(dut, name).value = value
                last[name] = value


class WordMonitor:
    """Data words sent through open gates and words received, per lane, while running.

    Trailer and park words are not data and never reach rx_payload. The first LEAD words received
    may come out of the pipeline from before the monitor started, so the comparisons begin after them.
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
            self.take_words()

    def take_words(self):
        """This cycle's data words sent through open gates and words received, lane by lane."""
        dut = self.dut
        if u(dut.send_now) and u(dut.send_data):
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


async def read_group(dut):
    """STATUS, the dcc field of STATUS, and every lane's registers."""
    status = await reg_read(dut, STATUS)
    return status, status >> 8 & 0xF, await read_lanes(dut)


# checks shared by the cases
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


def check_lane(record, lanes, lane, name, state, cause):
    record.check(f"lane{lane}_{name}", lanes[lane]["state"] == state and lanes[lane]["cause"] == cause,
                 f"state {lanes[lane]['state']}, cause {lanes[lane]['cause']}")


def check_checkers(record, lanes, prefix="", locked=True, expected=range(LANES)):
    """No checker flag on the expected lanes, and every one of their checkers locked (or not)."""
    flagged = [(lane, lanes[lane]["errors"]) for lane in expected if lanes[lane]["errors"]]
    record.check(f"{prefix}no_checker_flags", not flagged, f"lanes with checker flags: {flagged}")
    wrong = [lane for lane in expected if bool(lanes[lane]["locked"]) != locked]
    record.check(f"{prefix}checkers_{'locked' if locked else 'not_locked'}", not wrong,
                 f"lanes whose checker is otherwise: {wrong}")


def check_no_early_release(record, dut):
    record.check("no_early_release", number(dut.early_releases) == 0,
                 f"{number(dut.early_releases)} releases under 8 UI after enable")


def per_mode(handle):
    """One of the harness's clock receiver counts, as eight 32-bit fields indexed by mode."""
    value = u(handle)
    return [value >> (32 * mode) & 0xFFFF_FFFF for mode in range(8)]


def check_clock_receiver(record, dut, modes, host_off=()):
    """clock_rx_en over the whole case, by the mode of the cycle before.

    It must be on in every cycle of the receiving modes and off in every other, and each of modes
    must have been seen. host_off lists the modes in which lane 0's receiver was off for a while,
    and the clock receiver must have been on then too.
    """
    high, low, unknown = (per_mode(h) for h in (dut.clock_rx_high, dut.clock_rx_low, dut.clock_rx_unknown))
    wrong = [(low[m] if m in RECEIVING else high[m]) + unknown[m] for m in range(8)]
    record.check("clock_rx_en_follows_modes", not any(wrong),
                 "cycles against the mode table: " + ", ".join(f"{MODE_NAMES[m]} {wrong[m]}" for m in range(8)))
    for mode in modes:
        level = "on" if mode in RECEIVING else "off"
        cycles = high[mode] + low[mode] + unknown[mode]
        record.check(f"clock_rx_en_{level}_in_{MODE_NAMES[mode]}", cycles and not wrong[mode],
                     f"{level} in {cycles - wrong[mode]} of {cycles} cycles")
    if host_off:
        clocked = per_mode(dut.host_off_clocked)
        record.check("clock_rx_en_with_lane0_off", all(clocked[m] for m in host_off),
                     "cycles with the clock receiver on and lane 0's receiver off: "
                     + ", ".join(f"{MODE_NAMES[m]} {clocked[m]}" for m in host_off))


# case steps
async def progress(dut):
    """Mode and engine lanes every 5 us of simulated time, for the log."""
    while True:
        await Timer(5, "us")
        dut._log.info("mode %d, calibration lane %d, deskew lane %d", u(dut.mode),
                      u(dut.dut.u_cal.lane), u(dut.dut.u_deskew.lane))


async def start_case(dut, case, plant, settle=2000):
    """The case's record, with the plant running, the group reset and the settle limit written."""
    record = Record(dut, case)
    cocotb.start_soon(run_plant(dut, plant))
    cocotb.start_soon(progress(dut))
    await reset(dut)
    await reg_write(dut, SETTLE_LIMIT, settle)
    return record


async def request(dut, level):
    await FallingEdge(dut.clk)
    dut.burst_request.value = level


async def end_burst(dut):
    """Drop the request and wait for IDLE; False if the flush takes over 50 cycles."""
    await request(dut, 0)
    return await wait_mode(dut, IDLE, 50)


async def burst(dut, cycles):
    await request(dut, 1)
    await ClockCycles(dut.clk, cycles)
    await end_burst(dut)


async def enables_at_release(dut, cycles=20):
    """rx_en, tx_en and clock_rx_en at the clock release of a burst from IDLE; None if the gates stay shut."""
    await request(dut, 1)
    deadline = Timer(10_000, "ps")
    fired = await First(RisingEdge(dut.gate_en), deadline)
    enables = None
    if fired is not deadline:
        await ReadOnly()
        enables = (u(dut.rx_en), u(dut.tx_en), u(dut.clock_rx_en))
    await ClockCycles(dut.clk, cycles)
    await end_burst(dut)
    return enables


async def finish_training(dut, record):
    """Wait for IDLE at the end of TRAIN, then read STATUS, dcc and every lane."""
    reached = await wait_mode(dut, IDLE, TRAINING_CYCLES)
    record.check("training_ends_in_idle", reached, f"mode {mode_of(dut)}")
    return await read_group(dut)


async def train(dut, record):
    await reg_write(dut, CONTROL, TRAINING)
    return await finish_training(dut, record)


async def data_burst_check(dut, record, lanes_expected, cycles=60):
    """One PRBS burst after training: no checker flag and words aligned on every expected lane."""
    monitor = WordMonitor(dut)
    cocotb.start_soon(monitor.run())
    await reg_write(dut, COMMAND, 1)
    await reg_write(dut, CONTROL, TRAINING | PRBS_PAYLOAD | CHECK_ENABLE)
    await burst(dut, cycles)
    await ClockCycles(dut.clk, 10)
    monitor.running = False
    lanes = await read_lanes(dut)
    check_checkers(record, lanes, "burst_", expected=lanes_expected)
    misaligned = [lane for lane in lanes_expected if monitor.word_offset(lane) is None]
    record.check("burst_words_aligned", not misaligned, f"lanes whose words don't match: {misaligned}")
    await check_no_overflow(dut, record, lanes)


@cocotb.test()
async def case_normal(dut):
    """Sixteen lanes calibrated and trained from seeded offsets, then one PRBS burst."""
    plant = LanePlant(CORNER, seed=101)
    record = await start_case(dut, "case_normal", plant)
    _, dcc, lanes = await train(dut, record)
    check_trained(record, plant, lanes, dcc)
    record.check("dcc_near_group_optimum", abs(dcc - plant.best_dcc()) <= 2,
                 f"dcc {dcc}, plant optimum {plant.best_dcc():.2f}")
    await data_burst_check(dut, record, range(LANES))
    check_no_early_release(record, dut)
    check_clock_receiver(record, dut, (SETTLE, CAL, TRAIN, IDLE, ACTIVE))
    record.finish()


@cocotb.test()
async def case_saturated(dut):
    """Lane 5's even offset and lane 0's odd offset lie beyond the trim range, at either end."""
    plant = LanePlant(CORNER, seed=202)
    plant.offset_even[5] = 1.4 * plant.p["trim_range_mv"]
    plant.offset_odd[0] = -1.4 * plant.p["trim_range_mv"]
    record = await start_case(dut, "case_saturated", plant)
    _, dcc, lanes = await train(dut, record)
    check_lane(record, lanes, 5, "fault_saturated", LANE_FAULT, CAUSE_EVEN_SATURATED)
    check_lane(record, lanes, 0, "fault_saturated", LANE_FAULT, CAUSE_ODD_SATURATED)
    check_trained(record, plant, lanes, dcc, skip=(0, 5))

    # every receiver is off in IDLE, so the enables are read when a burst releases the gates
    enables = await enables_at_release(dut)
    record.check("released_in_burst", enables is not None,
                 "gates released" if enables is not None else "gates never released")
    rx_en, tx_en, clock_rx_en = enables or (0, 0, 0)
    at_release = f"rx_en {rx_en:#06x}, tx_en {tx_en:#06x} at the release"
    for lane in (5, 0):
        record.check(f"lane{lane}_receiver_off", not rx_en >> lane & 1 and not tx_en >> lane & 1, at_release)
    others = 0xFFFF & ~(1 << 5) & ~1
    record.check("other_lanes_on", rx_en & others == others and tx_en & others == others, at_release)
    record.check("clock_receiver_on_at_release", clock_rx_en == 1, f"clock_rx_en {clock_rx_en} at the release")
    check_clock_receiver(record, dut, (CAL, TRAIN, IDLE, ACTIVE), host_off=(CAL, TRAIN, ACTIVE))
    record.finish()


@cocotb.test()
async def case_unsettled(dut):
    """Lane 9's decisions are random, so its calibration never settles."""
    plant = LanePlant(CORNER, seed=303)
    plant.random_decisions[9] = True
    record = await start_case(dut, "case_unsettled", plant)
    await reg_write(dut, CONTROL, TRAINING)
    await wait_mode(dut, CAL, 3000)
    start = get_sim_time("ns")
    await wait_mode(dut, TRAIN, 80_000)
    cal_cycles = get_sim_time("ns") - start
    _, dcc, lanes = await finish_training(dut, record)
    check_lane(record, lanes, 9, "fault_timeout", LANE_FAULT, CAUSE_CAL_TIMEOUT)
    check_trained(record, plant, lanes, dcc, skip=(9,))
    # one budget for lane 9 and a short search for each of the others
    record.check("cal_time_one_budget", 3000 <= cal_cycles <= 3000 + 15 * 400,
                 f"CAL took {cal_cycles:.0f} cycles")
    check_clock_receiver(record, dut, (CAL, TRAIN, IDLE))
    record.finish()


@cocotb.test()
async def case_disabled(dut):
    """Lane 0 is disabled from the start, lane 3 in the middle of CAL and lane 11 in the middle of TRAIN."""
    plant = LanePlant(CORNER, seed=404)
    record = await start_case(dut, "case_disabled", plant)
    enabled = 0xFFFF & ~1
    await reg_write(dut, LANE_ENABLE, enabled)
    await reg_write(dut, CONTROL, TRAINING)
    cal = dut.dut.u_cal

    def lane3_held():
        return u(cal.busy) and u(cal.lane) == 3

    await wait_for(lambda: lane3_held() or mode_of(dut) in (TRAIN, IDLE), [cal.lane, cal.busy, dut.mode], 80_000)
    record.check("lane3_held_in_cal", lane3_held() and mode_of(dut) == CAL,
                 f"mode {mode_of(dut)}, calibration lane {u(cal.lane)}")
    await ClockCycles(dut.clk, 60)
    enabled &= ~(1 << 3)
    await reg_write(dut, LANE_ENABLE, enabled)
    await wait_mode(dut, TRAIN, 80_000)
    await wait_lane_pass(dut, 11, record, "lane11_held_in_lane_pass")
    await ClockCycles(dut.clk, 300)
    await reg_write(dut, LANE_ENABLE, enabled & ~(1 << 11))
    _, dcc, lanes = await finish_training(dut, record)
    check_lane(record, lanes, 0, "off", LANE_OFF, CAUSE_NONE)
    for lane in (3, 11):
        check_lane(record, lanes, lane, "fault_disabled", LANE_FAULT, CAUSE_DISABLED)
    check_trained(record, plant, lanes, dcc, skip=(0, 3, 11))
    check_clock_receiver(record, dut, (SETTLE, CAL, TRAIN, IDLE), host_off=(SETTLE, CAL, TRAIN))
    record.finish()


# Park figures (lookahead, held bits, byte phase) whose word boundary lies at slip 0, so that the
# framers find the trailers without training: the lookahead less the held bits equals the
# decisions left in the deserialiser's chain, (8 - phase) mod 8.
SLIP_ZERO_PARKS = ((6, 6, 0), (4, 4, 0), (8, 6, 6), (6, 4, 6), (8, 4, 4))


def centred_plant(seed):
    """A plant whose default codes already sample at the eye centres and find the word boundary
    at slip 0, for sequencer cases."""
    plant = LanePlant(CORNER, seed=seed)
    step = plant.p["skew_step_ps"]
    plant.skew_ps[:] = -32 * step
    plant.lane_duty_ps[:] = 0.0
    plant.group_duty_ps = 0.5 * plant.p["dcc_step_ps"]
    lookahead, held, phase = zip(*(SLIP_ZERO_PARKS[lane % len(SLIP_ZERO_PARKS)] for lane in range(LANES)))
    plant.set_park(lookahead, held, phase, plant.park_loss)
    return plant


async def sequencer_start(dut, case, plant, hold, refresh=None, control=RUN | PRBS_PAYLOAD | CHECK_ENABLE,
                          limit=1000):
    """start_case with short limits, then run; returns the record once the group is in IDLE."""
    record = await start_case(dut, case, plant, settle=200)
    await reg_write(dut, HOLD_LIMIT, hold)
    if refresh is not None:
        await reg_write(dut, REFRESH_LIMIT, refresh)
    await reg_write(dut, CONTROL, control)
    await wait_mode(dut, IDLE, limit)
    return record


@cocotb.test()
async def case_refresh_wake(dut):
    """Burst requests at the first, middle and last cycle of REFRESH, each followed by a burst from IDLE."""
    hold, refresh = 300, 60
    record = await sequencer_start(dut, "case_refresh_wake", centred_plant(505), hold, refresh)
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

        # the gaps are read at this wake's own release, which comes after ACTIVE
        deadline = Timer(5000, "ps")
        released = await First(RisingEdge(dut.gate_en), deadline) is not deadline
        if released:
            await ReadOnly()
        gaps = (("", "rx_en", dut.release_gap_ps), ("clock_", "clock_rx_en", dut.clock_release_gap_ps))
        for prefix, signal, gap in gaps:
            ps = number(gap) if released else None
            record.check(f"{name}_{prefix}release_8ui_after_enable", ps == 500,
                         f"gates released {ps} ps after {signal}" if released else "gates not released within 5 ns")
        await ClockCycles(dut.clk, 40)
        await end_burst(dut)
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
    check_checkers(record, lanes)
    check_no_early_release(record, dut)
    await check_no_overflow(dut, record, lanes)
    check_clock_receiver(record, dut, (IDLE, ACTIVE, REFRESH))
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
    hold, refresh = 400, 100
    record = await sequencer_start(dut, "case_short_bursts", centred_plant(606), hold, refresh)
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
    check_checkers(record, await read_lanes(dut))
    check_clock_receiver(record, dut, (IDLE, ACTIVE, REFRESH))
    record.finish()


@cocotb.test()
async def case_shared_dcc(dut):
    """dcc is trained once for the group and stays frozen while lane 7, which has no eye, faults."""
    plant = LanePlant(CORNER, seed=707)
    plant.no_eye[7] = True
    plant.group_duty_ps = 3.0 * plant.p["dcc_step_ps"]
    record = await start_case(dut, "case_shared_dcc", plant)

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
    status, dcc, lanes = await train(dut, record)
    record.check("dcc_frozen", bool(status >> 6 & 1) and len(frozen_at) == 1, f"status {status:#x}")
    late = [c for c in changes if frozen_at and c[0] > frozen_at[0]]
    record.check("dcc_unchanged_after_freeze", not late, f"changes after the freeze: {late}")
    record.check("frozen_before_lane_sweeps",
                 bool(frozen_at) and bool(lane_pass_writes) and frozen_at[0] < lane_pass_writes[0],
                 f"frozen at {frozen_at}, first lane-pass deskew write at {lane_pass_writes[:1]}")
    check_lane(record, lanes, 7, "fault_no_eye", LANE_FAULT, CAUSE_NO_EVEN_EYE)
    keep = [lane for lane in range(LANES) if lane != 7]
    saved = plant.lane_duty_ps.copy()
    plant.lane_duty_ps = saved[keep]
    optimum = plant.best_dcc()
    plant.lane_duty_ps = saved
    record.check("dcc_near_group_optimum", abs(dcc - optimum) <= 2, f"dcc {dcc}, optimum {optimum:.2f}")
    check_trained(record, plant, lanes, dcc, skip=(7,))
    check_clock_receiver(record, dut, (CAL, TRAIN, IDLE))
    record.finish()


@cocotb.test()
async def case_long_burst(dut):
    """A burst that outlasts the 20-bit mode counter keeps data_valid up until it is released."""
    record = await sequencer_start(dut, "case_long_burst", centred_plant(808), 2000, 100)
    sequencer = dut.dut.u_sequencer

    await request(dut, 1)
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

    reached = await end_burst(dut)
    record.check("valid_falls_at_release", reached and u(dut.data_valid) == 0,
                 f"mode {mode_of(dut)}, data_valid {u(dut.data_valid)}")
    await ClockCycles(dut.clk, 20)
    check_checkers(record, await read_lanes(dut))
    check_clock_receiver(record, dut, (IDLE, ACTIVE))
    record.finish()


@cocotb.test()
async def case_restart_errors(dut):
    """A change of PRBS order, then a restart with the same CONTROL bits, each with the checkers armed."""
    control = RUN | CAL_ENABLE | PRBS_PAYLOAD | CHECK_ENABLE
    record = await sequencer_start(dut, "case_restart_errors", centred_plant(909), 2000, control=control,
                                   limit=20_000)

    async def lanes_now(name, locked):
        check_checkers(record, await read_lanes(dut), f"{name}_", locked)

    await burst(dut, 60)
    await lanes_now("first_burst", True)

    # a new PRBS order rearms the checkers on the next burst
    control |= PRBS15
    await reg_write(dut, CONTROL, control)
    await lanes_now("order_change", False)
    await burst(dut, 80)
    await lanes_now("burst_after_order_change", True)

    # SETTLE and CAL send idle words and slicer decisions, which must not count
    await reg_write(dut, COMMAND, 1)
    await burst(dut, 60)
    await reg_write(dut, CONTROL, control & ~RUN)
    stopped = await wait_mode(dut, OFF, 10)
    await ClockCycles(dut.clk, 20)
    await reg_write(dut, CONTROL, control)
    restarted = await wait_mode(dut, IDLE, 20_000)
    record.check("restart_ends_in_idle", stopped and restarted, f"mode {mode_of(dut)}")
    await lanes_now("restart", False)
    await burst(dut, 60)
    await lanes_now("burst_after_restart", True)
    check_clock_receiver(record, dut, (OFF, SETTLE, CAL, IDLE, ACTIVE))
    record.finish()


@cocotb.test()
async def case_restart_training(dut):
    """run is cleared 800 cycles into lane 3's deskew pass and set again; lane 10 has no eye."""
    plant = LanePlant(CORNER, seed=1010)
    plant.no_eye[10] = True
    record = await start_case(dut, "case_restart_training", plant)
    await reg_write(dut, CONTROL, TRAINING)
    await wait_mode(dut, TRAIN, 80_000)
    await wait_lane_pass(dut, 3, record, "lane3_held_in_lane_pass")
    await ClockCycles(dut.clk, 800)

    await reg_write(dut, CONTROL, TRAINING & ~RUN)
    stopped = await wait_mode(dut, OFF, 10)
    await ClockCycles(dut.clk, 20)
    status = await reg_read(dut, STATUS)
    record.check("engines_stop_with_run", stopped and not status >> 4 & 3, f"mode {mode_of(dut)}, STATUS {status:#x}")

    _, dcc, lanes = await train(dut, record)
    check_lane(record, lanes, 10, "fault_no_eye", LANE_FAULT, CAUSE_NO_EVEN_EYE)
    caused = [(lane, info["cause"]) for lane, info in enumerate(lanes) if lane != 10 and info["cause"] != CAUSE_NONE]
    record.check("no_other_cause", not caused, f"(lane, cause): {caused}")
    check_trained(record, plant, lanes, dcc, skip=(10,))
    check_clock_receiver(record, dut, (OFF, CAL, TRAIN, IDLE))
    record.finish()


# Park figures of case_bursts_across_parks (lookahead, held bits, byte phase, loss), covering every
# lookahead from 0 to 8, both held counts, every byte phase and the loss on and off. Lane 0 has the
# earliest junk after a park (lookahead 0, six held bits) and lane 1 the latest (lookahead 8, four
# held bits), both with the loss and lane 0 with six decisions in the deserialiser's chain.
PARK_TABLE = (
    (0, 6, 2, True), (8, 4, 4, True), (1, 6, 0, False), (2, 4, 6, True),
    (3, 6, 4, False), (4, 4, 2, True), (5, 6, 6, False), (6, 4, 0, True),
    (7, 6, 2, False), (8, 6, 0, True), (0, 4, 4, False), (3, 4, 2, True),
    (5, 4, 6, True), (6, 6, 6, True), (2, 6, 0, False), (7, 4, 4, False),
)
MARK_WORD, IDLE_WORD, ALIGN_WORD = 0xF0F0, 0x0F0F, 0x0F35
TRAILER = [MARK_WORD, IDLE_WORD, IDLE_WORD, IDLE_WORD]
PARK_MIN = 4
# cycles from the fall of a request to the last park cycle, in which a request reopens the gates
PARK_END = 8


def park_plan(seed, bursts=60):
    """Bursts of 1 to 40 words, each with what follows it: ("back", k) raises the request again k
    cycles after it fell (1 to 4 in the trailer, 5 to 8 in the park), ("idle", n) raises it n cycles
    after the group reaches IDLE."""
    rng = np.random.default_rng(seed)
    rests = [("back", k) for k in range(1, PARK_END + 1)] + [("idle", n) for n in (0, 1, 3, 12, 30, 150, 500)]
    plan = []
    while len(plan) < bursts:
        for rest in rng.permutation(len(rests)):
            plan.append((int(rng.integers(1, 41)), rests[rest]))
    plan[0] = (1, plan[0][1])
    plan[1] = (40, plan[1][1])
    return plan[:bursts]


async def run_plan(dut, plan):
    """Drive the burst request through plan, starting from IDLE and ending in IDLE."""
    await request(dut, 1)
    hold = plan[0][0]
    for index, (_, (kind, cycles)) in enumerate(plan):
        await ClockCycles(dut.clk, hold)
        await request(dut, 0)
        if index + 1 == len(plan):
            break
        words = plan[index + 1][0]
        if kind == "back":
            # a request seen in the last park cycle gives its first data word one cycle later
            await ClockCycles(dut.clk, cycles)
            hold = PARK_END + words - cycles
        else:
            await wait_mode(dut, IDLE, 50)
            await ClockCycles(dut.clk, cycles)
            hold = words
        await request(dut, 1)
    await wait_mode(dut, IDLE, 50)
    await ClockCycles(dut.clk, 20)


class ParkMonitor(WordMonitor):
    """WordMonitor with lane 0's parks: the words of each trailer, each park's length, whether a
    park went through IDLE, and whether the first word after each release is a data word."""

    def __init__(self, dut):
        super().__init__(dut)
        self.trailers = []
        self.parks = []
        self.short_parks = 0
        self.late_releases = 0
        self.releases = 0
        self.burst_ends = []
        self.valid_outside = 0

    async def run(self):
        dut = self.dut
        self.running = True
        sending, closed, left_active, trailer = False, 0, False, []
        while self.running:
            await RisingEdge(dut.clk)
            await ReadOnly()
            now = bool(u(dut.send_now))
            if now and not sending:
                self.releases += 1
                self.late_releases += not u(dut.send_data)
                if self.releases > 1:
                    self.parks.append(closed)
                    self.short_parks += not left_active
            if now and not u(dut.send_data):
                trailer.append(u(dut.tx_words) & 0xFFFF)
            if not now and sending:
                self.burst_ends.append(len(self.sent[0]))
                self.trailers.append(trailer)
                trailer, closed, left_active = [], 0, False
            if not now:
                closed += 1
                left_active |= mode_of(dut) != ACTIVE
            sending = now
            self.valid_outside += u(dut.data_valid) and mode_of(dut) != ACTIVE
            self.take_words()


def check_parks(record, monitor, plan, prefix):
    """Every trailer a MARK and three idle words, every park PARK_MIN cycles at least, each request
    back in a trailer or park reopening the gates without IDLE, and data first after every release."""
    wrong = [(n, [f"{w:04x}" for w in t]) for n, t in enumerate(monitor.trailers) if t != TRAILER]
    record.check(f"{prefix}trailers", monitor.trailers and not wrong,
                 f"{len(monitor.trailers)} trailers, wrong ones: {wrong[:4]}")
    record.check(f"{prefix}park_minimum", monitor.parks and min(monitor.parks) >= PARK_MIN,
                 f"{len(monitor.parks)} parks of {min(monitor.parks, default=0)} to "
                 f"{max(monitor.parks, default=0)} cycles")
    backs = sum(kind == "back" for _, (kind, _) in plan[:-1])
    record.check(f"{prefix}reopened_without_idle", monitor.short_parks == backs,
                 f"{monitor.short_parks} parks stayed in ACTIVE against {backs} requests back in a "
                 "trailer or park")
    record.check(f"{prefix}data_valid_only_in_active", not monitor.valid_outside,
                 f"data_valid high in {monitor.valid_outside} cycles outside ACTIVE")
    record.check(f"{prefix}data_first_after_release", monitor.releases == len(plan) and not monitor.late_releases,
                 f"{monitor.late_releases} of {monitor.releases} releases began with a word that is not data "
                 f"({len(plan)} bursts)")


def check_words(record, name, sent, received):
    """Each lane's received words are exactly its sent words, in order."""
    wrong = []
    for lane in range(LANES):
        if received[lane] != sent[lane]:
            first = next((n for n, (a, b) in enumerate(zip(sent[lane], received[lane])) if a != b),
                         min(len(sent[lane]), len(received[lane])))
            wrong.append((lane, len(sent[lane]), len(received[lane]), first))
    count = sum(len(words) for words in sent)
    record.check(name, count and not wrong,
                 f"{count} words; lanes otherwise (lane, sent, received, first difference): {wrong}")


async def offer_payload(dut, words, accepted, running):
    """Offer each lane's words in turn; a word goes in each cycle where tx_accept is high."""
    index = 0
    while running():
        await FallingEdge(dut.clk)
        dut.tx_payload.value = sum(int(words[lane, index]) << (16 * lane) for lane in range(LANES))
        if u(dut.tx_accept):
            for lane in range(LANES):
                accepted[lane].append(int(words[lane, index]))
            index += 1


@cocotb.test()
async def case_bursts_across_parks(dut):
    """PRBS7 bursts, then payload bursts, of 1 to 40 words across parks of many lengths, with
    requests back in the trailer and in the park, on lanes whose park figures cover every lookahead,
    held count, byte phase and the loss."""
    plant = LanePlant(CORNER, seed=1111)
    plant.set_park(*zip(*PARK_TABLE))
    record = await start_case(dut, "case_bursts_across_parks", plant)
    _, dcc, lanes = await train(dut, record)
    check_trained(record, plant, lanes, dcc)
    await reg_write(dut, HOLD_LIMIT, 400)
    await reg_write(dut, REFRESH_LIMIT, 60)

    # PRBS7 with the error counters armed
    await reg_write(dut, COMMAND, 1)
    await reg_write(dut, CONTROL, TRAINING | PRBS_PAYLOAD | CHECK_ENABLE)
    plan = park_plan(11)
    monitor = ParkMonitor(dut)
    cocotb.start_soon(monitor.run())
    await run_plan(dut, plan)
    monitor.running = False
    lanes = await read_lanes(dut)
    check_checkers(record, lanes, "prbs_")
    check_words(record, "prbs_words_in_order", monitor.sent, monitor.received)
    check_parks(record, monitor, plan, "prbs_")

    # payload with MARK, idle and alignment words among it, the flag count off
    await reg_write(dut, CONTROL, TRAINING)
    plan = park_plan(12)
    rng = np.random.default_rng(13)
    words = rng.integers(0, 1 << 16, (LANES, 4000))
    kinds = rng.random((LANES, 4000))
    words[kinds < 0.35] = MARK_WORD
    words[(kinds >= 0.35) & (kinds < 0.45)] = IDLE_WORD
    words[(kinds >= 0.45) & (kinds < 0.5)] = ALIGN_WORD
    accepted = [[] for _ in range(LANES)]
    monitor = ParkMonitor(dut)
    cocotb.start_soon(monitor.run())
    cocotb.start_soon(offer_payload(dut, words, accepted, lambda: monitor.running))
    await run_plan(dut, plan)
    monitor.running = False
    check_words(record, "payload_sent_as_accepted", accepted, monitor.sent)
    check_words(record, "payload_received_once_in_order", accepted, monitor.received)
    ending = sum(monitor.sent[lane][end - 1] == MARK_WORD for lane in range(LANES) for end in monitor.burst_ends if end)
    marks = sum(words.count(MARK_WORD) for words in monitor.sent)
    record.check("payload_marks_sent", ending > 0, f"{marks} payload words were MARKs, {ending} of them the last "
                 "word of a burst")
    check_parks(record, monitor, plan, "payload_")

    record.check("gearbox_byte_order", number(dut.gearbox_bytes) > 0 and number(dut.gearbox_wrong) == 0,
                 f"{number(dut.gearbox_wrong)} of {number(dut.gearbox_bytes)} bytes through the gates "
                 "out of [previous high byte, low byte] order")
    check_no_early_release(record, dut)
    await check_no_overflow(dut, record, await read_lanes(dut))
    check_clock_receiver(record, dut, (SETTLE, CAL, TRAIN, IDLE, ACTIVE, REFRESH))
    record.finish()
