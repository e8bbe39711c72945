#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import corner  # noqa: E402
import interference  # noqa: E402
import measure  # noqa: E402
import sensitivity  # noqa: E402
import stimulus  # noqa: E402
import spice_run  # noqa: E402

UI = 500e-12
PERIOD = 1e-9
LEAD = 4e-9
BITS_SENT = 300
COMPARE_START = 16e-9
CODE_PS = 1000 / 64
WORD = 8e-9
# Deterministic terms of the error estimate. The residual offset after trim is the sampler_offset row's limit,
# which every mismatch sample of the sampler bench must hold at every corner, since this bench runs no mismatch.
# The CDR dithers by a code between bursts in lock, and the estimate averages over twice that.
RESIDUAL_OFFSET_MV = 12.0
DITHER_CODES = 2


def run_ngspice(folder, name, deck):
    return spice_run.run_ngspice(folder, name, deck, "lane")


def read_columns(path, names):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 2 * len(names):
        raise SystemExit(f"lane: {path} holds {data.shape} values, not {len(names)} vectors")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


# BENCH SOURCES
def photocurrent(bits, ipp):
    zero, one, mean = stimulus.photocurrent_levels(ipp)
    points, edge = [(0.0, mean), (LEAD - UI, mean)], 60e-12 / 0.8
    level = mean
    for index, bit in enumerate(bits):
        start = LEAD + index * UI
        target = one if bit else zero
        if target != level or index == 0:
            points += [(start - edge / 2, level), (start + edge / 2, target)]
        level = target
    return "ipd land iph pwl(" + " ".join(f"{time:.5e} {value:.5e}" for time, value in points) + ")"


FRONT_END = """xpad pad core vdd 0 pad_esd
xpadd dummy_pad dummy vdd 0 pad_esd
xmatch dummy_pad 0 0 pd_match
xfilter vdd 0 vdd_tia supply_filter
xtia core dummy tiap tian ctlp ctln vbn_tia vdd_tia 0 tia
xla tiap tian laoutp laoutn vbn_la vdd 0 la
xloop laoutp laoutn ctlp ctln fast hold vbn_loop vdd 0 offset_loop
xbias iref_pin vbn_tia vbn_la vbn_loop vbn_pi vbn_ck vcm vdd 0 bias"""

SAMPLER_LOADS = "\n".join(f"xload{n} laoutp laoutn clk_off cal vcm {' '.join(['trim_off'] * 6)} q{n} qb{n} vdd 0 sampler" for n in range(4)) + \
    "\nv_clk_off clk_off 0 0\nv_trim_off trim_off 0 0"

CODE_PARAMS = """.param code=0
.param quadrant={floor(code/16)} step={code-16*floor(code/16)}
.param weight={(quadrant == 0 || quadrant == 2) ? 16-step : step}
.param sign_i={(quadrant == 0 || quadrant == 3) ? 1 : 0} sign_q={(quadrant < 2) ? 1 : 0}"""

CODE_DRIVERS = "\n".join(f"v_th{j} th{j}_drive 0 {{vdd*(weight > {j} ? 1 : 0)}}\nr_th{j} th{j}_drive th{j} 1k" for j in range(16)) + \
    "\nv_si si_drive 0 {vdd*sign_i}\nr_si si_drive si 1k\nv_sq sq_drive 0 {vdd*sign_q}\nr_sq sq_drive sq 1k"

THERMOMETER = " ".join(f"th{j}" for j in range(15, -1, -1))


# FRONT-END OPERATING POINT
# Nets of the front end that rx_slice holds inside, and the instances it shares with the deck below.
SLICE_NETS = {"core", "dummy", "dummy_pad", "vdd_tia", "tiap", "tian", "laoutp", "laoutn", "ctlp", "ctln", "vbn_tia", "vbn_la", "vbn_loop",
              "vbn_pi", "vbn_ck", "vcm"}
SLICE_INSTANCES = ("xpad.", "xpadd.", "xfilter.", "xtia.", "xla.", "xloop.", "xbias.")


def frontend_operating_point(folder, header, netlist, ipp):
    """Node voltages of the front end alone at the mean photocurrent, for the lane's node sets.

    The whole lane's operating point can fail every stepping method at a cold slow corner, while the front
    end alone converges, so its solution leads the lane's Newton iterations.
    """
    _, _, mean = stimulus.photocurrent_levels(ipp)
    deck = f"""* lane front-end operating point
.include {header}
{netlist}
vip vdd 0 {{vdd}}
iref vdd iref_pin 50u
ipd 0 iph dc {mean:.6e}
xchannel iph pad 0 0 channel
{stimulus.driven({"cal": 0, "fast": 0, "hold": 0})}
{FRONT_END}
{SAMPLER_LOADS}
.options klu
.control
set num_threads=1
op
set filetype=ascii
write frontend_op.raw all
quit
.endc
.end
"""
    run_ngspice(folder, "frontend_op", deck)
    return read_operating_point(folder / "frontend_op.raw")


