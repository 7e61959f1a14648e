#!/usr/bin/env python3
# ==========================================================================================
# spec_lock.py: design targets against the locked limits
# ==========================================================================================
"""Holds design/spec.tcl equal to or stricter than the locked limits file.

usage: python3 tests/check/spec_lock.py SPEC LIMITS
Exits 0 when every check holds, 1 when one fails, 2 when an input cannot be read.
"""

import math
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCHES = ("pa.", "band.", "idle.", "drive.", "off.", "quiet.")


class Unreadable(Exception):
    pass


def read_spec(path):
    """The targets as alclass reads them, through tests/check/spec_dump.tcl."""
    run = subprocess.run(["tclsh", str(ROOT / "tests" / "check" / "spec_dump.tcl"), str(path)],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise Unreadable(f"spec {path}: {run.stderr.strip() or 'spec_dump.tcl failed'}")
    spec = {"key": {}, "list": {}, "rating": {}, "corner": {}, "crossing": {}, "param": {}, "limit": {}}
    for n, line in enumerate(run.stdout.splitlines(), 1):
        words = line.split()
        try:
            kind = words[0]
            if kind in ("key", "rating", "param"):
                spec[kind][words[1]] = float(words[2])
            elif kind == "list":
                spec[kind][words[1]] = [float(w) for w in words[2:]]
            elif kind in ("corner", "crossing"):
                spec[kind][words[1]] = (words[2], float(words[3]), words[4], words[5])
            elif kind == "limit":
                spec[kind][(words[1], words[2])] = float(words[3])
            else:
                raise ValueError(kind)
        except (IndexError, ValueError):
            raise Unreadable(f"spec {path}: dump line {n} not understood: {line}")
    return spec


def read_limits(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise Unreadable(f"limits {path}: {e}")


def close(a, b):
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)


def compare(spec, limits):
    """Returns a list of (ok, text) lines."""
    out = []
    vdd = spec["key"]["vdd_v"]
    tol = spec["key"]["vdd_tol"]

    # corners: the same names, processes, temperatures, passives and supply
    locked = {c["name"]: c for c in limits.get("corner", [])}
    if not locked:
        raise Unreadable("limits: no [[corner]] tables")
    for name in sorted(set(locked) | set(spec["corner"])):
        if name not in spec["corner"]:
            out.append((False, f"corner {name}: in the lock, not in the targets"))
            continue
        if name not in locked:
            out.append((False, f"corner {name}: in the targets, not in the lock"))
            continue
        process, temp, res, cap = spec["corner"][name]
        c = locked[name]
        same = (process == c["process"] and close(temp, c["temp"]) and res == c["res"]
                and cap == c["cap"] and close(vdd, c["vdd"]))
        out.append((same, f"corner {name}: {process} {temp:g} C {res}/{cap} {vdd:g} V"
                          f" against {c['process']} {c['temp']:g} C {c['res']}/{c['cap']} {c['vdd']:g} V"))

        # the parameters the corner sets: the same names and values
        params = c.get("params", {})
        for key in sorted(set(params) | set(spec["param"])):
            if key not in spec["param"] or key not in params:
                where = "the lock" if key in params else "the targets"
                out.append((False, f"corner {name} param {key}: only in {where}"))
                continue
            out.append((close(spec["param"][key], params[key]),
                        f"corner {name} param {key}: target {spec['param'][key]:g}, lock {params[key]:g}"))

    # limits: each target row exists and is equal or stricter; each binding bench row has one
    rows = {r["name"]: r for r in limits.get("spec", [])}
    for (row, bound), value in sorted(spec["limit"].items()):
        r = rows.get(row)
        if r is None or bound not in r:
            out.append((False, f"limit {row} {bound}: no such bound in the lock"))
            continue
        ok = value >= r[bound] if bound == "min" else value <= r[bound]
        out.append((ok, f"limit {row} {bound}: target {value:g}, lock {r[bound]:g}"))
    for row, r in sorted(rows.items()):
        if r.get("stretch") or not str(r.get("figure", "")).startswith(BENCHES):
            continue
        for bound in ("min", "max"):
            if bound in r and (row, bound) not in spec["limit"]:
                out.append((False, f"limit {row} {bound}: in the lock, not in the targets"))

    # supply points: every VDD of the lock within the targets' range, the drain scales equal
    lo, hi = vdd * (1 - tol), vdd * (1 + tol)
    scales = sorted(spec["list"]["pa_scale"])
    for row, r in sorted(rows.items()):
        at = r.get("at", {})
        for v in at.get("vdd", []):
            ok = lo - 1e-9 <= v <= hi + 1e-9
            if not ok:
                out.append((False, f"row {row}: VDD {v:g} outside the targets' {lo:g} to {hi:g} V"))
        for s in at.get("pa_scale", []):
            if not any(close(s, t) for t in scales):
                out.append((False, f"row {row}: pa_scale {s:g} not among the targets' {scales}"))
    out.append((True, f"supply points: VDD {lo:g} to {hi:g} V, pa_scale {scales}"))

    # the drain rating: no higher than the locked peak
    peak = rows.get("peak_vds", {}).get("max")
    if peak is None:
        out.append((False, "peak_vds: no max in the lock"))
    else:
        least = min(spec["rating"].values())
        out.append((least <= peak, f"rating {least:g} V against peak_vds max {peak:g} V"))
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        lines = compare(read_spec(argv[1]), read_limits(argv[2]))
    except (Unreadable, KeyError) as e:
        print(f"spec_lock: cannot compare: {e}")
        return 2
    for ok, text in lines:
        print(f"spec_lock: {'ok  ' if ok else 'FAIL'} {text}")
    failed = sum(1 for ok, _ in lines if not ok)
    print(f"spec_lock: {len(lines) - failed} held, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
