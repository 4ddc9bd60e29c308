#!/usr/bin/env python3
"""Model against transistors on the one-mismatch search delay"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, model_params, stimulus, wire_caps  # noqa: E402

DECKS = ("model_row_dc", "model_phase", "model_search")
MODEL_FILES = ("model/rufous_match_model.sv", "rtl/cam_ctrl.sv")
DELAY_BENCH = "model/rufous_match_delay_tb.sv"
ENERGY_BENCH = "model/rufous_match_energy_tb.sv"
ENERGY_FIGURES = ("model_searches", "model_random_keys", "model_wrong_outputs", "model_energy_pj", "model_power_mw",
                  "model_masked_searches", "model_masked_bits", "model_masked_search_energy_pj", "model_idle_cycles",
                  "model_idle_energy_pj", "model_idle_power_mw", "model_writes", "model_write_energy_pj",
                  "model_mode_wrong_outputs")
RANDOM_SEARCHES = 10000
MASKED_SEARCHES = 2000
IDLE_CYCLES = 200
WRITES = 16
RANDOM_SEED = 31
PROBES = ("ml", "xp7_pn", "xp7_dg", "xs_mlb")
ROWS = 16
MEASURED_ROW = stimulus.ROW_MISSED
MEASURED_WORD = stimulus.FIRST_KEY
PHASE_ROWS = {13: 0x0000, 14: 0xFFFF, 15: stimulus.REPLICA_WORD}
START_UP = 1e-9
# Controller outputs of the phase run's search, write, masked search and idle cycles
PHASE_CONTROLS = {"sen": [1, 0, 1, 0], "wen": [0, 1, 0, 0], "wsel15": [0, 1, 0, 0], "k0_masked": [1, 1, 0, 0]}
# Merged load devices stay inside the kit's width bins
MAX_WIDTH = 7.0
# ngspice lines that void a run
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such vector|"
                         r"unable to open|ic on non-existent node|could not find a valid modelname|unknown subckt", re.I | re.M)


class BenchError(Exception):
    pass


# Extracted row

def row_subcircuit(netlist):
    """The .subckt ml_row of the netlist, with its continuation lines joined."""
    text = netlist.replace("\n+", " ")
    match = re.search(r"(?ims)^\.subckt\s+ml_row\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError("the netlist holds no .subckt ml_row")
    return match[0]


def probe_row(netlist):
    """The extracted row renamed ml_row_probe, with the nets that the DC deck forces added to its ports."""
    row = row_subcircuit(netlist)
    first, _, rest = row.partition("\n")
    nets = set(re.findall(r"\S+", rest))
    missing = [net for net in PROBES if net not in nets]
    if missing:
        raise BenchError(f"the extracted ml_row has no net {' '.join(missing)}")
    first = re.sub(r"(?i)^\.subckt\s+ml_row\b", ".subckt ml_row_probe", first) + " " + " ".join(PROBES)
    body = re.sub(r"(?im)^\.ends\b.*$", ".ends ml_row_probe", rest)
    return "* ml_row with probe ports, written by benches/model_agreement.py\n" + first + "\n" + body + "\n"


def row_caps(row):
    """Capacitance in farads on each net of the row; a coupling capacitor counts on both of its nets."""
    try:
        return {net: value * 1e-15 for net, value in wire_caps.caps(row.split("\n"), "the extracted ml_row").items()}
    except wire_caps.NetlistError as error:
        raise BenchError(str(error)) from None


# Loads of the rows that are not simulated

def device(path, name):
    """Width, drain area and perimeter of one device of a cell schematic."""
    for line in (ROOT / path).read_text().split("\n"):
        words = line.split("$")[0].split()
        if words and words[0] == name:
            sizes = dict(word.split("=") for word in words if "=" in word)
            return float(sizes["w"]), float(sizes["ad"]), float(sizes["pd"])
    raise BenchError(f"{path} has no device {name}")


def gate_load(name, node, rail, kind, width, rows):
    """Gates of several rows as kit devices of at most 7 um, source and drain on a rail."""
    total = width * rows
    parts = max(1, math.ceil(total / MAX_WIDTH - 1e-9))
    body = "vdd" if kind == "pfet" else "0"
    lines = []
    for part in range(parts):
        each = total / parts
        area, perimeter = each * 0.29, 2 * each + 0.58
        lines.append(f"X{name}_{part} {rail} {node} {rail} {body} sky130_fd_pr__{kind}_01v8 w={each:.4g} l=0.15 "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return lines


def wire_load(name, node, caps, net, rows):
    if net not in caps:
        raise BenchError(f"the extracted ml_row has no capacitance on {net}")
    return [f"C{name} {node} 0 {caps[net] * rows:.4e}"]


def loads(caps, line_rows, phase_rows, wordline=None):
    """Loads of the rows that are not simulated: line_rows on searchlines, bitlines and the pair
    precharge, phase_rows on the matchline precharge, the latch enables and wl_en."""
    key_gate = device("cells/cam_pair.spice", "Xcompare_key")[0]
    access_width, access_area, access_perimeter = device("cells/cam_pair.spice", "Xaccess")
    pair_precharge = device("cells/cam_pair.spice", "Xpair_precharge")[0]
    sense = {name: device("cells/ml_sense.spice", name)[0] for name in ("Xpre", "Xtgn", "Xfbp2", "Xtgp", "Xfbn2")}
    enable = [device("cells/wl_driver.spice", name)[0] for name in ("Xnand_enable_p", "Xnand_enable_n")]
    lines = ["* Generated by benches/model_agreement.py from the extracted ml_row of this run.", ""]

    lines.append(f"* compare key gates and searchline wire of {line_rows} rows")
    for bit in range(16):
        for line in ("sl", "slb"):
            lines += gate_load(f"load_{line}{bit}", f"{line}{bit}", "0", "nfet", key_gate, line_rows)
            lines += wire_load(f"load_{line}{bit}", f"{line}{bit}", caps, f"{line}{bit}", line_rows)

    lines.append(f"* access device drains and bitline wire of {line_rows} rows")
    for bit in range(16):
        for line in ("bl", "blb"):
            width, area, perimeter = access_width * line_rows, access_area * line_rows, access_perimeter * line_rows
            parts = max(1, math.ceil(width / MAX_WIDTH - 1e-9))
            for part in range(parts):
                lines.append(f"Xload_{line}{bit}_{part} {line}{bit} 0 0 0 sky130_fd_pr__nfet_01v8 w={width / parts:.4g} l=0.15 "
                             f"ad={area / parts:.4g} as={area / parts:.4g} pd={perimeter / parts:.4g} ps={perimeter / parts:.4g}")
            lines += wire_load(f"load_{line}{bit}", f"{line}{bit}", caps, f"{line}{bit}", line_rows)

    lines.append(f"* pair precharge gates of {line_rows} rows, eight a row, and their wire")
    lines += gate_load("load_pre_pair_n", "pre_pair_n", "vdd", "pfet", 8 * pair_precharge, line_rows)
    lines += wire_load("load_pre_pair_n", "pre_pair_n", caps, "pre_pair_n", line_rows)

    lines.append(f"* matchline precharge gates, latch enables and wordline enables of {phase_rows} rows")
    lines += gate_load("load_pre_ml_n", "pre_ml_n", "vdd", "pfet", sense["Xpre"], phase_rows)
    lines += wire_load("load_pre_ml_n", "pre_ml_n", caps, "pre_ml_n", phase_rows)
    lines += gate_load("load_lat_pass", "lat", "vdd", "nfet", sense["Xtgn"], phase_rows)
    lines += gate_load("load_lat_feedback", "lat", "vdd", "pfet", sense["Xfbp2"], phase_rows)
    lines += wire_load("load_lat", "lat", caps, "lat", phase_rows)
    lines += gate_load("load_lat_n_pass", "lat_n", "vdd", "pfet", sense["Xtgp"], phase_rows)
    lines += gate_load("load_lat_n_feedback", "lat_n", "0", "nfet", sense["Xfbn2"], phase_rows)
    lines += wire_load("load_lat_n", "lat_n", caps, "lat_n", phase_rows)
    lines += gate_load("load_wl_en_p", "wl_en", "vdd", "pfet", enable[0], phase_rows)
    lines += gate_load("load_wl_en_n", "wl_en", "0", "nfet", enable[1], phase_rows)

    if wordline:
        lines.append("* one row on the driven wordline: 32 access gates and the wire")
        lines += gate_load("load_wordline", wordline, "0", "nfet", 32 * access_width, 1)
        lines += wire_load("load_wordline", wordline, caps, "wl", 1)
    return "\n".join(lines) + "\n"


def change_times(cycles):
    """Each cycle's controller outputs step one routed clock-to-output after its rising edge, as in the macro."""
    return [0.0] + [cycle * stimulus.PERIOD_NS + stimulus.CLOCK_TO_OUTPUT_NS for cycle in range(1, cycles)]


