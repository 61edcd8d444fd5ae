* @BLOCK@ S-parameter bench (fill in ports and the block's supply)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.csparam short=0
.include @BLOCK@.spice
.control
echo "AGB-NOTE bench not written yet"
.endc
.end