def read_operating_point(path):
    return spice_run.read_operating_point(path, "lane")


def nodesets(voltages):
    lines = []
    for name, value in sorted(voltages.items()):
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match:
            continue
        node = match[1]
        if node in SLICE_NETS or node.startswith(SLICE_INSTANCES):
            lines.append(f".nodeset v(xrx.{node})={value:.6f}")
        elif node in ("pad", "iph") or node.startswith("xchannel."):
            lines.append(f".nodeset v({node})={value:.6f}")
    if not any("xrx.ctlp" in line for line in lines):
        raise SystemExit("lane: the front end's operating point has no ctlp")
    return "\n".join(lines)


# LANE
SAMPLERS = ("d0", "d1", "e0", "e1")


def trim_levels(trims):
    """Two's complement trim bits of each sampler as drive levels, trim[5] the sign."""
    levels = {}
    for sampler in SAMPLERS:
        value = trims[sampler]
        if not -32 <= value <= 31:
            raise SystemExit(f"lane: trim {value} of sampler {sampler} is outside -32..31")
        for bit in range(6):
            levels[f"trim_{sampler}_{bit}"] = float((value & 0x3F) >> bit & 1)
    return levels


def lane_deck(header, netlist, code, trims, bits, ipp, stop, starts, analysis=None):
    controls = {"cal": 0.0, "fast": 0.0, "hold": 0.0}
    trim_ports = " ".join(f"trim_{sampler}_{bit}" for sampler in SAMPLERS for bit in range(5, -1, -1))
    words = " ".join(f"rxd{n}" for n in range(7, -1, -1)) + " " + " ".join(f"rxe{n}" for n in range(7, -1, -1))
    saved = " ".join(f"v(rxd{n})" for n in range(8)) + " " + " ".join(f"v(rxe{n})" for n in range(8))
    trim_drive = "\n".join(f"v_{node} {node}_drive 0 {{vdd*{level:.0f}}}\nr_{node} {node}_drive {node} 1k"
                           for node, level in trim_levels(trims).items())
    return f"""* klarit lane
.include {header}
{netlist}
{CODE_PARAMS.replace("code=0", f"code={code}")}

* BENCH
{SUPPLY_NETWORK}
{RETURNS}
{PIN_PROBES}
iref board_vdd_fe iref_pin 50u
{photocurrent(bits, ipp)}
xchannel iph pad land 0 channel
xclock ckip ckin ckqp ckqn quad_clock
{CODE_DRIVERS}
{stimulus.driven(controls)}
{trim_drive}
v_rstb rstb_drive 0 pwl(0 0 3n 0 3.05n {{vdd}})
r_rstb rstb_drive rstb 1k

* SLICE
xrx pad ckip ckin ckqp ckqn iref_pin {THERMOMETER} si sq {trim_ports} cal fast hold rstb {words} clk_div clk_word vdd_fe vss_fe vdd_ck vss_ck pd_bias dummy_return quiet_ground vdd_dig vss_dig rx_slice

* LOGIC
* rx_logic sits on the same die on its own rails. Its inputs load the words there, and it draws its supply
* current at the word clock's edges.
cw_clk_div clk_div vss_dig 20f
cw_clk_word clk_word vss_dig 20f
{chr(10).join(f"cw_rxd{n} rxd{n} vss_dig 5f{chr(10)}cw_rxe{n} rxe{n} vss_dig 5f" for n in range(8))}
xlogic clk_word vdd_dig vss_dig logic_load supply={{vdd}}

* START
{starts}

.options klu
{analysis if analysis else TRANSIENT.format(saved=saved, stop=stop)}
.end
"""


