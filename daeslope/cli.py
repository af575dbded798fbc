# ----------------------------------------------------------------------------
# cli.py   Command line of daeslope
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from daeslope import spec as specs


def show_corners(spec) -> None:
    from daeslope.fine import corners, delay, stage as fine_stage

    table = corners.corners(spec)
    lsb = corners.lsb_mv(spec, table, fine_stage.units_per_side(spec))
    print("Corners")
    print(f"  {'corner':8s} {'process':7s} {'passives':8s} {'VDD V':>6s} {'temp C':>7s} {'LSB mV':>7s}  Liberty")
    for name, corner in table.items():
        try:
            liberty = delay.nearest_liberty(corner.process, corner.vdd, corner.temp)
        except delay.LibertyError:
            liberty = "none near"
        print(f"  {name:8s} {corner.process:7s} {corner.res:8s} {corner.vdd:6.2f} {corner.temp:7.1f} "
              f"{lsb[name]:7.3f}  {liberty}")
    print()


def show_comparator(cmp) -> None:
    print("Comparator devices")
    print(f"  {'name':6s} {'model':16s} {'w um':>7s} {'l um':>6s} {'nf':>3s}  role")
    for d in cmp.devices:
        print(f"  {d.name:6s} {d.model:16s} {d.w:7.2f} {d.l:6.2f} {d.nf:3d}  {d.role}")
    for r in cmp.resistors:
        print(f"  {r.name:6s} {r.model:16s} {r.w:7.2f} {r.l:6.2f} {1:3d}  {r.role}")
    p = cmp.predictions
    print("\nComparator hand predictions")
    print(f"  {'offset sigma':24s} {p['offset_sigma_mv']:8.2f} mV   limit {p['limits']['offset_sigma_mv']} mV")
    for corner, value in p["noise_uv"].items():
        print(f"  {'input noise ' + corner:24s} {value:8.1f} uV   limit {p['limits']['noise_uv']} uV")
    print(f"  {'lag, sum of stage taus':24s} {p['lag_ns']:8.3f} ns")
    print(f"  {'tail margin at ss_cold':24s} {p['tail_margin_ss_cold_v']:8.3f} V")
    print(f"  {'bias branch':24s} {cmp.bias_ua:8.2f} uA   R {cmp.r_bias_ohm / 1e3:.2f} kohm")


def show_stage(stage) -> None:
    print("Fine stage")
    print(f"  {'first stage':24s} {stage.first_stage_bits:8d} bits and the sign")
    print(f"  {'units per side':24s} {stage.units_per_side:8d}")
    print(f"  {'unit cap_mim_m3_1':24s} {stage.unit_w_um:4.1f} x {stage.unit_l_um:.1f} um")
    for res, value in stage.unit_ff.items():
        print(f"  {'unit, ' + res:24s} {value:8.3f} fF")
    print(f"  {'unit pairs per side':24s} {stage.pairs:8d}")
    print(f"\n  {'corner':8s} {'LSB mV':>8s} {'tap ns':>8s} {'cmp ns':>8s} {'ratio':>7s}")
    for name in stage.lsb_mv:
        print(f"  {name:8s} {stage.lsb_mv[name]:8.3f} {stage.unit_delay_ns[name]:8.3f} "
              f"{stage.comparator_ns[name]:8.3f} {stage.ratio[name]:7.2f}")
    print(f"\n  {'buffers in a tap':24s} {stage.tap_stages:8d}   sky130_fd_sc_hd__buf_1")
    print(f"  {'last tap L':24s} {stage.last_tap:8d}   hand; each part sets its own through LAST")
    from daeslope.fine import delay_line
    print(f"  {'taps in the line':24s} {delay_line.taps():8d}   L from 17 to {delay_line.taps()}")
    print(f"  {'L taps and capture':24s} {stage.slope_ns:8.2f} ns at the slowest corner")
    print(f"  {'SHIFT to START':24s} {stage.shift_to_start_ns:8.2f} ns")
    for note in stage.notes:
        print(f"  note: {note}")
    print("\n  role    SIGN 0   SIGN 1")
    for role in stage.roles[0]:
        print(f"  {role:6s} {stage.roles[0][role].name:>7s} {stage.roles[1][role].name:>8s}")
    print()


