#!/usr/bin/env python3
"""Size a stacked 5 V switch for a target on-resistance from the device tables.

Each device of the stack takes an equal share of the resistance at the design corner
and gate drive; the sized stack is then printed at every corner.
"""
import argparse
import sys

from leirapump.tables import CORNER_SUPPLY, ron_per_um, ron_table


def size_stack(table, device, resistance, corner, vgs, stack):
    """Width in um of each device so that `stack` devices in series give `resistance`."""
    if resistance <= 0 or stack < 1:
        raise ValueError("resistance must be positive and the stack at least one device")
    return ron_per_um(table, device, corner, vgs) * stack / resistance


def stack_resistance(table, device, width, corner, vgs, stack):
    return ron_per_um(table, device, corner, vgs) * stack / width


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--switch", type=float, required=True, help="target resistance of the stack in ohm")
    parser.add_argument("--device", choices=["nfet", "pfet", "both"], default="both")
    parser.add_argument("--corner", default="ss_cold", choices=sorted(CORNER_SUPPLY))
    parser.add_argument("--vgs", type=float, help="gate drive in V (default: the corner's VCI)")
    parser.add_argument("--stack", type=int, default=2, help="devices in series")
    args = parser.parse_args(argv)

    table = ron_table()
    devices = ["nfet", "pfet"] if args.device == "both" else [args.device]
    drive = args.vgs if args.vgs is not None else CORNER_SUPPLY[args.corner]
    for device in devices:
        width = size_stack(table, device, args.switch, args.corner, drive, args.stack)
        print(f"{device}: {args.stack} x w = {width:.1f} um (l = 0.5 um) for {args.switch:g} ohm "
              f"at {args.corner}, vgs {drive:g} V")
        for corner, supply in CORNER_SUPPLY.items():
            corner_drive = args.vgs if args.vgs is not None else supply
            resistance = stack_resistance(table, device, width, corner, corner_drive, args.stack)
            print(f"  {corner:8s} vgs {corner_drive:4.2f} V  r = {resistance:6.1f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
