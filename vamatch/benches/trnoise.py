"""The channel's transient noise: every device's own noise as ngspice trnoise sources, many frames in ONE
transient, sigma(V_out) across frames (the spec's noise_e, issue 13).

The channel netlist is hierarchical (cells, stages, subtraction, bias); each instance needs its own source
at its own operating point, so `flatten` expands the subckts down to the kit's device lines (the kit file
names the device models) and `noisy_netlist` writes them back as ONE subckt `channel` with the view's
ports, every internal net named by its path (`xs.x1.p`), so the bench's node names (xc.xs.x1.p) are the
hierarchical bench's. Nothing of this is committed: the bench renders it.

Sources (test benches only: noise sources are ideal):
- an active device (cells' loops and mirrors, amplifiers, bias): a voltage source in series with its gate,
  its white gate-referred density svg = white / gm^2 from models/noise.device_noise at the device's |ID|,
  |VDS| (read from one noiseless frame of the same deck), and a second source, its flicker (1/f^alpha fitted
  below the flicker corner). Two sources, because ngspice computes a 1/f sequence for the whole run at its
  NT up front (tstop / NT values a source) while white values are drawn as the run goes: the flicker's
  NT_FLICKER is long, the white's NT short;
- a switch (gate on a clock or a supply pin: driven 0 / vdd; the amplifier's triode nulling device too): a
  voltage source in series with its drain, white, 4 k T Ron, Ron = 1 / gds at its last on-instant of the frame
  (where it opens: the kT/C it leaves is what counts), times the kit's kT/C gain (ktc_gain). Never on in the
  frame (the 920 fF switches at 460 fF): no source. The gain: sized at the on-state Ron alone the source
  leaves 0.64 .. 0.71 of sqrt(kT/C) on the cell's MR (both kits, NT 0.25 .. 2 ns, 200-400 samples): while
  the gate falls (5 ns) the channel's R rises and the capacitor freezes at a few Ron, where a real channel's
  noise is 4 k T R(t), the fixed source's still 4 k T Ron. The same bench measures 1 / that ratio and the
  frames run takes it for every switch (their RC, 0.8 .. 3 ns, lie near MR's 1.1 ns);
- none: dummies with drain = source, devices with every terminal on one net, devices that carry less than
  IFLOOR (a replica cell's open loop: its shot noise over tint is below 0.2 electron).

ngspice conventions (measured by tests/test_trnoise.py::test_calibration from a trnoise waveform's PSD):
white: values NA x N(0, 1) every NT, linearly interpolated: one-sided density 2 NA^2 NT sinc^4(f NT);
1/f: Kasdin's filter driven by NAMP x N(0, 1): one-sided 2 NAMP^2 NT (2 pi f NT)^-alpha at f << 1/NT.

Cost: ngspice breaks the step at every trnoise point (about five steps an NT), so a frame costs ~ 1 / NT:
SKY130 69 s a frame at NT 2 ns in an earlier run (1.6 ms a step, 267 devices and ~250 sources). Every NT is
moved off the switch edges' 5 ns grid and off the other sources' (off_grid): coinciding breakpoints stall ngspice.

Measured (tests/cases/trnoise_<kit>.csv, `vamatch bench channel --kit <kit> --noise --frames 21 --report`; tt,
NT 2 ns, 20 frames after one settling: sigma within 0.68 .. 1.32 at 95 %, T = 315 us; kT/C gain 1.54 SKY130,
1.57 IHP):
                        sigma(V_out)  e (one detector, four lit)  per-cell e
  SKY130 zero input       1.42 mV        2400                      9598
  SKY130 four at 1.2 nA   1.50 mV        2536                     10142
  IHP    zero input       1.17 mV        1946                      7784
  IHP    four at 1.2 nA   0.83 mV        1370                      5482
Not traced term by term here; by hand the cells' loops lead: the detector node carries the loop pair's
gate-referred noise (svg ~ 5e-13 V^2/Hz at 1.2 nA on SKY130 in an earlier run, not re-measured), which the
1 MOhm shunt turns into input current (v / Rdet), far above the devices' own current noise.

Frames: the channel's single-frame schedule (benches/channel.timing) repeated with period TF (cells in reset
between frames); V_out read once a frame at the read instant; the first SETTLE frames dropped. A switch
gate whose level at the frame's end differs from its start changes at the frame boundary: first every
edge that opens a switch, then (TGAP later) every one that closes one.
Reproducible draws: trnoise's Gaussian pool is seeded from the process id (setseed does not reach it);
ngspice runs as PID 1 of a fresh PID namespace (`unshare -pf --mount-proc`), so every run of a deck draws the
same. A chunk `stream` > 0 runs that many no-op processes first: another PID, another (fixed) draw.
"""
import json
import math
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from vamatch import VamatchError, kits, templates
from vamatch.benches import channel, ngspice, tdi_stage
from vamatch.benches.cell import workers
from vamatch.models import noise

Q = 1.602176634e-19
K_B = noise.K_B
NT_SWITCH = 2e-9          # white sources' sample time: the kT/C bench holds the same sigma at 0.25 .. 2 ns
                          # (the opening edge, not the source's band, sets it: see KTC); 69 s a frame (an
                          # earlier run) on SKY130 at 2 ns, cost ~ 1 / NT (ngspice breaks the step at every NT)
