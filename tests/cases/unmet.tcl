# The one list of unmet figures: every check of the spec that is measured and missed, every check that CI does not
# run, and every row, cell and fault of the brief not built yet. Printed by tests/all.tcl (so by .ci/run) on every
# run; the tests fail when an unlisted check fails, when a listed check passes (take it off then), and when a row
# marked not built exists in the project. Limits stay as the brief's table sets them; nothing here waives one.
#
# unmet <block> <stage> <check> ?-option value ...?
#   stage     pre-layout | post-layout | not in CI | not built
#   check     the spec check's figure (its limit in force and the brief's figure are read from spec.tcl), or, for an
#             item of the brief with no spec row yet, a short name
#   -layout   pre | post: which judgement shows the check as MISSING in CI (not in CI / not built rows of a check)
#   -measured {value point where}: the best (latest) measured figure with its PVT point; "" when never measured
#   -what     for an item with no spec row: what the brief asks for, in the brief's words' place a plain title
#   -built    a Tcl test that is true once the item exists (unmet::users, unmet::make_target, unmet::design_key)
#   -reason   why it is unmet
#   -attempts the design attempts recorded so far, each {where: what, result}; counted k of 3

unmet uwb_lna post-layout s11_max_db \
    -measured {-7.573 ss/85C "agbench signoff uwb_lna, short forms at tt/27, ss/85, ff/-40 (designs/uwb_lna/signoff.md)"} \
    -reason "after extraction S11 misses at 10 of the 15 PVT points (-9.32 dB tt/27): the layout adds ~110 fF of\
 substrate C at IN and G1A (Cin's bottom plates) and C/R on D1, FB, G2 that lower stage-1 loop gain; all substrate C\
 out gives -10.2 dB at ss/85; session 6's re-tune held every other row and left S11 out (design_notes.md, session 6)" \
    -attempts {}
unmet uwb_lna "not in CI" iip3_dbm -layout post \
    -measured {-6.908 ff/-40C "make signoff (full-form two-tone at tt/27, ss/85, ff/-40 after extraction), 2026-12-16"} \
    -reason "the two-tone on the extracted netlist (about 9000 wiring R) takes about 19 min a PVT point: CI signs off\
 the sp, noise, stab and fbb benches after extraction; `make signoff` runs the two-tone too"
unmet - "not built" band_select_cd \
    -what "switched-capacitor band selection for the upper MB-OFDM groups (C and D)" \
    -built {unmet::design_key bands} \
    -reason "the brief's next release; no design carries it yet (built: a design whose design.tcl names its bands)"
unmet - "not built" yield_200 \
    -what "a make target with a 200-run yield" \
    -built {unmet::make_target yield} \
    -reason "the brief's next release; the Makefile has no yield target yet"
unmet lna_bias "not built" second_tile \
    -what "the bias block reused on a second receiver tile" \
    -built {expr {[llength [unmet::users lna_bias]] > 1}} \
    -reason "the brief's next release; uwb_lna is the only tile that uses lna_bias"
