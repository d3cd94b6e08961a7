.subckt lna RFIN RFOUT VCC GND
rin RFIN GND 150
rout RFOUT tail 25
lout tail GND 1e-9
gforward RFOUT GND RFIN GND 0.1
greverse RFIN GND RFOUT GND 0.001
rvcc VCC GND 1e4
.ends
