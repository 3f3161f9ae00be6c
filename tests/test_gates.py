"""Every gate bites: each row with a limit, per kit, passes at its limit and fails just past it.
The cases come from the table itself, so a new row is covered without touching this file."""
import pytest

from vamatch import cli, kits, spec

GAIN_ERROR_ROWS = {"tdi_gain_error", "cell_gain_error", "cell_gain_error_pex"}


def step(row):
    """Just past the limit: one count on integer rows, else 1 % of the limit."""
    return 1 if spec.integer(row) else (abs(row["limit"]) * 0.01 or 0.01)


def edges(row):
    """(values that must pass, values that must fail) for one row."""
    lim, d, op = row["limit"], step(row), row["op"]
    passes, fails = {"<=": ([lim], [lim + d]),
                     "<": ([lim - d], [lim, lim + d]),        # the limit itself fails a strict bound
                     ">=": ([lim], [lim - d]),
                     "==": ([lim], [lim - d, lim + d])}[op]
    if row.get("abs"):                                      # the limit holds a magnitude: both signs
        passes, fails = passes + [-v for v in passes], fails + [-v for v in fails]
    return passes, fails


LIMITED = [r for r in spec.rows() if r.get("op") is not None]


@pytest.mark.parametrize("row", LIMITED, ids=[f"{r['kit'] or '-'}:{r['id']}" for r in LIMITED])
def test_gate_bites(row):
    passes, fails = edges(row)
    for v in passes:
        assert spec.check(row["id"], v, kit=row["kit"]) is True, (row["id"], row["kit"], row["op"], row["limit"], v)
    for v in fails:
        assert spec.check(row["id"], v, kit=row["kit"]) is False, (row["id"], row["kit"], row["op"], row["limit"], v)


def test_gate_cases_cover_every_op_and_kit():
    assert {r["op"] for r in LIMITED} == {"<=", ">=", "==", "<"}
    names = set(kits.names())
    assert names == {"sky130", "ihp-sg13g2"}
    cell = [r for r in spec.rows() if r["id"].startswith("cell_") and r.get("op") is not None]
    kd = {n: kits.load(n) for n in names}

    def runs_it(rid, k):
        """A cell row applies to the kits whose sign-off makes its figure: a DRC deck's row to the
        kits that run that deck, the R+C rows to the kits whose extresist runs, the rest to all."""
        so = kd[k]["signoff"]
        if rid.startswith("cell_drc_"):
            return rid[len("cell_drc_"):] in so["drc"]
        if rid.endswith("_rc"):
            return bool(so.get("rc"))
        return True

    for rid in {r["id"] for r in cell}:
        assert {r["kit"] for r in cell if r["id"] == rid} == {k for k in names if runs_it(rid, k)}, rid
    # count rows read a count: DRC 0 passes and 1 fails, LVS 1 passes and 0 fails
    assert spec.check("cell_drc_klayout", 0, kit="ihp-sg13g2") and not spec.check("cell_drc_klayout", 1, kit="ihp-sg13g2")
    assert spec.check("cell_lvs", 1, kit="sky130") and not spec.check("cell_lvs", 0, kit="sky130")
    assert all(isinstance(r["limit"], int) for r in LIMITED if spec.integer(r))


def test_check_by_kit_refuses_a_row_the_kit_lacks():
    with pytest.raises(KeyError):
        spec.check("cell_gain_error", 0.5, kit="nokit")
    with pytest.raises(KeyError):
        spec.check("no_such_row", 0.5)


def test_abs_rows_hold_the_magnitude(tmp_path):
    absrows = {r["id"] for r in spec.rows() if r.get("abs")}
    assert GAIN_ERROR_ROWS <= absrows
    for k in kits.names():
        for rid in ("cell_gain_error", "cell_gain_error_pex"):
            lim = next(r["limit"] for r in spec.rows() if r["id"] == rid and r["kit"] == k)
            assert spec.check(rid, lim, kit=k) and spec.check(rid, -lim, kit=k)
            assert not spec.check(rid, 1.01 * lim, kit=k) and not spec.check(rid, -1.01 * lim, kit=k)
    # the table keeps the sign: a negative gain error is stored and shown negative
    spec.record("sky130", "cell_gain_error", -0.42, runs=tmp_path)
    spec.record("ihp-sg13g2", "cell_gain_error", -1.37, runs=tmp_path)
    st = {(s["kit"], s["id"]): s for s in spec.status(tmp_path)}
    assert st[("sky130", "cell_gain_error")]["value"] == -0.42 and st[("sky130", "cell_gain_error")]["verdict"] == "met"
    assert st[("ihp-sg13g2", "cell_gain_error")]["verdict"] == "MISS"
    line = next(l for l in spec.report(tmp_path).splitlines() if l.startswith("sky130") and " cell_gain_error " in l)
    assert "-0.42" in line and "|v| <= 1" in line, line
    # abs on a lower bound is refused by the schema
    with pytest.raises(ValueError):
        spec.validate({"id": "x", "op": ">=", "limit": 60, "abs": True})


