# ------------------------------------------------------------------
# tests/test_macro.py  Macro model, phase budget and reference study
# ------------------------------------------------------------------
import math

import pytest

from apposedpairs.sizing import macro
from apposedpairs.sizing.macro import Losses

INPUTS = macro.REFERENCE_INPUTS
REPORT_GM1 = 955.04e-6

# ECE 164 Project, page 4.  p2 (2.116 Grad/s) is left out, because no
# stated input gives it: Gm2/C2 is 2.39 Grad/s at C2 = 2 pF.
REPORT_PAGE_4 = [
    # field, report
    ("gm2", 4.775e-3),
    ("rc",  209.41),
    ("r1",  417e3),
    ("r2",  2.96e3),
    ("p1",  106e3),
    ("p3",  50.7e9),
    ("pm",  75.29),
]


# ------------------------------------------------------------------
# Reference route
# ------------------------------------------------------------------

@pytest.mark.parametrize("field, report", REPORT_PAGE_4)
def test_reference_route_from_report_gm1(field, report):
    route = macro.reference_route(**INPUTS, gm1=REPORT_GM1)
    assert getattr(route, field) == pytest.approx(report, rel=0.01)


def test_report_p1_is_the_miller_pole():
    route = macro.reference_route(**INPUTS, gm1=REPORT_GM1)
    assert route.p1 == pytest.approx(106e3, rel=0.01)
    # 1/(R2 C2), as printed, is some 169 Mrad/s
    assert route.p1_printed == pytest.approx(1 / (2958.1 * 2e-12), rel=0.001)
    assert route.p1_printed > 1000 * route.p1


def test_gm1_recomputed_from_ugb():
    route = macro.reference_route(**INPUTS)
    assert route.gm1 == pytest.approx(904.8e-6, rel=1e-4)
    assert route.gm1 == pytest.approx(2 * math.pi * 90e6 * 1.6e-12, rel=1e-12)
    assert route.wc == pytest.approx(2 * math.pi * 90e6, rel=1e-12)


def test_report_gm1_is_95_mhz():
    assert macro.ugb_from(REPORT_GM1, 1.6e-12) == pytest.approx(95e6, rel=1e-4)
    assert macro.ugb_from(904.8e-6, 1.6e-12) == pytest.approx(90e6, rel=1e-4)


def test_pm_independent_of_gm1():
    # wc/p2 = C2/(ratio Cc) = 0.25 and wc/p3 = 1/(ratio (1 + Cc/C1)) = 1/85
    expected = 90 - math.degrees(math.atan(0.25)) - math.degrees(math.atan(1 / 85))
    for gm1 in (None, REPORT_GM1):
        assert macro.reference_route(**INPUTS, gm1=gm1).pm == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(75.29, abs=0.005)


def test_dc_gain_is_av1_times_av2():
    route = macro.reference_route(**INPUTS)
    gain = macro.dc_gain(route.gm1, route.r1, route.gm2, route.r2)
    assert macro.to_db(gain) == pytest.approx(52 + 23, abs=1e-9)


def test_constant_gm_bias():
    # m = 4 gives 2 (1 - 1/2) = 1, so Rbias = 1/Gm
    assert macro.constant_gm_resistor(1e-3, 4) == pytest.approx(1e3, rel=1e-12)
    assert macro.constant_gm_resistor(REPORT_GM1) == pytest.approx(1.05e3, rel=0.01)
    assert macro.constant_gm_resistor(904.8e-6) == pytest.approx(1.105e3, rel=0.001)
    assert macro.bias_current(904.8e-6, 10) == pytest.approx(91e-6, rel=0.01)
    assert macro.bias_current(REPORT_GM1, 10) == pytest.approx(95.5e-6, rel=0.001)


def test_reference_table_printed(capsys):
    assert macro.main(["--reference"]) == 0
    table = capsys.readouterr().out
    for text in ("955.04", "904.78", "75.29", "2.116", "106.15"):
        assert text in table


# ------------------------------------------------------------------
# Design model
# ------------------------------------------------------------------

def test_full_p2_falls_to_gm2_over_c2():
    gm2, cc, c2 = 0.9e-3, 1e-12, 2e-12
    assert macro.second_pole(gm2, cc, 1e-21, c2) == pytest.approx(gm2 / c2, rel=1e-6)
    assert macro.second_pole(gm2, cc, 0.15e-12, c2) < 0.95 * gm2 / c2


