magic
tech ihp-sg13g2
timestamp 1797385822
<< checkpaint >>
rect -5650 -7050 5650 5650
<< metal7 >>
rect -4250 -6050 -3750 -5850
rect 3750 -6050 4250 -5850
use Ld2_ind  Ld2_ind_0
timestamp 1797385822
transform 1 0 0 0 1 0
box -4650 -6050 4650 4650
<< labels >>
flabel metal7 -4250 -6050 -3750 -5850 0 FreeSans 800 0 0 0 A
port 1 nsew
flabel metal7 3750 -6050 4250 -5850 0 FreeSans 800 0 0 0 B
port 2 nsew
<< end >>
