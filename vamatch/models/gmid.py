"""gm/ID tables: swept once per kit, corner and back bias by ngspice, cached as CSV.

One ngspice process sweeps every device of the kit at a corner (on SKY130 the model load is most
of a sweep). The cache key hashes the deck, the .spiceinit written beside it and the
content of every model file the deck loads, so a changed kit is swept afresh."""
import hashlib
import os
import re
import shutil
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd
from spicelib import RawRead

from vamatch import VamatchError, kits, templates
from vamatch.benches import ngspice

PARAMS = ["id", "gm", "gds", "cgg", "vth"]
W = 10.0           # um; tables are normalised per um of width
STEP = 0.005       # V


def cache_dir(cache=None):
    return ngspice.cache_dir(cache)


# long channels, swept for the cell's mirrors only (issue 13): their gate area is set by flicker noise, and
# at that area a small W/L keeps VGS up at the zero-light current (the detector bias); 20 um is the
# longest SKY130 HV bin. Other blocks choose among the short list.
LONG = [16.0, 20.0]


def lengths(kit, dev, long=False):
    lmin = kits.device(kit, dev)["lmin"]
    return ([lmin, 1.0, 2.0, 4.0, 8.0] if lmin < 1.0 else [lmin, 2.0, 4.0, 8.0]) + (LONG if long else [])


RAW = "gmid.raw"   # the sweep's waveforms, beside the deck


def deck_ops(kit, dev, k, i):
    """The operating-point vectors (PARAMS order) of instance i of the kit's k-th device."""
    d = kit["devices"][dev]
    return [d["op"].format(name=f"m{k}_{i}", param=d.get("op_names", {}).get(p, p)) for p in PARAMS]


def deck(kit, corner, vsb=0.0):
    """The sweep of every device of the kit at one corner: one deck, one ngspice process."""
    vdd = kit["vdd"]
    devs = []
    for k, (name, d) in enumerate(kit["devices"].items(), start=1):
        pmos = d["type"] == "p"
        ops = [deck_ops(kit, name, k, i) for i in range(1, len(lengths(kit, name, long=True)) + 1)]
        # PMOS: source and bulk at VDD, gate below the source; values are stored as magnitudes
        devs.append(dict(key=name, inst=d["inst"], pmos=pmos, ops=ops, vs=vdd if pmos else 0.0,
                         vb=vdd + vsb if pmos else -vsb, vd=vdd / 2))
    return templates.render(
        "gmid_sweep.sp.j2", corner=corner, models=ngspice.models(kit, corner), devs=devs, w=W,
        lengths={n: lengths(kit, n, long=True) for n in kit["devices"]}, vdd=vdd, vds=vdd / 2, vsb=vsb, step=STEP, raw=RAW)


def table(kit, dev, corner="tt", run_root=None, vsb=0.0, cache=None):
    """The gm/ID table (one row per L and VGS), from cache or from one ngspice sweep.

    vsb > 0 back-biases the bulk (a cascode sits with its source above the rail). A miss
    sweeps every device of the kit at that corner (one process) and caches them all."""
    kits.device(kit, dev)
    return _corner(kit, corner, vsb, run_root, cache, [dev])[dev]


def tables(kit, corners=None, vsb=0.0, cache=None):
    """{(device, corner): table} for every device at each corner (default: the kit's corners).

    Corners missing from the cache are swept in parallel: one ngspice process (one thread) a
    corner, never more at once than the cores this process may run on."""
    from vamatch.benches.cell import workers       # here: benches.cell reads the spec table on import
    cs = list(corners or kit["corners"])
    for c in cs:
        kits.corner(kit, c)
    with ThreadPoolExecutor(workers(len(cs))) as ex:
        got = list(ex.map(lambda c: _corner(kit, c, vsb, None, cache, list(kit["devices"])), cs))
    return {(d, c): t for c, g in zip(cs, got) for d, t in g.items()}


_LOCKS = {}
_GUARD = threading.Lock()


