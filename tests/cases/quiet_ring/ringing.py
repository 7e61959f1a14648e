#!/usr/bin/env python3
# ==========================================================================================
# ringing.py: frequency and Q of the gate's ringing in a quiet run
# ==========================================================================================
"""usage: python3 ringing.py QUIET_DAT F0_HZ START_PERIOD ... (periods from time 0)

Reads a wrdata file with time, v(drain), v(g), ... and, over 20 periods from each start, takes the
gate less its mean over one period, finds its rising zero crossings and the largest swing between
them, and prints the ringing's frequency, its decay a cycle and Q = pi / -ln(decay).
"""

import math
import sys


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    with open(argv[1]) as f:
        lines = f.read().strip().splitlines()
    names = lines[0].split()
    rows = [[float(x) for x in line.split()] for line in lines[1:]]
    t = [r[0] for r in rows]
    g = [r[names.index("v(g)")] for r in rows]
    period = 1.0 / float(argv[2])
    per = int(round(period / (t[1] - t[0])))
    for start in (int(a) for a in argv[3:]):
        sel = [i for i in range(len(t)) if start * period <= t[i] <= (start + 20) * period]
        if len(sel) < 10 * per:
            print(f"from period {start}: the run is too short", file=sys.stderr)
            return 1
        mean_g = sum(g[i] for i in sel) / len(sel)
        ring = []
        for i in sel:
            lo, hi = max(0, i - per // 2), min(len(g), i + per // 2 + 1)
            ring.append(g[i] - sum(g[lo:hi]) / (hi - lo))
        ts = [t[i] for i in sel]
        zero = [ts[k] + (ts[k + 1] - ts[k]) * -ring[k] / (ring[k + 1] - ring[k])
                for k in range(len(ring) - 1) if ring[k] < 0 <= ring[k + 1]]
        swing = [max(abs(v) for tt, v in zip(ts, ring) if a <= tt <= b) for a, b in zip(zero, zero[1:])]
        if len(swing) < 3:
            print(f"from period {start}: fewer than three ringing cycles", file=sys.stderr)
            return 1
        freq = (len(zero) - 1) / (zero[-1] - zero[0])
        decay = (swing[-1] / swing[0]) ** (1.0 / (len(swing) - 1))
        print(f"from period {start}: {freq / 1e9:.4f} GHz, {swing[0] * 1e3:.3f} mV, "
              f"decay {decay:.4f} a cycle, Q {math.pi / -math.log(decay):.1f}, gate mean {mean_g:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
