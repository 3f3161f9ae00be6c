"""Sizing of the readout channel (thesis 3.3.2-3.3.3, Fig. 3.8 and 3.12, eq. 3.4, 3.7, 3.8).

The channel is built of the sized blocks: the unit cell (sizing/cell.py) and the TDI stage with its
amplifier (sizing/tdi.py). What is sized here:

- Offset storage C_OS (autozero of each TDI amplifier): in series between the island and the
  amplifier's inverting input, so the transfer loop's feedback factor gains a factor
  C_OS / (C_OS + C_in); C_OS takes C_TDI's units (beta factor 0.85 on SKY130's 0.18 pF pair gate)
  and its sampled kT/C, sqrt(kT/C_OS) = 62 uV (both views/sky130/channel_params.yaml), stays well under
  the offset target. Where the offset target asks for less than the switches give, C_OS grows
  (sizing/channel_offset.py `fit`).
- The second setting (920 fF on the table): a second MIM C2 per cell (cint[1] - cint[0], the cell's unit
  count) joined to the bottom plate by a static switch, and a second C_TDI, CT2, joined to ct: the output holds
  cint[1] / cint[0] times the charge at the same swing, so CT2 takes (cint[1] / cint[0] - 1) of C_TDI's units
  (rounded to a unit) and the channel's gain ratio is C_TDI / (C_TDI + CT2), cint[0] / cint[1] to a unit:
  0.5 for 460/920 fF (thesis Table 3.2).
- The subtraction: C_S = C_F (unity, eq. 3.8), `sub_units` units of C_TDI's unit: about the
  next-stage load the amplifier was sized for (tdi `cload`).
- Switches: the stage's (min length, twice min width), dummies half; static switches in the signal
  path (g2) and MCO, in the transfer loop, `gain_w` x wider (less on-resistance in the loop).
- The bias: one reference current (the amplifier's own iref) into a PMOS diode (the amplifier's MPB
  unit), copied to an NMOS diode (gm/ID `gmid_bias`, the amplifier's length) whose copies sink each
  amplifier's iref; vbn and vbp from diodes at the same current with the cascodes' lengths, their
  widths from the tt tables at the cells' sized vbn and vdd - vbp.

The offset prediction (predict) is in vamatch/sizing/channel_offset.py.
"""

from vamatch import VamatchError, kits
from vamatch.models import gmid
from vamatch.sizing.cell import cap_side, cap_value, snap
from vamatch.sizing.tdi import gds_per_id, units_of

DEFAULTS = dict(
    gain_w=4.0,          # static switches (g2) and MCO: this many times the switch width
    pn_ratio=2.0,        # PMOS over NMOS width of a transmission gate
    sub_units=5,         # C_S = C_F, in C_TDI units
    cos_units=None,      # C_OS in C_TDI units (None: C_TDI's count); the offset target grows it (channel_offset.fit)
    gmid_bias=8.0,       # NMOS bias mirror
    # NMOS bias mirror length, um: its sinks sit at the amplifiers' iref pins, 2.4 V against the diode's
    # VGS; at the amplifier's 1 um their channel-length modulation gave each amplifier 12 % more current
    # than its reference (50.2 against 44.7 uA, SKY130 tt, an earlier run at 1 um)
    bias_l=4.0,
    unit_w_max=10.0,     # um, widest unit a device splits into
)


def width_at_vgs(tab, l, vgs, i):
    """Width at which a device of length l carries i at |VGS| = vgs (tt table)."""
    t = tab[tab.l == l].sort_values("vgs")
    import numpy as np
    jd = float(np.exp(np.interp(vgs, t.vgs.values, np.log(t.jd.clip(lower=1e-20).values))))
    return i / jd