def test_nulling_resistor_puts_zero_on_p2():
    gm2, cc, c1, c2 = 0.9e-3, 1e-12, 0.15e-12, 2e-12
    rc = macro.nulling_resistor(gm2, cc, c1, c2)
    assert 3.5e3 < rc < 4e3
    assert macro.nulling_zero(gm2, cc, rc) == pytest.approx(macro.second_pole(gm2, cc, c1, c2), rel=1e-9)


def test_zero_sign_follows_rc():
    gm2, cc = 1e-3, 1e-12
    assert macro.nulling_zero(gm2, cc, 1 / gm2) == math.inf
    assert macro.nulling_zero(gm2, cc, 2e3) == pytest.approx(1e9)
    assert macro.nulling_zero(gm2, cc, 500) == pytest.approx(-2e9)


def test_right_half_plane_zero_adds_lag():
    common = dict(wu=1e8, p2=2e8, p3=1e10, p_fold=1e10, p_mirror=1e10, z_mirror=2e10)
    left = macro.phase_losses(zero=1e9, **common)
    right = macro.phase_losses(zero=-1e9, **common)
    cancelled = macro.phase_losses(zero=math.inf, **common)
    assert left.zero == pytest.approx(-math.degrees(math.atan(0.1)))
    assert right.zero == pytest.approx(-left.zero)
    assert cancelled.zero == 0
    assert left.total < cancelled.total < right.total


def test_mirror_zero_an_octave_up():
    assert macro.mirror_pair(300e-6, 1e-12) == pytest.approx((3e8, 6e8))


def test_hand_point():
    # wu      = gm1/Cc = 100 uS / 1 pF                           = 1e8 rad/s
    # p2      = 0.7 mS 1 pF / (0.5 pF 2 pF + 1 pF 2.5 pF)        = 2e8,     atan(0.5)    = 26.5651
    # zero    = 1 / (1 pF (2000 - 1428.571))                     = 1.75e9, -atan(0.05714) = -3.2705
    # p3      = 1 / (2000 0.5 pF)                                = 1e9,     atan(0.1)    = 5.7106
    # p_fold  = 200 uS / 0.4 pF                                  = 5e8,     atan(0.2)    = 11.3099
    # mirror  = 300 uS / 1 pF                                    = 3e8,     atan(1/3)    = 18.4349
    # z_mirror                                                   = 6e8,    -atan(1/6)    = -9.4623
    # total 49.2877, PM 40.7123
    model = macro.design_model(gm1=100e-6, gm2=0.7e-3, cc=1e-12, c1=0.5e-12, c2=2e-12,
                               gm_fold=200e-6, c_fold=0.4e-12, gm4=300e-6, c_mirror=1e-12, rc=2000)
    assert model.p2 == pytest.approx(2e8)
    assert model.zero == pytest.approx(1.75e9)
    assert model.p3 == pytest.approx(1e9)
    losses = macro.phase_losses(1e8, model.p2, model.zero, model.p3, model.p_fold,
                                model.p_mirror, model.z_mirror)
    assert [losses.p2, losses.zero, losses.p3, losses.fold, losses.mirror_pole, losses.mirror_zero] == \
        pytest.approx([26.5651, -3.2705, 5.7106, 11.3099, 18.4349, -9.4623], abs=1e-4)
    assert losses.pair_zero == 0
    assert losses.total == pytest.approx(49.2877, abs=1e-4)
    assert losses.margin == pytest.approx(40.7123, abs=1e-4)
    assert not macro.within_budget(losses)
    # the poles pull the crossover below gm1/Cc
    assert model.wu < 1e8


def test_crossover_single_pole():
    far = 1e15
    assert macro.crossover(100e-6, 1e-12, far, math.inf, far, far, far, 2 * far) == \
        pytest.approx(1e8, rel=1e-6)
    # one pole at gm1/Cc: x^2 (1 + x^2) = 1 gives x = sqrt((sqrt(5) - 1) / 2) = 0.78615
    assert macro.crossover(100e-6, 1e-12, 1e8, math.inf, far, far, far, 2 * far) == \
        pytest.approx(0.78615e8, rel=1e-4)
    # a zero at twice gm1/Cc lifts it: sqrt(1 + x^2/4) = x gives x = sqrt(4/3) = 1.15470
    assert macro.crossover(100e-6, 1e-12, far, 2e8, far, far, far, 2 * far) == \
        pytest.approx(1.15470e8, rel=1e-4)