def stimuli(deck):
    lines = [stimulus.HEADER.rstrip().replace("benches/stimulus.py", "benches/model_agreement.py"), ""]
    if deck == "model_search":
        lines.append(f"* key: row {MEASURED_ROW} alone matches, then the measured key, off in bit 15")
        lines += stimulus.searchline_sources([MEASURED_WORD, stimulus.ROW_KEY], change_times(2))
        lines.append(f"* row {MEASURED_ROW}: {MEASURED_WORD:#06x}")
        lines += stimulus.storage_ic("", MEASURED_ROW, MEASURED_WORD, flat=True)
    else:
        lines.append("* search enable, write enable, wordline select and k0 of the masked bits 0 to 7")
        for name, values in PHASE_CONTROLS.items():
            lines += stimulus.key_sources(name, values, change_times(len(values)), width=1)
        lines.append("* rows against the key 0: matched, off in every bit, off in bit 15; each latch holds a 1 from the cycle before")
        for row, word in PHASE_ROWS.items():
            lines.append(f"* row {row}: {word:#06x}")
            lines += stimulus.storage_ic("", row, word, flat=True)
            lines.append(f".ic v(xr{row}.xs_s)=0 v(match{row})={{vdd}}")
    lines.append(f"* replica: {stimulus.REPLICA_WORD:#06x}")
    lines += stimulus.storage_ic("", stimulus.REPLICA, stimulus.REPLICA_WORD, flat=True)
    return "\n".join(lines) + "\n"