# Every supply and ground pin of the slice reaches the bench's source through its own bond wire, as the
# photodiode does, so the slice's grounds move against the bench ground that the photodiode returns to. The
# logic's rails are the third pair.
RAILS = ("fe", "ck", "dig")
ANALOG_RAILS = ("fe", "ck")
SUPPLY_NETWORK = "\n".join(f"""vsupply_{rail} board_vdd_{rail} 0 {{vdd}}
lbond_vdd_{rail} board_vdd_{rail} bond_vdd_{rail} 1n
rbond_vdd_{rail} bond_vdd_{rail} vdd_{rail} 0.1
lbond_vss_{rail} vss_{rail} bond_vss_{rail} 1n
rbond_vss_{rail} bond_vss_{rail} 0 0.1""" for rail in RAILS)
# The photodiode's land is biased from pd_bias and the dummy's land capacitor returns to it, each by its own bond
# wire. The trace's return and the quiet-ground bond meet at the package ground, which is the bench ground here.
RETURNS = """lbond_pd_bias pd_bias bond_pd_bias 1n
rbond_pd_bias bond_pd_bias land 0.1
lbond_dummy_return dummy_return bond_dummy_return 1n
rbond_dummy_return bond_dummy_return land 0.1
lbond_quiet_ground quiet_ground bond_quiet_ground 1n
rbond_quiet_ground bond_quiet_ground 0 0.1"""
# Current sources at the pins, zero but for the .ac runs, which drive them in turn.
PIN_PROBES = "\n".join(f"iac_{pin} 0 {pin} dc 0 ac 0" for pin in interference.PINS)
PIN_VECTORS = " ".join(f"v({pin})" for pin in interference.PINS)
PIN_CASES = "\n".join(f"""alter @iac_{pin}[acmag] = 1
ac dec 20 1e6 1e10
wrdata lane_ac_{pin}.txt v(xrx.laoutp)-v(xrx.laoutn) {PIN_VECTORS}
alter @iac_{pin}[acmag] = 0""" for pin in interference.PINS)
RAIL_VECTORS = " ".join(f"i(vsupply_{rail}) v(vdd_{rail})-v(vss_{rail}) v(vss_{rail})" for rail in RAILS)

TRANSIENT = """.save v(clk_div) {saved} v(xrx.laoutp) v(xrx.laoutn) v(xrx.ck_i) v(xrx.ck_ib) """ + \
    " ".join(f"i(vsupply_{rail}) v(vdd_{rail}) v(vss_{rail})" for rail in RAILS) + """
.tran 20p {stop}
.control
set num_threads=1
""" + PIN_CASES + """
run
wrdata words.txt v(clk_div) {saved}
wrdata analog.txt v(xrx.laoutp)-v(xrx.laoutn) v(xrx.ck_i) v(xrx.ck_ib) """ + RAIL_VECTORS + """
quit
.endc"""

OPERATING_POINT = """.control
set num_threads=1
op
set filetype=ascii
write lane_op.raw all
quit
.endc"""


def lane_operating_point(folder, deck, frontend):
    """The whole lane's operating point at the corner, reached through temperature if it must be.

    At ss, 1.71 V and -40 C every stepping method fails on the whole lane, while the same deck converges at
    27 C. The fallback solves it at 27 C and walks the temperature to the corner's in steps, each starting from
    node sets of the last, so the result is still a converged operating point at the corner.
    """
    corner_temp = float(os.environ.get("SIGNOFF_TEMP", 27))
    first = nodesets(frontend)
    try:
        run_ngspice(folder, "lane_op", deck(first, OPERATING_POINT))
        return read_operating_point(folder / "lane_op.raw")
    except SystemExit as failure:
        if "did not converge" not in str(failure):
            raise
        print(f"note: the lane's operating point did not converge directly at {corner_temp:g} C; stepping the temperature from 27 C")
    steps = max(1, int(np.ceil(abs(corner_temp - 27.0) / TEMPERATURE_STEP)))
    starts = first
    for index, temp in enumerate(np.linspace(27.0, corner_temp, steps + 1)):
        run_ngspice(folder, f"lane_op_{index}", deck(starts, OPERATING_POINT.replace("op\n", f"option temp={temp:.2f}\nop\n", 1)))
        voltages = read_operating_point(folder / "lane_op.raw")
        starts = all_nodesets(voltages)
    return voltages


TEMPERATURE_STEP = 10.0


def all_nodesets(voltages):
    """Node sets for every node of a converged operating point of the same deck."""
    # A bench supply node touches only its source and a bond wire, so it has no diagonal entry for KLU, and the
    # logic's current model holds nodes that only ideal sources and capacitors touch. With node sets there the
    # start of the transient at tt, 85 C failed dynamic and true gmin stepping and took source stepping.
    lines = [f".nodeset {name}={value:.6f}" for name, value in sorted(voltages.items())
             if re.fullmatch(r"v\([^()#]+\)", name) and not name.startswith(("v(board_", "v(xlogic."))]
    if len(lines) < 100:
        raise SystemExit(f"lane: the lane's operating point holds only {len(lines)} node voltages")
    return "\n".join(lines)


def decode_words(table, vdd):
    edges = measure.crossings(table["time"], table["clk_div"], vdd / 2, +1)
    instants = edges + 2e-9
    instants = instants[(instants > COMPARE_START) & (instants < table["time"][-1])]
    data, edge = [], []
    for instant in instants:
        for n in range(8):
            for name, stream in (("rxd", data), ("rxe", edge)):
                value = np.interp(instant, table["time"], table[f"{name}{n}"])
                if 0.2 * vdd < value < 0.8 * vdd:
                    raise SystemExit(f"lane: {name}{n} is {value:.2f} V at {instant * 1e9:.2f} ns, neither 0 nor 1")
                stream.append(int(value > vdd / 2))
    return data, edge


