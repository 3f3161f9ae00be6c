"""jinja2 templates of circuits and benches."""
from pathlib import Path

import jinja2

ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent),
                         trim_blocks=True, lstrip_blocks=True, undefined=jinja2.StrictUndefined,
                         keep_trailing_newline=True)


def render(name, **kw):
    return ENV.get_template(name).render(**kw)


def cell_netlist(kit, params):
    """The CMI unit cell as a SPICE subckt (schematic: the LVS and bench reference)."""
    return render("cmi_cell.sp.j2", kit=kit, devs=params["devices"], cap=params["cap"])
