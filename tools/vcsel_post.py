import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import numeric_table  # noqa: E402

BIAS_MA = 3.0
MODULATION_MA = 7.0
SECOND_BIAS_MA = 8.0  # the other small-signal point, for the K-factor
FIT_MA = (2.0, 6.0)  # above threshold at every temperature, below any compression that matters
CURRENT_LIMIT_MA = 16.0
PLAN_TOLERANCE_PCT = 10.0
STEP_START_NS = 0.5
STEP_END_NS = 2.54


# PLAN
def plan_threshold_ma(temp):
    return 0.7 * (1 + ((temp - 20.0) / 110.0) ** 2)


def plan_slope_w_per_a(temp):
    """Quadratic through the plan's 0.56, 0.50 and 0.38 W/A at -40, 25 and 85 C."""
    return float(np.polyval(np.polyfit([-40.0, 25.0, 85.0], [0.56, 0.50, 0.38], 2), temp))


def plan_figures(temp):
    threshold = plan_threshold_ma(temp)
    slope = plan_slope_w_per_a(temp)
    relaxation = 3.0 * math.sqrt(BIAS_MA - threshold)
    low = slope * (BIAS_MA - threshold)
    high = slope * (BIAS_MA + MODULATION_MA - threshold)
    return {
        "threshold_ma": threshold,
        "slope_w_per_a": slope,
        "relaxation_ghz": relaxation,
        "k_factor_ns": 0.5,
        "oma_mw": high - low,
        "extinction_db": 10 * math.log10(high / low),
    }


# READING
def read_columns(path, count):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 10:
        raise ValueError(f"{path} holds {len(rows)} rows")
    if any(len(row) != count for row in rows):
        raise ValueError(f"{path} does not hold {count} columns in every row")
    table = numeric_table(rows, path)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path} does not rise in its first column")
    return table.T


# LIGHT AGAINST CURRENT
def light_current_fit(current_ma, light_mw, low=FIT_MA[0], high=FIT_MA[1]):
    """Threshold (mA) and slope efficiency (W/A) of the straight line through the light between low and high."""
    inside = (current_ma >= low) & (current_ma <= high)
    if np.count_nonzero(inside) < 5:
        raise ValueError(f"fewer than 5 points between {low} and {high} mA")
    slope, intercept = np.polyfit(current_ma[inside], light_mw[inside], 1)
    if slope <= 0:
        raise ValueError(f"the light falls with current (slope {slope:.3g} W/A)")
    return -intercept / slope, slope


def light_at(current_ma, light_mw, at_ma):
    if not current_ma[0] <= at_ma <= current_ma[-1]:
        raise ValueError(f"{at_ma} mA lies outside the sweep")
    return float(np.interp(at_ma, current_ma, light_mw))


def modulation(current_ma, light_mw, bias_ma=BIAS_MA, modulation_ma=MODULATION_MA):
    """OMA (mW) and extinction ratio (dB) between the bias and the bias plus the modulation."""
    low = light_at(current_ma, light_mw, bias_ma)
    high = light_at(current_ma, light_mw, bias_ma + modulation_ma)
    if low <= 0 or high <= low:
        raise ValueError(f"levels {low:.4g} and {high:.4g} mW give no extinction ratio")
    return high - low, 10 * math.log10(high / low)


# SMALL SIGNAL
def relaxation_fit(frequency, real, imag):
    """Relaxation-oscillation frequency (Hz) and damping rate (1/s) of H = A wr^2 / (wr^2 - w^2 + j w gamma).

    The reciprocal of H is linear in the unknowns: its real part in w^2 and its imaginary part in w.
    """
    response = real + 1j * imag
    if np.any(np.abs(response) == 0):
        raise ValueError("the response is zero at some frequency")
    omega = 2 * np.pi * frequency / 1e9  # rad/ns, so that the columns of the fit are of one scale
    inverse = 1 / response
    (a2, a0), *_ = np.linalg.lstsq(np.column_stack((omega ** 2, np.ones_like(omega))), inverse.real, rcond=None)
    a1 = np.dot(omega, inverse.imag) / np.dot(omega, omega)
    if a0 <= 0 or a2 >= 0 or a1 <= 0:
        raise ValueError("the response is not a damped second-order low-pass")
    residual = np.abs(inverse - (a0 + a2 * omega ** 2 + 1j * a1 * omega)).max() / a0
    if residual > 0.05:
        raise ValueError(f"the response departs from a second-order fit by {residual:.1%} of its DC value")
    return math.sqrt(-a0 / a2) / (2 * np.pi) * 1e9, -a1 / a2 * 1e9


def k_factor(first, second):
    """K-factor (s) from (frequency, damping) at two bias points, gamma = K f^2 + gamma0."""
    (f1, g1), (f2, g2) = first, second
    if f1 == f2:
        raise ValueError("the two bias points share one relaxation frequency")
    return (g2 - g1) / (f2 ** 2 - f1 ** 2)


# MODULATION STEP
def overshoot_pct(time_ns, light_mw, start_ns=STEP_START_NS, end_ns=STEP_END_NS):
    """Peak of the light after the step up, above its settled level, over the step's height."""
    before = light_mw[(time_ns > start_ns - 0.1) & (time_ns < start_ns)]
    high = (time_ns > start_ns) & (time_ns < end_ns)
    settled = light_mw[(time_ns > end_ns - 0.1) & (time_ns < end_ns)]
    if before.size == 0 or settled.size == 0:
        raise ValueError("the transient does not cover the step")
    height = settled.mean() - before.mean()
    if height <= 0:
        raise ValueError("the light did not rise at the step")
    return 100 * (light_mw[high].max() - settled.mean()) / height


# FIGURES
def measure(folder):
    current_ma, light_mw, junction_a = read_columns(folder / "vcsel_dc.txt", 3)
    current_ma = current_ma * 1e3
    threshold, slope = light_current_fit(current_ma, light_mw)
    oma, extinction = modulation(current_ma, light_mw)
    points = [relaxation_fit(*read_columns(folder / f"vcsel_ac_{bias}ma.txt", 3)) for bias in ("3", "8")]
    time_s, step_light, step_a = read_columns(folder / "vcsel_tran.txt", 3)
    peak_ma = 1e3 * max(np.abs(junction_a).max(), np.abs(step_a).max())
    relaxation, damping = points[0]
    return {
        "threshold_ma": threshold,
        "slope_w_per_a": slope,
        "relaxation_ghz": relaxation / 1e9,
        "damping_per_ns": damping / 1e9,
        "damping_ratio": damping / (4 * np.pi * relaxation),
        "k_factor_ns": k_factor(*points) * 1e9,
        "oma_mw": oma,
        "extinction_db": extinction,
        "overshoot_pct": overshoot_pct(time_s * 1e9, step_light),
        "peak_ma": peak_ma,
    }


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    figures = measure(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # AGAINST THE PLAN
    failed = []
    for name, planned in plan_figures(temp).items():
        error = 100 * (figures[name] / planned - 1)
        print(f"plan {name} {planned:.4g}, model {figures[name]:.4g}, {error:+.1f} %")
        if abs(error) > PLAN_TOLERANCE_PCT:
            failed.append(name)
    if figures["peak_ma"] > CURRENT_LIMIT_MA:
        print(f"vcsel: the current reached {figures['peak_ma']:.2f} mA, above the model's {CURRENT_LIMIT_MA} mA")
        return 1
    if failed:
        print(f"vcsel: {', '.join(failed)} more than {PLAN_TOLERANCE_PCT} % from the plan at {temp} C")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
