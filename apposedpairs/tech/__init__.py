# ------------------------------------------------------------------
# tech/__init__.py  SKY130 layers, rules and grid
# ------------------------------------------------------------------
# Values are in um, each with the kit's rule name.  The thick-oxide ones
# are those that Magic's sky130A technology file holds for its mv layers,
# which are stricter than the thin-oxide ones.
import math

GRID = 0.005
DBU = 0.001

# ------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------

LAYERS = {
    "nwell":     (64, 20),
    "diff":      (65, 20),
    "tap":       (65, 44),
    "poly":      (66, 20),
    "licon":     (66, 44),
    "npc":       (95, 20),
    "li1":       (67, 20),
    "mcon":      (67, 44),
    "met1":      (68, 20),
    "via":       (68, 44),
    "met2":      (69, 20),
    "via2":      (69, 44),
    "met3":      (70, 20),
    "hvi":       (75, 20),
    "hvntm":     (125, 20),
    "nsdm":      (93, 44),
    "psdm":      (94, 20),
    "li1.label": (67, 5),
    "li1.pin":   (67, 16),
    "met1.label": (68, 5),
    "met1.pin":  (68, 16),
    "met2.label": (69, 5),
    "met2.pin":  (69, 16),
    "met3.label": (70, 5),
    "met3.pin":  (70, 16),
    "polyres":   (66, 13),
    "urpm":      (79, 20),
    "via3":      (70, 44),
    "met4":      (71, 20),
    "capm":      (89, 44),
    "met4.label": (71, 5),
    "met4.pin":  (71, 16),
}

METALS = ("li1", "met1", "met2", "met3", "met4")

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

DEVICES = {
    "nfet_g5v0d10v5": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "polarity": "n"},
    "pfet_g5v0d10v5": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "polarity": "p"},
}

# ------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------
# name: (value, kit rule)

