"""The channel's noise beyond the input loops (issue 13): the two TDI amplifiers and the subtraction's, each
sampled in the loops it closes, and every switch's kT/C, by hand; one currency for every term.

Currency (the spec's noise_e): a term of rms sigma_V at V_out counts e = sigma_V C_TDI / (4 q) electrons
(dV_out/dQ_det = 4 / C_TDI with all four lit, C_S = C_F); a charge sigma_Q left on a TDI island is
sigma_V = sigma_Q / C_TDI, i.e. e = sigma_Q / (4 q).

The amplifiers (samples of one noise process v_n, the amplifier's input-referred noise). After az opens, the
TDI loop holds ina at V+ + y(t) (y: v_n through the loop) and the charges of ina and the island are kept, so
(with a = C_in / C_OS, C_in the pair's gate):
    V_TDI - V+ = NG (y(t) - e_az) + c (1 + a) sum_k (y(t_k) - e_az),  NG = (1 + a)(1 + C_p / C_TDI) + C_in / C_TDI
e_az the voltage C_OS stored when az opened (ina in unity feedback), t_k the four S2 openings (each leaves
C_b dV_isl on cell k's bottom plate, C_b = C_int + C_p, c = C_b / C_TDI, dV_isl = (1 + a) y). The signal stage
is read where the subtraction freezes sg (az3 opening), the replica at the output's read through the
subtraction's read loop (gain -C_S / C_F); the subtraction's own amplifier gives NG3 (y3(t_read) - e_az3),
NG3 = 1 + (C_S + C_in) / C_F. A term is then

    sigma^2 = integral_fmin^fmax |sum_i w_i n_i(f) exp(-j 2 pi f t_i)|^2 df

n_i(f) the complex noise amplitude of sample i's loop (its closed-loop output spectrum with its phase), w_i the
static gain that carries the frozen sample to V_out. Below every loop's bandwidth the n_i are one v_n and the sum
is the correlated double sampling of the offset storage, S_vn NG^2 |1 - exp(-j 2 pi f dt)|^2 = 4 sin^2(pi f dt)
for two samples dt apart: flicker and offset cancel; above 1/dt the cross terms average out and each sample
counts its own loop's bandwidth. The bench (benches/amp_noise.py) takes n_i from ngspice (.noise spectra with
the ac phase); the prediction here from the devices' noise (models/noise.device_noise, composed as
sizing/tdi.predict_noise does) through two-pole closed loops from the view's capacitors.

kT/C (by hand; kT C of the nodes that float when a switch opens: equipartition, the frozen charges' covariance
is kT times the capacitance matrix of those nodes, every other node an AC ground), each on its own stage:
- reset (MR, C_int's top plate out_k, bottom on vss through S1): kT C_int^2 / (C_int + C_o) as charge on
  C_int (C_o, out's parasitic, is dumped into V+ at the transfer); 4 cells x 2 stages: STAYS.
- S1 opening (bottom plate cb_k floats): kT (C_p + C_int C_o / (C_int + C_o)); 8: STAYS.
- S2 opening (MS2A/MS2B, end of a transfer: the cell's plate keeps C_b (V_isl - V+) + switch noise, which
  the island loses): kT C_b C_isl / (C_b + C_isl), C_isl = C_TDI + C_OS C_in / (C_OS + C_in) the island to
  AC ground above the loop's bandwidth (the switches' RC is faster); 8: STAYS.
- az opening (MAZ on ina, MIS on the island, MCR on C_TDI's plate): q_isl, q_ina with covariance
  kT [[C_TDI + C_OS + C_p, -C_OS], [-C_OS, C_OS + C_in]], V_out = -(q_isl + k q_ina) / C_TDI,
  k = 1 + (C_TDI + C_p) / C_OS; 2: STAYS (the offset storage cancels the amplifier's offset and flicker,
  not its own sample).
- MCO: closes when az opens and opens only at the next frame's az: no charge is frozen between: 0.
- az3 opening (MAZ3 on sg; MI1 and MFR still on, their noise in the same sample): kT (C_S + C_F + C_in) /
  C_F^2 at V_out; 1: STAYS. MI1 and MFR open after it on sa and sf, which MI2 and MFO drive again before the
  read: 0. MI2 and MFO are closed at the read: 0 (their thermal noise in the loop is sub-uV).
- the 920 fF setting's switches (MG, MGB, MGT, MGTB) are static: 0.
The replica removes what is correlated between the two stages (the switches' charge injection and clock
feed-through, shared references and supplies); the kT/C samples and the amplifiers' noise are independent in
the two stages and add in power: none of them is removed.
"""
import math

