"""Blocks: a block is its templates, its sizing, its benches and its spec rows. Each module here
says what the one chain of vamatch/flow.py needs of it:

  NAME        the block's name on the command line (`vamatch size|bench|layout <NAME>`)
  TOP         the subckt that is laid out and signed off (its netlist is the LVS reference)
  PREFIX      the spec rows of its layout run: <PREFIX>_drc_<deck>, _lvs, _layout_check, _area
  PARAMS      file name of its parameter view in views/<kit>/
  REPORT      file name of its committed report in reports/<kit>/
  size(kit, cpar_view, **inputs) -> params          views(kit, params) -> {file name: text}
  netlist(kit, params) -> SPICE text of TOP
  bench(kit, params, netlist, corners, run_dir, kind) -> {corner: figures}
  bench_values(figs, suffix) -> {row: (value, detail)}  ('' schematic, '_pex' extracted, '_rc')
  layout_extra(kit, params, so, pre, post, tt) -> dict merged into the layout summary
  layout_values(summary) -> {row: (value, detail)} beyond the generic sign-off rows
  report(kit, params, summary, corners, cmd) -> markdown text (cmd: the whole command that wrote it)
  RC          whether the R+C extraction is re-benched where the kit's extresist runs
"""
import importlib

from vamatch import VamatchError

NAMES = ("cell", "tdi", "channel")


def get(name):
    if name not in NAMES:
        raise VamatchError(f"unknown block '{name}' (known: {', '.join(NAMES)})")
    return importlib.import_module(f"vamatch.blocks.{name}")
