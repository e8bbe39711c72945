"""Statistical bit error rate of the model's data samples, against photocurrent and against code."""
import argparse
import math
from pathlib import Path

import numpy as np

TARGET_BER = 1e-12
SEARCH_UAPP = (1.0, 1000.0)
COLUMNS = ["steps", "clock", "time_ps", "sent", "linear_v", "slope_v_per_ps", "threshold_mv", "late_mv"]


def read_samples(path):
    """The eye bench's data samples as a dict of numpy columns."""
    table = np.loadtxt(path, comments="#", ndmin=2)
    if table.shape[1] != len(COLUMNS) or table.shape[0] == 0:
        raise ValueError(f"{path}: expected rows of {len(COLUMNS)} columns")
    return {name: table[:, n] for n, name in enumerate(COLUMNS)}


def log_q(x):
    """ln Q(x) for the Gaussian tail Q(x) = erfc(x / sqrt 2) / 2, with the asymptotic series past x = 30."""
    x = np.asarray(x, float)
    out = np.empty_like(x)
    near = x < 30.0
    out[near] = np.log(0.5 * np.array([math.erfc(value / math.sqrt(2.0)) for value in x[near]]))
    far = x[~near]
    out[~near] = -0.5 * far ** 2 - np.log(far * math.sqrt(2.0 * math.pi)) + np.log1p(-1.0 / far ** 2 + 3.0 / far ** 4)
    return out


def q_inverse(ber):
    """The Q whose tail is ber, by bisection on ln Q."""
    if not 0.0 < ber < 0.5:
        raise ValueError(f"no Q for a rate of {ber}")
    low, high = 0.0, 60.0
    target = math.log(ber)
    for _ in range(100):
        middle = 0.5 * (low + high)
        if log_q([middle])[0] > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def log_ber(samples, scale, noise_mv, sampler_noise_mv, jitter_ps, swing_v, offset_mv=0.0, interference_mv=0.0):
    """ln of the mean over the samples of Q(margin / sigma).

    The margin is taken in the linear output before compression, from the sampler's threshold moved through
    the tanh, less the level below which the sampler resolves too late, so that a late decision counts as a
    wrong one. Noise and jitter are Gaussian, the jitter turned into voltage through the local slope. A
    residual offset moves the threshold either way and the worse side is kept; interference in the linear
    output takes its peak off every margin.
    """
    sign = 2.0 * samples["sent"] - 1.0
    linear_mv = samples["linear_v"] * scale * 1e3
    slope_mv = samples["slope_v_per_ps"] * scale * 1e3 * jitter_ps
    sigma_mv = np.sqrt(noise_mv ** 2 + sampler_noise_mv ** 2 + slope_mv ** 2)
    worst = -np.inf
    for side in ((1.0, -1.0) if offset_mv else (0.0,)):
        level = np.clip((samples["threshold_mv"] + side * offset_mv) / (swing_v * 1e3), -0.999, 0.999)
        threshold_mv = -swing_v * 1e3 * np.arctanh(level)
        margin_mv = sign * (linear_mv - threshold_mv) - samples["late_mv"] - interference_mv
        terms = log_q(margin_mv / sigma_mv)
        top = terms.max()
        worst = max(worst, float(top + math.log(np.exp(terms - top).mean())))
    return worst


def log_ber_dithered(samples, dither_codes, scale, **common):
    """ln of the rate averaged over the codes from -dither_codes to +dither_codes about the chosen one."""
    rates = [log_ber(at_steps(samples, steps), scale, **common) for steps in range(-dither_codes, dither_codes + 1)]
    top = max(rates)
    return float(top + math.log(np.mean(np.exp(np.array(rates) - top))))


def at_steps(samples, steps):
    chosen = samples["steps"] == steps
    if not chosen.any():
        raise ValueError(f"no samples at {steps} codes")
    return {name: column[chosen] for name, column in samples.items()}


def sensitivity(samples, ipp_run, dither_codes=0, **common):
    """Photocurrent in uApp at which the estimate reaches 1e-12, found by bisection on ln BER in ln ipp."""
    def gap(uapp):
        return log_ber_dithered(samples, dither_codes, uapp * 1e-6 / ipp_run, **common) - math.log(TARGET_BER)

    low, high = SEARCH_UAPP
    if gap(high) > 0.0:
        raise ValueError(f"the estimate stays above {TARGET_BER:g} up to {high:g} uApp")
    if gap(low) < 0.0:
        raise ValueError(f"the estimate is below {TARGET_BER:g} already at {low:g} uApp")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if gap(middle) > 0.0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def estimate(samples, ipp_run, figures, terms=None, points_uapp=(8, 10, 12, 15, 20, 25, 30)):
    """Sensitivity, Q at 20 uApp, the rate at a few photocurrents, and the rate against code at the run's own.

    terms holds the deterministic ones: residual offset after trim (offset_mv, at the sampler), interference
    in the linear output (interference_mv) and the CDR's dither (dither_codes, the rate averaged over them).
    """
    terms = dict(terms or {})
    dither = int(terms.pop("dither_codes", 0))
    noise_mv = figures["noise_v"] * 1e3
    jitter_ps = math.hypot(figures["clock_jitter_ps"], figures["data_jitter_ps"])
    common = dict(noise_mv=noise_mv, sampler_noise_mv=figures["sampler_noise_mv"], jitter_ps=jitter_ps,
                  swing_v=figures["swing_v"], **terms)
    curve = {uapp: math.exp(log_ber_dithered(samples, dither, uapp * 1e-6 / ipp_run, **common)) for uapp in points_uapp}
    by_code = {}
    for steps in sorted(set(int(value) for value in samples["steps"])):
        by_code[steps] = math.exp(log_ber(at_steps(samples, steps), 1.0, **common))
    return {
        "sensitivity_uapp": sensitivity(samples, ipp_run, dither, **common),
        "q_20uapp": q_inverse(max(math.exp(log_ber_dithered(samples, dither, 20e-6 / ipp_run, **common)), 1e-300)),
        "curve": curve,
        "by_code": by_code,
    }


def write_by_code(path, by_code, ipp):
    lines = [f"# estimated bit error rate against code offset from the lock code at {ipp * 1e6:g} uApp", "# steps ber"]
    lines += [f"{steps} {ber:.6e}" for steps, ber in by_code.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="error estimate from an eye bench's data samples")
    parser.add_argument("samples", type=Path)
    parser.add_argument("--ipp", type=float, required=True, help="photocurrent of the eye run, A peak-to-peak")
    parser.add_argument("--noise-v", type=float, required=True)
    parser.add_argument("--swing-v", type=float, required=True)
    parser.add_argument("--clock-jitter-ps", type=float, default=1.0)
    parser.add_argument("--data-jitter-ps", type=float, default=2.0)
    parser.add_argument("--sampler-noise-mv", type=float, default=0.5)
    args = parser.parse_args()
    figures = {"noise_v": args.noise_v, "swing_v": args.swing_v, "clock_jitter_ps": args.clock_jitter_ps,
               "data_jitter_ps": args.data_jitter_ps, "sampler_noise_mv": args.sampler_noise_mv}
    result = estimate(read_samples(args.samples), args.ipp, figures)
    print(f"sensitivity_uapp = {result['sensitivity_uapp']:.2f}")
    print(f"q_20uapp = {result['q_20uapp']:.3f}")
    for uapp, ber in result["curve"].items():
        print(f"ber at {uapp} uApp: {ber:.3e}")


if __name__ == "__main__":
    main()