import numpy as np

from vamatch import VamatchError, spec
from vamatch.benches import channel as bench_channel

Q = spec.Q
K_B = spec.K
TEMP_C = 27.0                 # ngspice's default temperature (models/noise.py sets it in its decks)
FMIN, FMAX = 1.0, 1e9         # the row integrates from 1 Hz; the amplifiers' noise is gone well before 1 GHz
LIT = 1.2e-9                  # the row's lit input (the other is zero)
FINE_PER_DT = 24              # linear grid: this many points per 1 / t_span (the phase factors' period)
LOG_PPD = 200                 # log grid below the linear one


def kt():
    return K_B * (TEMP_C + 273.15)


def caps(chan):
    """The capacitors every term uses (F), from the channel view: C_TDI, C_OS, C_S (= C_F), the cell's MIM
    C_int and out's parasitic C_o, the bottom plate's C_p, the amplifier's input C_in, the load."""
    try:
        pr, tdi, cell = chan["predicted"], chan["tdi"], chan["cell"]["predicted"]
        out = dict(ctdi=pr["ctdi_f"], cos=pr["cos_f"], cs=pr["cs_f"], cint=cell["cint_drawn_f"],
                   co=cell["cout_parasitic_f"], cp=tdi["predicted"]["cp_est_f"], cin=tdi["predicted"]["cin_f"],
                   cload=tdi["inputs"]["cload"])
    except (KeyError, TypeError) as e:
        raise VamatchError(f"channel view lacks {e} (run `vamatch size channel`)") from None
    if any(not (v > 0) for v in out.values()):
        raise VamatchError(f"channel view: every capacitor must be positive: {out}")
    return out


def electrons(sigma_v, chan):
    """rms at V_out (V) -> electrons of the common currency."""
    return sigma_v * chan["predicted"]["ctdi_f"] / (4 * Q)


def times(chan):
    """The sampling instants (s) from the channel bench's timing (mid-edge): az opening, the four S2 openings,
    az3 opening (the signal stage's read: sg's charge), the output's read; and the intervals."""
    t, sub = bench_channel.timing(chan["tdi"])
    te, tg = t["tedge"], t["tgap"]
    out = dict(az=t["trt"] + te / 2, s2=[c["we"] - tg - te / 2 for c in t["cells"]],
               az3=sub["taz3"] + te / 2, read=sub["tread"])
    out["dt_tdi"] = out["az3"] - out["az"]          # the signal stage: az -> its read by C_S
    out["dt_rep"] = out["read"] - out["az"]         # the replica: az -> the output's read
    out["dt_sub"] = out["read"] - out["az3"]        # the subtraction: az3 -> the read
    return out


def shift(chan, iin):
    """V_TDI - V+ (and V_out - V_ro) at input iin on all four cells: 4 I tint C_int / (C_int_total C_TDI)."""
    if iin < 0:
        raise VamatchError(f"negative input current {iin:g} A")
    cell = chan["cell"]["predicted"]
    share = cell["cint_drawn_f"] / cell["cint_total_f"]
    return 4 * iin * chan["inputs"]["tint"] * share / chan["predicted"]["ctdi_f"]


# ---- kT/C ---------------------------------------------------------------------------------------------------