def edge_check(data, edge):
    """Edge samples between equal data bits must equal them; the others sit on a crossing."""
    errors = checked = 0
    for n in range(len(data) - 1):
        if data[n] == data[n + 1]:
            checked += 1
            errors += edge[n] != data[n]
    return errors, checked


# MODEL
MODEL_SIM = ROOT / "build/model_sim"
BITS_PER_MODEL_RUN = 1000000


def model_binary(name):
    path = MODEL_SIM / name
    if not path.is_file():
        raise SystemExit(f"lane: {path} is missing; make model builds it")
    return path


TRAIN_ERROR = re.compile(r"(?m)^train_error = (\d+)$")


def run_model(folder, name, binary, plusargs, training_may_fail=False):
    """Run a model bench and return the figures it printed as name = value.

    Where training may fail, a run that stops because the training code gave up returns only its train_error.
    """
    log = folder / f"{name}.log"
    command = [str(binary)] + [f"+{key}={value}" for key, value in plusargs.items()]
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        failed = TRAIN_ERROR.search(text)
        if training_may_fail and failed:
            return {"train_error": float(failed[1])}
        raise SystemExit(f"lane: model run {name} failed with exit {done.returncode}; see {log}")
    figures = {}
    for match in re.finditer(r"(?m)^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", text):
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise SystemExit(f"lane: model run {name} printed {match[0].strip()!r}; see {log}")
    return figures


def need(figures, name, run):
    if name not in figures:
        raise SystemExit(f"lane: model run {run} printed no {name}")
    return figures[name]


def measure_blocks(folder, standin):
    """The model's parameter file from the block decks at the corner, measured by tools/block_params.py."""
    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    path = folder / "model.params"
    log = blocks / "block_params.log"
    command = [sys.executable, str(ROOT / "tools/block_params.py"), "--out", str(path), "--folder", str(blocks)]
    if standin:
        command += ["--standin", ",".join(standin)]
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    if done.returncode != 0:
        lines = log.read_text(errors="replace").strip().splitlines() or ["no output"]
        raise SystemExit(f"lane: block measurement failed: {lines[-1]}")
    return path


def supply_steps(vdd):
    """Supply steps of 5 % that stay inside 1.71 to 1.89 V, one for each sign of the frequency offset."""
    step = 0.05 * 1.8
    if vdd < 1.75:
        return step, step
    if vdd > 1.85:
        return -step, -step
    return -step, step


SCAN_POINT = re.compile(r"^fw word (\d+): scan point (-?\d+) errors (\d+) bits (\d+) code (\d+) mean (-?\d+)$")
SCAN_DONE = re.compile(r"^fw word \d+: scan (\d+) edges (-?\d+) and (-?\d+), width (\d+) codes")
BURST_EDGES = ["burst_lower_low_codes", "burst_lower_high_codes", "burst_upper_low_codes", "burst_upper_high_codes"]


def scan_points(text):
    """Rows (scan, word, offset, errors, bits, code) of every burst that a model run logged, in order.

    A point belongs to the scan whose summary line follows it, and points after the last summary are an
    unfinished scan, which fails.
    """
    rows, pending = [], []
    for line in text.splitlines():
        if match := SCAN_POINT.match(line):
            pending.append([int(value) for value in match.groups()[:5]])
        elif match := SCAN_DONE.match(line):
            if not pending:
                raise SystemExit(f"lane: scan {match[1]} ends with no point logged")
            rows += [[int(match[1])] + point for point in pending]
            pending = []
    if pending:
        raise SystemExit(f"lane: {len(pending)} scan points after the last finished scan")
    if not rows:
        raise SystemExit("lane: the model run logged no eye scan")
    return rows


def write_scan(path, rows):
    lines = ["# scan word offset errors bits code"] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def scanned_width(widths):
    """The narrower of the runs' scanned widths, each run's own being its narrowest scan."""
    if not widths or any(width < 0 for width in widths.values()):
        raise SystemExit(f"lane: scanned widths {widths}")
    return min(widths.values())


# The supply step comes once 45 % of each run's bits are counted. The rescans come every 16384 words after the
# last one ends and words between their bursts are counted, so at 10^6 bits the first rescan after the clear ends
# near 31 % of the count and the next starts near 58 %, and 45 % lies some 7000 words from both. The model fails
# when the step meets a word that is not counted.
STEP_SHARE = 0.45


