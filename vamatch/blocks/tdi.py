"""The TDI summing stage as a block of the one chain (thesis 3.3.2, Fig. 3.8 and 3.9, eq. 3.4).

Sizing and benches cover the stage (four unit cells, S1/S2 with half-size dummies, C_TDI, the
amplifier); the laid-out and signed-off part in this issue is the amplifier (TOP = tdi_amp): its
AC, offset and noise benches, and the stage's settling with it, re-run on the extracted netlist."""
from pathlib import Path

import yaml

from vamatch import spec, templates
from vamatch.benches import tdi_amp as amp_bench
from vamatch.sizing import tdi as sizing

NAME = "tdi"
TOP = "tdi_amp"
PREFIX = "tdi_amp"
PARAMS = "tdi_params.yaml"
REPORT = "tdi_amp.md"
RC = False
CELL_PARAMS = "cell_params.yaml"


def cell_params(view_dir):
    """The unit cell the stage sums (its sized view): the stage is sized for its C_int and inputs."""
    p = Path(view_dir) / CELL_PARAMS
    return yaml.safe_load(p.read_text()) if p.exists() else None


def size(kit, view_dir, iin=None, tint=None, cint=None, **kw):
    from vamatch import VamatchError
    cell = cell_params(view_dir)
    if cell is None:
        raise VamatchError(f"no cell parameters at {Path(view_dir) / CELL_PARAMS}: "
                           f"run `vamatch size cell --kit {kit['name']}` first (the stage sums four cells)")
    for name, v in (("integration time", tint), ("integration capacitor", cint[0] if cint else None)):
        if v is not None and v <= 0:
            raise VamatchError(f"{name} must be positive, got {v:g}")
    cell = dict(cell, inputs=dict(cell["inputs"]))
    if iin:
        cell["inputs"]["iin"] = list(iin)
    if tint:
        cell["inputs"]["tint"] = tint
    if cint:
        cell["inputs"]["cint"] = cint[0] if isinstance(cint, (list, tuple)) else cint
    return size_from_cell(kit, cell, **kw)


def size_from_cell(kit, cell, **kw):
    """Size the stage for a sized cell (its C_int, tint and inputs): the amplifier, C_TDI, the switches,
    and the amplifier's predicted noise (one ngspice .noise a device)."""
    params = sizing.size(kit, cell=cell, **kw)
    nz = sizing.predict_noise(kit, params, run_dir=_scratch(kit))
    params["predicted"]["noise_in_vrms"] = float(f"{nz['vrms']:.5g}")
    params["predicted"]["noise_share"] = {k: round(v, 4) for k, v in nz["share"].items()}
    return params


def _scratch(kit):
    from vamatch import flow
    return flow.new_run(None, f"{kit['name']}-tdi-noise-model")


def netlist(kit, params):
    return templates.render("tdi_amp.sp.j2", kit=kit, devs=params["devices"], cap=params["cap"])


def views(kit, params):
    from vamatch.templates import xschem
    return {"tdi_amp.sp": netlist(kit, params), "tdi_amp.sch": xschem.amp_schematic(kit, params)}


def bench(kit, params, netlist, corners, run_dir, kind="schematic"):
    """The amplifier's AC (and, on the schematic, .noise at tt) at every corner, and the stage's
    transient with this amplifier netlist: on the schematic every case (gain error, nonlinearity,
    the C_p term, one transfer's settling), on an extracted amplifier the one transfer."""
    from vamatch import flow
    from vamatch.benches import tdi_stage
    figs = amp_bench.run(kit, params, netlist, corners, run_dir, kind,
                         noise_corners=("tt",) if kind == "schematic" else ())
    cell = flow.load_params(kit, "cell")
    cl = tdi_stage.cases(params, keys=["settle"]) if kind != "schematic" else None
    st = tdi_stage.run(kit, params, cell, corners, run_dir, kind, case_list=cl, amp_netlist=netlist)
    for c in corners:
        figs[c]["stage"] = st[c]
    return figs


def noise_error(params, figs):
    """.noise against the sizing's prediction, signed %, at tt."""
    meas = figs["tt"]["noise_in_vrms"]
    pred = params["predicted"]["noise_in_vrms"]
    return (meas / pred - 1) * 100, {"measured_uV": meas * 1e6, "predicted_uV": pred * 1e6,
                                     "band_hz": params["predicted"]["noise_band_hz"],
                                     "share": params["predicted"].get("noise_share")}


