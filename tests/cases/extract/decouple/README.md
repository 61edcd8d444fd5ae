Crafted input (two_nets_res.txt, a .res.ext in content; *.ext is ignored by git) for the extraction test `extract-decouple` (tests/signoff.test): two nets A and B with a 40 fF
coupling cap, as Magic's extresist writes them (Magic issue #550): the coupling also copied onto the subnodes as
C to the substrate GND (rnode caps 30+10 fF on A, 40 fF on B), beside each net's own substrate C (A 8 fF, B 2 fF).
