"""The TDI summing stage's sizing and its amplifier's benches (issue 7), both kits.

Each reported figure is read twice: the meas lines of the deck and the written raw (spicelib), and
the sizing's hand figures are held against what ngspice measures where the issue asks for it
(noise within 20 %). A missing kit fails (conftest)."""
import math

import numpy as np
import pytest
import yaml

from vamatch import flow, spec, templates
from vamatch.benches import tdi_amp
from vamatch.blocks import tdi as block
from vamatch.sizing.cell import cap_value


@pytest.fixture(scope="module")
def amp_bench(kit, tdi_params, tdi_flow):
    """The amplifier's benches at the kit's corners as the one chain ran them (the schematic bench
    of `vamatch layout tdi`, conftest's tdi_flow): one run serves every test of the block."""
    return tdi_flow["summary"]["schematic"], tdi_flow["run"]


def test_committed_views_are_the_sizing(kit, tdi_params):
    views = flow.ROOT / "views" / kit["name"]
    committed = yaml.safe_load((views / block.PARAMS).read_text())
    assert committed == yaml.safe_load(yaml.safe_dump(tdi_params, sort_keys=False))
    assert (views / "tdi_amp.sp").read_text() == block.netlist(kit, tdi_params)


def test_sizing_by_hand(kit, tdi_params):
    """C_TDI holds four cells at Imax x tint inside the swing; the caps are the MIM model's; the
    supply, slew and loop figures follow from the sizes as the sizing's docstring derives them."""
    p, i, pr = tdi_params, tdi_params["inputs"], tdi_params["predicted"]
    cap = kit["cap"]
    ct = p["ctdi"]
    assert pr["ctdi_f"] == pytest.approx(ct["m"] * cap_value(cap, ct["w"], ct["l"]), rel=1e-4)
    assert pr["cc_f"] == pytest.approx(p["cap"]["m"] * cap_value(cap, p["cap"]["w"], p["cap"]["l"]), rel=1e-4)
    q = i["n_tdi"] * i["imax"] * i["tint"]
    assert i["vref"] + q / pr["ctdi_f"] <= kit["vdd"] - 0.3
    assert 0 < i["window"] <= 1e-6
    # beta and the load from the caps
    beta = pr["ctdi_f"] / (pr["ctdi_f"] + i["cint"] + pr["cp_est_f"] + pr["cin_f"])
    assert pr["beta_transfer"] == pytest.approx(beta, rel=1e-3)
    # supply: reference + tail (two units) + second stage, from the device multiplicities
    d = p["devices"]
    assert d["MP5"]["m"] == 2 * d["MPB"]["m"] and d["MP5"]["w"] == d["MPB"]["w"] == d["MP7"]["w"]
    assert pr["supply_a"] == pytest.approx(pr["iref_a"] * (1 + 2 + d["MP7"]["m"]), rel=1e-3)
    assert spec.check("tdi_amp_supply", pr["supply_a"] * 1e6, kit["name"])
    assert pr["slew_v_per_s"] == pytest.approx(2 * pr["i1_a"] / pr["cc_f"], rel=1e-3)
    assert pr["slew_v_per_s"] >= pr["slew_needed_v_per_s"]
    # settling by hand: ln(1/eps) closed-loop time constants inside the window
    assert pr["settle_time_s"] == pytest.approx(math.log(1 / i["settle"]) * pr["tau_cl_s"], rel=1e-3)
    assert pr["settle_time_s"] < i["window"]
    # the input pair is one common-centroid pair: equal devices, and dummies of its unit
    assert {k: d["MP1"][k] for k in ("w", "l", "m")} == {k: d["MP2"][k] for k in ("w", "l", "m")}
    assert (d["MDP"]["w"], d["MDP"]["l"]) == (d["MP1"]["w"], d["MP1"]["l"])


def test_corner_predictions_are_the_sizing(kit, tdi_params):
    """The per-corner hand figures come from one function (loop_figures): at tt they are the view's."""
    pr = tdi_params["predicted"]
    assert set(pr["corners"]) == set(flow.corners(kit))
    for k in ("gain_db", "ugb_hz", "pm_transfer_deg", "pm_reset_deg", "rz_ohm"):
        assert pr["corners"]["tt"][k] == pytest.approx(pr[k], rel=1e-4), k
    # the triode resistance follows the corner: lower where the devices are fast
    assert pr["corners"]["ff"]["rz_ohm"] < pr["corners"]["tt"]["rz_ohm"] < pr["corners"]["ss"]["rz_ohm"]


def test_amp_netlist_has_no_ideal_element(kit, tdi_params):
    """The block's netlist holds the kit's devices only (X lines of the kit's models)."""
    text = block.netlist(kit, tdi_params)
    models = {d["model"] for d in kit["devices"].values()} | {kit["cap"]["model"]}
    body = [ln for ln in text.splitlines() if ln and not ln.startswith("*") and not ln.startswith(".")]
    assert body and all(ln.split()[0][0] == "X" for ln in body), body
    for ln in body:
        assert any(m in ln.split() for m in models), ln
    assert ".subckt tdi_amp vdd vss inp inn out iref" in text