# Runs

def spice(folder, deck, header, netlist):
    """Copy a block deck into the run folder with this run's header and netlist, and run it."""
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    text = text.replace(".include header.spice", f'.include "{header}"').replace(".include cells.spice", f'.include "{netlist}"')
    (folder / f"{deck}.sp").write_text(text)
    log = folder / f"{deck}.log"
    print(f"running {deck}", file=sys.stderr)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = SPICE_ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck}: {reason}; see {log}")
    return text


def run_model(folder, params_folder, name, bench, arguments):
    """Compile the model with this run's parameters and one testbench, run it, and return its output."""
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(params_folder), "-o", str(binary), *MODEL_FILES, bench],
                              cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[:300]}")
    print(f"running {name}", file=sys.stderr)
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout):
        raise BenchError(f"the {name} testbench failed: {done.stdout.strip()[:300]}")
    return done.stdout


def model_delay(folder, params_folder):
    words = [f"+stored={MEASURED_WORD:04x}", f"+first={MEASURED_WORD:04x}", f"+key={stimulus.ROW_KEY:04x}"]
    return parse_model(run_model(folder, params_folder, "model_delay", DELAY_BENCH, words))


def model_energy(folder, params_folder):
    arguments = [f"+seed={RANDOM_SEED}", f"+searches={RANDOM_SEARCHES}", f"+masked={MASKED_SEARCHES}", f"+idle={IDLE_CYCLES}"]
    text = run_model(folder, params_folder, "model_energy", ENERGY_BENCH, arguments)
    return parse_energy(text, RANDOM_SEARCHES, MASKED_SEARCHES, IDLE_CYCLES)