def test_worst_keeps_sign_and_takes_the_largest_magnitude():
    # largest magnitude negative: max of signed values, or abs(), gives the wrong answer
    neg = {"tt": {"g": 0.002}, "ff": {"g": -0.009}, "ss": {"g": 0.004}, "sf": {"g": -0.0005}}
    assert spec.worst(neg, "g") == (-0.009, "ff")
    # largest magnitude positive: min of signed values gives the wrong answer
    pos = {"tt": {"g": -0.001}, "ff": {"g": 0.009}, "ss": {"g": -0.004}}
    assert spec.worst(pos, "g") == (0.009, "ff")
    # a corner without the figure is never passed over: NaN there, which every limit fails (tests/test_worst.py)
    v, c = spec.worst({"tt": {"g": None}, "ss": {"g": -3e-3}}, "g")
    assert v != v and c == "tt"


def fill_met(runs):
    """Every gating row measured at a passing value (its limit, or just inside a strict one)."""
    for s in spec.unmet(runs):
        if s["unit"] == "caught":
            spec.record_fault(s["kit"], s["id"], True, {"stub": "met"}, runs=runs)
        else:
            spec.record(s["kit"], s["id"], edges(s)[0][0], runs=runs)
    assert spec.unmet(runs) == []


def test_fault_rows_carry_what_their_check_returned(tmp_path, capsys):
    fill_met(tmp_path)
    assert cli.main(["spec", "--strict", "--runs", str(tmp_path)]) == 0
    # a planted fault that LVS did not catch: 0 recorded, the returned figures beside it
    returned = {"lvs": {"match": True, "property_errors": False, "pins_ok": True}, "drc": 0,
                "gain_error_pct": 0.31}
    assert spec.record_fault("ihp-sg13g2", "cell_fault_open", False, returned, runs=tmp_path) is False
    s = next(x for x in spec.status(tmp_path) if x["kit"] == "ihp-sg13g2" and x["id"] == "cell_fault_open")
    assert s["value"] == 0 and s["verdict"] == "MISS" and s["detail"] == returned
    assert [(u["kit"], u["id"]) for u in spec.unmet(tmp_path)] == [("ihp-sg13g2", "cell_fault_open")]
    capsys.readouterr()
    assert cli.main(["spec", "--strict", "--runs", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert any("cell_fault_open" in l and l.rstrip().endswith("MISS") for l in out.splitlines()), out
    # caught: 1, and the row leaves the list
    spec.record_fault("ihp-sg13g2", "cell_fault_open", True, dict(returned, lvs={"match": False}), runs=tmp_path)
    assert spec.unmet(tmp_path) == []
    # a brief's fault row (kind fault) not caught enters the unmet list too
    spec.record_fault("sky130", "fault_net", False, {"lvs": {"match": True}}, runs=tmp_path)
    assert [(u["kit"], u["id"], u["verdict"]) for u in spec.unmet(tmp_path)] == [("sky130", "fault_net", "MISS")]


def test_record_fault_refuses_a_constant_or_an_empty_detail(tmp_path):
    with pytest.raises(TypeError):
        spec.record_fault("sky130", "cell_fault_short", 1, {"lvs": {"match": False}}, runs=tmp_path)
    with pytest.raises(ValueError):
        spec.record_fault("sky130", "cell_fault_short", True, {}, runs=tmp_path)
    with pytest.raises(ValueError):
        spec.record_fault("sky130", "cell_lvs", True, {"lvs": 1}, runs=tmp_path)       # not a fault row
    with pytest.raises(KeyError):
        spec.record_fault("nokit", "cell_fault_short", True, {"lvs": 1}, runs=tmp_path)
    assert spec.measured(tmp_path) == {}


def test_spine_miss_enters_unmet_stretch_never(tmp_path):
    fill_met(tmp_path)
    spec.record("sky130", "tdi_amp_gain", 20.0, runs=tmp_path)          # stretch: printed, gates nothing
    assert spec.unmet(tmp_path) == []
    spec.record("ihp-sg13g2", "cell_drc_klayout", 3, runs=tmp_path)     # spine: a measured miss gates
    assert [(u["kit"], u["id"]) for u in spec.unmet(tmp_path)] == [("ihp-sg13g2", "cell_drc_klayout")]
