magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797385822
<< checkpaint >>
rect -20400 -21600 20400 20400
rect -19600 -22800 -14800 -21600
rect 14800 -22800 19600 -21600
<< metal6 >>
rect 11200 -200 12000 200
rect 12400 -200 13200 200
rect 13600 -200 14400 200
rect 14800 -200 15600 200
rect 16000 -200 16800 200
rect 17200 -200 18000 200
rect -3619 -18400 -2819 -10800
rect -3619 -19200 17600 -18400
rect 16800 -19600 17600 -19200
<< via6 >>
rect 11200 200 12000 1000
rect 11200 -1000 12000 -200
rect 12400 200 13200 1000
rect 12400 -1000 13200 -200
rect 13600 200 14400 1000
rect 13600 -1000 14400 -200
rect 14800 200 15600 1000
rect 14800 -1000 15600 -200
rect 16000 200 16800 1000
rect 16000 -1000 16800 -200
rect 17200 200 18000 1000
rect 17200 -1000 18000 -200
rect -3619 -10800 -2819 -10000
rect 16800 -20400 17600 -19600
<< metal7 >>
tri -8256 17200 -7456 18000 se
rect -7456 17200 7456 18000
tri 7456 17200 8256 18000 sw
tri -9276 16180 -8256 17200 se
rect -8256 16800 -7524 17200
tri -7524 16800 -7124 17200 nw
tri 7124 16800 7524 17200 ne
rect 7524 16800 8256 17200
rect -8256 16248 -8076 16800
tri -8076 16248 -7524 16800 nw
tri -7510 16248 -6958 16800 se
rect -6958 16566 6958 16800
tri 6958 16566 7192 16800 sw
tri 7524 16566 7758 16800 ne
rect 7758 16566 8256 16800
rect -6958 16248 7192 16566
rect -8256 16180 -8144 16248
tri -8144 16180 -8076 16248 nw
tri -10408 15048 -9276 16180 se
rect -9276 15682 -8642 16180
tri -8642 15682 -8144 16180 nw
tri -8076 15682 -7510 16248 se
rect -7510 16000 7192 16248
tri 7192 16000 7758 16566 sw
tri 7758 16068 8256 16566 ne
tri 8256 16068 9388 17200 sw
tri 8256 16000 8324 16068 ne
rect 8324 16000 9388 16068
rect -7510 15682 -6944 16000
tri -6944 15682 -6626 16000 nw
rect -9276 15116 -9208 15682
tri -9208 15116 -8642 15682 nw
tri -8642 15116 -8076 15682 se
rect -8076 15366 -7260 15682
tri -7260 15366 -6944 15682 nw
tri 6626 15600 7026 16000 ne
rect 7026 15600 7758 16000
tri -6694 15366 -6460 15600 se
rect -6460 15366 6460 15600
tri 6460 15366 6694 15600 sw
tri 7026 15366 7260 15600 ne
rect 7260 15434 7758 15600
tri 7758 15434 8324 16000 sw
tri 8324 15434 8890 16000 ne
rect 8890 15434 9388 16000
rect 7260 15366 8324 15434
rect -8076 15116 -7826 15366
tri -9276 15048 -9208 15116 nw
tri -11540 13916 -10408 15048 se
rect -10408 14550 -9774 15048
tri -9774 14550 -9276 15048 nw
tri -9208 14550 -8642 15116 se
rect -8642 14800 -7826 15116
tri -7826 14800 -7260 15366 nw
tri -7260 14800 -6694 15366 se
rect -6694 14800 6694 15366
tri 6694 14800 7260 15366 sw
tri 7260 14800 7826 15366 ne
rect 7826 14868 8324 15366
tri 8324 14868 8890 15434 sw
tri 8890 14936 9388 15434 ne
tri 9388 14936 10520 16068 sw
tri 9388 14868 9456 14936 ne
rect 9456 14868 10520 14936
rect 7826 14800 8890 14868
rect -8642 14550 -8076 14800
tri -8076 14550 -7826 14800 nw
tri -7510 14550 -7260 14800 se
rect -7260 14550 -6528 14800
rect -10408 13984 -10340 14550
tri -10340 13984 -9774 14550 nw
tri -9774 13984 -9208 14550 se
rect -9208 14052 -8574 14550
tri -8574 14052 -8076 14550 nw
tri -8008 14052 -7510 14550 se
rect -7510 14400 -6528 14550
tri -6528 14400 -6128 14800 nw
tri 6128 14400 6528 14800 ne
rect 6528 14400 7260 14800
rect -7510 14052 -6876 14400
tri -6876 14052 -6528 14400 nw
tri -6310 14052 -5962 14400 se
rect -5962 14052 5962 14400
tri 5962 14052 6310 14400 sw
tri 6528 14166 6762 14400 ne
rect 6762 14234 7260 14400
tri 7260 14234 7826 14800 sw
tri 7826 14234 8392 14800 ne
rect 8392 14302 8890 14800
tri 8890 14302 9456 14868 sw
tri 9456 14302 10022 14868 ne
rect 10022 14302 10520 14868
rect 8392 14234 9456 14302
rect 6762 14166 7826 14234
rect -9208 13984 -9140 14052
tri -10408 13916 -10340 13984 nw
tri -12672 12784 -11540 13916 se
rect -11540 13418 -10906 13916
tri -10906 13418 -10408 13916 nw
tri -10340 13418 -9774 13984 se
rect -9774 13486 -9140 13984
tri -9140 13486 -8574 14052 nw
tri -8574 13486 -8008 14052 se
rect -8008 13554 -7374 14052
tri -7374 13554 -6876 14052 nw
tri -6808 13554 -6310 14052 se
rect -6310 13600 6310 14052
tri 6310 13600 6762 14052 sw
tri 6762 13600 7328 14166 ne
rect 7328 13668 7826 14166
tri 7826 13668 8392 14234 sw
tri 8392 13668 8958 14234 ne
rect 8958 13736 9456 14234
tri 9456 13736 10022 14302 sw
tri 10022 13804 10520 14302 ne
tri 10520 13804 11652 14936 sw
tri 10520 13736 10588 13804 ne
rect 10588 13736 11652 13804
rect 8958 13668 10022 13736
rect 7328 13600 8392 13668
rect -6310 13554 -5676 13600
tri -5676 13554 -5630 13600 nw
rect -8008 13486 -7940 13554
rect -9774 13418 -9208 13486
tri -9208 13418 -9140 13486 nw
rect -11540 12852 -11472 13418
tri -11472 12852 -10906 13418 nw
tri -10906 12852 -10340 13418 se
rect -10340 12920 -9706 13418
tri -9706 12920 -9208 13418 nw
tri -9140 12920 -8574 13486 se
rect -8574 12988 -7940 13486
tri -7940 12988 -7374 13554 nw
tri -7374 12988 -6808 13554 se
rect -6808 13200 -6030 13554
tri -6030 13200 -5676 13554 nw
tri 5630 13200 6030 13600 ne
rect 6030 13200 6762 13600
rect -6808 12988 -6264 13200
rect -8574 12920 -8008 12988
tri -8008 12920 -7940 12988 nw
rect -10340 12852 -10272 12920
tri -11540 12784 -11472 12852 nw
tri -13804 11652 -12672 12784 se
rect -12672 12286 -12038 12784
tri -12038 12286 -11540 12784 nw
tri -11472 12286 -10906 12852 se
rect -10906 12354 -10272 12852
tri -10272 12354 -9706 12920 nw
tri -9706 12354 -9140 12920 se
rect -9140 12422 -8506 12920
tri -8506 12422 -8008 12920 nw
tri -7940 12422 -7374 12988 se
rect -7374 12966 -6264 12988
tri -6264 12966 -6030 13200 nw
tri -5698 12966 -5464 13200 se
rect -5464 12966 5464 13200
tri 5464 12966 5698 13200 sw
tri 6030 12966 6264 13200 ne
rect 6264 13034 6762 13200
tri 6762 13034 7328 13600 sw
tri 7328 13034 7894 13600 ne
rect 7894 13102 8392 13600
tri 8392 13102 8958 13668 sw
tri 8958 13102 9524 13668 ne
rect 9524 13170 10022 13668
tri 10022 13170 10588 13736 sw
tri 10588 13170 11154 13736 ne
rect 11154 13170 11652 13736
rect 9524 13102 10588 13170
rect 7894 13034 8958 13102
rect 6264 12966 7328 13034
rect -7374 12422 -6808 12966
tri -6808 12422 -6264 12966 nw
rect -9140 12354 -9072 12422
rect -10906 12286 -10340 12354
tri -10340 12286 -10272 12354 nw
rect -12672 11720 -12604 12286
tri -12604 11720 -12038 12286 nw
tri -12038 11720 -11472 12286 se
rect -11472 11788 -10838 12286
tri -10838 11788 -10340 12286 nw
tri -10272 11788 -9706 12354 se
rect -9706 11856 -9072 12354
tri -9072 11856 -8506 12422 nw
tri -8506 11856 -7940 12422 se
rect -7940 11924 -7306 12422
tri -7306 11924 -6808 12422 nw
tri -6264 12400 -5698 12966 se
rect -5698 12400 5698 12966
tri 5698 12400 6264 12966 sw
tri 6264 12400 6830 12966 ne
rect 6830 12468 7328 12966
tri 7328 12468 7894 13034 sw
tri 7894 12468 8460 13034 ne
rect 8460 12536 8958 13034
tri 8958 12536 9524 13102 sw
tri 9524 12536 10090 13102 ne
rect 10090 12604 10588 13102
tri 10588 12604 11154 13170 sw
tri 11154 12672 11652 13170 ne
tri 11652 12672 12784 13804 sw
tri 11652 12604 11720 12672 ne
rect 11720 12604 12784 12672
rect 10090 12536 11154 12604
rect 8460 12468 9524 12536
rect 6830 12400 7894 12468
tri -6740 11924 -6264 12400 se
rect -6264 11924 -5608 12400
tri -5608 11924 -5132 12400 nw
tri 5132 12000 5532 12400 ne
rect 5532 12000 6264 12400
tri -5042 11924 -4966 12000 se
rect -4966 11924 4966 12000
rect -7940 11856 -7872 11924
rect -9706 11788 -9140 11856
tri -9140 11788 -9072 11856 nw
rect -11472 11720 -11404 11788
tri -12672 11652 -12604 11720 nw
tri -14936 10520 -13804 11652 se
rect -13804 11154 -13170 11652
tri -13170 11154 -12672 11652 nw
tri -12604 11154 -12038 11720 se
rect -12038 11222 -11404 11720
tri -11404 11222 -10838 11788 nw
tri -10838 11222 -10272 11788 se
rect -10272 11290 -9638 11788
tri -9638 11290 -9140 11788 nw
tri -9072 11290 -8506 11856 se
rect -8506 11358 -7872 11856
tri -7872 11358 -7306 11924 nw
tri -7306 11358 -6740 11924 se
rect -6740 11766 -5766 11924
tri -5766 11766 -5608 11924 nw
tri -5200 11766 -5042 11924 se
rect -5042 11766 4966 11924
tri 4966 11766 5200 12000 sw
tri 5532 11766 5766 12000 ne
rect 5766 11834 6264 12000
tri 6264 11834 6830 12400 sw
tri 6830 11834 7396 12400 ne
rect 7396 11902 7894 12400
tri 7894 11902 8460 12468 sw
tri 8460 11902 9026 12468 ne
rect 9026 11970 9524 12468
tri 9524 11970 10090 12536 sw
tri 10090 11970 10656 12536 ne
rect 10656 12038 11154 12536
tri 11154 12038 11720 12604 sw
tri 11720 12038 12286 12604 ne
rect 12286 12038 12784 12604
rect 10656 11970 11720 12038
rect 9026 11902 10090 11970
rect 7396 11834 8460 11902
rect 5766 11766 6830 11834
rect -6740 11358 -6332 11766
rect -8506 11290 -7940 11358
tri -7940 11290 -7872 11358 nw
rect -10272 11222 -10204 11290
rect -12038 11154 -11472 11222
tri -11472 11154 -11404 11222 nw
rect -13804 10588 -13736 11154
tri -13736 10588 -13170 11154 nw
tri -13170 10588 -12604 11154 se
rect -12604 10656 -11970 11154
tri -11970 10656 -11472 11154 nw
tri -11404 10656 -10838 11222 se
rect -10838 10724 -10204 11222
tri -10204 10724 -9638 11290 nw
tri -9638 10724 -9072 11290 se
rect -9072 10792 -8438 11290
tri -8438 10792 -7940 11290 nw
tri -7872 10792 -7306 11358 se
rect -7306 11200 -6332 11358
tri -6332 11200 -5766 11766 nw
tri -5766 11200 -5200 11766 se
rect -5200 11200 5200 11766
tri 5200 11200 5766 11766 sw
tri 5766 11200 6332 11766 ne
rect 6332 11268 6830 11766
tri 6830 11268 7396 11834 sw
tri 7396 11268 7962 11834 ne
rect 7962 11336 8460 11834
tri 8460 11336 9026 11902 sw
tri 9026 11336 9592 11902 ne
rect 9592 11404 10090 11902
tri 10090 11404 10656 11970 sw
tri 10656 11404 11222 11970 ne
rect 11222 11472 11720 11970
tri 11720 11472 12286 12038 sw
tri 12286 11540 12784 12038 ne
tri 12784 11540 13916 12672 sw
tri 12784 11472 12852 11540 ne
rect 12852 11472 13916 11540
rect 11222 11404 12286 11472
rect 9592 11336 10656 11404
rect 7962 11268 9026 11336
rect 6332 11200 7396 11268
rect -7306 10792 -6740 11200
tri -6740 10792 -6332 11200 nw
tri -6174 10792 -5766 11200 se
rect -5766 10800 -5034 11200
tri -5034 10800 -4634 11200 nw
tri 4634 10800 5034 11200 ne
rect 5034 10800 5766 11200
rect -5766 10792 -5540 10800
rect -9072 10724 -9004 10792
rect -10838 10656 -10272 10724
tri -10272 10656 -10204 10724 nw
rect -12604 10588 -12536 10656
tri -13804 10520 -13736 10588 nw
tri -16068 9388 -14936 10520 se
rect -14936 10022 -14302 10520
tri -14302 10022 -13804 10520 nw
tri -13736 10022 -13170 10588 se
rect -13170 10090 -12536 10588
tri -12536 10090 -11970 10656 nw
tri -11970 10090 -11404 10656 se
rect -11404 10158 -10770 10656
tri -10770 10158 -10272 10656 nw
tri -10204 10158 -9638 10724 se
rect -9638 10226 -9004 10724
tri -9004 10226 -8438 10792 nw
tri -8438 10226 -7872 10792 se
rect -7872 10294 -7238 10792
tri -7238 10294 -6740 10792 nw
tri -6672 10294 -6174 10792 se
rect -6174 10294 -5540 10792
tri -5540 10294 -5034 10800 nw
tri -4974 10294 -4468 10800 se
rect -4468 10294 4468 10800
tri 4468 10294 4974 10800 sw
tri 5034 10566 5268 10800 ne
rect 5268 10634 5766 10800
tri 5766 10634 6332 11200 sw
tri 6332 10634 6898 11200 ne
rect 6898 10702 7396 11200
tri 7396 10702 7962 11268 sw
tri 7962 10702 8528 11268 ne
rect 8528 10770 9026 11268
tri 9026 10770 9592 11336 sw
tri 9592 10770 10158 11336 ne
rect 10158 10838 10656 11336
tri 10656 10838 11222 11404 sw
tri 11222 10838 11788 11404 ne
rect 11788 10906 12286 11404
tri 12286 10906 12852 11472 sw
tri 12852 10906 13418 11472 ne
rect 13418 10906 13916 11472
rect 11788 10838 12852 10906
rect 10158 10770 11222 10838
rect 8528 10702 9592 10770
rect 6898 10634 7962 10702
rect 5268 10566 6332 10634
rect -7872 10226 -7804 10294
rect -9638 10158 -9072 10226
tri -9072 10158 -9004 10226 nw
rect -11404 10090 -11336 10158
rect -13170 10022 -12604 10090
tri -12604 10022 -12536 10090 nw
rect -14936 9456 -14868 10022
tri -14868 9456 -14302 10022 nw
tri -14302 9456 -13736 10022 se
rect -13736 9524 -13102 10022
tri -13102 9524 -12604 10022 nw
tri -12536 9524 -11970 10090 se
rect -11970 9592 -11336 10090
tri -11336 9592 -10770 10158 nw
tri -10770 9592 -10204 10158 se
rect -10204 9660 -9570 10158
tri -9570 9660 -9072 10158 nw
tri -9004 9660 -8438 10226 se
rect -8438 9728 -7804 10226
tri -7804 9728 -7238 10294 nw
tri -7238 9728 -6672 10294 se
rect -6672 9796 -6038 10294
tri -6038 9796 -5540 10294 nw
tri -5472 9796 -4974 10294 se
rect -4974 10000 4974 10294
tri 4974 10000 5268 10294 sw
tri 5268 10000 5834 10566 ne
rect 5834 10068 6332 10566
tri 6332 10068 6898 10634 sw
tri 6898 10068 7464 10634 ne
rect 7464 10136 7962 10634
tri 7962 10136 8528 10702 sw
tri 8528 10136 9094 10702 ne
rect 9094 10204 9592 10702
tri 9592 10204 10158 10770 sw
tri 10158 10204 10724 10770 ne
rect 10724 10272 11222 10770
tri 11222 10272 11788 10838 sw
tri 11788 10272 12354 10838 ne
rect 12354 10340 12852 10838
tri 12852 10340 13418 10906 sw
tri 13418 10408 13916 10906 ne
tri 13916 10408 15048 11540 sw
tri 13916 10340 13984 10408 ne
rect 13984 10340 15048 10408
rect 12354 10272 13418 10340
rect 10724 10204 11788 10272
rect 9094 10136 10158 10204
rect 7464 10068 8528 10136
rect 5834 10000 6898 10068
rect -4974 9796 -4340 10000
tri -4340 9796 -4136 10000 nw
rect -6672 9728 -6604 9796
rect -8438 9660 -7872 9728
tri -7872 9660 -7804 9728 nw
rect -10204 9592 -10136 9660
rect -11970 9524 -11404 9592
tri -11404 9524 -11336 9592 nw
rect -13736 9456 -13668 9524
tri -14936 9388 -14868 9456 nw
tri -17200 8256 -16068 9388 se
rect -16068 8890 -15434 9388
tri -15434 8890 -14936 9388 nw
tri -14868 8890 -14302 9456 se
rect -14302 8958 -13668 9456
tri -13668 8958 -13102 9524 nw
tri -13102 8958 -12536 9524 se
rect -12536 9026 -11902 9524
tri -11902 9026 -11404 9524 nw
tri -11336 9026 -10770 9592 se
rect -10770 9094 -10136 9592
tri -10136 9094 -9570 9660 nw
tri -9570 9094 -9004 9660 se
rect -9004 9162 -8370 9660
tri -8370 9162 -7872 9660 nw
tri -7804 9162 -7238 9728 se
rect -7238 9230 -6604 9728
tri -6604 9230 -6038 9796 nw
tri -6038 9230 -5472 9796 se
rect -7238 9162 -6672 9230
tri -6672 9162 -6604 9230 nw
rect -9004 9094 -8936 9162
rect -10770 9026 -10204 9094
tri -10204 9026 -10136 9094 nw
rect -12536 8958 -12468 9026
rect -14302 8890 -13736 8958
tri -13736 8890 -13668 8958 nw
rect -16068 8324 -16000 8890
tri -16000 8324 -15434 8890 nw
tri -15434 8324 -14868 8890 se
rect -14868 8392 -14234 8890
tri -14234 8392 -13736 8890 nw
tri -13668 8392 -13102 8958 se
rect -13102 8460 -12468 8958
tri -12468 8460 -11902 9026 nw
tri -11902 8460 -11336 9026 se
rect -11336 8528 -10702 9026
tri -10702 8528 -10204 9026 nw
tri -10136 8528 -9570 9094 se
rect -9570 8596 -8936 9094
tri -8936 8596 -8370 9162 nw
tri -8370 8596 -7804 9162 se
rect -7804 8664 -7170 9162
tri -7170 8664 -6672 9162 nw
tri -6604 8664 -6038 9230 se
rect -6038 8664 -5472 9230
tri -5472 8664 -4340 9796 nw
tri 4136 8868 5268 10000 ne
tri 5268 9434 5834 10000 sw
tri 5834 9434 6400 10000 ne
rect 6400 9502 6898 10000
tri 6898 9502 7464 10068 sw
tri 7464 9502 8030 10068 ne
rect 8030 9570 8528 10068
tri 8528 9570 9094 10136 sw
tri 9094 9570 9660 10136 ne
rect 9660 9638 10158 10136
tri 10158 9638 10724 10204 sw
tri 10724 9638 11290 10204 ne
rect 11290 9706 11788 10204
tri 11788 9706 12354 10272 sw
tri 12354 9706 12920 10272 ne
rect 12920 9774 13418 10272
tri 13418 9774 13984 10340 sw
tri 13984 9774 14550 10340 ne
rect 14550 9774 15048 10340
rect 12920 9706 13984 9774
rect 11290 9638 12354 9706
rect 9660 9570 10724 9638
rect 8030 9502 9094 9570
rect 6400 9434 7464 9502
rect 5268 8868 5834 9434
tri 5834 8868 6400 9434 sw
tri 6400 8868 6966 9434 ne
rect 6966 8936 7464 9434
tri 7464 8936 8030 9502 sw
tri 8030 8936 8596 9502 ne
rect 8596 9004 9094 9502
tri 9094 9004 9660 9570 sw
tri 9660 9004 10226 9570 ne
rect 10226 9072 10724 9570
tri 10724 9072 11290 9638 sw
tri 11290 9072 11856 9638 ne
rect 11856 9140 12354 9638
tri 12354 9140 12920 9706 sw
tri 12920 9140 13486 9706 ne
rect 13486 9208 13984 9706
tri 13984 9208 14550 9774 sw
tri 14550 9276 15048 9774 ne
tri 15048 9276 16180 10408 sw
tri 15048 9208 15116 9276 ne
rect 15116 9208 16180 9276
rect 13486 9140 14550 9208
rect 11856 9072 12920 9140
rect 10226 9004 11290 9072
rect 8596 8936 9660 9004
rect 6966 8868 8030 8936
rect -7804 8596 -7736 8664
rect -9570 8528 -9004 8596
tri -9004 8528 -8936 8596 nw
rect -11336 8460 -11268 8528
rect -13102 8392 -12536 8460
tri -12536 8392 -12468 8460 nw
rect -14868 8324 -14800 8392
tri -16068 8256 -16000 8324 nw
tri -18000 7456 -17200 8256 se
rect -17200 7758 -16566 8256
tri -16566 7758 -16068 8256 nw
tri -16000 7758 -15434 8324 se
rect -15434 7826 -14800 8324
tri -14800 7826 -14234 8392 nw
tri -14234 7826 -13668 8392 se
rect -13668 7894 -13034 8392
tri -13034 7894 -12536 8392 nw
tri -12468 7894 -11902 8460 se
rect -11902 7962 -11268 8460
tri -11268 7962 -10702 8528 nw
tri -10702 7962 -10136 8528 se
rect -10136 8030 -9502 8528
tri -9502 8030 -9004 8528 nw
tri -8936 8030 -8370 8596 se
rect -8370 8098 -7736 8596
tri -7736 8098 -7170 8664 nw
tri -7170 8098 -6604 8664 se
rect -8370 8030 -7804 8098
tri -7804 8030 -7736 8098 nw
rect -10136 7962 -10068 8030
rect -11902 7894 -11336 7962
tri -11336 7894 -11268 7962 nw
rect -13668 7826 -13600 7894
rect -15434 7758 -14868 7826
tri -14868 7758 -14800 7826 nw
rect -17200 7524 -16800 7758
tri -16800 7524 -16566 7758 nw
tri -16234 7524 -16000 7758 se
rect -16000 7524 -15366 7758
rect -18000 -18400 -17200 7456
tri -17200 7124 -16800 7524 nw
tri -16800 6958 -16234 7524 se
rect -16234 7260 -15366 7524
tri -15366 7260 -14868 7758 nw
tri -14800 7260 -14234 7826 se
rect -14234 7328 -13600 7826
tri -13600 7328 -13034 7894 nw
tri -13034 7328 -12468 7894 se
rect -12468 7396 -11834 7894
tri -11834 7396 -11336 7894 nw
tri -11268 7396 -10702 7962 se
rect -10702 7464 -10068 7962
tri -10068 7464 -9502 8030 nw
tri -9502 7464 -8936 8030 se
rect -8936 7532 -8302 8030
tri -8302 7532 -7804 8030 nw
tri -7736 7532 -7170 8098 se
rect -7170 7532 -6604 8098
tri -6604 7532 -5472 8664 nw
tri 5268 7736 6400 8868 ne
tri 6400 8302 6966 8868 sw
tri 6966 8302 7532 8868 ne
rect 7532 8370 8030 8868
tri 8030 8370 8596 8936 sw
tri 8596 8370 9162 8936 ne
rect 9162 8438 9660 8936
tri 9660 8438 10226 9004 sw
tri 10226 8438 10792 9004 ne
rect 10792 8506 11290 9004
tri 11290 8506 11856 9072 sw
tri 11856 8506 12422 9072 ne
rect 12422 8574 12920 9072
tri 12920 8574 13486 9140 sw
tri 13486 8574 14052 9140 ne
rect 14052 8642 14550 9140
tri 14550 8642 15116 9208 sw
tri 15116 8642 15682 9208 ne
rect 15682 8642 16180 9208
rect 14052 8574 15116 8642
rect 12422 8506 13486 8574
rect 10792 8438 11856 8506
rect 9162 8370 10226 8438
rect 7532 8302 8596 8370
rect 6400 7736 6966 8302
tri 6966 7736 7532 8302 sw
tri 7532 7736 8098 8302 ne
rect 8098 7804 8596 8302
tri 8596 7804 9162 8370 sw
tri 9162 7804 9728 8370 ne
rect 9728 7872 10226 8370
tri 10226 7872 10792 8438 sw
tri 10792 7872 11358 8438 ne
rect 11358 7940 11856 8438
tri 11856 7940 12422 8506 sw
tri 12422 7940 12988 8506 ne
rect 12988 8008 13486 8506
tri 13486 8008 14052 8574 sw
tri 14052 8076 14550 8574 ne
rect 14550 8076 15116 8574
tri 15116 8076 15682 8642 sw
tri 15682 8144 16180 8642 ne
tri 16180 8256 17200 9276 sw
rect 16180 8144 17200 8256
tri 16180 8076 16248 8144 ne
rect 16248 8076 17200 8144
rect 12988 7940 14052 8008
rect 11358 7872 12422 7940
rect 9728 7804 10792 7872
rect 8098 7736 9162 7804
rect -8936 7464 -8868 7532
rect -10702 7396 -10136 7464
tri -10136 7396 -10068 7464 nw
rect -12468 7328 -12400 7396
rect -14234 7260 -13668 7328
tri -13668 7260 -13600 7328 nw
rect -16234 7026 -15600 7260
tri -15600 7026 -15366 7260 nw
tri -15034 7026 -14800 7260 se
rect -14800 7026 -14166 7260
rect -16234 6958 -16000 7026
rect -16800 -7807 -16000 6958
tri -16000 6626 -15600 7026 nw
tri -15600 6460 -15034 7026 se
rect -15034 6762 -14166 7026
tri -14166 6762 -13668 7260 nw
tri -13600 6762 -13034 7328 se
rect -13034 6830 -12400 7328
tri -12400 6830 -11834 7396 nw
tri -11834 6830 -11268 7396 se
rect -11268 6898 -10634 7396
tri -10634 6898 -10136 7396 nw
tri -10068 6898 -9502 7464 se
rect -9502 6966 -8868 7464
tri -8868 6966 -8302 7532 nw
tri -8302 6966 -7736 7532 se
rect -9502 6898 -8936 6966
tri -8936 6898 -8868 6966 nw
rect -11268 6830 -11200 6898
rect -13034 6762 -12468 6830
tri -12468 6762 -12400 6830 nw
rect -15034 6528 -14400 6762
tri -14400 6528 -14166 6762 nw
tri -13834 6528 -13600 6762 se
rect -13600 6528 -12966 6762
rect -15034 6460 -14800 6528
rect -15600 -7309 -14800 6460
tri -14800 6128 -14400 6528 nw
tri -14400 5962 -13834 6528 se
rect -13834 6264 -12966 6528
tri -12966 6264 -12468 6762 nw
tri -12400 6264 -11834 6830 se
rect -11834 6332 -11200 6830
tri -11200 6332 -10634 6898 nw
tri -10634 6332 -10068 6898 se
rect -10068 6400 -9434 6898
tri -9434 6400 -8936 6898 nw
tri -8868 6400 -8302 6966 se
rect -8302 6400 -7736 6966
tri -7736 6400 -6604 7532 nw
tri 6400 6604 7532 7736 ne
tri 7532 7170 8098 7736 sw
tri 8098 7170 8664 7736 ne
rect 8664 7238 9162 7736
tri 9162 7238 9728 7804 sw
tri 9728 7238 10294 7804 ne
rect 10294 7306 10792 7804
tri 10792 7306 11358 7872 sw
tri 11358 7306 11924 7872 ne
rect 11924 7374 12422 7872
tri 12422 7374 12988 7940 sw
tri 12988 7374 13554 7940 ne
rect 13554 7826 14052 7940
tri 14052 7826 14234 8008 sw
tri 14550 7826 14800 8076 ne
rect 14800 7826 15682 8076
rect 13554 7374 14234 7826
rect 11924 7306 12988 7374
rect 10294 7238 11358 7306
rect 8664 7170 9728 7238
rect 7532 6604 8098 7170
tri 8098 6604 8664 7170 sw
tri 8664 6604 9230 7170 ne
rect 9230 6672 9728 7170
tri 9728 6672 10294 7238 sw
tri 10294 6740 10792 7238 ne
rect 10792 6740 11358 7238
tri 11358 6740 11924 7306 sw
tri 11924 6808 12422 7306 ne
rect 12422 6808 12988 7306
tri 12988 6808 13554 7374 sw
tri 13554 6876 14052 7374 ne
rect 14052 7260 14234 7374
tri 14234 7260 14800 7826 sw
tri 14800 7260 15366 7826 ne
rect 15366 7524 15682 7826
tri 15682 7524 16234 8076 sw
tri 16248 7524 16800 8076 ne
rect 16800 7524 17200 8076
rect 15366 7260 16234 7524
rect 14052 6876 14800 7260
tri 14800 6876 15184 7260 sw
tri 15366 6944 15682 7260 ne
rect 15682 6958 16234 7260
tri 16234 6958 16800 7524 sw
tri 16800 7124 17200 7524 ne
tri 17200 7456 18000 8256 sw
rect 15682 6944 16800 6958
rect 9230 6604 10294 6672
rect -10068 6332 -10000 6400
rect -11834 6264 -11268 6332
tri -11268 6264 -11200 6332 nw
rect -13834 6030 -13200 6264
tri -13200 6030 -12966 6264 nw
tri -12634 6030 -12400 6264 se
rect -12400 6030 -11766 6264
rect -13834 5962 -13600 6030
rect -14400 -6811 -13600 5962
tri -13600 5630 -13200 6030 nw
tri -13200 5464 -12634 6030 se
rect -12634 5766 -11766 6030
tri -11766 5766 -11268 6264 nw
tri -11200 5766 -10634 6332 se
rect -10634 5834 -10000 6332
tri -10000 5834 -9434 6400 nw
tri -9434 5834 -8868 6400 se
rect -10634 5766 -10068 5834
tri -10068 5766 -10000 5834 nw
rect -12634 5532 -12000 5766
tri -12000 5532 -11766 5766 nw
tri -11434 5532 -11200 5766 se
rect -11200 5532 -10566 5766
rect -12634 5464 -12400 5532
rect -13200 -6313 -12400 5464
tri -12400 5132 -12000 5532 nw
tri -12000 4966 -11434 5532 se
rect -11434 5268 -10566 5532
tri -10566 5268 -10068 5766 nw
tri -10000 5268 -9434 5834 se
rect -9434 5268 -8868 5834
tri -8868 5268 -7736 6400 nw
tri 7532 5472 8664 6604 ne
tri 8664 6038 9230 6604 sw
tri 9230 6038 9796 6604 ne
rect 9796 6332 10294 6604
tri 10294 6332 10634 6672 sw
tri 10792 6332 11200 6740 ne
rect 11200 6332 11924 6740
rect 9796 6038 10634 6332
rect 8664 5472 9230 6038
tri 9230 5472 9796 6038 sw
tri 9796 5540 10294 6038 ne
rect 10294 5766 10634 6038
tri 10634 5766 11200 6332 sw
tri 11200 5766 11766 6332 ne
rect 11766 6264 11924 6332
tri 11924 6264 12400 6740 sw
tri 12422 6264 12966 6808 ne
rect 12966 6528 13554 6808
tri 13554 6528 13834 6808 sw
tri 14052 6528 14400 6876 ne
rect 14400 6528 15184 6876
rect 12966 6264 13834 6528
rect 11766 6030 12400 6264
tri 12400 6030 12634 6264 sw
tri 12966 6030 13200 6264 ne
rect 13200 6030 13834 6264
rect 11766 5766 12634 6030
rect 10294 5540 11200 5766
rect -11434 5034 -10800 5268
tri -10800 5034 -10566 5268 nw
tri -10234 5034 -10000 5268 se
rect -11434 4966 -11200 5034
rect -12000 -5608 -11200 4966
tri -11200 4634 -10800 5034 nw
tri -10800 4468 -10234 5034 se
rect -10234 4468 -10000 5034
rect -10800 -5317 -10000 4468
tri -10000 4136 -8868 5268 nw
tri 8664 4340 9796 5472 ne
tri 9796 5034 10234 5472 sw
tri 10294 5034 10800 5540 ne
rect 10800 5532 11200 5540
tri 11200 5532 11434 5766 sw
tri 11766 5532 12000 5766 ne
rect 12000 5532 12634 5766
rect 10800 5034 11434 5532
rect 9796 4468 10234 5034
tri 10234 4468 10800 5034 sw
tri 10800 4634 11200 5034 ne
rect 11200 4966 11434 5034
tri 11434 4966 12000 5532 sw
tri 12000 5132 12400 5532 ne
rect 12400 5464 12634 5532
tri 12634 5464 13200 6030 sw
tri 13200 5630 13600 6030 ne
rect 13600 5962 13834 6030
tri 13834 5962 14400 6528 sw
tri 14400 6128 14800 6528 ne
rect 14800 6460 15184 6528
tri 15184 6460 15600 6876 sw
tri 15682 6626 16000 6944 ne
rect 9796 4340 10800 4468
tri 9796 4136 10000 4340 ne
tri -11200 -5608 -11075 -5483 sw
rect -12000 -5815 -11075 -5608
tri -16800 -8607 -16000 -7807 ne
tri -16000 -7875 -15600 -7475 sw
tri -15600 -7875 -15034 -7309 ne
rect -15034 -7377 -14800 -7309
tri -14800 -7377 -14400 -6977 sw
tri -14400 -7377 -13834 -6811 ne
rect -13834 -6876 -13600 -6811
tri -13600 -6876 -13203 -6479 sw
rect -13834 -6879 -13203 -6876
tri -13203 -6879 -13200 -6876 sw
tri -13200 -6879 -12634 -6313 ne
rect -12634 -6381 -12400 -6313
tri -12400 -6381 -12000 -5981 sw
tri -12000 -6381 -11434 -5815 ne
rect -11434 -5883 -11075 -5815
tri -11075 -5883 -10800 -5608 sw
tri -10800 -5883 -10234 -5317 ne
rect -10234 -5540 -10000 -5317
tri -10000 -5540 -9445 -4985 sw
tri 8868 -5268 10000 -4136 se
rect 10000 -4468 10800 4340
rect 11200 1000 12000 4966
rect 12400 1000 13200 5464
rect 13600 1000 14400 5962
rect 14800 1000 15600 6460
rect 16000 1000 16800 6944
rect 17200 1000 18000 7456
rect 10000 -5034 10234 -4468
tri 10234 -5034 10800 -4468 nw
tri 10800 -5034 11200 -4634 se
rect 11200 -4966 12000 -1000
rect 11200 -5034 11434 -4966
tri 10000 -5268 10234 -5034 nw
tri 10566 -5268 10800 -5034 se
rect 10800 -5268 11434 -5034
rect -10234 -5883 -9445 -5540
rect -11434 -6117 -10800 -5883
tri -10800 -6117 -10566 -5883 sw
tri -10234 -6117 -10000 -5883 ne
rect -10000 -6117 -9445 -5883
rect -11434 -6381 -10566 -6117
rect -12634 -6808 -12000 -6381
tri -12000 -6808 -11573 -6381 sw
tri -11434 -6740 -11075 -6381 ne
rect -11075 -6672 -10566 -6381
tri -10566 -6672 -10011 -6117 sw
tri -10000 -6672 -9445 -6117 ne
tri -9445 -6672 -8313 -5540 sw
tri 7736 -6400 8868 -5268 se
rect 8868 -5834 9434 -5268
tri 9434 -5834 10000 -5268 nw
tri 10000 -5834 10566 -5268 se
rect 10566 -5532 11434 -5268
tri 11434 -5532 12000 -4966 nw
tri 12000 -5532 12400 -5132 se
rect 12400 -5464 13200 -1000
rect 12400 -5532 12634 -5464
rect 10566 -5766 11200 -5532
tri 11200 -5766 11434 -5532 nw
tri 11766 -5766 12000 -5532 se
rect 12000 -5766 12634 -5532
rect 10566 -5834 10634 -5766
tri 8868 -6400 9434 -5834 nw
tri 9434 -6400 10000 -5834 se
rect 10000 -6332 10634 -5834
tri 10634 -6332 11200 -5766 nw
tri 11200 -6332 11766 -5766 se
rect 11766 -6030 12634 -5766
tri 12634 -6030 13200 -5464 nw
tri 13200 -6030 13600 -5630 se
rect 13600 -5962 14400 -1000
rect 13600 -6030 13834 -5962
rect 11766 -6264 12400 -6030
tri 12400 -6264 12634 -6030 nw
tri 12966 -6264 13200 -6030 se
rect 13200 -6264 13834 -6030
rect 11766 -6332 11834 -6264
rect 10000 -6400 10068 -6332
rect -11075 -6740 -10011 -6672
tri -10011 -6740 -9943 -6672 sw
rect -12634 -6879 -11573 -6808
rect -13834 -7113 -13200 -6879
tri -13200 -7113 -12966 -6879 sw
tri -12634 -7113 -12400 -6879 ne
rect -12400 -7113 -11573 -6879
rect -13834 -7377 -12966 -7113
rect -15034 -7611 -14400 -7377
tri -14400 -7611 -14166 -7377 sw
tri -13834 -7611 -13600 -7377 ne
rect -13600 -7611 -12966 -7377
rect -15034 -7875 -14166 -7611
rect -16000 -8144 -15600 -7875
tri -15600 -8144 -15331 -7875 sw
tri -15034 -8109 -14800 -7875 ne
rect -14800 -8076 -14166 -7875
tri -14166 -8076 -13701 -7611 sw
tri -13600 -8008 -13203 -7611 ne
rect -13203 -7679 -12966 -7611
tri -12966 -7679 -12400 -7113 sw
tri -12400 -7679 -11834 -7113 ne
rect -11834 -7306 -11573 -7113
tri -11573 -7306 -11075 -6808 sw
tri -11075 -7306 -10509 -6740 ne
rect -10509 -7238 -9943 -6740
tri -9943 -7238 -9445 -6740 sw
tri -9445 -7238 -8879 -6672 ne
rect -8879 -7238 -8313 -6672
rect -10509 -7306 -9445 -7238
rect -11834 -7679 -11075 -7306
rect -13203 -8008 -12400 -7679
tri -12400 -8008 -12071 -7679 sw
tri -11834 -7940 -11573 -7679 ne
rect -11573 -7872 -11075 -7679
tri -11075 -7872 -10509 -7306 sw
tri -10509 -7872 -9943 -7306 ne
rect -9943 -7804 -9445 -7306
tri -9445 -7804 -8879 -7238 sw
tri -8879 -7804 -8313 -7238 ne
tri -8313 -7804 -7181 -6672 sw
tri 6604 -7532 7736 -6400 se
rect 7736 -6966 8302 -6400
tri 8302 -6966 8868 -6400 nw
tri 8868 -6966 9434 -6400 se
rect 9434 -6898 10068 -6400
tri 10068 -6898 10634 -6332 nw
tri 10634 -6898 11200 -6332 se
rect 11200 -6830 11834 -6332
tri 11834 -6830 12400 -6264 nw
tri 12400 -6830 12966 -6264 se
rect 12966 -6528 13834 -6264
tri 13834 -6528 14400 -5962 nw
tri 14400 -6528 14800 -6128 se
rect 14800 -6460 15600 -1000
rect 14800 -6528 15034 -6460
rect 12966 -6762 13600 -6528
tri 13600 -6762 13834 -6528 nw
tri 14166 -6762 14400 -6528 se
rect 14400 -6762 15034 -6528
rect 12966 -6830 13034 -6762
rect 11200 -6898 11268 -6830
rect 9434 -6966 9502 -6898
tri 7736 -7532 8302 -6966 nw
tri 8302 -7532 8868 -6966 se
rect 8868 -7464 9502 -6966
tri 9502 -7464 10068 -6898 nw
tri 10068 -7464 10634 -6898 se
rect 10634 -7396 11268 -6898
tri 11268 -7396 11834 -6830 nw
tri 11834 -7396 12400 -6830 se
rect 12400 -7328 13034 -6830
tri 13034 -7328 13600 -6762 nw
tri 13600 -7328 14166 -6762 se
rect 14166 -7026 15034 -6762
tri 15034 -7026 15600 -6460 nw
tri 15600 -7026 16000 -6626 se
rect 16000 -6958 16800 -1000
rect 16000 -7026 16234 -6958
rect 14166 -7260 14800 -7026
tri 14800 -7260 15034 -7026 nw
tri 15366 -7260 15600 -7026 se
rect 15600 -7260 16234 -7026
rect 14166 -7328 14234 -7260
rect 12400 -7396 12468 -7328
rect 10634 -7464 10702 -7396
rect 8868 -7532 8936 -7464
rect -9943 -7872 -8879 -7804
tri -8879 -7872 -8811 -7804 sw
rect -11573 -7940 -10509 -7872
tri -10509 -7940 -10441 -7872 sw
rect -14800 -8109 -13701 -8076
rect -16000 -8607 -15331 -8144
tri -16000 -9276 -15331 -8607 ne
tri -15331 -8675 -14800 -8144 sw
tri -14800 -8675 -14234 -8109 ne
rect -14234 -8574 -13701 -8109
tri -13701 -8574 -13203 -8076 sw
tri -13203 -8574 -12637 -8008 ne
rect -12637 -8506 -12071 -8008
tri -12071 -8506 -11573 -8008 sw
tri -11573 -8506 -11007 -7940 ne
rect -11007 -8438 -10441 -7940
tri -10441 -8438 -9943 -7940 sw
tri -9943 -8438 -9377 -7872 ne
rect -9377 -8370 -8811 -7872
tri -8811 -8370 -8313 -7872 sw
tri -8313 -8370 -7747 -7804 ne
rect -7747 -8370 -7181 -7804
rect -9377 -8438 -8313 -8370
rect -11007 -8506 -9943 -8438
rect -12637 -8574 -11573 -8506
rect -14234 -8675 -13203 -8574
rect -15331 -9208 -14800 -8675
tri -14800 -9208 -14267 -8675 sw
tri -14234 -9208 -13701 -8675 ne
rect -13701 -9140 -13203 -8675
tri -13203 -9140 -12637 -8574 sw
tri -12637 -9140 -12071 -8574 ne
rect -12071 -9072 -11573 -8574
tri -11573 -9072 -11007 -8506 sw
tri -11007 -9072 -10441 -8506 ne
rect -10441 -9004 -9943 -8506
tri -9943 -9004 -9377 -8438 sw
tri -9377 -9004 -8811 -8438 ne
rect -8811 -8936 -8313 -8438
tri -8313 -8936 -7747 -8370 sw
tri -7747 -8936 -7181 -8370 ne
tri -7181 -8936 -6049 -7804 sw
tri 5472 -8664 6604 -7532 se
rect 6604 -8098 7170 -7532
tri 7170 -8098 7736 -7532 nw
tri 7736 -8098 8302 -7532 se
rect 8302 -8030 8936 -7532
tri 8936 -8030 9502 -7464 nw
tri 9502 -8030 10068 -7464 se
rect 10068 -7962 10702 -7464
tri 10702 -7962 11268 -7396 nw
tri 11268 -7962 11834 -7396 se
rect 11834 -7894 12468 -7396
tri 12468 -7894 13034 -7328 nw
tri 13034 -7894 13600 -7328 se
rect 13600 -7826 14234 -7328
tri 14234 -7826 14800 -7260 nw
tri 14800 -7826 15366 -7260 se
rect 15366 -7524 16234 -7260
tri 16234 -7524 16800 -6958 nw
tri 16800 -7524 17200 -7124 se
rect 17200 -7456 18000 -1000
rect 15366 -7758 16000 -7524
tri 16000 -7758 16234 -7524 nw
tri 16566 -7758 16800 -7524 se
rect 16800 -7758 17200 -7524
rect 15366 -7826 15434 -7758
rect 13600 -7894 13668 -7826
rect 11834 -7962 11902 -7894
rect 10068 -8030 10136 -7962
rect 8302 -8098 8370 -8030
tri 6604 -8664 7170 -8098 nw
tri 7170 -8664 7736 -8098 se
rect 7736 -8596 8370 -8098
tri 8370 -8596 8936 -8030 nw
tri 8936 -8596 9502 -8030 se
rect 9502 -8528 10136 -8030
tri 10136 -8528 10702 -7962 nw
tri 10702 -8528 11268 -7962 se
rect 11268 -8460 11902 -7962
tri 11902 -8460 12468 -7894 nw
tri 12468 -8460 13034 -7894 se
rect 13034 -8392 13668 -7894
tri 13668 -8392 14234 -7826 nw
tri 14234 -8392 14800 -7826 se
rect 14800 -8324 15434 -7826
tri 15434 -8324 16000 -7758 nw
tri 16068 -8256 16566 -7758 se
rect 16566 -8256 17200 -7758
tri 17200 -8256 18000 -7456 nw
tri 16000 -8324 16068 -8256 se
rect 14800 -8392 14868 -8324
rect 13034 -8460 13102 -8392
rect 11268 -8528 11336 -8460
rect 9502 -8596 9570 -8528
rect 7736 -8664 7804 -8596
rect -8811 -9004 -7747 -8936
tri -7747 -9004 -7679 -8936 sw
rect -10441 -9072 -9377 -9004
tri -9377 -9072 -9309 -9004 sw
rect -12071 -9140 -11007 -9072
tri -11007 -9140 -10939 -9072 sw
rect -13701 -9208 -12637 -9140
tri -12637 -9208 -12569 -9140 sw
rect -15331 -9276 -14267 -9208
tri -14267 -9276 -14199 -9208 sw
tri -15331 -10408 -14199 -9276 ne
tri -14199 -9774 -13701 -9276 sw
tri -13701 -9774 -13135 -9208 ne
rect -13135 -9706 -12569 -9208
tri -12569 -9706 -12071 -9208 sw
tri -12071 -9706 -11505 -9140 ne
rect -11505 -9638 -10939 -9140
tri -10939 -9638 -10441 -9140 sw
tri -10441 -9638 -9875 -9072 ne
rect -9875 -9570 -9309 -9072
tri -9309 -9570 -8811 -9072 sw
tri -8811 -9570 -8245 -9004 ne
rect -8245 -9502 -7679 -9004
tri -7679 -9502 -7181 -9004 sw
tri -7181 -9502 -6615 -8936 ne
rect -6615 -9502 -6049 -8936
rect -8245 -9570 -7181 -9502
rect -9875 -9638 -8811 -9570
rect -11505 -9706 -10441 -9638
rect -13135 -9774 -12071 -9706
rect -14199 -10340 -13701 -9774
tri -13701 -10340 -13135 -9774 sw
tri -13135 -10340 -12569 -9774 ne
rect -12569 -10272 -12071 -9774
tri -12071 -10272 -11505 -9706 sw
tri -11505 -10272 -10939 -9706 ne
rect -10939 -10204 -10441 -9706
tri -10441 -10204 -9875 -9638 sw
tri -9875 -10204 -9309 -9638 ne
rect -9309 -10136 -8811 -9638
tri -8811 -10136 -8245 -9570 sw
tri -8245 -10136 -7679 -9570 ne
rect -7679 -10068 -7181 -9570
tri -7181 -10068 -6615 -9502 sw
tri -6615 -10068 -6049 -9502 ne
tri -6049 -10068 -4917 -8936 sw
tri 4340 -9796 5472 -8664 se
rect 5472 -9230 6038 -8664
tri 6038 -9230 6604 -8664 nw
tri 6604 -9230 7170 -8664 se
rect 7170 -9162 7804 -8664
tri 7804 -9162 8370 -8596 nw
tri 8370 -9162 8936 -8596 se
rect 8936 -9094 9570 -8596
tri 9570 -9094 10136 -8528 nw
tri 10136 -9094 10702 -8528 se
rect 10702 -9026 11336 -8528
tri 11336 -9026 11902 -8460 nw
tri 11902 -9026 12468 -8460 se
rect 12468 -8958 13102 -8460
tri 13102 -8958 13668 -8392 nw
tri 13668 -8958 14234 -8392 se
rect 14234 -8890 14868 -8392
tri 14868 -8890 15434 -8324 nw
tri 15434 -8890 16000 -8324 se
rect 16000 -8890 16068 -8324
rect 14234 -8958 14302 -8890
rect 12468 -9026 12536 -8958
rect 10702 -9094 10770 -9026
rect 8936 -9162 9004 -9094
rect 7170 -9230 7238 -9162
tri 5472 -9796 6038 -9230 nw
tri 6038 -9796 6604 -9230 se
rect 6604 -9728 7238 -9230
tri 7238 -9728 7804 -9162 nw
tri 7804 -9728 8370 -9162 se
rect 8370 -9660 9004 -9162
tri 9004 -9660 9570 -9094 nw
tri 9570 -9660 10136 -9094 se
rect 10136 -9592 10770 -9094
tri 10770 -9592 11336 -9026 nw
tri 11336 -9592 11902 -9026 se
rect 11902 -9524 12536 -9026
tri 12536 -9524 13102 -8958 nw
tri 13102 -9524 13668 -8958 se
rect 13668 -9456 14302 -8958
tri 14302 -9456 14868 -8890 nw
tri 14936 -9388 15434 -8890 se
rect 15434 -9388 16068 -8890
tri 16068 -9388 17200 -8256 nw
tri 14868 -9456 14936 -9388 se
rect 13668 -9524 13736 -9456
rect 11902 -9592 11970 -9524
rect 10136 -9660 10204 -9592
rect 8370 -9728 8438 -9660
rect 6604 -9796 6672 -9728
tri 4136 -10000 4340 -9796 se
rect 4340 -10000 4906 -9796
rect -7679 -10136 -6615 -10068
tri -6615 -10136 -6547 -10068 sw
rect -9309 -10204 -8245 -10136
tri -8245 -10204 -8177 -10136 sw
rect -10939 -10272 -9875 -10204
tri -9875 -10272 -9807 -10204 sw
rect -12569 -10340 -11505 -10272
tri -11505 -10340 -11437 -10272 sw
rect -14199 -10408 -13135 -10340
tri -13135 -10408 -13067 -10340 sw
tri -14199 -11540 -13067 -10408 ne
tri -13067 -10906 -12569 -10408 sw
tri -12569 -10906 -12003 -10340 ne
rect -12003 -10838 -11437 -10340
tri -11437 -10838 -10939 -10340 sw
tri -10939 -10838 -10373 -10272 ne
rect -10373 -10770 -9807 -10272
tri -9807 -10770 -9309 -10272 sw
tri -9309 -10770 -8743 -10204 ne
rect -8743 -10702 -8177 -10204
tri -8177 -10702 -7679 -10204 sw
tri -7679 -10702 -7113 -10136 ne
rect -7113 -10634 -6547 -10136
tri -6547 -10634 -6049 -10136 sw
tri -6049 -10634 -5483 -10068 ne
rect -5483 -10634 -4917 -10068
rect -7113 -10702 -6049 -10634
rect -8743 -10770 -7679 -10702
rect -10373 -10838 -9309 -10770
rect -12003 -10906 -10939 -10838
rect -13067 -11472 -12569 -10906
tri -12569 -11472 -12003 -10906 sw
tri -12003 -11472 -11437 -10906 ne
rect -11437 -11404 -10939 -10906
tri -10939 -11404 -10373 -10838 sw
tri -10373 -11404 -9807 -10838 ne
rect -9807 -11336 -9309 -10838
tri -9309 -11336 -8743 -10770 sw
tri -8743 -11336 -8177 -10770 ne
rect -8177 -11268 -7679 -10770
tri -7679 -11268 -7113 -10702 sw
tri -7113 -11268 -6547 -10702 ne
rect -6547 -11200 -6049 -10702
tri -6049 -11200 -5483 -10634 sw
tri -5483 -11200 -4917 -10634 ne
tri -4917 -11200 -3785 -10068 sw
rect -2819 -10362 4906 -10000
tri 4906 -10362 5472 -9796 nw
tri 5540 -10294 6038 -9796 se
rect 6038 -10294 6672 -9796
tri 6672 -10294 7238 -9728 nw
tri 7238 -10294 7804 -9728 se
rect 7804 -10226 8438 -9728
tri 8438 -10226 9004 -9660 nw
tri 9004 -10226 9570 -9660 se
rect 9570 -10158 10204 -9660
tri 10204 -10158 10770 -9592 nw
tri 10770 -10158 11336 -9592 se
rect 11336 -10090 11970 -9592
tri 11970 -10090 12536 -9524 nw
tri 12536 -10090 13102 -9524 se
rect 13102 -10022 13736 -9524
tri 13736 -10022 14302 -9456 nw
tri 14302 -10022 14868 -9456 se
rect 14868 -10022 14936 -9456
rect 13102 -10090 13170 -10022
rect 11336 -10158 11404 -10090
rect 9570 -10226 9638 -10158
rect 7804 -10294 7872 -10226
tri 5472 -10362 5540 -10294 se
rect 5540 -10362 6106 -10294
rect -2819 -10800 4468 -10362
tri 4468 -10800 4906 -10362 nw
tri 5034 -10800 5472 -10362 se
rect 5472 -10800 6106 -10362
tri 4634 -11200 5034 -10800 se
rect 5034 -10860 6106 -10800
tri 6106 -10860 6672 -10294 nw
tri 6672 -10860 7238 -10294 se
rect 7238 -10792 7872 -10294
tri 7872 -10792 8438 -10226 nw
tri 8438 -10792 9004 -10226 se
rect 9004 -10724 9638 -10226
tri 9638 -10724 10204 -10158 nw
tri 10204 -10724 10770 -10158 se
rect 10770 -10656 11404 -10158
tri 11404 -10656 11970 -10090 nw
tri 11970 -10656 12536 -10090 se
rect 12536 -10588 13170 -10090
tri 13170 -10588 13736 -10022 nw
tri 13804 -10520 14302 -10022 se
rect 14302 -10520 14936 -10022
tri 14936 -10520 16068 -9388 nw
tri 13736 -10588 13804 -10520 se
rect 12536 -10656 12604 -10588
rect 10770 -10724 10838 -10656
rect 9004 -10792 9072 -10724
rect 7238 -10860 7306 -10792
rect 5034 -11200 5766 -10860
tri 5766 -11200 6106 -10860 nw
tri 6332 -11200 6672 -10860 se
rect 6672 -11200 7306 -10860
rect -6547 -11268 -5483 -11200
tri -5483 -11268 -5415 -11200 sw
rect -8177 -11336 -7113 -11268
tri -7113 -11336 -7045 -11268 sw
rect -9807 -11404 -8743 -11336
tri -8743 -11404 -8675 -11336 sw
rect -11437 -11472 -10373 -11404
tri -10373 -11472 -10305 -11404 sw
rect -13067 -11540 -12003 -11472
tri -12003 -11540 -11935 -11472 sw
tri -13067 -12672 -11935 -11540 ne
tri -11935 -12038 -11437 -11540 sw
tri -11437 -12038 -10871 -11472 ne
rect -10871 -11970 -10305 -11472
tri -10305 -11970 -9807 -11472 sw
tri -9807 -11970 -9241 -11404 ne
rect -9241 -11902 -8675 -11404
tri -8675 -11902 -8177 -11404 sw
tri -8177 -11902 -7611 -11336 ne
rect -7611 -11834 -7045 -11336
tri -7045 -11834 -6547 -11336 sw
tri -6547 -11834 -5981 -11268 ne
rect -5981 -11766 -5415 -11268
tri -5415 -11766 -4917 -11268 sw
tri -4917 -11766 -4351 -11200 ne
rect -4351 -11766 5200 -11200
tri 5200 -11766 5766 -11200 nw
tri 5766 -11766 6332 -11200 se
rect 6332 -11358 7306 -11200
tri 7306 -11358 7872 -10792 nw
tri 7872 -11358 8438 -10792 se
rect 8438 -11290 9072 -10792
tri 9072 -11290 9638 -10724 nw
tri 9638 -11290 10204 -10724 se
rect 10204 -11222 10838 -10724
tri 10838 -11222 11404 -10656 nw
tri 11404 -11222 11970 -10656 se
rect 11970 -11154 12604 -10656
tri 12604 -11154 13170 -10588 nw
tri 13170 -11154 13736 -10588 se
rect 13736 -11154 13804 -10588
rect 11970 -11222 12038 -11154
rect 10204 -11290 10272 -11222
rect 8438 -11358 8506 -11290
rect 6332 -11766 6740 -11358
rect -5981 -11834 -4917 -11766
rect -7611 -11902 -6547 -11834
rect -9241 -11970 -8177 -11902
rect -10871 -12038 -9807 -11970
rect -11935 -12604 -11437 -12038
tri -11437 -12604 -10871 -12038 sw
tri -10871 -12604 -10305 -12038 ne
rect -10305 -12536 -9807 -12038
tri -9807 -12536 -9241 -11970 sw
tri -9241 -12536 -8675 -11970 ne
rect -8675 -12468 -8177 -11970
tri -8177 -12468 -7611 -11902 sw
tri -7611 -12468 -7045 -11902 ne
rect -7045 -12400 -6547 -11902
tri -6547 -12400 -5981 -11834 sw
tri -5981 -12400 -5415 -11834 ne
rect -5415 -12000 -4917 -11834
tri -4917 -12000 -4683 -11766 sw
tri -4351 -12000 -4117 -11766 ne
rect -4117 -12000 4966 -11766
tri 4966 -12000 5200 -11766 nw
tri 5532 -12000 5766 -11766 se
rect 5766 -11924 6740 -11766
tri 6740 -11924 7306 -11358 nw
tri 7306 -11924 7872 -11358 se
rect 7872 -11856 8506 -11358
tri 8506 -11856 9072 -11290 nw
tri 9072 -11856 9638 -11290 se
rect 9638 -11788 10272 -11290
tri 10272 -11788 10838 -11222 nw
tri 10838 -11788 11404 -11222 se
rect 11404 -11720 12038 -11222
tri 12038 -11720 12604 -11154 nw
tri 12672 -11652 13170 -11154 se
rect 13170 -11652 13804 -11154
tri 13804 -11652 14936 -10520 nw
tri 12604 -11720 12672 -11652 se
rect 11404 -11788 11472 -11720
rect 9638 -11856 9706 -11788
rect 7872 -11924 7940 -11856
rect 5766 -12000 6264 -11924
rect -5415 -12400 -4683 -12000
tri -4683 -12400 -4283 -12000 sw
tri 5132 -12400 5532 -12000 se
rect 5532 -12400 6264 -12000
tri 6264 -12400 6740 -11924 nw
rect -7045 -12468 -5981 -12400
tri -5981 -12468 -5913 -12400 sw
rect -8675 -12536 -7611 -12468
tri -7611 -12536 -7543 -12468 sw
rect -10305 -12604 -9241 -12536
tri -9241 -12604 -9173 -12536 sw
rect -11935 -12672 -10871 -12604
tri -10871 -12672 -10803 -12604 sw
tri -11935 -13804 -10803 -12672 ne
tri -10803 -13170 -10305 -12672 sw
tri -10305 -13170 -9739 -12604 ne
rect -9739 -13102 -9173 -12604
tri -9173 -13102 -8675 -12604 sw
tri -8675 -13102 -8109 -12536 ne
rect -8109 -13034 -7543 -12536
tri -7543 -13034 -7045 -12536 sw
tri -7045 -13034 -6479 -12468 ne
rect -6479 -12966 -5913 -12468
tri -5913 -12966 -5415 -12468 sw
tri -5415 -12966 -4849 -12400 ne
rect -4849 -12966 5698 -12400
tri 5698 -12966 6264 -12400 nw
tri 6808 -12422 7306 -11924 se
rect 7306 -12422 7940 -11924
tri 7940 -12422 8506 -11856 nw
tri 8506 -12422 9072 -11856 se
rect 9072 -12354 9706 -11856
tri 9706 -12354 10272 -11788 nw
tri 10272 -12354 10838 -11788 se
rect 10838 -12286 11472 -11788
tri 11472 -12286 12038 -11720 nw
tri 12038 -12286 12604 -11720 se
rect 12604 -12286 12672 -11720
rect 10838 -12354 10906 -12286
rect 9072 -12422 9140 -12354
tri 6264 -12966 6808 -12422 se
rect 6808 -12966 7374 -12422
rect -6479 -13034 -5415 -12966
rect -8109 -13102 -7045 -13034
rect -9739 -13170 -8675 -13102
rect -10803 -13736 -10305 -13170
tri -10305 -13736 -9739 -13170 sw
tri -9739 -13736 -9173 -13170 ne
rect -9173 -13668 -8675 -13170
tri -8675 -13668 -8109 -13102 sw
tri -8109 -13668 -7543 -13102 ne
rect -7543 -13600 -7045 -13102
tri -7045 -13600 -6479 -13034 sw
tri -6479 -13600 -5913 -13034 ne
rect -5913 -13200 -5415 -13034
tri -5415 -13200 -5181 -12966 sw
tri -4849 -13200 -4615 -12966 ne
rect -4615 -13200 5464 -12966
tri 5464 -13200 5698 -12966 nw
tri 6030 -13200 6264 -12966 se
rect 6264 -12988 7374 -12966
tri 7374 -12988 7940 -12422 nw
tri 7940 -12988 8506 -12422 se
rect 8506 -12920 9140 -12422
tri 9140 -12920 9706 -12354 nw
tri 9706 -12920 10272 -12354 se
rect 10272 -12852 10906 -12354
tri 10906 -12852 11472 -12286 nw
tri 11540 -12784 12038 -12286 se
rect 12038 -12784 12672 -12286
tri 12672 -12784 13804 -11652 nw
tri 11472 -12852 11540 -12784 se
rect 10272 -12920 10340 -12852
rect 8506 -12988 8574 -12920
rect 6264 -13200 6808 -12988
rect -5913 -13600 -5181 -13200
tri -5181 -13600 -4781 -13200 sw
tri 5630 -13600 6030 -13200 se
rect 6030 -13554 6808 -13200
tri 6808 -13554 7374 -12988 nw
tri 7374 -13554 7940 -12988 se
rect 7940 -13486 8574 -12988
tri 8574 -13486 9140 -12920 nw
tri 9140 -13486 9706 -12920 se
rect 9706 -13418 10340 -12920
tri 10340 -13418 10906 -12852 nw
tri 10906 -13418 11472 -12852 se
rect 11472 -13418 11540 -12852
rect 9706 -13486 9774 -13418
rect 7940 -13554 8008 -13486
rect 6030 -13600 6242 -13554
rect -7543 -13668 -6479 -13600
tri -6479 -13668 -6411 -13600 sw
rect -9173 -13736 -8109 -13668
tri -8109 -13736 -8041 -13668 sw
rect -10803 -13804 -9739 -13736
tri -9739 -13804 -9671 -13736 sw
tri -10803 -14936 -9671 -13804 ne
tri -9671 -14302 -9173 -13804 sw
tri -9173 -14302 -8607 -13736 ne
rect -8607 -14234 -8041 -13736
tri -8041 -14234 -7543 -13736 sw
tri -7543 -14234 -6977 -13668 ne
rect -6977 -14166 -6411 -13668
tri -6411 -14166 -5913 -13668 sw
tri -5913 -14166 -5347 -13600 ne
rect -5347 -14120 6242 -13600
tri 6242 -14120 6808 -13554 nw
tri 6808 -14120 7374 -13554 se
rect 7374 -14052 8008 -13554
tri 8008 -14052 8574 -13486 nw
tri 8574 -14052 9140 -13486 se
rect 9140 -13984 9774 -13486
tri 9774 -13984 10340 -13418 nw
tri 10408 -13916 10906 -13418 se
rect 10906 -13916 11540 -13418
tri 11540 -13916 12672 -12784 nw
tri 10340 -13984 10408 -13916 se
rect 9140 -14052 9208 -13984
rect 7374 -14120 7442 -14052
rect -5347 -14166 5962 -14120
rect -6977 -14234 -5913 -14166
rect -8607 -14302 -7543 -14234
rect -9671 -14868 -9173 -14302
tri -9173 -14868 -8607 -14302 sw
tri -8607 -14868 -8041 -14302 ne
rect -8041 -14800 -7543 -14302
tri -7543 -14800 -6977 -14234 sw
tri -6977 -14800 -6411 -14234 ne
rect -6411 -14400 -5913 -14234
tri -5913 -14400 -5679 -14166 sw
tri -5347 -14400 -5113 -14166 ne
rect -5113 -14400 5962 -14166
tri 5962 -14400 6242 -14120 nw
tri 6528 -14400 6808 -14120 se
rect 6808 -14400 7442 -14120
rect -6411 -14800 -5679 -14400
tri -5679 -14800 -5279 -14400 sw
tri 6128 -14800 6528 -14400 se
rect 6528 -14618 7442 -14400
tri 7442 -14618 8008 -14052 nw
tri 8008 -14618 8574 -14052 se
rect 8574 -14550 9208 -14052
tri 9208 -14550 9774 -13984 nw
tri 9774 -14550 10340 -13984 se
rect 10340 -14550 10408 -13984
rect 8574 -14618 8642 -14550
rect 6528 -14800 7260 -14618
tri 7260 -14800 7442 -14618 nw
tri 7826 -14800 8008 -14618 se
rect 8008 -14800 8642 -14618
rect -8041 -14868 -6977 -14800
tri -6977 -14868 -6909 -14800 sw
rect -9671 -14936 -8607 -14868
tri -8607 -14936 -8539 -14868 sw
tri -9671 -16068 -8539 -14936 ne
tri -8539 -15434 -8041 -14936 sw
tri -8041 -15434 -7475 -14868 ne
rect -7475 -15366 -6909 -14868
tri -6909 -15366 -6411 -14868 sw
tri -6411 -15366 -5845 -14800 ne
rect -5845 -15366 6694 -14800
tri 6694 -15366 7260 -14800 nw
tri 7260 -15366 7826 -14800 se
rect 7826 -15116 8642 -14800
tri 8642 -15116 9208 -14550 nw
tri 9276 -15048 9774 -14550 se
rect 9774 -15048 10408 -14550
tri 10408 -15048 11540 -13916 nw
tri 9208 -15116 9276 -15048 se
rect 7826 -15366 8076 -15116
rect -7475 -15434 -6411 -15366
rect -8539 -16000 -8041 -15434
tri -8041 -16000 -7475 -15434 sw
tri -7475 -16000 -6909 -15434 ne
rect -6909 -15600 -6411 -15434
tri -6411 -15600 -6177 -15366 sw
tri -5845 -15600 -5611 -15366 ne
rect -5611 -15600 6460 -15366
tri 6460 -15600 6694 -15366 nw
rect -6909 -16000 -6177 -15600
tri -6177 -16000 -5777 -15600 sw
tri 6944 -15682 7260 -15366 se
rect 7260 -15682 8076 -15366
tri 8076 -15682 8642 -15116 nw
tri 8642 -15682 9208 -15116 se
rect 9208 -15682 9276 -15116
tri 6626 -16000 6944 -15682 se
rect 6944 -16000 7510 -15682
rect -8539 -16068 -7475 -16000
tri -7475 -16068 -7407 -16000 sw
tri -8539 -17200 -7407 -16068 ne
tri -7407 -16566 -6909 -16068 sw
tri -6909 -16566 -6343 -16000 ne
rect -6343 -16248 7510 -16000
tri 7510 -16248 8076 -15682 nw
tri 8144 -16180 8642 -15682 se
rect 8642 -16180 9276 -15682
tri 9276 -16180 10408 -15048 nw
tri 8076 -16248 8144 -16180 se
rect 8144 -16248 8256 -16180
rect -6343 -16566 6958 -16248
rect -7407 -16800 -6909 -16566
tri -6909 -16800 -6675 -16566 sw
tri -6343 -16800 -6109 -16566 ne
rect -6109 -16800 6958 -16566
tri 6958 -16800 7510 -16248 nw
tri 7524 -16800 8076 -16248 se
rect 8076 -16800 8256 -16248
rect -7407 -17200 -6675 -16800
tri -6675 -17200 -6275 -16800 sw
tri 7124 -17200 7524 -16800 se
rect 7524 -17200 8256 -16800
tri 8256 -17200 9276 -16180 nw
tri -7407 -18000 -6607 -17200 ne
rect -6607 -18000 7456 -17200
tri 7456 -18000 8256 -17200 nw
rect -18000 -19200 -16800 -18400
rect -17600 -20800 -16800 -19200
rect 16800 -20800 17600 -20400
<< inductor >>
rect -18400 -19600 18400 18400
<< end >>