def _corner(kit, corner, vsb, run_root, cache, devs):
    kits.corner(kit, corner)
    text = deck(kit, corner, vsb)
    k = key(kit, corner, text)
    paths = {d: cache_dir(cache) / f"gmid_{kit['name']}_{d}_{corner}_vsb{vsb:g}_{k}.csv" for d in kit["devices"]}
    if all(paths[d].exists() for d in devs):
        return {d: _read(paths[d]) for d in devs}
    with _GUARD:
        lock = _LOCKS.setdefault(k, threading.Lock())
    with lock:                      # two threads asking for one corner: the second reads the first's sweep
        if not all(p.exists() for p in paths.values()):
            _sweep(kit, corner, vsb, text, paths, run_root, cache)
    # the sweep's tables come back as read from the cache: a later cached read is equal to them
    return {d: _read(paths[d]) for d in devs}


def _read(path):
    return pd.read_csv(path)


def _sweep(kit, corner, vsb, text, paths, run_root, cache):
    name = f"gmid_{kit['name']}_{corner}_vsb{vsb:g}"
    if run_root:
        run_dir = Path(run_root).absolute() / name
    else:                           # a folder of its own: processes sharing a cache never mix sweep files
        root = cache_dir(cache) / "runs"
        root.mkdir(parents=True, exist_ok=True)
        run_dir = Path(tempfile.mkdtemp(prefix=name + "_", dir=root)).absolute()
    ngspice.run(kit, text, run_dir, "gmid", corner=corner)
    f = run_dir / RAW
    if not f.exists():
        raise VamatchError(f"gm/ID sweep wrote no {f.name}; run folder kept: {run_dir}")
    raw = RawRead(str(f), verbose=False)
    # ngspice writes some vectors as v(...) or i(...) by their type (v(v-sweep), i(@n...[ids]))
    wave = {re.sub(r"^[vi]\((.*)\)$", r"\1", n.lower()): np.asarray(raw.get_wave(n), dtype=float)
            for n in raw.get_trace_names()}
    vg = np.abs(wave["v-sweep"])
    for k, dev in enumerate(kit["devices"], start=1):
        frames = []
        for i, l in enumerate(lengths(kit, dev, long=True), start=1):
            ops = deck_ops(kit, dev, k, i)
            df = pd.DataFrame({"l": l, "vgs": vg, **{p: np.abs(wave[op.lower()]) for p, op in zip(PARAMS, ops)}})
            df["jd"] = df["id"] / W                  # A/um
            df["gmid"] = df["gm"] / df["id"].clip(lower=1e-18)
            df["cgg_w"] = df["cgg"] / W              # F/um
            frames.append(df)
        out = pd.concat(frames, ignore_index=True)
        p = paths[dev]
        p.parent.mkdir(parents=True, exist_ok=True)
        tmp = p.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        out.to_csv(tmp, index=False)
        tmp.replace(p)     # atomic: parallel workers never read half a table
    if not run_root:
        shutil.rmtree(run_dir, ignore_errors=True)


# ---- the cache key: what the deck loads, found as ngspice 45 finds it (src/frontend/inpcom.c) ----

DIRECTIVE = re.compile(r"^[ \t]*\.(inc|lib|endl)\w*(.*)$", re.I | re.M)
TOKEN = re.compile(r"\"([^\"]*)\"|'([^']*)'|([^\s\"']+)")
SOURCEPATH = re.compile(r"^\s*set(?:cs)?\s+sourcepath\s*=\s*\((.*)\)", re.I)
OSDI = re.compile(r"^\s*(?:pre_)?osdi\s+(.+)$", re.I)
VAR = re.compile(r"\$\{?(\w+)\}?")


def _tokens(s, netlist=True):
    if netlist:                 # ngspice's end-of-line comments (in .spiceinit, $name is a variable)
        s = re.split(r"\s\$(?:\s|$)|;|//", s, maxsplit=1)[0]
    return [next(g for g in m.groups() if g is not None) for m in TOKEN.finditer(s)]


def _directives(text):
    """.include / .lib / .endl lines in order: ('inc', name), ('def', section), ('endl',), ('ref', name, section)."""
    out = []
    for m in DIRECTIVE.finditer(text):
        kind, t = m[1].lower(), _tokens(m[2])
        if kind == "endl":
            out.append(("endl",))
        elif kind == "inc" and t:
            out.append(("inc", t[0]))
        elif kind == "lib" and len(t) == 1:
            out.append(("def", t[0].lower()))
        elif kind == "lib" and len(t) > 1:
            out.append(("ref", t[0], t[1].lower()))
    return out