RULES = {
    # device size
    "gate.l_min":            (0.50,  "poly.1b"),
    "gate.w_min":            (0.42,  "model bin minimum W of the g5v0d10v5 devices"),
    "gate.l_max":            (100.0, "lmax of the longest model bins of the g5v0d10v5 devices"),
    "gate.w_max":            (100.0, "wmax of the widest model bins of the g5v0d10v5 devices"),
    # diffusion and tap
    "diff.w_mv":             (0.29,  "difftap.14"),
    "tap.w":                 (0.15,  "difftap.1"),
    "diff.space_mv":         (0.30,  "difftap.15a"),
    "diff.tap_space_mv":     (0.27,  "difftap.3"),
    "ndiff.ptap_space_mv":   (0.37,  "difftap.15b"),
    "ndiff.nwell_space":     (0.34,  "difftap.9"),
    "ptap.nwell_space":      (0.13,  "difftap.11"),
    "nwell.enc_pdiff_mv":    (0.33,  "difftap.17"),
    "nwell.enc_ntap_mv":     (0.33,  "difftap.19"),
    "pdiff.ptap_space_mv":   (0.76,  "difftap.20"),
    # poly
    "poly.w":                (0.15,  "poly.1a"),
    "poly.space":            (0.21,  "poly.2"),
    "poly.diff_space":       (0.075, "poly.4"),
    "poly.diff_ext":         (0.25,  "poly.7"),
    "poly.endcap":           (0.13,  "poly.8"),
    # licon
    "licon.w":               (0.17,  "licon.1"),
    "licon.space":           (0.17,  "licon.2"),
    "licon.npc_space":       (0.09,  "licon.4"),
    "licon.diff_enc":        (0.04,  "licon.5a"),
    "licon.diff_enc_dir":    (0.06,  "licon.5c"),
    "licon.tap_enc_dir":     (0.12,  "licon.7"),
    "licon.poly_enc":        (0.05,  "licon.8"),
    "licon.poly_enc_dir":    (0.08,  "licon.8a"),
    "licon.pdiff_space":     (0.235, "licon.9 with psd.5a"),
    "licon.gate_space":      (0.055, "licon.11"),
    "licon.diff_space":      (0.19,  "licon.14"),
    "npc.enc_licon":         (0.10,  "licon.15"),
    "npc.w":                 (0.27,  "npc.1"),
    "npc.space":             (0.27,  "npc.2"),
    # li1
    "li1.w":                 (0.17,  "li.1"),
    "li1.space":             (0.17,  "li.3"),
    "li1.enc_licon_dir":     (0.08,  "li.5"),
    "li1.area":              (0.0561, "li.6"),
    # mcon and met1
    "mcon.w":                (0.17,  "ct.1"),
    "mcon.space":            (0.19,  "ct.2"),
    "met1.w":                (0.14,  "m1.1"),
    "met1.space":            (0.14,  "m1.2"),
    "met1.enc_mcon":         (0.03,  "m1.4"),
    "met1.enc_mcon_dir":     (0.06,  "m1.5"),
    "met1.area":             (0.083, "m1.6"),
    # via and met2
    "via.w":                 (0.15,  "via.1a"),
    "via.space":             (0.17,  "via.2"),
    "met1.enc_via":          (0.055, "via.4a"),
    "met1.enc_via_dir":      (0.085, "via.5a"),
    "met2.w":                (0.14,  "m2.1"),
    "met2.space":            (0.14,  "m2.2"),
    "met2.enc_via":          (0.055, "m2.4"),
    "met2.enc_via_dir":      (0.085, "m2.5"),
    "met2.area":             (0.0676, "m2.6"),
    # via2 and met3
    "via2.w":                (0.20,  "via2.1a"),
    "via2.space":            (0.20,  "via2.2"),
    "met2.enc_via2":         (0.04,  "via2.4"),
    "met2.enc_via2_dir":     (0.085, "via2.4a"),
    "met3.w":                (0.30,  "m3.1"),
    "met3.space":            (0.30,  "m3.2"),
    "met3.enc_via2":         (0.065, "m3.4"),
    "met3.area":             (0.24,  "m3.6"),
    # wells, implants, thick-oxide markers
    "nwell.w":               (0.84,  "nwell.1"),
    "nwell.space":           (1.27,  "nwell.2a"),
    "implant.enc_diff":      (0.125, "nsd.5a and psd.5a"),
    "implant.w":             (0.38,  "nsd.1 and psd.1"),
    "implant.space":         (0.38,  "nsd.2 and psd.2"),
    "hvi.w":                 (0.60,  "hvi.1"),
    "hvi.space":             (0.70,  "hvi.2a"),
    "hvi.enc_diff":          (0.185, "HVI as grown around mv diffusion by the kit's Magic GDS output"),
    "hvntm.w":               (0.70,  "hvntm.1"),
    "hvntm.space":           (0.70,  "hvntm.2"),
    "hvntm.enc_ndiff":       (0.185, "hvntm.3"),
    "hvntm.ptap_space":      (0.185, "hvntm.4"),
    # res_xhigh_po strips
    "xres.w_min":            (0.35,  "poly.1a for P+ poly resistors"),
    "xres.l_min":            (0.51,  "poly.1a for P+ poly resistors on l less the two 0.08 um head overlaps"),
    "xres.w_max":            (5.73,  "wmax of res_xhigh_po_5p73, the kit's widest res_xhigh_po generator (sky130A.tcl)"),
    "xres.l_max":            (500.0, "longest body the op-amp sizing searches for Rc and Rbias, as the kit gives no lmax"),
    "xres.contact_w":        (0.19,  "licon.1b"),
    "xres.contact_l":        (2.00,  "licon.1c"),
    "xres.contact_enc":      (0.08,  "li.5, as in licon.1b + 2 * li.5 and licon.1c + li.5"),
    "xres.contact_space":    (0.52,  "slot spacing of Magic's GDS output, above the 0.35 minimum"),
    "xres.space":            (0.48,  "poly.9, as the kit's device generator spaces its strips"),
    "xres.diff_space":       (0.48,  "poly.9"),
    "urpm.enc_xres":         (0.20,  "rpm.3, which Magic applies to urpm"),
    "urpm.w":                (1.27,  "urpm.1a"),
    "npc.enc_xres":          (0.095, "npc around the resistor as Magic's GDS output draws it"),
    "psdm.enc_xres":         (0.11,  "psdm around the resistor as Magic's GDS output draws it"),
    # cap_mim_m3_1: capm over met3, via3 and met4 (Magic's sky130A.tech, the KLayout deck)
    "capm.w":                (1.00,  "capm.1"),
    "capm.side_min":         (2.00,  "wmin and lmin of the kit's cap_mim_m3_1 generator (sky130A.tcl), above capm.1"),
    "capm.side_max":         (30.00, "wmax and lmax of the kit's cap_mim_m3_1 generator (sky130A.tcl)"),
    "capm.space":            (0.84,  "capm.2a"),
    "capm.plate_space":      (1.20,  "capm.2b, between bottom plates (capm grown by capm.3)"),
    "met3.enc_capm":         (0.14,  "capm.3"),
    "capm.enc_via3":         (0.14,  "capm.4 (Magic: 0.08 around its 0.32 um mimcc)"),
    "capm.via3_space":       (0.14,  "capm.5 (Magic: 0.08 from its 0.32 um via3)"),
    "capm.met3_space":       (1.34,  "capm.11 of Magic's full rules, unrelated met3 (the KLayout deck's capm.11 is 0.5)"),
    "via3.w":                (0.20,  "via3.1a and via3.1b"),
    "via3.space":            (0.20,  "via3.2"),
    "met3.enc_via3":         (0.06,  "via3.4"),
    "met3.enc_via3_dir":     (0.09,  "via3.5"),
    "met3.space_wide":       (0.40,  "m3.3c and m3.3d, next to met3 over 3 um wide"),
    "met4.w":                (0.30,  "m4.1"),
    "met4.space":            (0.30,  "m4.2"),
    "met4.enc_via3":         (0.065, "m4.3"),
    "met4.space_wide":       (0.40,  "m4.5a and m4.5b, next to met4 over 3 um wide"),
}

