magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797385821
<< checkpaint >>
rect -10900 -12100 10900 10900
rect -10100 -13300 -5300 -12100
rect 5300 -13300 10100 -12100
<< metal6 >>
rect 5300 -200 6100 200
rect 6500 -200 7300 200
rect 7700 -200 8500 200
rect -1178 -8900 -378 -4900
rect -1178 -9700 8100 -8900
rect 7300 -10100 8100 -9700
<< via6 >>
rect 5300 200 6100 1000
rect 5300 -1000 6100 -200
rect 6500 200 7300 1000
rect 6500 -1000 7300 -200
rect 7700 200 8500 1000
rect 7700 -1000 8500 -200
rect -1178 -4900 -378 -4100
rect 7300 -10900 8100 -10100
<< metal7 >>
tri -4321 7700 -3521 8500 se
rect -3521 7700 3521 8500
tri 3521 7700 4321 8500 sw
tri -5436 6585 -4321 7700 se
rect -4321 7300 -3589 7700
tri -3589 7300 -3189 7700 nw
tri 3189 7300 3589 7700 ne
rect 3589 7300 4321 7700
rect -4321 7066 -3823 7300
tri -3823 7066 -3589 7300 nw
tri -3257 7066 -3023 7300 se
rect -3023 7066 3023 7300
tri 3023 7066 3257 7300 sw
tri 3589 7066 3823 7300 ne
rect 3823 7066 4321 7300
rect -4321 6585 -4304 7066
tri -4304 6585 -3823 7066 nw
tri -6568 5453 -5436 6585 se
rect -5436 6087 -4802 6585
tri -4802 6087 -4304 6585 nw
tri -3823 6500 -3257 7066 se
rect -3257 6500 3257 7066
tri 3257 6500 3823 7066 sw
tri 3823 6568 4321 7066 ne
tri 4321 6568 5453 7700 sw
tri 4321 6500 4389 6568 ne
rect 4389 6500 5453 6568
tri -4236 6087 -3823 6500 se
rect -3823 6087 -3104 6500
tri -3104 6087 -2691 6500 nw
tri 2691 6100 3091 6500 ne
rect 3091 6100 3823 6500
tri -2538 6087 -2525 6100 se
rect -2525 6087 2525 6100
rect -5436 5521 -5368 6087
tri -5368 5521 -4802 6087 nw
tri -4802 5521 -4236 6087 se
rect -4236 5866 -3325 6087
tri -3325 5866 -3104 6087 nw
tri -2759 5866 -2538 6087 se
rect -2538 5866 2525 6087
tri 2525 5866 2759 6100 sw
tri 3091 5866 3325 6100 ne
rect 3325 5934 3823 6100
tri 3823 5934 4389 6500 sw
tri 4389 5934 4955 6500 ne
rect 4955 5934 5453 6500
rect 3325 5866 4389 5934
rect -4236 5521 -3891 5866
tri -5436 5453 -5368 5521 nw
tri -7700 4321 -6568 5453 se
rect -6568 4955 -5934 5453
tri -5934 4955 -5436 5453 nw
tri -5368 4955 -4802 5521 se
rect -4802 5300 -3891 5521
tri -3891 5300 -3325 5866 nw
tri -3325 5300 -2759 5866 se
rect -2759 5300 2759 5866
tri 2759 5300 3325 5866 sw
tri 3325 5300 3891 5866 ne
rect 3891 5368 4389 5866
tri 4389 5368 4955 5934 sw
tri 4955 5436 5453 5934 ne
tri 5453 5436 6585 6568 sw
tri 5453 5368 5521 5436 ne
rect 5521 5368 6585 5436
rect 3891 5300 4955 5368
rect -4802 4955 -4236 5300
tri -4236 4955 -3891 5300 nw
tri -3670 4955 -3325 5300 se
rect -3325 4955 -2593 5300
rect -6568 4389 -6500 4955
tri -6500 4389 -5934 4955 nw
tri -5934 4389 -5368 4955 se
rect -5368 4457 -4734 4955
tri -4734 4457 -4236 4955 nw
tri -4168 4457 -3670 4955 se
rect -3670 4900 -2593 4955
tri -2593 4900 -2193 5300 nw
tri 2193 4900 2593 5300 ne
rect 2593 4900 3325 5300
rect -3670 4457 -3036 4900
tri -3036 4457 -2593 4900 nw
tri -2470 4457 -2027 4900 se
rect -2027 4457 2027 4900
tri 2027 4457 2470 4900 sw
tri 2593 4666 2827 4900 ne
rect 2827 4734 3325 4900
tri 3325 4734 3891 5300 sw
tri 3891 4734 4457 5300 ne
rect 4457 4802 4955 5300
tri 4955 4802 5521 5368 sw
tri 5521 4802 6087 5368 ne
rect 6087 4802 6585 5368
rect 4457 4734 5521 4802
rect 2827 4666 3891 4734
rect -5368 4389 -5300 4457
tri -6568 4321 -6500 4389 nw
tri -8500 3521 -7700 4321 se
rect -7700 3823 -7066 4321
tri -7066 3823 -6568 4321 nw
tri -6500 3823 -5934 4389 se
rect -5934 3891 -5300 4389
tri -5300 3891 -4734 4457 nw
tri -4734 3891 -4168 4457 se
rect -4168 3959 -3534 4457
tri -3534 3959 -3036 4457 nw
tri -2968 3959 -2470 4457 se
rect -2470 4100 2470 4457
tri 2470 4100 2827 4457 sw
tri 2827 4100 3393 4666 ne
rect 3393 4168 3891 4666
tri 3891 4168 4457 4734 sw
tri 4457 4236 4955 4734 ne
rect 4955 4236 5521 4734
tri 5521 4236 6087 4802 sw
tri 6087 4304 6585 4802 ne
tri 6585 4321 7700 5436 sw
rect 6585 4304 7700 4321
rect 3393 4100 4457 4168
rect -2470 3959 -1836 4100
tri -1836 3959 -1695 4100 nw
rect -4168 3891 -4100 3959
rect -5934 3823 -5368 3891
tri -5368 3823 -5300 3891 nw
rect -7700 3589 -7300 3823
tri -7300 3589 -7066 3823 nw
tri -6734 3589 -6500 3823 se
rect -6500 3589 -5866 3823
rect -8500 -8900 -7700 3521
tri -7700 3189 -7300 3589 nw
tri -7300 3023 -6734 3589 se
rect -6734 3325 -5866 3589
tri -5866 3325 -5368 3823 nw
tri -5300 3325 -4734 3891 se
rect -4734 3393 -4100 3891
tri -4100 3393 -3534 3959 nw
tri -3534 3393 -2968 3959 se
rect -4734 3325 -4168 3393
tri -4168 3325 -4100 3393 nw
rect -6734 3091 -6100 3325
tri -6100 3091 -5866 3325 nw
tri -5534 3091 -5300 3325 se
rect -5300 3091 -4666 3325
rect -6734 3023 -6500 3091
rect -7300 -3872 -6500 3023
tri -6500 2691 -6100 3091 nw
tri -6100 2525 -5534 3091 se
rect -5534 2827 -4666 3091
tri -4666 2827 -4168 3325 nw
tri -4100 2827 -3534 3393 se
rect -3534 2827 -2968 3393
tri -2968 2827 -1836 3959 nw
tri 1695 2968 2827 4100 ne
tri 2827 3534 3393 4100 sw
tri 3393 3534 3959 4100 ne
rect 3959 3891 4457 4100
tri 4457 3891 4734 4168 sw
tri 4955 3891 5300 4236 ne
rect 5300 3891 6087 4236
rect 3959 3534 4734 3891
rect 2827 2968 3393 3534
tri 3393 2968 3959 3534 sw
tri 3959 3036 4457 3534 ne
rect 4457 3325 4734 3534
tri 4734 3325 5300 3891 sw
tri 5300 3325 5866 3891 ne
rect 5866 3823 6087 3891
tri 6087 3823 6500 4236 sw
tri 6585 3823 7066 4304 ne
rect 7066 3823 7700 4304
rect 5866 3589 6500 3823
tri 6500 3589 6734 3823 sw
tri 7066 3589 7300 3823 ne
rect 7300 3589 7700 3823
rect 5866 3325 6734 3589
rect 4457 3036 5300 3325
tri 5300 3036 5589 3325 sw
tri 5866 3091 6100 3325 ne
rect 6100 3091 6734 3325
rect -5534 2593 -4900 2827
tri -4900 2593 -4666 2827 nw
tri -4334 2593 -4100 2827 se
rect -5534 2525 -5300 2593
rect -6100 -3104 -5300 2525
tri -5300 2193 -4900 2593 nw
tri -4900 2027 -4334 2593 se
rect -4334 2027 -4100 2593
rect -4900 -2876 -4100 2027
tri -4100 1695 -2968 2827 nw
tri 2827 1836 3959 2968 ne
tri 3959 2593 4334 2968 sw
tri 4457 2593 4900 3036 ne
rect 4900 2593 5589 3036
rect 3959 2027 4334 2593
tri 4334 2027 4900 2593 sw
tri 4900 2193 5300 2593 ne
rect 5300 2525 5589 2593
tri 5589 2525 6100 3036 sw
tri 6100 2691 6500 3091 ne
rect 6500 3023 6734 3091
tri 6734 3023 7300 3589 sw
tri 7300 3189 7700 3589 ne
tri 7700 3521 8500 4321 sw
rect 3959 1836 4900 2027
tri 3959 1695 4100 1836 ne
tri -5300 -3104 -5238 -3042 sw
rect -6100 -3374 -5238 -3104
tri -7300 -4672 -6500 -3872 ne
tri -6500 -3940 -6100 -3540 sw
tri -6100 -3940 -5534 -3374 ne
rect -5534 -3442 -5238 -3374
tri -5238 -3442 -4900 -3104 sw
tri -4900 -3442 -4334 -2876 ne
rect -4334 -3036 -4100 -2876
tri -4100 -3036 -3608 -2544 sw
tri 2968 -2827 4100 -1695 se
rect 4100 -2027 4900 1836
rect 5300 1000 6100 2525
rect 6500 1000 7300 3023
rect 7700 1000 8500 3521
rect 4100 -2593 4334 -2027
tri 4334 -2593 4900 -2027 nw
tri 4900 -2593 5300 -2193 se
rect 5300 -2525 6100 -1000
rect 5300 -2593 5534 -2525
tri 4100 -2827 4334 -2593 nw
tri 4666 -2827 4900 -2593 se
rect 4900 -2827 5534 -2593
rect -4334 -3442 -3608 -3036
rect -5534 -3676 -4900 -3442
tri -4900 -3676 -4666 -3442 sw
tri -4334 -3676 -4100 -3442 ne
rect -4100 -3676 -3608 -3442
rect -5534 -3940 -4666 -3676
rect -6500 -4304 -6100 -3940
tri -6100 -4304 -5736 -3940 sw
tri -5534 -4236 -5238 -3940 ne
rect -5238 -4236 -4666 -3940
tri -4666 -4236 -4106 -3676 sw
tri -4100 -4168 -3608 -3676 ne
tri -3608 -4168 -2476 -3036 sw
tri 1836 -3959 2968 -2827 se
rect 2968 -3393 3534 -2827
tri 3534 -3393 4100 -2827 nw
tri 4100 -3393 4666 -2827 se
rect 4666 -3091 5534 -2827
tri 5534 -3091 6100 -2525 nw
tri 6100 -3091 6500 -2691 se
rect 6500 -3023 7300 -1000
rect 6500 -3091 6734 -3023
rect 4666 -3325 5300 -3091
tri 5300 -3325 5534 -3091 nw
tri 5866 -3325 6100 -3091 se
rect 6100 -3325 6734 -3091
rect 4666 -3393 4734 -3325
tri 2968 -3959 3534 -3393 nw
tri 3534 -3959 4100 -3393 se
rect 4100 -3891 4734 -3393
tri 4734 -3891 5300 -3325 nw
tri 5300 -3891 5866 -3325 se
rect 5866 -3589 6734 -3325
tri 6734 -3589 7300 -3023 nw
tri 7300 -3589 7700 -3189 se
rect 7700 -3521 8500 -1000
rect 5866 -3823 6500 -3589
tri 6500 -3823 6734 -3589 nw
tri 7066 -3823 7300 -3589 se
rect 7300 -3823 7700 -3589
rect 5866 -3891 5934 -3823
rect 4100 -3959 4168 -3891
tri 1695 -4100 1836 -3959 se
rect 1836 -4100 2402 -3959
rect -6500 -4672 -5736 -4304
tri -6500 -5436 -5736 -4672 ne
tri -5736 -4802 -5238 -4304 sw
tri -5238 -4802 -4672 -4236 ne
rect -4672 -4734 -4106 -4236
tri -4106 -4734 -3608 -4236 sw
tri -3608 -4734 -3042 -4168 ne
rect -3042 -4734 -2476 -4168
rect -4672 -4802 -3608 -4734
rect -5736 -5368 -5238 -4802
tri -5238 -5368 -4672 -4802 sw
tri -4672 -5368 -4106 -4802 ne
rect -4106 -5300 -3608 -4802
tri -3608 -5300 -3042 -4734 sw
tri -3042 -5300 -2476 -4734 ne
tri -2476 -5300 -1344 -4168 sw
rect -378 -4525 2402 -4100
tri 2402 -4525 2968 -3959 nw
tri 3036 -4457 3534 -3959 se
rect 3534 -4457 4168 -3959
tri 4168 -4457 4734 -3891 nw
tri 4734 -4457 5300 -3891 se
rect 5300 -4389 5934 -3891
tri 5934 -4389 6500 -3823 nw
tri 6568 -4321 7066 -3823 se
rect 7066 -4321 7700 -3823
tri 7700 -4321 8500 -3521 nw
tri 6500 -4389 6568 -4321 se
rect 5300 -4457 5368 -4389
tri 2968 -4525 3036 -4457 se
rect 3036 -4525 3602 -4457
rect -378 -4900 2027 -4525
tri 2027 -4900 2402 -4525 nw
tri 2593 -4900 2968 -4525 se
rect 2968 -4900 3602 -4525
tri 2193 -5300 2593 -4900 se
rect 2593 -5023 3602 -4900
tri 3602 -5023 4168 -4457 nw
tri 4168 -5023 4734 -4457 se
rect 4734 -4955 5368 -4457
tri 5368 -4955 5934 -4389 nw
tri 5934 -4955 6500 -4389 se
rect 6500 -4955 6568 -4389
rect 4734 -5023 4802 -4955
rect 2593 -5300 3325 -5023
tri 3325 -5300 3602 -5023 nw
tri 3891 -5300 4168 -5023 se
rect 4168 -5300 4802 -5023
rect -4106 -5368 -3042 -5300
tri -3042 -5368 -2974 -5300 sw
rect -5736 -5436 -4672 -5368
tri -4672 -5436 -4604 -5368 sw
tri -5736 -6568 -4604 -5436 ne
tri -4604 -5934 -4106 -5436 sw
tri -4106 -5934 -3540 -5368 ne
rect -3540 -5866 -2974 -5368
tri -2974 -5866 -2476 -5368 sw
tri -2476 -5866 -1910 -5300 ne
rect -1910 -5866 2759 -5300
tri 2759 -5866 3325 -5300 nw
tri 3325 -5866 3891 -5300 se
rect 3891 -5521 4802 -5300
tri 4802 -5521 5368 -4955 nw
tri 5436 -5453 5934 -4955 se
rect 5934 -5453 6568 -4955
tri 6568 -5453 7700 -4321 nw
tri 5368 -5521 5436 -5453 se
rect 3891 -5866 4236 -5521
rect -3540 -5934 -2476 -5866
rect -4604 -6500 -4106 -5934
tri -4106 -6500 -3540 -5934 sw
tri -3540 -6500 -2974 -5934 ne
rect -2974 -6100 -2476 -5934
tri -2476 -6100 -2242 -5866 sw
tri -1910 -6100 -1676 -5866 ne
rect -1676 -6100 2525 -5866
tri 2525 -6100 2759 -5866 nw
tri 3091 -6100 3325 -5866 se
rect 3325 -6087 4236 -5866
tri 4236 -6087 4802 -5521 nw
tri 4802 -6087 5368 -5521 se
rect 5368 -6087 5436 -5521
rect 3325 -6100 3823 -6087
rect -2974 -6500 -2242 -6100
tri -2242 -6500 -1842 -6100 sw
tri 2691 -6500 3091 -6100 se
rect 3091 -6500 3823 -6100
tri 3823 -6500 4236 -6087 nw
rect -4604 -6568 -3540 -6500
tri -3540 -6568 -3472 -6500 sw
tri -4604 -7700 -3472 -6568 ne
tri -3472 -7066 -2974 -6568 sw
tri -2974 -7066 -2408 -6500 ne
rect -2408 -7066 3257 -6500
tri 3257 -7066 3823 -6500 nw
tri 4304 -6585 4802 -6087 se
rect 4802 -6585 5436 -6087
tri 5436 -6585 6568 -5453 nw
tri 3823 -7066 4304 -6585 se
rect 4304 -7066 4321 -6585
rect -3472 -7300 -2974 -7066
tri -2974 -7300 -2740 -7066 sw
tri -2408 -7300 -2174 -7066 ne
rect -2174 -7300 3023 -7066
tri 3023 -7300 3257 -7066 nw
tri 3589 -7300 3823 -7066 se
rect 3823 -7300 4321 -7066
rect -3472 -7700 -2740 -7300
tri -2740 -7700 -2340 -7300 sw
tri 3189 -7700 3589 -7300 se
rect 3589 -7700 4321 -7300
tri 4321 -7700 5436 -6585 nw
tri -3472 -8500 -2672 -7700 ne
rect -2672 -8500 3521 -7700
tri 3521 -8500 4321 -7700 nw
rect -8500 -9700 -7300 -8900
rect -8100 -11300 -7300 -9700
rect 7300 -11300 8100 -10900
<< inductor >>
rect -8900 -10100 8900 8900
<< end >>
