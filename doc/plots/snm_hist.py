#!/usr/bin/env python3

import common

PANELS = [
    ("snm_q0", "post.log", "read_snm_q0_{}_sf", "Q holding 0"),
    ("snm_q1", "post.log", "read_snm_q1_{}_sf", "Q holding 1"),
]


def main():
    common.mismatch_histograms("snm_hist.png", "read SNM", "sf", {"vdd": 1.62, "temp": 70}, 200, PANELS)


if __name__ == "__main__":
    common.run_script(main, "snm_hist.py")
