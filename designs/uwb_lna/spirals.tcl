set spirals [dict create]
dict set spirals Lg1 {shape octagon turns 4 width 4 spacing 2 din 41}
dict set spirals Ls1 {shape octagon turns 1 width 8 spacing 2 din 64}
dict set spirals Ld1 {shape octagon turns 7 width 4 spacing 2 din 100}
dict set spirals Lg2 {shape octagon turns 3 width 4 spacing 2 din 30}
dict set spirals Ld2 {shape octagon turns 3 width 5 spacing 2 din 51}
