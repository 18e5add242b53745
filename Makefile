# gated-burst-lane
PYTHON ?= .venv/bin/python
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all venv test lane lane-short lane-step channel signoff clean logic blocks slicer clock-park \
	duty-seeds guard-seeds guard-hold tx-skew crossed-corners wire-doubling \
	lane-refresh-wake

all: test lane

venv: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

lane: venv
	$(PYTHON) benches/lane.py --channel long --corner $(CORNER)

lane-short: venv
	$(PYTHON) benches/lane.py --channel short --corner $(CORNER) --first-bits 0

logic: venv
	$(PYTHON) benches/logic.py

blocks: venv
	$(PYTHON) benches/blocks.py --corner $(CORNER)

slicer: venv
	$(PYTHON) benches/slicer.py --corner $(CORNER)

channel: venv
	$(PYTHON) channel/stripline.py --plot

signoff: venv
	signoff run signoff/lane.toml -j $(JOBS)

clean:
	rm -rf build

# A burst request in the last cycle of a 2 us refresh, after 0.5 us parked: the clock pads come out
# of the longest refresh park into the wake
lane-refresh-wake: venv
	$(PYTHON) benches/lane.py --channel long --corner $(CORNER) --idle 2.5e-6 --refresh 2e-6 --refresh-hold 0 \
		--out build/lane/refresh_wake.$(CORNER)

lane-step: venv
	$(PYTHON) benches/lane.py --channel long --corner $(CORNER) --step-check --out build/lane/step.$(CORNER)

clock-park: venv
	$(PYTHON) model/clock_park.py

duty-seeds: venv
	$(PYTHON) benches/duty_seeds.py --corner $(CORNER)

guard-seeds: venv
	$(PYTHON) benches/guard_seeds.py --corner $(CORNER)

# Forwarded clock against the data at the transmit pads, about 2 CPU minutes a corner
tx-skew: venv
	$(PYTHON) benches/tx_skew.py --corner $(CORNER)

# The whole default hold at the leakiest end of the range, about 5 CPU minutes
guard-hold: venv
	$(PYTHON) benches/guard_seeds.py --case ff_hot --idle default --max-step 20n --workers 4

crossed-corners: venv
	$(PYTHON) benches/crossed_corners.py --jobs 2

# Every block deck at 1x and 2x wire and the lane, slicer and blocks benches at 2x, at tt, ss and ff,
# beside the 1x figures of a sign-off folder of the same commit (SIGNOFF_DIR); about 9 CPU hours
SIGNOFF_DIR ?= build/signoff/lane
wire-doubling: venv
	$(PYTHON) benches/wire_doubling.py --base $(SIGNOFF_DIR) --resume
