#!/usr/bin/env python3
# ==========================================================================================
# step1_sympy.py: Step 1 figures against a sympy evaluation
# ==========================================================================================

import argparse
import csv
import pathlib
import re
import subprocess
import sys

import sympy as sp

ROOT = pathlib.Path(__file__).resolve().parents[2]
TAG = "step1_sympy:"
TOLERANCE_PCT = 1

# ---- the paper's ideal class-E relations -------------------------------------------------
P_COEF = sp.Rational("0.5768")
CS_COEF = sp.Rational("0.1836")
IPK_COEF = sp.Rational("2.862")
RDC_COEF = sp.Rational("1.734")
K0 = sp.Rational("0.28")
THETA0 = sp.Rational("49.05") * sp.pi / 180

# ---- input formats -----------------------------------------------------------------------
COLUMNS = ["corner", "figure", "vgs_v", "vds_v", "value", "unit"]
RON_VDS = "0.05"
UNITS = {"cds_ac": "fF", "cds_q": "fF", "imax": "mA", "ron": "ohm", "cgg": "fF", "vth": "V"}
SPEC_KEYS = ("f0_hz", "rl_ohm", "vdd_v", "vdd_tol", "rating_margin", "k_pk_ideal",
             "pout_goal_dbm", "loss_allowance_db", "ron_max_of_ropt", "isat_margin")

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


# ---- inputs ------------------------------------------------------------------------------
class Unreadable(Exception):
    pass


# input number, exact
def exact(text, where):
    text = text.strip()
    if not NUMBER.match(text):
        raise Unreadable(f"{where}: '{text}' is not a number")
    return sp.Rational(text)


# lines of a text input
def text_lines(path, what):
    try:
        with open(path, newline="") as f:
            return f.read().splitlines()
    except OSError as e:
        raise Unreadable(f"{what} {path}: cannot read the file ({e.strerror})")
    except UnicodeDecodeError as e:
        raise Unreadable(f"{what} {path}: not text ({e.reason})")


# The targets are read as alclass reads them, through tests/check/spec_dump.tcl.
def read_spec(path):
    if not pathlib.Path(path).is_file():
        raise Unreadable(f"spec {path}: cannot read the file")
    try:
        run = subprocess.run(["tclsh", str(ROOT / "tests" / "check" / "spec_dump.tcl"), str(path)],
                             capture_output=True, text=True)
    except OSError as e:
        raise Unreadable(f"spec {path}: cannot run tclsh ({e.strerror})")
    if run.returncode != 0:
        raise Unreadable(f"spec {path}: {run.stderr.strip() or 'spec_dump.tcl failed'}")
    spec = {"key": {}, "list": {}, "rating": {}, "corners": []}
    for n, line in enumerate(run.stdout.splitlines(), 1):
        words = line.split()
        where = f"spec {path}, dump line {n}"
        kind = words[0] if words else ""
        if kind in ("key", "rating") and len(words) == 3:
            spec[kind][words[1]] = exact(words[2], where)
        elif kind == "list" and len(words) > 2:
            spec[kind][words[1]] = [exact(w, where) for w in words[2:]]
        elif kind == "corner" and len(words) == 6:
            spec["corners"].append(words[1])
        elif kind in ("limit", "param") and len(words) == 4 - (kind == "param"):
            continue
        elif kind == "crossing" and len(words) == 6:
            continue
        else:
            raise Unreadable(f"{where}: not understood: {line}")
    missing = [k for k in SPEC_KEYS if k not in spec["key"]]
    if missing or "pa_scale" not in spec["list"] or not spec["rating"] or not spec["corners"]:
        raise Unreadable(f"spec {path}: missing {' '.join(missing) or 'pa_scale, ratings or corners'}")
    return spec


# bias voltage key
def bias(value):
    return value if value == "-" else f"{float(value):.4f}"


