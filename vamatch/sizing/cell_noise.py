"""The input loop's noise by hand (issue 13): the CMI cell's output current noise composed from its
devices' measured noise (models/noise.device_noise at each loop device's operating point, read from the
noise bench's op), through the loop's small-signal model, integrated over the same window as the bench.

The loop (README, the unit cell): MN1 (source on det) and MN2 (diode, source on vss) share their gate g;
the PMOS mirror MP1 (diode on vm) copies MN1's current into MN2 (MP2) and into out (MP3). Cascodes pass
the current. Small signal, the photocurrent Iph drawn out of det, noise currents i_k in each device's
drain current (u = the PMOS mirror's source-gate voltage, gms = gm + gmb of MN1, whose source is det):

  det: (gn + s Cc) v_g - (gms + 1/R + s (C_d + Cc)) v_d = Iph - i_n1
  g:   gp u - (gn + s C_g) v_g + s Cc v_d            = i_n2 - i_p2
  vm:  (gp + s C_m) u - gn v_g + gms v_d             = i_n1 - i_p1
  i_out = gp u + i_p3

with C_g = Cgg(MN1) + Cgg(MN2), C_m = Cgg(MP1 + MP2 + MP3), Cc = MN1's gate-source capacitance (g to det),
C_d = MN1's source-bulk capacitance; the pair's gm (and the mirror's) one value, as the two carry one
current (transfers, the three-node model).

At low frequency the loop holds v_d = (i_n1 - i_n2 + i_p2 - i_p1) / gms: the pair's and the mirror's
gate-referred noise (the mirror's scaled by gp / gn) appears at det and drives v_d / R into the shunt, so
the output carries it over gms R (<< 1 at nA: the loop amplifies its own noise by 1 / (gms R)). MP3
against MP1 adds the copy's own noise directly. The loop's pole: s (C_g / gn + C_m / gp) against gms R,
f_loop = gms R / (2 pi tau), tau = C_g / gn + C_m / gp (bandwidth_formula); above it the loop's term
rolls off as 1 / f, and the copy's term stays up to the mirror's pole gp / (2 pi C_m). In weak inversion
gms R and 1 / tau both go as I, so f_loop goes as I^2 (0.4-0.5 Hz at zero input, 150-250 Hz at 1.2 nA at tt,
reports/<kit>/noise.md).
A cascode's own noise reaches its drain divided by (gm + gmb)_casc / gds_main (its source sees the main
device's output resistance): added to the main device's term.

The three-node model assumes the loop's DC gain round the pair is exactly 1. At zero input gms R is 0.001-0.002,
and the rest of the loop (the cascodes near triode at the zero-light current, README; the devices' gds)
leaves a loop gain short of 1 by about as much: the ac's DC transfer is 0.66 (SKY130) / 0.76 (IHP), not 1,
and the three-node model comes out up to 40 % high there (IHP; SKY130 +1 %; tests/test_cell_noise.py's
bench at tt). So the prediction (predict) solves the cell's whole small-signal graph (nodal: eight nodes,
every device's own gm, gmb, gds and capacitances from the bench's op) for each device's transfer to the
output; the three-node figures are reported beside it."""
import math

import numpy as np

from vamatch import VamatchError
from vamatch.benches import cell_noise as bench
from vamatch.models import noise

PAIRS = {"MN1": "MN1C", "MN2": "MN2C", "MP1": "MP1C", "MP2": "MP2C", "MP3": "MP3C"}
GROUPS = {"nmos_pair": ("MN1", "MN2"), "pmos_mirror": ("MP1", "MP2"), "copy": ("MP3",),
          "cascodes": ("MN1C", "MN2C", "MP1C", "MP2C", "MP3C")}


def points(params, op):
    """The device_noise points of one current: each loop device at its bench id and |VDS|."""
    out = []
    for name in bench.LOOP:
        d = params["devices"][name]
        o = op[name]
        if not o["id"] > 0:
            raise VamatchError(f"cell noise prediction: {name} carries no current ({o['id']:g} A)")
        out.append(dict(dev=d["dev"], w=d["w"], l=d["l"], m=d["m"], id=o["id"], vds=o["vds"]))
    return out


def loop_values(op, rdet=bench.RDET):
    """The small-signal values of the loop from one current's op (bench.read()['op'])."""
    gn = (op["MN1"]["gm"] + op["MN2"]["gm"]) / 2
    gp = (op["MP1"]["gm"] + op["MP2"]["gm"] + op["MP3"]["gm"]) / 3
    return dict(gn=gn, gp=gp, gms=gn + op["MN1"]["gmb"], r=rdet,
                cc=op["MN1"]["cgs"], cd=op["MN1"]["csb"] + op["MN1"]["cj"],
                cg=op["MN1"]["cgg"] + op["MN2"]["cgg"], cm=op["MP1"]["cgg"] + op["MP2"]["cgg"] + op["MP3"]["cgg"])


