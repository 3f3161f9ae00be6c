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