NT_FLICKER = 100e-9       # flicker sources' sample time: 1/f matters far below 5 MHz
# an active device's white NT: long enough that its gate sees at most SIGMA_GATE rms (a weak-inversion gate
# rectifies fast noise: the mean current rises by exp(sigma^2 / 2 (n kT/q)^2), 0.1 % at 1.7 mV; the cells'
# 1.2 nA devices at 0.5 ns would see 23 mV and 24 %), at most NT_ACTIVE (a 5 MHz band: the cells' loops are
# 80 kHz, tau <= tint / 5), at least the switches' NT
SIGMA_GATE = 1e-3
NT_ACTIVE = 100e-9
OFF = {"switch": 1 + math.sqrt(2) / 1000, "active": 1 + math.sqrt(3) / 1000, "flicker": 1 + math.sqrt(5) / 1000}
TMAX = 20e-9              # largest step where no source sets one (the channel bench's)
SETTLE = 1                # frames dropped at the start (from the operating point; every frame resets the
                          # cells, C_TDI, C_OS and C_F, so one frame brings the periodic state)
MIN_STATS = 2             # frames at least in the statistics
MIN_FRAMES = SETTLE + MIN_STATS
PARTNER = 1e-3            # a switch conducting less than this share of its parallel partner carries no source
IFLOOR = 1e-13            # A: below it a device carries no source (sqrt(q I tint) < 0.2 electron at 10 us)
FMIN = 1.0                # Hz: the device sweeps start here (flicker below the frame rate counts)
FMAX = 1e9
PPD = 10
CAL_WHITE = 2.0           # one-sided density = CAL_WHITE NA^2 NT (measured: test_calibration)
CAL_FLICKER = 2.0         # one-sided density = CAL_FLICKER NAMP^2 NT (2 pi f NT)^-alpha (measured)
SIGNAL = {"vref", "vro", "iref", "out"}    # pins that are not clocks or supplies (plus det1..4)
RAW = "frames.raw"
WAVES = ["v(out)", "v(xc.vtdi)", "v(xc.vrep)"]
CASES = {"zero": [0.0] * 4, "four_1.2n": [1.2e-9] * 4}


def _tokens(text):
    """Logical lines (continuations joined, comments and blank lines dropped) as token lists."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += s[1:].split()
        else:
            out.append(s.split())
    return out


def parse(text):
    """{subckt name: (ports, [token lists of its element lines])}."""
    subs, cur = {}, None
    for t in _tokens(text):
        k = t[0].lower()
        if k == ".subckt":
            cur = t[1]
            subs[cur] = (t[2:], [])
        elif k == ".ends":
            cur = None
        elif cur is not None:
            subs[cur][1].append(t)
    return subs


def kit_models(kit):
    """{model name: (kind, device key)} of the kit's MOS devices and its MIM."""
    out = {d["model"]: ("mos", key) for key, d in kit["devices"].items()}
    out[kit["cap"]["model"]] = ("cap", None)
    return out


def flatten(kit, text, top="channel"):
    """(ports of `top`, elements): every kit device under `top`, one dict each: path (instance names from the
    top down, lower case, dot-joined), kind ('mos' / 'cap'), dev (kit device key), model, nets (terminals,
    internal ones named by their path), params (the line's key=value words)."""
    subs = parse(text)
    if top not in subs:
        raise VamatchError(f"no subckt '{top}' in the channel netlist")
    known = kit_models(kit)
    out = []

    def expand(name, path, net):
        ports, lines = subs[name]
        for t in lines:
            if t[0][0].upper() != "X":
                raise VamatchError(f"channel netlist: '{' '.join(t)}' in {name} is not a kit device or subckt call")
            words = [w for w in t[1:] if "=" not in w]
            params = [w for w in t[1:] if "=" in w]
            model, nodes = words[-1], words[:-1]
            inst = path + [t[0].lower()]
            nets = [net(n) for n in nodes]
            if model in subs:
                sp = subs[model][0]
                if len(sp) != len(nets):
                    raise VamatchError(f"channel netlist: {t[0]} gives {model} {len(nets)} nets, it has {len(sp)} ports")
                m = dict(zip(sp, nets))
                pre = ".".join(inst)
                expand(model, inst, lambda n, m=m, pre=pre: m.get(n, f"{pre}.{n}"))
            elif model in known:
                kind, dev = known[model]
                out.append(dict(path=".".join(inst), kind=kind, dev=dev, model=model, nets=nets, params=params))
            else:
                raise VamatchError(f"channel netlist: unknown model or subckt '{model}' ({t[0]} in {name})")

    ports = subs[top][0]
    expand(top, [], lambda n: n)
    return ports, out


def inst_name(path):
    return "X" + path.replace(".", "_")


def size_of(kit, el):
    """W, L (um) and m of a MOS element from its key=value words (SKY130 writes um, IHP metres with 'u')."""
    p = {k.lower(): v for k, v in (w.split("=", 1) for w in el["params"])}
    um = "{w}u" in kits.device(kit, el["dev"])["inst"]

    def num(s):
        s = s.lower()
        if um:
            if not s.endswith("u"):
                raise VamatchError(f"{el['path']}: size '{s}' not in um")
            return float(s[:-1])
        return float(s)
    return num(p["w"]), num(p["l"]), int(float(p.get("m", 1)))


def classify(kit, ports, el):
    """'switch', 'active' or None (no noise) for one flattened element (see the module text)."""
    if el["kind"] != "mos":
        return None
    d, g, s, b = el["nets"][:4]
    if d == s or len({d, g, s, b}) == 1:
        return None
    clocks = set(ports) - SIGNAL - {p for p in ports if p.startswith("det")}
    return "switch" if g in clocks else "active"


def op_vector(kit, el, param):
    dev = kits.device(kit, el["dev"])
    # the op format reads "@m.x{name}.m<model>[...]": the flat instance sits in XC
    return dev["op"].format(name="c." + inst_name(el["path"]).lower(), param=dev.get("op_names", {}).get(param, param))