def show_slope(spec, stage) -> dict:
    """Hand decision over the staircase, and the timing and energy budget of one conversion."""
    from daeslope.fine import energy, staircase

    rows = energy.budget(spec)
    print("\nDecision over the staircase (hand)")
    print(f"  {'corner':8s} {'tap ns':>7s} {f'{staircase.ZERO_RES:+g} LSB ns':>13s} {'taps':>6s} "
          f"{f'{staircase.LATE_RES:+g} LSB, taps after step 16':>32s} {'L':>4s}")
    for r in rows:
        tap = stage.unit_delay_ns[r.corner]
        print(f"  {r.corner:8s} {tap:7.3f} {r.zero_ns:13.3f} {r.zero_ns / tap:6.2f} {r.late_tap:32.2f} "
              f"{r.last_tap:4d}")
    vdd = spec.supply["vdd_v"]
    print(f"\nTiming and energy of one conversion at {vdd:g} V (hand; leads at the slowest corner, "
          f"taps and currents at each corner)")
    print("\n".join(energy.lines(rows)))

    from daeslope.fine import delay_line
    print(f"\nLogic of the {delay_line.taps()}-tap line at tt, every tap switching whatever L is")
    print("\n".join(energy.logic_lines(delay_line.taps(), stage.tap_stages, stage.liberty["tt"], vdd)))

    check = energy.hand_check(rows)
    print(f"\nHand check against the convert bench, within a factor of {energy.AGREE:g}:")
    print(f"  SHIFT to DONE at {energy.CHECK_TIME_CORNER:8s} {check['shift_done_ns']:6.2f} ns")
    print(f"  energy at {energy.CHECK_ENERGY_CORNER:15s} {check['energy_pj']:6.2f} pJ")
    budget = [vars(r) | {"margin_pj": r.margin_pj, "total_pj": r.total_pj, "over": r.over()} for r in rows]
    return {"budget": budget, "hand_check": check}


def show_size(path: str) -> int:
    from daeslope import budget
    from daeslope.fine import stage as fine_stage

    spec = specs.load(path)
    out = Path("build/size") / f"{spec.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    data = {}
    if spec.paper:
        rows = budget.paper_budgets(spec)
        print("Budgets beside the paper's figures")
        print(budget.table(rows))
        print()
        data["budgets"] = [vars(b) | {"status": b.status} for b in rows]
    if spec.has_kit:
        show_corners(spec)
        stage = fine_stage.size(spec)
        show_stage(stage)
        show_comparator(stage.comparator)
        data["fine"] = stage.as_dict()
        data["slope"] = show_slope(spec, stage)
    out.write_text(json.dumps(data, indent=1, default=str) + "\n")
    print(f"\nwrote {out}")
    return 0


def sized(spec):
    """Budgets and fine stage of a specification, checked before any view is drawn or simulated."""
    from daeslope import budget
    from daeslope.fine import stage as fine_stage

    if spec.paper:
        budget.paper_budgets(spec)
    return fine_stage.size(spec)


def build_views(path: str) -> int:
    from daeslope import build

    sized(specs.load(path))
    status = 0
    for views in (build.comparator_views, build.slope_array_views, build.delay_line_views,
                  build.code_capture_views, build.fine_quantizer_views):
        done = views(path)
        print(f"netlist   {done['netlist']}")
        print(f"layout    {done['gds']}")
        print(f"magic drc {done['magic_drc']}")
        if done["magic_drc"] != 0:
            for line in done["drc_why"]:
                print(f"  {line}")
            status = 1
    return status


def compare(path: str) -> int:
    import datetime
    import subprocess
    from daeslope.fine import agreement

    from daeslope import budget

    stage = sized(specs.load(path))
    budgets = budget.paper_budgets(specs.load("specs/paper_12b.toml"))
    rows = agreement.compare(stage.comparator, Path("build/compare"), stages=stage.tap_stages,
                             tap_ns=stage.unit_delay_ns["tt"], lead_ns=stage.shift_to_start_ns)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    where = f"commit {commit}" + (" with uncommitted changes" if dirty else "") if commit else "an unversioned tree"
    run = f"the run of `daeslope compare` on {datetime.date.today()} at {where}"
    Path("doc/sizing.md").write_text(agreement.report(rows, run, budgets=budgets, stage=stage))
    for row in rows:
        print(f"{row.name:26s} hand {row.hand:9.4g}  ngspice {row.ngspice:9.4g} {row.unit:7s} "
              f"ratio {row.ratio:6.3f}  {'agrees' if row.within else 'outside ' + str(agreement.RATIO_LIMIT)}")
    print("wrote doc/sizing.md")
    return 0 if all(row.within for row in rows) else 1


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="daeslope")
    sub = parser.add_subparsers(dest="command", required=True)
    for name in ("size", "build", "compare"):
        sub.add_parser(name).add_argument("spec")
    args = parser.parse_args(argv)

    # Only the specification's and the sizing's own errors are reported in one
    # line. Anything else is a fault of the program and keeps its traceback.
    try:
        specs.load(args.spec)
        return {"size": show_size, "build": build_views, "compare": compare}[args.command](args.spec)
    except (specs.SpecError, specs.SizingError) as error:
        message = " ".join(line.strip() for line in str(error).splitlines())
        print(f"daeslope: error: {message}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
