magic
tech ihp-sg13g2
timestamp 1797385822
<< checkpaint >>
rect -10200 -11400 10200 10200
<< metal7 >>
rect -8800 -10400 -8400 -10200
rect 8400 -10400 8800 -10200
use Ld1_ind  Ld1_ind_0
timestamp 1797385822
transform 1 0 0 0 1 0
box -9200 -10400 9200 9200
<< labels >>
flabel metal7 -8800 -10400 -8400 -10200 0 FreeSans 800 0 0 0 A
port 1 nsew
flabel metal7 8400 -10400 8800 -10200 0 FreeSans 800 0 0 0 B
port 2 nsew
<< end >>