def noisy_netlist(kit, ports, els, sources=None, top="channel"):
    """The flat channel as ONE subckt `top` (the view's ports), each element's line from the kit's own instance
    template; `sources` {path: (where, trnoise args, flicker args or None)} inserts each device's sources:
    where 'g' (in series with the gate) or 'd' (with the drain)."""
    sources = sources or {}
    lines = [f".subckt {top} " + " ".join(ports)]
    for el in els:
        n = list(el["nets"])
        src = sources.get(el["path"])
        if src:
            where, white, flick = src
            k = {"d": 0, "g": 1}[where]
            mid = f"{el['path']}.n{where}"
            name = el["path"].replace(".", "_")
            if flick:
                lines.append(f"VNF_{name} {n[k]} {mid}f dc 0 trnoise({flick})")
                lines.append(f"VNW_{name} {mid}f {mid} dc 0 trnoise({white})")
            else:
                lines.append(f"VNW_{name} {n[k]} {mid} dc 0 trnoise({white})")
            n[k] = mid
        words = " ".join(n) + " " + el["model"] + " " + " ".join(el["params"])
        lines.append(f"{inst_name(el['path'])} {words}".rstrip())
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------- frames

def _eval(tok, env):
    if tok.startswith("{"):
        return float(eval(tok.strip("{}"), {"__builtins__": {}}, env))
    return float(tok)


def frame_sources(chan):
    """[(net, [(t, v)])] of every switch source of one frame (channel.timing), numbers only."""
    t, sub = channel.timing(chan["tdi"])
    vdd = chan["inputs"]["vdd"]
    env = {"tw1": t["tw"], "en": 1}
    out = []
    for c in t["cells"]:
        for net, wave in c["sources"]:
            tok = re.findall(r"\{[^}]*\}|\S+", wave)
            out.append((net, [(_eval(a, env), _eval(b, env)) for a, b in zip(tok[::2], tok[1::2])]))
    for net, pts in [("az", [(0, vdd), (t["trt"], vdd), (t["trt_e"], 0)]),
                     ("azb", [(0, 0), (sub["tazb"], 0), (sub["tazb_e"], vdd)]),
                     ("azp", [(0, vdd), (sub["tazb"], vdd), (sub["tazb_e"], 0)]),
                     ("az3", [(0, vdd), (sub["taz3"], vdd), (sub["taz3_e"], 0)]),
                     ("az3b", [(0, 0), (sub["taz3b"], 0), (sub["taz3b_e"], vdd)]),
                     ("p1", [(0, vdd), (sub["tp1"], vdd), (sub["tp1_e"], 0)]),
                     ("p1b", [(0, 0), (sub["tp1"], 0), (sub["tp1_e"], vdd)]),
                     ("p2", [(0, 0), (sub["tp2"], 0), (sub["tp2_e"], vdd)]),
                     ("p2b", [(0, vdd), (sub["tp2"], vdd), (sub["tp2_e"], 0)])]:
        out.append((net, [(float(a), float(b)) for a, b in pts]))
    return out


def gate_types(kit, els):
    """{net: {'n', 'p'}}: the types of the devices each net drives at their gates."""
    out = {}
    for el in els:
        if el["kind"] == "mos":
            out.setdefault(el["nets"][1], set()).add(kits.device(kit, el["dev"])["type"])
    return out


def frame_period(chan):
    t, sub = channel.timing(chan["tdi"])
    return tdi_stage._r(sub["tread"] + t["tw"])


def schedule(kit, chan, els, frames, tf=None):
    """The pwl of every switch source over `frames` frames of period tf (default frame_period), as deck
    text pieces {net: 'pwl(...)'}, and the read instants."""
    t, sub = channel.timing(chan["tdi"])
    tf = tf or frame_period(chan)
    if tf < sub["tread"] + 2 * (t["tedge"] + t["tgap"]):
        raise VamatchError(f"frame period {tf:g} s shorter than the frame ({sub['tread']:g} s read instant)")
    types = gate_types(kit, els)
    te, tg = t["tedge"], t["tgap"]
    out = {}
    for net, pts in frame_sources(chan):
        first, last = pts[0][1], pts[-1][1]
        ty = types.get(net, {"n"})
        if first != last:
            if len(ty) != 1:
                raise VamatchError(f"net {net} drives NMOS and PMOS gates: its frame boundary edge has no one order")
            ty = next(iter(ty))
            opens = (first < last) == (ty == "n")       # to an NMOS gate's low or a PMOS gate's high: it opens
            a = 0.0 if opens else te + tg
        if pts[1][0] <= 2 * te + tg:
            raise VamatchError(f"{net}'s first edge at {pts[1][0]:g} s leaves no room for the frame boundary")
        seq = []
        for j in range(frames):
            t0 = j * tf
            if j == 0:
                seq += pts
            else:
                if first != last:
                    seq += [(t0 + a, last), (t0 + a + te, first)]
                seq += [(t0 + x, v) for x, v in pts[1:]]
        out[net] = "pwl(" + " ".join(f"{tdi_stage._r(x):.10g} {v:g}" for x, v in seq) + ")"
    reads = [tdi_stage._r(j * tf + sub["tread"]) for j in range(frames)]
    return out, reads, tf


# ---------------------------------------------------------------------------------------------- runner

