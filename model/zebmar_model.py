import math

# THRESHOLD MISMATCH
# Sigma in V um, the kit's sw_mm_vth0_* parameters
MISMATCH_COEFFICIENT = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__pfet_01v8_hvt": 5.50e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89e-3,
}


def nfet_geometry_factor(width, length):
    """Scale that the kit applies to the whole delvto of nfet_01v8, mismatch included."""
    return ((0.008 * 8 / length + 0.992)
            * (0.035 * 7 / width + 0.965)
            * (0.001 * 56 / (width * length) + 0.999))


def threshold_sigma(model, width, length, mult=1):
    """Threshold mismatch sigma in volts of one device, sizes in um."""
    if model not in MISMATCH_COEFFICIENT:
        raise ValueError(f"no mismatch coefficient for {model}")
    if width <= 0 or length <= 0 or mult <= 0:
        raise ValueError("width, length and mult must be positive")
    sigma = MISMATCH_COEFFICIENT[model] / math.sqrt(width * length * mult)
    if model == "sky130_fd_pr__nfet_01v8":
        sigma *= nfet_geometry_factor(width, length)
    return sigma


# SENSITIVITIES
def derivatives(nominal, plus, minus, step):
    """First and second derivative from a central difference at +step and -step."""
    if step <= 0:
        raise ValueError("step must be positive")
    first = (plus - minus) / (2 * step)
    second = (plus - 2 * nominal + minus) / step ** 2
    return first, second


def predict(nominal, first, second, sigmas):
    """Mean and sigma of a metric from its derivatives to independent Gaussian thresholds.

    mean = y0 + 1/2 sum(y_ii sigma_i^2), sigma^2 = sum((y_i sigma_i)^2)
    """
    if not (len(first) == len(second) == len(sigmas)):
        raise ValueError("first, second and sigmas differ in length")
    mean = nominal + 0.5 * sum(d2 * s ** 2 for d2, s in zip(second, sigmas))
    sigma = math.sqrt(sum((d1 * s) ** 2 for d1, s in zip(first, sigmas)))
    return mean, sigma


def predict_from_runs(nominal, plus, minus, sigmas):
    """Mean and sigma from runs shifted by exactly plus and minus one sigma of each device."""
    first, second = [], []
    for y_plus, y_minus, sigma in zip(plus, minus, sigmas):
        d1, d2 = derivatives(nominal, y_plus, y_minus, sigma)
        first.append(d1)
        second.append(d2)
    return predict(nominal, first, second, sigmas)


def margin(mean, sigma, n_sigma=4):
    """Mean minus n sigma, the yield figure of a one-sided metric."""
    return mean - n_sigma * sigma


def sum_of_cells(mean, sigma, cells=16):
    """Mean and sigma of a sum of independent cells, as for a column's leakage."""
    return cells * mean, math.sqrt(cells) * sigma
