"""Kit data: one YAML file a kit, plus the location of the installed kit."""
import os
import shutil
from pathlib import Path

import yaml

from vamatch import VamatchError

HERE = Path(__file__).parent
ALIASES = {"sky130": "sky130", "sky130a": "sky130", "ihp-sg13g2": "ihp-sg13g2", "sg13g2": "ihp-sg13g2"}


def names():
    return sorted(p.stem for p in HERE.glob("*.yaml"))


def pdk_root():
    """$PDK_ROOT, or None when unset or empty (the kit tests then fail: missing kit)."""
    root = os.environ.get("PDK_ROOT", "").strip()
    return Path(root) if root else None


def load(name):
    """Kit data with paths resolved against $PDK_ROOT; raises VamatchError on an unknown kit."""
    key = ALIASES.get(str(name).lower())
    if key is None or not (HERE / f"{key}.yaml").exists():
        raise VamatchError(f"unknown kit '{name}' (known: {', '.join(names())})")
    kit = yaml.safe_load((HERE / f"{key}.yaml").read_text())
    kit["pdk_root"] = str(pdk_root() or "")
    return kit


def installed(kit):
    """True when the kit's files are under $PDK_ROOT."""
    root = pdk_root()
    return bool(root) and (root / kit["pdk"]).is_dir()


def require(kit):
    """The kit's root directory, or a one-line error."""
    if not installed(kit):
        raise VamatchError(f"kit {kit['name']} not installed: $PDK_ROOT/{kit['pdk']} not found")
    return pdk_root()


def path(kit, rel):
    """Absolute path of a kit file given relative to $PDK_ROOT."""
    return require(kit) / rel


def device(kit, dev):
    if dev not in kit["devices"]:
        raise VamatchError(f"unknown device '{dev}' for kit {kit['name']} (known: {', '.join(kit['devices'])})")
    return kit["devices"][dev]


def corner(kit, c):
    if c not in kit["corners"]:
        raise VamatchError(f"unknown corner '{c}' for kit {kit['name']} (known: {', '.join(kit['corners'])})")
    return c


def layout(kit):
    """The kit's layout recipe (its `layout:` section), or a one-line error."""
    if not kit.get("layout"):
        raise VamatchError(f"kit {kit['name']} has no layout recipe (no `layout:` section in its kit file)")
    return kit["layout"]


def tool(name):
    """Path of an EDA tool on PATH, or a one-line error."""
    p = shutil.which(name)
    if not p:
        raise VamatchError(f"missing tool: '{name}' not found on PATH")
    return p
