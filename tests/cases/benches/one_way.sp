.subckt lna RFIN RFOUT VCC GND
rin RFIN GND 150
rout RFOUT GND 25
cout RFOUT GND 1e-12
gforward RFOUT GND RFIN GND 0.1
greverse RFIN GND RFOUT GND 0.001
rvcc VCC GND 1e4
.ends
