# spiral geometry of the extraction test top (the same Lg2 as designs/uwb_lna/spirals.tcl)
set spirals [dict create]
dict set spirals Lg2 {shape octagon turns 3 width 4 spacing 2 din 30}
