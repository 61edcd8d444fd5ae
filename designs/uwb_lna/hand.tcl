vdd 1.2
stacked 1
pbias_mw 0.1
m1 {inst XM1 vgs 0.62 vds 0.37 vbs 0.5}
m2 {inst XM2 vgs 0.62 vds 0.52 vbs 0.48}
passives {Lg1 XLg1 Ls1 XLs1 Lg2 XLg2 Cg2 XCg2 Rfb XRfb Cfb XCfb RL XRd}