# ------------------------------------------------------------------
# Sidewall coupling
# ------------------------------------------------------------------
# layer: (aF per um of facing edges, offset in um, source).  Two parallel
# wires s um apart couple per_um / (s + offset) aF for each um they run
# side by side, as Magic extracts them.

SIDEWALL = {
    "met1": (44.0, 0.25, "defaultsidewall allm1 metal1 of Magic's sky130A technology file"),
    "met2": (50.0, 0.30, "defaultsidewall allm2 metal2 of Magic's sky130A technology file"),
    "met3": (74.0, 0.40, "defaultsidewall allm3 metal3 of Magic's sky130A technology file"),
}

# ------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------
# name: (largest value, reason).  The largest block's area goal is
# 30000 um2, a square of 173 um a side, so a row or array longer than
# that side is a typing error, not a design.

COUNTS = {
    "row.fingers_max":       (220,   "in one diffusion row; 220 fingers of the shortest gate, 0.78 um apart, span 172 um, "
                                     "the side of the op-amp's 30000 um2 area goal"),
    "xres.units_max":        (200,   "200 strips of the narrowest res_xhigh_po, 0.83 um apart, span 166 um, "
                                     "the side of the op-amp's 30000 um2 area goal"),
    "xres.dummies_max":      (2,     "as many a side as mos_finger takes"),
    "capm.units_max":        (400,   "400 places of the smallest MiM unit, 8.4 um apart, fill 168 um by 168 um, "
                                     "the side of the op-amp's 30000 um2 area goal"),
}