# device table, per finger
def read_device(path):
    table = {}
    header = False
    for n, line in enumerate(text_lines(path, "device table"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        where = f"device table {path}, line {n}"
        cells = next(csv.reader([line]))
        if not header:
            if cells != COLUMNS:
                raise Unreadable(f"{where}: the header is not {','.join(COLUMNS)}")
            header = True
            continue
        if len(cells) != len(COLUMNS):
            raise Unreadable(f"{where}: {len(cells)} fields, not {len(COLUMNS)}")
        corner, figure, vgs, vds, value, unit = cells
        if UNITS.get(figure) != unit:
            raise Unreadable(f"{where}: unknown figure or unit '{figure} {unit}'")
        if not (figure == "vth" and vgs == "-"):
            exact(vgs, f"{where}, vgs_v")
        exact(vds, f"{where}, vds_v")
        key = (corner, figure, bias(vgs), bias(vds))
        if key in table:
            raise Unreadable(f"{where}: {corner} {figure} at {vgs}, {vds} given twice")
        table[key] = exact(value, f"{where}, value")
    if not header:
        raise Unreadable(f"device table {path}: no header line, no rows")
    return table


# one table value
def device_at(table, path, corner, figure, vgs, vds):
    key = (corner, figure, bias(vgs), bias(vds))
    if key not in table:
        raise Unreadable(f"device table {path}: no {figure} at corner {corner}, "
                         f"V_gs {key[2]}, V_ds {key[3]}")
    return table[key]


# A figure under whatever bias the table gives it must have exactly one row.
def device_only(table, path, corner, figure):
    found = [v for k, v in table.items() if k[0] == corner and k[1] == figure]
    if len(found) != 1:
        raise Unreadable(f"device table {path}: {len(found)} rows of {figure} at corner {corner}, not one")
    return found[0]


# size record
def read_record(path):
    record = {}
    for n, line in enumerate(text_lines(path, "record"), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.match(r"^([a-z][a-z0-9_]*)\s+(\S+)$", line)
        if not match:
            raise Unreadable(f"record {path}, line {n}: not a `key value` line: {line}")
        key, value = match.groups()
        if key in record:
            raise Unreadable(f"record {path}, key {key}: given twice (line {n})")
        record[key] = exact(value, f"record {path}, key {key}")
    fingers = record.get("switch_fingers")
    if fingers is None or not fingers.is_integer or fingers < 1:
        raise Unreadable(f"record {path}: switch_fingers is missing or not a whole number of at least 1")
    return record


# step1 figures as written
def read_step1(path):
    figures = {}
    for n, line in enumerate(text_lines(path, "step1"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)$", line)
        if not match or not NUMBER.match(match.group(2)):
            raise Unreadable(f"step1 {path}, line {n}: not a `name = number` line: {line}")
        name, value = match.groups()
        if name in figures:
            raise Unreadable(f"step1 {path}, line {n}: {name} given twice")
        figures[name] = value
    return figures


# ---- Step 1 in sympy ---------------------------------------------------------------------
# step1 figures, file units
def figures(spec, table, device_path, record):
    f0, rl, rating, margin, scale_min, scale_max, k_pk = sp.symbols(
        "f_0 R_L V_rating m_rating s_min s_max k_pk", positive=True)
    pout, loss = sp.symbols("P_dBm L_dB", real=True)
    key = spec["key"]
    values = {f0: key["f0_hz"], rl: key["rl_ohm"], rating: min(spec["rating"].values()),
              margin: key["rating_margin"], scale_min: min(spec["list"]["pa_scale"]),
              scale_max: max(spec["list"]["pa_scale"]), k_pk: key["k_pk_ideal"],
              pout: key["pout_goal_dbm"], loss: key["loss_allowance_db"]}

    # drain supply and network
    omega = 2 * sp.pi * f0
    vpa = sp.floor(100 * (1 - margin) * rating / (scale_max * k_pk)) / 100
    vpa_min = vpa * scale_min
    vpa_max = vpa * scale_max
    p_target = sp.Rational(1, 1000) * 10 ** ((pout + loss) / 10)
    r_opt = P_COEF * vpa_min ** 2 / p_target
    cs = CS_COEF / (omega * r_opt)
    zopt = K0 / (omega * cs) * sp.exp(sp.I * THETA0)
    root = sp.sqrt(omega * cs * rl / (K0 * sp.cos(THETA0)) - 1)
    c_shunt = root / (omega * rl)
    l_series = K0 / (omega ** 2 * cs) * (sp.sin(THETA0) + sp.cos(THETA0) * root)
    ipk_max = IPK_COEF / RDC_COEF * vpa_max / r_opt

    # f_max per corner
    k_fmax = 2 * sp.pi * IPK_COEF * P_COEF / CS_COEF
    vgs_on = key["vdd_v"] * (1 - key["vdd_tol"])
    vds_sat = key["vdd_v"]
    fingers = record["switch_fingers"]
    fmax = {}
    out_fmax = []
    ron = []
    isat = []
    for corner in spec["corners"]:
        imax = device_at(table, device_path, corner, "imax", vgs_on, vds_sat) / 1000
        cds = device_only(table, device_path, corner, "cds_q") * sp.Rational(1, 10 ** 15)
        fmax[corner] = imax / (k_fmax * cds * vpa_max)
        out_fmax.append((f"fmax_ghz_{corner}", fmax[corner] / 10 ** 9))
        out_fmax.append((f"fmax_printed_ghz_v_{corner}", imax / (k_fmax * cds) / 10 ** 9))
        ron.append(device_at(table, device_path, corner, "ron", vgs_on, RON_VDS) / fingers)
        isat.append(imax * fingers)
    cds_device = fingers * device_only(table, device_path, "tt", "cds_q") * sp.Rational(1, 10 ** 15)

    # width checks
    ron_worst = sp.Max(*ron)
    ron_limit = key["ron_max_of_ropt"] * r_opt
    isat_worst = sp.Min(*isat)
    isat_limit = key["isat_margin"] * ipk_max

    named = [
        ("rating_v", rating), ("rating_margin", margin), ("k_pk", k_pk), ("pa_scale_max", scale_max),
        ("vpa_v", vpa), ("peak_at_pa_scale_max_v", vpa * scale_max * k_pk),
        ("f0_ghz", f0 / 10 ** 9), ("rl_ohm", rl), ("vpa_min_v", vpa_min),
        ("p_ideal_at_vpa_min_mw", p_target * 1000),
        ("r_opt_ohm", r_opt), ("cs_pf", cs * 10 ** 12),
        ("zopt_re_ohm", sp.re(zopt)), ("zopt_im_ohm", sp.im(zopt)),
        ("l_series_nh", l_series * 10 ** 9), ("c_shunt_pf", c_shunt * 10 ** 12),
        ("p_ideal_nom_mw", P_COEF * vpa ** 2 / r_opt * 1000),
        ("i_dc_nom_ma", vpa / (RDC_COEF * r_opt) * 1000),
        ("ipk_nom_ma", IPK_COEF / RDC_COEF * vpa / r_opt * 1000),
        ("ipk_at_pa_scale_max_ma", ipk_max * 1000),
        *out_fmax,
        ("fmax_least_ghz", sp.Min(*fmax.values()) / 10 ** 9),
        ("fingers", fingers), ("cds_device_pf", cds_device * 10 ** 12),
        ("csh_pf", (cs - cds_device) * 10 ** 12),
        ("ron_ohm", ron_worst), ("ron_limit_ohm", ron_limit),
        ("isat_ma", isat_worst * 1000), ("isat_limit_ma", isat_limit * 1000),
        ("width_pass", sp.Piecewise((1, sp.And(ron_worst <= ron_limit, isat_worst >= isat_limit)),
                                    (0, True))),
    ]
    return [(name, sp.N(sp.sympify(expr).xreplace(values), 30)) for name, expr in named]


# ---- symbolic L-section ------------------------------------------------------------------
# L-section less Z_opt
def lsection_residue():
    omega, k0, theta0, r_opt, q = sp.symbols("omega k0 theta0 R_opt q", positive=True)
    cs = k0 * sp.cos(theta0) / (omega * r_opt)
    r = r_opt * (1 + q ** 2)
    root = sp.sqrt(omega * cs * r / (k0 * sp.cos(theta0)) - 1)
    c = root / (omega * r)
    l = k0 / (omega ** 2 * cs) * (sp.sin(theta0) + sp.cos(theta0) * root)
    z = sp.I * omega * l + 1 / (1 / r + sp.I * omega * c)
    # Simplify alone leaves exp(I theta0) beside cos and tan, so expand_complex first writes
    # it in Euler's form.
    return sp.simplify(sp.expand_complex(z - k0 / (omega * cs) * sp.exp(sp.I * theta0)))


# ---- comparison --------------------------------------------------------------------------
# The difference is relative to the sympy value; when that is exactly zero (width_pass 0),
# only a written zero agrees, and any other value is 100% off.
def compare(name, text, value):
    if not (value.is_real and value.is_finite):
        return False, f"{TAG} FAIL {name} step1 {text or 'missing'} sympy {value} (not a real number)"
    if text is None:
        return False, f"{TAG} FAIL {name} step1 missing sympy {float(value):.6g}"
    written = sp.Rational(text)
    if value == 0:
        pct = 0 if written == 0 else 100
    else:
        pct = float(abs(written - value) / abs(value) * 100)
    agrees = pct <= TOLERANCE_PCT
    return agrees, f"{TAG} {'ok' if agrees else 'FAIL'} {name} step1 {text} sympy {float(value):.6g} ({pct:.3g}%)"


def main():
    parser = argparse.ArgumentParser(
        description="Recomputes the figures of design/step1.txt in sympy and compares them within 1%; "
                    "exits 0 when all agree, 1 when one disagrees or is missing, 2 when an input "
                    "cannot be read.")
    parser.add_argument("--spec", required=True, help="design targets, design/spec.tcl")
    parser.add_argument("--device", required=True, help="device table, design/device_lv_nmos.csv")
    parser.add_argument("--record", required=True, help="size record, design/classe_lv.design")
    parser.add_argument("--step1", required=True, help="Step 1 report, design/step1.txt")
    args = parser.parse_args()
    try:
        spec = read_spec(args.spec)
        table = read_device(args.device)
        record = read_record(args.record)
        written = read_step1(args.step1)
        computed = figures(spec, table, args.device, record)
    except Unreadable as e:
        print(f"{TAG} cannot run: {e}", file=sys.stderr)
        return 2

    print(f"{TAG} note K = 2 pi 2.862 0.5768/0.1836 = {float(2 * sp.pi * IPK_COEF * P_COEF / CS_COEF):.4f}; "
          f"k0 cos(theta0) = {float(K0 * sp.cos(THETA0)):.5f}, C_s taken as 0.1836/(omega R_opt) as in the tool")
    agree = 0
    disagree = 0
    for name, value in computed:
        ok, line = compare(name, written.get(name), value)
        print(line)
        agree += ok
        disagree += not ok
    # A figure that the check does not recompute is a failure, so that none passes unread.
    known = {name for name, _ in computed}
    for name in written:
        if name not in known:
            print(f"{TAG} FAIL {name} step1 {written[name]}: not recomputed here")
            disagree += 1
    print(f"{TAG} {agree} agree within {TOLERANCE_PCT}%, {disagree} do not")

    residue = lsection_residue()
    proof = f"j omega L + 1/(1/R + j omega C) - (k0/(omega C_s)) e^(j theta0) = {residue}" \
            f" for R = R_opt (1 + q^2), C_s = k0 cos(theta0)/(omega R_opt)"
    if residue == 0:
        print(f"{TAG} symbolic L-section {proof}")
    else:
        print(f"{TAG} FAIL symbolic L-section {proof}")
    return 0 if disagree == 0 and residue == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
