#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import stimulus  # noqa: E402

UI = 500e-12
PERIOD = 1e-9
LEAD = 4e-9
BITS_SENT = 300
COMPARE_START = 16e-9
LEAVES = ["pad_esd", "tia", "offset_loop", "la_stage", "sampler", "pi", "clkbuf", "dff", "div2", "bias"]
PARENTS = ["spice/la.sp", "spice/deser.sp", "spice/rx_slice.sp"]
BENCH_MODELS = ["spice/channel.sp", "benches/lib/quad_clock.sp"]
STANDIN = ROOT / "benches/standin/blocks.sp"


# SETUP
def corner_setup(standin):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/lane"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.8))
    ipp = float(os.environ.get("SIGNOFF_IPP", 20e-6))
    if not header:
        corner = os.environ.get("LANE_PROCESS", "tt")
        header_file = folder / "header.spice"
        header_file.write_text(
            f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner}\n"
            f".temp {os.environ.get('SIGNOFF_TEMP', 27)}\n.param vdd={vdd}\n")
        header = str(header_file)
    blocks = subcircuits(STANDIN.read_text()) if standin else {}
    chosen = set(blocks) if standin == ["all"] else set(standin)
    if unknown := chosen - set(blocks):
        raise SystemExit(f"lane: no stand-in for {sorted(unknown)}")
    if netlist:
        cells = Path(netlist).read_text()
    else:
        cells = "\n".join((ROOT / f"spice/{cell}.sp").read_text() for cell in LEAVES if cell not in chosen)
    parents = [(ROOT / path).read_text() for path in PARENTS if Path(path).stem not in chosen]
    cells = drop_subcircuits(cells, chosen) + "\n" + "\n".join(blocks[name] for name in sorted(chosen))
    parents = [drop_subcircuits(text, chosen) for text in parents]
    models = "\n".join((ROOT / path).read_text() for path in BENCH_MODELS)
    return folder, header, cells + "\n" + "\n".join(parents) + "\n" + models, vdd, ipp


def subcircuits(text):
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match[1].lower()] = match[0]
    return found


def drop_subcircuits(text, names):
    for name, body in subcircuits(text).items():
        if name in names:
            text = text.replace(body, "")
    return text


def run_ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT, cwd=folder, env=environment)
    text = log.read_text(errors="replace")
    fatal = re.search(r"(?im)^.*(error|simulation\(s\) aborted|timestep too small|unable to open|doAnalyses).*$", text)
    if done.returncode != 0 or fatal and not re.search(r"(?i)no error", fatal[0]):
        raise SystemExit(f"lane: ngspice run {name} failed: {fatal[0].strip() if fatal else 'exit ' + str(done.returncode)}; see {log}")
    return text


def read_columns(path, names):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 2 * len(names):
        raise SystemExit(f"lane: {path} holds {data.shape} values, not {len(names)} vectors")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


# BENCH SOURCES
def driven(levels):
    lines = []
    for node, value in levels.items():
        lines.append(f"v_{node} {node}_drive 0 {value:.4f}")
        lines.append(f"r_{node} {node}_drive {node} 1k")
    return "\n".join(lines)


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
    return "ipd 0 iph pwl(" + " ".join(f"{time:.5e} {value:.5e}" for time, value in points) + ")"


# FRONT-END DELAY
def frontend_delay(folder, header, netlist, ipp):
    bits = stimulus.prbs7(40)
    deck = f"""* lane front-end delay
.include {header}
{netlist}
vip vdd 0 {{vdd}}
iref vdd iref_pin 50u
{photocurrent(bits, ipp)}
xchannel iph pad channel
{driven({"cal": 0, "fast": 0, "hold": 0})}
{FRONT_END}
{SAMPLER_LOADS}
.options klu
.save v(laoutp) v(laoutn)
.tran 10p {LEAD + len(bits) * UI}
.control
set num_threads=1
run
wrdata frontend.txt v(laoutp)-v(laoutn)
quit
.endc
.end
"""
    run_ngspice(folder, "frontend_delay", deck)
    table = read_columns(folder / "frontend.txt", ["diff"])
    times = measure.crossings(table["time"], table["diff"])
    times = times[times > LEAD + 6 * UI]
    if len(times) < 4:
        raise SystemExit("lane: the front end's output crossed zero fewer than 4 times")
    angles = 2 * np.pi * ((times - LEAD) % UI) / UI
    return float((np.angle(np.mean(np.exp(1j * angles))) % (2 * np.pi)) * UI / (2 * np.pi))