def ktc_terms(chan):
    """Every switch's kT/C as rms at V_out (V), by hand (module docstring). [{name, switches, n (independent
    copies), sigma_v (one copy), vrms (all n), e (electrons), kept (True: stays at the output), why}]."""
    c, k = caps(chan), kt()
    ctdi, cos, cs, cint, co, cp, cin = (c[x] for x in ("ctdi", "cos", "cs", "cint", "co", "cp", "cin"))
    cb = cint + cp
    cisl = ctdi + cos * cin / (cos + cin)
    kk = 1 + (ctdi + cp) / cos
    az_c = (ctdi + cos + cp) + kk ** 2 * (cos + cin) - 2 * kk * cos
    rows = [
        ("reset", "MR", 8, math.sqrt(k * cint ** 2 / (cint + co)) / ctdi,
         "kT C_int^2/(C_int + C_o) as charge on C_int, 4 cells x 2 stages"),
        ("s1", "MS1", 8, math.sqrt(k * (cp + cint * co / (cint + co))) / ctdi,
         "kT (C_p + C_int C_o/(C_int + C_o)) on the floating bottom plate, 8"),
        ("s2", "MS2A MS2B", 8, math.sqrt(k * cb * cisl / (cb + cisl)) / ctdi,
         "kT C_b C_isl/(C_b + C_isl) left on the cell's plate, lost by the island, 8"),
        ("az", "MAZ MIS MCR", 2, math.sqrt(k * az_c) / ctdi,
         "kT [C_isl + k^2 (C_OS + C_in) - 2 k C_OS] / C_TDI^2 (q_isl, q_ina frozen), 2 stages"),
        ("mco", "MCO", 2, 0.0, "never opens between az and the read: nothing frozen"),
        ("az3", "MAZ3 MI1 MFR", 1, math.sqrt(k * (2 * cs + cin)) / cs,
         "kT (C_S + C_F + C_in) / C_F^2: sg frozen at az3's opening"),
        ("sub_other", "MI1 MFR MI2 MFO", 1, 0.0, "sa, sf driven again before the read; MI2, MFO closed at it"),
        ("g2_static", "MG MGB MGT MGTB", 2, 0.0, "static: never switch"),
    ]
    out = []
    for name, sw, n, s, why in rows:
        v = s * math.sqrt(n)
        out.append(dict(name=f"ktc_{name}", switches=sw, n=n, sigma_v=s, vrms=v, e=electrons(v, chan),
                        kept=s > 0, why=why, band="sampled (kT/C)"))
    return out


# ---- the amplifiers' sampled noise ------------------------------------------------------------------------------

def fine_grid(fmin, fmax, span):
    """A grid fit for |sum w n exp(-j 2 pi f t)|^2: log-spaced up to 1/(10 span), then linear at 1/(24 span)."""
    if not (0 < fmin < fmax):
        raise VamatchError(f"noise band needs 0 < fmin < fmax (got {fmin:g}, {fmax:g})")
    flin = max(fmin, 0.1 / span)
    lo = np.logspace(math.log10(fmin), math.log10(flin), max(2, int(LOG_PPD * math.log10(flin / fmin)) + 1))
    hi = np.arange(flin, fmax, 1 / (FINE_PER_DT * span))
    return np.unique(np.concatenate([lo, hi, [fmax]]))


def _interp(f, x, y):
    """y(x) at f, log-log (magnitudes)."""
    return np.exp(np.interp(np.log(f), np.log(x), np.log(np.maximum(y, 1e-300))))


def compose(f, samples, fmin=FMIN, fmax=FMAX):
    """sigma^2 (V^2) of sum_i w_i n_i(f) exp(-j 2 pi f t_i) over fmin..fmax. samples: [(mag [V/rtHz on f],
    phase [rad on f], w, t [s])]; mag and phase are interpolated (log-log, phase on log f) onto a grid fine
    enough for the phase factors. Also the same integral without the cross terms (the samples taken as
    independent: what the circuit would give without correlated double sampling of the low frequencies)."""
    f = np.asarray(f, float)
    if not (f[0] * (1 - 1e-9) <= fmin < fmax <= f[-1] * (1 + 1e-9)):
        raise VamatchError(f"noise band {fmin:g} .. {fmax:g} Hz outside the sweep {f[0]:g} .. {f[-1]:g} Hz")
    ts = [s[3] for s in samples]
    span = max(max(ts) - min(ts), 1e-9)
    g = fine_grid(fmin, fmax, span)
    tot = np.zeros(len(g), complex)
    own = np.zeros(len(g))
    for mag, ph, w, t in samples:
        m = _interp(g, f, np.asarray(mag, float))
        p = np.interp(np.log(g), np.log(f), np.unwrap(np.asarray(ph, float)))
        a = w * m * np.exp(1j * (p - 2 * np.pi * g * t))
        tot += a
        own += np.abs(a) ** 2
    return float(np.trapezoid(np.abs(tot) ** 2, g)), float(np.trapezoid(own, g))


