# ------------------------------------------------------------------
# tests/test_opamp_sizing.py  Op-amp sizing, budgets and passives
# ------------------------------------------------------------------
import math
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from apposedpairs.sizing import gmid, opamp
from apposedpairs.sizing.macro import Losses
from apposedpairs.sizing.opamp import FAST, NFET, PFET, SLOW, TT, Device, Sizing, SizingError


# ------------------------------------------------------------------
# Fake tables
# ------------------------------------------------------------------

class FakeTables:
    """EKV-style gm/ID curves in place of build/gmid.

    With x = (gm/ID) n UT the inversion coefficient is (1 - x) / x**2, and
    VGS - VT = 2 n UT ln(exp(sqrt(IC)) - 1).  The top gm/ID sits at an
    inversion coefficient of 1e-5, below the 1 nA probe of core_current().
    """

    UT         = 0.02585
    N_UT       = 1.3 * UT
    GM_ID_LOW  = 2.0
    GM_ID_HIGH = (1 - 1e-5) / N_UT
    MU_COX     = {NFET: 120e-6, PFET: 40e-6}     # A/V2
    VT         = {NFET: 0.7, PFET: 0.9}

    def gm_id_min(self, device, corner, l, vds):
        return self.GM_ID_LOW

    def gm_id_max(self, device, corner, l, vds):
        return self.GM_ID_HIGH

    def specific(self, device, l):
        """Specific current of one um of width, A/um."""
        return 2 * self.N_UT * self.UT * self.MU_COX[device] / l

    def vgs(self, device, inversion):
        return self.VT[device] + 2 * self.N_UT * math.log(math.expm1(math.sqrt(inversion)))

    def at(self, device, corner, l, vds, gm_id):
        if not self.GM_ID_LOW <= gm_id <= self.GM_ID_HIGH:
            raise gmid.TableError(f"gm_id = {gm_id:g} /V is outside the fake table")
        x = gm_id * self.N_UT
        inversion = (1 - x) / x ** 2
        return {
            "id_w":   inversion * self.specific(device, l),
            "gm_gds": 50.0,
            "vdsat":  2 / gm_id,
            "cgg_w":  2e-15 * l + 0.2e-15,
            "cdd_w":  0.5e-15,
            "vgs":    self.vgs(device, inversion),
        }

    def edges(self, device, l):
        """Highest and lowest density of a sweep."""
        return (self.at(device, TT, l, 1.0, self.GM_ID_LOW)["id_w"],
                self.at(device, TT, l, 1.0, self.GM_ID_HIGH)["id_w"])


@pytest.fixture
def tables():
    return FakeTables()


# ------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------

def test_at_density_inverts_the_lookup(tables):
    top, lowest = tables.edges(PFET, 2.0)
    for id_w in (top * (1 - 1e-6), 83e-9, lowest * (1 + 1e-6)):
        point = opamp.at_density(tables, PFET, TT, 2.0, 1.65, id_w)
        assert point["id_w"] == pytest.approx(id_w, rel=1e-6, abs=0)
        again = tables.at(PFET, TT, 2.0, 1.65, point["gm_id"])
        assert again["id_w"] == pytest.approx(id_w, rel=1e-6, abs=0)
        assert point["vgs"] == pytest.approx(again["vgs"], rel=1e-12)


def test_at_density_table_edges(tables):
    top, lowest = tables.edges(NFET, 1.0)
    assert opamp.at_density(tables, NFET, TT, 1.0, 1.0, top)["gm_id"] == \
        pytest.approx(FakeTables.GM_ID_LOW, rel=1e-9)
    assert opamp.at_density(tables, NFET, TT, 1.0, 1.0, lowest)["gm_id"] == \
        pytest.approx(FakeTables.GM_ID_HIGH, rel=1e-9)


def test_density_above_the_table(tables):
    top, _ = tables.edges(NFET, 1.0)
    with pytest.raises(SizingError, match="above the table"):
        opamp.at_density(tables, NFET, TT, 1.0, 1.0, top * (1 + 1e-6))


def test_density_below_weak_inversion(tables):
    _, lowest = tables.edges(NFET, 1.0)
    with pytest.raises(SizingError, match="below the weak-inversion end"):
        opamp.at_density(tables, NFET, TT, 1.0, 1.0, lowest * (1 - 1e-6))


def test_density_not_a_number(tables):
    with pytest.raises(SizingError):
        opamp.at_density(tables, NFET, TT, 1.0, 1.0, math.nan)


