import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from macro import BITS, CELL_METRICS, WORDS


@dataclass(frozen=True)
class Cell:
    snm_q0: float       # read SNM, Q holding 0 (V)
    snm_q1: float
    wtrip_w0: float     # bitline level that writes 0 into Q (V)
    wtrip_w1: float
    tm_wtrip_w0: float  # the same with the test-mode wordline
    tm_wtrip_w1: float


@dataclass(frozen=True)
class LinearModel:
    conditions: dict
    sigmas: np.ndarray           # six threshold sigmas (V)
    nominal: np.ndarray          # one value a cell metric
    first: np.ndarray            # metric by threshold, per V
    second: np.ndarray           # metric by threshold, per V^2
    weak: Cell | None            # both pass gates raised to a 50 mV normal trip

    def cell(self, shifts):
        """A cell whose six thresholds are raised by shifts (V), to second order."""
        shifts = np.asarray(shifts, dtype=float)
        values = self.nominal + self.first @ shifts + 0.5 * self.second @ shifts ** 2
        return Cell(*(float(v) for v in values))

    def mean_sigma(self, metric):
        """The linear model's mean and sigma of one cell metric."""
        row = CELL_METRICS.index(metric)
        mean = self.nominal[row] + 0.5 * float(self.second[row] @ self.sigmas ** 2)
        sigma = math.sqrt(float(((self.first[row] * self.sigmas) ** 2).sum()))
        return mean, sigma


# LOADING
def load(path):
    """The linear model that model/sensitivity.py --json wrote."""
    try:
        data = json.loads(Path(path).read_text())
        sigmas = np.array([t["sigma"] for t in data["thresholds"]], dtype=float)
        metrics = data["metrics"]
        nominal = np.array([metrics[m]["nominal"] for m in CELL_METRICS], dtype=float)
        first = np.array([metrics[m]["first"] for m in CELL_METRICS], dtype=float)
        second = np.array([metrics[m]["second"] for m in CELL_METRICS], dtype=float)
        weak = data.get("weak")
        weak_cell = Cell(*(float(weak["metrics"][m]) for m in CELL_METRICS)) if weak else None
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a linear model ({error})") from error
    if sigmas.shape != (6,) or first.shape != (6, 6) or second.shape != (6, 6):
        raise ValueError(f"{path}: a linear model needs six thresholds for every metric")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))
            and np.all(np.isfinite(nominal)) and np.all(sigmas > 0)):
        raise ValueError(f"{path}: the linear model holds a value that is not a number")
    return LinearModel(data.get("conditions", {}), sigmas, nominal, first, second, weak_cell)


# DRAWING
def draw_macro(model, seed, weak=()):
    """16 words of 16 cells, [address][bit], with weak cells planted at (address, bit)."""
    rng = np.random.default_rng(seed)
    shifts = rng.standard_normal((WORDS, BITS, len(model.sigmas))) * model.sigmas
    cells = [[model.cell(shifts[address, bit]) for bit in range(BITS)]
             for address in range(WORDS)]
    for address, bit in weak:
        if not (0 <= address < WORDS and 0 <= bit < BITS):
            raise ValueError(f"no cell at address {address}, bit {bit}")
        if model.weak is None:
            raise ValueError("the linear model has no weak cell (run sensitivity.py without --no-weak)")
        cells[address][bit] = model.weak
    return cells
