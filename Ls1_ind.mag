magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797385822
<< checkpaint >>
rect -10400 -12400 10400 10400
rect -9600 -14400 -4000 -12400
rect 4000 -14400 9600 -12400
<< metal6 >>
rect -6000 -8400 -4400 -8000
rect -6000 -10000 7600 -8400
rect 6000 -10400 7600 -10000
<< via6 >>
rect -6000 -8000 -4400 -6400
rect 6000 -12000 7600 -10400
<< metal7 >>
tri -4914 6400 -3314 8000 se
rect -3314 6400 3314 8000
tri 3314 6400 4914 8000 sw
tri -6400 4914 -4914 6400 se
rect -4914 4914 -4137 6400
tri -4137 4914 -2651 6400 nw
tri -8000 3314 -6400 4914 se
rect -8000 -8400 -6400 3314
tri -6400 2651 -4137 4914 nw
tri 2651 4137 4914 6400 ne
tri 4914 4914 6400 6400 sw
rect 4914 4137 6400 4914
tri 4914 2651 6400 4137 ne
tri 6400 3314 8000 4914 sw
tri 4137 -4914 6400 -2651 se
rect 6400 -3314 8000 3314
tri 6400 -4914 8000 -3314 nw
tri 2651 -6400 4137 -4914 se
rect 4137 -6400 4914 -4914
tri 4914 -6400 6400 -4914 nw
rect -4400 -8000 3314 -6400
tri 3314 -8000 4914 -6400 nw
rect -8000 -10000 -6000 -8400
rect -7600 -12400 -6000 -10000
rect 6000 -12400 7600 -12000
<< inductor >>
rect -8400 -10400 8400 8400
<< end >>