@pytest.mark.parametrize("width, finger, count", [
    (10.0, 5.0, 2),
    (12.4, 5.0, 2),
    (12.6, 5.0, 3),
    (1.0,  5.0, 1),     # never below one finger
    (0.0,  5.0, 1),
    (48.0, 4.0, 12),
])
def test_fingers_for(width, finger, count):
    assert opamp.fingers_for(width, finger) == count


@pytest.mark.parametrize("value, step, snapped", [
    (1.0024,   0.005, 1.0),
    (1.0026,   0.005, 1.005),
    (3.785,    0.005, 3.785),
    (0.123456, 0.05,  0.1),
    (0.226,    0.05,  0.25),
])
def test_grid(value, step, snapped):
    assert opamp.grid(value, step) == pytest.approx(snapped, abs=1e-12)


# ------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["typ", "low", "high"])
@pytest.mark.parametrize("length", [0.6, 3.785, 26.075, 137.5])
def test_resistor_length_round_trip(length, corner):
    found = opamp.resistor_length(opamp.resistor_value(length, corner), corner)
    assert abs(found - length) <= 0.005 + 1e-9


def test_resistor_too_long():
    with pytest.raises(SizingError, match="over 500"):
        opamp.resistor_length(1.01 * opamp.resistor_value(500.0))


def test_resistor_value_with_temperature():
    head, body = opamp.resistor.head_and_body(26.075, opamp.RESISTOR_W)
    assert opamp.resistor_value(26.075, "typ", 25) == pytest.approx(2 * head + body, rel=1e-12)

    # heads: 1 - 4.3e-4 * 100 - 1.3e-5 * 100**2 = 0.827, body 0.780
    hot = 2 * head * 0.827 + body * 0.780
    assert opamp.resistor_value(26.075, "typ", 125) == pytest.approx(hot, rel=1e-6)


def test_mim_capacitance_by_hand():
    assert opamp.mim_capacitance(10) == pytest.approx(2e-15 * 10.15 ** 2, rel=1e-12)
    assert opamp.mim_capacitance(10) == pytest.approx(206.045e-15, rel=1e-9)
    assert opamp.mim_capacitance(10, "high") == pytest.approx(2.23e-15 * 10.245 ** 2, rel=1e-12)
    assert opamp.mim_capacitance(10, "low") == pytest.approx(1.78e-15 * 10.055 ** 2, rel=1e-12)


# ------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------

PAIR_AND_LOADS = {
    "M3": Device(PFET, 6.0, 2.0, 16),      # 192 um2
    "M7": Device(NFET, 3.0, 8.0, 11),      # 264 um2
    "M4": Device(PFET, 5.4, 3.0, 1),       # 16.2 um2
}
GM = {"M3": 100e-6, "M7": 90e-6, "M4": 25e-6}


def test_offset_sigma_by_hand():
    # pair    17 / sqrt(192)          = 17 / 13.856406    = 1.2268693 mV
    # sinks   0.9 * 11.6 / sqrt(264)  = 0.9 * 0.7139307   = 0.6425376 mV
    # mirror  0.25 * 17 / sqrt(16.2)  = 0.25 * 4.2236840  = 1.0559210 mV
    # total   sqrt(1.5052086 + 0.4128545 + 1.1149692)     = 1.7415602 mV
    terms = opamp.offset_sigma(Sizing(devices=dict(PAIR_AND_LOADS)), GM)
    assert terms["pair"] == pytest.approx(1.2268693, rel=1e-6)
    assert terms["sinks"] == pytest.approx(0.6425376, rel=1e-6)
    assert terms["mirror"] == pytest.approx(1.0559210, rel=1e-6)
    assert terms["total"] == pytest.approx(1.7415602, rel=1e-6)


# ------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------

NOMINAL = 100e-6


def fake_budget(monkeypatch, rt_ua, loss_deg=None):
    """Budgets on a 100 uA supply, with each corner's R(T) current and phase loss given."""
    loss_deg = loss_deg or {TT: 10.0, FAST: 10.0}
    monkeypatch.setattr(opamp, "nominal_current", lambda sizing: {"supply": NOMINAL})

    def corner_scale(tables, sizing, corner, real):
        return rt_ua[corner] * 1e-6 / NOMINAL if real else 1.0

    def corner_model(tables, sizing, corner):
        losses = Losses(p2=loss_deg[corner], zero=0.0, p3=0.0, fold=0.0,
                        mirror_pole=0.0, mirror_zero=0.0)
        return {"gm": GM, "model": SimpleNamespace(losses=losses)}

    monkeypatch.setattr(opamp, "corner_scale", corner_scale)
    monkeypatch.setattr(opamp, "corner_model", corner_model)
    return opamp.budgets(None, Sizing(devices=dict(PAIR_AND_LOADS)))