def model_bench(folder, params, vdd, ipp):
    binary = model_binary("Vmodel_tb")
    errors = 0
    bits = {}
    lock = []
    widths = {}
    failed = []
    late = {"late_data": 0, "late_edge": 0}
    rates = {"late_data_rate": 0.0, "late_edge_rate": 0.0}
    for (name, ppm, temps), step in zip((("plus", 300, (-40, 85)), ("minus", -300, (85, -40))), supply_steps(vdd)):
        figures = run_model(folder, f"model_{name}", binary, {
            "mode": "run", "params": params, "ipp": ipp, "ppm": ppm, "bits": BITS_PER_MODEL_RUN,
            "settled": 0, "offsets": "drawn", "seed": 1 if ppm > 0 else 2,
            "step_at_count": f"{STEP_SHARE:.6f}", "step_v": step, "temp_from": temps[0], "temp_to": temps[1],
            "trace": folder / f"trace_{name}.txt"}, training_may_fail=True)
        if "train_error" in figures:
            print(f"{name}_train_error = {figures['train_error']:.0f}")
            failed.append(name)
            bits[name] = 0
            continue
        write_scan(folder / f"scan_{name}.txt", scan_points((folder / f"model_{name}.log").read_text()))
        errors += need(figures, "errors", name)
        bits[name] = need(figures, "bits", name)
        lock.append(need(figures, "lock_us", name))
        widths[name] = need(figures, "scan_width_codes", name)
        print(f"{name}_errors = {need(figures, 'errors', name):.0f}")
        print(f"{name}_bits = {need(figures, 'bits', name):.0f}")
        print(f"{name}_lock_us = {lock[-1]:.3f}")
        print(f"{name}_scan_width_codes = {widths[name]:.0f}")
        print(f"{name}_scans = {need(figures, 'scans', name):.0f}")
        print(f"{name}_count_us = {need(figures, 'count_us', name):.3f}")
        print(f"{name}_step_us = {need(figures, 'step_us', name):.3f}")
        print(f"{name}_step_input_ua = {need(figures, 'step_input_ua', name):.3f}")
        for key in late:
            late[key] += need(figures, key, name)
            print(f"{name}_{key} = {need(figures, key, name):.0f}")
        for key in rates:
            rates[key] = max(rates[key], need(figures, key, name))
            print(f"{name}_{key} = {need(figures, key, name):.3e}")
    # Each run must count its own 10^6 bits, so bits is the smaller count of the two, and a run whose training
    # gave up counts none. Its errors, lock time and scan are unknown, so those figures are left out.
    print(f"bits = {min(bits.values()):.0f}")
    print(f"bits_total = {sum(bits.values()):.0f}")
    if failed:
        print(f"note: training failed in the {' and '.join(failed)} run; errors, lock time and scan width are not printed")
        return
    print(f"errors = {errors:.0f}")
    print(f"lock_us = {max(lock):.3f}")
    print(f"scan_width_codes = {scanned_width(widths):.0f}")
    for key, value in late.items():
        print(f"{key} = {value:.0f}")
    for key, value in rates.items():
        print(f"{key} = {value:.3e}")
    eye_edges(folder, params, ipp)


def eye_edges(folder, params, ipp):
    """The model's noise-free eye as the bursts see it at +-300 ppm, for the bathtub plot."""
    lines = ["# run " + " ".join(BURST_EDGES)]
    for name, ppm in (("plus", 300), ("minus", -300)):
        eye = run_model(folder, f"eye_{name}", model_binary("Veye_tb"), {
            "params": params, "ipp": ipp, "code": 0, "lane_phase": 1, "noise": 0, "jitter": 0, "burst_ppm": ppm})
        lines.append(name + " " + " ".join(f"{need(eye, edge, 'eye'):.0f}" for edge in BURST_EDGES))
    (folder / "scan_eye.txt").write_text("\n".join(lines) + "\n")


def error_estimate(folder, eye, samples, ipp, terms):
    """Sensitivity at 1e-12 and the Q at 20 uApp from the model's noise-free data samples at the lane's code.

    The samples, noise and jitter are the model's at the code and trims that the lane runs. The rate against
    code at the bench's photocurrent goes to ber_by_code.txt for the bathtub plot.
    """
    names = ["noise_v", "noise_band_hz", "swing_v", "clock_jitter_ps", "data_jitter_ps", "sampler_noise_mv"]
    values = {name: need(eye, name, "eye") for name in names}
    try:
        table = sensitivity.read_samples(samples)
        bare = sensitivity.estimate(table, ipp, values)
        result = sensitivity.estimate(table, ipp, values, terms)
    except ValueError as error:
        raise SystemExit(f"lane: error estimate failed: {error}")
    sensitivity.write_by_code(folder / "ber_by_code.txt", result["by_code"], ipp)
    print(f"noise_band_hz = {values['noise_band_hz']:.4g}")
    print(f"noise_v = {values['noise_v']:.6g}")
    for name, value in terms.items():
        print(f"estimate_{name} = {value:.4g}")
    for uapp, ber in result["curve"].items():
        print(f"ber_{uapp}uapp = {ber:.3e}")
    print(f"sensitivity_noise_only_uapp = {bare['sensitivity_uapp']:.2f}")
    print(f"sensitivity_uapp = {result['sensitivity_uapp']:.2f}")
    print(f"q_20uapp = {result['q_20uapp']:.3f}")


