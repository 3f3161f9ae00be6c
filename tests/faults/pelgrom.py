"""DELIBERATE TEST BUG: damaged copies for the Pelgrom checks.

avt_scaled() copies a kit's Pelgrom views (views/<kit>/pelgrom_<dev>.yaml of the matched devices) with the
fitted AVT scaled, so the Monte Carlo agreement rows must fail against a prediction made from it; the
committed views are read, never written. mismatched_pair() copies the pair bench's rows with device A's
threshold raised and its width scaled, so the extraction must read back that known dVT and dbeta."""
import re
from pathlib import Path

from vamatch import VamatchError
from vamatch.models import pelgrom


def avt_scaled(kit, out_dir, factor=3.0):
    """Write pelgrom_<dev>.yaml of kit['mirror_n'] and kit['mirror_p'] into out_dir, each with
    avt_mV_um.value times `factor`; return out_dir."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for t in ("n", "p"):
        src = pelgrom.names(kit, kit[f"mirror_{t}"])[2]
        text, n = re.subn(r"^(avt_mV_um:\n  value: )([-+.\deE]+)$",
                          lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g}", src.read_text(), flags=re.M)
        if n != 1:
            raise VamatchError(f"faults: no avt_mV_um value in {src}")
        (out_dir / src.name).write_text("# DELIBERATE TEST BUG: the fitted AVT scaled by "
                                        f"{factor:g} (a copy of {src.name})\n" + text)
    return out_dir


def mismatched_pair(kit, dev, rows, dvt, wscale):
    """A copy of pelgrom.pairs() rows: A's |VT| raised by dvt (V; a gate offset shifts the threshold by
    exactly that much, of the sign that raises |VT|: up for a PMOS gate below its rail, down for an NMOS)
    and A's W times wscale (dbeta/beta = ln wscale)."""
    sign = 1.0 if kit["devices"][dev]["type"] == "p" else -1.0
    return [dict(r, wa=round(r["w"] * wscale, 6), goff=round(sign * dvt, 9)) for r in rows]