@pytest.mark.parametrize("slow, fast", [(500.1, 400.0), (400.0, 500.1)])
def test_supply_current_just_over(monkeypatch, slow, fast):
    with pytest.raises(SizingError, match=r"500\.1 uA with R\(T\)"):
        fake_budget(monkeypatch, {SLOW: slow, FAST: fast})


@pytest.mark.parametrize("slow, fast", [(499.9, 400.0), (400.0, 499.9)])
def test_supply_current_just_inside(monkeypatch, slow, fast):
    figures = fake_budget(monkeypatch, {SLOW: slow, FAST: fast})
    assert figures["iq_tt"] == pytest.approx(NOMINAL, rel=1e-12)
    assert figures[f"iq_{SLOW}_rt"] == pytest.approx(slow * 1e-6, rel=1e-9)
    assert figures[f"iq_{FAST}_rt"] == pytest.approx(fast * 1e-6, rel=1e-9)


@pytest.mark.parametrize("slow, fast", [(650.0, 520.0), (520.0, 650.0)])
def test_supply_current_names_the_worst_corner(monkeypatch, slow, fast):
    with pytest.raises(SizingError, match=r"650\.0 uA"):
        fake_budget(monkeypatch, {SLOW: slow, FAST: fast})


@pytest.mark.parametrize("corner", [TT, FAST])
def test_phase_loss_just_over(monkeypatch, corner):
    loss = {TT: 10.0, FAST: 10.0, corner: 30.01}
    with pytest.raises(SizingError, match=f"30.0 deg at {corner}"):
        fake_budget(monkeypatch, {SLOW: 200.0, FAST: 300.0}, loss)


def test_phase_loss_just_inside(monkeypatch):
    figures = fake_budget(monkeypatch, {SLOW: 200.0, FAST: 300.0}, {TT: 29.99, FAST: 29.99})
    assert figures[f"model_{TT}"]["model"].losses.total == pytest.approx(29.99)
    assert figures["gm1"] == GM["M3"]
    assert figures["offset"]["total"] == pytest.approx(1.7415602, rel=1e-6)


# ------------------------------------------------------------------
# Whole sizing
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def sized():
    return opamp.size(FakeTables())


def test_sizes_set_by_the_design_decisions(sized):
    # IB / (ID3 / 16) = 3 core fingers, 2 ID3 / IB = 10.7 sink units,
    # 2 ID3 / 2.25 uA = 7.1 tail fingers, 55 uA / 2.25 uA = 24.4 source fingers
    fingers = {name: device.fingers for name, device in sized.devices.items()}
    assert fingers["M3"] == 16
    assert (fingers["MB1"], fingers["MB2"]) == (3, 12)
    assert fingers["M7"] == 11
    assert (fingers["M1"], fingers["M8"]) == (7, 24)
    assert sized.devices["M7"].current == pytest.approx(16.5e-6)
    assert sized.devices["M6"].current == pytest.approx(8.5e-6)
    assert sized.devices["M9"].current == pytest.approx(54e-6)


def test_compensation_capacitor(sized):
    gm1 = sized.devices["M3"].gm_id * opamp.ID3
    unit = opamp.mim_capacitance(opamp.CC_UNIT)
    assert sized.cc_units == max(1, round(gm1 / (2 * math.pi * opamp.UGB_TT) / unit))
    assert sized.cc == pytest.approx(sized.cc_units * unit)


def test_bias_resistor_from_the_core(sized, tables):
    # VGS of MB1 at IB over 18 um and of MB2 at a quarter of that, in closed form
    unit = opamp.IB / 18 / tables.specific(PFET, opamp.PAIR_L)
    drop = tables.vgs(PFET, unit) - tables.vgs(PFET, unit / 4)
    assert sized.rbias == pytest.approx(drop / opamp.IB, rel=1e-6)
    assert opamp.resistor_value(sized.rbias_length) == pytest.approx(sized.rbias, rel=0.001)


def test_size_table_reads_back(sized):
    table = tomllib.loads(opamp.size_table(sized))
    assert table["devices"]["M3"]["fingers"] == 16
    assert table["passives"]["cc_units"] == sized.cc_units
    assert table["current_ua"]["total_tt"] == pytest.approx(sized.figures["iq_tt"] * 1e6, abs=0.01)
    assert set(table["hand"]) == set(opamp.hand_figures(sized))