def isolated(kit, deck, run_dir, name="deck", stream=0, corner=None):
    """ngspice on `deck` as a fixed PID of a fresh PID namespace (PID 1, or 1 + stream after `stream` no-op
    processes): trnoise's pool follows the PID, so the draws are the same on every run."""
    if not shutil.which("unshare"):
        raise VamatchError("trnoise bench needs `unshare` (util-linux) for reproducible draws: not on PATH")
    pre = ["unshare", "-pf", "--mount-proc"]
    if stream:
        # the namespace's first process (sh) is PID 1, each `true` takes the next PID, ngspice the one after
        pre += ["sh", "-c", " ".join(["/bin/true;"] * int(stream)) + ' "$0" "$@"; exit $?']
    probe = subprocess.run(pre[:3] + ["true"], capture_output=True, text=True)
    if probe.returncode != 0:
        raise VamatchError(f"trnoise bench: `unshare -pf --mount-proc` refused ({probe.stderr.strip() or 'exit '}"
                           f"{probe.returncode}): run as root for reproducible draws")
    return ngspice.run(kit, deck, run_dir, name, prefix=pre, corner=corner)


# ---------------------------------------------------------------------------------------------- decks

def deck(kit, chan, corner, netlist, currents, frames, start, nsrc=0, noisy=True, saves=None, nt=NT_SWITCH,
         tf=None, els=None, what="", first=None):
    """The frames deck: `currents` the four detectors' (A) with their shunts, `start` channel.start_points'
    operating points (the signal cells guided by .nodeset, as the channel bench's lit and zero cases; the
    replica's open cells held by .ic). `first`: read only that many frames of a `frames`-long run and halt
    there (ngspice `stop when`): the draws are those of the whole run. Returns (text, read instants, frame
    period)."""
    pwl, reads, tf = schedule(kit, chan, els, frames, tf)
    stop = None
    if first is not None and first < frames:
        stop = tdi_stage._r(reads[first - 1] + 5 * channel.TSTEP)
        tstop_all = tdi_stage._r(reads[-1] + 5 * channel.TSTEP)       # the long form's own stop time
        reads = reads[:first]
    tstep = channel.TSTEP
    tmax = min(TMAX, nt) if noisy else TMAX
    return templates.render(
        "bench_trnoise.sp.j2", corner=corner, what=what, netlist=str(netlist), nsrc=nsrc, noisy=noisy,
        frames=frames, tf=tf, reads=reads, models=ngspice.models(kit, corner), options=channel.OPTIONS,
        vdd=kit["vdd"], vref=chan["inputs"]["vref"], vro=chan["inputs"]["vro"],
        iref=f"{chan['bias']['iref_a']:g}", cload=f"{chan['tdi']['inputs']['cload']:g}",
        i=[float(x) for x in currents], rdet=f"{channel.RDET:g}", pwl=pwl, hold="nodeset",
        seed={"nodes": tdi_stage.SEED_NODES, "at": start}, saves=saves, waves=WAVES, raw=RAW, stop=stop,
        tstep=tstep, tstop=tstop_all if stop else tdi_stage._r(reads[-1] + 5 * tstep), tmax=tmax), reads, tf


# ---------------------------------------------------------------------------------------------- sizing

def _bench_net(ports, n):
    """A flattened net's name in the bench (XC's pins are the bench's nets; vss is ground)."""
    if n in ports:
        return None if n == "vss" else n
    return "xc." + n


def operating_points(kit, chan, ports, els, raw):
    """{path: dict(kind, t, id, vds, gds, dev, w, l, m)} from the noiseless frame's raw: an active device at
    the middle of its cell's integration (outside the cells: cell 1's), a switch at its last fully-on
    instant before it last opens in the frame (never opening: the read instant); a switch never on: left out."""
    from spicelib import RawRead
    kinds = {el["path"]: classify(kit, ports, el) for el in els}
    need = set()
    for el in els:
        if kinds[el["path"]]:
            need |= {op_vector(kit, el, "gds"), f"i({op_vector(kit, el, 'id')})"}
            need |= {f"v({b})" for b in (_bench_net(ports, n) for n in el["nets"][:3]) if b}
    # only the traces asked for: spicelib holding all of an IHP frame's (2289, the PSP internal nodes
    # with them) took 11 GB in an earlier run
    r = RawRead(str(raw), traces_to_read=sorted(need), verbose=False)
    names = set(r.get_trace_names())
    tt = np.asarray(r.get_wave("time"), float)
    cache = {}

    def wave(n):
        b = _bench_net(ports, n)
        if b is None:
            return np.zeros_like(tt)
        key = f"v({b})"
        if key not in names:
            raise VamatchError(f"noiseless frame: no trace {key} in {raw}")
        if key not in cache:
            cache[key] = np.asarray(r.get_wave(key), float)
        return cache[key]

    t, sub = channel.timing(chan["tdi"])
    vdd = kit["vdd"]
    out = {}
    for el in els:
        kind = kinds[el["path"]]
        if kind is None:
            continue
        gds = np.abs(np.asarray(r.get_wave(op_vector(kit, el, "gds")), float))
        ids = np.abs(np.asarray(r.get_wave(f"i({op_vector(kit, el, 'id')})"), float))
        d, g, s, _ = el["nets"][:4]
        pmos = kits.device(kit, el["dev"])["type"] == "p"
        if kind == "active":
            m = re.match(r"x[sr]\.x(\d)\.", el["path"])
            tk = (t["cells"][int(m.group(1)) - 1]["trel"] if m else t["t0"]) + t["tint"] / 2
            j = int(np.searchsorted(tt, tk))
        else:
            vg = wave(g)
            von = 0.0 if pmos else vdd
            on = (vg < vdd / 2) if pmos else (vg > vdd / 2)
            full = np.abs(vg - von) < 0.01 * vdd
            if not full.any():
                continue
            opens = np.nonzero(on[:-1] & ~on[1:])[0]
            lim = opens[-1] if len(opens) else int(np.searchsorted(tt, sub["tread"]))
            j = int(np.nonzero(full[:lim + 1])[0][-1])
        w, l, mm = size_of(kit, el)
        out[el["path"]] = dict(kind=kind, t=float(tt[j]), id=float(ids[j]), gds=float(gds[j]), pair="|".join(sorted((d, s))),
                               vds=float(abs(wave(d)[j] - wave(s)[j])), dev=el["dev"], w=w, l=l, m=mm)
    return out


