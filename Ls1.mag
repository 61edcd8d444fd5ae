magic
tech ihp-sg13g2
timestamp 1797385822
<< checkpaint >>
rect -5200 -7200 5200 5200
<< metal7 >>
rect -3800 -6200 -3000 -6000
rect 3000 -6200 3800 -6000
use Ls1_ind  Ls1_ind_0
timestamp 1797385822
transform 1 0 0 0 1 0
box -4200 -6200 4200 4200
<< labels >>
flabel metal7 -3800 -6200 -3000 -6000 0 FreeSans 800 0 0 0 A
port 1 nsew
flabel metal7 3000 -6200 3800 -6000 0 FreeSans 800 0 0 0 B
port 2 nsew
<< end >>
