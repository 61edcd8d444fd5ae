#!/usr/bin/env python3
"""net_parasitics.py PEX.spice [NET ...] -- per-net parasitics of an extracted netlist (lib/extract.tcl output).

For each net (default: every net with a wiring resistor): its wiring capacitance (to the substrate/ground net and
to the two largest neighbours) and the largest effective resistance between two of its device terminals (the
`<net>.tN` subnodes that devices, spirals and ports land on), solved from the wiring resistor network.
Prints one tab-separated line per net: net, C total fF, C to GND fF, neighbours, R max ohm, between.
This is what a designer reads first when a block loses its figures after extraction.
"""
import re
import sys
from collections import Counter, defaultdict

import numpy as np

MULT = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
        "f": 1e-15, "a": 1e-18}


def value(text):
    m = re.match(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?", text.lower())
    if not m:
        raise ValueError(f"not a value: {text}")
    return float(m.group(1)) * MULT[m.group(2) or ""]


def base(node):
    return re.sub(r"\.[tn][0-9]+$", "", node)


def read(path):
    res, caps, terms, ground = defaultdict(list), [], defaultdict(set), "GND"
    for line in open(path):
        w = line.split()
        if not w or w[0].startswith("*") or w[0].startswith("."):
            continue
        if re.match(r"^R\d+$", w[0]) and base(w[1]) == base(w[2]):
            res[base(w[1])].append((w[1], w[2], value(w[3])))
        elif re.match(r"^C\d+$", w[0]):
            caps.append((base(w[1]), base(w[2]), value(w[3])))
        elif w[0][0] in "Xx":
            for n in w[1:]:
                if "=" in n:
                    break
                if re.search(r"\.t[0-9]+$", n):
                    terms[base(n)].add(n)
    return res, caps, terms, ground


def rmax(edges, terms):
    nodes = sorted({n for e in edges for n in e[:2]})
    ix = {n: i for i, n in enumerate(nodes)}
    t = [n for n in sorted(terms) if n in ix]
    if len(t) < 2:
        return 0.0, ""
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, r in edges:
        y = 1.0 / max(r, 1e-6)
        i, j = ix[a], ix[b]
        g[i, i] += y
        g[j, j] += y
        g[i, j] -= y
        g[j, i] -= y
    p = np.linalg.pinv(g)
    best, pair = 0.0, ""
    for k, a in enumerate(t):
        for b in t[k + 1:]:
            i, j = ix[a], ix[b]
            r = p[i, i] + p[j, j] - 2 * p[i, j]
            if r > best:
                best, pair = r, f"{a}-{b}"
    return best, pair


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    res, caps, terms, ground = read(argv[1])
    nets = argv[2:] or sorted(n for n in res if n != ground)
    ctot, cgnd, pair = Counter(), Counter(), Counter()
    for a, b, c in caps:
        if a == b:
            continue
        for x, y in ((a, b), (b, a)):
            ctot[x] += c
            if y == ground:
                cgnd[x] += c
            else:
                pair[(x, y)] += c
    for n in nets:
        near = sorted(((c, y) for (x, y), c in pair.items() if x == n), reverse=True)[:2]
        r, between = rmax(res.get(n, []), terms.get(n, set()))
        print(f"{n}\t{ctot[n] * 1e15:.1f}\t{cgnd[n] * 1e15:.1f}\t"
              f"{', '.join(f'{y} {c * 1e15:.0f}' for c, y in near)}\t{r:.2f}\t{between}")


if __name__ == "__main__":
    main(sys.argv)