def flicker_fit(f, sid, white, corner):
    """(alpha, K) of the flicker part sid - white = K / f^alpha, least squares in log-log from the sweep's
    start to a third of the flicker corner; None without three points there."""
    if corner is None:
        return None
    f, sid = np.asarray(f), np.asarray(sid)
    sel = (f <= corner / 3) & (sid > 1.5 * white)
    if sel.sum() < 3:
        return None
    c = np.polyfit(np.log(f[sel]), np.log(sid[sel] - white), 1)
    return float(-c[0]), float(np.exp(c[1]))


def white_na(density, nt):
    """trnoise NA of a one-sided white density (V^2/Hz) at sample time nt."""
    return math.sqrt(density / (CAL_WHITE * nt))


def flicker_namp(k, alpha, nt):
    """trnoise NAMP of a one-sided density k / f^alpha (V^2/Hz) at sample time nt."""
    return math.sqrt(k / (CAL_FLICKER * nt * (2 * math.pi * nt) ** -alpha))


def off_grid(nt, kind):
    """nt moved off the 5 ns grid of the switch edges and off the other sources' grids: trnoise sets a
    breakpoint every NT, and one that falls on another's (pwl edge or trnoise point, up to rounding) stalls
    ngspice ("timestep too small", or a loop of ever smaller steps: measured on both grids)."""
    return float(f"{nt * OFF[kind]:.8g}")


def active_nt(svg, nt):
    """The white NT of an active device of gate-referred density svg: the switches' where its gate then sees
    at most SIGMA_GATE rms (one grid for both), else NT_ACTIVE (see SIGMA_GATE)."""
    if svg / (CAL_WHITE * nt) <= SIGMA_GATE ** 2:
        return off_grid(nt, "switch")
    return off_grid(NT_ACTIVE, "active")


def size_sources(kit, ops, corner, run_dir, nt=NT_SWITCH, nt_flicker=NT_FLICKER):
    """{path: (where, white trnoise args, flicker args or None)} and the table of what each source stands for.
    Active devices: one ngspice process of device_noise at every device's own |ID|, |VDS|."""
    act = [(p, o) for p, o in ops.items() if o["kind"] == "active" and o["id"] >= IFLOOR]
    vdd = kit["vdd"]
    pts = [dict(dev=o["dev"], w=o["w"], l=o["l"], m=o["m"], id=o["id"], vds=min(max(o["vds"], 0.01), vdd))
           for _, o in act]
    res = noise.device_noise(kit, pts, corner, run_dir=run_dir, fmin=FMIN, fmax=FMAX, ppd=PPD)
    fits = noise.fit(res)
    src, table = {}, {}
    kt4 = 4 * K_B * noise.temp_k()
    for (p, o), r, ft in zip(act, res, fits):
        svg = ft["white"] / r["gm"] ** 2
        fl = flicker_fit(r["f"], r["sid"], ft["white"], ft["kf_corner_hz"])
        fargs = None
        if fl:
            alpha, k = fl
            alpha = min(max(alpha, 0.05), 1.95)         # trnoise takes 0 < alpha < 2
            ntf = off_grid(nt_flicker, "flicker")
            fargs = f"0 {ntf:.8g} {alpha:.4g} {flicker_namp(k / r['gm'] ** 2, alpha, ntf):.6g}"
        ntw = active_nt(svg, nt)
        src[p] = ("g", f"{white_na(svg, ntw):.6g} {ntw:.8g} 0 0", fargs)
        table[p] = dict(o, svg=svg, gm=r["gm"], corner_hz=ft["kf_corner_hz"], flicker=fl, nt=ntw)
    # a transmission gate's half that is all but off where its partner conducts (the PMOS at 0.6 V): its
    # noise current 4 k T gds is under PARTNER of the partner's, and 4 k T Ron in its drain would be volts
    best = {}
    for p, o in ops.items():
        if o["kind"] == "switch":
            best[o["pair"]] = max(best.get(o["pair"], 0.0), o["gds"])
    for p, o in ops.items():
        if o["kind"] == "switch" and o["gds"] > PARTNER * best[o["pair"]]:
            ron = 1.0 / o["gds"]
            ntw = off_grid(nt, "switch")
            src[p] = ("d", f"{white_na(kt4 * ron, ntw):.6g} {ntw:.8g} 0 0", None)
            table[p] = dict(o, ron=ron)
    return src, table


# ---------------------------------------------------------------------------------------------- the bench

def prepare(kit, chan, corner, currents, d, nt=NT_SWITCH):
    """Flatten, start-up points, the noiseless frame, the sources: (ports, els, start, src, table)."""
    net = channel.netlist_file(d, ngspice_text(kit, chan))
    ports, els = flatten(kit, net.read_text())
    st = channel.start_points(kit, chan, corner, net, sorted(set(currents) | {0.0}), d / "start")
    flat = d / "flat.sp"
    flat.write_text(noisy_netlist(kit, ports, els))
    saves = ["all"] + [op_vector(kit, e, q) for e in els if classify(kit, ports, e) for q in ("gds", "id")]
    text, _, _ = deck(kit, chan, corner, flat.resolve(), currents, 1, st, noisy=False, saves=saves, els=els,
                      what="the noiseless frame")
    _check(ngspice.run(kit, text, d / "op", "op", corner=corner), d / "op")
    ops = operating_points(kit, chan, ports, els, d / "op" / RAW)
    src, table = size_sources(kit, ops, corner, d / "devnoise", nt)
    return ports, els, st, src, table


