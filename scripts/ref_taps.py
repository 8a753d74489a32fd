#!/usr/bin/env python3
"""Tap positions of the reference string, corrected for the load that node a puts on the selected tap."""

import argparse

VREFL, VREFH = 0.33, 0.81
RSH, HEAD = 260.0, 35e-6  # rppd sheet resistance (Ohm/sq) and contact resistance per end (Ohm m)


def loaded(x, total, r_load, v_load):
    """Voltage of a tap x Ohm above the bottom of a string of total Ohm, loaded by r_load to v_load."""
    v_open = VREFL + (VREFH - VREFL) * x / total
    r_thevenin = x * (total - x) / total
    return (v_open * r_load + v_load * r_thevenin) / (r_load + r_thevenin)


def position(target, total, r_load, v_load):
    low, high = 0.0, total
    for _ in range(100):
        middle = (low + high) / 2
        if loaded(middle, total, r_load, v_load) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def length_um(ohms, width_um):
    return (ohms - 2 * HEAD / (width_um * 1e-6)) * (width_um + 0.006) / RSH


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--share", type=float, required=True, help="attenuator conductance share to VDD")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--r-load", type=float, default=31e3, help="R_in plus one bank gate, Ohm")
    parser.add_argument("--total", type=float, default=2000.0)
    parser.add_argument("--switch", type=float, default=7.1, help="nominal enable-switch resistance, Ohm")
    parser.add_argument("--width", type=float, default=4.0, help="segment width, um")
    args = parser.parse_args()

    # Node a sees R_in to the Thevenin voltage of the VDD and VSS legs.
    v_load = args.share / 0.75 * args.vdd
    taps = [position(0.39 + 0.06 * i, args.total, args.r_load, v_load) for i in range(7)]
    edges = [0.0, *taps, args.total]
    print(f"load {args.r_load:.0f} Ohm to {v_load:.4f} V")
    for k in range(8):
        ohms = edges[k + 1] - edges[k] - (args.switch if k == 0 else 0.0)
        print(f"segment {k}: {ohms:8.2f} Ohm  l = {length_um(ohms, args.width):.3f} um")


if __name__ == "__main__":
    main()
