"""Batch ngspice: one deck, one run folder, one thread."""
import contextlib
import hashlib
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

from vamatch import VamatchError, kits

RESULT = re.compile(r"^RES\s+(\S+)\s+(\S+)\s*$", re.M)
MEAS = re.compile(r"^(\S+)\s+=\s+(\S+)", re.M)     # meas's own print: `name = 1.234567e-02 ...`
LIB = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", re.M | re.I)     # `.lib <file> <section>`


def run(kit, deck, run_dir, name="deck", prefix=(), corner=None):
    """Write `deck` into run_dir and run it; returns ngspice's stdout, and the corner probe's readings as
    `CORNER <corner> <device> <amps>` lines after it (`probed` reads them back).

    A deck that loads models (a `.lib` line, or an included model file) claims the kit corner it is run at
    (`corner`: the corner, or the models section of its mismatch twin, tt_mm), and the claim is proven before
    the deck runs: `prove` reads the current of each of the kit's
    MOS devices at a fixed bias under the deck's own model lines, and that reading must be nearest the kit's
    reference of the claimed corner. A deck that loads another corner's models, or claims none, fails.
    The kit's .spiceinit goes beside the deck (one thread a run). A failure keeps the folder and names
    it in the one-line error. `prefix`: a command line ngspice runs under (benches/trnoise.py: a fresh
    PID namespace)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / f"{name}.sp").write_text(deck)          # kept in the folder when its corner is not proven
    tail = ""
    if model_lines(deck, run_dir):
        if corner is None:
            raise VamatchError(f"{run_dir / name}.sp loads the kit's models but claims no corner; "
                               f"run folder kept: {run_dir}")
        try:
            corner = claim(kit, corner)
        except VamatchError as e:
            raise VamatchError(f"{run_dir / name}.sp: {e}; run folder kept: {run_dir}") from None
        got = prove(kit, deck, corner, run_dir, name)
        tail = "".join(f"CORNER {corner} {d} {v!r}\n" for d, v in got.items())
    return _exec(kit, deck, run_dir, name, prefix) + tail


def _exec(kit, deck, run_dir, name, prefix=()):
    """One ngspice process on `deck` in run_dir, beside the kit's .spiceinit; its stdout."""
    exe = kits.tool("ngspice")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    init = kit["spiceinit"]
    if kit.get("spiceinit_file"):
        init = kits.path(kit, kit["spiceinit_file"]).read_text() + "\n" + init
    (run_dir / ".spiceinit").write_text(init)
    sp = run_dir / f"{name}.sp"
    sp.write_text(deck)
    log = run_dir / f"{name}.log"
    env = dict(os.environ)
    env.update(kit.get("env", {}))
    with open(log, "w") as fh:
        p = subprocess.run([*prefix, exe, "-b", sp.name], cwd=run_dir, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, env=env)
        fh.write(p.stdout)
    if p.returncode != 0 or "fatal error" in p.stdout.lower():
        tail = [l for l in p.stdout.splitlines() if "rror" in l][:1]
        raise VamatchError(f"ngspice failed on {sp} ({tail[0].strip() if tail else 'exit ' + str(p.returncode)}); "
                           f"run folder kept: {run_dir}")
    return p.stdout