FRONT_END = """xpad pad core vdd 0 pad_esd
xtia core tiap tian ctlp ctln vbn_tia vdd 0 tia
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


# INTERPOLATOR PHASE TABLE
def clock_edges(folder, header, netlist, vdd, codes, name):
    """ck_i's rising edge, modulo the clock period, for each code held static."""
    listing = " ".join(str(code) for code in codes)
    deck = f"""* lane interpolator phase table
.include {header}
{netlist}
{CODE_PARAMS}
vip vdd 0 {{vdd}}
iref vdd iref_pin 50u
xbias iref_pin vbn_tia vbn_la vbn_loop vbn_pi vbn_ck vcm vdd 0 bias
xclock ckip ckin ckqp ckqn quad_clock
{CODE_DRIVERS}
xpid ckip ckin ckqp ckqn {THERMOMETER} si sq pidp pidn vbn_pi vdd 0 pi
xckd pidp pidn ck_i ck_ib vbn_ck vdd 0 clkbuf
xsampler_load laoutp laoutn ck_i cal vcm {' '.join(['trim_off'] * 6)} q qb vdd 0 sampler
v_cal cal 0 0
v_lap laoutp 0 {{vdd-0.1}}
v_lan laoutn 0 {{vdd-0.1}}
v_vcm vcm_drive 0 {{vdd-0.1}}
r_vcm vcm_drive vcm 1k
v_trim_off trim_off 0 0
cw_ck_load ck_i 0 90f
cw_ckb_load ck_ib 0 105f
.options klu
.save v(ck_i)
.tran 5p 6n
.control
set num_threads=1
foreach code {listing}
  alterparam code = $code
  reset
  run
  wrdata phase_$code v(ck_i)
  destroy all
end
quit
.endc
.end
"""
    run_ngspice(folder, name, deck)
    edges = {}
    for code in codes:
        table = read_columns(folder / f"phase_{code}", ["ck"])
        clock = measure.crossings(table["time"], table["ck"], vdd / 2, +1)
        clock = clock[clock > 3e-9]
        if not len(clock):
            raise SystemExit(f"lane: no clock edge at code {code}")
        edges[code] = float(clock[0] % PERIOD)
    return edges


def centre_code(folder, header, netlist, vdd, delay):
    """A coarse pass over every fourth code, then the codes around the best one."""
    coarse = clock_edges(folder, header, netlist, vdd, range(0, 64, 4), "phase_coarse")
    best, _ = choose_code(coarse, delay)
    fine = clock_edges(folder, header, netlist, vdd, [(best + step) % 64 for step in (-3, -2, -1, 1, 2, 3)], "phase_fine")
    return choose_code(coarse | fine, delay)


def choose_code(edges, delay):
    centre = (LEAD + delay + UI / 2) % UI
    distance = {code: abs(((edge - centre + UI / 2) % UI) - UI / 2) for code, edge in edges.items()}
    code = min(distance, key=distance.get)
    return code, distance[code]


