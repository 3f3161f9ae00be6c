"""The CMI unit cell as a block of the one chain (vamatch/flow.py): thesis 3.3.1.1, Fig. 3.6."""
from pathlib import Path

import yaml

from vamatch import spec, templates
from vamatch.benches import cell as bench_mod
from vamatch.sizing import cell as sizing
from vamatch.templates import xschem

NAME = "cell"
TOP = "cmi_cell"
PREFIX = "cell"
PARAMS = "cell_params.yaml"
REPORT = "unit_cell.md"
RC = True
PARASITICS = "cell_parasitics.yaml"


def size(kit, view_dir, iin=None, tint=None, cint=None, **kw):
    """Size the cell. The out-node parasitic measured on the last extracted layout
    (views/<kit>/cell_parasitics.yaml, written by `vamatch layout cell`) is taken off the drawn MIM."""
    ann = Path(view_dir) / PARASITICS
    cpar = yaml.safe_load(ann.read_text())["cout_parasitic_f"] if ann.exists() else 0.0
    return sizing.size(kit, iin=iin, tint=tint, cint=cint, cpar=cpar, **kw)


def netlist(kit, params):
    return templates.cell_netlist(kit, params)


def views(kit, params):
    return {"cmi_cell.sp": netlist(kit, params), "cmi_cell.sch": xschem.cell_schematic(kit, params)}


def bench(kit, params, netlist, corners, run_dir, kind="schematic"):
    return bench_mod.run(kit, params, netlist, corners, run_dir, kind)


def bench_values(figs, suffix="", params=None):
    """Spine-row values (row units) of one bench: worst corner of each figure, gain error signed."""
    g, gc = spec.worst(figs, "gain_error_mid")
    n, nc = spec.worst(figs, "nonlinearity_v")
    out = {f"cell_gain_error{suffix}": (g * 100, {c: figs[c]["gain_error"] for c in figs} | {"worst": gc}),
           f"cell_nonlinearity{suffix}": (n * 1e3, {c: figs[c]["nonlinearity_v"] for c in figs} | {"worst": nc})}
    if suffix in ("", "_pex"):
        # the detector-node bias: the largest |V(det)| over the inputs (zero light too) and corners
        g = spec.grid(figs, "det_bias_v")          # every input at every corner: a missing one gives NaN
        d = {c: {"v": spec.pick({k: v for k, v in g.items() if k.split()[0] == c})[0]} for c in figs}
        dv, dc = spec.worst(d, "v")
        out[f"cell_det_bias{suffix}"] = (dv * 1e6, {c: figs[c]["det_bias_v"] for c in figs} | {"worst": dc})
    if not suffix:
        s, sc = spec.worst(figs, "supply_a")
        out["cell_supply"] = (s * 1e6, {"worst": sc})
    return out


def out_parasitic(params, pre, post):
    """Capacitance the layout adds on `out`, from the integrated voltages at the largest input:
    the schematic bench integrates on the drawn MIM plus the annotated estimate, the extracted
    cell on MIM plus its real parasitic, so C_par = (C_mim + C_est) x dV_sch / dV_ext - C_mim."""
    ratio = pre["vint_v"][-1] / post["vint_v"][-1]
    pr = params["predicted"]
    return float((pr["cint_drawn_f"] + pr["cout_parasitic_f"]) * ratio - pr["cint_drawn_f"])


def layout_extra(kit, params, so, pre, post, tt):
    from vamatch.signoff import pex
    out = {
        "cout_parasitic_f": out_parasitic(params, pre[tt], post[tt]),
        # capacitance on `out` as extracted: the MIM devices by the kit's model, plus parasitic C
        "out_cap": pex.net_cap(so["pex"], "out", kit, sizing.cap_value),
        "out_cap_sized_f": params["predicted"]["cint_total_f"],
        "schematic_mim_units": params["cap"]["m"],
        "window_s": bench_mod.window(params),
    }
    if "pex_rc" in so:
        out["node_cap_f"] = {k: pex.node_caps(so[k]) for k in ("pex", "pex_rc")}
    return out


def out_cap_error(summary):
    """Extracted capacitance on `out` (MIM devices by the kit's model plus parasitic C) against the
    capacitance the cell was sized to integrate on (MIM model value plus the wiring estimate of the
    last extraction), signed, in %. A MIM counted twice reads about +100 %, a lost one -100 %."""
    want = summary["out_cap_sized_f"]
    return (summary["out_cap"]["total_f"] / want - 1.0) * 100


def layout_values(summary):
    s = summary
    return {"cell_out_cap": (out_cap_error(s), s["out_cap"] | {"sized_f": s["out_cap_sized_f"]})}