def cds_white(s, dt, fmax):
    """The hand formula: a white density s (V^2/Hz) through |1 - exp(-j 2 pi f dt)|^2 = 4 sin^2(pi f dt)
    from 0 to fmax: 2 s (fmax - sin(2 pi fmax dt) / (2 pi dt))."""
    return 2 * s * (fmax - math.sin(2 * math.pi * fmax * dt) / (2 * math.pi * dt))


def samples(loops, chan, times_, stage):
    """The samples of one term from its loops' complex noise amplitudes. loops: {name: (mag, phase, g0)} on one
    grid, g0 the loop's real low-frequency gain (from vin to its output): 'a' az (ina), 't' a transfer (isl),
    'h' the hold (out), 'z' az3, 'r' the read, 'g' the subtraction's gain from V_replica (mag, phase, g0:
    mag 0 noise, the gain itself). stage: 'signal', 'replica' or 'sub'."""
    c = caps(chan)
    cr = (c["cint"] + c["cp"]) / c["ctdi"]
    if stage == "sub":
        (mr, pr, gr), (mz, pz, _) = loops["r"], loops["z"]
        return [(mr, pr, 1.0, times_["read"]), (mz, pz, -gr, times_["az3"])]
    (mh, ph, gh), (mt, pt, gt), (ma, pa, _) = loops["h"], loops["t"], loops["a"]
    w_az = -(gh + 4 * cr * gt)
    if stage == "signal":
        # V_out = (C_S / C_F) V_TDI(t_az3); C_S = C_F
        return ([(mh, ph, 1.0, times_["az3"])] + [(mt, pt, cr, tk) for tk in times_["s2"]]
                + [(ma, pa, w_az, times_["az"])])
    if stage == "replica":
        mg, pg, gg = loops["g"]
        return ([(mh * mg, ph + pg, 1.0, times_["read"])] + [(mt, pt, cr * gg, tk) for tk in times_["s2"]]
                + [(ma, pa, w_az * gg, times_["az"])])
    raise VamatchError(f"unknown stage '{stage}' (signal, replica or sub)")


def amp_terms(f, loops_by_iin, chan, fmin=FMIN, fmax=FMAX):
    """{iin: [term dicts]} of the three amplifiers: tdi_signal, tdi_replica (the replica's loops are the zero
    case's: its inputs are open), sub. Each: vrms, e, vrms_nocds (no cross terms), band, dt."""
    tm = times(chan)
    zero = loops_by_iin[min(loops_by_iin)]
    out = {}
    for iin, lp in loops_by_iin.items():
        rows = []
        for name, stage, src, dt in (("amp_tdi_signal", "signal", lp, tm["dt_tdi"]),
                                     ("amp_tdi_replica", "replica", dict(zero, g=lp["g"]), tm["dt_rep"]),
                                     ("amp_sub", "sub", lp, tm["dt_sub"])):
            v2, v2own = compose(f, samples(src, chan, tm, stage), fmin, fmax)
            rows.append(dict(name=name, vrms=math.sqrt(v2), e=electrons(math.sqrt(v2), chan),
                             vrms_nocds=math.sqrt(v2own), e_nocds=electrons(math.sqrt(v2own), chan),
                             band=[fmin, fmax], dt=dt, kept=True, n=1))
        out[iin] = rows
    return out


def total(terms):
    """sqrt(sum e^2) over the terms."""
    return math.sqrt(sum(t["e"] ** 2 for t in terms))


# ---- the prediction -----------------------------------------------------------------------------------------

