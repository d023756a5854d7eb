#!/usr/bin/env python3
"""Retention and capture of em_detff_1 candidates in plain ngspice, from em_detff_1_candidate.spice."""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", "..", ".."))

# CANDIDATES
# Sizes in um; a candidate names only what differs from the study netlist of the plan.
CANDIDATES = {
    "study": {},
    "sleep_l018": {"lsp": 0.18, "lsn": 0.18},
    "sleep_l025": {"lsp": 0.25, "lsn": 0.25},
    "sleep_l050": {"lsp": 0.5, "lsn": 0.5},
    "header_l025": {"lsp": 0.25},
    "footer_l025": {"lsn": 0.25},
    "stage2_wide": {"wn3": 0.54, "wp2": 0.775},
    "sleep_l025_stage2_wide": {"lsp": 0.25, "lsn": 0.25, "wn3": 0.54, "wp2": 0.775},
    "stage2_l018": {"lst": 0.18},
    "xgate_sleep_l025": {"subckt": "em_detff_1_xgate", "lsp": 0.25, "lsn": 0.25},
    "inner_header_l025": {"subckt": "em_detff_1_inner_header", "lsp": 0.25, "lsn": 0.25},
    "inner_header": {"subckt": "em_detff_1_inner_header"},
    "xgate_l018": {"subckt": "em_detff_1_xgate", "lsp": 0.18, "lsn": 0.18},
    "xgate_header_l025": {"subckt": "em_detff_1_xgate", "lsp": 0.25},
    "xgate_l025_p2_wide": {"subckt": "em_detff_1_xgate", "lsp": 0.25, "lsn": 0.25, "wp2": 0.775},
    "xgate_l025_mux_wide": {"subckt": "em_detff_1_xgate", "lsp": 0.25, "lsn": 0.25, "wpm": 0.775, "wnm": 0.54},
    "xgate_l025_all_wide": {"subckt": "em_detff_1_xgate", "lsp": 0.25, "lsn": 0.25, "wp2": 0.775, "wn3": 0.54,
                            "wpm": 0.775, "wnm": 0.54},
    "chosen": {"subckt": "em_detff_1_xgate", "lsp": 0.25, "wp2": 0.775},
    "inner_chosen": {"subckt": "em_detff_1_inner_header", "lsp": 0.25, "wp2": 0.775},
    "extracted": {"netlist": "build/extracted/em_detff_1.spice"},
    "schematic": {"netlist": "cells/em_detff_1.cdl"},
}

# CORNERS
# name: (process, supply, temperature)
CORNERS = {
    "tt": ("tt", 1.80, 25),
    "ss": ("ss", 1.60, 100),
    "tt_hot": ("tt", 1.80, 100),
    "ff_hot": ("ff", 1.80, 100),
    "fs_hot": ("fs", 1.80, 100),
    "sf_hot": ("sf", 1.80, 100),
    "ff_hot_low": ("ff", 1.60, 100),
    "fs_hot_low": ("fs", 1.60, 100),
    "sf_hot_low": ("sf", 1.60, 100),
    "ff_hot_high": ("ff", 1.95, 100),
}

SAMPLES_NS = [50, 100, 200, 300, 400, 500, 600, 800, 1000, 1500, 2000, 3000, 5000, 10000, 20000, 50000,
              100000]


def header(corner, candidate):
    process, supply, temperature = CORNERS[corner]
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    netlist = CANDIDATES[candidate].get("netlist")
    included = os.path.join(ROOT, netlist) if netlist else os.path.join(HERE, "em_detff_1_candidate.spice")
    if not os.path.isfile(included):
        raise SystemExit(f"study: no netlist {included}")
    return (f".lib {models} {process}\n.param supply={supply}\n.temp {temperature}\n"
            f".include {included}\n")


def instance(candidate):
    """A candidate of the parametrised netlist, or the cell's own netlist with its seven ports."""
    sizes = dict(CANDIDATES[candidate])
    if "netlist" in sizes:
        return "XFF CLK D Q 0 0 VPWR VPWR em_detff_1\n"
    subckt = sizes.pop("subckt", "em_detff_1")
    return f"XFF CLK D Q VPWR 0 {subckt} " + " ".join(f"{key}={value}" for key, value in sizes.items()) + "\n"


