"""xschem view of the CMI cell: render the schematic, netlist it in batch with the kit's xschemrc."""
import os
import subprocess
from pathlib import Path

from vamatch import VamatchError, kits
from vamatch.templates import render

# `top_is_subckt` wraps the top cell in .subckt with its ipin/opin/iopin ports; `lvs_netlist`
# (per kit, below) picks the symbols' lvs_format instead of their format.
TCL = "set lvs_netlist {lvs_netlist}; set top_is_subckt 1"

# The kit's `xschem:` section (vamatch/kits/<kit>.yaml):
#   lib          symbol library folder; a MOS symbol is {lib}{device key}.sym
#   mos_params   instance attributes of a MOS, one `key=value` a word ({w} {l} in um, {m}, {dev})
#   cap_symbol   MIM cap symbol in lib; cap_params its attributes ({w} {l} in um, {m})
#   lvs_netlist  1: netlist with the symbols' lvs_format, 0: with their format
# sky130: lvs_format drops ad/as/pd/ps (netgen compares W L nf m). IHP: lvs_format writes
# M/C-prefixed primitives (MMP1 ... sg13_hv_pmos), which netgen cannot pair with the
# X-prefixed subckt calls of cmi_cell.sp.j2; format writes `XMP1 ... w=..u l=..u ng=1 m=..`.


def kit_data(kit):
    """The kit's xschem section (YAML `xschem:`)."""
    xs = kit.get("xschem")
    if not xs:
        raise VamatchError(f"kit {kit['name']} has no xschem section")
    return xs


def cell_schematic(kit, params):
    """The CMI unit cell as xschem .sch text (same topology and sizes as cell_netlist)."""
    return render("cmi_cell.sch.j2", kit=kit, xs=kit_data(kit), devs=params["devices"],
                  cap=params["cap"])


def amp_schematic(kit, params):
    """The TDI amplifier as xschem .sch text (same topology and sizes as tdi_amp.sp.j2)."""
    return render("tdi_amp.sch.j2", kit=kit, xs=kit_data(kit), devs=params["devices"], cap=params["cap"])


