vdd 1.2
stacked 1
pbias_mw 0.0
m1 {inst XM1 vgs 0.55 vds 0.6 vbs 0.5}
m2 {inst XM2 vgs 0.55 vds 0.6 vbs 0.5}
passives {}
