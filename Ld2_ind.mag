magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797385822
<< checkpaint >>
rect -11300 -12700 11300 11300
rect -10500 -14100 -5500 -12700
rect 5500 -14100 10500 -12700
<< metal6 >>
rect 6500 -200 7500 200
rect 7900 -200 8900 200
rect -1534 -9300 -534 -6100
rect -1534 -10300 8500 -9300
rect 7500 -10700 8500 -10300
<< via6 >>
rect 6500 200 7500 1200
rect 6500 -1200 7500 -200
rect 7900 200 8900 1200
rect 7900 -1200 8900 -200
rect -1534 -6100 -534 -5100
rect 7500 -11700 8500 -10700
<< metal7 >>
tri -5070 7517 -3687 8900 se
rect -3687 7900 3687 8900
tri 3687 7900 4687 8900 sw
rect -3687 7517 -3655 7900
tri -3655 7517 -3272 7900 nw
tri -6485 6102 -5070 7517 se
rect -5070 7066 -4106 7517
tri -4106 7066 -3655 7517 nw
tri 3272 7500 3672 7900 ne
rect 3672 7500 4687 7900
tri -3540 7066 -3106 7500 se
rect -3106 7066 3106 7500
tri 3106 7066 3540 7500 sw
tri 3672 7066 4106 7500 ne
rect 4106 7066 4687 7500
rect -5070 6500 -4672 7066
tri -4672 6500 -4106 7066 nw
tri -4106 6500 -3540 7066 se
rect -3540 6500 3540 7066
tri 3540 6500 4106 7066 sw
tri 4106 6500 4672 7066 ne
rect 4672 6500 4687 7066
tri -5070 6102 -4672 6500 nw
tri -7900 4687 -6485 6102 se
rect -6485 6087 -5085 6102
tri -5085 6087 -5070 6102 nw
tri -4519 6087 -4106 6500 se
rect -4106 6100 -3091 6500
tri -3091 6100 -2691 6500 nw
tri 2691 6100 3091 6500 ne
rect 3091 6485 4106 6500
tri 4106 6485 4121 6500 sw
tri 4672 6485 4687 6500 ne
tri 4687 6485 6102 7900 sw
rect 3091 6100 4121 6485
rect -4106 6087 -3657 6100
rect -6485 5521 -5651 6087
tri -5651 5521 -5085 6087 nw
tri -5085 5521 -4519 6087 se
rect -4519 5534 -3657 6087
tri -3657 5534 -3091 6100 nw
tri -3091 5534 -2525 6100 se
rect -2525 5666 2525 6100
tri 2525 5666 2959 6100 sw
tri 3091 5666 3525 6100 ne
rect 3525 5919 4121 6100
tri 4121 5919 4687 6485 sw
tri 4687 5919 5253 6485 ne
rect 5253 5919 6102 6485
rect 3525 5666 4687 5919
rect -2525 5534 2959 5666
rect -4519 5521 -3685 5534
rect -6485 4955 -6217 5521
tri -6217 4955 -5651 5521 nw
tri -5651 4955 -5085 5521 se
rect -5085 5506 -3685 5521
tri -3685 5506 -3657 5534 nw
rect -5085 4955 -4251 5506
tri -6485 4687 -6217 4955 nw
tri -8900 3687 -7900 4687 se
rect -7900 4672 -6500 4687
tri -6500 4672 -6485 4687 nw
tri -5934 4672 -5651 4955 se
rect -5651 4940 -4251 4955
tri -4251 4940 -3685 5506 nw
tri -3525 5100 -3091 5534 se
rect -3091 5100 2959 5534
tri 2959 5100 3525 5666 sw
tri 3525 5100 4091 5666 ne
rect 4091 5651 4687 5666
tri 4687 5651 4955 5919 sw
tri 5253 5651 5521 5919 ne
rect 5521 5651 6102 5919
rect 4091 5100 4955 5651
tri -3685 4940 -3525 5100 se
rect -3525 4940 -2270 5100
tri -2270 4940 -2110 5100 nw
rect -5651 4672 -4817 4940
rect -7900 4106 -7066 4672
tri -7066 4106 -6500 4672 nw
tri -6500 4106 -5934 4672 se
rect -5934 4374 -4817 4672
tri -4817 4374 -4251 4940 nw
tri -4251 4374 -3685 4940 se
rect -5934 4106 -5100 4374
rect -7900 3687 -7500 4106
rect -8900 3672 -7500 3687
tri -7500 3672 -7066 4106 nw
tri -6934 3672 -6500 4106 se
rect -6500 4091 -5100 4106
tri -5100 4091 -4817 4374 nw
tri -4534 4091 -4251 4374 se
rect -4251 4091 -3685 4374
rect -6500 3672 -5666 4091
rect -8900 -9300 -7900 3672
tri -7900 3272 -7500 3672 nw
tri -7500 3106 -6934 3672 se
rect -6934 3525 -5666 3672
tri -5666 3525 -5100 4091 nw
tri -5100 3525 -4534 4091 se
rect -4534 3525 -3685 4091
tri -3685 3525 -2270 4940 nw
tri 2110 3685 3525 5100 ne
tri 3525 5085 3540 5100 sw
tri 4091 5085 4106 5100 ne
rect 4106 5085 4955 5100
tri 4955 5085 5521 5651 sw
tri 5521 5085 6087 5651 ne
rect 6087 5085 6102 5651
rect 3525 4519 3540 5085
tri 3540 4519 4106 5085 sw
tri 4106 4519 4672 5085 ne
rect 4672 4672 5521 5085
tri 5521 4672 5934 5085 sw
tri 6087 5070 6102 5085 ne
tri 6102 5070 7517 6485 sw
tri 6102 4672 6500 5070 ne
rect 6500 4672 7517 5070
rect 4672 4519 5934 4672
rect 3525 4251 4106 4519
tri 4106 4251 4374 4519 sw
tri 4672 4251 4940 4519 ne
rect 4940 4251 5934 4519
rect 3525 3685 4374 4251
tri 4374 3685 4940 4251 sw
tri 4940 3685 5506 4251 ne
rect 5506 4106 5934 4251
tri 5934 4106 6500 4672 sw
tri 6500 4106 7066 4672 ne
rect 7066 4106 7517 4672
rect 5506 3685 6500 4106
rect -6934 3106 -6100 3525
rect -7500 3091 -6100 3106
tri -6100 3091 -5666 3525 nw
tri -5534 3091 -5100 3525 se
rect -7500 -4081 -6500 3091
tri -6500 2691 -6100 3091 nw
tri -6100 2525 -5534 3091 se
rect -5534 2525 -5100 3091
rect -6100 -3515 -5100 2525
tri -5100 2110 -3685 3525 nw
tri 3525 2270 4940 3685 ne
tri 4940 3670 4955 3685 sw
tri 5506 3670 5521 3685 ne
rect 5521 3670 6500 3685
rect 4940 3104 4955 3670
tri 4955 3104 5521 3670 sw
tri 5521 3104 6087 3670 ne
rect 6087 3655 6500 3670
tri 6500 3655 6951 4106 sw
tri 7066 3655 7517 4106 ne
tri 7517 3687 8900 5070 sw
rect 7517 3655 8900 3687
rect 6087 3106 6951 3655
tri 6951 3106 7500 3655 sw
tri 7517 3272 7900 3655 ne
rect 6087 3104 7500 3106
rect 4940 2691 5521 3104
tri 5521 2691 5934 3104 sw
tri 6087 2691 6500 3104 ne
rect 4940 2525 5934 2691
tri 5934 2525 6100 2691 sw
rect 4940 2270 6100 2525
tri 4940 2110 5100 2270 ne
tri -6500 -4081 -6100 -3681 sw
tri -6100 -4081 -5534 -3515 ne
rect -5534 -3670 -5100 -3515
tri -5100 -3670 -4530 -3100 sw
tri 3685 -3525 5100 -2110 se
rect 5100 -2525 6100 2270
rect 6500 1200 7500 3104
rect 7900 1200 8900 3655
rect 5100 -3091 5534 -2525
tri 5534 -3091 6100 -2525 nw
tri 6100 -3091 6500 -2691 se
rect 6500 -3091 7500 -1200
tri 5100 -3525 5534 -3091 nw
tri 5666 -3525 6100 -3091 se
rect 6100 -3106 7500 -3091
rect 6100 -3525 6934 -3106
rect -5534 -4081 -4530 -3670
rect -7500 -4096 -6100 -4081
tri -7500 -5096 -6500 -4096 ne
rect -6500 -4515 -6100 -4096
tri -6100 -4515 -5666 -4081 sw
tri -5534 -4515 -5100 -4081 ne
rect -5100 -4515 -4530 -4081
rect -6500 -5081 -5666 -4515
tri -5666 -5081 -5100 -4515 sw
tri -5100 -5081 -4534 -4515 ne
rect -4534 -5081 -4530 -4515
rect -6500 -5085 -5100 -5081
tri -5100 -5085 -5096 -5081 sw
tri -4534 -5085 -4530 -5081 ne
tri -4530 -5085 -3115 -3670 sw
tri 2270 -4940 3685 -3525 se
rect 3685 -4091 4534 -3525
tri 4534 -4091 5100 -3525 nw
tri 5100 -4091 5666 -3525 se
rect 5666 -3672 6934 -3525
tri 6934 -3672 7500 -3106 nw
tri 7500 -3672 7900 -3272 se
rect 7900 -3672 8900 -1200
rect 5666 -4091 6500 -3672
rect 3685 -4106 4519 -4091
tri 4519 -4106 4534 -4091 nw
tri 5085 -4106 5100 -4091 se
rect 5100 -4106 6500 -4091
tri 6500 -4106 6934 -3672 nw
tri 7066 -4106 7500 -3672 se
rect 7500 -3687 8900 -3672
rect 7500 -4106 7900 -3687
rect 3685 -4672 3953 -4106
tri 3953 -4672 4519 -4106 nw
tri 4519 -4672 5085 -4106 se
rect 5085 -4672 5934 -4106
tri 5934 -4672 6500 -4106 nw
tri 6500 -4672 7066 -4106 se
rect 7066 -4672 7900 -4106
tri 3685 -4940 3953 -4672 nw
tri 4251 -4940 4519 -4672 se
rect 4519 -4940 5651 -4672
rect -6500 -5096 -5096 -5085
tri -6500 -6485 -5111 -5096 ne
rect -5111 -5651 -5096 -5096
tri -5096 -5651 -4530 -5085 sw
tri -4530 -5651 -3964 -5085 ne
rect -3964 -5651 -3115 -5085
rect -5111 -5919 -4530 -5651
tri -4530 -5919 -4262 -5651 sw
tri -3964 -5919 -3696 -5651 ne
rect -3696 -5919 -3115 -5651
rect -5111 -6485 -4262 -5919
tri -4262 -6485 -3696 -5919 sw
tri -3696 -6485 -3130 -5919 ne
rect -3130 -6485 -3115 -5919
tri -5111 -6500 -5096 -6485 ne
rect -5096 -6500 -3696 -6485
tri -3696 -6500 -3681 -6485 sw
tri -3130 -6500 -3115 -6485 ne
tri -3115 -6500 -1700 -5085 sw
tri 2110 -5100 2270 -4940 se
rect 2270 -5100 3119 -4940
rect -534 -5506 3119 -5100
tri 3119 -5506 3685 -4940 nw
tri 3685 -5506 4251 -4940 se
rect 4251 -4955 5651 -4940
tri 5651 -4955 5934 -4672 nw
tri 6217 -4955 6500 -4672 se
rect 6500 -4687 7900 -4672
tri 7900 -4687 8900 -3687 nw
rect 6500 -4955 7066 -4687
rect 4251 -5506 5085 -4955
rect -534 -5521 3104 -5506
tri 3104 -5521 3119 -5506 nw
tri 3670 -5521 3685 -5506 se
rect 3685 -5521 5085 -5506
tri 5085 -5521 5651 -4955 nw
tri 5651 -5521 6217 -4955 se
rect 6217 -5521 7066 -4955
tri 7066 -5521 7900 -4687 nw
rect -534 -6087 2538 -5521
tri 2538 -6087 3104 -5521 nw
tri 3104 -6087 3670 -5521 se
rect 3670 -6087 4519 -5521
tri 4519 -6087 5085 -5521 nw
tri 5085 -6087 5651 -5521 se
rect 5651 -6087 6087 -5521
rect -534 -6100 2525 -6087
tri 2525 -6100 2538 -6087 nw
tri 2691 -6500 3104 -6087 se
rect 3104 -6500 4106 -6087
tri 4106 -6500 4519 -6087 nw
tri 4672 -6500 5085 -6087 se
rect 5085 -6500 6087 -6087
tri 6087 -6500 7066 -5521 nw
tri -5096 -7900 -3696 -6500 ne
rect -3696 -7066 -3681 -6500
tri -3681 -7066 -3115 -6500 sw
tri -3115 -7066 -2549 -6500 ne
rect -2549 -7066 3540 -6500
tri 3540 -7066 4106 -6500 nw
tri 4106 -7066 4672 -6500 se
rect 4672 -7066 5070 -6500
rect -3696 -7500 -3115 -7066
tri -3115 -7500 -2681 -7066 sw
tri -2549 -7500 -2115 -7066 ne
rect -2115 -7500 3106 -7066
tri 3106 -7500 3540 -7066 nw
rect -3696 -7900 -2681 -7500
tri -2681 -7900 -2281 -7500 sw
tri 3655 -7517 4106 -7066 se
rect 4106 -7517 5070 -7066
tri 5070 -7517 6087 -6500 nw
tri 3272 -7900 3655 -7517 se
rect 3655 -7900 3687 -7517
tri -3696 -8900 -2696 -7900 ne
rect -2696 -8900 3687 -7900
tri 3687 -8900 5070 -7517 nw
rect -8900 -10300 -7500 -9300
rect -8500 -12100 -7500 -10300
rect 7500 -12100 8500 -11700
<< inductor >>
rect -9300 -10700 9300 9300
<< end >>