def netlist(sch_path, run_dir, kit, timeout=120):
    """SPICE netlist of sch_path written by batch xschem in run_dir; returns its path.

    The subckt takes the name of the .sch file (cmi_cell.sch -> .subckt cmi_cell).
    xschem can write a netlist (rc 0) around a missing symbol or an open net, so its
    log (-l) is read too: any `not found`, `Error` or `open net` line is a failure.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sch = Path(sch_path).resolve()
    rc = kits.path(kit, f"{kit['pdk']}/libs.tech/xschem/xschemrc")
    try:
        exe = kits.tool("xschem")
    except VamatchError as e:
        raise VamatchError(f"{e} (run folder {run_dir})") from None
    out = run_dir / f"{sch.stem}.spice"
    out.unlink(missing_ok=True)
    log = run_dir / "xschem.log"
    out_log = run_dir / "xschem.out"
    log.unlink(missing_ok=True)
    # -q quits after netlisting; without it -x waits for commands and never returns
    tcl = TCL.format(lvs_netlist=kit_data(kit).get("lvs_netlist", 1))
    args = [exe, "-n", "-s", "-q", "-x", "-l", log.name, "--rcfile", str(rc), "--tcl", tcl,
            "-o", str(run_dir.resolve()), "-N", out.name, str(sch)]
    # the kit's env (IHP: PDK=ihp-sg13g2): IHP's xschemrc sources $PDK_ROOT/$PDK/libs.tech/xschem/
    # xschem-drc and -menu; with the shell's PDK=sky130A they do not exist and xschem stops with
    # `Tcl_AppInit() error: can not execute .../xschemrc` (with PDK unset it works)
    env = dict(os.environ, OMP_NUM_THREADS="1", **{k: str(v) for k, v in (kit.get("env") or {}).items()})
    try:
        with open(out_log, "w") as f:
            r = subprocess.run(args, cwd=run_dir, stdout=f, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise VamatchError(f"xschem timed out after {timeout} s in {run_dir} (log {log.name})") from None
    text = (log.read_text(errors="replace") if log.is_file() else "") + out_log.read_text(errors="replace")
    bad = [ln.strip() for ln in text.splitlines()
           if any(w in ln.lower() for w in ("not found", "error", "open net"))]
    if bad:  # the first complaint says more than the exit code (a missing symbol gives rc 10)
        raise VamatchError(f"xschem (rc={r.returncode}): {bad[0]} in {run_dir} (log {log.name})")
    if r.returncode != 0:
        raise VamatchError(f"xschem failed (rc={r.returncode}) in {run_dir} (log {log.name})")
    if not out.is_file() or out.stat().st_size == 0:
        raise VamatchError(f"xschem: no {out.name} written in {run_dir} (log {log.name})")
    return out


# ---- the readout channel (channel.sp.j2): tdi_az x 2, chan_sub, chan_bias around cmi_cell and tdi_amp ----
#
# A hierarchical view: one .sch a subckt, one .sym a subckt that is instantiated (its pins in the ORDER
# of the SPICE .subckt line: xschem writes both the instance's pins and the child's .subckt line in the
# symbol's pin order, and benches instantiate by position). The channel's own schematics place these
# symbols as `tcleval([xschem get current_dirname]/<cell>.sym)`: the kits' xschemrc put neither the
# schematic's folder nor "." (xschem's "." is the process's cwd) on XSCHEM_LIBRARY_PATH, so a plain
# `tdi_az.sym` is found only when xschem runs in the view's folder; this way the folder netlists from
# any run folder and opens in the GUI as it is.

def _ctrl(*fmts):
    """rst1 rst2 rst3 rst4 ...: each format over the four cells, format by format."""
    return [f.format(k=k) for f in fmts for k in range(1, 5)]


_TDI_CTRL = _ctrl("rst{k}", "rstb{k}", "s1_{k}", "s1b_{k}", "s2_{k}", "s2b_{k}")

# (pin, dir) in the .subckt order of the SPICE views (cmi_cell.sp.j2, tdi_amp.sp.j2, channel.sp.j2);
# dir as xschem's pins: in (ipin), out (opin), inout (iopin), as the cell's and amplifier's .sch
CHANNEL_PINS = {
    "cmi_cell": [("vdd", "inout"), ("vss", "inout"), ("det", "inout"), ("out", "out"), ("vbp", "in"),
                 ("vbn", "in"), ("rst", "in"), ("rstb", "in"), ("cb", "inout")],
    "tdi_amp": [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"), ("out", "out"),
                ("iref", "inout")],
    "tdi_az": [(n, "inout") for n in ("vdd", "vdda", "vss")] + [("vref", "in"), ("iref", "inout"),
               ("vbp", "in"), ("vbn", "in")] + [(n, "inout") for n in _ctrl("det{k}")] +
              [(n, "in") for n in _TDI_CTRL + ["az", "azb", "azp", "g2", "g2b"]] + [("out", "out")],
    "chan_sub": [("vdds", "inout"), ("vss", "inout")] +
                [(n, "in") for n in ("vro", "vtdi", "vrep", "az3", "az3b", "p1", "p1b", "p2", "p2b")] +
                [("iref", "inout"), ("out", "out")],
    "chan_bias": [("vddb", "inout"), ("vss", "inout"), ("iref", "inout"), ("vbn", "out"), ("vbp", "out"),
                  ("ia1", "inout"), ("ia2", "inout"), ("ia3", "inout")],
    "channel": [(n, "inout") for n in ("vdd", "vdda", "vdds", "vddb", "vss")] + [("vref", "in"), ("vro", "in"),
                ("iref", "inout")] + [(n, "inout") for n in _ctrl("det{k}")] +
               [(n, "in") for n in _TDI_CTRL + ["az", "azb", "azp", "az3", "az3b", "p1", "p1b", "p2", "p2b",
                                                 "g2", "g2b"]] + [("out", "out")],
}
CHANNEL_SYMBOLS = ("cmi_cell", "tdi_amp", "tdi_az", "chan_sub", "chan_bias")
SYM_PITCH = 20      # pin pitch of the generated symbols; pins at x = -/+SYM_X, body -/+(SYM_X - 20)
SYM_X = 80


def symbol_pins(cell):
    """[(pin, dir, x, y)] of the generated symbol of cell: in/inout pins down the left side, out pins
    down the right, each side in .subckt order (the file keeps the .subckt order: xschem's pin order)."""
    out, side = [], {"l": 0, "r": 0}
    for name, d in CHANNEL_PINS[cell]:
        s = "r" if d == "out" else "l"
        out.append((name, d, SYM_X if s == "r" else -SYM_X, SYM_PITCH * side[s]))
        side[s] += 1
    return out


def channel_schematic(kit, cell_params, tdi_params, chan_params):
    """The readout channel as xschem files {file name: text}: channel.sch (top: the signal and replica
    tdi_az, chan_sub, chan_bias), tdi_az.sch, chan_sub.sch, chan_bias.sch, the cell's and amplifier's
    .sch (cell_schematic, amp_schematic) and a .sym for each instantiated subckt. Same devices, nets
    and sizes as channel.sp.j2 with chan_params = sizing.channel.size(...); written into one folder,
    netlist(folder / "channel.sch", ...) gives every subckt, top `channel`."""
    xs = kit_data(kit)
    pins = {c: symbol_pins(c) for c in CHANNEL_PINS}
    kw = dict(kit=kit, xs=xs, p=chan_params, pins=pins)
    files = {"cmi_cell.sch": cell_schematic(kit, cell_params), "tdi_amp.sch": amp_schematic(kit, tdi_params)}
    for cell in ("tdi_az", "chan_sub", "channel"):
        files[f"{cell}.sch"] = render(f"{cell}.sch.j2", cell=cell, **kw)
    files["chan_bias.sch"] = render("chan_bias.sch.j2", cell="chan_bias", devs=chan_params["bias"]["devices"], **kw)
    for cell in CHANNEL_SYMBOLS:
        files[f"{cell}.sym"] = render("chan_subckt.sym.j2", cell=cell, pins=pins[cell],
                                      bottom=max(y for *_, y in pins[cell]) + SYM_PITCH, body=SYM_X - 20)
    return files
