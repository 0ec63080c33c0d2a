#!/usr/bin/env python3

import common

PANELS = [
    ("wtrip_w0", "run.log", "write_trip_w0_{}_fs_0C", "writing 0 into Q"),
    ("wtrip_w1", "run.log", "write_trip_w1_{}_fs_0C", "writing 1 into Q"),
]


def main():
    common.mismatch_histograms("wtrip_hist.png", "write trip", "fs", {"vdd": 1.62, "temp": 0}, 200, PANELS)


if __name__ == "__main__":
    common.run_script(main, "wtrip_hist.py")
