set spirals [dict create]
dict set spirals Lg1 {shape octagon turns 4 width 4 spacing 2 din 30.9}
dict set spirals Ls1 {shape octagon turns 1 width 8 spacing 2 din 26.5}
dict set spirals Ld1 {shape octagon turns 7 width 4 spacing 2 din 127.2}
dict set spirals Lg2 {shape octagon turns 3 width 4 spacing 2 din 35.8}
dict set spirals Ld2 {shape octagon turns 3 width 5 spacing 2 din 93.8}