# --- the corner probe -------------------------------------------------------------------------------------
# Why a deck of its own and not two more devices in the bench deck: two isolated devices added to the cell
# bench's deck move its zero-input offset in the 4th digit (ngspice's Newton path changes with the matrix),
# and every committed figure would move with it. So the probe is a second deck, beside the bench deck in its
# run folder, made of the bench deck's own model lines, verbatim: every `.lib`, every included file that
# holds models (not a netlist of subcircuits), `.temp` and the temperature options. What the bench deck
# loads, the probe loads. Its readings are cached a process by the probe deck's text: one text, one reading.
PROBE_W, PROBE_L = 2.0, 1.0        # um: one fixed geometry, inside every kit device's bins
PROBED = re.compile(r"^CORNER\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
_DOT = re.compile(r"^\s*\.(\w+)", re.M)
_INC = re.compile(r"^\s*\.inc(?:lude)?\s+[\"']?([^\s\"']+)", re.I)
_TEMP = re.compile(r"\b(temp|tnom)\s*=\s*(\S+)", re.I)
_SUBCKT = re.compile(r"^\s*\.subckt\b.*?^\s*\.ends\b[^\n]*", re.M | re.I | re.S)
_CONTROL = re.compile(r"^\s*\.control\b.*?^\s*\.endc\b[^\n]*", re.M | re.I | re.S)
_PROBES, _REFS, _LOCKS, _GUARD = {}, {}, {}, threading.Lock()


def _holds_models(path):
    """True when an included file sets anything outside its subcircuits (.model, .lib, .param, ...): a model
    file, not a netlist. A file that cannot be read counts as one (ngspice then fails on it, as the deck would)."""
    try:
        text = _SUBCKT.sub("", Path(path).read_text(errors="replace"))
    except OSError:
        return True
    return any(m.lower() not in ("end", "ends", "subckt", "global") for m in _DOT.findall(text))


def model_lines(deck, run_dir="."):
    """The lines of `deck` that choose its models: `.lib`, includes of model files, `.temp`, and the temp/tnom
    items of `.option` lines (outside .control and subcircuits; an include is found as ngspice finds it, from
    the run folder)."""
    text = _SUBCKT.sub("", _CONTROL.sub("", deck))
    out = []
    for line in re.sub(r"\n\s*\+", " ", text).splitlines():
        low = line.strip().lower()
        if low.startswith(".lib ") or low.startswith(".temp"):
            out.append(line.strip())
        elif m := _INC.match(line):
            if _holds_models(Path(run_dir) / m[1]):
                out.append(line.strip())
        elif low.startswith(".option"):
            t = " ".join(f"{k}={v}" for k, v in _TEMP.findall(line))
            if t:
                out.append(f".option {t}")
    return out


def probe_deck(kit, lines):
    """The probe: one device of each of the kit's MOS types, W x L = PROBE_W x PROBE_L, at |VGS| = |VDS| =
    VDD/2 (NMOS source at 0, PMOS at VDD), under the model `lines`; prints its drain currents."""
    vdd, mid = kit["vdd"], kit["vdd"] / 2
    out = ["* corner probe (vamatch/benches/ngspice.py): the model lines of the bench deck beside it, verbatim",
           *lines, ".option seed=1", f"Vcp_g cp_g 0 {mid:g}", f"Vcp_s cp_s 0 {vdd:g}"]
    ctl = [".control", "op"]
    for k, (dev, d) in enumerate(kit["devices"].items(), start=1):
        s = "cp_s" if d["type"] == "p" else "0"
        out += [d["inst"].format(name=f"cp{k}", d=f"cp_d{k}", g="cp_g", s=s, b=s, w=f"{PROBE_W:g}",
                                 l=f"{PROBE_L:g}", m=1),
                f"Vcp{k} cp_d{k} 0 {mid:g}"]
        ctl += [f"let cp{k} = abs(vcp{k}#branch)", f'echo "PROBE {dev} $&cp{k}"']
    return "\n".join(out + ctl + [".endc", ".end", ""])


def probe(kit, lines, run_dir, name):
    """{device: drain current (A)} of the probe under model `lines`, run as `<name>.corner` in run_dir (once a
    process for one text); a device not read gives NaN."""
    text = probe_deck(kit, lines)
    key = (kit["name"], str(kits.pdk_root()), text)
    with _GUARD:
        lock = _LOCKS.setdefault(key, threading.Lock())
    with lock:                      # two threads asking for one text: the second takes the first's reading
        if key not in _PROBES:
            out = _exec(kit, text, run_dir, f"{name}.corner")
            got = dict(re.findall(r"^PROBE\s+(\S+)\s+(\S+)\s*$", out, re.M))
            _PROBES[key] = {d: _float(got.get(d)) for d in kit["devices"]}
    return dict(_PROBES[key])


def _float(s):
    try:
        return float(s)
    except (TypeError, ValueError):
        return float("nan")


def reference(kit, run_dir):
    """{corner: probe readings} of the kit's own models line at each of its corners, once a process; held
    against the kit file's `corner_moves` (each corner moves each device type's current up or down from tt):
    a kit whose corners do not move its devices as written fails here."""
    k = (kit["name"], str(kits.pdk_root()))
    with _GUARD:
        lock = _LOCKS.setdefault(k, threading.Lock())
    with lock:
        if k not in _REFS:
            root = Path(run_dir) / "corner_reference"
            cs = list(kit["corners"])
            with ThreadPoolExecutor(max(1, min(len(cs), len(os.sched_getaffinity(0))))) as ex:
                got = ex.map(lambda c: probe(kit, model_lines(models(kit, c)), root / c, "reference"), cs)
            ref = dict(zip(cs, got))
            bad = moves(kit, ref)
            if bad:
                raise VamatchError(f"kit {kit['name']}: the corner reference does not move as the kit file says "
                                   f"({bad[0]}); run folder kept: {root}")
            _REFS[k] = ref
    return {c: dict(r) for c, r in _REFS[k].items()}


def moves(kit, readings):
    """What is wrong with {corner: {device: amps}} against the kit's `corner_moves`: every corner read beside
    tt must move each device's current the way the kit file says (up: above tt, down: below), strictly; a
    reading that is missing or not a number is wrong. [] when all hold."""
    bad = []
    if "tt" not in readings:
        return ["no tt reading to hold the corners against"]
    for c, got in readings.items():
        for dev, d in kit["devices"].items():
            v, t = got.get(dev, float("nan")), readings["tt"].get(dev, float("nan"))
            if not (v > 0 and t > 0):
                bad.append(f"{dev} at {c}: no reading ({v!r}, tt {t!r})")
                continue
            if c == "tt":
                continue
            want = kit.get("corner_moves", {}).get(c, {}).get(d["type"])
            if want not in ("up", "down"):
                bad.append(f"{dev} at {c}: the kit file names no move (corner_moves: up or down)")
                continue
            if not ((v > t) if want == "up" else (v < t)):
                bad.append(f"{dev} at {c}: {v:.6g} A against tt {t:.6g} A, the kit file says {want}")
    return bad


def nearest(readings, ref):
    """(corner of `ref` nearest the readings, {corner: distance}): the distance is the root sum square over the
    devices of ln(I / I_ref); a device not read makes every distance NaN and the nearest None."""
    dist = {}
    for c, r in ref.items():
        terms = [math.log(readings[d] / r[d]) if readings.get(d, 0) > 0 and r.get(d, 0) > 0 else float("nan")
                 for d in r]
        dist[c] = math.sqrt(sum(x * x for x in terms)) if terms else float("nan")
    ok = {c: v for c, v in dist.items() if not math.isnan(v)}
    if len(ok) < len(dist) or not ok:
        return None, dist
    best = min(ok, key=ok.get)
    if sum(1 for v in ok.values() if v == ok[best]) > 1:      # a tie decides nothing
        return None, dist
    return best, dist


def prove(kit, deck, corner, run_dir, name="deck"):
    """The corner probe's readings under `deck`'s model lines, when they are nearest the kit's reference at
    the claimed `corner`; else a one-line error that names the corner they read as."""
    kits.corner(kit, corner)
    run_dir = Path(run_dir)
    ref = reference(kit, run_dir)
    got = probe(kit, model_lines(deck, run_dir), run_dir, name)
    best, dist = nearest(got, ref)
    if best != corner:
        read = ", ".join(f"{d} {v:.6g} A (reference {ref[corner][d]:.6g})" for d, v in got.items())
        raise VamatchError(f"{run_dir / name}.sp claims corner {corner} but its models read as "
                           f"{best or 'no corner'}: {read}; run folder kept: {run_dir}")
    return got


def claim(kit, section):
    """The kit corner whose models section `section` is: the corner itself, or its mismatch twin (tt_mm)."""
    for c in kit["corners"]:
        if section in (c, kit["mismatch_corner"].format(corner=c)):
            return c
    raise VamatchError(f"'{section}' is neither a corner of kit {kit['name']} nor a corner's mismatch twin")


def probed(text):
    """{device: amps} of the `CORNER` lines `run` appends to its output (the deck's corner proof)."""
    return {d: float(v) for _, d, v in PROBED.findall(text)}


def results(text):
    """Values the deck printed as `RES name value` lines (our control scripts echo them).

    echo writes 6 significant digits, meas prints its result with 7: where a meas of the
    same name printed a value that the echoed one rounds, the 7-digit value is taken."""
    out = {}
    for k, v in RESULT.findall(text):
        try:
            out[k] = float(v)
        except ValueError:
            out[k] = float("nan")
    for k, v in MEAS.findall(text):
        if k not in out:
            continue
        try:
            fine = float(v)
        except ValueError:
            continue
        if abs(fine - out[k]) <= 6e-6 * abs(fine):        # the echoed value is this one rounded
            out[k] = fine
    return out


def models(kit, corner):
    """The kit's models line at `corner`. Where the kit file names `models_skip`, each `.lib` file of the line
    is its lean copy (`lean`): the section and its twin without the includes the list names."""
    text = kit["models"].format(pdk_root=kits.require(kit), corner=corner)
    if not kit.get("models_skip"):
        return text
    return LIB.sub(lambda m: f".lib {lean(kit, m.group(1), twins(kit, m.group(2)))} {m.group(2)}", text)


def twins(kit, section):
    """The models section and its other half: a corner and its mismatch twin (tt, tt_mm), either way round;
    a section that is neither, alone."""
    for c in kit["corners"]:
        pair = (c, kit["mismatch_corner"].format(corner=c))
        if section in pair:
            return pair
    return (section,)


def cache_dir(cache=None):
    """What the tool keeps between runs, outside the repository: $VAMATCH_CACHE, or ~/.cache/vamatch."""
    return Path(cache or os.environ.get("VAMATCH_CACHE", Path.home() / ".cache" / "vamatch"))


INCLUDE = re.compile(r"^(\s*\.include\s+)([\"']?)([^\s\"']+)\2(.*)$", re.I)


def lean(kit, src, names):
    """A copy of the sections `names` of the kit's model library `src` without the `.include` lines whose file
    starts with one of the kit file's `models_skip` (SKY130: its legacy discrete models, which no device of the
    kit file is among); every other line of those sections is kept, its includes made absolute (resolved from
    `src`'s folder, as ngspice resolves them there). Only the named sections: ngspice reads the includes of
    every section of a library, used or not. Measured on one core, a SKY130 deck's model load is 9.2 s with the
    kit's library, 2.4 s with all its sections lean, 0.15 s with one. Written once into the cache, named by a
    hash of `src`'s path and of the copy's text: a changed kit file or library makes a new copy. A section
    not in `src`, or a list that drops nothing, is refused (the kit file and the library disagree)."""
    src = Path(src)
    skip = tuple(kit["models_skip"])
    try:
        text = src.read_text(errors="replace")     # read each time (not `read`'s cache): a changed library shows
    except OSError as e:
        raise VamatchError(f"kit {kit['name']}: model library {src} not readable ({e.strerror})")
    keep = [f"* sections {', '.join(names)} of {src} without their includes under {', '.join(skip)} "
            f"(vamatch: ngspice.lean)"]
    dropped = 0
    for name in names:
        m = re.search(rf"^\s*\.lib\s+{re.escape(name)}\s*$.*?^\s*\.endl\b[^\n]*", text, re.M | re.I | re.S)
        if not m:
            raise VamatchError(f"kit {kit['name']}: section {name} not found in {src}")
        for line in m.group(0).splitlines():
            i = INCLUDE.match(line)
            if i:
                f = i.group(3)
                if f.startswith(skip):
                    dropped += 1
                    continue
                line = f"{i.group(1)}{Path(f) if Path(f).is_absolute() else src.parent / f}{i.group(4)}"
            keep.append(line)
    if not dropped:
        raise VamatchError(f"kit {kit['name']}: models_skip ({', '.join(skip)}) drops no include of {src}")
    body = "\n".join(keep) + "\n"
    h = hashlib.sha256(f"{src}\0{body}".encode()).hexdigest()[:16]
    out = cache_dir() / "models" / f"{kit['name']}_{names[0]}_{h}.lib"
    if not (out.is_file() and out.read_text() == body):
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp = out.with_name(f"{out.name}.{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text(body)
        os.replace(tmp, out)            # processes sharing the cache never read a half-written copy
    return out


def lib_path(kit, f):
    """A `.lib` file of the kit's models line as ngspice finds it: absolute (SKY130), or on the kit
    .spiceinit's sourcepath, the models folder beside it (IHP)."""
    p = Path(f)
    return p if p.is_absolute() else kits.path(kit, kit["spiceinit_file"]).parent / "models" / f


@lru_cache(maxsize=None)
def read(path):
    return Path(path).read_text(errors="replace")


def section(path, name):
    """The body of `.lib name` ... `.endl` in a model file, or None."""
    m = re.search(rf"^\s*\.lib\s+{re.escape(name)}\s*$(.*?)^\s*\.endl", read(path), re.M | re.I | re.S)
    return m.group(1) if m else None


@contextlib.contextmanager
def counting():
    """Count the ngspice processes a step takes: yields the list of their run folders (one a run).
    Tests use it to hold a step to its process budget (one sweep a kit and corner, one deck ...)."""
    mod, real, runs = sys.modules[__name__], run, []

    def counted(*a, **kw):
        runs.append(a[2] if len(a) > 2 else kw.get("run_dir"))
        return real(*a, **kw)

    mod.run = counted
    try:
        yield runs
    finally:
        mod.run = real
