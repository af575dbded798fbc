# ----------------------------------------------------------------------------
# cli.py   Command line of daeslope
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from daeslope import spec as specs


def show_size(path: str) -> int:
    from daeslope.fine import comparator

    cmp = comparator.size(specs.load(path))
    out = Path("build/size") / f"{specs.load(path).name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(cmp.as_dict(), indent=1) + "\n")
    print("Comparator devices")
    print(f"  {'name':6s} {'model':16s} {'w um':>7s} {'l um':>6s} {'nf':>3s}  role")
    for d in cmp.devices:
        print(f"  {d.name:6s} {d.model:16s} {d.w:7.2f} {d.l:6.2f} {d.nf:3d}  {d.role}")
    for r in cmp.resistors:
        print(f"  {r.name:6s} {r.model:16s} {r.w:7.2f} {r.l:6.2f} {1:3d}  {r.role}")
    p = cmp.predictions
    print("\nHand predictions")
    print(f"  {'offset sigma':24s} {p['offset_sigma_mv']:8.2f} mV   limit {p['limits']['offset_sigma_mv']} mV")
    for corner, value in p["noise_uv"].items():
        print(f"  {'input noise ' + corner:24s} {value:8.1f} uV   limit {p['limits']['noise_uv']} uV")
    print(f"  {'lag, sum of stage taus':24s} {p['lag_ns']:8.3f} ns")
    print(f"  {'tail margin at ss_cold':24s} {p['tail_margin_ss_cold_v']:8.3f} V")
    print(f"  {'bias branch':24s} {cmp.bias_ua:8.2f} uA   R {cmp.r_bias_ohm / 1e3:.2f} kohm")
    print(f"\nwrote {out}")
    return 0


def build_views(path: str) -> int:
    from daeslope import build

    done = build.comparator_views(path)
    print(f"netlist  {done['netlist']}")
    print(f"layout   {done['gds']}")
    print(f"magic drc {done['magic_drc']}")
    if done["magic_drc"] != 0:
        for line in done["drc_why"]:
            print(f"  {line}")
        return 1
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="daeslope")
    sub = parser.add_subparsers(dest="command", required=True)
    for name in ("size", "build"):
        sub.add_parser(name).add_argument("spec")
    args = parser.parse_args(argv)
    try:
        specs.load(args.spec)
    except specs.SpecError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return {"size": show_size, "build": build_views}[args.command](args.spec)


if __name__ == "__main__":
    sys.exit(main())
