Crafted input (lead_res.txt, a .res.ext in content) for the extraction test `extract-probe-pads` (tests/signoff.test):
a spiral probe terminal L.t0 at (5, 5) um, two nodes of the same net inside its 5.7 um pad (L.n1, L.n2), one outside
(L.n3, 10 um to the right) and a node of another net inside the pad's square (M.n0).
