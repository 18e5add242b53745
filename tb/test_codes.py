"""CAL and TRAIN of the group on a plant built from measured figures, for the lane and slicer benches."""

import json
import os
from pathlib import Path

import cocotb

from plant import LANES, LanePlant
from test_lane_group import RESULTS, mode_of, start_case, train

FIELDS = ("state", "cause", "te", "to", "sk", "dcl")


@cocotb.test()
async def case_codes(dut):
    """Codes the engines find on the figures in PLANT_FIGURES, written to LOGIC_RESULTS/case_codes.json."""
    name = os.environ.get("PLANT_FIGURES")
    assert name, "PLANT_FIGURES names no figures file"
    plant = LanePlant.from_figures(json.loads(Path(name).read_text()))

    record = await start_case(dut, "case_codes", plant)
    status, dcc, lanes = await train(dut, record)
    reached = record.checks[-1]["passed"]
    assert len(lanes) == LANES

    # A lane in FAULT is a result here, not a failure, because the benches report it
    report = {
        "case": "case_codes",
        "corner": plant.corner,
        "reached_idle": reached,
        "mode": status & 7,
        "dcc": dcc,
        "dcc_frozen": bool(status >> 6 & 1),
        "lanes": [{field: lane[field] for field in FIELDS} for lane in lanes],
    }
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / "case_codes.json").write_text(json.dumps(report, indent=1))
    assert reached, f"the group never reached IDLE (mode {mode_of(dut)})"