def bench_values(figs, suffix="", params=None):
    sfx = "_pex" if suffix else ""
    g, gc = spec.least(figs, "gain_db")
    pm, pc = spec.least(figs, "pm_deg")
    vos, vc = spec.worst(figs, "offset_v")
    detail = {c: {k: figs[c][k] for k in ("gain_db", "ugb_hz", "pm_transfer_deg", "pm_reset_deg")} for c in figs}
    out = {f"tdi_amp_gain{sfx}": (g, detail | {"worst": gc}),
           f"tdi_amp_pm{sfx}": (pm, detail | {"worst": pc}),
           f"tdi_amp_offset{sfx}": (vos * 1e3, {c: figs[c]["offset_v"] for c in figs} | {"worst": vc})}
    # the stage's figures: benches that run no stage have it at no corner; one that has it at some corner
    # must have it at every corner (a corner without it gives NaN, spec.worst)
    st = {c: figs[c].get("stage") or {} for c in figs} if any(figs[c].get("stage") for c in figs) else {}
    if st:
        ts = {c: {"t": (s.get("transfer") or {}).get("settle_s")} for c, s in st.items()}
        t, tc = spec.worst(ts, "t")
        out[f"tdi_settling{sfx}"] = (t * 1e9, {c: {k: (s.get("transfer") or {}).get(k)
                                                   for k in ("settle_s", "step_v", "slew_step_v_per_s")}
                                               for c, s in st.items()} | {"worst": tc})
    if not suffix:
        # the amplifier's supply: its op point with the reference current, and its mean current over
        # the stage's sum (slewing included), the larger of the two at the worst corner
        sup = {c: {"i": spec.pick({"op": figs[c].get("supply_a"),
                                   "transient": (figs[c].get("stage") or {}).get("amp_supply_a", 0.0)}, "max")[0]}
               for c in figs}
        s, sc = spec.worst(sup, "i")
        out["tdi_amp_supply"] = (s * 1e6, {c: {"op": figs[c]["supply_a"],
                                                "transient": (figs[c].get("stage") or {}).get("amp_supply_a")}
                                           for c in figs} | {"worst": sc})
    if not suffix and st and any("gain_error" in s for s in st.values()):
        g, gk = spec.pick(spec.grid(st, "gain_error"))
        out["stage_gain_error_sch"] = (g * 100, {c: s.get("gain_error") for c, s in st.items()} | {"worst": gk})
        nl = {c: {"v": s.get("nonlinearity_v")} for c, s in st.items()}
        v, vc = spec.worst(nl, "v")
        out["stage_nonlinearity_sch"] = (v * 1e3, {c: s.get("nonlinearity_v") for c, s in st.items()} | {"worst": vc})
        cpe = {c: {"e": None if spec.unread((s.get("cp_term") or {}).get("ratio")) else (s["cp_term"]["ratio"] - 1) * 100}
               for c, s in st.items()}
        e, ec = spec.worst(cpe, "e")
        out["tdi_cp_term"] = (e, {c: {k: (s.get("cp_term") or {}).get(k) for k in ("measured", "hand", "cp_measured_f", "cp_hand_f")}
                                  for c, s in st.items()} | {"worst": ec})
        if params and figs.get("tt", {}).get("noise_in_vrms") is not None:
            out["tdi_amp_noise_agreement"] = noise_error(params, figs)
    return out


def layout_extra(kit, params, so, pre, post, tt):
    return {"predicted": params["predicted"]}


def layout_values(summary):
    return {}