def ngspice_text(kit, chan):
    from vamatch.blocks import channel as block
    return block.netlist(kit, chan)


def _check(out, d):
    bad = tdi_stage.control_errors(out)
    if bad:
        raise VamatchError(f"trnoise bench: ngspice control error '{bad[0]}'; run folder kept: {d}")
    return ngspice.results(out)


# ---------------------------------------------------------------------------------------------- kT/C

KTC_ON = 40e-9            # the switch's on time in the kT/C bench (tens of RC)
KTC_PERIOD = 100e-9


def ktc(kit, cell, corner, nt, cycles, run_dir, stream=0, gain=1.0):
    """The cell's reset switch MR (its view's size) from the cell's MIM to ground, `cycles` open/close cycles in
    one transient, trnoise 4 k T Ron in its drain (Ron = 1 / gds with the gate on, by an op of the same circuit).
    Returns sigma of the held voltage (the middle of each open phase), sqrt(kT/C) with C by the kit's MIM model,
    their ratio, the chi-square band of `cycles` samples, Ron, RC and the transient's seconds. `gain` scales the
    source's amplitude (ktc_gain)."""
    from vamatch.sizing.cell import cap_value
    if int(cycles) != cycles or cycles < 3:
        raise VamatchError(f"kT/C bench needs an integer count of cycles >= 3, got {cycles}")
    dv = cell["devices"]["MR"]
    dev = kits.device(kit, dv["dev"])
    c = cell["cap"]["m"] * cap_value(kit["cap"], cell["cap"]["w"], cell["cap"]["l"])
    vdd, te = kit["vdd"], tdi_stage.TEDGE
    sw = dev["inst"].format(name="m1", d="topn", g="g", s="0", b="0", w=dv["w"], l=dv["l"], m=dv["m"])
    cap = kit["cap"]["inst"].format(name="c1", p="top", n="0", w=cell["cap"]["w"], l=cell["cap"]["l"],
                                    m=cell["cap"]["m"])
    gds = dev["op"].format(name="m1", param="gds")
    common = dict(dev=dv["dev"], w=dv["w"], l=dv["l"], m=dv["m"], cycles=cycles, period=KTC_PERIOD, ton=KTC_ON,
                  tedge=te, vdd=vdd, models=ngspice.models(kit, corner), options=channel.OPTIONS, switch=sw,
                  cap=cap, gds=gds,
                  gate=f"0 {vdd} {KTC_ON:g} {vdd} {KTC_ON + te:g} 0 {KTC_PERIOD - te:g} 0 {KTC_PERIOD:g} {vdd}")
    d = Path(run_dir)
    kt = K_B * noise.temp_k()
    g = _check(ngspice.run(kit, templates.render("bench_trnoise_ktc.sp.j2", noisy=False, density=0, args="",
                                                  **common), d, "op", corner=corner), d)["gds"]
    ron = 1.0 / abs(g)
    nt = off_grid(nt, "switch")
    args = f"{white_na(4 * kt * ron, nt) * gain:.6g} {nt:.8g} 0 0"
    reads = [tdi_stage._r(j * KTC_PERIOD + (KTC_ON + KTC_PERIOD) / 2) for j in range(int(cycles))]
    text = templates.render("bench_trnoise_ktc.sp.j2", noisy=True, density=f"{4 * kt * ron:.4g}", args=args,
                            reads=reads, tstep=f"{min(nt, 1e-9):g}", tstop=f"{reads[-1] + KTC_PERIOD / 4:g}",
                            tmax=f"{nt:.8g}", **common)
    t0 = time.perf_counter()
    res = _check(isolated(kit, text, d, "ktc", stream, corner), d)
    secs = time.perf_counter() - t0
    h = np.array([res[f"h{j}"] for j in range(int(cycles))])
    s = float(h.std(ddof=1))
    ref = math.sqrt(kt / c)
    return dict(sigma_v=s, ktc_v=ref, ratio=s / ref, band=band(int(cycles)), ron_ohm=ron, c_f=c, rc_s=ron * c,
                nt_s=nt, cycles=int(cycles), gain=gain, seconds=secs, held_v=h.tolist(), run_dir=str(d))


def band(n):
    """The 95 % chi-square band of a sigma estimated from n samples: 1 -+ 1.96 / sqrt(2 (n - 1))."""
    e = 1.96 / math.sqrt(2 * (n - 1))
    return (1 - e, 1 + e)


# ---------------------------------------------------------------------------------------------- frames run

