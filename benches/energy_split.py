#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# energy_split.py: energy per decision of each block
# ----------------------------------------------------------------------------
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import shutcal_meas as meas  # noqa: E402

TOP = os.path.join(ROOT, "cells", "shutcal.spice")
DECK = os.path.join(HERE, "energy.sp")

# blocks of the top and, where the core is its schematic, of the core
TOP_BLOCKS = {"xsw": "switches", "xck": "clock_driver", "xco": "core", "xsr": "sr_latch"}
CORE_BLOCKS = {"xin": "input_stage", "xtr": "trim", "xla": "latch_stage"}

# the blocks' sum against the IP's supply
SUM_TOLERANCE = 1e-3


def subckt_span(lines, name):
    """(first, last) line index of .subckt name .. .ends."""
    first = None
    for i, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if first is not None:
                raise meas.MeasureError(f"two .subckt {name}")
            first = i
        elif first is not None and words[0].lower() == ".ends" and i > first:
            return first, i
    raise meas.MeasureError(f"no .subckt {name} .. .ends")


def with_ammeters(text, name, blocks, prefix):
    """text with each listed instance of .subckt name fed through a 0 V source.

    The instance's vdd node becomes vdd_<instance>, and v<prefix>_<instance>
    joins it to vdd: its current runs from vdd into the block.
    """
    lines = text.split("\n")
    first, last = subckt_span(lines, name)
    found, out = set(), lines[:first + 1]
    for line in lines[first + 1:last]:
        words = line.split()
        if words and words[0] in blocks:
            inst = words[0]
            if inst in found:
                raise meas.MeasureError(f"{name}: two instances {inst}")
            nodes = [f"vdd_{inst}" if w == "vdd" else w for w in words[1:]]
            if nodes == words[1:]:
                raise meas.MeasureError(f"{name}: {inst} has no vdd node")
            out.append(" ".join([inst] + nodes))
            out.append(f"v{prefix}_{inst} vdd vdd_{inst} 0")
            found.add(inst)
        else:
            out.append(line)
    missing = set(blocks) - found
    if missing:
        raise meas.MeasureError(f"{name}: no instance {', '.join(sorted(missing))}")
    return "\n".join(out + lines[last:])


def ammeter_vectors(core_split):
    """Saved current vectors: the IP's supply, then one a block."""
    names = ["i(v_vdd)"] + [f"i(v.x_dut.ve_{i})" for i in TOP_BLOCKS]
    if core_split:
        names += [f"i(v.x_dut.xco.vc_{i})" for i in CORE_BLOCKS]
    return names


def split_deck(header, netlist_path, core_split):
    """The energy deck with the top's blocks, and the core's if split, metered."""
    with open(DECK) as f:
        body = f.read().split("\n", 1)[1].replace("$ROOT", ROOT)
    with open(TOP) as f:
        top = with_ammeters(f.read(), "shutcal", TOP_BLOCKS, "e")
    include_top = f".include {ROOT}/cells/shutcal.spice"
    if include_top not in body:
        raise meas.MeasureError(f"{DECK}: no '{include_top}'")
    body = body.replace(include_top, top)
    currents = " ".join(ammeter_vectors(core_split))
    for old in (".save v(clk) v(q) i(v_vdd)", "set bis_keep = ( v(clk) v(q) i(v_vdd) )",
                "wrdata energy v(clk) v(q) i(v_vdd)"):
        if old not in body:
            raise meas.MeasureError(f"{DECK}: no '{old}'")
        body = body.replace(old, old.replace("i(v_vdd)", currents))
    return f"shutcal energy split\n.include {header}\n.include {netlist_path}\n{body}"


def block_energies(wave, vdd, t0, t1, count, core_split):
    """{block: fJ per decision} and the IP's total from its supply."""
    total = -vdd * meas.integral(wave["time"], wave["i(v_vdd)"], t0, t1) / count * 1e15
    out = {}
    for inst, block in TOP_BLOCKS.items():
        out[block] = vdd * meas.integral(wave["time"], wave[f"i(v.x_dut.ve_{inst})"], t0, t1) / count * 1e15
    if core_split:
        for inst, block in CORE_BLOCKS.items():
            out[block] = vdd * meas.integral(wave["time"], wave[f"i(v.x_dut.xco.vc_{inst})"],
                                             t0, t1) / count * 1e15
    return out, total


def figures(d, core_split):
    plan = meas.read_plan(os.path.join(d, "plan.txt"))
    vdd = meas.plan_value(plan, "vdd")
    tper, tclk0 = meas.plan_value(plan, "tper"), meas.plan_value(plan, "tclk0")
    first, count = int(meas.plan_value(plan, "first")), int(meas.plan_value(plan, "count"))
    trip = plan.get("trip")
    if not trip or len(trip) != 2 or trip[1] != 1:
        raise meas.MeasureError("no trip point inside the bisection bracket")
    wave = meas.read_wave(os.path.join(d, "energy"),
                          ["time", "v(clk)", "v(q)"] + ammeter_vectors(core_split))
    for k in range(first, first + count):
        q = meas.value_at(wave, "v(q)", tclk0 + (k + 1) * tper - 0.1e-9)
        if not (q > 0.9 * vdd if k % 2 else q < 0.1 * vdd):
            raise meas.MeasureError(f"decision {k} did not alternate")
    t0, t1 = tclk0 + first * tper, tclk0 + (first + count) * tper
    blocks, total = block_energies(wave, vdd, t0, t1, count, core_split)
    top_sum = sum(blocks[b] for b in TOP_BLOCKS.values())
    if abs(top_sum - total) > SUM_TOLERANCE * abs(total):
        raise meas.MeasureError(f"the blocks add to {top_sum:.2f} fJ, the supply gives {total:.2f}")
    if core_split:
        core_sum = sum(blocks[b] for b in CORE_BLOCKS.values())
        if abs(core_sum - blocks["core"]) > SUM_TOLERANCE * abs(blocks["core"]):
            raise meas.MeasureError(f"the core's parts add to {core_sum:.2f} fJ, its supply "
                                    f"gives {blocks['core']:.2f}")
    lines = [f"trip_mv = {trip[0] * 1e3:.4f}"]
    lines += [f"energy_{b}_fj = {round(e, 2) + 0.0:.2f}" for b, e in blocks.items()]
    return lines + [f"energy_fj = {total:.2f}"]


def main():
    header, netlist, d = (os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and d):
        raise SystemExit("energy_split: run it through signoff")
    with open(netlist) as f:
        cells = f.read()

    # the core's parts are metered where the core is its schematic
    try:
        subckt_span(cells.split("\n"), "shutcal_core")
    except meas.MeasureError as e:
        raise SystemExit(f"energy_split: {e}")
    core_split = re.search(r"^\s*xin\s", cells, re.M) is not None
    if core_split:
        cells = with_ammeters(cells, "shutcal_core", CORE_BLOCKS, "c")
    metered = os.path.join(d, "cells_metered.spice")
    with open(metered, "w") as f:
        f.write(cells)

    try:
        meas.run_ngspice(split_deck(header, metered, core_split), d, "split", "energy_split")
        lines = figures(d, core_split)
    except meas.MeasureError as e:
        raise SystemExit(f"energy_split: {e}")
    if not core_split:
        print("note: the core is its extraction; its parts are not metered")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
