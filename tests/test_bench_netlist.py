"""`vamatch bench cell|tdi --netlist X` benches X, not the schematic: through the command line, on each kit at
tt, a copy of the block's netlist with one capacitor array cut (tests/faults/netlist.py `units`) against the
schematic, each figure held to the hand formula of the cut and the deck held to name X.

The cell: its integration MIM at half its units. V = I t / C: the integrated voltage at the gain error's
current, (1 + gain error), goes up by C_sch / C_X, 2 for the MIM alone and less for the node's device
capacitance (measured on SKY130 before this test: +109.4 % against -0.32 %, ratio 2.10); so does the
reset step left on the node with no current (v0: 2.77 against 1.31 mV). The amplifier: its Miller capacitor
at 3 of its 7 units: the unity-gain frequency gm1 / (2 pi C_c) goes up by 7 / 3. A run that benched the
schematic instead gives ratio 1 and fails."""
import json
import re
from pathlib import Path

import pytest

from vamatch import blocks, cli, flow

from faults.netlist import units


def bench(kit, block, tmp_path, capsys, netlist=None):
    args = ["bench", block, "--kit", kit["name"], "--corners", "tt", "--runs", str(tmp_path / "runs")]
    rc = cli.main(args + (["--netlist", str(netlist)] if netlist else []))
    out = capsys.readouterr().out
    assert rc == 0, out[-500:]
    figs = json.loads(out[:out.rindex("}") + 1])
    said = re.search(r"^netlist benched: (\S+)$", out, re.M).group(1)
    run = re.search(r"^run folder: (\S+)$", out, re.M).group(1)
    return figs["tt"], said, run


def cut(kit, block, device, m, tmp_path):
    params = flow.load_params(kit, block)
    text = blocks.get(block).netlist(kit, params)
    m0 = int(re.search(rf"^X{device} .*\bm=(\d+)", text, re.M | re.I).group(1))
    x = tmp_path / f"{block}_{device}_m{m}.sp"
    x.write_text(units(text, device, m))
    return x, m0


def test_bench_cell_netlist(kit, cell_flow, tmp_path, capsys):
    """Against the schematic's own bench at tt (the session's cell flow, the same bench as `vamatch bench cell`
    runs on the view)."""
    x, m0 = cut(kit, "cell", "C1", 2, tmp_path)
    assert m0 == 4
    s = cell_flow["summary"]["schematic"]["tt"]
    f, said, run = bench(kit, "cell", tmp_path, capsys, x)
    assert said == str(x.resolve())
    deck = (Path(run) / "extracted_tt" / "bench.sp").read_text()
    assert str(x.resolve()) in deck and not re.search(r"cmi_cell\.sp\b", deck)
    ratio = (1 + f["gain_error_mid"]) / (1 + s["gain_error_mid"])
    print(f"\n{kit['name']}: gain error {s['gain_error_mid'] * 100:+.2f} -> {f['gain_error_mid'] * 100:+.2f} %, "
          f"x {ratio:.3f}; v0 {s['v0_v'] * 1e3:.3f} -> {f['v0_v'] * 1e3:.3f} mV")
    assert 1.7 < ratio < 2.3, ratio
    assert 1.7 < f["v0_v"] / s["v0_v"] < 2.4, (s["v0_v"], f["v0_v"])


def test_bench_tdi_netlist(kit, tdi_flow, tmp_path, capsys):
    """Against the schematic amplifier's own AC bench at tt (the session's amplifier flow, the same AC deck as
    `vamatch bench tdi` runs on the view), so the two differ only in C_c."""
    x, m0 = cut(kit, "tdi", "CC", 3, tmp_path)
    assert m0 == 7
    s = tdi_flow["summary"]["schematic"]["tt"]
    f, said, run = bench(kit, "tdi", tmp_path, capsys, x)
    assert said == str(x.resolve())
    assert any(str(x.resolve()) in p.read_text() for p in Path(run).rglob("*.sp"))
    assert not any(re.search(r"tdi_amp\.sp\b", p.read_text()) for p in Path(run).rglob("*.sp"))
    ratio = f["ugb_hz"] / s["ugb_hz"]
    print(f"\n{kit['name']}: UGB {s['ugb_hz'] / 1e6:.2f} -> {f['ugb_hz'] / 1e6:.2f} MHz, x {ratio:.3f} (C_c x 3/7)")
    assert 7 / 3 * 0.8 < ratio < 7 / 3 * 1.2, ratio