def run(kit, chan, corner, case, frames, run_dir, nt=NT_SWITCH, stream=0, ktc_gain=1.0, minimum=MIN_FRAMES,
        first=None):
    """One case ('zero' or 'four_1.2n') at one corner: `frames` frames in ONE noisy transient. Returns the
    frames' V_out (meas/echo), the statistics after SETTLE frames (sigma, e = sigma C_TDI / (4 q), the per-cell
    e = sigma C_TDI / q, the chi-square band), the span T, seconds a frame and the sources' table."""
    kits.corner(kit, corner)
    if case not in CASES:
        raise VamatchError(f"unknown noise case '{case}' (one of {', '.join(CASES)})")
    if int(frames) != frames or frames < minimum or frames < 1:
        raise VamatchError(f"trnoise bench needs an integer frame count >= {minimum} ({SETTLE} settling + "
                           f"{MIN_STATS} for a sigma), got {frames}")
    if not ktc_gain > 0:
        raise VamatchError(f"kT/C gain must be positive, got {ktc_gain}")
    frames = int(frames)
    d = Path(run_dir)
    cur = CASES[case]
    ports, els, st, src, table = prepare(kit, chan, corner, cur, d, nt)
    if ktc_gain != 1.0:        # the switches' white amplitude scaled (see KTC_GAIN)
        src = {p: (w, _scale(a, ktc_gain) if w == "d" else a, f) for p, (w, a, f) in src.items()}
    noisy = d / "noisy.sp"
    noisy.write_text(noisy_netlist(kit, ports, els, src))
    text, reads, tf = deck(kit, chan, corner, noisy.resolve(), cur, frames, st, len(src), els=els, nt=nt,
                           what=f"{case}, {frames} frames" + (f", the first {first} read" if first else ""),
                           first=first)
    frames = len(reads)              # the frames read (all of them, or the first ones of a long form)
    t0 = time.perf_counter()
    said = isolated(kit, text, d / "frames", "frames", stream, corner)
    res = _check(said, d / "frames")
    secs = time.perf_counter() - t0
    try:
        v = [float(res[f"vf{j}"]) for j in range(frames)]
    except KeyError as e:
        raise VamatchError(f"trnoise bench: frame {e} gave no reading; run folder kept: {d}") from None
    out = dict(kit=kit["name"], corner=corner, case=case, frames=frames, settle=SETTLE, nt_s=nt, stream=stream,
               ktc_gain=ktc_gain, reads_s=reads, tf_s=tf, span_s=tdi_stage._r(frames * tf), v_out_v=v,
               seconds=secs, seconds_per_frame=secs / frames, sources=len(src), run_dir=str(d),
               raw=str(d / "frames" / RAW), corner_probe=ngspice.probed(said))
    if frames >= MIN_FRAMES:           # fewer frames reproduce a reference run's first ones (reproduce())
        out |= stats(v, chan)
    (d / "result.json").write_text(json.dumps(out | {"table": table}, indent=1, default=str))
    return out


def _scale(args, g):
    a = args.split()
    return " ".join([f"{float(a[0]) * g:.6g}"] + a[1:])


def ctdi(chan):
    return chan["predicted"]["ctdi_f"]


def stats(v, chan, settle=SETTLE):
    """sigma of the frames after `settle`, e = sigma C_TDI / (4 q) (one detector's charge, all four lit), the
    per-cell e = sigma C_TDI / q (cell 1's gain alone) and the 95 % band of the sigma: one stream of
    pooled_stats."""
    return pooled_stats([v], chan, settle)


def pooled_stats(streams, chan, settle=SETTLE):
    """stats() over several independent runs of one case (streams: [[V_out of each frame]]): each run's first
    `settle` frames dropped, the rest pooled about their common mean (every run is the same circuit: its
    deterministic level is the same), the band of the pooled count."""
    x = np.concatenate([np.asarray(v[settle:], float) for v in streams])
    if len(x) < MIN_STATS:
        raise VamatchError(f"trnoise: {len(x)} frames after settling, a sigma needs {MIN_STATS}")
    s = float(x.std(ddof=1))
    c = ctdi(chan)
    return dict(n_stats=len(x), mean_v=float(x.mean()), sigma_v=s, e=s * c / (4 * Q), e_cell=s * c / Q,
                band=band(len(x)), streams=len(streams))


def raw_frames(raw, reads):
    """V_out at the read instants from the frames' raw, spicelib RawRead + numpy interpolation (the check of
    the meas/echo path)."""
    from spicelib import RawRead
    r = RawRead(str(raw), verbose=False)
    t = np.asarray(r.get_wave("time"), float)
    v = np.asarray(r.get_wave("v(out)"), float)
    return np.interp(reads, t, v)


KTC_CYCLES = 400          # the kT/C calibration's samples: its sigma within 1 -+ 0.069 (95 %)


def ktc_gain(kit, cell, corner, run_dir, nt=NT_SWITCH, cycles=KTC_CYCLES, stream=0):
    """The switches' white amplitude factor that makes the kT/C come out: 1 / (sigma / sqrt(kT/C)) of the
    cell's MR on its MIM sized at 4 k T Ron (ktc). A series source at the on-state Ron leaves 0.64 .. 0.71 of
    sqrt(kT/C) on both kits at NT 0.25 .. 2 ns: as the gate falls (5 ns edge) the channel's R(t) rises
    above Ron and the capacitor freezes at a few Ron, where the real channel's noise is 4 k T R(t)."""
    r = ktc(kit, cell, corner, nt, cycles, run_dir, stream)
    return 1.0 / r["ratio"], r


CAL_NT = 1e-9
CAL_POINTS = 2 ** 17      # samples of the calibration run: the white density within ~2 %


