import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import logic_bench
import sensitivity

MODEL = Path(__file__).resolve().parents[1] / "model"
BLOCKS = ["rx_model.sv", "channel.sv", "front_end.sv", "sampler.sv", "interpolator.sv", "deserialiser.sv"]
SWING_V = 0.2
CENTRED_CODE = 20
CROSSING_CODE = 35
DECIDE_MV = (20, 5, 2, 1, 0.5, 0.2)
DECIDE_PS = (180, 215, 240, 260, 300, 380)

def model_probe(name, body):
    """A bench that holds the model at a fixed code with the loop held and runs body after 2 ps."""
    return f"""
`timescale 1ps/1fs
module {name};
  logic [5:0] trim = 6'd0;
  logic clk_div, clk_word;
  logic [7:0] rxd, rxe;

  rx_model model (.th(16'hffff), .si(1'b1), .sq(1'b1), .trim_d0(trim), .trim_d1(trim), .trim_e0(trim),
                  .trim_e1(trim), .cal(1'b0), .hold(1'b1), .fast(1'b0),
                  .clk_div(clk_div), .clk_word(clk_word), .rxd(rxd), .rxe(rxe));
{body}
endmodule
"""


PROBE = model_probe("probe", """
  initial begin
    #2;
    $display("limited %.9f %.9f %.9f", model.front.quiet_v(0.1), model.front.quiet_v(0.2), model.front.quiet_v(-1.0));
    $finish;
  end""")

RANDOM = """
module draws;
  `include "assumptions.svh"
  initial begin
    real gauss, sum, squares, uniform;
    random_start(1, 0);
    sum = 0.0;
    squares = 0.0;
    uniform = 0.0;
    for (int i = 0; i < 10000; i++) begin
      gauss = random_gauss();
      sum += gauss;
      squares += gauss * gauss;
      if (i < 5)
        $display("draw %.17g", gauss);
    end
    for (int i = 0; i < 10000; i++)
      uniform += random_uniform();
    $display("mean %.9f", sum / 10000.0);
    $display("sigma %.9f", $sqrt(squares / 10000.0 - (sum / 10000.0) ** 2));
    $display("uniform %.9f", uniform / 10000.0);
  end
endmodule
"""


def write_params(path, drop=None, extra=""):
    """Typical-corner parameters with a three-pole front end, as plain model parameter lines."""
    step, length, bandwidth, zt = 5.0, 6000.0, 1.8e9, 10 ** (82 / 20)
    tau = 1e12 / (2 * math.pi * bandwidth / math.sqrt(2 ** (1 / 3) - 1))
    fine = np.arange(0, length + 1000, 1.0)
    signal = list(np.clip(fine / 75, 0, 1) - np.clip((fine - 500) / 75, 0, 1))
    decay = math.exp(-1.0 / tau)
    for _ in range(3):
        state, filtered = 0.0, []
        for value in signal:
            state = decay * state + (1 - decay) * value
            filtered.append(state)
        signal = filtered
    pulse = np.interp(np.arange(int(length / step) + 1) * step - 250, fine, np.array(signal) * zt, left=0.0)
    codes = np.arange(64)
    phase = codes * 1000 / 64 + 20 * np.sin(2 * np.pi * codes / 16)
    lines = [f"{name} 0 {value}" for name, value in {
        "corner": 0, "vdd_v": 1.8, "temp_c": 27, "pulse_step_ps": step, "zt_ohm": zt, "swing_v": SWING_V,
        "noise_v": 0.012, "loop_corner_hz": 1e6, "loop_fast_ratio": 11, "sink_max_a": 400e-6, "fe_supply_a_per_v": 10e-6,
        "sampler_offset_mv": 1.0, "trim_step_mv": 2.0, "regen_tau_ps": 40, "noise_band_hz": 2e10,
        "clock_delay_vdd_ps_per_v": -300, "clk_div_delay_ps": 850, "ipp_a": 20e-6}.items()]
    lines += [f"decide_mv {n} {value}" for n, value in enumerate(DECIDE_MV)]
    lines += [f"decide_ps {n} {value}" for n, value in enumerate(DECIDE_PS)]
    lines += [f"pulse_v {n} {value:.9g}" for n, value in enumerate(pulse)]
    lines += [f"ck_i_ps {n} {value:.6f}" for n, value in enumerate((300 + phase) % 1000)]
    lines += [f"ck_ib_ps {n} {value:.6f}" for n, value in enumerate((803 + phase) % 1000)]
    lines += [f"clock_delay_temp_ps {n} {value}" for n, value in enumerate((-22, 0, 24))]
    if drop:
        lines = [line for line in lines if not re.match(drop, line)]
    path.write_text("# test parameters\n" + "\n".join(lines) + "\n" + extra)
    return path


