"""vamatch command line: a thin layer over the flow."""
import argparse
import json
import re
import shlex
import shutil
import sys
from pathlib import Path

from vamatch import VamatchError, blocks, flow, kits, spec, units
from vamatch.models import pelgrom

NEGATIVE = re.compile(r"^-(\d|\.\d)")     # "-1n,5n": a value, not an option

# What each sizing option can mean for this channel (its unit, and the range outside which a value is a typo
# or another quantity: a detector current of amperes, a MIM capacitor of farads), checked before any work.
RANGES = {"iin": ("--iin (detector current range)", "A", 1e-13, 1e-6),
          "tint": ("--tint (integration time)", "s", 1e-7, 1e-2),
          "cint": ("--cint (integration capacitors)", "F", 1e-15, 1e-10),
          "offset": ("--offset (offset target, |mean| + 3 sigma)", "V", 1e-6, 1.0)}
# whole-number options: (least, greatest) they can mean
COUNTS = {"mc": ("--mc (Monte Carlo runs)", 2, 100000, "needs at least 2 runs"),
          "seed": ("--seed", 0, 2 ** 31 - 1, "must not be negative"),
          "frames": ("--frames", 2, 10000, "needs at least 2 frames"),
          "streams": ("--streams", 1, 64, "needs at least 1 stream")}


class Parser(argparse.ArgumentParser):
    """argparse with its errors as the tool's: one line on stderr, exit 2 (no usage block)."""

    def error(self, message):
        print(f"vamatch: error: {message}", file=sys.stderr)
        sys.exit(2)


def count(name):
    """An argparse type for a whole-number option within COUNTS[name]."""
    what, lo, hi, low = COUNTS[name]

    def read(text):
        try:
            v = int(str(text).strip())
        except ValueError:
            raise argparse.ArgumentTypeError(f"{what}: '{text}' is not a whole number") from None
        if v < lo:
            raise argparse.ArgumentTypeError(f"{what} {low}, got '{text}'")
        if v > hi:
            raise argparse.ArgumentTypeError(f"{what}: '{text}' is more than {hi}")
        return v
    read.__name__ = name
    return read