def parse_energy(text, searches, masked, idle):
    """The model's energy record: each figure once, finite, every cycle counted and every energy positive."""
    values = {}
    for name in ENERGY_FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"the energy testbench printed no single {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} came out as {found[0]}") from None
        if not math.isfinite(values[name]) or values[name] < 0:
            raise BenchError(f"{name} came out as {values[name]}")

    # Check the counts, then the energies
    for name, least in (("model_searches", searches), ("model_masked_searches", masked), ("model_idle_cycles", idle),
                        ("model_writes", WRITES)):
        if values[name] < least:
            raise BenchError(f"the model counted {values[name]:g} of {least} in {name}")
    for name in ("model_energy_pj", "model_masked_search_energy_pj", "model_idle_energy_pj", "model_write_energy_pj"):
        if not values[name] > 0:
            raise BenchError(f"the model counted no energy in {name}")
    if not values["model_idle_energy_pj"] < values["model_masked_search_energy_pj"] < values["model_energy_pj"]:
        raise BenchError("the model's energies do not fall from search to masked search to idle")
    return values


def parse_model(text, returncode=0):
    """The model's delay in ns from the testbench's output, which must hold no error."""
    if returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise BenchError(f"the model testbench failed: {text.strip()[:300]}")
    found = re.findall(r"(?m)^model_delay_ns = (\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError("the model testbench printed no single model_delay_ns")
    try:
        delay = float(found[0])
    except ValueError:
        raise BenchError(f"model_delay_ns came out as {found[0]}") from None
    if not math.isfinite(delay) or delay <= 0:
        raise BenchError(f"model_delay_ns came out as {delay}")
    return delay


def transistor_delay(data, vdd):
    """Clock fall that starts the second evaluate to the measured row's latch output fall, in ns."""
    time = measure.column(data, "time")
    match = measure.column(data, f"match{MEASURED_ROW}")
    half = vdd / 2
    start = measure.cross(time, measure.column(data, "clk"), half, "fall", after=START_UP, n=2)
    if measure.level(time, match, start, vdd) != 1:
        raise BenchError(f"match{MEASURED_ROW} was not high before the measured cycle, so its fall is no search")
    return (measure.cross(time, match, half, "fall", after=start) - start) * 1e9


def error_pct(model, transistors):
    if not transistors > 0 or not model > 0:
        raise BenchError(f"delays must be positive (model {model}, transistors {transistors})")
    return abs(model - transistors) / transistors * 100


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        measure.fail(f"{error.args[0]} is not set")
    try:
        # Write the probe row, the loads and the stimulus from this run's netlist
        netlist_text = Path(netlist).read_text()
        row = row_subcircuit(netlist_text)
        caps = row_caps(row)
        (folder / "ml_row_probe.spice").write_text(probe_row(netlist_text))
        (folder / "model_phase.loads.spice").write_text(loads(caps, ROWS - len(PHASE_ROWS), ROWS - len(PHASE_ROWS), wordline="wl_write"))
        (folder / "model_search.loads.spice").write_text(loads(caps, ROWS - 1, ROWS - 1))
        for deck in ("model_phase", "model_search"):
            (folder / f"{deck}.stim.spice").write_text(stimuli(deck))

        # Block runs, then the parameters of this corner
        dc_log = spice(folder, "model_row_dc", header, netlist)
        spice(folder, "model_phase", header, netlist)
        parameters = model_params.generate(folder, dc_log, vdd, corner)
        params_folder = folder / "model_params"
        params_folder.mkdir(exist_ok=True)
        (params_folder / "rufous_match_params.svh").write_text(model_params.header_text(parameters, corner))

        # Model and transistors on the same search
        model = model_delay(folder, params_folder)
        energy = model_energy(folder, params_folder)
        spice(folder, "model_search", header, netlist)
        transistors = transistor_delay(measure.read(folder / "model_search.data"), vdd)
        error = error_pct(model, transistors)
    except OSError as error:
        measure.fail(f"{error.filename}: {error.strerror}")
    except (BenchError, model_params.ParameterError, measure.MeasureError) as error:
        measure.fail(str(error))

    for name, value in parameters.items():
        unit, scale = {"_S": ("ns", 1e9), "_V": ("v", 1), "_F": ("ff", 1e15), "_A": ("ua", 1e6), "_X": ("share", 1), "_J": ("pj", 1e12)}[name[-2:]]
        print(f"param_{name[:-2].lower()}_{unit} = {value * scale:.6g}")
    print(f"model_delay_ns = {model:.6g}")
    print(f"transistor_delay_ns = {transistors:.6g}")
    print(f"delay_error_pct = {error:.6g}")
    for name, value in energy.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
