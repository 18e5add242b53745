"""Lane plant for the logic bench: slicer offsets, deskew delays, duty errors and park figures per lane."""

import math

import numpy as np

# One dict per corner. Trim and clock-path figures are the block decks' (README block table):
# trim range and the cml2cmos and clk_buf trim spans per corner, deskew step from the clock path
# delay at codes 0 and 63. The offset sigma is the architecture's 26 mV at the slicer input, and
# the noise is the 1.5 mV rms the eye row assumes.
CORNERS = {
    "tt": {
        "trim_range_mv": 140.0,
        "offset_sigma_mv": 26.0,
        "slicer_noise_mv": 1.5,
        "ui_ps": 62.5,
        "skew_step_ps": (292.0 - 171.0) / 63,
        "eye_half_width_ps": 16.0,
        "jitter_ps": 1.0,
        "dcc_step_ps": 2.3,
        "group_duty_sigma_ps": 4.2,
        "dcl_step_ps": (18.1 + 17.6) / 31,
        "lane_duty_sigma_ps": 5.0,
    },
    "ss": {
        "trim_range_mv": 123.0,
        "offset_sigma_mv": 26.0,
        "slicer_noise_mv": 1.5,
        "ui_ps": 62.5,
        "skew_step_ps": (417.0 - 237.0) / 63,
        "eye_half_width_ps": 14.0,
        "jitter_ps": 1.0,
        "dcc_step_ps": 2.6,
        "group_duty_sigma_ps": 4.2,
        "dcl_step_ps": (29.6 + 26.2) / 31,
        "lane_duty_sigma_ps": 7.0,
    },
    "ff": {
        "trim_range_mv": 163.0,
        "offset_sigma_mv": 26.0,
        "slicer_noise_mv": 1.5,
        "ui_ps": 62.5,
        "skew_step_ps": (216.0 - 133.0) / 63,
        "eye_half_width_ps": 17.0,
        "jitter_ps": 1.0,
        "dcc_step_ps": 2.1,
        "group_duty_sigma_ps": 4.2,
        "dcl_step_ps": (11.4 + 11.0) / 31,
        "lane_duty_sigma_ps": 4.0,
    },
}

LANES = 16

# Park figures of each lane. The receive clock path lags the data by 2.5 to 5.3 UI, and the logic
# must take any lag from 0 to 8 bits. The tree holds 6 bits through a park, or 4 when the gate flop
# releases ck8 one period late, and the deserialiser's bytes start 0, 2, 4 or 6 decisions into a
# ck2 cycle.
LOOKAHEAD_MAX = 8
HELD_BITS = (4, 6)
BYTE_PHASES = (0, 2, 4, 6)
PARK_KEYS = ("lookahead", "held_bits", "byte_phase", "park_loss")

# keys of a figures dict for LanePlant.from_figures (the PARK_KEYS are optional)
FIGURE_KEYS = ("corner", "ui_ps", "trim_range_mv", "slicer_noise_mv", "jitter_ps", "eye_half_width_ps",
               "dcc_step_ps", "dcl_step_ps", "lanes")
LANE_KEYS = ("offset_even_mv", "offset_odd_mv", "skew_codes", "skew_ps", "spacing_ps")
SKEW_CODES = 64

# optional per lane, all or none: each slicer's threshold at the slicer input (mV) against trim word
TABLE_KEYS = ("trim_words", "threshold_even_mv", "threshold_odd_mv")
TRIM_WORDS = 128


def trim_mv(code, trim_range_mv):
    """Trim at the slicer input for a sign-and-magnitude code (bit 6 set is negative)."""
    magnitude = code & 0x3F
    sign = -1.0 if code & 0x40 else 1.0
    return sign * (magnitude + 0.5) * trim_range_mv / 63.5


def trim_code(level_mv, trim_range_mv):
    """The code whose trim lies nearest level_mv, clamped to the range."""
    steps = int(round(level_mv * 63.5 / trim_range_mv - 0.5))
    steps = max(-64, min(63, steps))
    return steps if steps >= 0 else 0x40 | (-steps - 1)


