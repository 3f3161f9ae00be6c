"""The TDI amplifier's benches: open loop with the stage's load (gain, unity-gain frequency, phase
margin of the transfer and the reset loop, supply current) and .noise in the transfer loop."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from vamatch import VamatchError, kits, templates
from vamatch.benches import ngspice
from vamatch.benches.cell import workers

AC_RAW = "ac.raw"
NOISE_RAW = "noise.raw"
FMIN, FMAX, PPD = 10.0, 1e9, 40      # PPD: also the noise band's grid (sizing.tdi.NOISE_PPD)


def loads(params):
    """The loop's capacitors as the sizing has them (F): C_TDI and C_int by the kit's MIM model,
    C_p the bottom-plate estimate, the load and the input pair's gate."""
    i, pr = params["inputs"], params["predicted"]
    return dict(ctdi=pr["ctdi_f"], cint=i["cint"], cp=pr["cp_est_f"], cload=i["cload"], cin=pr["cin_f"])


def ac_deck(kit, params, netlist, corner, kind="schematic"):
    i = params["inputs"]
    return templates.render("bench_tdi_amp.sp.j2", corner=corner, netlist_kind=kind,
                            models=ngspice.models(kit, corner), netlist=str(netlist), vdd=kit["vdd"],
                            iref=params["predicted"]["iref_a"], vref=i["vref"], ppd=PPD, fmin=FMIN, fmax=FMAX,
                            raw=AC_RAW, **loads(params))


def noise_deck(kit, params, netlist, corner, kind="schematic"):
    i, pr = params["inputs"], params["predicted"]
    f1, f2 = pr["noise_band_hz"]
    return templates.render("bench_tdi_amp_noise.sp.j2", corner=corner, netlist_kind=kind,
                            models=ngspice.models(kit, corner), netlist=str(netlist), vdd=kit["vdd"],
                            iref=pr["iref_a"], vref=i["vref"], ppd=PPD, f1=f1, f2=f2, raw=NOISE_RAW,
                            **loads(params))


def loop_from_raw(raw):
    """Gain, crossovers and phase margins read from the ac raw with spicelib (the meas lines' check)."""
    from spicelib import RawRead
    r = RawRead(str(raw))
    f = np.real(r.get_trace("frequency").get_wave())

    def w(n):
        return r.get_trace(n).get_wave()

    out = {"a0_db": float(20 * np.log10(np.abs(w("v(out_t)")[0])))}
    a = -w("v(out_t)")
    out["ugb_hz"] = crossing(f, a)[0]
    for cfg in ("t", "r"):
        fc, pm = crossing(f, -w(f"v(isl_{cfg})"))
        out[f"fc_{cfg}_hz"], out[f"pm_{cfg}_deg"] = fc, pm
    return out


def crossing(f, h):
    """(frequency where |h| falls through 1, 180 + phase of h there), log-interpolated."""
    mag = 20 * np.log10(np.abs(h))
    ph = np.unwrap(np.angle(h)) * 180 / np.pi
    below = np.where(mag < 0)[0]
    if not len(below) or below[0] == 0:
        return float("nan"), float("nan")
    i = below[0]
    x = (0 - mag[i - 1]) / (mag[i] - mag[i - 1])
    fc = float(np.exp(np.log(f[i - 1]) + x * (np.log(f[i]) - np.log(f[i - 1]))))
    return fc, float(180 + ph[i - 1] + x * (ph[i] - ph[i - 1]))


def noise_from_raw(raw):
    """(f, inoise density V/rtHz) from the noise raw, and its integral over the sweep (V2)."""
    from spicelib import RawRead
    r = RawRead(str(raw))
    f = np.real(r.get_trace("frequency").get_wave())
    s = np.abs(r.get_trace("inoise_spectrum").get_wave())
    return f, s, float(np.trapezoid(s ** 2, f))


def run(kit, params, netlist, corners, run_root, kind="schematic", noise_corners=("tt",)):
    """AC at every corner, noise at `noise_corners`; one ngspice process a deck, in parallel."""
    for c in corners:
        kits.corner(kit, c)
    netlist = Path(netlist).resolve()
    if not netlist.exists():
        raise VamatchError(f"netlist not found: {netlist}")
    jobs = [(c, "ac") for c in corners] + [(c, "noise") for c in corners if c in noise_corners]

    def one(job):
        c, what = job
        d = Path(run_root) / f"amp_{what}_{kind}_{c}"
        deck = (ac_deck if what == "ac" else noise_deck)(kit, params, netlist, c, kind)
        out = ngspice.run(kit, deck, d, what, corner=c)
        res = ngspice.results(out)
        if not res or any(np.isnan(v) for v in res.values()):
            raise VamatchError(f"amplifier {what} bench at {c} gave no readings; run folder kept: {d}")
        return job, res | {"corner_probe": ngspice.probed(out)}, d

    with ThreadPoolExecutor(workers(len(jobs))) as ex:
        done = list(ex.map(one, jobs))
    figs = {c: {} for c in corners}
    for (c, what), res, d in done:
        if what == "ac":
            figs[c].update({
                "gain_db": res["a0"], "ugb_hz": res["ugb"],
                "fc_transfer_hz": res["fct"], "fc_reset_hz": res["fcr"],
                "pm_transfer_deg": res["pmt"], "pm_reset_deg": res["pmr"],
                "pm_deg": min(res["pmt"], res["pmr"]),
                "supply_a": abs(res["isup"]), "vout_op_v": res["vout"], "offset_v": res["vos"],
                "raw_ac": str(d / AC_RAW), "corner_probe": res["corner_probe"]})
        else:
            # ngspice 45 prints the integrated totals as rms values (V), not V^2
            figs[c].update({"noise_in_vrms": res["inoise_total"], "noise_out_vrms": res["onoise_total"],
                            "noise_band_hz": params["predicted"]["noise_band_hz"], "raw_noise": str(d / NOISE_RAW)})
    return figs