# Just past the top of the search: a zero sets the gain at 100 gm1/Cc to
# (1/100) hypot(1, 100 gm1/(Cc zero)), which is 1 at this zero.
EDGE_ZERO = 100 * 1e8 / math.sqrt(9999)


@pytest.mark.parametrize("zero, crosses", [(EDGE_ZERO * (1 + 1e-6), True),
                                           (EDGE_ZERO * (1 - 1e-6), False)])
def test_crossover_at_the_top_of_the_search(zero, crosses):
    far = 1e15
    arguments = (100e-6, 1e-12, far, zero, far, far, far, 2 * far)
    if crosses:
        assert 1e8 < macro.crossover(*arguments) <= 1e10
    else:
        with pytest.raises(ValueError, match="does not cross unity within two decades"):
            macro.crossover(*arguments)


def test_crossover_below_the_search():
    far = 1e15
    with pytest.raises(ValueError, match="does not cross unity within two decades"):
        macro.crossover(100e-6, 1e-12, 1e2, math.inf, far, far, far, 2 * far)


# ------------------------------------------------------------------
# Input pair zero
# ------------------------------------------------------------------

FAR = 1e15
ONE_POLE = dict(gm1=100e-6, cc=1e-12, p2=FAR, zero=math.inf, p3=FAR, p_fold=FAR,
                p_mirror=FAR, z_mirror=2 * FAR)
PAIR_MODEL = dict(gm1=100e-6, gm2=0.7e-3, cc=1e-12, c1=0.5e-12, c2=2e-12,
                  gm_fold=200e-6, c_fold=0.4e-12, gm4=300e-6, c_mirror=1e-12, rc=2000)


def test_pair_zero_at_wu_costs_45_degrees():
    # a right-half-plane zero lags, so a left-half-plane sign would give -45
    common = dict(wu=1e8, p2=2e8, zero=1.75e9, p3=1e9, p_fold=5e8, p_mirror=3e8, z_mirror=6e8)
    without = macro.phase_losses(**common)
    found = macro.phase_losses(**common, z_pair=1e8)
    assert found.pair_zero == pytest.approx(45, abs=1e-12)
    assert found.total - without.total == pytest.approx(45, abs=1e-9)
    assert found.worst() == ("pair_zero", found.pair_zero)


def test_pair_zero_a_decade_up():
    found = macro.phase_losses(wu=1e8, p2=2e8, zero=1e9, p3=1e9, p_fold=5e8, p_mirror=3e8,
                               z_mirror=6e8, z_pair=1e9)
    # atan(0.1)
    assert found.pair_zero == pytest.approx(5.7106, abs=1e-4)


def test_pair_zero_at_infinity_changes_nothing():
    common = dict(wu=1e8, p2=2e8, zero=1e9, p3=1e9, p_fold=5e8, p_mirror=3e8, z_mirror=6e8)
    assert macro.phase_losses(**common, z_pair=math.inf) == macro.phase_losses(**common)
    assert macro.phase_losses(**common, z_pair=math.inf).pair_zero == 0
    arguments = (100e-6, 1e-12, 2e8, 1e9, 1e9, 5e8, 3e8, 6e8)
    assert macro.crossover(*arguments, math.inf) == macro.crossover(*arguments)


def test_pair_zero_lifts_the_crossover():
    # (1/x) hypot(1, x/2) = 1 with x = w Cc/gm1 gives x = 2/sqrt(3) = 1.154700538
    assert macro.crossover(**ONE_POLE) == pytest.approx(1e8, rel=1e-9)
    assert macro.crossover(**ONE_POLE, z_pair=2e8) == pytest.approx(1.154700538e8, rel=1e-9)


def test_pair_zero_on_a_pole_at_wu():
    # the magnitudes cancel, so the crossover stays on gm1/Cc, but both lag 45 degrees
    arguments = {**ONE_POLE, "p2": 1e8}
    wu = macro.crossover(**arguments, z_pair=1e8)
    assert wu == pytest.approx(1e8, rel=1e-9)
    losses = macro.phase_losses(wu, 1e8, math.inf, FAR, FAR, FAR, 2 * FAR, z_pair=1e8)
    assert losses.p2 == pytest.approx(45, abs=1e-6)
    assert losses.pair_zero == pytest.approx(45, abs=1e-6)
    # the far terms add 1.4e-5 degrees
    assert losses.margin == pytest.approx(0, abs=1e-4)


