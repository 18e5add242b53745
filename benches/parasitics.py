#!/usr/bin/env python3
"""Capacitance on every net of the netlists and decks at one wire setting, split into its wire part.

python3 benches/parasitics.py --table writes the nominal table that tests/cases/capacitor_nodes_tt.txt holds.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import passives  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
BLOCK_DECKS = sorted((ROOT / "benches" / "blocks").glob("*.sp"))

# Route estimates and wire are named so, and each must follow the wire
PARASITIC_NAME = re.compile(r"(?i)^c(w|rt)_")


def deck_params(text, scope):
    """Top-level .param lines of a deck, evaluated in order over the given scope."""
    scope = dict(scope)
    for line in spice.cards(text):
        words = line.split()
        if words[0].lower() != ".param":
            continue
        for word in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
            name, text_value = word
            try:
                scope[name.lower()] = passives.value(text_value, scope)
            except ValueError:
                # a parameter that only a sweep or the simulator resolves is left out of the scope
                continue
    return scope


def node_table(text, wire):
    """{(place, node): (total, wire part)} in farads, for every capacitor card of the deck text.

    Subcircuit cards are taken once each, at the subcircuit's default parameters, with place set to
    the subcircuit's name; the deck's own cards have place 'top'.
    """
    scope = {"cscale": 1.0, "rscale": 1.0, "vdd": spice.CORNERS["tt"]["vdd"],
             "wire": spice.number(wire), "route": spice.route_factor(wire)}
    scope = deck_params(text, scope)
    bodies = passives.subcircuits([text])
    cards = [("top", line) for line in top_cards(text)]
    for name, body in bodies.items():
        local = dict(scope)
        for parameter_name, text_value in body["defaults"].items():
            local[parameter_name] = passives.value(text_value, local)
        cards += [(name, line, local) for line in body["lines"]]
    table = {}
    for card in cards:
        place, line = card[0], card[1]
        local = card[2] if len(card) > 2 else scope
        words = line.split()
        if words[0][0].lower() != "c" or words[0].lower().startswith(".") or len(words) < 4:
            continue
        farads = passives.value(words[3], local)
        wired = farads - passives.value(words[3], {**local, "wire": 0.0, "route": 0.0})
        if PARASITIC_NAME.match(words[0]) and abs(wired - farads) > 1e-6 * abs(farads):
            raise ValueError(f"{place}: {words[0]} is named as wire or a route estimate but is {words[3]}")
        for node in words[1:3]:
            if node.lower() in ("0", "vss", "gnd"):
                continue
            total, part = table.get((place, node.lower()), (0.0, 0.0))
            table[(place, node.lower())] = (total + farads, part + wired)
    return table


def top_cards(text):
    """The deck's own element cards, outside every subcircuit and control block."""
    cards, depth, control = [], 0, False
    for line in spice.cards(text):
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and not word.startswith("."):
            cards.append(line)
    return cards


def lane_text(wire, channel="long"):
    """The lane deck as the lane bench writes it at tt, with the codes of its last sign-off."""
    import lane
    from plant_figures import code_levels

    plan = lane.run_plans(1, lane.CHANNELS[channel]["flight"], 254, 1e-6, lane.Plan(0).settle)[0]
    stream = lane.Stream(0x7F, int(plan.times["end"] / lane.UI) + 64, plan.shift)
    codes = code_levels(trim_even=64, trim_odd=64, dcc=7, skew=14, duty=16)
    body = lane.lane_deck(plan, channel, codes, spice.CORNERS["tt"]["vdd"], stream, lane.SAVED)
    return spice.deck(body, "tt", wire=wire, title="lane")


def deck_texts(wire):
    """(name, deck text) of every block deck and of the lane, at tt."""
    texts = [(path.stem, spice.deck(path.read_text(), "tt", wire, title=path.stem)) for path in BLOCK_DECKS]
    return texts + [("lane", lane_text(wire))]


def table_lines(wire="0.15f"):
    lines = []
    for name, text in deck_texts(wire):
        for (place, node), (total, part) in sorted(node_table(text, wire).items()):
            if name != "lane" and place != "top":
                continue
            lines.append(f"{name} {place} {node} {1e15 * total:.6g} {1e15 * part:.6g}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", action="store_true", help="print the nominal table of every deck at tt")
    parser.add_argument("--wire", default="0.15f")
    args = parser.parse_args()
    if not args.table:
        parser.error("nothing asked: give --table")
    print("# Capacitance on each net at tt, 0.15 fF wire: deck, subcircuit or top, net, total fF, wire fF.")
    print("# Generated by python3 benches/parasitics.py --table; the lane rows hold every subcircuit once.")
    for line in table_lines(args.wire):
        print(line)


if __name__ == "__main__":
    main()