def hand_loops(chan, amp, f):
    """The loops' complex gains from vin (in series with the non-inverting pin) by hand: two-pole closed loops
    G0 / (1 + s/(beta w_u) + s^2/(beta w_u w_2)) with w_u = gm1 / C_c (amp['gm1']), w_2 = gm6 / (C_L + C_1) of
    each loop's load (C_1, the second stage's input, from the view's p2), beta and G0 from the capacitors.
    {name: complex array}: a (ina), t (isl), h (out), z, r (out), g (out from V_replica)."""
    c = caps(chan)
    tp = chan["tdi"]["predicted"]
    ctdi, cos, cs, cint, cp, cin, cl = (c[x] for x in ("ctdi", "cos", "cs", "cint", "cp", "cin", "cload"))
    c1 = max(tp["gm6_s"] / (2 * math.pi * tp["p2_hz"]) - tp["cload_total_f"], 0.0)
    wu = amp["gm1"] / tp["cc_f"]
    s = 2j * math.pi * np.asarray(f, float)

    def h(beta, cload):
        w2 = amp["gm6"] / (cload + c1)
        return 1 / (1 + s / (beta * wu) + s ** 2 / (beta * wu * w2))

    ser = cos * cin / (cos + cin)
    out = {"a": h(1.0, cos + cs + cin)}
    for name, ci in (("t", cint + cp), ("h", cp)):
        cisl = ctdi + ci + ser
        beta = ctdi / cisl * cos / (cos + cin)
        load = cs + ctdi * (cisl - ctdi) / cisl
        gain = (1 + cin / cos) if name == "t" else 1 / beta
        out[name] = gain * h(beta, load)
    out["z"] = h(1.0, cl + 2 * cs + cin)
    beta = cs / (2 * cs + cin)
    hr = h(beta, cl + cs * (cs + cin) / (2 * cs + cin))
    out["r"] = hr / beta
    out["g"] = -hr              # C_S / C_F = 1
    return out


def amp_density(kit, chan, corner="tt", fmin=FMIN, fmax=FMAX, ppd=20, run_dir=None):
    """The amplifier's input-referred density (V^2/Hz on f) from its devices' measured noise, composed as
    sizing/tdi.predict_noise does (pair, mirror, second stage and nulling element through the first stage's
    gain gm1 / (2 pi f C_c)); and gm1, gm6 measured there. One ngspice process (models/noise.device_noise)."""
    from vamatch.models import noise
    from vamatch.sizing import tdi
    params = dict(chan["tdi"])
    pts = tdi.noise_points(kit, params)
    names = list(pts)
    res = dict(zip(names, noise.device_noise(kit, [pts[n] for n in names], corner=corner, run_dir=run_dir,
                                             fmin=fmin, fmax=fmax, ppd=ppd)))
    f = res["MP1"]["f"]
    gm1, gm6 = res["MP1"]["gm"], res["MN6"]["gm"]
    k2 = (2 * math.pi * f * params["predicted"]["cc_f"] / gm1) ** 2
    parts = {"pair": 2 * res["MP1"]["svg"], "mirror": 2 * res["MN3"]["sid"] / gm1 ** 2,
             "second": (res["MN6"]["sid"] + res["MP7"]["sid"]) / gm6 ** 2 * k2,
             "nulling": 4 * kt() * params["predicted"]["rz_ohm"] * k2}
    return dict(f=f, s=sum(parts.values()), parts=parts, gm1=gm1, gm6=gm6)


def predict(kit, chan, corner="tt", fmin=FMIN, fmax=FMAX, iins=(0.0, LIT), run_dir=None, amp=None):
    """Every term of the channel's noise beyond the input loops, predicted: {iin: {terms: [{name, e, vrms,
    band, ...}], total_e}} at each input (the amplifiers' operating points move by tens of mV between them:
    the hand figures do not follow, so both inputs give the same), plus times (the sampling instants and dt)
    and the amplifier's density. fmin: 1 Hz for the row, 1/T for a transient of span T. amp: a density as
    amp_density returns it (one ngspice run) to reuse."""
    for i in iins:
        shift(chan, i)
    amp = amp or amp_density(kit, chan, corner, fmin=min(fmin, FMIN), fmax=fmax, run_dir=run_dir)
    f = amp["f"]
    gains = hand_loops(chan, amp, f)
    sv = np.sqrt(amp["s"])
    loops = {k: (sv * np.abs(g), np.angle(g), float(np.real(g[0]))) for k, g in gains.items()}
    loops["g"] = (np.abs(gains["g"]), np.angle(gains["g"]), float(np.real(gains["g"][0])))
    amps = amp_terms(f, {i: loops for i in iins}, chan, fmin, fmax)
    ktc = ktc_terms(chan)
    out = {"times": times(chan), "amp": amp, "corner": corner}
    for i in iins:
        terms = amps[i] + ktc
        out[i] = {"terms": terms, "total_e": total(terms)}
    return out
