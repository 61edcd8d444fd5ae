set spirals [dict create]
dict set spirals Lg1 {shape octagon turns 4 width 4 spacing 2 din 38.1}
dict set spirals Ls1 {shape octagon turns 1 width 8 spacing 2 din 30.0}
dict set spirals Ld1 {shape octagon turns 7 width 4 spacing 2 din 121.4}
dict set spirals Lg2 {shape octagon turns 3 width 4 spacing 2 din 32.6}
dict set spirals Ld2 {shape octagon turns 3 width 5 spacing 2 din 56.1}