def retention_deck(candidate, corner, latch, bit):
    """The latch stores bit at its closing edge at 1 ns, D turns opposite at 2 ns, and 1 uA pulls Q
    toward the other rail for 5 ns from each sample time."""
    supply = CORNERS[corner][1]
    closes = f"0 {supply} 1n {supply} 1.1n 0" if latch == "L1" else f"0 0 1n 0 1.1n {supply}"
    stored, opposite = (supply, 0) if bit else (0, supply)
    pulses = ["0 0"]
    for sample in SAMPLES_NS:
        start = 1 + sample
        pulses.append(f"{start}n 0 {start + 0.1}n 1u {start + 5}n 1u {start + 5.1}n 0")
    pull = "ITEST Q 0" if bit else "ITEST 0 Q"
    measures = "\n".join(
        f"meas tran q_{sample} find v(q) at={1 + sample + 5}n\necho \"sample_ns = {sample} q = $&q_{sample}\""
        for sample in SAMPLES_NS)
    peak = ""
    if "netlist" not in CANDIDATES[candidate]:
        node = "xff.x1" if latch == "L1" else "xff.x2"
        peak = (f"meas tran x_peak max v({node}) from=2n to={SAMPLES_NS[-1]}n\n"
                f"meas tran x_low min v({node}) from=2n to={SAMPLES_NS[-1]}n\n"
                "echo \"x_peak = $&x_peak x_low = $&x_low\"\n")
    return (f"em_detff_1 {candidate} retention of {latch} storing {bit} at {corner}\n" + header(corner, candidate) +
            f"VVPWR VPWR 0 {{supply}}\nVCLK CLK 0 pwl({closes})\n"
            f"VD D 0 pwl(0 {stored} 2n {stored} 2.1n {opposite})\n" + instance(candidate) +
            f"CQ Q 0 5f\n{pull} pwl({' '.join(pulses)})\n"
            f".control\nset num_threads=1\noption noinit\ntran 10p {SAMPLES_NS[-1] + 10}n 0 1n\n"
            f"{measures}\n{peak}quit\n.endc\n.end\n")


# CAPTURE SEQUENCE
# Edges every 2 ns from 2 ns; D settles 1 ns before each. The third to eighth edges give Q rising
# at a rising edge, falling at a falling edge, rising at a rising edge, no change, falling at a
# rising edge and rising at a falling edge.
EDGES_D = [0, 0, 1, 0, 1, 1, 0, 1]


def capture_deck(candidate, corner, load_ff):
    supply = CORNERS[corner][1]
    clock = ["0 0"]
    data = [f"0 {EDGES_D[0] * supply}"]
    for index, bit in enumerate(EDGES_D):
        edge = 2 + 2 * index
        level = supply if index % 2 == 0 else 0
        clock.append(f"{edge - 0.05}n {supply - level} {edge + 0.05}n {level}")
        if index:
            previous = EDGES_D[index - 1] * supply
            data.append(f"{edge - 1.05}n {previous} {edge - 0.95}n {bit * supply}")
    half = supply / 2
    # The cell's own netlists name their inner nodes otherwise, so Y is read from candidates only.
    probes = echoes = ""
    if "netlist" not in CANDIDATES[candidate]:
        probes = "meas tran y1_low_store find v(xff.y1) at=9.9n\nmeas tran y2_low_store find v(xff.y2) at=15.9n\n"
        echoes = "echo \"y1_low_store = $&y1_low_store\"\necho \"y2_low_store = $&y2_low_store\"\n"
    return (f"em_detff_1 {candidate} capture at {corner}\n" + header(corner, candidate) +
            f"VVPWR VPWR 0 {{supply}}\nVCLK CLK 0 pwl({' '.join(clock)})\nVD D 0 pwl({' '.join(data)})\n" +
            instance(candidate) + f"CQ Q 0 {load_ff}f\n"
            ".control\nset num_threads=1\noption noinit\ntran 1p 18n 0 5p\n"
            f"meas tran rise_q_rise trig v(clk) val={half} rise=1 td=5.5n targ v(q) val={half} rise=1 td=5.5n\n"
            f"meas tran fall_q_fall trig v(clk) val={half} fall=1 td=7.5n targ v(q) val={half} fall=1 td=7.5n\n"
            f"meas tran rise_q_fall trig v(clk) val={half} rise=1 td=13.5n targ v(q) val={half} fall=1 td=13.5n\n"
            f"meas tran fall_q_rise trig v(clk) val={half} fall=1 td=15.5n targ v(q) val={half} rise=1 td=15.5n\n"
            + probes +
            "meas tran charge integ i(vvpwr) from=5n to=17n\n"
            f"let energy_fj = -charge * {supply} * 1e15\n"
            "echo \"rise_q_rise_ps = $&rise_q_rise\"\necho \"fall_q_fall_ps = $&fall_q_fall\"\n"
            "echo \"rise_q_fall_ps = $&rise_q_fall\"\necho \"fall_q_rise_ps = $&fall_q_rise\"\n"
            + echoes +
            "echo \"energy_fj = $&energy_fj\"\nquit\n.endc\n.end\n")


