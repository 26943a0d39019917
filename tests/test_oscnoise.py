"""Known answers and broken inputs for the oscillator noise bench."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fakespice  # noqa: E402
import oscnoise  # noqa: E402
import spice  # noqa: E402

F0 = 4.5e9
PERIOD = 1 / F0
OMEGA = 2 * math.pi * F0
Q_MAX = 20e-15
STEP = 1e-12


# An ideal oscillator: four stages of one sine, phase theta(t), each stage a
# quarter of a half cycle behind the one before. A kick of charge q at phase x
# (from the reference stage's rising crossing) moves theta by q/Q_MAX * isf(x).

def ideal_run(kicks, isf, start=0.2e-9, cycles=None, lc=False, shared=0.0):
    """Waveforms of the ideal oscillator through the kicks (node, centre, sign, charge).

    With lc, the reference stage is an LC tank of amplitude 1 and swing charge
    Q_MAX: each kick adds sign*charge/C to its voltage and the phase follows
    from the tank's own state, not from isf. shared is a phase jump that every
    kick adds whatever its sign."""
    stop = kicks[-1][1] + 8 * PERIOD if cycles is None else start + cycles * PERIOD
    t = np.arange(0.0, stop, STEP)
    theta = OMEGA * t
    shift = 0.0
    for _, centre, sign, charge in kicks:
        # phase from the reference stage's rising crossing (cos(theta - pi/2) rises at theta = 0)
        x = (OMEGA * centre + shift) % (2 * math.pi)
        if lc:
            angle = OMEGA * centre + shift - math.pi / 2
            voltage, slope = math.cos(angle) + sign * charge / Q_MAX, -math.sin(angle)
            jump = math.atan2(-slope, voltage) - angle
            jump = (jump + math.pi) % (2 * math.pi) - math.pi
        else:
            jump = sign * charge / Q_MAX * isf(x)
        jump += shared
        shift += jump
        theta[t >= centre] += jump
    waves = {}
    for index, (plus, minus) in enumerate(oscnoise.STAGE_PAIRS):
        stage = np.cos(theta - math.pi / 2 - (index - oscnoise.REFERENCE_PAIR) * math.pi / 4)
        waves[plus], waves[minus] = stage, -stage
    return t, waves


def plan(phases=20, shares=(0.05, 0.03), spacing=5, first=3):
    kicks, cycle = [], first
    for index in range(phases):
        phase = (index + 0.5) / phases
        for share in (shares if index % 4 == 0 else shares[:1]):
            for sign in (1, -1):
                kicks.append(("ring2p", (cycle + phase) * PERIOD, sign, share * Q_MAX))
                cycle += spacing
    return kicks


def measure(kicks, isf=None, lc=False, labels=None):
    """The measurement chain on the ideal oscillator: Fourier coefficients of the
    ISF (normalised to Q_MAX), the pair samples and the size ratio."""
    t, waves = ideal_run(kicks, isf, lc=lc)
    sets = oscnoise.differential_crossings(t, waves)
    centres = [centre for _, centre, _, _ in kicks]
    steps, phases, period, _ = oscnoise.phase_steps(sets, centres, 0.1e-9, t[-1], PERIOD)
    signs = labels or [sign for _, _, sign, _ in kicks]
    charges = [charge for _, _, _, charge in kicks]
    sensitivity, middle, _ = oscnoise.pair_sensitivities(steps, phases, signs, charges, period)
    coefficients = oscnoise.fourier_fit(middle, sensitivity) * Q_MAX
    shares = np.array(charges[0::2]) / Q_MAX
    big = np.nonzero(shares == 0.05)[0]
    small = np.nonzero(shares == 0.03)[0]
    ratio = oscnoise.proportion(sensitivity[small], sensitivity[small - 1])
    assert np.all(np.isin(small - 1, big))
    return coefficients, middle, sensitivity * Q_MAX, ratio


# impulse sensitivity

def test_lc_tank_isf_is_cosine_from_the_rising_crossing():
    coefficients, phases, samples, ratio = measure(plan(), lc=True)
    assert np.allclose(samples, np.cos(phases), atol=0.005)
    dc, rms = oscnoise.dc_and_rms(coefficients)
    assert abs(dc) < 0.005
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert ratio == pytest.approx(1, abs=0.01)


def test_isf_with_a_dc_term():
    coefficients, phases, samples, _ = measure(plan(), lambda x: 0.3 + math.cos(x))
    dc, rms = oscnoise.dc_and_rms(coefficients)
    assert dc == pytest.approx(0.3, rel=0.01)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=0.01)
    assert np.allclose(oscnoise.fourier_value(coefficients, phases), 0.3 + np.cos(phases),
                       atol=0.01)


def test_kick_phase_and_shift_known_answer():
    # kicks a quarter cycle after the rising crossing, where cos x is 0, move nothing
    kicks = [("ring2p", 4.25 * PERIOD, 1, 0.05 * Q_MAX),
             ("ring2p", 9.25 * PERIOD, -1, 0.05 * Q_MAX)]
    t, waves = ideal_run(kicks, math.cos)
    sets = oscnoise.differential_crossings(t, waves)
    steps, phases, _, _ = oscnoise.phase_steps(sets, [k[1] for k in kicks], 0.1e-9, t[-1], PERIOD)
    assert phases == pytest.approx([0.5 * math.pi, 0.5 * math.pi], abs=1e-3)
    assert np.abs(steps) == pytest.approx([0, 0], abs=1e-16)

    # at x = 0.1 rad a 5% kick advances the ring by 0.05 cos(0.1) rad
    kicks = [("ring2p", (4 + 0.1 / (2 * math.pi)) * PERIOD, 1, 0.05 * Q_MAX)]
    t, waves = ideal_run(kicks, math.cos)
    sets = oscnoise.differential_crossings(t, waves)
    steps, phases, _, _ = oscnoise.phase_steps(sets, [kicks[0][1]], 0.1e-9, t[-1], PERIOD)
    assert phases[0] == pytest.approx(0.1, abs=1e-3)
    assert steps[0] == pytest.approx(-0.05 * math.cos(0.1) / OMEGA, rel=0.01)


def test_swapped_kick_sign_is_caught():
    kicks = plan()
    isf = lambda x: 0.3 + math.cos(x)  # noqa: E731
    coefficients, _, _, _ = measure(kicks, isf)
    injected = oscnoise.injection_sensitivity(F0 + 0.3e6, F0 - 0.3e6, 2 * math.pi * 1e6 * Q_MAX)
    assert oscnoise.check_agreement(coefficients[0] / Q_MAX, injected) == pytest.approx(0, abs=0.02)
    swapped = [(node, centre, -sign, charge) for node, centre, sign, charge in kicks]
    coefficients, _, _, _ = measure(swapped, isf, labels=[sign for _, _, sign, _ in kicks])
    assert coefficients[0] == pytest.approx(-0.3, rel=0.02)
    with pytest.raises(oscnoise.MeasureError):
        oscnoise.check_agreement(coefficients[0] / Q_MAX, injected)


def test_pairs_must_be_plus_then_minus():
    with pytest.raises(oscnoise.MeasureError):
        oscnoise.pair_sensitivities([1e-15, -1e-15], [1.0, 1.0], [-1, 1], [1e-15, 1e-15], PERIOD)
    with pytest.raises(oscnoise.MeasureError):
        oscnoise.pair_sensitivities([1e-15, -1e-15, 0], [1.0, 1.0, 1.0], [1, -1, 1],
                                    [1e-15] * 3, PERIOD)


def test_two_kick_sizes_proportional():
    _, _, _, ratio = measure(plan(), lambda x: 0.1 + math.cos(x))
    assert ratio == pytest.approx(1, abs=0.01)


def test_a_ring_that_saturates_fails_the_size_check():
    # a phase shift that grows as the square root of the kick breaks proportion
    kicks = plan()
    t, waves = ideal_run([(n, c, s, math.sqrt(q * Q_MAX) * 0.2) for n, c, s, q in kicks], math.cos)
    sets = oscnoise.differential_crossings(t, waves)
    steps, phases, period, _ = oscnoise.phase_steps(sets, [k[1] for k in kicks], 0.1e-9, t[-1],
                                                    PERIOD)
    charges = [q for _, _, _, q in kicks]
    sensitivity, _, _ = oscnoise.pair_sensitivities(steps, phases, [k[2] for k in kicks],
                                                    charges, period)
    shares = np.array(charges[0::2]) / Q_MAX
    small = np.nonzero(shares == 0.03)[0]
    ratio = oscnoise.proportion(sensitivity[small], sensitivity[small - 1])
    assert abs(ratio - 1) > oscnoise.PROPORTION_LIMIT


def test_dc_injection_of_an_ideal_oscillator():
    # d(theta)/dt = omega + isf(theta)/Q_MAX * I, integrated over one cycle
    amps = 5e-6
    isf = lambda x: 0.3 + np.cos(x)  # noqa: E731
    grid = np.linspace(0, 2 * math.pi, 200001)

    def hertz(current):
        rate = OMEGA + isf(grid) / Q_MAX * current
        return 1 / np.trapezoid(1 / rate, grid)

    sensitivity = oscnoise.injection_sensitivity(hertz(amps), hertz(-amps), amps)
    assert sensitivity * Q_MAX == pytest.approx(0.3, rel=0.01)


def test_a_shift_that_both_kicks_share_drops_out():
    # the kick's own time steps move the ring the same way for + and - kicks
    kicks = plan(phases=8, shares=(0.05,))
    t, waves = ideal_run(kicks, math.cos, shared=0.002)
    sets = oscnoise.differential_crossings(t, waves)
    steps, phases, period, _ = oscnoise.phase_steps(sets, [k[1] for k in kicks], 0.1e-9, t[-1],
                                                    PERIOD)
    sensitivity, middle, _ = oscnoise.pair_sensitivities(steps, phases, [k[2] for k in kicks],
                                                         [k[3] for k in kicks], period)
    assert np.allclose(sensitivity * Q_MAX, np.cos(middle), atol=0.01)


def test_phase_steps_need_settled_crossings_after_each_kick():
    kicks = [("ring2p", 4.2 * PERIOD, 1, 1e-15), ("ring2p", 4.9 * PERIOD, -1, 1e-15)]
    t, waves = ideal_run(kicks, math.cos)
    sets = oscnoise.differential_crossings(t, waves)
    with pytest.raises(oscnoise.MeasureError):
        oscnoise.phase_steps(sets, [k[1] for k in kicks], 0.1e-9, t[-1], PERIOD)


def test_phase_steps_reject_a_missing_crossing():
    kicks = plan(phases=2, shares=(0.05,))
    t, waves = ideal_run(kicks, math.cos)
    sets = oscnoise.differential_crossings(t, waves)
    sets[3] = np.delete(sets[3], 10)
    with pytest.raises(oscnoise.MeasureError):
        oscnoise.phase_steps(sets, [k[1] for k in kicks], 0.1e-9, t[-1], PERIOD)


def test_kick_plan_spacing_and_counts():
    kicks, stop = oscnoise.kick_plan(1e-9, PERIOD, 10, Q_MAX)
    centres = np.array([centre for _, centre, _, _ in kicks])
    assert np.all(np.diff(centres) >= 5 * PERIOD * (1 - 1e-9))
    assert stop > centres[-1] + 2 * PERIOD
    for node in oscnoise.KICKED:
        mine = [kick for kick in kicks if kick[0] == node]
        assert 20 <= len(mine) <= 50
        assert [kick[2] for kick in mine] == [1, -1] * (len(mine) // 2)
        shares = {round(kick[3] / Q_MAX, 6) for kick in mine}
        assert shares == {0.05, 0.03}
        phases = ((np.array([kick[1] for kick in mine]) - 1e-9) / PERIOD) % 1
        assert np.ptp(phases) > 0.8


def test_kick_sources_carry_the_charge_with_one_ps_corners():
    kicks = [("ring2p", 1e-9, 1, 1e-15), ("ring2p", 3e-9, -1, 2e-15), ("top", 2e-9, 1, 1e-15),
             ("bottom", 4e-9, -1, 1e-15)]
    lines = oscnoise.kick_sources(kicks)
    text = [line for line in lines if line.startswith("Ikick_ring2p vss ring2p")][0]
    words = text.split("pwl(")[1].replace("\n+", " ").replace(")", " ").split()
    numbers = [float(word) for word in words]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    assert np.trapezoid(values[times < 2e-9], times[times < 2e-9]) == pytest.approx(1e-15, rel=1e-6)
    later = times > 2e-9
    assert np.trapezoid(values[later], times[later]) == pytest.approx(-2e-15, rel=1e-6)
    for first, last in ((0, 2e-9), (2e-9, 5e-9)):
        inside = (times > first) & (times < last)
        busy = np.nonzero(inside & (values != 0))[0]
        assert np.max(np.diff(times[busy[0] - 1:busy[-1] + 2])) <= 1e-12 * (1 + 1e-9)
        assert times[busy[-1] + 1] - times[busy[0] - 1] <= 5e-12 * (1 + 1e-9)


def test_largest_step_over_kicks():
    t = np.concatenate([np.arange(0, 10e-12, 3e-12), 10e-12 + np.arange(0, 6e-12, 1e-12),
                        np.arange(18e-12, 30e-12, 3e-12)])
    assert oscnoise.largest_step(t, [(11e-12, 14e-12)]) == pytest.approx(1e-12)
    assert oscnoise.largest_step(t, [(14e-12, 17e-12)]) == pytest.approx(3e-12)


# phase noise arithmetic

def test_white_noise_through_the_rms_and_flicker_through_the_dc_term():
    phases = 2 * math.pi * np.arange(16) / 16
    weights = oscnoise.circular_weights(phases)
    offsets = np.array([1e5, 1e6, 1e7])
    sensitivity = (0.3 + np.cos(phases)) / Q_MAX
    white_amps = 1e-11 * np.ones((16, 3))
    thermal = (sensitivity[:, None] * white_amps)[None]
    quiet = np.zeros_like(thermal) + 1e-30
    dbc, white, slow = oscnoise.phase_noise(offsets, weights, thermal, quiet)
    expected = (0.09 + 0.5) / Q_MAX ** 2 * 1e-22 / (2 * (2 * math.pi * offsets) ** 2)
    assert white == pytest.approx(expected, rel=1e-6)
    flicker_amps = np.sqrt(1e-16 / offsets)[None, :] * np.ones((16, 1))
    flicker = (sensitivity[:, None] * flicker_amps)[None]
    _, _, slow = oscnoise.phase_noise(offsets, weights, thermal, flicker)
    expected = 0.09 / Q_MAX ** 2 * 1e-16 / offsets / (2 * (2 * math.pi * offsets) ** 2)
    assert slow == pytest.approx(expected, rel=1e-6)


def test_cyclostationary_noise_weights_the_isf():
    # noise only in the half cycle where cos x > 0 picks up a DC term of 1/pi
    phases = 2 * math.pi * (np.arange(64) + 0.5) / 64
    weights = oscnoise.circular_weights(phases)
    window = (np.cos(phases) > 0).astype(float)
    flicker = (np.cos(phases) / Q_MAX * window)[None, :, None] * np.ones((1, 1, 1))
    thermal = np.zeros_like(flicker) + 1e-30
    _, _, slow = oscnoise.phase_noise(np.array([1e6]), weights, thermal, flicker)
    assert slow[0] * 2 * (2 * math.pi * 1e6) ** 2 * Q_MAX ** 2 == pytest.approx(1 / math.pi ** 2,
                                                                             rel=0.01)


def test_independent_sources_add_in_power():
    phases = 2 * math.pi * np.arange(8) / 8
    weights = oscnoise.circular_weights(phases)
    one = np.ones((1, 8, 1)) * 1e3
    _, single, _ = oscnoise.phase_noise(np.array([1e6]), weights, one, one * 1e-20)
    _, double, _ = oscnoise.phase_noise(np.array([1e6]), weights, np.concatenate([one, one]),
                                        np.concatenate([one, one]) * 1e-20)
    assert double[0] == pytest.approx(2 * single[0])


def test_corner_and_figure_of_merit():
    offsets = np.logspace(4, 8, 41)
    white = 1e-3 / offsets ** 2
    slow = 1e-3 * 2e5 / offsets ** 3
    assert oscnoise.corner_frequency(offsets, white, slow) == pytest.approx(2e5, rel=1e-6)
    slow = 1e-3 * 2e3 / offsets ** 3
    assert oscnoise.corner_frequency(offsets, white, slow) == pytest.approx(2e3, rel=1e-6)
    assert oscnoise.figure_of_merit(-100.0, 1e6, 4.5e9, 1e-3) == pytest.approx(
        -100 - 20 * math.log10(4500))
    assert oscnoise.figure_of_merit(-100.0, 1e6, 4.5e9, 2e-3) == pytest.approx(
        -100 - 20 * math.log10(4500) + 10 * math.log10(2))


def test_mirror_source_keeps_its_sign_into_the_two_rails():
    # noise n reaches top with gain 2 and bottom with gain -3
    density = 1e-22 * np.ones(3)
    spectra = {"top": {"m": (4 * density, 4 * density / 2)},
               "bottom": {"m": (9 * density, 9 * density / 2)},
               "both": {"m": (1 * density, 1 * density / 2)}}
    sensitivity = {"top": 5.0, "bottom": 7.0}
    thermal, flicker = oscnoise.source_amplitudes(spectra, "m", "mirror", ("pmirror", "vdd"),
                                                  sensitivity)
    assert thermal ** 2 == pytest.approx((2 * 5.0 - 3 * 7.0) ** 2 * density / 2)
    assert flicker == pytest.approx((2 * 5.0 - 3 * 7.0) * np.sqrt(density / 2))


def test_device_roles_in_the_cell():
    with open(os.path.join(ROOT, "analog/vco.sp")) as text:
        _, devices, inner = oscnoise.open_cell(oscnoise.cell_text(text.read()))
    roles = {name: oscnoise.device_role(*device)[0] for name, device in devices.items()}
    assert roles["nheader"] == "top" and roles["nfooter"] == "bottom"
    assert roles["n2p_up"] == "ring" and roles["n4n_hold_down"] == "ring"
    assert roles["nfixed"] == "mirror" and roles["rdegen"] == "mirror"
    assert roles["n1p_switch0"] is None
    assert {"top", "bottom", "pmirror", "ring2p"} <= set(inner)


# broken inputs

def test_open_cell_rejects_other_netlists():
    with pytest.raises(oscnoise.MeasureError):
        oscnoise.cell_text(".subckt outbuf inp inn out vdd vss\n.ends\n")
    with pytest.raises(oscnoise.MeasureError):
        oscnoise.open_cell([".subckt vco vctrl band0 band1 band2 band3 nring outp outn vdd vss",
                            "N1 outp outn vss vss nmos_lvt nfin=4 l=20n", ".ends"])
    with pytest.raises(oscnoise.MeasureError):
        oscnoise.open_cell([".subckt vco a b", ".ends"])


def test_tables_missing_or_garbled_fail(tmp_path):
    path = tmp_path / "table.txt"
    with pytest.raises(oscnoise.MeasureError):
        oscnoise.read_table(str(path), ["v(a)"])
    path.write_text("0 1 2\n1e-12 1 2\n")
    with pytest.raises(oscnoise.MeasureError):
        oscnoise.read_table(str(path), ["v(a)"])
    path.write_text("0 1\n1e-12 nan\n")
    with pytest.raises(oscnoise.MeasureError):
        oscnoise.read_table(str(path), ["v(a)"])
    path.write_text("0 1\n1e-12 x\n")
    with pytest.raises(oscnoise.MeasureError):
        oscnoise.read_table(str(path), ["v(a)"])
    path.write_text("1e4 1\n1e5 2\n")
    with pytest.raises(oscnoise.MeasureError):
        oscnoise.read_table(str(path), ["v(a)"], np.array([1e4, 1e5, 1e6]))
    assert oscnoise.read_table(str(path), ["v(a)"], np.array([1e4, 1e5]))["v(a)"][1] == 2


def test_frozen_currents_checked():
    transient = {"n1": 1e-4, "n2": -2e-4, "n3": 1e-12}
    log = "@n.xvco.n1[ids] = 1.005e-04\n@n.xvco.n2[ids] = -2.001e-04\n@n.xvco.n3[ids] = 1.0e-12\n"
    assert oscnoise.check_currents(oscnoise.parse_currents(log), transient, "d") < 0.01
    with pytest.raises(oscnoise.MeasureError):
        oscnoise.check_currents(oscnoise.parse_currents(log.replace("1.005e-04", "1.02e-04")),
                                transient, "d")
    with pytest.raises(oscnoise.MeasureError):
        oscnoise.check_currents(oscnoise.parse_currents(log.splitlines()[0]), transient, "d")


def test_a_run_without_figures_fails(tmp_path, monkeypatch):
    folder = fakespice.install(tmp_path, monkeypatch)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        oscnoise.oscillator_noise(str(folder), spice.corner("tt"), 6, 0.33)