# ------------------------------------------------------------------
# Temperature
# ------------------------------------------------------------------
# (low C, high C, source).  Neither the kit's model files nor their
# documentation under sky130A give a temperature range: the g5v0d10v5
# cards are fitted at tnom = 30 C and res_xhigh_po at tnom = 25 C, with
# no tmin or tmax.  The kit characterises its own cells from -40 C to
# 100 C (nom_temperature of the sky130_fd_sc_hd and sky130_fd_io liberty
# views), so the models are used over -40 C to 125 C, the span of the
# locked corners, which contains that characterisation.

TEMPERATURE = (-40.0, 125.0, "the span of the locked corners, as the kit's models give no range")


# ------------------------------------------------------------------
# res_xhigh_po widths
# ------------------------------------------------------------------
# The kit characterises res_xhigh_po only at these widths.  Magic's
# sky130A technology file extracts a strip of one of them as the
# width-specific subcircuit (its device rsubcircuit lines), and the
# kit's resistor model library defines each as the generic device at
# that w.

XRES_MODELS = {
    0.35: "sky130_fd_pr__res_xhigh_po_0p35",
    0.69: "sky130_fd_pr__res_xhigh_po_0p69",
    1.41: "sky130_fd_pr__res_xhigh_po_1p41",
    2.85: "sky130_fd_pr__res_xhigh_po_2p85",
    5.73: "sky130_fd_pr__res_xhigh_po_5p73",
}


def rule(name):
    """Value of a rule in um."""
    return RULES[name][0]


class RuleError(ValueError):
    """A size that breaks a rule or a model limit; nothing is written."""


def snap(value):
    """Round to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def up(value):
    """Round up to the 5 nm grid."""
    import math
    return round(math.ceil(value / GRID - 1e-9) * GRID, 6)


def check_grid(name, value):
    if not on_grid(value):
        raise RuleError(f"{name} = {value} um is off the 5 nm grid (x.1b)")


def _check_least(name, value, rule_name):
    limit, source = RULES[rule_name]
    if value < limit - 1e-9:
        raise RuleError(f"{name} = {value} um is below {limit} um ({source})")


def check_min(name, value, rule_name):
    _check_least(name, value, rule_name)
    check_grid(name, value)


def check_max(name, value, rule_name):
    limit, source = RULES[rule_name]
    if value > limit + 1e-9:
        raise RuleError(f"{name} = {value} um is above {limit} um ({source})")


def check_range(name, value, least, most):
    """A finite length in um between two rules, on or off the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"{name} = {value!r} is not a number of um")
    check_max(name, value, most)
    _check_least(name, value, least)


def check_size(name, value, least, most):
    """A finite length in um between two rules, on the grid."""
    check_range(name, value, least, most)
    check_grid(name, value)


def check_temperature(name, value):
    """A temperature in C inside the range the models are used over."""
    low, high, source = TEMPERATURE
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"{name} = {value!r} is not a temperature in C")
    if not low <= value <= high:
        raise RuleError(f"{name} = {value:g} C is outside {low:g} to {high:g} C ({source})")
    return float(value)


def check_count(name, value, count_name, unit):
    """A whole number no larger than its count limit."""
    limit, source = COUNTS[count_name]
    if value > limit:
        raise RuleError(f"{name} = {value} is above {limit} {unit} ({source})")


def xres_model(w):
    """Width-specific res_xhigh_po subcircuit of a fixed width in um."""
    widths = ", ".join(f"{width:g}" for width in XRES_MODELS)
    fixed = f"the kit models res_xhigh_po at {widths} um only"
    if isinstance(w, bool) or not isinstance(w, (int, float)) or not math.isfinite(w):
        raise RuleError(f"w = {w!r} is not a number of um ({fixed})")
    for width, model in XRES_MODELS.items():
        if abs(w - width) <= 1e-9:
            return model
    raise RuleError(f"w = {w} um is not a fixed width of res_xhigh_po ({fixed})")


def device(name):
    if name not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise RuleError(f"unknown device {name!r}; known devices: {known}")
    return DEVICES[name]