def ladder_word(code):
    """Ladder word of a sign-and-magnitude trim code, rising with the trim: +m is 64 + m, -m is 63 - m."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < TRIM_WORDS:
        raise ValueError(f"trim code {code!r} is outside 0 to {TRIM_WORDS - 1}")
    magnitude = int(code) & 0x3F
    return TRIM_WORDS // 2 - 1 - magnitude if code & 0x40 else TRIM_WORDS // 2 + magnitude


def wrap(phase_ps, ui_ps):
    """Distance from the nearest bit centre, in [-UI/2, UI/2)."""
    return (phase_ps + ui_ps / 2) % ui_ps - ui_ps / 2


def finite(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be above zero: {value!r}")
    return float(value)


def skew_table(lane, figures):
    """Deskew codes and even phases of one lane, checked to cover codes 0 to 63 and never to fall."""
    codes, phases = figures["skew_codes"], figures["skew_ps"]
    if not isinstance(codes, list) or not isinstance(phases, list) or len(codes) != len(phases) or len(codes) < 2:
        raise ValueError(f"lane {lane}: skew_codes and skew_ps must be lists of one length, two at least")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int):
            raise ValueError(f"lane {lane}: skew code {code!r} is not an integer")
    if codes[0] != 0 or codes[-1] != SKEW_CODES - 1 or any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError(f"lane {lane}: skew codes {codes} must rise from 0 to {SKEW_CODES - 1}")
    phases = [finite(value, f"lane {lane} skew_ps") for value in phases]
    if any(b < a for a, b in zip(phases, phases[1:])):
        raise ValueError(f"lane {lane}: skew_ps {phases} falls with code")
    return np.array(codes, float), np.array(phases)


def threshold_table(lane, figures):
    """Trim words and both slicers' thresholds of one lane, or None where the lane has no table.

    The words must cover 0 to 127 and the thresholds must rise with them, because trim raises
    the threshold and the calibration engine searches on that.
    """
    given = [key for key in TABLE_KEYS if key in figures]
    if not given:
        return None
    if len(given) != len(TABLE_KEYS):
        raise ValueError(f"lane {lane}: a threshold table needs all of {', '.join(TABLE_KEYS)}")
    words = figures["trim_words"]
    if not isinstance(words, list) or len(words) < 2:
        raise ValueError(f"lane {lane}: trim_words must be a list of two words at least")
    for word in words:
        if isinstance(word, bool) or not isinstance(word, int):
            raise ValueError(f"lane {lane}: trim word {word!r} is not an integer")
    if words[0] != 0 or words[-1] != TRIM_WORDS - 1 or any(b <= a for a, b in zip(words, words[1:])):
        raise ValueError(f"lane {lane}: trim words {words} must rise from 0 to {TRIM_WORDS - 1}")
    table = [np.array(words, float)]
    for key in TABLE_KEYS[1:]:
        values = figures[key]
        if not isinstance(values, list) or len(values) != len(words):
            raise ValueError(f"lane {lane}: {key} must hold one threshold a trim word")
        values = [finite(value, f"lane {lane} {key}") for value in values]
        if any(b <= a for a, b in zip(values, values[1:])):
            raise ValueError(f"lane {lane}: {key} {values} does not rise with the trim word")
        table.append(np.array(values))
    return tuple(table)


class LanePlant:
    """Sixteen lanes drawn from one seed, with optional faults per lane."""

    # set only on a plant built from figures
    skew_tables = None
    threshold_tables = None

    def __init__(self, corner="tt", seed=1):
        self.corner = corner
        self.p = dict(CORNERS[corner])
        rng = np.random.default_rng(seed)
        p = self.p
        self.offset_even = rng.normal(0.0, p["offset_sigma_mv"], LANES)
        self.offset_odd = rng.normal(0.0, p["offset_sigma_mv"], LANES)
        self.skew_ps = rng.uniform(0.0, p["ui_ps"], LANES)
        self.lane_duty_ps = rng.normal(0.0, p["lane_duty_sigma_ps"], LANES)
        self.group_duty_ps = float(rng.normal(0.0, p["group_duty_sigma_ps"]))
        self.lookahead = rng.integers(0, LOOKAHEAD_MAX + 1, LANES)
        self.held_bits = np.full(LANES, HELD_BITS[-1])
        self.byte_phase = rng.choice(BYTE_PHASES, LANES)
        self.park_loss = rng.random(LANES) < 0.5
        self.random_decisions = np.zeros(LANES, bool)
        self.no_eye = np.zeros(LANES, bool)

    @classmethod
    def from_figures(cls, figures):
        """A plant from figures measured at one corner, with no random draw and no fault."""
        if not isinstance(figures, dict):
            raise ValueError("the figures are not a dict")
        missing = [key for key in FIGURE_KEYS if key not in figures]
        if missing:
            raise ValueError(f"the figures lack {', '.join(missing)}")
        if not isinstance(figures["corner"], str):
            raise ValueError(f"corner {figures['corner']!r} is not a name")
        lanes = figures["lanes"]
        if not isinstance(lanes, list) or len(lanes) != LANES:
            raise ValueError(f"the figures need exactly {LANES} lanes")

        plant = cls.__new__(cls)
        plant.corner = figures["corner"]
        plant.p = {key: finite(figures[key], key, positive=True) for key in FIGURE_KEYS[1:-1]}
        for lane, entry in enumerate(lanes):
            if not isinstance(entry, dict):
                raise ValueError(f"lane {lane} is not a dict")
            missing = [key for key in LANE_KEYS if key not in entry]
            if missing:
                raise ValueError(f"lane {lane} lacks {', '.join(missing)}")
        plant.offset_even = np.array([finite(e["offset_even_mv"], f"lane {n} offset_even_mv")
                                      for n, e in enumerate(lanes)])
        plant.offset_odd = np.array([finite(e["offset_odd_mv"], f"lane {n} offset_odd_mv")
                                     for n, e in enumerate(lanes)])
        plant.spacing_ps = np.array([finite(e["spacing_ps"], f"lane {n} spacing_ps") for n, e in enumerate(lanes)])
        plant.skew_tables = [skew_table(n, e) for n, e in enumerate(lanes)]
        plant.threshold_tables = [threshold_table(n, e) for n, e in enumerate(lanes)]

        park = {key: figures.get(key, [default] * LANES) for key, default in
                zip(PARK_KEYS, (0, HELD_BITS[-1], BYTE_PHASES[0], False))}
        allowed = (range(LOOKAHEAD_MAX + 1), HELD_BITS, BYTE_PHASES, (False, True))
        for (key, values), choices in zip(park.items(), allowed):
            kind = bool if key == "park_loss" else int
            if not isinstance(values, list) or len(values) != LANES or \
                    any(type(v) is not kind or v not in choices for v in values):
                raise ValueError(f"{key} must be {LANES} values from {list(choices)}")
        plant.set_park(**park)
        plant.random_decisions = np.zeros(LANES, bool)
        plant.no_eye = np.zeros(LANES, bool)
        return plant

    def set_park(self, lookahead, held_bits, byte_phase, park_loss):
        """Park figures of every lane, one value a lane in each list."""
        self.lookahead = np.array(lookahead, int)
        self.held_bits = np.array(held_bits, int)
        self.byte_phase = np.array(byte_phase, int)
        self.park_loss = np.array(park_loss, bool)

    def park_vectors(self):
        """The harness's lookahead, held_bits, byte_phase and park_loss vectors."""
        def pack(values, width):
            return sum(int(v) << (width * lane) for lane, v in enumerate(values))
        return {"lookahead": pack(self.lookahead, 4), "held_bits": pack(self.held_bits, 4),
                "byte_phase": pack(self.byte_phase, 3), "park_loss": pack(self.park_loss, 1)}

    # calibration
    def residual_mv(self, lane, even_code, odd_code):
        """Each slicer's offset less its trim, the negative of its threshold at the slicer input."""
        table = self.threshold_tables[lane] if self.threshold_tables is not None else None
        if table is not None:
            words, even, odd = table
            return (-float(np.interp(ladder_word(even_code), words, even)),
                    -float(np.interp(ladder_word(odd_code), words, odd)))
        p = self.p
        return (self.offset_even[lane] - trim_mv(even_code, p["trim_range_mv"]),
                self.offset_odd[lane] - trim_mv(odd_code, p["trim_range_mv"]))

    def p_one(self, lane, even_code, odd_code):
        """Probability that each slicer decides one with zero input."""
        if self.random_decisions[lane]:
            return 0.5, 0.5
        noise = self.p["slicer_noise_mv"] * math.sqrt(2)
        return tuple(0.5 * math.erfc(-margin / noise) for margin in self.residual_mv(lane, even_code, odd_code))

    # timing
    def phase_errors(self, lane, skew_code, duty_code, dcc_code):
        """Even and odd sampling instants against the nearest bit centre, in ps."""
        p = self.p
        if self.skew_tables is not None:
            codes, phases = self.skew_tables[lane]
            even = float(np.interp(skew_code, codes, phases))
            odd = (even + self.spacing_ps[lane] + (dcc_code - 8) * p["dcc_step_ps"]
                   + (duty_code - 16) * p["dcl_step_ps"])
            return wrap(even, p["ui_ps"]), wrap(odd, p["ui_ps"])
        even = self.skew_ps[lane] + skew_code * p["skew_step_ps"]
        odd = (even + p["ui_ps"] + self.group_duty_ps + (dcc_code - 7.5) * p["dcc_step_ps"]
               + self.lane_duty_ps[lane] + (duty_code - 16) * p["dcl_step_ps"])
        return wrap(even, p["ui_ps"]), wrap(odd, p["ui_ps"])

    def p_error(self, lane, skew_code, duty_code, dcc_code):
        """Probability of a wrong bit at each slicer."""
        p = self.p
        if self.no_eye[lane]:
            return 0.5, 0.5
        result = []
        for error in self.phase_errors(lane, skew_code, duty_code, dcc_code):
            margin = p["eye_half_width_ps"] - abs(error)
            result.append(min(0.5, 0.5 * math.erfc(margin / (p["jitter_ps"] * math.sqrt(2)))))
        return tuple(result)

    def best_dcc(self):
        """dcc that centres the odd samples on average over the lanes, with dcl at mid-code."""
        p = self.p
        if self.skew_tables is not None:
            spacing = np.mean([wrap(s, p["ui_ps"]) for s in self.spacing_ps])
            return 8 - float(spacing) / p["dcc_step_ps"]
        ideal = -(self.group_duty_ps + float(np.mean(self.lane_duty_ps))) / p["dcc_step_ps"] + 7.5
        return ideal