def report(kit, params, summary, corners, cmd):
    """The short committed report of the amplifier and its stage: figures before and after extraction; `cmd`
    is the whole command that wrote it (its header line)."""
    from vamatch import flow
    from vamatch.benches.cell import label
    s, pr = summary, params["predicted"]
    lines = [f"# TDI amplifier on {kit['name']}: measured", "",
             f"Written by `{cmd}`.",
             "Every figure below was measured by ngspice, Magic, Netgen and KLayout in that run. The amplifier of the TDI summing stage (thesis Fig. 3.9): PMOS",
             "pair, NMOS mirror, NMOS common source, Miller MIM with an NMOS in triode as the nulling",
             "element, biased from one reference-current pin.", "",
             f"- Load (the stage's): C_TDI {pr['ctdi_f'] * 1e15:.0f} fF, C_int {params['inputs']['cint'] * 1e15:.0f} fF, "
             f"next stage {params['inputs']['cload'] * 1e15:.0f} fF; transfer beta {pr['beta_transfer']:.3f}",
             f"- Miller C {pr['cc_f'] * 1e15:.0f} fF ({params['cap']['m']} MIM units), nulling element "
             f"{pr['rz_ohm'] / 1e3:.1f} kOhm predicted",
             f"- Predicted: gain {pr['gain_db']:.1f} dB, UGB {pr['ugb_hz'] / 1e6:.2f} MHz, PM {pr['pm_transfer_deg']:.0f} "
             f"(transfer) / {pr['pm_reset_deg']:.0f} (reset) deg, supply {pr['supply_a'] * 1e6:.1f} uA, "
             f"input noise {pr['noise_in_vrms'] * 1e6:.1f} uV rms over {pr['noise_band_hz'][0] / 1e3:.0f} kHz-"
             f"{pr['noise_band_hz'][1] / 1e6:.2f} MHz, sigma(Vos) {pr['sigma_vos_v'] * 1e3:.2f} mV",
             *flow.signoff_lines(s)]
    lines += ["", "| corner | netlist | gain (dB) | UGB (MHz) | PM transfer (deg) | PM reset (deg) | offset (mV) "
              "| supply (uA) | input noise (uV rms) |", "|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        pc = pr.get("corners", {}).get(c)
        if pc:
            lines.append(f"| {c} | predicted | {pc['gain_db']:.1f} | {pc['ugb_hz'] / 1e6:.2f} | {pc['pm_transfer_deg']:.1f} "
                         f"| {pc['pm_reset_deg']:.1f} | - | {pr['supply_a'] * 1e6:.1f} | "
                         f"{pr['noise_in_vrms'] * 1e6:.1f} |" if c == "tt" else
                         f"| {c} | predicted | {pc['gain_db']:.1f} | {pc['ugb_hz'] / 1e6:.2f} | {pc['pm_transfer_deg']:.1f} "
                         f"| {pc['pm_reset_deg']:.1f} | - | {pr['supply_a'] * 1e6:.1f} | - |")
        for kind in ("schematic", "extracted"):
            f = s.get(kind, {}).get(c)
            if not f:
                continue
            nz = f"{f['noise_in_vrms'] * 1e6:.1f}" if f.get("noise_in_vrms") else "-"
            lines.append(f"| {c} | {kind} | {f['gain_db']:.1f} | {f['ugb_hz'] / 1e6:.2f} | {f['pm_transfer_deg']:.1f} "
                         f"| {f['pm_reset_deg']:.1f} | {f['offset_v'] * 1e3:+.3f} | {f['supply_a'] * 1e6:.1f} | {nz} |")
    lines += ["", "The summing stage (four schematic unit cells, S1/S2 with half-size dummies, C_TDI, this",
              "amplifier): gain error = dV(four at I) / (4 dV(cell 1 alone at I)) - 1; nonlinearity over",
              "1.2-55 nA of dV(four); the C_p term of eq. 3.4 (slope of V_TDI against V+ at zero input, less",
              "1) measured and by hand; one transfer at 55 nA: settling to 0.05 % of its step from S2 closing,",
              "and the amplifier's slew in the step's direction; the amplifier's mean current over the sum.", "",
              f"| corner | amplifier | gain error {' / '.join(label(i) for i in spec.view_inputs(params)[1])} (%) "
              "| nonlinearity (mV) | C_p term meas / hand "
              "| settling (ns) | slew (V/us) | amp current (uA) | max v(out) (V) |", "|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        for kind in ("schematic", "extracted"):
            st = (s.get(kind, {}).get(c) or {}).get("stage")
            if not st:
                continue
            tr = st["transfer"]
            ge = " / ".join(f"{v * 100:+.3f}" for v in st["gain_error"].values()) if st.get("gain_error") else "-"
            nl = f"{st['nonlinearity_v'] * 1e3:.3f}" if "nonlinearity_v" in st else "-"
            cp = (f"{st['cp_term']['measured']:.5f} / {st['cp_term']['hand']:.5f}" if st.get("cp_term", {}).get("hand")
                  else "-")
            lines.append(f"| {c} | {kind} | {ge} | {nl} | {cp} | {tr['settle_s'] * 1e9:.1f} "
                         f"| {tr['slew_step_v_per_s'] / 1e6:.1f} | {st['amp_supply_a'] * 1e6:.1f} | {st['vmax_v']:.3f} |")
    lines += ["", "Open loop with the stage's real load, broken at the inverting input (DC closed through",
              "a 1e9 H choke, AC injected through 1 F). Transfer loop: C_TDI from out to the island,",
              "C_int to V+, the bottom-plate estimate to ground. Reset loop: out on inn (beta = 1). PM is",
              "180 deg plus the phase of the loop gain where it crosses 0 dB; the row takes the lower of",
              "the two loops. Offset: out - V+ with out on inn. Supply: i(vdd), the reference current",
              "included (it is drawn from vdd through the diode MPB). Predicted: the sizing's hand figures",
              "from each corner's gm/ID tables (gds at VDS = vdd/2, so the gain reads high where a device",
              "sits at a lower VDS; the pair's drain junctions on x and y are not in the tables, so the",
              "margins read high)."]
    return "\n".join(lines) + "\n"
