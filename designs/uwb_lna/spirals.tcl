set spirals [dict create]
dict set spirals Lg1 {shape octagon turns 4 width 7 spacing 2 din 32.93}
dict set spirals Ls1 {shape octagon turns 1 width 8 spacing 2 din 31.32}
dict set spirals Ld1 {shape octagon turns 7 width 5 spacing 2 din 120.06}
dict set spirals Lg2 {shape octagon turns 3 width 4 spacing 2 din 37.03}
dict set spirals Ld2 {shape octagon turns 3 width 3.6 spacing 2 din 68}