_FILES = {}     # (device, inode) -> (size, mtime, sha256, directives): a file is read once a process while unchanged
_SETS = {}      # (models line, sourcepath, OSDI list) -> the files it loads, resolved once a process


def forget():
    """Drop the memo of model files and their hashes: the next key reads the kit again, as a new process would."""
    _FILES.clear()
    _SETS.clear()


def _file(path, parse=True):
    st = os.stat(path)
    hit = _FILES.get((st.st_dev, st.st_ino))
    if not hit or hit[:2] != (st.st_size, st.st_mtime_ns):
        data = Path(path).read_bytes()
        hit = (st.st_size, st.st_mtime_ns, hashlib.sha256(data).hexdigest(),
               _directives(data.decode("latin-1")) if parse else [])
        _FILES[(st.st_dev, st.st_ino)] = hit
    return hit[2], hit[3]


class _Loader:
    """The files an ngspice deck loads. ngspice 45 tries a relative name in the current folder,
    then on `sourcepath`, and only then in the including file's folder; every file it reads adds
    its folder to `sourcepath`. A library file is read whole (the includes of every section,
    a missing one is fatal) but only the named section is used; its includes resolve from the
    library's real path. The current folder (the run folder: the deck and its outputs only)
    and ngspice's own scripts folder are left out."""

    def __init__(self, sp):
        self.sp, self.dirs, self.libs, self.used = [], set(), {}, []
        for d in sp:
            self.add(d)

    def add(self, d):
        try:
            st = os.stat(d)
        except OSError:                 # a folder that is not there finds nothing
            return
        if (st.st_dev, st.st_ino) not in self.dirs:     # a folder already on sourcepath finds the same files
            self.dirs.add((st.st_dev, st.st_ino))
            self.sp.append(d)

    def find(self, name, where, why):
        name = os.path.expanduser(name)
        if os.path.isabs(name):
            hits = [name]
        else:
            hits = [os.path.join(d, name) for d in self.sp + ([where] if where else [])]
        for p in hits:
            if os.path.exists(p):
                return p
        raise VamatchError(f"model file '{name}' ({why}) not found the way ngspice looks for it")

    def read(self, path, where, depth):
        """The directives of a file with its .include files spliced in; ('file', path) marks where each begins."""
        if depth > 64:
            raise VamatchError(f"model includes nest deeper than 64 at {path}")
        self.add(where)
        out = [("file", path)]
        for d in _file(path)[1]:
            if d[0] == "inc":
                p = self.find(d[1], where, f"included from {path}")
                out += self.read(p, os.path.dirname(p), depth + 1)
            else:
                out.append(d)
        return out

    def lib(self, name, sec, where, depth=0):
        p = self.find(name, where, f".lib {name} {sec}")
        real = os.path.realpath(p)
        if real not in self.libs:
            self.libs[real] = self.read(p, os.path.dirname(real), depth + 1)
        self.used.append(real)
        inside = False
        for c in self.libs[real]:
            if not inside:
                inside = c[0] == "def" and c[1] == sec
            elif c[0] == "endl":
                return
            elif c[0] == "file":
                self.used.append(c[1])
            elif c[0] == "ref":
                self.lib(c[1], c[2], os.path.dirname(real), depth + 1)
        raise VamatchError(f"section '{sec}' of {p} not found or not closed by .endl")

    def deck(self, text):
        cards = []
        for d in _directives(text):
            if d[0] == "inc":
                p = self.find(d[1], None, "included by the deck")
                cards += self.read(p, os.path.dirname(p), 1)
            else:
                cards.append(d)
        for c in cards:                 # .lib references are expanded after the whole deck is read
            if c[0] == "file":
                self.used.append(c[1])
            elif c[0] == "ref":
                self.lib(c[1], c[2], None)


def spiceinit(kit):
    """The .spiceinit that ngspice.run writes beside every deck of the kit."""
    init = kit["spiceinit"]
    if kit.get("spiceinit_file"):
        init = kits.path(kit, kit["spiceinit_file"]).read_text() + "\n" + init
    return init


