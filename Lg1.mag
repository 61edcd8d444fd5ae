magic
tech ihp-sg13g2
timestamp 1797385821
<< checkpaint >>
rect -5450 -6650 5450 5450
<< metal7 >>
rect -4050 -5650 -3650 -5450
rect 3650 -5650 4050 -5450
use Lg1_ind  Lg1_ind_0
timestamp 1797385821
transform 1 0 0 0 1 0
box -4450 -5650 4450 4450
<< labels >>
flabel metal7 -4050 -5650 -3650 -5450 0 FreeSans 800 0 0 0 A
port 1 nsew
flabel metal7 3650 -5650 4050 -5450 0 FreeSans 800 0 0 0 B
port 2 nsew
<< end >>
