* uwb_lna -- the signed-off block: the LNA core with its own bias block (current servo), no ideal source inside
* lna_bias senses the LNA's supply-resistor node ISNS and sets VG1 so that I_LNA = k*VDD/Rd; VBS = 0.5 V divider
.subckt uwb_lna IN OUT VDD GND
Xcore IN OUT VDD GND VG1 VBS ISNS uwb_lna_core
Xbias VDD GND VG1 VBS ISNS lna_bias
.ends uwb_lna