def compile_bench(folder, bench, top):
    source = folder / f"{top}.sv"
    source.write_text(bench)
    image = folder / f"{top}.vvp"
    files = [str(MODEL / name) for name in BLOCKS]
    subprocess.run(["iverilog", "-g2012", "-I", str(MODEL), "-s", top, "-o", str(image), *files, str(source)],
                   check=True)
    return image


def run(image, *plusargs, check=True):
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=1800)
    if check and done.returncode != 0:
        raise AssertionError(f"vvp failed:\n{done.stdout}\n{done.stderr}")
    return done


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def params(folder):
    return write_params(folder / "test.params")


@pytest.fixture(scope="module")
def eye(folder):
    image = folder / "eye.vvp"
    files = [str(MODEL / name) for name in BLOCKS + ["eye_tb.sv"]]
    subprocess.run(["iverilog", "-g2012", "-I", str(MODEL), "-s", "eye_tb", "-o", str(image), *files], check=True)
    return image


# FRONT END
def test_tanh_compression(folder, params):
    image = compile_bench(folder, PROBE, "probe")
    done = run(image, f"+params={params}", "+settled=1", "+noise=0")
    values = [float(word) for word in re.search(r"limited (\S+) (\S+) (\S+)", done.stdout).groups()]
    expected = [SWING_V * math.tanh(linear / SWING_V) for linear in (0.1, 0.2, -1.0)]
    assert values == pytest.approx(expected, abs=1e-9)
    # 0.2 V in gives 152 mV out, 24 % compression
    assert values[1] == pytest.approx(0.15232, abs=1e-5)


# SUPPLY-INDUCED JITTER
@pytest.mark.parametrize("corner, per_volt", [(0, -300), (1, 300)])
def test_supply_jitter_from_the_stated_ripple(folder, corner, per_volt):
    """10 mVpp on vdd_ck as a sinusoid is 3.536 mV rms, whatever the corner and the sign of the sensitivity."""
    params = write_params(folder / f"supply_{corner}.params", drop=r"(corner|clock_delay_vdd_ps_per_v) ",
                          extra=f"corner 0 {corner}\nclock_delay_vdd_ps_per_v 0 {per_volt}\n")
    image = compile_bench(folder, PROBE, "probe")
    values = figures(run(image, f"+params={params}", "+settled=1", "+noise=0").stdout)
    assert values["supply_jitter_ps"] == pytest.approx(1.0607, abs=1e-4)
    assert values["clock_jitter_ps"] == pytest.approx(math.sqrt(1 + 1.0607 ** 2), abs=1e-4)


# RANDOM NUMBERS
def draw(folder, simulator):
    source = folder / "draws.sv"
    source.write_text(RANDOM)
    if simulator == "icarus":
        image = folder / "draws.vvp"
        subprocess.run(["iverilog", "-g2012", "-I", str(MODEL), "-o", str(image), str(source)], check=True)
        return run(image).stdout
    build = folder / "draws_verilator"
    subprocess.run(["verilator", "--binary", "-I" + str(MODEL), "--Mdir", str(build), "-o", "draws", str(source)],
                   check=True, capture_output=True)
    return subprocess.run([str(build / "draws")], check=True, capture_output=True, text=True).stdout