def calibrate(kit, run_dir, nt=CAL_NT, points=CAL_POINTS, alpha=1.0, na=1e-3, namp=1e-3):
    """ngspice's trnoise conventions measured: one run, a white and a 1/f source; each waveform resampled at
    nt / 2 and its one-sided PSD taken by Welch (scipy, Hann, 2^12-sample segments). Returns the white's
    density / (NA^2 NT) over 1/1000 .. 1/20 of 1/NT, and the 1/f's density / (NAMP^2 NT (2 pi f NT)^-alpha) and
    its fitted slope over 16 .. 1/50 of 1/NT (log-log least squares)."""
    from scipy.signal import welch
    from spicelib import RawRead
    d = Path(run_dir)
    tstop = points * nt
    _check(isolated(kit, templates.render("bench_trnoise_cal.sp.j2", na=na, nt=f"{nt:g}", alpha=alpha, namp=namp,
                                          tstop=f"{tstop:g}"), d, "cal"), d)
    r = RawRead(str(d / "cal.raw"), verbose=False)
    t = np.asarray(r.get_wave("time"), float)
    fs = 2 / nt
    grid = np.arange(0, tstop, 1 / fs)
    out = {}
    for name in ("w", "f"):
        x = np.interp(grid, t, np.asarray(r.get_wave(f"v({name})"), float))
        f, p = welch(x - x.mean(), fs=fs, nperseg=4096 if name == "w" else 2 ** 15, window="hann")
        out[name] = (f, p)
    f, p = out["w"]
    sel = (f >= 1e-3 / nt) & (f <= 0.05 / nt)
    white = float(np.mean(p[sel]) / (na ** 2 * nt))
    f, p = out["f"]
    sel = (f >= 16 * fs / 2 ** 15) & (f <= 0.02 / nt)
    ref = namp ** 2 * nt * (2 * np.pi * f[sel] * nt) ** -alpha
    slope = float(np.polyfit(np.log(f[sel]), np.log(p[sel]), 1)[0])
    flick = float(np.exp(np.mean(np.log(p[sel] / ref))))
    return dict(white=white, flicker=flick, slope=slope, alpha=alpha, nt_s=nt, points=points)


def within(ratio, b):
    """A sigma ratio inside its 95 % band."""
    return b[0] <= ratio <= b[1]


LONG_FRAMES = 21          # the report's form: 20 frames in the statistics, sigma within 1 -+ 0.31 (95 %)


def bench(kit, chan, cell, run_root, corners=("tt",), cases=tuple(CASES), frames=LONG_FRAMES, nt=NT_SWITCH,
          streams=1):
    """noise_e's transient figures: per corner the kT/C gain (ktc_gain, the cell's MR), then per case `streams`
    frames runs (run) with the switches' sources gained by it, each its own draw (stream s: ngspice as PID
    1 + s of its namespace); jobs in parallel, never more than the cores. Returns {corner: {"ktc": ktc's result,
    case: stream 0's run result with "streams_v" (every stream's frames) and the pooled statistics}}."""
    for c in corners:
        kits.corner(kit, c)
    for c in cases:
        if c not in CASES:
            raise VamatchError(f"unknown noise case '{c}' (one of {', '.join(CASES)})")
    root = Path(run_root)
    with ThreadPoolExecutor(workers(len(corners))) as ex:
        gains = dict(zip(corners, ex.map(lambda c: ktc_gain(kit, cell, c, root / c / "ktc", nt), corners)))
    if int(streams) != streams or streams < 1:
        raise VamatchError(f"trnoise: streams must be a positive integer, got {streams}")
    jobs = [(c, k, s) for c in corners for k in cases for s in range(int(streams))]
    with ThreadPoolExecutor(workers(len(jobs))) as ex:
        done = list(ex.map(lambda j: run(kit, chan, j[0], j[1], frames,
                                         root / j[0] / (j[1] + (f"_s{j[2]}" if j[2] else "")), nt,
                                         stream=j[2], ktc_gain=gains[j[0]][0]), jobs))
    out = {c: {"ktc": {k: v for k, v in gains[c][1].items() if k != "held_v"}} for c in corners}
    for (c, k, s), r in zip(jobs, done):
        if s == 0:
            out[c][k] = r
    for (c, k, s), r in zip(jobs, done):
        out[c][k].setdefault("streams_v", []).append(r["v_out_v"])
    for c in corners:
        for k in cases:
            out[c][k] |= pooled_stats(out[c][k]["streams_v"], chan)
    (root / "trnoise.json").write_text(json.dumps(out, indent=1, default=str))
    return out


VERIFY_FRAMES = 1         # frames CI runs to show a committed long run is this circuit's (bit for bit)


def reproduce(kit, chan, corner, cases, reference, run_root, frames=VERIFY_FRAMES, nt=NT_SWITCH):
    """The committed long form (`reference`: {case: [V_out of each frame]}, written by `vamatch bench channel
    --noise --report`) held to this circuit: the kT/C gain measured again, then each case's transient as long
    as the reference's (trnoise draws every source's sequence for the whole run) halted after `frames` frames,
    in a fresh PID namespace (cases in parallel); they must equal the reference's first ones to 1 nV (the draws
    are the same only when the deck is). Returns {case: the live run}; a mismatch is a VamatchError."""
    root = Path(run_root)
    gain = ktc_gain(kit, chan["cell"], corner, root / "ktc", nt)[0]
    with ThreadPoolExecutor(workers(len(cases))) as ex:
        live = dict(zip(cases, ex.map(lambda c: run(kit, chan, corner, c, len(reference[c]), root / c, nt,
                                                    ktc_gain=gain, minimum=1, first=frames), cases)))
    for c, r in live.items():
        ref = reference[c][:frames]
        if len(ref) < frames or not np.allclose(ref, r["v_out_v"], rtol=0, atol=1e-9):
            raise VamatchError(f"the committed transient frames of {kit['name']} {corner} {c} do not reproduce here "
                               f"({r['v_out_v']} against {ref}): not this circuit's; run `vamatch bench channel "
                               f"--kit {kit['name']} --noise --report`; run folder kept: {root}")
    return live