def test_hand_figures(sized):
    figures = opamp.hand_figures(sized)
    assert figures["ib_ua"] == pytest.approx(1.5)
    for corner in (TT, FAST):
        model = sized.figures[f"model_{corner}"]["model"]
        assert figures[f"{corner}.pm_deg"] == pytest.approx(90 - model.losses.total)
        assert figures[f"{corner}.ugb_mhz"] == pytest.approx(model.wu / (2 * math.pi) / 1e6)


def test_netlist_has_one_rc(sized):
    text = opamp.netlist(sized)
    assert text.count("\nXRc ") == 1
    assert f"l={sized.rc_length:g}" in text
    assert sum(line.startswith("XM3a") for line in text.splitlines()) == 16


def test_main_writes_the_views(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gmid, "load", lambda folder: FakeTables())
    assert opamp.main(["--tables", "unused", "--out", str(tmp_path / "opamp")]) == 0
    assert (tmp_path / "opamp" / "opamp.spice").is_file()
    assert (tmp_path / "opamp" / "opamp.sizes.toml").is_file()
    assert "uA at tt" in capsys.readouterr().out


def test_main_without_tables(tmp_path, capsys):
    assert opamp.main(["--tables", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    assert "opamp sizing:" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


SMALL = Path(__file__).resolve().parent / "cases" / "gmid_small.csv"


def table_folder(folder, edit=None):
    """The small gm/ID table under every device and corner name, with edit(fields)
    applied to each row of the nfet table at tt."""
    lines = SMALL.read_text().splitlines()
    for device in sorted(gmid.tech.DEVICES):
        for corner in gmid.CORNERS:
            named = f"device {device}, corner {corner},"
            text = [line.replace(f"device {NFET}, corner {TT},", named)
                    .replace(f"{NFET},{TT},", f"{device},{corner},") for line in lines]
            if edit and (device, corner) == (NFET, TT):
                text = text[:3] + [line for line in (edit(row.split(",")) for row in text[3:])
                                   if line is not None]
            (folder / gmid.table_name(device, corner)).write_text("\n".join(text) + "\n")
    return folder


def scale(column, factor):
    def edit(fields):
        fields[column] = f"{float(fields[column]) * factor:.7g}"
        return ",".join(fields)
    return edit


@pytest.mark.parametrize("edit, message", [
    (lambda fields: ",".join(fields) if fields[3] != "1" else None,
     "lacks 146 of the 292 points of its plan for nfet_g5v0d10v5 at tt_27_3v3"),
    (lambda fields: ",".join(fields) if fields[2] != "2" or float(fields[4]) <= 1.5 else None,
     r"l = 2 um, vds = 0\.6, 1 V, vgs 1\.55 to 3\.6 V"),
    (scale(9, 1e6), r"line 4: cgg_w = 1\.69471e-09 F/um is outside"),
    (scale(10, 0), "cdd_w = 0 F/um is outside"),
])
def test_main_refuses_a_broken_table(tmp_path, capsys, edit, message):
    folder = table_folder(tmp_path, edit)
    assert opamp.main(["--tables", str(folder), "--out", str(tmp_path / "out")]) == 1
    err = capsys.readouterr().err
    assert err.startswith(f"opamp sizing: gm/ID table {folder / 'nfet_g5v0d10v5_tt_27_3v3.csv'}")
    assert len(err.splitlines()) == 1
    assert re.search(message, err)
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------
# Magic batteries
# ------------------------------------------------------------------

def test_battery_by_hand():
    # upper: 10 um x 1.5/8.5 = 1.7647 um, on the 0.05 um grid 1.75 um at L = 1 um
    # lower: 2/6 x (33/8) x 1.5/16.5 = 0.125 as W/L, so 1.0 um at L = 8 um
    cascode = opamp.Device(NFET, 5.0, 1.0, 2, 8.5e-6)
    under = opamp.Device(NFET, 3.0, 8.0, 11, 16.5e-6)
    upper, lower = opamp.battery(cascode, under, 6, 1.5e-6)
    assert (upper.w, upper.l) == (1.75, 1.0)
    assert (lower.w, lower.l) == (1.0, 8.0)


def test_battery_below_the_minimum_width():
    cascode = opamp.Device(NFET, 5.0, 1.0, 2, 8.5e-6)
    under = opamp.Device(NFET, 3.0, 8.0, 11, 16.5e-6)
    with pytest.raises(SizingError, match="below 0.42 um"):
        opamp.battery(cascode, under, 20, 1.5e-6)