def eng(xs):
    """SI values as the field writes them (1.2e-09 -> 1.2n), for the defaults' help."""
    out = []
    for x in xs:
        for s, f in (("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("", 1.0)):
            if abs(x) < f * 1000 or s == "":
                out.append(f"{x / f:.12g}{s}")
                break
    return ",".join(out)


def parser():
    ap = Parser(prog="vamatch", description="Size, bench and sign off an IR readout channel.")
    common = Parser(add_help=False)
    common.add_argument("--runs", help="folder for run folders and measured figures (default ./runs)")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b0 = spec.bench()             # defaults: the table's bench section

    s = sub.add_parser("size", parents=[common], help="size a block by gm/ID and Pelgrom")
    s.add_argument("block", choices=blocks.NAMES)
    s.add_argument("--kit", default="sky130")
    s.add_argument("--iin", default=eng([min(b0["inputs"]), max(b0["inputs"])]), help="detector current range, A (default %(default)s)")
    s.add_argument("--tint", default=eng([b0["tint"]]), help="integration time, s (default %(default)s)")
    s.add_argument("--cint", default=eng(b0["cint"]), help="integration capacitors, F (default %(default)s)")
    s.add_argument("--offset", help="channel: offset target on |mean| + 3 sigma, V (default 10m); C_OS grows "
                                    "to meet it, or the sizing refuses")
    s.add_argument("--out", help="folder for the parameter view (default views/<kit>)")

    b = sub.add_parser("bench", parents=[common], help="batch ngspice over corners")
    b.add_argument("block", choices=blocks.NAMES)
    b.add_argument("--kit", help="default sky130; for the channel: every kit with a channel view")
    b.add_argument("--corners", help="default: the kit's corners in the spec table's bench section")
    b.add_argument("--mc", type=count("mc"), default=0, help="Monte Carlo runs: the cell's matching, or the channel's "
                                                          "offset, against the prediction")
    b.add_argument("--seed", type=count("seed"), help="Monte Carlo seed (default fixed)")
    b.add_argument("--netlist", help="bench this netlist (e.g. an extracted one) instead of the schematic")
    b.add_argument("--noise", action="store_true", help="channel: the noise benches (issue 13: .noise of the input "
                                                         "loops and amplifiers, the transient with trnoise sources, the "
                                                         "lag); with --report, reports/<kit>/noise.md")
    b.add_argument("--frames", type=count("frames"), help="channel --noise: frames of the transient (default the short form)")
    b.add_argument("--streams", type=count("streams"), default=1, help="channel --noise --frames: independent draws of that many "
                                                          "frames each, run in parallel and pooled (default 1)")
    b.add_argument("--report", action="store_true", help="channel: also write "
                                                          "reports/<kit>/channel.md, at the table's corners the "
                                                          "benches' readings as tests/cases/channel_bench_<kit>.csv "
                                                          "(and, with --mc, the runs' CSV as "
                                                          "tests/cases/channel_mc_<kit>.csv)")

    la = sub.add_parser("layout", parents=[common], help="layout, DRC, LVS, extraction and re-simulation")
    la.add_argument("block", choices=blocks.NAMES)
    la.add_argument("--kit", default="sky130")
    la.add_argument("--corners", help="default: the kit's corners in the spec table's bench section")

    r = sub.add_parser("run", parents=[common], help="the main job: size, bench, layout and sign off the unit cell, print the spec")
    r.add_argument("--kit", default="sky130")
    r.add_argument("--corners", help="default: the kit's corners in the spec table's bench section")

    # not `common`: here --runs counts Monte Carlo draws, as the customer writes it; the run
    # folder goes under $VAMATCH_RUNS (default ./runs)
    p = sub.add_parser("pelgrom", help="fit AVT and Abeta from a fixed-seed Monte Carlo of one pair")
    p.add_argument("--kit", default="sky130")
    p.add_argument("--dev", required=True)
    p.add_argument("--out", help="folder for pelgrom_<kit>_<dev>.csv and .yaml (default: the view "
                                 "views/<kit>/pelgrom_<dev>.yaml that the sizing reads)")
    p.add_argument("--runs", default=str(pelgrom.RUNS), help="draws a geometry (default %(default)s)")
    p.add_argument("--seed", default=str(pelgrom.SEED), help="ngspice setseed (default %(default)s)")

    sp = sub.add_parser("spec", parents=[common], help="print the specification table and the unmet list")
    sp.add_argument("--strict", action="store_true", help="exit 1 while the unmet list holds a row")
    return ap


def corners(kit, text):
    if text is None:
        text = ",".join(spec.bench()["corners"].get(kit["name"], []))
    cs = [c.strip() for c in text.split(",") if c.strip()]
    if not cs:
        raise VamatchError(f"no corners given for kit {kit['name']}")
    for c in cs:
        kits.corner(kit, c)
    return cs


def not_yet(what):
    raise VamatchError(f"{what} is not built yet (it stands in the unmet list: `vamatch spec`)")


def value_options(ap):
    """Options of the parser and its sub-commands that take one value."""
    out, todo = set(), [ap]
    while todo:
        p = todo.pop()
        for a in p._actions:
            if isinstance(a, argparse._SubParsersAction):
                todo += list(a.choices.values())
            elif a.option_strings and a.nargs is None and a.const is None:
                out.update(a.option_strings)
    return out


def join_negative(argv, opts):
    """`--iin -1n,5n` -> `--iin=-1n,5n`: argparse takes a value that starts with '-' (and is
    not a plain number) for an option; a number is meant here, and its check gives the error."""
    out, i = [], 0
    while i < len(argv):
        a = argv[i]
        if a in opts and i + 1 < len(argv) and NEGATIVE.match(argv[i + 1]):
            out.append(f"{a}={argv[i + 1]}")
            i += 2
        else:
            out.append(a)
            i += 1
    return out


def main(argv=None):
    ap = parser()
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        args = ap.parse_args(join_negative(argv, value_options(ap)))
    except SystemExit as e:          # Parser.error has printed its one line (or --help its text)
        return e.code
    args.command = shlex.join(["vamatch"] + argv)       # the whole command, for the reports' headers
    try:
        return dispatch(args)
    except VamatchError as e:
        print(f"vamatch: error: {e}", file=sys.stderr)
        return 2


def channel_kits(a):
    """The kits `bench channel` runs: --kit, else every kit with a channel view (views/<kit>/channel_params.yaml)."""
    if a.kit:
        return [kits.load(a.kit)]
    names = [n for n in kits.names() if (flow.ROOT / "views" / n / blocks.get("channel").PARAMS).is_file()]
    if not names:
        raise VamatchError("no channel view: run `vamatch size channel --kit K` first")
    return [kits.load(n) for n in names]


def bench_channel(a):
    """`vamatch bench channel [--corners tt,ff,ss] [--mc 40]`: the corner benches and, with --mc, the
    Monte Carlo, on every kit with a channel view (or --kit)."""
    if a.mc and a.mc < 2:
        raise VamatchError(f"--mc needs at least 2 runs, got {a.mc}")
    if a.seed is not None and a.seed < 0:
        raise VamatchError(f"--seed must not be negative, got {a.seed}")
    if a.frames is not None and a.frames < 2:
        raise VamatchError(f"--frames needs at least 2 frames, got {a.frames}")
    if a.streams < 1:
        raise VamatchError(f"--streams needs at least 1 stream, got {a.streams}")
    ok = True
    for kit in channel_kits(a):
        params = flow.load_params(kit, "channel")
        if a.noise:
            ok &= noise_channel(a, kit, params)
            continue
        figs, run = flow.bench_block(kit, corners(kit, a.corners), "channel", a.runs, params=params,
                                     netlist=a.netlist, kind="extracted" if a.netlist else "schematic")
        if not a.netlist:
            flow.record_bench(kit, figs, "", a.runs, "channel", params)
        vals = blocks.get("channel").bench_values(figs, "", params)
        out = {"kit": kit["name"], "rows": {r: v for r, (v, _) in vals.items()}, "run folder": str(run)}
        ok &= spec.all_met({r: v for r, (v, _) in vals.items()}, kit["name"])
        if a.mc:
            res = flow.mc_channel(kit, a.runs, n=a.mc, short=min(a.mc, flow.MC_SHORT), seed=a.seed, params=params)
            o = res["mc"]["offset_short"]
            out["monte_carlo"] = {"runs": o["n"], "offset_mean_mV": o["mean_v"] * 1e3, "offset_sigma_uV": o["sigma_v"] * 1e6,
                                  "offset_mean_3sigma_mV": o["mean_3sigma_v"] * 1e3,
                                  "predicted_sigma_uV": res["predicted"]["sigma_v"] * 1e6,
                                  "agreement_pct": res["agreement_short_pct"],
                                  "band_pct": [(x - 1) * 100 for x in res["band_short"]],
                                  "run folder": str(res["run"])}
            ok &= bool(spec.check("offset_3sigma_sch", o["mean_3sigma_v"] * 1e3, kit["name"]))
        if a.report:
            summary = {"schematic": figs}
            if not a.netlist and corners(kit, a.corners) == flow.corners(kit):
                # every case at every corner: the long form CI's short form reproduces (flow.bench_channel)
                out["bench_csv"] = str(flow.write_bench_cases(kit, figs))
            if a.mc:
                summary["mc"] = res
                csv = flow.ROOT / "tests" / "cases" / f"channel_mc_{kit['name']}.csv"
                shutil.copyfile(res["mc"]["csv"], csv)
                out["csv"] = str(csv)
            out["report"] = str(flow.write_report(kit, params, summary, corners(kit, a.corners), a.command, "channel"))
        print(json.dumps(out, indent=1, default=float))
    return 0 if ok else 1


def noise_channel(a, kit, params):
    """`bench channel --noise`: the channel's noise (flow.noise_channel) and the input loop's lag; prints the
    rows, writes reports/<kit>/noise.md with --report. True when the gating rows are met."""
    cs = corners(kit, a.corners)
    res = flow.noise_channel(kit, a.runs, params, cs, transient=flow.transient_noise(a.frames, streams=a.streams))
    lag = flow.lag_cell(kit, a.runs, params["cell"], cs)
    out = {"kit": kit["name"], "rows": {"noise_e_sch": res["noise_e_sch"], "noise_agreement": res["agreement_pct"],
                                        "lag": lag["worst_pct"]},
           "worst": res["worst"], "run folder": res["run"]}
    if a.report:
        out["report"] = str(flow.write_noise_report(kit, params, res, lag, cs, a.command))
        if a.frames:           # the long form becomes the committed reference CI reproduces
            out["csv"] = str(flow.write_noise_cases(kit, res))
    print(json.dumps(out, indent=1, default=float))
    return spec.all_met(out["rows"], kit["name"])


def dispatch(a):
    if a.cmd == "spec":
        print(spec.report(a.runs))
        return 1 if a.strict and spec.unmet(a.runs) else 0
    kit = kits.load(a.kit or "sky130")
    if a.cmd in ("layout", "run"):
        kits.layout(kit)          # refused up front, before any sizing or bench runs
    if a.cmd == "pelgrom":
        doc, _, _ = pelgrom.run(kit, a.dev, a.out, a.runs, a.seed)
        print(pelgrom.summary(doc))
        return 0
    block = getattr(a, "block", "cell")
    if getattr(a, "netlist", None):   # the deck runs in its run folder: the netlist is named by its whole path
        p = Path(a.netlist).resolve()
        if not p.is_file():
            raise VamatchError(f"--netlist: no such file {a.netlist}")
        a.netlist = p
    if block == "channel" and a.cmd == "layout":
        not_yet("`layout channel`")
    if block == "channel" and a.cmd == "bench":
        return bench_channel(a)
    if a.cmd == "size":
        iin = units.values(a.iin, "A")
        if not iin or any(i <= 0 for i in iin):
            raise VamatchError(f"detector currents must be positive: {a.iin}")
        iin = units.within(a.iin, *RANGES["iin"], many=True)
        tint, cint = units.within(a.tint, *RANGES["tint"]), units.within(a.cint, *RANGES["cint"], many=True)
        offset = units.within(a.offset, *RANGES["offset"]) if a.offset is not None else None
        if min(iin) == max(iin):
            raise VamatchError(f"--iin takes the detector current range lo,hi (two currents): {a.iin}")
        if a.offset is not None and block != "channel":
            raise VamatchError(f"--offset is the channel's target; `size {block}` takes none")
        kw = {"offset": 10e-3 if offset is None else offset, "runs": a.runs} if block == "channel" else {}
        params = flow.size(kit, block, out=a.out, iin=(min(iin), max(iin)), tint=tint, cint=cint, **kw)
        print(json.dumps(params["predicted"], indent=1, default=float))
        if block == "channel":          # sizing refuses a target it cannot meet: here it is met
            o = params["predicted"]["offset"]
            print(f"offset at tt: predicted systematic {o['mean_v'] * 1e3:+.3f} mV (measured), sigma {o['sigma_v'] * 1e6:.1f} uV, "
                  f"|mean| + 3 sigma {o['mean_3sigma_v'] * 1e3:.3f} mV <= the target {kw['offset'] * 1e3:g} mV; C_OS "
                  + " -> ".join(f"{s['cos_units']} units ({s['mean_3sigma_v'] * 1e3:.3g} mV)" for s in o["fit"]["steps"]))
        print(f"views written: {Path(a.out).resolve() if a.out else flow.view_dir(kit)}")
        return 0
    if a.cmd == "bench" and a.mc:
        if block != "cell":
            raise VamatchError(f"--mc: the Monte Carlo is built for the cell, not yet for block '{block}'")
        if a.mc < 2:
            raise VamatchError(f"--mc needs at least 2 runs, got {a.mc}")
        if a.seed is not None and a.seed < 0:
            raise VamatchError(f"--seed must not be negative, got {a.seed}")
        res = flow.mc_cell(kit, a.runs, a.mc, a.seed)
        print(json.dumps({k: res[k] for k in ("agreement_pct", "agreement", "det_3sigma_v",
                                              "det_3sigma_at", "dark_3sigma_a")}, indent=1))
        print(f"run folder: {res['run']}")
        return 0 if spec.check("cell_mc_agreement", res["agreement_pct"], kit["name"]) else 1
    if a.cmd == "bench":
        params = flow.load_params(kit, block)
        figs, run = flow.bench_block(kit, corners(kit, a.corners), block, a.runs, params=params, netlist=a.netlist,
                                     kind="extracted" if a.netlist else "schematic")
        if not a.netlist:
            flow.record_bench(kit, figs, "", a.runs, block, params)
        print(json.dumps(figs, indent=1, default=float))
        print(f"netlist benched: {a.netlist or run / (blocks.get(block).TOP + '.sp')}")
        print(f"run folder: {run}")
        return 0
    if a.cmd == "layout":
        cs = corners(kit, a.corners)
        res = flow.layout(kit, cs, block, a.runs)
        params = flow.load_params(kit, block)
        print(json.dumps(res["summary"], indent=1, default=str))
        print(f"report: {flow.write_report(kit, params, res['summary'], cs, a.command, block)}")
        b = blocks.get(block)
        if hasattr(b, "annotate"):
            print(f"annotated: {b.annotate(kit, res['summary'], flow.view_dir(kit))} "
                  f"(re-run `vamatch size {block}` to take it)")
        print(f"run folder: {res['run']}")
        return 0 if res["ok"] else 1
    if a.cmd == "run":
        cs = corners(kit, a.corners)
        params = flow.size(kit)
        figs, _ = flow.bench_block(kit, cs, "cell", a.runs, params=params)
        flow.record_bench(kit, figs, "", a.runs, "cell", params)
        res = flow.layout(kit, cs, "cell", a.runs, params=params)
        flow.write_report(kit, params, res["summary"], cs, a.command)
        print(spec.report(a.runs))
        print(f"run folder: {res['run']}")
        return 0 if res["ok"] else 1
    raise VamatchError(f"unknown command {a.cmd}")


if __name__ == "__main__":
    sys.exit(main())