def size(kit, cell, tdi, cint=None, offset=10e-3, tables=None, **kw):
    """The channel's own parameters around the sized cell and stage (both kept in the view)."""
    p = dict(DEFAULTS)
    p.update({k: v for k, v in kw.items() if v is not None})
    cint = list(cint or [cell["inputs"]["cint"], 2 * cell["inputs"]["cint"]])
    if len(cint) != 2 or not cint[1] > cint[0] > 0:
        raise VamatchError(f"--cint takes two capacitors, the second larger: got {cint}")
    if not offset > 0:
        raise VamatchError(f"--offset must be positive, got {offset:g}")
    tables = tables or (lambda dev: gmid.table(kit, dev, "tt"))
    cap = kit["cap"]
    n, pd = kit["mirror_n"], kit["mirror_p"]
    dn = kits.device(kit, n)
    sw = dict(tdi["switches"])
    sw["w_gain"] = snap(p["gain_w"] * sw["w"])
    # transmission gates' PMOS: `pn_ratio` x the NMOS (the holes' lower mobility)
    sw["wp"] = snap(p["pn_ratio"] * sw["w"])
    sw["wp_gain"] = snap(p["pn_ratio"] * sw["w_gain"])
    # the second integration capacitor: the cell's unit count, its side for cint[1] - cint[0]
    m2 = cell["cap"]["m"]
    c2 = cint[1] - cint[0]
    side2 = cap_side(cap, c2 / m2)
    cell_cap = dict(w=side2, l=side2, m=m2)
    ct = tdi["ctdi"]
    ct2 = dict(ct, m=max(1, round(ct["m"] * (cint[1] / cint[0] - 1))))
    cos = dict(ct, m=int(p["cos_units"] or ct["m"]))
    cs = dict(w=ct["w"], l=ct["l"], m=p["sub_units"])
    # bias: the amplifier's reference current and its PMOS diode unit
    ib = tdi["predicted"]["iref_a"]
    mpb = tdi["devices"]["MPB"]
    tn, tp = tables(n), tables(pd)
    lb = max(l for l in gmid.lengths(kit, n) if l <= p["bias_l"])
    rb = gmid.at_gmid(tn, lb, p["gmid_bias"])
    wn, mn = units_of(max(dn["wmin"], ib / rb["jd"]), p["unit_w_max"], dn["wmin"])
    lcn, lcp = cell["devices"]["MN1C"]["l"], cell["devices"]["MP1C"]["l"]
    vbn, vbp = cell["bias"]["vbn"], cell["bias"]["vbp"]
    wcn, mcn = units_of(width_at_vgs(tn, lcn, vbn, ib), p["unit_w_max"], dn["wmin"])
    wcp, mcp = units_of(width_at_vgs(tp, lcp, kit["vdd"] - vbp, ib), p["unit_w_max"], dn["wmin"])
    devs = {name: dict(dev=pd, w=mpb["w"], l=mpb["l"], m=1) for name in ("MBP0", "MBP1", "MBP2")}
    devs |= {name: dict(dev=n, w=wn, l=lb, m=mn) for name in ("MBN0", "MBN1", "MBN2", "MBN3", "MBN4")}
    devs["MCN"] = dict(dev=n, w=wcn, l=lcn, m=mcn)
    devs["MCP"] = dict(dev=pd, w=wcp, l=lcp, m=mcp)
    # the copies' channel-length modulation: the PMOS copies (the amplifier's unit) sit at vdd - VGS(MBN0)
    # against their diode's VSG, the NMOS sinks at the amplifiers' iref pins (vdd - VSG of their diode)
    # against MBN0's VGS; each amplifier's currents follow its reference by both
    vsg = gmid.at_current(tp, mpb["l"], mpb["w"], ib)["vgs"]
    vgn = gmid.at_current(tn, lb, wn * mn, ib)["vgs"]
    r_p = 1 + gds_per_id(tp, mpb["l"], gmid.at_current(tp, mpb["l"], mpb["w"], ib)["gmid"]) * (kit["vdd"] - vgn - vsg)
    r_n = 1 + gds_per_id(tn, lb, p["gmid_bias"]) * (kit["vdd"] - vsg - vgn)
    amp = tdi["predicted"]["supply_a"] * r_p * r_n      # one amplifier with its reference current
    pred = {
        "cint_f": [cell["predicted"]["cint_total_f"],
                   cell["predicted"]["cint_total_f"] + m2 * cap_value(cap, side2, side2)],
        "ctdi_f": tdi["predicted"]["ctdi_f"],
        "cos_f": cos["m"] * cap_value(cap, cos["w"], cos["l"]),
        "cs_f": cs["m"] * cap_value(cap, cs["w"], cs["l"]),
        "gain_ratio_920": float(f"{ct['m'] / (ct['m'] + ct2['m']):.6g}"),
        "iref_a": ib,
        # supply: three amplifiers (each with its reference current, drawn here by the bias
        # block's sinks), the bias block's own four branches (MBP0 into the pin, MBN0, MCN, MCP), eight cells
        "bias_copy_ratio": float(f"{r_p * r_n:.5g}"),
        "supply_a": {"amplifiers": 3 * amp, "bias": ib * (1 + 3 * r_p),
                     "cells": 8 * cell["predicted"].get("supply_a", 0.0)},
        "vbn_v": vbn, "vbp_v": vbp,
    }
    pred["supply_a"]["total"] = sum(pred["supply_a"].values())
    return {
        "kit": kit["name"],
        "inputs": {"iin": cell["inputs"]["iin"], "tint": cell["inputs"]["tint"], "cint": cint,
                   "offset": offset, "vref": tdi["inputs"]["vref"], "vro": tdi["inputs"]["vref"],
                   "vdd": kit["vdd"], "n_tdi": tdi["inputs"]["n_tdi"]},
        "switches": sw, "cell_cap": cell_cap, "ctdi": ct, "ct2": ct2, "cos": cos, "cs": cs,
        "bias": {"iref_a": ib, "devices": devs},
        "predicted": pred,
    }