def test_amp_ac_read_twice(kit, tdi_params, amp_bench):
    """Gain, UGB and both phase margins from the meas lines agree with the raw read by spicelib."""
    figs, _ = amp_bench
    for c, f in figs.items():
        r = tdi_amp.loop_from_raw(f["raw_ac"])
        assert r["a0_db"] == pytest.approx(f["gain_db"], abs=0.05), c
        assert r["ugb_hz"] == pytest.approx(f["ugb_hz"], rel=0.01), c
        assert r["pm_t_deg"] == pytest.approx(f["pm_transfer_deg"], abs=0.5), c
        assert r["pm_r_deg"] == pytest.approx(f["pm_reset_deg"], abs=0.5), c
        # the transfer loop crosses below the reset loop by about beta (a swapped loop shows here)
        beta = tdi_params["predicted"]["beta_transfer"]
        assert f["fc_transfer_hz"] / f["fc_reset_hz"] == pytest.approx(beta, rel=0.2), c
        # the open-loop unity gain against gm1 / (2 pi Cc) (hand), within 20 %
        assert f["ugb_hz"] == pytest.approx(tdi_params["predicted"]["ugb_hz"], rel=0.2), c
        # the offset read twice: out - V+ of the reset copy (out on inn) and of the transfer copy, whose
        # out reaches inn at DC through Rdc and Lb (the fault's check reads the first); the input's
        # leakage through Rdc's 1 TOhm moves the second by ~10 uV on IHP (an earlier run, not re-measured);
        # 20 uV, 1 % of the row's 2 mV, is allowed
        vref = tdi_params["inputs"]["vref"]
        assert f["vout_op_v"] - vref == pytest.approx(f["offset_v"], abs=2e-5), c
        # the supply against the sizing's currents (the mirrors copy the reference), within 15 %
        assert f["supply_a"] == pytest.approx(tdi_params["predicted"]["supply_a"], rel=0.15), c


def test_amp_rows_take_the_worst_corner(kit, tdi_params, amp_bench):
    """Lower-limit rows take the least corner, the supply the largest: min is never taken for max."""
    figs, _ = amp_bench
    vals = block.bench_values(figs, "", tdi_params)
    assert vals["tdi_amp_gain"][0] == min(f["gain_db"] for f in figs.values())
    assert vals["tdi_amp_pm"][0] == min(min(f["pm_transfer_deg"], f["pm_reset_deg"]) for f in figs.values())
    # the supply: the larger of the op point and the mean over the stage's sum, at the worst corner
    assert vals["tdi_amp_supply"][0] == pytest.approx(
        max(max(f["supply_a"], f["stage"]["amp_supply_a"]) for f in figs.values()) * 1e6)
    assert vals["tdi_settling"][0] == pytest.approx(max(f["stage"]["transfer"]["settle_s"] for f in figs.values()) * 1e9)
    assert vals["stage_nonlinearity_sch"][0] == pytest.approx(max(f["stage"]["nonlinearity_v"] for f in figs.values()) * 1e3)
    ge = [g for f in figs.values() for g in f["stage"]["gain_error"].values()]
    assert abs(vals["stage_gain_error_sch"][0]) == pytest.approx(max(abs(g) for g in ge) * 100)
    for row in ("tdi_amp_supply", "tdi_amp_offset", "tdi_amp_noise_agreement", "tdi_settling", "stage_gain_error_sch",
                "stage_nonlinearity_sch", "tdi_cp_term"):
        assert spec.check(row, vals[row][0], kit["name"]), (row, vals[row])
    for row in ("tdi_amp_gain", "tdi_amp_pm"):        # stretch rows, measured: print the verdict
        print(kit["name"], row, vals[row][0], spec.check(row, vals[row][0], kit["name"]))


def test_noise_read_twice_and_against_prediction(kit, tdi_params, amp_bench):
    """ngspice's inoise_total against the integral of the raw's density (trapezoid), and against
    the sizing's prediction from the devices' own noise (the 20 % row)."""
    figs, _ = amp_bench
    f = figs["tt"]
    fr, s, v2 = tdi_amp.noise_from_raw(f["raw_noise"])
    assert fr[0] == pytest.approx(f["noise_band_hz"][0], rel=1e-6) and fr[-1] == pytest.approx(f["noise_band_hz"][1], rel=1e-6)
    assert math.sqrt(v2) == pytest.approx(f["noise_in_vrms"], rel=0.03)
    err, detail = block.noise_error(tdi_params, figs)
    assert spec.check("tdi_amp_noise_agreement", err, kit["name"]), detail
    # the density is the amplifier's: a pair of gm1 cannot be quieter than 4kT (1/2) x 2 / gm1
    floor = 4 * 1.380649e-23 * 300 * 0.5 * 2 / tdi_params["predicted"]["gm1_s"]
    assert np.min(s ** 2) > floor


def test_quarter_miller_cap_loses_the_margin(kit, tdi_params, tmp_path):
    """The phase-margin check bites: the Miller cap cut to one unit in four puts the second pole
    inside the loop, and the reset loop's margin falls below the row."""
    p = dict(tdi_params, cap=dict(tdi_params["cap"], m=max(1, tdi_params["cap"]["m"] // 4)))
    net = tmp_path / "tdi_amp.sp"
    net.write_text(block.netlist(kit, p))
    figs = tdi_amp.run(kit, tdi_params, net, ["tt"], tmp_path / "bench", noise_corners=())
    assert spec.check("tdi_amp_pm", figs["tt"]["pm_deg"], kit["name"]) is False, figs["tt"]
