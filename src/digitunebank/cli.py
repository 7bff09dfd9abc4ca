"""digitunebank <stage> <variant>: the stages of the flow, one subcommand each."""
import argparse
import sys

from .variant import VariantError, load_variant

STAGES = ("analyze", "netlist", "sim", "check", "mc", "layout", "drc", "lvs", "pex", "views", "datasheet", "signoff",
          "coils", "settling")


def cmd_analyze(v, args):
    from .analysis.run import analyze, spec_table, table
    r = analyze(v)
    print(table(r))
    print(spec_table(r))
    return 0


def cmd_netlist(v, args):
    from .netlists import write_all
    for p in write_all(v):
        print(f"[netlist] wrote {p}")
    return 0


def cmd_layout(v, args):
    from .layout.run import layout_all
    try:
        layout_all(v, args.cell)
    except (RuntimeError, ValueError) as exc:   # a generator's own check refused what it drew, or a tool failed
        print(f"digitunebank layout: FAIL: {exc}", file=sys.stderr)
        return 1
    return 0


def cmd_drc(v, args):
    from .layout.run import drc_all
    from .layout.run import drc_clean
    res = drc_all(v, args.cell)
    return 0 if all(drc_clean(r) for r in res.values()) else 1


def cmd_lvs(v, args):
    from .layout.run import lvs_all
    res = lvs_all(v, args.cell)
    return 0 if all(r["match"] for r in res.values()) else 1


def cmd_mc(v, args):
    from .mc import cmd_mc as run
    return run(v, args.runs, args.seed)


def cmd_pex(v, args):
    from .pex import cmd_pex as run
    return run(v)


def cmd_views(v, args):
    from .views.run import views_all
    return 0 if views_all(v)["ok"] else 1


def cmd_signoff(v, args):
    from .flow import run_flow
    return run_flow(v["name"])


def cmd_datasheet(v, args):
    from .datasheet.run import cmd_datasheet as run, cmd_design
    if getattr(args, "design", False):
        return cmd_design(v)
    return run(v, check_only=getattr(args, "check", False))


def cmd_check(v, args):
    from .check import run_check
    rows = None if args.rows is None else [r.strip() for r in args.rows.split(",") if r.strip()]
    return run_check(v, short=args.short, post=args.post_layout, rows=rows)


def cmd_settling(v, args):
    """Settling of the frequency after a coarse code change (benches/code_step.py): the datasheet's row."""
    from .benches.code_step import cmd_settling as run
    return run(v)


def cmd_coils(v, args):
    """The spiral model's references: field solver (held) and the kit's coil models (reported)."""
    from .analysis.coilref import main as run
    return run([v["name"]])


def main(argv=None):
    ap = argparse.ArgumentParser(prog="digitunebank", description=__doc__)
    ap.add_argument("stage", choices=STAGES)
    ap.add_argument("variant", nargs="?", default="dco2g4")
    ap.add_argument("--cell", default=None, help="one cell (layout/drc/lvs): medium, coarse, tail_dac, pair, "
                    "tuning_dac, tuning_dac_nomix, spiral, tile")
    ap.add_argument("--rows", default=None, help="check: only these spec rows, comma-separated (pre-layout), "
                    "e.g. coarse_step_dnl,startup_margin")
    ap.add_argument("--runs", type=int, default=40, help="Monte Carlo runs (mc)")
    ap.add_argument("--seed", type=int, default=1, help="Monte Carlo seed (mc)")
    ap.add_argument("--post-layout", action="store_true", help="check: re-simulate the extracted layout (pex)")
    ap.add_argument("--check", action="store_true", help="datasheet: compare the committed datasheet with a regeneration")
    ap.add_argument("--design", action="store_true", help="datasheet: is the committed datasheet of the current design "
                    "(spec corners and rows, variant, netlist, kit init, layout)?")
    ap.add_argument("--short", action="store_true", help="short form of the benches (for make test)")
    args = ap.parse_args(argv)
    try:
        v = load_variant(args.variant)
    except VariantError as exc:
        print(f"digitunebank: {exc}", file=sys.stderr)
        return 2
    handler = globals().get(f"cmd_{args.stage}")
    if handler is None:
        print(f"digitunebank: stage '{args.stage}' is not built yet (see the open issues)", file=sys.stderr)
        return 3
    return handler(v, args)


if __name__ == "__main__":
    sys.exit(main())
