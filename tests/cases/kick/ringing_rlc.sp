* series RLC that rings after the kick, for a hand check of kick_decay
.subckt lna RFIN RFOUT VCC GND gain=1
* the input returns to VCC, so the kick's own current stays out of the ground wire
rin RFIN VCC 50
gdrive GND tank RFIN VCC 1
* 4 GHz, so the ringing completes 14 periods between the windows and both see it at the same phase
rloop GND loop 4
lloop loop tank 5n
cloop tank GND 0.3165p
eout drive GND tank GND {gain}
rout drive RFOUT 50
.ends
