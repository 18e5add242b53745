"""Figures of the block decks, with the block table's limits, and how a deck's printed figures are judged."""

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Figure:
    row: str
    names: tuple
    unit: str = ""
    scale: float = 1.0
    low: float = None
    high: float = None
    worst: str = "max"
    corners: tuple = ("ss", "ff")

    def limit(self, corner):
        if corner not in self.corners or (self.low is None and self.high is None):
            return None
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}".strip()
        if self.high is not None:
            return f"at most {self.high:g} {self.unit}".strip()
        return f"at least {self.low:g} {self.unit}".strip()


PS, MV, MA = 1e12, 1e3, 1e3

FIGURES = {
    "tx_serializer": [
        Figure("Bit errors at q and qb, 80 bits each", ("q_bit_errors", "qb_bit_errors"), high=0),
        Figure("q and qb apart at the operating point", ("op_q_qb_diff_mv",), "mV", worst="min"),
        Figure("Largest q/qb crossing skew", ("q_qb_skew_max",), "ps", PS),
    ],
    "cml_driver_dip": [
        Figure("Tail current dip during transitions", ("dip_pct",), "%", high=10),
        Figure("Differential swing, peak to peak", ("swing_pp",), "mV", MV),
    ],
    "clk_park": [
        Figure("Pads parked, share of the running swing", ("park_ratio",), low=0.5, high=0.7),
        Figure("Park pair gate crossings after the main pair's, rising", ("gate_skew_rise_ps",), "ps"),
    ],
    "cm_loop_hold": [
        Figure("Tail gate error 1 ns after the fourth wake", ("wake4_tailg_error_1n",), "mV", MV, -2, 2),
    ],
    "preamp": [
        Figure("DC gain", ("gain_dc",)),
        Figure("Current", ("i_active",), "mA", MA),
        Figure("Bandwidth", ("bw_3db",), "GHz", 1e-9, low=12),
    ],
    "cml2cmos": [
        Figure("Delay, code 8", ("delay_146mv_code8",), "ps", PS),
        Figure("Park after enable (first forwarded edge 500 ps)", ("park_interval",), "ps", PS, high=500),
        Figure("Park end before the first forwarded edge", ("park_margin_to_first_edge",), "ps", PS, low=50,
               worst="min"),
        Figure("Park end after the parked level", ("park_end_after_parked_level",), "ps", PS, low=0, worst="min"),
        Figure("Edges before the first forwarded edge, +-45 mV offset",
               tuple(f"wake_{amp}_{side}_{clock}_edges" for amp in ("85mv", "146mv") for side in ("pos", "neg")
                     for clock in ("ck", "ckb")), high=0),
        Figure("Input offset covered by the duty trim, 146 mV clock",
               ("dcc_range_mv_pos_amp146", "dcc_range_mv_neg_amp146"), "mV", low=45, worst="min"),
        Figure("Duty trim codes losing the clock, 146 mV clock", ("codes_losing_clock_146mv",), high=0),
    ],
    "clk_path": [
        Figure("Delay D, deskew code 0 (plan 230 ps at ss)", ("delay_code0",), "ps", PS, high=230, corners=("ss",)),
        Figure("Delay D, deskew code 63", ("delay_code63",), "ps", PS),
        Figure("Sampling shift from the path's own start, first 16 edges, code 63", ("own_start_shift_code63",), "ps",
               PS, high=6),
        Figure("Sampling shift under the 35 mV ringing die dip, code 63", ("dip_shift_code63",), "ps", PS),
        Figure("Shift with the die supply 35 mV low, code 63, worse clock",
               ("shift_35mv_low_ck_e_code63", "shift_35mv_low_ck_o_code63"), "ps", PS, worst="abs"),
        Figure("Die supply move from the path's own start, sixteen lanes, code 63",
               ("supply_move_from_enable_code63",), "mV", MV),
    ],
    "clk_buf": [
        Figure("Duty trim at code 0 (plan -25 ps at ss)", ("trim_dcl0",), "ps", PS, high=-25, corners=("ss",)),
        Figure("Duty trim at code 31 (plan +25 ps at ss)", ("trim_dcl31",), "ps", PS, low=25, corners=("ss",)),
        Figure("Largest duty-trim step", ("trim_step_max",), "ps", PS, high=2),
    ],
    "deskew_line": [
        Figure("Range, codes 0 to 63", ("range_ps",), "ps"),
        Figure("Largest deskew step", ("max_step_ps",), "ps", high=4),
        Figure("Smallest deskew step", ("min_step_ps",), "ps", low=0, worst="min"),
        Figure("Duty runs losing an edge, 45% and 55% input, codes 0, 31, 32, 63", ("duty_runs_losing_edges",),
               high=0),
        Figure("Lowest output duty", ("duty_out_min",), "%", 100, worst="min"),
        Figure("Highest output duty", ("duty_out_max",), "%", 100),
    ],
    "strongarm": [
        Figure("Resolve time, about 0.8 mV overdrive", ("resolve_time",), "ps", PS),
    ],
    "trim_dac": [
        Figure("Trim range at the slicer input, code -63", ("offset_code_m63",), "mV", MV, high=-104),
        Figure("Trim range at the slicer input, code +63", ("offset_code_p63",), "mV", MV, low=104),
        Figure("Largest trim step", ("step_max",), "mV", MV, high=4),
    ],
    "dff_static": [
        Figure("Clock to q", ("tcq",), "ps", PS),
    ],
    "dff_tspc": [
        Figure("Clock to q", ("tcq",), "ps", PS),
    ],
    "dff_tspc_park": [
        Figure("Largest move of q through a 1 us park with the clock high", ("park_q_move_mv",), "mV", high=35,
               corners=("tt", "ss", "ff")),
        Figure("Flop current at the end of the park, larger of q high and q low", ("park_current_na",), "nA"),
    ],
    "rx_deser": [
        Figure("Bit errors, 168 bits", ("errors",), high=0),
        Figure("Shift clock to q", ("shift_tcq",), "ps", PS),
    ],
}


# Parsing and judging

def parse(text):
    """Figures printed as 'name = value'. A value that is not a number is kept as None, so it fails."""
    values = {}
    for line in text.splitlines():
        name, sign, value = line.partition("=")
        name = name.strip().lower()
        if not sign or not name.isidentifier():
            continue
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = None
    return values


def pick(values, worst):
    if worst == "min":
        return min(values)
    if worst == "abs":
        return max(values, key=abs)
    return max(values)


def judge(figure, values, corner):
    """(figure in its unit or None, verdict, note)."""
    found = []
    for name in figure.names:
        if name not in values:
            return None, "failed", f"{name} not printed"
        value = values[name]
        if value is None:
            return None, "failed", f"{name} not a number"
        if not math.isfinite(value):
            return None, "failed", f"{name} = {value}"
        found.append(value * figure.scale)
    value = pick(found, figure.worst)
    if figure.limit(corner) is None:
        return value, "reported", ""
    if figure.low is not None and value < figure.low:
        return value, "miss", ""
    if figure.high is not None and value > figure.high:
        return value, "miss", ""
    return value, "pass", ""