def _init(init, env):
    """sourcepath and OSDI binaries a .spiceinit sets up ($VAR from the environment the run gets)."""
    def expand(s):
        return VAR.sub(lambda m: env.get(m[1], m[0]), s)
    sp, osdi = [], []
    for line in init.splitlines():
        if m := SOURCEPATH.match(line):
            sp = [x for t in _tokens(m[1], False) for x in (sp if t == "$sourcepath" else [expand(t)])]
        elif m := OSDI.match(line):
            osdi += [expand(t) for t in _tokens(m[1], False)]
    return sp, osdi


def model_files(kit, corner):
    """Every file the deck's models line loads at `corner`, in load order: OSDI binaries named by the
    .spiceinit, then the library files and, for the named sections only, their includes (recursively).
    Resolved once a process."""
    models = ngspice.models(kit, corner)
    env = dict(os.environ, **kit.get("env", {}))
    sp, osdi = _init(spiceinit(kit), env)
    memo = (models, tuple(sp), tuple(osdi))
    if memo not in _SETS:
        for o in osdi:
            if not os.path.isabs(o) or not os.path.exists(o):
                raise VamatchError(f"OSDI model '{o}' named by the kit's .spiceinit not found")
        load = _Loader(sp)
        load.deck(models)
        seen, files = set(), []
        for f in [os.path.realpath(o) for o in osdi] + [os.path.realpath(u) for u in load.used]:
            if f not in seen:
                seen.add(f)
                files.append(f)
        _SETS[memo] = tuple(files)
    return [Path(f) for f in _SETS[memo]]


def key(kit, corner, text=None):
    """Cache key of the sweep deck at `corner`: the deck, its .spiceinit and the content of its model files."""
    h = hashlib.sha256()
    for part in (text if text is not None else deck(kit, corner), spiceinit(kit)):
        h.update(part.encode() + b"\0")
    for f in model_files(kit, corner):
        h.update(_file(f, parse=f.suffix != ".osdi")[0].encode())
    return h.hexdigest()[:16]


def at_gmid(tab, l, gmid):
    """Operating point of length `l` at a given gm/ID (interpolated on the falling branch)."""
    t = tab[(tab.l == l) & (tab.id > 1e-15)].sort_values("vgs")
    peak = t.gmid.idxmax()
    t = t.loc[peak:]                  # above the weak-inversion plateau gm/ID falls monotonically
    if gmid > t.gmid.iloc[0]:
        raise ValueError(f"gm/ID {gmid} above the device's weak-inversion limit {t.gmid.iloc[0]:.1f} at L={l}")
    g = t.gmid.values[::-1]
    row = {c: float(np.interp(gmid, g, t[c].values[::-1])) for c in ("vgs", "jd", "cgg_w", "vth", "gds", "id")}
    row["cgg_w"] = float(np.interp(gmid, g, t.cgg_w.values[::-1]))
    return row


class OffTable(VamatchError):
    """An operating point the table does not hold: a current density below its VGS = 0 end (the device
    would sit below zero gate voltage) or above its VGS = VDD end, or no device at all (W or I not positive).
    np.interp would clamp it to the table's end and answer for another bias."""


def at_current(tab, l, w, i):
    """Operating point of a W x L device carrying current i (interpolated on VGS); OffTable where the table
    holds none."""
    if not (w > 0 and i > 0):
        raise OffTable(f"no operating point of a device W = {w:g} um, L = {l:g} um carrying {i:g} A")
    t = tab[(tab.l == l)].sort_values("vgs")
    jd = i / w
    lo, hi = float(t.jd.min()), float(t.jd.max())
    if not lo <= jd <= hi:
        raise OffTable(f"{i:.3g} A in W = {w:g} um, L = {l:g} um is {jd:.3g} A/um, outside the gm/ID table's "
                       f"{lo:.3g} .. {hi:.3g} A/um (VGS {t.vgs.min():g} .. {t.vgs.max():g} V)")
    out = {c: float(np.interp(np.log(jd), np.log(t.jd.clip(lower=1e-20)), t[c].values))
           for c in ("vgs", "gmid", "cgg_w", "vth")}
    out["gm"] = out["gmid"] * i
    out["cgg"] = out["cgg_w"] * w
    return out
