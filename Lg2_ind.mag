magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797386326
<< checkpaint >>
rect -8600 -11000 8600 8600
<< metal6 >>
rect 4200 -200 5000 200
rect 5400 -200 6200 200
rect -723 -6600 77 -3800
rect -723 -7400 5800 -6600
rect 5000 -7800 5800 -7400
<< via6 >>
rect 4200 200 5000 1000
rect 4200 -1000 5000 -200
rect 5400 200 6200 1000
rect 5400 -1000 6200 -200
rect -723 -3800 77 -3000
rect 5000 -8600 5800 -7800
<< metal7 >>
tri -3368 5400 -2568 6200 se
rect -2568 5400 2568 6200
tri 2568 5400 3368 6200 sw
tri -4268 4500 -3368 5400 se
rect -3368 5000 -2636 5400
tri -2636 5000 -2236 5400 nw
tri 2236 5000 2636 5400 ne
rect 2636 5000 3368 5400
rect -3368 4500 -3136 5000
tri -3136 4500 -2636 5000 nw
tri -2570 4500 -2070 5000 se
rect -2070 4500 2070 5000
tri 2070 4500 2570 5000 sw
tri 2636 4766 2870 5000 ne
rect 2870 4766 3368 5000
tri -5400 3368 -4268 4500 se
rect -4268 4002 -3634 4500
tri -3634 4002 -3136 4500 nw
tri -3068 4002 -2570 4500 se
rect -2570 4200 2570 4500
tri 2570 4200 2870 4500 sw
tri 2870 4268 3368 4766 ne
tri 3368 4268 4500 5400 sw
tri 3368 4200 3436 4268 ne
rect 3436 4200 4500 4268
rect -2570 4002 -1936 4200
tri -1936 4002 -1738 4200 nw
rect -4268 3436 -4200 4002
tri -4200 3436 -3634 4002 nw
tri -3634 3436 -3068 4002 se
rect -3068 3566 -2372 4002
tri -2372 3566 -1936 4002 nw
tri 1738 3800 2138 4200 ne
rect 2138 3800 2870 4200
tri -1806 3566 -1572 3800 se
rect -1572 3566 1572 3800
tri 1572 3566 1806 3800 sw
tri 2138 3566 2372 3800 ne
rect 2372 3634 2870 3800
tri 2870 3634 3436 4200 sw
tri 3436 3634 4002 4200 ne
rect 4002 3634 4500 4200
rect 2372 3566 3436 3634
rect -3068 3436 -2938 3566
tri -4268 3368 -4200 3436 nw
tri -6200 2568 -5400 3368 se
rect -5400 2870 -4766 3368
tri -4766 2870 -4268 3368 nw
tri -4200 2870 -3634 3436 se
rect -3634 3000 -2938 3436
tri -2938 3000 -2372 3566 nw
tri -2372 3000 -1806 3566 se
rect -1806 3000 1806 3566
tri 1806 3000 2372 3566 sw
tri 2372 3068 2870 3566 ne
rect 2870 3068 3436 3566
tri 3436 3068 4002 3634 sw
tri 4002 3136 4500 3634 ne
tri 4500 3368 5400 4268 sw
rect 4500 3136 5400 3368
rect -3634 2870 -3068 3000
tri -3068 2870 -2938 3000 nw
tri -2502 2870 -2372 3000 se
rect -2372 2870 -1868 3000
rect -5400 2636 -5000 2870
tri -5000 2636 -4766 2870 nw
tri -4434 2636 -4200 2870 se
rect -4200 2636 -3566 2870
rect -6200 -6600 -5400 2568
tri -5400 2236 -5000 2636 nw
tri -5000 2070 -4434 2636 se
rect -4434 2372 -3566 2636
tri -3566 2372 -3068 2870 nw
tri -3000 2372 -2502 2870 se
rect -2502 2372 -1868 2870
tri -1868 2372 -1240 3000 nw
rect -4434 2138 -3800 2372
tri -3800 2138 -3566 2372 nw
tri -3234 2138 -3000 2372 se
rect -4434 2070 -4200 2138
rect -5000 -2919 -4200 2070
tri -4200 1738 -3800 2138 nw
tri -3800 1572 -3234 2138 se
rect -3234 1572 -3000 2138
rect -3800 -2421 -3000 1572
tri -3000 1240 -1868 2372 nw
tri 1240 1868 2372 3000 ne
tri 2372 2938 2434 3000 sw
tri 2870 2938 3000 3068 ne
rect 3000 2938 4002 3068
rect 2372 2372 2434 2938
tri 2434 2372 3000 2938 sw
tri 3000 2372 3566 2938 ne
rect 3566 2636 4002 2938
tri 4002 2636 4434 3068 sw
tri 4500 2636 5000 3136 ne
rect 5000 2636 5400 3136
rect 3566 2372 4434 2636
rect 2372 1868 3000 2372
tri 3000 1868 3504 2372 sw
tri 3566 1936 4002 2372 ne
rect 4002 2070 4434 2372
tri 4434 2070 5000 2636 sw
tri 5000 2236 5400 2636 ne
tri 5400 2568 6200 3368 sw
rect 4002 1936 5000 2070
tri 2372 1240 3000 1868 ne
rect 3000 1572 3504 1868
tri 3504 1572 3800 1868 sw
tri 4002 1738 4200 1936 ne
tri -5000 -3719 -4200 -2919 ne
tri -4200 -2987 -3800 -2587 sw
tri -3800 -2987 -3234 -2421 ne
rect -3234 -2987 -3000 -2421
rect -4200 -3221 -3800 -2987
tri -3800 -3221 -3566 -2987 sw
tri -3234 -3221 -3000 -2987 ne
tri -3000 -3068 -2021 -2089 sw
tri 1868 -2372 3000 -1240 se
rect 3000 -1572 3800 1572
rect 4200 1000 5000 1936
rect 5400 1000 6200 2568
rect 3000 -2138 3234 -1572
tri 3234 -2138 3800 -1572 nw
tri 3800 -2138 4200 -1738 se
rect 4200 -2070 5000 -1000
rect 4200 -2138 4434 -2070
tri 3000 -2372 3234 -2138 nw
tri 3566 -2372 3800 -2138 se
rect 3800 -2372 4434 -2138
tri 1240 -3000 1868 -2372 se
rect 1868 -2938 2434 -2372
tri 2434 -2938 3000 -2372 nw
tri 3000 -2938 3566 -2372 se
rect 3566 -2636 4434 -2372
tri 4434 -2636 5000 -2070 nw
tri 5000 -2636 5400 -2236 se
rect 5400 -2568 6200 -1000
rect 3566 -2870 4200 -2636
tri 4200 -2870 4434 -2636 nw
tri 4766 -2870 5000 -2636 se
rect 5000 -2870 5400 -2636
rect 3566 -2938 3634 -2870
rect 1868 -3000 2372 -2938
tri 2372 -3000 2434 -2938 nw
tri 2938 -3000 3000 -2938 se
rect 3000 -3000 3634 -2938
rect -3000 -3221 -2021 -3068
rect -4200 -3719 -3566 -3221
tri -4200 -4268 -3651 -3719 ne
rect -3651 -3787 -3566 -3719
tri -3566 -3787 -3000 -3221 sw
tri -3000 -3787 -2434 -3221 ne
rect -2434 -3787 -2021 -3221
rect -3651 -4268 -3000 -3787
tri -3000 -4268 -2519 -3787 sw
tri -2434 -4200 -2021 -3787 ne
tri -2021 -4200 -889 -3068 sw
rect 77 -3566 1806 -3000
tri 1806 -3566 2372 -3000 nw
tri 2372 -3566 2938 -3000 se
rect 2938 -3436 3634 -3000
tri 3634 -3436 4200 -2870 nw
tri 4268 -3368 4766 -2870 se
rect 4766 -3368 5400 -2870
tri 5400 -3368 6200 -2568 nw
tri 4200 -3436 4268 -3368 se
rect 2938 -3566 3068 -3436
rect 77 -3800 1572 -3566
tri 1572 -3800 1806 -3566 nw
tri 1936 -4002 2372 -3566 se
rect 2372 -4002 3068 -3566
tri 3068 -4002 3634 -3436 nw
tri 3634 -4002 4200 -3436 se
rect 4200 -4002 4268 -3436
tri 1738 -4200 1936 -4002 se
rect 1936 -4200 2502 -4002
tri -3651 -5400 -2519 -4268 ne
tri -2519 -4766 -2021 -4268 sw
tri -2021 -4766 -1455 -4200 ne
rect -1455 -4568 2502 -4200
tri 2502 -4568 3068 -4002 nw
tri 3136 -4500 3634 -4002 se
rect 3634 -4500 4268 -4002
tri 4268 -4500 5400 -3368 nw
tri 3068 -4568 3136 -4500 se
rect 3136 -4568 3368 -4500
rect -1455 -4766 2070 -4568
rect -2519 -5000 -2021 -4766
tri -2021 -5000 -1787 -4766 sw
tri -1455 -5000 -1221 -4766 ne
rect -1221 -5000 2070 -4766
tri 2070 -5000 2502 -4568 nw
tri 2636 -5000 3068 -4568 se
rect 3068 -5000 3368 -4568
rect -2519 -5400 -1787 -5000
tri -1787 -5400 -1387 -5000 sw
tri 2236 -5400 2636 -5000 se
rect 2636 -5400 3368 -5000
tri 3368 -5400 4268 -4500 nw
tri -2519 -6200 -1719 -5400 ne
rect -1719 -6200 2568 -5400
tri 2568 -6200 3368 -5400 nw
rect -6200 -7400 -5000 -6600
rect -5800 -9000 -5000 -7400
rect 5000 -9000 5800 -8600
<< inductor >>
rect -6600 -7800 6600 6600
<< end >>