def run(folder, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as stream:
        stream.write(result.stdout + result.stderr)
    return result.stdout


def retention_ns(output, bit, supply):
    """Last sample before the first at which Q leaves 10% of its rail; 0 if the first fails."""
    held = 0
    found = dict((int(sample), float(q)) for sample, q in
                 re.findall(r"^sample_ns = (\d+) q = (\S+)$", output, re.M))
    if len(found) != len(SAMPLES_NS):
        raise SystemExit(f"study: {len(found)} samples of {len(SAMPLES_NS)} in a retention run")
    for sample in SAMPLES_NS:
        q = found[sample]
        good = q > 0.9 * supply if bit else q < 0.1 * supply
        if not good:
            return held, sample
        held = sample
    return held, None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--candidates", default=",".join(CANDIDATES))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--what", default="retention,capture")
    options = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("study: PDK_ROOT is not set")
    out = os.path.join(ROOT, "build", "review", "detff_design")
    candidates = options.candidates.split(",")
    corners = options.corners.split(",")
    what = options.what.split(",")
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        for candidate in candidates:
            for corner in corners:
                if "retention" in what:
                    for latch in ("L1", "L2"):
                        for bit in (1, 0):
                            key = ("retention", candidate, corner, latch, bit)
                            folder = os.path.join(out, candidate, corner, f"{latch}_{bit}")
                            jobs[key] = pool.submit(run, folder, retention_deck(candidate, corner, latch, bit))
                if "capture" in what and corner in ("tt", "ss"):
                    key = ("capture", candidate, corner)
                    jobs[key] = pool.submit(run, os.path.join(out, candidate, corner, "capture"),
                                            capture_deck(candidate, corner, 10))

    # RETENTION TABLE
    if "retention" in what:
        print(f"{'candidate':24} {'corner':12} " + " ".join(f"{c:>14}" for c in ("L1_1", "L1_0", "L2_1", "L2_0")))
        for candidate in candidates:
            for corner in corners:
                cells = []
                for latch in ("L1", "L2"):
                    for bit in (1, 0):
                        held, failed = retention_ns(jobs[("retention", candidate, corner, latch, bit)].result(),
                                                    bit, CORNERS[corner][1])
                        cells.append(f">={held}" if failed is None else f"{held}<{failed}")
                print(f"{candidate:24} {corner:12} " + " ".join(f"{c:>14}" for c in cells))

    # CAPTURE TABLE
    if "capture" in what:
        names = ("rise_q_rise_ps", "fall_q_fall_ps", "rise_q_fall_ps", "fall_q_rise_ps", "y1_low_store",
                 "y2_low_store", "energy_fj")
        print(f"{'candidate':24} {'corner':6} " + " ".join(f"{n:>15}" for n in names))
        for candidate in candidates:
            for corner in corners:
                if ("capture", candidate, corner) not in jobs:
                    continue
                output = jobs[("capture", candidate, corner)].result()
                values = []
                for name in names:
                    if name.startswith("y") and "netlist" in CANDIDATES[candidate]:
                        values.append(float("nan"))
                        continue
                    match = re.search(rf"^{name} = (\S+)$", output, re.M)
                    if not match:
                        raise SystemExit(f"study: no {name} for {candidate} at {corner}")
                    value = float(match.group(1))
                    values.append(value * 1e12 if name.endswith("_ps") else value)
                print(f"{candidate:24} {corner:6} " + " ".join(f"{v:15.3f}" for v in values))


if __name__ == "__main__":
    sys.exit(main())
