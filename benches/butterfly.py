#!/usr/bin/env python3
import os
import sys

import numpy as np


def read_sweep(path):
    """Input sweep and the two half-cell outputs from an ngspice wrdata file (u q u qb)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 20:
        raise ValueError(f"{path}: expected 4 columns and at least 20 rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    sweep = data[:, 0]
    if not np.array_equal(sweep, data[:, 2]):
        raise ValueError(f"{path}: the two columns of sweep values differ")
    return sweep, data[:, 1], data[:, 3]


def eye_gap(sweep, q_of_qb, qb_of_q, grid=8001):
    """The butterfly on the diagonal coordinate c = Q - QB: c, the two curves' Q there, and the split.

    q_of_qb is the Q-side half driven by QB = sweep, qb_of_q the QB-side half driven by Q = sweep.
    In the plane x = Q, y = QB, the largest square in an eye has opposite corners on the two
    curves along a line x - y = c, so its side is the x distance between the curves on that line.
    The eye with Q low has x_right - x_left > 0 and lies below split, where that gap falls through
    zero at the metastable point.
    """
    sweep = np.asarray(sweep, dtype=float)
    q_of_qb = np.asarray(q_of_qb, dtype=float)
    qb_of_q = np.asarray(qb_of_q, dtype=float)

    # both curves on the diagonal coordinate c = x - y
    c_right = sweep - qb_of_q
    c_left = q_of_qb - sweep
    if np.any(np.diff(c_right) <= 0) or np.any(np.diff(c_left) >= 0):
        raise ValueError("transfer curves are not monotonic, so the butterfly cannot be read")
    low = max(c_right[0], c_left[-1])
    high = min(c_right[-1], c_left[0])
    if high <= low:
        raise ValueError("the two transfer curves do not overlap")
    c = np.linspace(low, high, grid)
    x_right = np.interp(c, c_right, sweep)
    x_left = np.interp(c, c_left[::-1], q_of_qb[::-1])

    gap = x_right - x_left
    falling = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    split = 0.0
    if falling.size:
        split = c[falling[np.argmin(np.abs(c[falling]))]]
    return c, x_left, x_right, split


def eye_sizes(sweep, q_of_qb, qb_of_q, grid=8001):
    """Signed read SNM of the eye with Q low (snm_q0) and the eye with Q high (snm_q1).

    A closed eye gives a negative size.
    """
    c, x_left, x_right, split = eye_gap(sweep, q_of_qb, qb_of_q, grid)
    gap = x_right - x_left
    snm_q0 = np.max(gap[c <= split])
    snm_q1 = np.max(-gap[c >= split])
    return float(snm_q0), float(snm_q1)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "butterfly.txt")
    try:
        snm_q0, snm_q1 = eye_sizes(*read_sweep(path))
    except (OSError, ValueError) as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    print(f"snm_q0 = {snm_q0:.6g}")
    print(f"snm_q1 = {snm_q1:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