def model_param(path, name):
    """A scalar of the model's parameter file, whose lines are name, index and value."""
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == name and fields[1] == "0":
            try:
                return float(fields[2])
            except ValueError:
                break
    raise SystemExit(f"lane: {path} holds no number for {name}")


def pin_transfers(folder):
    """LA output per volt on each pin, from the lane's .ac runs that drive the pins in turn."""
    output, nodes, frequency = [], [], None
    try:
        for pin in interference.PINS:
            found, vectors = interference.read_complex(folder / f"lane_ac_{pin}.txt", 1 + len(interference.PINS))
            if frequency is not None and not np.allclose(found, frequency, rtol=1e-9):
                raise ValueError(f"lane_ac_{pin}.txt has other frequencies")
            frequency = found
            output.append(vectors[0])
            nodes.append(vectors[1:])
        return frequency, interference.pin_transfers(output, nodes)
    except ValueError as error:
        raise SystemExit(f"lane: pin transfers: {error}") from None


def pin_interference(folder, analog, instants, zt):
    """Interference in the LA's linear output from the pins' movement over whole words of the window, at its
    largest over the data-sampling instants."""
    frequency, transfers = pin_transfers(folder)
    stop = COMPARE_START + np.floor((analog["time"][-1] - COMPARE_START) / WORD) * WORD
    waveforms = {}
    for rail in RAILS:
        waveforms[f"vss_{rail}"] = analog[f"ground_{rail}"]
        waveforms[f"vdd_{rail}"] = analog[f"ground_{rail}"] + analog[f"rail_{rail}"]
    try:
        grid, total, peaks = interference.interference(analog["time"], waveforms, frequency, transfers, COMPARE_START, stop)
        sampled = interference.peak_at(grid, total, instants)
    except ValueError as error:
        raise SystemExit(f"lane: interference: {error}") from None
    for pin, value in peaks.items():
        print(f"interference_{pin}_ua = {value / zt * 1e6:.4f}")
    print(f"interference_peak_ua = {np.abs(total).max() / zt * 1e6:.4f}")
    print(f"interference_ua = {sampled / zt * 1e6:.4f}")
    return sampled


def handoff(folder, params, ipp):
    """Code and trims that the logic and training code find on the model at the lane's own conditions."""
    figures = run_model(folder, "model_handoff", model_binary("Vmodel_tb"), {
        "mode": "handoff", "params": params, "ipp": ipp, "ppm": 0, "lane_phase": 1, "offsets": "nominal",
        "settled": 1})
    lock_code = int(round(need(figures, "code", "handoff")))
    trims = {sampler: int(round(need(figures, f"trim_{sampler}", "handoff"))) for sampler in SAMPLERS}
    if not 0 <= lock_code <= 63:
        raise SystemExit(f"lane: the model handed over code {lock_code}")
    shift = centre_shift(scan_points((folder / "model_handoff.log").read_text()), lock_code)
    eyes = {}
    for name, at in (("lock", lock_code), ("centre", (lock_code + shift) % 64)):
        eyes[name] = run_model(folder, f"model_eye_{name}", model_binary("Veye_tb"), {
            "params": params, "ipp": ipp, "code": at, "lane_phase": 1, "noise": 0, "jitter": 0,
            "samples": folder / f"samples_{name}.txt", **{f"trim_{sampler}": trims[sampler] for sampler in SAMPLERS}})
    margins = {name: need(eye, "margin_codes", "eye") for name, eye in eyes.items()}
    # The scanned centre comes from the noisy model, while the lane's devices are silent, so the code moves
    # only where the noise-free eye of the model agrees that the centre has more margin.
    moved = shift != 0 and margins["centre"] > margins["lock"]
    print(f"lock_code = {lock_code}")
    print(f"scan_shift_codes = {shift}")
    print(f"lock_margin_codes = {margins['lock']:.0f}")
    print(f"centre_margin_codes = {margins['centre']:.0f}")
    print(f"code_moved = {int(moved)}")
    chosen = "centre" if moved else "lock"
    return (lock_code + shift) % 64 if moved else lock_code, trims, eyes[chosen], folder / f"samples_{chosen}.txt"


def centre_shift(rows, lock_code):
    """Whole codes from the lock code to the centre of the hand-off run's scan, toward the lock code.

    The hand-off runs at 0 ppm, so each point is placed at the code it was applied at (the code at its burst
    plus its offset), which removes the lock point's own dither from the scan.
    """
    first = [row for row in rows if row[0] == 1]
    clean = {(row[5] + row[2] - lock_code + 32) % 64 - 32 for row in first if row[3] == 0}
    failed = {(row[5] + row[2] - lock_code + 32) % 64 - 32 for row in first if row[3] != 0}
    if 0 in failed:
        raise SystemExit("lane: the hand-off run's scan has errors at the lock code")
    # The lock code dithers by a code between bursts, so some applied codes are never tried, the lock code
    # itself among them. Each edge is the outermost clean code inside the nearest failed one.
    above = min((position for position in failed if position > 0), default=32)
    below = max((position for position in failed if position < 0), default=-33)
    inside = [position for position in clean if below < position < above]
    if not inside or min(inside) > 1 or max(inside) < -1:
        raise SystemExit("lane: the hand-off run's scan has no clean point next to the lock code")
    upper = max(inside)
    lower = min(inside)
    centre = (upper + lower) / 2
    return int(centre) if abs(centre) >= 1 else 0


