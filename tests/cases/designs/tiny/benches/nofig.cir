* tiny op bench
.lib cornerRES.lib res_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.csparam short=0
.include tiny.spice
V1 vdd 0 1.2
X1 vdd 0 out tiny
.control
op

let rt = 1.2/(-i(v1))/1000

.endc
.end
