set spirals [dict create]
dict set spirals Lg1 {shape octagon turns 4 width 5 spacing 2 din 32.4}
dict set spirals Ls1 {shape octagon turns 1 width 8 spacing 2 din 31.2}
dict set spirals Ld1 {shape octagon turns 7 width 4.5 spacing 2 din 123.0}
dict set spirals Lg2 {shape octagon turns 3 width 4 spacing 2 din 36.6}
dict set spirals Ld2 {shape octagon turns 3 width 5 spacing 2 din 74.8}