def bandwidth_formula(v):
    """The loop's pole by hand: gms R / (2 pi tau), tau = C_g / gn + C_m / gp (valid while gms R << 1)."""
    tau = v["cg"] / v["gn"] + v["cm"] / v["gp"]
    return v["gms"] * v["r"] / (2 * math.pi * tau)


def transfers(f, v):
    """i_out per unit of each source at f: {'iph': ..., 'MN1': ..., 'MN2': ..., 'MP1': ..., 'MP2': ..., 'MP3': ...}."""
    s = 2j * math.pi * np.asarray(f, float)
    gn, gp, gms, cc, cd, cg, cm = (v[k] for k in ("gn", "gp", "gms", "cc", "cd", "cg", "cm"))
    z = np.zeros_like(s)
    a = np.empty(s.shape + (3, 3), complex)      # unknowns v_d, v_g, u
    a[..., 0, :] = np.stack([-(gms + 1 / v["r"] + s * (cd + cc)), gn + s * cc, z], -1)
    a[..., 1, :] = np.stack([s * cc, -(gn + s * cg), gp + z], -1)
    a[..., 2, :] = np.stack([gms + z, -gn + z, gp + s * cm], -1)
    rhs = {"iph": (1, 0, 0), "MN1": (-1, 0, 1), "MN2": (0, 1, 0), "MP1": (0, 0, -1), "MP2": (0, -1, 0),
           "MP3": (0, 0, 0)}
    out = {}
    for k, b in rhs.items():
        x = np.linalg.solve(a, np.broadcast_to(np.array(b, complex), s.shape + (3,))[..., None])[..., 0]
        out[k] = gp * x[..., 2] + (1.0 if k == "MP3" else 0.0)
    return out


# the cell's small-signal graph (templates/cmi_cell.sp.j2): device -> (drain, gate, source, bulk); vdd, vss,
# vbn, vbp and out (held by the bench's source) are AC ground, "0"
NODES = ("det", "g", "vm", "p", "q", "a", "b", "c")
TOPOLOGY = {"MN1": ("p", "g", "det", "0"), "MN1C": ("vm", "0", "p", "0"), "MN2": ("q", "g", "0", "0"),
            "MN2C": ("g", "0", "q", "0"), "MP1": ("a", "vm", "0", "0"), "MP1C": ("vm", "0", "a", "0"),
            "MP2": ("b", "vm", "0", "0"), "MP2C": ("g", "0", "b", "0"), "MP3": ("c", "vm", "0", "0"),
            "MP3C": ("0", "0", "c", "0")}


def nodal(f, op, rdet=bench.RDET):
    """The whole loop by nodal analysis with every device's own op values: each device a drain-to-source
    current gm v_gs + gmb v_bs + gds v_ds (both types: a PMOS's source-to-drain current is its negative),
    C_gs from gate to source, the rest of its gate capacitance (C_gg - C_gs) and its source-bulk capacitance to
    ground. Returns {'iph': ..., device: ...}: i_out (MP3C's current into out) per unit of the photocurrent
    and of each device's drain-current noise. The three-node model (transfers) assumes the pair's loop gain
    exactly 1 at DC; here it is what the devices give (cascodes near triode at zero light: README), which
    is what the zero-input figure needs (its gms R is 0.001-0.002)."""
    s = 2j * math.pi * np.asarray(f, float)
    ix = {n: k for k, n in enumerate(NODES)}
    y = np.zeros(s.shape + (len(NODES), len(NODES)), complex)

    def stamp(a, b, g):
        if a != "0":
            y[..., ix[a], ix[a]] += g
        if b != "0":
            y[..., ix[b], ix[b]] += g
        if a != "0" and b != "0":
            y[..., ix[a], ix[b]] -= g
            y[..., ix[b], ix[a]] -= g

    def vccs(d, src, cp, cn, g):       # current g (v_cp - v_cn) from d to src inside the device
        for node, sign in ((d, 1), (src, -1)):
            if node == "0":
                continue
            for c, sg in ((cp, 1), (cn, -1)):
                if c != "0":
                    y[..., ix[node], ix[c]] += sign * sg * g

    stamp("det", "0", 1 / rdet)
    for name, (d, g, src, b) in TOPOLOGY.items():
        o = op[name]
        vccs(d, src, g, src, o["gm"])
        vccs(d, src, b, src, o["gmb"])
        vccs(d, src, d, src, o["gds"])
        stamp(g, src, s * o["cgs"])
        stamp(g, "0", s * max(o["cgg"] - o["cgs"], 0.0))
        stamp(src, "0", s * (o["csb"] + o["cj"]))
    out = {}
    srcs = {"iph": ("det", "0")} | {n: (TOPOLOGY[n][0], TOPOLOGY[n][2]) for n in TOPOLOGY}
    o = op["MP3C"]
    for k, (a, b) in srcs.items():
        rhs = np.zeros(s.shape + (len(NODES),), complex)
        if a != "0":
            rhs[..., ix[a]] -= 1        # a unit current from a to b: out of a, into b
        if b != "0":
            rhs[..., ix[b]] += 1
        v = np.linalg.solve(y, rhs[..., None])[..., 0]
        vc = v[..., ix["c"]]
        # MP3C's drain-to-source current (drain = out at AC ground); its own noise adds in parallel
        i_ds = o["gm"] * (0 - vc) + o["gmb"] * (0 - vc) + o["gds"] * (0 - vc) + (1.0 if k == "MP3C" else 0.0)
        out[k] = -i_ds
    return out