def annotate(kit, summary, view_dir):
    """Write the measured out-node parasitic as the view the next sizing takes off the MIM."""
    p = Path(view_dir) / PARASITICS
    p.write_text(yaml.safe_dump({
        "cout_parasitic_f": float(f"{summary['cout_parasitic_f']:.4g}"),
        "source": "vamatch layout cell: extracted vs schematic integrated voltage at 55 nA, tt"}, sort_keys=False))
    return p


def report(kit, params, summary, corners, cmd):
    """The short committed report of the unit cell: figures before and after extraction; `cmd` is the whole
    command that wrote it (its header line)."""
    from vamatch import flow
    s = summary
    oc = s["out_cap"]
    lines = [f"# CMI unit cell on {kit['name']}: measured", "",
             f"Written by `{cmd}`.",
             "Every figure below was measured by ngspice, Magic, Netgen and KLayout in that run.", "",
             f"- Inputs: {params['inputs']['iin'][0]:g}..{params['inputs']['iin'][1]:g} A, "
             f"tint {params['inputs']['tint']:g} s, Cint {params['inputs']['cint']:g} F "
             f"(MIM drawn {params['predicted']['cint_drawn_f']:g} F in {params['cap']['m']} units of "
             f"{params['cap']['w']:g} x {params['cap']['l']:g} um, plus the "
             f"out-node parasitic {params['predicted']['cout_parasitic_f']:g} F of the extraction the sizing took, "
             f"views/{kit['name']}/cell_parasitics.yaml)",
             f"- Out-node parasitic measured in this run: {s['cout_parasitic_f']:.4g} F "
             f"(extracted against schematic integrated voltage at 55 nA, tt)",
             f"- Extracted capacitance on `out`: {oc['mim_f'] * 1e15:.1f} fF of {kit['cap']['model']} "
             f"({oc['mim_devices']} devices, by the kit's model) + {oc['parasitic_f'] * 1e15:.1f} fF parasitic C "
             f"= {oc['total_f'] * 1e15:.1f} fF, against {s['out_cap_sized_f'] * 1e15:.1f} fF sized "
             f"({out_cap_error(s):+.1f} %)",
             f"- Bias: vbn {params['bias']['vbn']} V, vbp {params['bias']['vbp']} V (bench supplies)",
             *flow.signoff_lines(s)]
    lab = [bench_mod.label(i) for i in spec.view_inputs(params)[0]]
    ends = ("0", lab[0], lab[-1])
    lines += ["", f"| corner | netlist | gain error {' | '.join(lab)} | nonlinearity (mV) | supply (nA) "
              f"| detector bias at {' / '.join(ends)} (uV) | same, end of window (uV) |",
              "|---|---|" + "---|" * len(lab) + "---|---|---|---|"]
    for c in corners:
        for kind in ("schematic", "extracted", "extracted_rc"):
            if c not in s.get(kind, {}):
                continue
            f = s[kind][c]
            db, de = f["det_bias_v"], f["det_bias_end_v"]
            ge = " | ".join(f"{v * 100:+.3f} %" for v in f["gain_error"].values())
            lines.append(f"| {c} | {kind} | {ge} | {f['nonlinearity_v'] * 1e3:.3f} | {f['supply_a'] * 1e9:.1f} "
                         f"| {' / '.join(f'{db[k] * 1e6:.0f}' for k in ends)} "
                         f"| {' / '.join(f'{de[k] * 1e6:.0f}' for k in ends)} |")
    lines += ["", "Gain error: integrated voltage (v(out) at the end of the window minus v(out) 50 ns after",
              "reset opens) against I x window / 460 fF. Nonlinearity: largest deviation of the four",
              "integrated voltages from their best straight line. At 1.2 nA the gain error is dominated by",
              "the detector node sitting off ground (the detector-bias column): on the 1 MOhm detector each",
              "100 uV is 0.1 nA, an offset-like current that the straight-line fit absorbs. Spine limits:",
              "1 % at 12.3 nA, 10 mV, held on the schematic and the C-extracted netlist at every corner.",
              "Detector bias: v(det) at the end of reset, the loop's operating point (row cell_det_bias,",
              "|v| <= 100 uV at every input and zero light); at the end of the window the out ramp adds",
              "C_c dV(out)/dt through the extracted out-to-g and out-to-det coupling, a term in proportion",
              "to the signal that the gain-error rows hold."]
    if s.get("node_cap_f"):
        nc = s["node_cap_f"]
        worst_dev = max(abs(nc["pex_rc"].get(n, 0.0) / v - 1) for n, v in nc["pex"].items() if v > 0)
        lines += ["`extracted_rc` is Magic's R+C netlist (tt), gating the same limits. Magic's `extresist`",
                  "re-adds every coupling capacitor to ground at both of its ends while `ext2spice extresist on`",
                  "keeps the original coupling caps; the R+C netlist here is made so that each node's total",
                  f"capacitance equals the C-only netlist's (largest difference over the nodes {worst_dev * 100:.2f} %)."]
    return "\n".join(lines) + "\n"
