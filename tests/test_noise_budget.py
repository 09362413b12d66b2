"""Known-answer tests for model/noise_budget.py.

Every expected value comes from a closed form worked out in a comment, never
from running the code under test.
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import noise_budget as nb  # noqa: E402

PS = 1e-12
T_REF = 8e-9
F0 = 4e9
K_B = 1.380649e-23


# ---------------------------------------------------------------- spectra

def test_integrate_flat():
    # flat 2e-20 over 10 kHz .. 62.5 MHz: 2e-20 x (62.5e6 - 1e4)
    f = np.geomspace(1e3, 1e8, 57)
    got = nb.integrate_psd(f, np.full(f.size, 2e-20), 1e4, 62.5e6)
    assert got == pytest.approx(2e-20 * (62.5e6 - 1e4), rel=1e-9)


def test_integrate_inverse_square():
    # A / f^2 from f1 to f2: A (1/f1 - 1/f2)
    f = np.geomspace(1e3, 1e8, 23)
    a = 3e-8
    got = nb.integrate_psd(f, a / f ** 2, 1e4, 62.5e6)
    assert got == pytest.approx(a * (1 / 1e4 - 1 / 62.5e6), rel=1e-9)


def test_integrate_inverse_f():
    # A / f: A ln(f2 / f1), the n = -1 branch
    f = np.geomspace(1e3, 1e8, 11)
    got = nb.integrate_psd(f, 5.0 / f, 2e4, 2e7)
    assert got == pytest.approx(5.0 * math.log(1e3), rel=1e-9)


@pytest.mark.parametrize("f, s, lo, hi", [
    ([1e3, 1e6], [1.0, 1.0], 1e2, 1e5),          # table does not cover the band
    ([1e3, 1e6], [1.0, 1.0], 1e5, 1e7),
    ([1e3, 1e6], [1.0, -1.0], 1e3, 1e6),         # negative density
    ([1e3, 1e6], [1.0, float("nan")], 1e3, 1e6),
    ([1e6, 1e3], [1.0, 1.0], 1e3, 1e6),          # decreasing
    ([1e3, 1e6, 1e7], [1.0, 1.0], 1e3, 1e6),     # lengths differ
    ([1e3, 1e6], [1.0, 1.0], 1e5, 1e4),          # empty band
    (None, [1.0, 1.0], 1e3, 1e6),
])
def test_integrate_rejects(f, s, lo, hi):
    with pytest.raises(ValueError):
        nb.integrate_psd(f, s, lo, hi)


def test_rms_jitter_flat():
    # L = L0 flat: sigma = sqrt(2 L0 (f2 - f1)) / (2 pi f0)
    f = np.geomspace(1e3, 1e8, 9)
    l0 = 1e-13
    want = math.sqrt(2 * l0 * (62.5e6 - 1e4)) / (2 * math.pi * F0)
    assert nb.rms_jitter(f, np.full(f.size, l0), F0) == pytest.approx(want, rel=1e-9)


def test_timing_round_trip():
    assert nb.ssb_from_timing(nb.timing_psd(3e-12, F0), F0) == pytest.approx(3e-12)
    # S_t = 2 L / (2 pi f0)^2
    assert nb.timing_psd(1e-12, F0) == pytest.approx(2e-12 / (2 * math.pi * F0) ** 2)


# ---------------------------------------------------------------- DCO

def test_hajimiri_hand_value():
    # Gamma_rms 0.5, S 1e-22 A^2/Hz, q_max 1 pC, 1 MHz:
    # 0.25e-22 / (2 x 1e-24 x (2 pi 1e6)^2) = 3.1663e-13, -125.0 dBc/Hz
    got = nb.hajimiri_l(0.25 * 1e-22, 1e-12, 1e6)
    assert got == pytest.approx(3.1663e-13, rel=1e-4)
    assert float(nb.dbc(got)) == pytest.approx(-124.99, abs=0.01)
    # 1/f^2: ten times the offset, 20 dB down
    assert float(nb.dbc(nb.hajimiri_l(0.25e-22, 1e-12, 1e7))) == pytest.approx(-144.99, abs=0.01)


@pytest.mark.parametrize("args", [(0.0, 1e-12, 1e6), (1e-22, -1e-12, 1e6),
                                  (1e-22, 1e-12, -1e6), ("x", 1e-12, 1e6)])
def test_hajimiri_rejects(args):
    with pytest.raises(ValueError):
        nb.hajimiri_l(*args)


def test_flicker_corner():
    # W (1 + fc/f), W 1e-22, fc 1 MHz: 1.1e-21 at 100 kHz, 1.1e-22 at 10 MHz
    fc, w = nb.flicker_corner(1.1e-21, 1.1e-22, 1e5, 1e7)
    assert fc == pytest.approx(1e6, rel=1e-9)
    assert w == pytest.approx(1e-22, rel=1e-9)


@pytest.mark.parametrize("low, mid", [(1e-23, 1e-22), (1e-21, 0.0), (float("nan"), 1e-22)])
def test_flicker_corner_rejects(low, mid):
    with pytest.raises(ValueError):
        nb.flicker_corner(low, mid, 1e5, 1e7)


def test_tank_loss():
    # L 1 nH, R 2.513 ohm at 4 GHz: Q = 25.133 / 2.513 = 10.001, R_p = R (1 + Q^2)
    # = 253.9 ohm; 4 k T / R_p at 300.15 K = 6.529e-23 A^2/Hz
    got = nb.tank_loss_density(1e-9, 2.513, 4e9, 27.0)
    q = 2 * math.pi * 4e9 * 1e-9 / 2.513
    assert got == pytest.approx(4 * K_B * 300.15 / (2.513 * (1 + q * q)), rel=1e-12)
    assert got == pytest.approx(6.53e-23, rel=2e-3)


COIL = """* a coil
.subckt coil tp tn
Lp tp m1 0.5n
Rs m1 m2 2.513
Ln m2 tn 0.5n
Cst tp 0 20f
.ends coil
"""


def test_coil_values():
    ind, res = nb.coil_values("* other\n.subckt x a b\nR1 a b 5\n.ends\n" + COIL)
    assert ind == pytest.approx(1e-9)
    assert res == pytest.approx(2.513)


TAPPED = """.subckt coil tp tn ct
Lp tp m1 0.3125n
Rp m1 ct 1.2565
Rn ct m2 1.2565
Ln m2 tn 0.3125n
Kh Lp Ln 0.6
.ends coil
"""


def test_coil_values_coupled_halves():
    # 2 L (1 + k) with L 0.3125 nH and k 0.6
    ind, res = nb.coil_values(TAPPED)
    assert ind == pytest.approx(1e-9)
    assert res == pytest.approx(2.513)


@pytest.mark.parametrize("text", [TAPPED.replace("Kh Lp Ln 0.6", "Kh Lp Lx 0.6"),
                                  TAPPED.replace("Kh Lp Ln 0.6", "Kh Lp Ln 1.2"),
                                  TAPPED.replace("Kh Lp Ln 0.6", "Kh Lp Ln")])
def test_coil_values_rejects_coupling(text):
    with pytest.raises(ValueError):
        nb.coil_values(text)


@pytest.mark.parametrize("text", ["", ".subckt other a b\nL1 a b 1n\n.ends\n",
                                  COIL.replace("0.5n", "half"),
                                  COIL.replace("2.513", "2.513ohm"),
                                  COIL.replace("Rs m1 m2 2.513\n", "")])
def test_coil_values_rejects(text):
    with pytest.raises(ValueError):
        nb.coil_values(text)


def test_kick_plan():
    plan = nb.kick_plan(10e-9, 250e-12, phases=20, linearity=5, q=6e-15, cycles=10)
    assert len(plan) == 25
    q = np.array([p[1] for p in plan])
    assert np.sum(q == 6e-15) == 20 and np.sum(q == 12e-15) == 5
    # each 2q kick follows its q kick at the same phase in the cycle
    t = np.array([p[0] for p in plan])
    frac = ((t - 10e-9) / 250e-12) % 1.0
    for i in np.nonzero(q == 12e-15)[0]:
        d = (frac[i] - frac[i - 1] + 0.5) % 1.0 - 0.5
        assert abs(d) < 1e-9
    # phases step by 1/20 of a cycle over the q kicks
    fq = np.sort(frac[q == 6e-15])
    assert np.allclose(np.diff(fq), 0.05, atol=1e-9)
    assert np.all(np.diff(t) >= 10 * 250e-12 - 1e-15)
    with pytest.raises(ValueError):
        nb.kick_plan(10e-9, 250e-12, phases=21, linearity=5)


def test_stim_text():
    text = nb.stim_text(5, 3, 1, 1.2, [(1e-9, 6e-15)], width=4e-12)
    assert "Vb0 b0 0 1.2" in text and "Vb1 b1 0 0" in text and "Vb2 b2 0 1.2" in text
    assert "Vf2 f2 0 1.2" in text and "Vf3 f3 0 0" in text
    assert "Vpr pr 0 1.2" in text
    # a triangle of 4 ps carrying 6 fC peaks at 2 q / w = 3 mA
    assert "1.000000e-09 0.003" in text
    assert "Ikick" not in nb.stim_text(5, 3, 0, 1.2, [])


def oscillator(f0, q_max, kicks, dt=2e-12, drift=0.0, tau=5e-9, t_end=None):
    """An ideal LC oscillator vd = sin(phi): a charge q at phase x advances
    the phase by (q / q_max) cos x (Gamma = cos x, phase 0 at vd's rising
    zero crossing). drift adds a settling frequency offset drift e^(-t/tau)."""
    t_end = t_end or kicks[-1][0] + 12 / f0
    t = np.arange(0, t_end, dt)
    w = 2 * math.pi * f0
    phi = w * t + 2 * math.pi * drift * tau * (1 - np.exp(-t / tau))
    for tk, q in kicks:
        x = np.interp(tk, t, phi) % (2 * math.pi)
        phi = phi + (t > tk) * (q / q_max) * math.cos(x)
    return t, np.sin(phi)


def test_fit_kicks_ideal_lc():
    # Gamma = cos x: Gamma_rms = 1/sqrt(2), Gamma_dc = 0, Gamma(0) = +1,
    # and the 2q kicks exactly linear
    f0, q_max = 4e9, 1.5e-12
    kicks = nb.kick_plan(5e-9, 1 / f0, phases=20, linearity=5, q=6e-15, cycles=10)
    t, vd = oscillator(f0, q_max, kicks, drift=1e6)
    fit = nb.fit_kicks(t, vd, kicks)
    assert fit["period"] == pytest.approx(1 / f0, rel=1e-4)
    g = nb.isf(fit, q_max)
    assert g["gamma_rms"] == pytest.approx(1 / math.sqrt(2), rel=0.02)
    assert abs(g["gamma_dc"]) < 0.02
    assert g["linearity"] < 0.02
    assert float(nb.fourier_eval(g["coef"], [0.0])[0]) == pytest.approx(1.0, abs=0.03)
    assert float(nb.fourier_eval(g["coef"], [math.pi])[0]) == pytest.approx(-1.0, abs=0.03)


def test_fit_kicks_rejects():
    f0 = 4e9
    kicks = nb.kick_plan(5e-9, 1 / f0, phases=20, linearity=5, q=6e-15, cycles=10)
    t, vd = oscillator(f0, 1.5e-12, kicks)
    with pytest.raises(ValueError):          # kicks too close for the settling
        nb.fit_kicks(t, vd, kicks, settle_cycles=12)
    with pytest.raises(ValueError):          # a flat line has no crossings
        nb.fit_kicks(t, np.full(t.size, 0.3), kicks)
    gap = vd.copy()
    gap[(t > 9e-9) & (t < 9.3e-9)] = 0.5     # a missing cycle
    with pytest.raises(ValueError):
        nb.fit_kicks(t, gap, kicks)
    bad = vd.copy()
    bad[100] = float("nan")
    with pytest.raises(ValueError):
        nb.fit_kicks(t, bad, kicks)
    with pytest.raises(ValueError):
        nb.fit_kicks(t, vd, kicks[:1])


def test_isf_nonlinear_kicks_flagged():
    # the 2q kicks shift the phase 1.5 times the q kicks, not twice: the
    # linearity check sees a quarter of the peak
    f0, q_max = 4e9, 1.5e-12
    kicks = nb.kick_plan(5e-9, 1 / f0, phases=20, linearity=5, q=6e-15, cycles=10)
    soft = [(tk, q if q < 1e-14 else 0.75 * q) for tk, q in kicks]
    t, vd = oscillator(f0, q_max, soft)
    g = nb.isf(nb.fit_kicks(t, vd, kicks), q_max)
    assert g["linearity"] == pytest.approx(0.25, abs=0.03)


def test_cycle_average():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    # Gamma = cos x, S constant: <Gamma^2 S> = S / 2
    assert nb.cycle_average([0, 1, 0], phases, np.full(16, 4e-22)) == pytest.approx(2e-22, rel=1e-6)
    # Gamma = 1: the mean of S, S = 1 + cos x (linear between points)
    s = 1 + np.cos(phases)
    assert nb.cycle_average([1, 0, 0], phases, s) == pytest.approx(1.0, rel=1e-3)


def test_bias_points():
    f0 = 4e9
    t = np.arange(0, 5e-9, 1e-12)
    vd = 0.8 * np.sin(2 * math.pi * f0 * t)
    ph, vp, vn = nb.bias_points(t, 0.7 + vd / 2, 0.7 - vd / 2, 4e-9, 1 / f0, n=4)
    # phase 0, pi/2, pi, 3 pi/2: vd = 0, 0.8, 0, -0.8
    assert np.allclose(vp - vn, [0, 0.8, 0, -0.8], atol=2e-3)
    assert np.allclose(ph, [0, math.pi / 2, math.pi, 1.5 * math.pi])
    with pytest.raises(ValueError):
        nb.bias_points(t, 0.7 + vd / 2, 0.7 - vd / 2, 0.1e-9, 1 / f0)


def noise_figures(n, dev=1.2e-11, coil=8e-12):
    figs = {"points": float(n)}
    for j in range(n):
        figs["nz_f0_all_%d" % j] = math.hypot(dev, coil)
        figs["nz_f0_coil_%d" % j] = coil
        figs["nz_lo_dev_%d" % j] = 1e-10
        figs["nz_mid_dev_%d" % j] = 2e-11
    return figs


def test_tank_noise():
    out = nb.tank_noise(noise_figures(4), 4)
    assert np.allclose(out["dev_f0"], 1.44e-22)
    assert np.allclose(out["coil_f0"], 6.4e-23)
    assert np.allclose(out["dev_low"], 1e-20)


@pytest.mark.parametrize("change", ["missing", "points", "below", "garbled"])
def test_tank_noise_rejects(change):
    figs = noise_figures(4)
    if change == "missing":
        del figs["nz_mid_dev_2"]
    elif change == "points":
        figs["points"] = 3.0
    elif change == "below":
        figs["nz_f0_all_1"] = 1e-12
    else:
        figs["nz_lo_dev_0"] = float("nan")
    with pytest.raises(ValueError):
        nb.tank_noise(figs, 4)


def test_points_text():
    text = nb.points_text([0.7, 1.1], [0.7, -0.002])
    assert text.splitlines() == [".control", "compose vtp_pts values (0.700000) (1.100000)",
                                 "compose vtn_pts values (0.700000) (-0.002000)", ".endc"]


# ---------------------------------------------------------------- detector

def test_detector_white():
    # white S: sigma_v = sqrt(S / (4 tau)); 8e-16 V^2/Hz, 50 ps: 2.0 mV;
    # over 30 mV/ps: 66.7 fs
    f = np.geomspace(1e3, 1e16, 521)
    got = nb.detector_jitter(f, np.full(f.size, 8e-16), 50e-12, 30e-3 / PS)
    assert got == pytest.approx(math.sqrt(8e-16 / (4 * 50e-12)) / (30e-3 / PS), rel=5e-3)
    assert got == pytest.approx(66.7e-15, rel=5e-3)


def test_detector_rejects():
    f = np.geomspace(1e3, 1e12, 10)
    with pytest.raises(ValueError):
        nb.detector_jitter(f, np.full(f.size, 1e-16), 0.0, 1e10)
    with pytest.raises(ValueError):
        nb.detector_jitter(f, np.full(f.size - 1, 1e-16), 50e-12, 1e10)


# ---------------------------------------------------------------- loop

def test_bb_gain():
    # sqrt(2/pi) / 0.1 ps = 7.979e12 per second
    assert nb.bb_gain(0.1 * PS) == pytest.approx(7.9788e12, rel=1e-4)
    # the slope of E[sign(x + d)] = erf(d / (sigma sqrt 2)) at d = 0
    sigma, d = 0.2 * PS, 1e-18
    assert nb.bb_gain(sigma) == pytest.approx(math.erf(d / (sigma * math.sqrt(2))) / d, rel=1e-6)
    with pytest.raises(ValueError):
        nb.bb_gain(0.0)


def test_limit_cycle_sigma():
    # P 0.3 MHz: triangle 0.3e6 / 8e9 x 8 ns = 0.3 ps p-p, seen at +-0.15 ps
    assert nb.limit_cycle_sigma(0.3e6, F0, T_REF) == pytest.approx(0.15 * PS, rel=1e-12)


def test_proportional_loop():
    # prop alone, no latency: G = b / (z - 1), b = K T P / (2 f0); the pole is
    # 1 - b and white reference noise reaches the output with the noise gain
    # b / (2 - b) (a first-order loop's sum of h_n^2)
    p = 0.3e6
    k = 0.5 / (T_REF / F0 * p / 2)          # b = 0.5
    poles = nb.loop_poles(k, p, 0.0, F0, T_REF, kp=0, latency=0.0)
    assert np.min(np.abs(poles - 0.5)) < 1e-9
    f = np.geomspace(1.0, 62.5e6, 3000)
    g = nb.open_loop(f, k, p, 0.0, F0, T_REF, kp=0, latency=0.0)
    lp = np.abs(g / (1 + g)) ** 2
    sigma = 0.1 * PS
    var = nb.integrate_psd(f, lp * nb.white_timing_psd(sigma, f), f[0], f[-1])
    assert var == pytest.approx(sigma ** 2 * 0.5 / 1.5, rel=0.01)


def test_solve_loop():
    # a quiet DCO: the operating point is the limit cycle and reference noise
    f = np.geomspace(1e3, 62.5e6, 400)
    s_dco = nb.timing_psd(nb.hajimiri_l(1e-22, 1.5e-12, f), F0)
    r = nb.solve_loop(f, s_dco, 60e-15, 40e-15, 0.3e6, 0.3e6)
    assert r["sigma_in"] >= r["sigma_lc"]
    assert r["k_bb"] == pytest.approx(math.sqrt(2 / math.pi) / r["sigma_in"])
    assert np.all(np.abs(r["poles"]) < 1)
    parts = nb.jitter_parts(f, {k: r[k] for k in ("dco", "ref", "det")})
    assert parts["total"] == pytest.approx(math.sqrt(parts["dco"] ** 2 + parts["ref"] ** 2
                                                     + parts["det"] ** 2))
    # the reference's 60 fs reach the output low-passed, not lost
    assert 40e-15 < parts["ref"] < 200e-15


# ---------------------------------------------------------------- plot

def test_plot(tmp_path):
    f = np.geomspace(1e3, 62.5e6, 50)
    line = np.full(f.size, 1e-12)
    figs = {"rj_ps": 0.2, "rj_dco_ps": 0.1, "rj_ref_ps": 0.1, "rj_bbpd_ps": 0.1}
    csv = tmp_path / "pn.csv"
    nb.write_csv(csv, f, {c: line for c in nb.PN_COLUMNS[1:]}, figs)
    png = tmp_path / "pn.png"
    assert nb.plot_phase_noise(csv, png) > 1000
    csv.write_text(csv.read_text().replace("total_dbc", "sum_dbc"))
    with pytest.raises(ValueError):
        nb.plot_phase_noise(csv, png)
    with pytest.raises(ValueError):
        nb.plot_phase_noise(tmp_path / "none.csv", png)


# ---------------------------------------------------------------- whole estimate

def fake_runner(tmp_path, f0=4e9, q_max_scale=1.0, skip=None, coil_scale=1.0):
    """Stands in for ngspice: an ideal LC (Gamma = cos x, amplitude 1 V,
    q_max = 1 V / ((2 pi f0)^2 x 1 nH)), white detector noise and a flat tank
    density. skip names a deck whose output is left out."""
    q_max = 1.0 / ((2 * math.pi * f0) ** 2 * 1e-9) * q_max_scale

    def run(name, deck, params, expect, files):
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        stats = {"points": 1000, "seconds": 1.0, "ms_per_step": 1.0}
        if name == "noise_isf":
            kicks = nb.kick_plan(nb.START_NS * 1e-9, 1 / f0)
            t, vd = oscillator(f0, q_max, kicks, t_end=float(params["tstop"]))
            if skip != "wave":
                rows = ["time v(tp) v(tn)"] + ["%.9e %.9e %.9e" % (a, 0.7 + b / 2, 0.7 - b / 2)
                                               for a, b in zip(t, vd)]
                (folder / "isf_wave.txt").write_text("\n".join(rows) + "\n")
            return {"kick_count": len(kicks)}, stats, str(folder)
        if name == "noise_bbpd":
            f = np.geomspace(1e6, 1e12, 121)
            rows = ["frequency inoise_spectrum onoise_spectrum"] + \
                ["%.6e 3e-08 1e-08" % x for x in f]
            (folder / "bbpd_noise.txt").write_text("\n".join(rows) + "\n")
            return {"o1_v": 0.6, "o2_v": 0.6}, stats, str(folder)
        coil = math.sqrt(nb.tank_loss_density(1e-9, 2.513, float(params["fosc"]), 27.0)) * coil_scale
        figs = noise_figures(nb.NOISE_POINTS, dev=1.2e-11, coil=coil)
        if skip == "tank":
            del figs["nz_f0_all_3"]
        return figs, stats, str(folder)
    return run, q_max


def test_estimate_ideal_tank(tmp_path):
    # Gamma = cos x and a flat density S = dev^2 + 4kT/Rp give
    # L(1 MHz) = (S / 2) / (2 q_max^2 (2 pi 1e6)^2)
    run, q_max = fake_runner(tmp_path)
    out = nb.estimate(run, COIL, 27.0, 1.2, 30, 32, 4e9, 0.3e6, 0.3e6, 60e-15, 50e-12,
                      str(tmp_path))
    s = 1.2e-11 ** 2 + nb.tank_loss_density(1e-9, 2.513, 4e9, 27.0)
    want = 10 * math.log10(0.5 * s / (2 * q_max ** 2 * (2 * math.pi * 1e6) ** 2))
    assert out["noise_dco_1mhz_dbc"] == pytest.approx(want, abs=0.15)
    assert out["noise_isf_gamma_rms"] == pytest.approx(1 / math.sqrt(2), rel=0.02)
    # detector: sqrt(9e-16 / (4 x 50 ps)) / (1.2 V / 40 ps) = 70.7 fs
    assert out["noise_bbpd_fs"] == pytest.approx(70.7, rel=0.01)
    parts = [out[k] for k in ("rj_dco_ps", "rj_ref_ps", "rj_bbpd_ps")]
    assert out["rj_ps"] == pytest.approx(math.sqrt(sum(p * p for p in parts)), rel=1e-3)
    assert (tmp_path / "phase_noise.csv").exists()


@pytest.mark.parametrize("skip", ["wave", "tank"])
def test_estimate_missing_output(tmp_path, skip):
    run, _ = fake_runner(tmp_path, skip=skip)
    with pytest.raises(ValueError):
        nb.estimate(run, COIL, 27.0, 1.2, 30, 32, 4e9, 0.3e6, 0.3e6, 60e-15, 50e-12,
                    str(tmp_path))


def test_estimate_coil_sensing_off(tmp_path):
    # the deck's coil share at half its 4kT/Rp: the tank's current sensing is wrong
    run, _ = fake_runner(tmp_path, coil_scale=math.sqrt(0.5))
    with pytest.raises(ValueError):
        nb.estimate(run, COIL, 27.0, 1.2, 30, 32, 4e9, 0.3e6, 0.3e6, 60e-15, 50e-12,
                    str(tmp_path))