def test_gaussian_mean_and_sigma(folder):
    text = draw(folder, "icarus")
    mean = float(re.search(r"mean (\S+)", text)[1])
    sigma = float(re.search(r"sigma (\S+)", text)[1])
    uniform = float(re.search(r"uniform (\S+)", text)[1])
    # three standard errors over 10^4 draws
    assert abs(mean) < 0.03
    assert abs(sigma - 1.0) < 0.03
    assert abs(uniform - 0.5) < 0.009


def test_same_numbers_in_both_simulators(folder):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    icarus = [line for line in draw(folder, "icarus").splitlines() if line.startswith(("draw", "mean", "sigma"))]
    verilator = [line for line in draw(folder, "verilator").splitlines() if line.startswith(("draw", "mean", "sigma"))]
    assert len(icarus) == 7
    assert icarus == verilator


# PARAMETER FILE
GARBLED = {
    "unknown name": dict(extra="gain_db 0 12\n", message="unknown name 'gain_db'"),
    "missing name": dict(drop=r"swing_v ", message="has no swing_v"),
    "missing entry": dict(drop=r"ck_ib_ps 17 ", message="entries of ck_ib_ps"),
    "index out of range": dict(extra="ck_i_ps 64 3.0\n", message="ck_i_ps index 64 is out of range"),
    "repeated entry": dict(extra="zt_ohm 0 1000\n", message="entries of zt_ohm"),
    "missing table entry": dict(drop=r"decide_ps 3 ", message="entries of decide_ps"),
    "missing noise band": dict(drop=r"noise_band_hz ", message="has no noise_band_hz"),
    "missing supply sensitivity": dict(drop=r"clock_delay_vdd_ps_per_v ", message="has no clock_delay_vdd_ps_per_v"),
    "missing supply current": dict(drop=r"fe_supply_a_per_v ", message="has no fe_supply_a_per_v"),
    "table out of range": dict(extra="decide_mv 6 0.1\n", message="decide_mv index 6 is out of range"),
    "bad value": dict(extra="decide_ps 0 1.5.2\n", message="bad value '1.5.2'"),
    "bad index": dict(extra="decide_ps x 150\n", message="bad index 'x'"),
    "extra word": dict(extra="decide_ps 0 150 ps\n", message="is not `name index value`"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_reader_rejects_a_garbled_file(folder, eye, case):
    garbled = GARBLED[case]
    path = write_params(folder / f"garbled_{case.replace(' ', '_')}.params", garbled.get("drop"),
                        garbled.get("extra", ""))
    done = run(eye, f"+params={path}", f"+code={CENTRED_CODE}", "+noise=0", "+jitter=0", check=False)
    assert done.returncode != 0
    assert garbled["message"] in done.stdout + done.stderr
    assert "eye_height_mv" not in done.stdout


def test_reader_needs_a_file(eye, folder):
    done = run(eye, f"+params={folder / 'absent.params'}", "+code=20", "+noise=0", "+jitter=0", check=False)
    assert done.returncode != 0
    assert "cannot open parameter file" in done.stdout + done.stderr


# EYE MODE
@pytest.fixture(scope="module")
def eye_runs(eye, params):
    results = {}
    for code in (CENTRED_CODE, CROSSING_CODE):
        done = run(eye, f"+params={params}", f"+code={code}", "+noise=0", "+jitter=0", "+lane_phase=1")
        results[code] = figures(done.stdout)
    return results


def test_centred_code_has_the_larger_eye(eye_runs):
    centred, crossing = eye_runs[CENTRED_CODE], eye_runs[CROSSING_CODE]
    assert centred["eye_height_mv"] > 2 * crossing["eye_height_mv"]
    assert centred["margin_codes"] > crossing["margin_codes"]
    assert centred["model_asserts"] == 0
    assert 0 < centred["fe_delay_ps"] < 2000


def ck_i_phase(code):
    """ck_i of the test parameters, unwrapped from code 0."""
    return 300 + code * 1000 / 64 + 20 * math.sin(2 * math.pi * code / 16)


def test_crossings_follow_the_sampling_clock(eye_runs):
    """The data and its crossings stay put while ck_i moves with the code, so the phase moves the other way."""
    moved = ck_i_phase(CROSSING_CODE) - ck_i_phase(CENTRED_CODE)
    for edge in ("rise", "fall"):
        centred = eye_runs[CENTRED_CODE][f"crossing_{edge}_ps"]
        crossing = eye_runs[CROSSING_CODE][f"crossing_{edge}_ps"]
        assert 0 <= centred < 500 and 0 <= crossing < 500
        assert (centred - moved - crossing + 250) % 500 - 250 == pytest.approx(0, abs=0.05)
    # a linear front end with a symmetric pulse crosses at the same mean phase either way
    centred = eye_runs[CENTRED_CODE]
    assert centred["crossing_rise_ps"] == pytest.approx(centred["crossing_fall_ps"], abs=2)


def test_eye_needs_noise_and_jitter_off(eye, params):
    done = run(eye, f"+params={params}", f"+code={CENTRED_CODE}", check=False)
    assert done.returncode != 0
    assert "eye_height_mv" not in done.stdout


# DECISION TIME
DECIDE_PROBE = model_probe("decide_probe", """
  real levels [9] = '{40.0, 20.0, 10.0, 3.0, 1.0, 0.7, 0.2, 0.1, -1.5};
  real deadlines [4] = '{150.0, 250.0, 300.0, 470.0};

  initial begin
    #2;
    foreach (levels[i])
      $display("time %.3f %.6f", levels[i], model.d0.decide_time_ps(levels[i]));
    foreach (deadlines[i])
      $display("late %.1f %.9f", deadlines[i], model.d0.late_level_mv(deadlines[i]));
    $finish;
  end""")
REGEN_TAU_PS = 40


def decide_time(level):
    """The decision time of the test table, interpolated in ln|v| and extrapolated with its time constant."""
    level = abs(level)
    if level >= DECIDE_MV[0]:
        return DECIDE_PS[0]
    if level < DECIDE_MV[-1]:
        return DECIDE_PS[-1] + REGEN_TAU_PS * math.log(DECIDE_MV[-1] / level)
    return float(np.interp(-math.log(level), [-math.log(v) for v in DECIDE_MV], DECIDE_PS))


def test_decision_time_from_the_table(folder, params):
    image = compile_bench(folder, DECIDE_PROBE, "decide_probe")
    done = run(image, f"+params={params}", "+settled=1", "+noise=0")
    times = {float(a): float(b) for a, b in re.findall(r"(?m)^time (\S+) (\S+)$", done.stdout)}
    assert len(times) == 9
    for level, time in times.items():
        assert time == pytest.approx(decide_time(level), abs=1e-3)
    # 1 mV halfway in ln|v| from 1 mV to 0.5 mV, and the extrapolation below 0.2 mV
    assert times[0.7] == pytest.approx(260 + 40 * math.log(1 / 0.7) / math.log(2), abs=1e-3)
    assert times[0.1] == pytest.approx(380 + 40 * math.log(2), abs=1e-3)
    late = {float(a): float(b) for a, b in re.findall(r"(?m)^late (\S+) (\S+)$", done.stdout)}
    assert late[150.0] < 0
    for deadline in (250.0, 300.0, 470.0):
        assert decide_time(late[deadline]) == pytest.approx(deadline, abs=1e-3)
    assert late[470.0] == pytest.approx(0.2 * math.exp(-90 / 40), rel=1e-6)


# SUPPLY STEP IN THE COUNT
MODEL_SIM = Path(__file__).resolve().parents[1] / "build" / "model_sim"


def model_run(folder, params, *plusargs):
    binary = MODEL_SIM / "Vmodel_tb"
    if not binary.is_file():
        pytest.fail(f"{binary} is missing; make model builds it")
    return subprocess.run([str(binary), "+mode=run", f"+params={params}", "+ppm=300", "+bits=20000", "+settled=0",
                           "+offsets=drawn", "+seed=1", "+step_v=-0.09", *plusargs], capture_output=True, text=True,
                          cwd=folder, timeout=600)


def test_step_lands_in_the_count(folder, params):
    done = model_run(folder, params, "+step_at_count=0.45", "+temp_from=-40", "+temp_to=85")
    assert done.returncode == 0, done.stdout[-2000:]
    values = figures(done.stdout)
    assert values["errors"] == 0 and values["bits"] >= 20000 and values["model_asserts"] == 0
    # 45 % of 20000 bits is 562 words of 8 ns after the clear, give or take the checker's pipeline
    assert values["step_us"] - values["count_us"] == pytest.approx(0.45 * 20000 / 16 * 0.008, abs=0.1)
    assert re.search(r"(?m)^model: supply step at \S+ us, 90\d\d bits into the count, -0.9000 uA at the input$",
                     done.stdout)
    # 10 uA/V of the test parameters times the -90 mV step
    assert values["step_input_ua"] == pytest.approx(-0.9, abs=1e-4)
    for name in ("late_data", "late_edge", "late_data_rate", "late_edge_rate", "noise_band_hz", "noise_v"):
        assert name in values


STEP_PROBE = model_probe("step_probe", """
  initial begin
    #2;
    model.clocks.place_step(5000.0);
    #4000;
    $display("before %.6f %.9f %.9f", model.clocks.supply_step_v(4999.0), model.front.supply_a * 1e6,
             model.front.quiet_v(0.0));
    #4000;
    $display("after %.6f %.9f %.9f", model.clocks.supply_step_v(5000.0), model.front.supply_a * 1e6,
             model.front.quiet_v(0.0));
    $finish;
  end""")


@pytest.mark.parametrize("step_v", [-0.09, 0.09])
def test_step_moves_the_input_current_with_the_clock(folder, params, step_v):
    """The loop is held, so the step's current stays at the input as an offset of zt times the current."""
    image = compile_bench(folder, STEP_PROBE, "step_probe")
    done = run(image, f"+params={params}", "+settled=1", "+noise=0", f"+step_v={step_v}")
    before = [float(word) for word in re.search(r"before (\S+) (\S+) (\S+)", done.stdout).groups()]
    after = [float(word) for word in re.search(r"after (\S+) (\S+) (\S+)", done.stdout).groups()]
    assert before == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    current = 10e-6 * step_v
    assert after[0] == pytest.approx(step_v, abs=1e-9)
    assert after[1] == pytest.approx(current * 1e6, abs=1e-6)
    assert after[2] == pytest.approx(SWING_V * math.tanh(10 ** (82 / 20) * current / SWING_V), abs=1e-9)


def test_step_outside_the_count_fails(folder, params):
    """At 150 us the step meets the first eye scan, before the counters are cleared."""
    done = model_run(folder, params, "+step_at_us=150")
    assert done.returncode != 0
    assert "lands in 8 words that are not counted" in done.stdout


# EYE SCAN BURSTS
def test_bursts_without_offset_match_the_static_eye(eye, params):
    """With the code standing still the bursts see the static eye, give or take the lock code's dither."""
    done = run(eye, f"+params={params}", f"+code={CENTRED_CODE}", "+noise=0", "+jitter=0", "+lane_phase=1",
               "+burst_ppm=0")
    values = figures(done.stdout)
    for side, static in (("upper", values["clean_above_codes"]), ("lower", -values["clean_below_codes"])):
        low, high = values[f"burst_{side}_low_codes"], values[f"burst_{side}_high_codes"]
        assert low <= high <= low + 2
        assert low - 1 <= min(static, 16) <= high + 1
    # a wide eye on a clean three-pole front end
    assert values["burst_upper_low_codes"] >= 10 and values["burst_lower_high_codes"] <= -10


# EYE SCAN CASE OF THE LOGIC BENCH
SCAN_RUN = {"errors": 0, "bits": 100160, "scan_lower_codes": -13, "scan_upper_codes": 13, "scan_mean_before": -157.38,
            "scan_mean_after": -157.25, "model_asserts": 0}
BURST_EYE = {"burst_upper_low_codes": 13, "burst_upper_high_codes": 16, "burst_lower_low_codes": -15,
             "burst_lower_high_codes": -12}


def failed_checks(run, eye):
    return [reason for passed, reason in logic_bench.scan_checks(run, eye, "300") if not passed]


def test_scan_case_passes_a_scan_inside_the_model_eye():
    assert failed_checks(SCAN_RUN, BURST_EYE) == []


@pytest.mark.parametrize("change, words", [
    ({"scan_upper_codes": 11}, "upper edge +11"), ({"scan_upper_codes": 18}, "upper edge +18"),
    ({"scan_lower_codes": -10}, "lower edge -10"), ({"scan_lower_codes": 13}, "lower edge +13"),
    ({"scan_mean_after": -160.0}, "integrator mean moves"), ({"scan_mean_after": -154.5}, "integrator mean moves"),
    ({"errors": 1}, "1 errors"), ({"bits": 99000}, "0 errors in 99000 bits"), ({"model_asserts": 2}, "2 model")])
def test_scan_case_catches_each_miss(change, words):
    failed = failed_checks({**SCAN_RUN, **change}, BURST_EYE)
    assert len(failed) == 1 and words in failed[0]


def test_scan_case_fails_on_a_missing_figure():
    run = dict(SCAN_RUN)
    del run["scan_mean_after"]
    eye = dict(BURST_EYE)
    del eye["burst_upper_high_codes"]
    failed = failed_checks(run, eye)
    assert len(failed) == 1 and "scan_mean_after" in failed[0] and "burst_upper_high_codes" in failed[0]


def test_printed_figures_skip_log_lines():
    figures = logic_bench.printed_figures("fw word 3: scan point 0 errors 0\nscan_upper_codes = 13\nscan_mean_before = -157.38\n")
    assert figures == {"scan_upper_codes": 13.0, "scan_mean_before": -157.38}


# ERROR ESTIMATE
def synthetic_samples(margins_mv, slopes=None, threshold_mv=0.0, late_mv=0.0):
    margins = np.asarray(margins_mv, float)
    count = margins.size
    sent = (np.arange(count) % 2).astype(float)
    return {"steps": np.zeros(count), "clock": np.zeros(count), "time_ps": np.arange(count) * 500.0, "sent": sent,
            "linear_v": (2 * sent - 1) * margins * 1e-3, "slope_v_per_ps": np.zeros(count) if slopes is None
            else np.asarray(slopes, float), "threshold_mv": np.full(count, threshold_mv),
            "late_mv": np.full(count, late_mv)}


def test_rate_of_one_margin_is_its_tail():
    samples = synthetic_samples([60.0, 60.0])
    expected = 0.5 * math.erfc(6.0 / math.sqrt(2))
    assert math.exp(sensitivity.log_ber(samples, 1.0, 10.0, 0.0, 0.0, 0.2)) == pytest.approx(expected, rel=1e-9)
    # noise, sampler noise and jitter through the slope add in quadrature: 6, 0 and 8 mV make 10 mV
    samples = synthetic_samples([60.0, 60.0], slopes=[4e-3, -4e-3])
    assert math.exp(sensitivity.log_ber(samples, 1.0, 6.0, 0.0, 2.0, 0.2)) == pytest.approx(expected, rel=1e-9)
    # the late level comes off the margin
    samples = synthetic_samples([61.0, 61.0], late_mv=1.0)
    assert math.exp(sensitivity.log_ber(samples, 1.0, 10.0, 0.0, 0.0, 0.2)) == pytest.approx(expected, rel=1e-9)


def test_rate_is_the_mean_over_bits():
    samples = synthetic_samples([30.0, 50.0])
    expected = 0.5 * (0.5 * math.erfc(3.0 / math.sqrt(2)) + 0.5 * math.erfc(5.0 / math.sqrt(2)))
    assert math.exp(sensitivity.log_ber(samples, 1.0, 10.0, 0.0, 0.0, 0.2)) == pytest.approx(expected, rel=1e-9)
    # far tails stay finite in the log
    assert sensitivity.log_ber(synthetic_samples([500.0]), 1.0, 10.0, 0.0, 0.0, 0.2) == pytest.approx(
        -0.5 * 50 ** 2 - math.log(50 * math.sqrt(2 * math.pi)), abs=1e-3)


def test_sensitivity_of_a_linear_eye():
    """A margin of 7.0345 sigma gives 1e-12, so 100 mV at 20 uApp against 10 mV reaches it at 14.07 uApp."""
    samples = synthetic_samples([100.0, 100.0])
    assert sensitivity.q_inverse(1e-12) == pytest.approx(7.0345, abs=1e-3)
    found = sensitivity.sensitivity(samples, 20e-6, noise_mv=10.0, sampler_noise_mv=0.0, jitter_ps=0.0, swing_v=0.2)
    assert found == pytest.approx(20 * 7.0345 / 10, rel=1e-3)
    assert sensitivity.q_inverse(0.5 * math.erfc(9.0 / math.sqrt(2))) == pytest.approx(9.0, abs=1e-6)


LINEAR = dict(noise_mv=10.0, sampler_noise_mv=0.0, jitter_ps=0.0, swing_v=0.2)


def test_interference_comes_off_every_margin():
    """12 mV of interference on a 100 mV eye at 20 uApp: 70.345 + 12 mV of signal, so 16.47 uApp."""
    samples = synthetic_samples([100.0, 100.0])
    found = sensitivity.sensitivity(samples, 20e-6, interference_mv=12.0, **LINEAR)
    assert found == pytest.approx(20 * (70.345 + 12.0) / 100, rel=1e-3)


def test_offset_takes_the_worse_side():
    """An offset helps one polarity and hurts the other, so the rate is never below the centred one."""
    samples = synthetic_samples([60.0, 60.0])
    centred = sensitivity.log_ber(samples, 1.0, **LINEAR)
    moved = sensitivity.log_ber(samples, 1.0, offset_mv=5.0, **LINEAR)
    # 5 mV at the sampler is 5.02 mV in the linear output through the 200 mV tanh
    linear = 200.0 * math.atanh(5.0 / 200.0)
    expected = 0.5 * (0.5 * math.erfc((60.0 - linear) / 10.0 / math.sqrt(2)) + 0.5 * math.erfc((60.0 + linear) / 10.0 / math.sqrt(2)))
    assert math.exp(moved) == pytest.approx(expected, rel=1e-6)
    assert moved > centred
    # the sign of the samples' own threshold does not change the worse side
    shifted = synthetic_samples([60.0, 60.0], threshold_mv=2.0)
    mirrored = synthetic_samples([60.0, 60.0], threshold_mv=-2.0)
    assert sensitivity.log_ber(shifted, 1.0, offset_mv=5.0, **LINEAR) == pytest.approx(
        sensitivity.log_ber(mirrored, 1.0, offset_mv=5.0, **LINEAR), rel=1e-9)


def test_dither_averages_the_rate_over_the_codes():
    """Codes -1, 0 and +1 with margins 40, 60 and 50 mV: the mean of their three rates."""
    parts = []
    for steps, margin in ((-1, 40.0), (0, 60.0), (1, 50.0)):
        part = synthetic_samples([margin, margin])
        part["steps"] = np.full(2, float(steps))
        parts.append(part)
    samples = {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}
    expected = np.mean([0.5 * math.erfc(margin / 10.0 / math.sqrt(2)) for margin in (40.0, 60.0, 50.0)])
    assert math.exp(sensitivity.log_ber_dithered(samples, 1, 1.0, **LINEAR)) == pytest.approx(expected, rel=1e-9)
    # no dither reads the chosen code alone
    assert math.exp(sensitivity.log_ber_dithered(samples, 0, 1.0, **LINEAR)) == pytest.approx(
        0.5 * math.erfc(6.0 / math.sqrt(2)), rel=1e-9)
    # a dither wider than the samples fails
    with pytest.raises(ValueError):
        sensitivity.log_ber_dithered(samples, 2, 1.0, **LINEAR)