def test_design_model_pair_zero():
    # z_pair = 100 uS / 20 fF = 5e9 rad/s
    plain = macro.design_model(**PAIR_MODEL)
    model = macro.design_model(**PAIR_MODEL, c_pair=20e-15)
    assert plain.z_pair == math.inf
    assert plain.losses.pair_zero == 0
    assert model.z_pair == pytest.approx(5e9, rel=1e-12)
    assert model.wu > plain.wu
    assert model.losses.pair_zero == pytest.approx(math.degrees(math.atan(model.wu / 5e9)),
                                                   rel=1e-12)
    assert model.losses.total == pytest.approx(
        sum(getattr(model.losses, name) for name in
            ("p2", "zero", "p3", "fold", "pair_zero", "mirror_pole", "mirror_zero")), rel=1e-12)


@pytest.mark.parametrize("c_pair", [0, 0.0, -20e-15, math.nan, math.inf, "20f", True])
def test_design_model_refuses_c_pair(c_pair):
    with pytest.raises(ValueError, match=r"^c_pair = "):
        macro.design_model(**PAIR_MODEL, c_pair=c_pair)


@pytest.mark.parametrize("z_pair", [0.0, -2e8])
def test_crossover_refuses_z_pair(z_pair):
    with pytest.raises(ValueError, match=r"^z_pair = "):
        macro.crossover(**ONE_POLE, z_pair=z_pair)


def test_default_rc_cancels_p2():
    model = macro.design_model(gm1=157e-6, gm2=0.9e-3, cc=1e-12, c1=0.15e-12, c2=2e-12,
                               gm_fold=1e-3, c_fold=0.2e-12, gm4=150e-6, c_mirror=0.3e-12)
    assert model.losses.p2 + model.losses.zero == pytest.approx(0, abs=1e-9)