def compose(f, sid, op, rdet=bench.RDET):
    """S_iout(f) [A^2/Hz] and its parts {device: density}: each device's drain-current noise sid ({device:
    array on f}) through nodal()."""
    t = nodal(f, op, rdet)
    parts = {k: sid[k] * np.abs(t[k]) ** 2 for k in TOPOLOGY}
    return sum(parts.values()), parts, t


def compose_simple(f, v, sid, op):
    """The three-node model's S_iout(f) (transfers): each cascode's noise rides on its main device's source,
    divided by ((gm + gmb)_casc / gds_main)^2 (its source sees the main device's output resistance)."""
    t = transfers(f, v)
    parts = {}
    for main, casc in PAIRS.items():
        h2 = np.abs(t[main]) ** 2
        k = op[main]["gds"] / (op[casc]["gm"] + op[casc]["gmb"])
        parts[main] = sid[main] * h2
        parts[casc] = sid[casc] * k ** 2 * h2
    return sum(parts.values()), parts, t


def predict(kit, params, measured, corner="tt", run_dir=None, fmins=bench.FMINS):
    """The prediction of each current of a bench run (bench.run's result at `corner`): one device_noise process
    with every loop device at every current. Per current label: q_e {fmin: e-}, share {group: fraction of
    Q^2 from 1 Hz), dominant (the group with the largest share), bw_hz and h0 (the -3 dB and the DC value of
    the nodal model's i_out / Iph, read as the bench reads its ac), gms_r, and beside them the three-node
    model's q_e_simple (from 1 Hz), bw_simple_hz and bw_formula_hz; f, s (the composed density) and
    s_simple."""
    if measured["corner"] != corner:
        raise VamatchError(f"cell noise prediction at {corner} from a bench run at {measured['corner']}")
    ops = [r["op"] for r in measured["raw"]]
    pts = [p for op in ops for p in points(params, op)]
    res = noise.device_noise(kit, pts, corner=corner, run_dir=run_dir, fmin=bench.FNOISE, fmax=bench.FMAX,
                             ppd=bench.PPD)
    n = len(bench.LOOP)
    tint = measured["tint"]
    out = {}
    for j, (i, op) in enumerate(zip(measured["currents"], ops)):
        rs = dict(zip(bench.LOOP, res[j * n:(j + 1) * n]))
        f = rs["MN1"]["f"]
        v = loop_values(op)
        sid = {k: r["sid"] for k, r in rs.items()}
        s, parts, _ = compose(f, sid, op)
        s3 = compose_simple(f, v, sid, op)[0]
        fa = np.asarray(measured["raw"][j]["fa"])
        h = nodal(fa, op)["iph"]
        q1 = bench.window_q2(f, s, tint, bench.FNOISE)
        share = {g: sum(bench.window_q2(f, parts[d], tint, bench.FNOISE) for d in ds) / q1 for g, ds in GROUPS.items()}
        out[bench.label(i)] = dict(
            q_e={f"{fm:g}": bench.electrons(bench.window_q2(f, s, tint, fm)) for fm in fmins},
            q_e_simple=bench.electrons(bench.window_q2(f, s3, tint, bench.FNOISE)),
            share=share, dominant=max(share, key=share.get), bw_hz=bench.bandwidth(fa, h),
            bw_simple_hz=bench.bandwidth(fa, transfers(fa, v)["iph"]), bw_formula_hz=bandwidth_formula(v),
            gms_r=v["gms"] * v["r"], h0=float(np.abs(h[0])), f=f, s=s, s_simple=s3)
    return out


def errors(pred, measured, fmin=bench.FNOISE):
    """{label: prediction / bench - 1} of Q_cell from fmin (signed; the spec's noise_agreement reads it in %)."""
    key = f"{fmin:g}"
    return {k: pred[k]["q_e"][key] / measured["figs"][k]["q_e"][key] - 1 for k in pred}