def main():
    parser = argparse.ArgumentParser(description="model runs and the whole transistor lane at one corner")
    parser.add_argument("--model", action="store_true", help="the model bench: block measurements and the model runs only")
    parser.add_argument("--standin", default="", help="comma-separated blocks to replace by behavioural stand-ins, or 'all'")
    parser.add_argument("--code", type=int, help="interpolator code, instead of the model's hand-off (trims then zero)")
    args = parser.parse_args()
    standin = [name for name in args.standin.split(",") if name]
    folder, header, netlist, vdd, ipp = corner.corner_setup(standin)

    if args.code is None:
        params = measure_blocks(folder, standin)
        if args.model:
            model_bench(folder, params, vdd, ipp)
            return
        code, trims, eye, sample_file = handoff(folder, params, ipp)
        model_height = need(eye, "eye_height_mv", "eye")
        print(f"model_eye_height_mv = {model_height:.2f}")
        print(f"model_margin_codes = {need(eye, 'margin_codes', 'eye'):.0f}")
    else:
        code, trims, model_height = args.code, dict.fromkeys(SAMPLERS, 0), None
    print(f"code = {code}")
    for sampler in SAMPLERS:
        print(f"trim_{sampler} = {trims[sampler]}")

    # The whole lane's operating point is solved on its own first, from node sets of the front end's, and the
    # transient then starts from node sets of every node of it. Within a transient run, the same operating
    # point has failed every stepping method at ss, -40 C, where an op analysis of the same deck converged.
    bits = stimulus.prbs7(BITS_SENT)
    stop = LEAD + BITS_SENT * UI
    deck = partial(lane_deck, header, netlist, code, trims, bits, ipp, stop)
    # Stand-in blocks have other inner nodes, and nodes that only XSPICE devices read, which KLU can't take
    # node sets on. Their lane converges directly.
    if standin:
        starts = ""
    else:
        frontend = frontend_operating_point(folder, header, netlist, ipp)
        starts = all_nodesets(lane_operating_point(folder, deck, frontend))
    run_ngspice(folder, "lane", deck(starts))

    names = ["clk_div"] + [f"rxd{n}" for n in range(8)] + [f"rxe{n}" for n in range(8)]
    words = read_columns(folder / "words.txt", names)
    data, edge = decode_words(words, vdd)
    errors, count, offset = measure.compare_bits(data, stimulus.prbs7(127))
    edge_errors, edge_count = edge_check(data, edge)

    analog = read_columns(folder / "analog.txt", ["eye", "ck_i", "ck_ib"] +
                          [f"{name}_{rail}" for rail in RAILS for name in ("current", "rail", "ground")])
    window = (COMPARE_START, analog["time"][-1])
    energy = {rail: measure.energy_pj(analog["time"], -analog[f"current_{rail}"], vdd, 1 / UI, *window) for rail in RAILS}
    ripple = {rail: peak_to_peak(analog["time"], analog[f"rail_{rail}"], *window) for rail in RAILS}
    bounce = {rail: peak_to_peak(analog["time"], analog[f"ground_{rail}"], *window) for rail in RAILS}
    instants = np.sort(np.concatenate([measure.crossings(analog["time"], analog[name], vdd / 2, +1) for name in ("ck_i", "ck_ib")]))
    instants = instants[instants > COMPARE_START]
    samples = np.interp(instants, analog["time"], analog["eye"])
    if not ((samples > 0).any() and (samples < 0).any()):
        raise SystemExit("lane: the samples at the data clock edges all have one sign")
    height = samples[samples > 0].min() - samples[samples < 0].max()
    lead = lead_offset(analog["time"], analog["eye"])

    print(f"errors = {errors}")
    print(f"bits = {count}")
    print(f"edge_errors = {edge_errors}")
    print(f"edge_bits = {edge_count}")
    print(f"energy_pj = {sum(energy.values()):.3f}")
    print(f"energy_slice_pj = {sum(energy[rail] for rail in ANALOG_RAILS):.3f}")
    print(f"energy_logic_pj = {energy['dig']:.3f}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"lead_offset_mv = {abs(lead) * 1e3:.3f}")
    for rail in RAILS:
        print(f"ripple_{rail}_mv = {ripple[rail] * 1e3:.3f}")
        print(f"ground_bounce_{rail}_mv = {bounce[rail] * 1e3:.3f}")
    # The logic's rails feed no analog circuit, so the analog rows leave them out.
    print(f"supply_ripple_mv = {max(ripple[rail] for rail in ANALOG_RAILS) * 1e3:.3f}")
    print(f"ground_bounce_mv = {max(bounce[rail] for rail in ANALOG_RAILS) * 1e3:.3f}")
    if model_height is not None:
        print(f"eye_error_pct = {abs(model_height - height * 1e3) / (height * 1e3) * 100:.2f}")

    # TIMING AGAINST THE MODEL
    phases = crossing_phases(analog["time"], analog["eye"], analog["ck_i"], vdd / 2, COMPARE_START)
    margin = crossing_margin(analog["time"], analog["eye"], (analog["ck_i"], analog["ck_ib"]), vdd / 2, COMPARE_START)
    lane_crossings = {name: phase_mean(values) * 1e12 for name, values in phases.items()}
    print(f"crossing_rise_ps = {lane_crossings['rise']:.2f}")
    print(f"crossing_fall_ps = {lane_crossings['fall']:.2f}")
    print(f"lane_margin_ps = {margin * 1e12:.2f}")
    print(f"lane_margin_codes = {margin * 1e12 / CODE_PS:.2f}")
    if model_height is None:
        return
    # An eye run that prints no crossings fails here, after the lane's own figures.
    model_crossings = {name: need(eye, f"crossing_{name}_ps", "eye") for name in ("rise", "fall")}
    print(f"model_crossing_rise_ps = {model_crossings['rise']:.2f}")
    print(f"model_crossing_fall_ps = {model_crossings['fall']:.2f}")
    # Differences are taken on the circle of one UI, as the means are.
    differences = [(model_crossings[name] - lane_crossings[name] + UI * 0.5e12) % (UI * 1e12) - UI * 0.5e12 for name in ("rise", "fall")]
    print(f"timing_error_ps = {max(abs(value) for value in differences):.2f}")

    # ERROR ESTIMATE
    interference_v = pin_interference(folder, analog, instants, model_param(params, "zt_ohm"))
    error_estimate(folder, eye, sample_file, ipp, {"offset_mv": RESIDUAL_OFFSET_MV, "interference_mv": interference_v * 1e3,
                                               "dither_codes": DITHER_CODES})


def peak_to_peak(time, values, start, stop):
    """Peak-to-peak of a waveform over a window, the samples at its ends interpolated."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2 or not np.all(np.isfinite(values)):
        raise SystemExit("lane: a rail waveform is empty or not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise SystemExit(f"lane: window {start} to {stop} is outside the waveform")
    inside = (time > start) & (time < stop)
    window = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(window.max() - window.min())


def crossing_phases(time, eye, ck_i, level, start):
    """Rising and falling zero crossings of the LA output after start, each as its phase on the data-sampling grid.

    The phase is the time from the last ck_i rising edge before the crossing, modulo the UI, so ck_ib's edges
    sit at 0 as well.
    """
    edges = measure.crossings(time, ck_i, level, +1)
    phases = {}
    for name, sign in (("rise", +1), ("fall", -1)):
        found = measure.crossings(time, eye, 0.0, sign)
        found = found[found > max(start, edges[0] if edges.size else np.inf)]
        if found.size == 0:
            raise SystemExit(f"lane: the LA output has no {name} crossing after a ck_i edge in the compared window")
        last = edges[np.searchsorted(edges, found, side="right") - 1]
        phases[name] = (found - last) % UI
    return phases


def phase_mean(phases, period=UI):
    """Mean of phases on the circle of one period, so a spread across the wrap averages to the wrap."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(phases) / period)))
    return float(angle / (2 * np.pi) * period % period)


def crossing_margin(time, eye, clocks, level, start):
    """Smallest distance from any zero crossing of the LA output after start to the nearest data-sampling instant."""
    instants = np.sort(np.concatenate([measure.crossings(time, clock, level, +1) for clock in clocks]))
    found = measure.crossings(time, eye, 0.0)
    found = found[found > start]
    if instants.size == 0 or found.size == 0:
        raise SystemExit("lane: no crossing or no sampling instant in the compared window")
    after = np.clip(np.searchsorted(instants, found), 1, instants.size - 1)
    distance = np.minimum(np.abs(found - instants[after - 1]), np.abs(instants[after] - found))
    return float(distance.min())


def lead_offset(time, eye):
    """Mean LA output over the lead, where the photocurrent holds its mean and the clocks run."""
    inside = (time >= 0.0) & (time <= LEAD)
    if inside.sum() < 10:
        raise SystemExit("lane: too few samples over the lead")
    span = time[inside]
    values = eye[inside]
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span)) / (span[-1] - span[0]))


if __name__ == "__main__":
    main()