# ------------------------------------------------------------------
# Root search
# ------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(0, 2), (2, 0)])
def test_root_of_two(low, high):
    assert macro.root(lambda x: x * x - 2, low, high) == pytest.approx(math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("target", [2e-3, 1.0, 7.5e2])
@pytest.mark.parametrize("low, high", [(1e-3, 1e3), (1e3, 1e-3)])
def test_root_over_six_decades(target, low, high):
    # the relative error holds at the bottom decade as well as the top
    found = macro.root(lambda x: target / x - 1, low, high, geometric=True)
    assert found == pytest.approx(target, rel=1e-12, abs=0)


@pytest.mark.parametrize("geometric", [False, True])
@pytest.mark.parametrize("low, high", [(1e-9, 50e-6), (50e-6, 1e-9)])
def test_root_on_a_bound(geometric, low, high):
    # exactly, as exp(log(1e-9)) is not 1e-9
    for bound in (low, high):
        assert macro.root(lambda x: (x / bound) ** 2 - 1, low, high, geometric) == bound


@pytest.mark.parametrize("function, message", [
    (lambda x: x * x + 1,     "does not change sign between 0 and 2"),
    (lambda x: x - 2.000001,  "does not change sign between 0 and 2"),
    (lambda x: x + 1e-9,      "does not change sign between 0 and 2"),
])
def test_root_without_a_sign_change(function, message):
    with pytest.raises(ValueError, match=message):
        macro.root(function, 0, 2)


def line(x):
    return x - 1


@pytest.mark.parametrize("call, message", [
    (lambda: macro.root(line, math.nan, 2),                  r"^low = nan is not a finite"),
    (lambda: macro.root(line, 0, "2"),                       r"^high = '2' is not a finite"),
    (lambda: macro.root(line, 0, math.inf),                  r"^high = inf is not a finite"),
    (lambda: macro.root(line, 0, 2, geometric=True),         r"^low = 0\.0 must be positive"),
    (lambda: macro.root(line, 1e-3, -2, geometric=True),     r"^high = -2\.0 must be positive"),
    (lambda: macro.root(lambda x: math.nan, 0, 2),           r"^the function is nan at x = 0,"),
    (lambda: macro.root(lambda x: None, 0, 2),               r"^the function is None at x = 0,"),
    (lambda: macro.root(lambda x: "1" if x == 2 else x, 0, 2), r"^the function is '1' at x = 2,"),
    (lambda: macro.root(lambda x: math.nan if 0.5 < x < 1.5 else x - 1, 0, 2),
     r"^the function is nan at x = "),
    (lambda: macro.root(lambda x: 1.0 if x > 0.3 else -1.0, -1e300, 1e300),
     r"^no root found between -1e\+300 and 1e\+300 within 200 iterations"),
])
def test_root_refuses(call, message):
    with pytest.raises(ValueError, match=message):
        call()


# ------------------------------------------------------------------
# Loss budget
# ------------------------------------------------------------------

def losses(p2=0.0, zero=0.0, p3=0.0, fold=0.0, pair_zero=0.0, mirror_pole=0.0, mirror_zero=0.0):
    return Losses(p2=p2, zero=zero, p3=p3, fold=fold, pair_zero=pair_zero,
                  mirror_pole=mirror_pole, mirror_zero=mirror_zero)


@pytest.mark.parametrize("budget, inside", [
    (losses(p2=20, zero=-5, p3=4, fold=6, mirror_pole=8, mirror_zero=-3.1), True),   # 29.9
    (losses(p2=20, zero=-5, p3=4, fold=6, mirror_pole=8, mirror_zero=-3.0), True),   # 30.0
    (losses(p2=20, zero=-5, p3=4, fold=6, mirror_pole=8, mirror_zero=-2.9), False),  # 30.1
    (losses(p2=20, p3=4, pair_zero=5.9), True),                                       # 29.9
    (losses(p2=20, p3=4, pair_zero=6.1), False),                                      # 30.1
])
def test_budget_edge(budget, inside):
    assert macro.within_budget(budget) is inside


def test_budget_limit_argument():
    budget = losses(p2=20, p3=5)
    assert macro.within_budget(budget, limit=25)
    assert not macro.within_budget(budget, limit=24.9)


@pytest.mark.parametrize("budget, worst", [
    (losses(p2=3, p3=12, fold=5), ("p3", 12)),
    (losses(p2=3, p3=5, fold=12), ("fold", 12)),
    (losses(mirror_pole=9, fold=7, zero=-10), ("mirror_pole", 9)),
    (losses(mirror_pole=7, fold=9, zero=-10), ("fold", 9)),
    (losses(pair_zero=12, p2=11), ("pair_zero", 12)),
    (losses(pair_zero=11, p2=12), ("p2", 12)),
])
def test_worst_in_either_order(budget, worst):
    assert budget.worst() == worst


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

GOOD_LOSSES = dict(wu=1e8, p2=2e8, zero=1e9, p3=1e9, p_fold=5e8, p_mirror=3e8, z_mirror=6e8)


@pytest.mark.parametrize("call, name", [
    (lambda: macro.ugb_from(0, 1e-12),                              "gm1"),
    (lambda: macro.ugb_from(1e-4, -1e-12),                          "cc"),
    (lambda: macro.second_pole(1e-3, 1e-12, 0, 2e-12),              "c1"),
    (lambda: macro.nulling_resistor(-1e-3, 1e-12, 1e-13, 2e-12),    "gm2"),
    (lambda: macro.nulling_zero(1e-3, 1e-12, 0),                    "rc"),
    (lambda: macro.fold_pole(1e-3, 0.0),                            "c_fold"),
    (lambda: macro.mirror_pair(math.nan, 1e-12),                    "gm4"),
    (lambda: macro.dc_gain(1e-4, 1e5, 1e-3, math.inf),              "r2"),
    (lambda: macro.constant_gm_resistor(1e-3, 1),                   "m"),
    (lambda: macro.reference_route(**{**INPUTS, "ugb": -90e6}),     "ugb"),
    (lambda: macro.reference_route(**{**INPUTS, "c2": "2p"}),       "c2"),
    (lambda: macro.phase_losses(**{**GOOD_LOSSES, "wu": 0}),        "wu"),
    (lambda: macro.phase_losses(**{**GOOD_LOSSES, "p_mirror": -1}), "p_mirror"),
    (lambda: macro.phase_losses(**{**GOOD_LOSSES, "zero": 0}),      "zero"),
    (lambda: macro.phase_losses(**GOOD_LOSSES, z_pair=0),           "z_pair"),
    (lambda: macro.phase_losses(**GOOD_LOSSES, z_pair=-1e9),        "z_pair"),
    (lambda: macro.phase_losses(**GOOD_LOSSES, z_pair=-math.inf),   "z_pair"),
    (lambda: macro.phase_losses(**GOOD_LOSSES, z_pair=math.nan),    "z_pair"),
    (lambda: macro.phase_losses(**GOOD_LOSSES, z_pair="1e9"),       "z_pair"),
])
def test_bad_input_named(call, name):
    with pytest.raises(ValueError, match=rf"^{name} = "):
        call()