def draw_bits(rng, probabilities, clock_rx_en):
    """Bits drawn with probabilities (one row a lane, sixteen bits each) and packed sixteen a lane
    as the harness takes them, or None while the clock receiver is off.

    The slicers are clocked only through the group's clock receiver, so with clock_rx_en low they
    give no decisions and nothing is drawn.
    """
    probabilities = np.asarray(probabilities, float)
    if probabilities.shape != (LANES, 16) or not np.all((probabilities >= 0) & (probabilities <= 1)):
        raise ValueError(f"probabilities must be {LANES} rows of 16 values from 0 to 1")
    if not clock_rx_en:
        return None
    drawn = rng.random((LANES, 16)) < probabilities
    value = 0
    for lane in range(LANES):
        value |= int(np.packbits(drawn[lane], bitorder="little").view("<u2")[0]) << (16 * lane)
    return value


def unpack_codes(value):
    """Split the harness's codes vector {dcc, dcl, sk, to, te} into per-lane lists."""
    def field(offset, width):
        return [(value >> (offset + width * lane)) & ((1 << width) - 1) for lane in range(LANES)]
    te = field(0, 7)
    to = field(112, 7)
    sk = field(224, 6)
    dcl = field(320, 5)
    dcc = (value >> 400) & 0xF
    return te, to, sk, dcl, dcc


