"""The netlist forms the IHP SG13G2 sign-off tools need, and the kit runners' one-line errors.
The tools themselves run on the cell (tests/test_cell_signoff.py: DRC, both LVS tools, faults)."""
import re

import pytest

from vamatch import VamatchError, flow, templates
from vamatch.signoff import drc, lvs


def test_purge_shorted_drops_tied_off_dummies_only(ihp):
    """run_lvs.py purges devices whose terminals all sit on one net from the layout only: the CDL
    written for it leaves them out, and nothing else."""
    text = ("XMN1 p g det vss sg13_hv_nmos w=3.8u l=4u ng=1 m=2\n"
            "XMRD out rstb out vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1\n"
            "XMDN vss vss vss vss sg13_hv_nmos w=3.8u l=4u ng=1 m=2\n"
            "XC1 out vss cap_cmim w=8u l=8u m=4\n")
    out = lvs.purge_shorted(lvs.device_form(text, ihp, "MC"), ihp).splitlines()
    assert [l.split()[0] for l in out if not l.startswith("*")] == ["MMN1", "MMRD", "CC1"]
    assert any(l.startswith("* purged") and "MMDN" in l for l in out)


def test_strip_parasitic_c_keeps_devices():
    text = ".subckt t a b vss\nX0 a vss cap_cmim l=5u w=5u\nC0 a b 0.12f\nC1 a vss 3.2e-15\n.ends\n"
    assert lvs.strip_parasitic_c(text).splitlines() == [".subckt t a b vss", "X0 a vss cap_cmim l=5u w=5u",
                                                        ".ends"]


def test_run_drc_py_needs_python_exe(ihp, tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(VamatchError, match=str(tmp_path)) as e:
        drc.run_drc_py(tmp_path / "x.gds", "x", ihp, tmp_path)
    assert "\n" not in str(e.value) and "PYTHON_EXE" in str(e.value)


def test_klayout_schematic_form_of_the_cell(ihp, tmp_path):
    """The IHP cell netlist (flow.size -> templates.cell_netlist) in the form run_lvs.py reads."""
    params = flow.size(ihp, out=tmp_path)
    text = templates.cell_netlist(ihp, params)
    cdl = lvs.device_form(text, ihp, "MC").splitlines()
    devs = [l for l in cdl if re.match(r"[MC]\S+ ", l)]
    assert len(devs) == len(params["devices"]) + 1
    for name, p in params["devices"].items():
        line = next(l for l in cdl if l.split()[0] == "M" + name)
        assert f" {p['dev']} w={p['w']}u l={p['l']}u ng=1 m={p['m']}" in line, line
    cap = params["cap"]
    assert f"CC1 out cb cap_cmim w={cap['w']}u l={cap['l']}u m={cap['m']}" in cdl
    assert not any(l.startswith("X") for l in cdl)
    assert lvs.device_form("\n".join(cdl), ihp, "X") == lvs.device_form(text, ihp, "X")   # round trip