# LANE
def lane_deck(header, netlist, code, bits, ipp, stop):
    trims = {f"trim_{sampler}_{bit}": 0.0 for sampler in ("d0", "d1", "e0", "e1") for bit in range(6)}
    controls = {"cal": 0.0, "fast": 0.0, "hold": 0.0} | trims
    trim_ports = " ".join(f"trim_{sampler}_{bit}" for sampler in ("d0", "d1", "e0", "e1") for bit in range(5, -1, -1))
    words = " ".join(f"rxd{n}" for n in range(7, -1, -1)) + " " + " ".join(f"rxe{n}" for n in range(7, -1, -1))
    saved = " ".join(f"v(rxd{n})" for n in range(8)) + " " + " ".join(f"v(rxe{n})" for n in range(8))
    return f"""* klarit lane
.include {header}
{netlist}
{CODE_PARAMS.replace("code=0", f"code={code}")}

* BENCH
vip vdd 0 {{vdd}}
iref vdd iref_pin 50u
{photocurrent(bits, ipp)}
xchannel iph pad channel
xclock ckip ckin ckqp ckqn quad_clock
{CODE_DRIVERS}
{driven(controls)}
v_rstb rstb_drive 0 pwl(0 0 3n 0 3.05n {{vdd}})
r_rstb rstb_drive rstb 1k

* SLICE
xrx pad ckip ckin ckqp ckqn iref_pin {THERMOMETER} si sq {trim_ports} cal fast hold rstb {words} clk_div clk_word vdd 0 rx_slice
cw_clk_div clk_div 0 20f
cw_clk_word clk_word 0 20f
{chr(10).join(f"cw_rxd{n} rxd{n} 0 5f{chr(10)}cw_rxe{n} rxe{n} 0 5f" for n in range(8))}

.options klu
.save v(clk_div) {saved} v(xrx.laoutp) v(xrx.laoutn) v(xrx.ck_i) v(xrx.ck_ib) i(vip)
.tran 20p {stop}
.control
set num_threads=1
run
wrdata words.txt v(clk_div) {saved}
wrdata analog.txt v(xrx.laoutp)-v(xrx.laoutn) v(xrx.ck_i) v(xrx.ck_ib) i(vip)
quit
.endc
.end
"""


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


def main():
    parser = argparse.ArgumentParser(description="whole transistor lane at one corner")
    parser.add_argument("--standin", default="", help="comma-separated blocks to replace by behavioural stand-ins, or 'all'")
    parser.add_argument("--code", type=int, help="interpolator code, instead of the one chosen from the eye")
    args = parser.parse_args()
    standin = [name for name in args.standin.split(",") if name]
    folder, header, netlist, vdd, ipp = corner_setup(standin)

    delay = frontend_delay(folder, header, netlist, ipp)
    print(f"fe_delay_ps = {delay * 1e12:.1f}")
    if args.code is None:
        code, distance = centre_code(folder, header, netlist, vdd, delay)
        print(f"centring_error_ps = {distance * 1e12:.1f}")
    else:
        code = args.code
    print(f"code = {code}")

    bits = stimulus.prbs7(BITS_SENT)
    stop = LEAD + BITS_SENT * UI
    run_ngspice(folder, "lane", lane_deck(header, netlist, code, bits, ipp, stop))

    names = ["clk_div"] + [f"rxd{n}" for n in range(8)] + [f"rxe{n}" for n in range(8)]
    words = read_columns(folder / "words.txt", names)
    data, edge = decode_words(words, vdd)
    errors, count, offset = measure.compare_bits(data, stimulus.prbs7(127))
    edge_errors, edge_count = edge_check(data, edge)

    analog = read_columns(folder / "analog.txt", ["eye", "ck_i", "ck_ib", "supply"])
    window = (COMPARE_START, analog["time"][-1])
    energy = measure.energy_pj(analog["time"], -analog["supply"], vdd, 1 / UI, *window)
    instants = np.sort(np.concatenate([measure.crossings(analog["time"], analog[name], vdd / 2, +1) for name in ("ck_i", "ck_ib")]))
    instants = instants[instants > COMPARE_START]
    samples = np.interp(instants, analog["time"], analog["eye"])
    height = samples[samples > 0].min() - samples[samples < 0].max() if (samples > 0).any() and (samples < 0).any() else 0.0

    print(f"errors = {errors}")
    print(f"bits = {count}")
    print(f"edge_errors = {edge_errors}")
    print(f"edge_bits = {edge_count}")
    print(f"energy_pj = {energy:.3f}")
    print(f"eye_height_mv = {height * 1e3:.2f}")


if __name__ == "__main__":
    main()
