* an output that never moves: the kick returns through VCC, and RFOUT sees only its termination
.subckt lna RFIN RFOUT VCC GND
rin RFIN VCC 50
rout RFOUT GND 50
.ends
