magic
tech ihp-sg13g2
timestamp 1797386326
<< checkpaint >>
rect -4300 -5500 4300 4300
<< metal7 >>
rect -2900 -4500 -2500 -4300
rect 2500 -4500 2900 -4300
use Lg2_ind  Lg2_ind_0
timestamp 1797386326
transform 1 0 0 0 1 0
box -3300 -4500 3300 3300
<< labels >>
flabel metal7 -2900 -4500 -2500 -4300 0 FreeSans 800 0 0 0 A
port 1 nsew
flabel metal7 2500 -4500 2900 -4300 0 FreeSans 800 0 0 0 B
port 2 nsew
<< end >>
