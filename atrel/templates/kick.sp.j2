* lna kick: ringing at RFOUT after {{ charge }} into RFIN, with {{ vcc }} on VCC and {{ ground }} of shared ground
* {{ generated }}
* ngspice reads every node named GND as node 0, the block's own ground port too, so node 0 is the
* down-bonded paddle here and the supply, both ports and the kick return to a board ground of their own
vvcc vcc board {vdd}
lvcc vcc vcc_pad {{ vcc }}
lgnd board 0 {{ ground }}
xdut in out vcc_pad 0 lna

* ports
cin pin in 1u
cout out pout 1u
rsource pin board {{ rs }}
rload pout board {{ rl }}

* {{ charge }} kick, {{ amps }}A for {{ width }}s with half of each edge counted
ikick board in pulse(0 {{ amps }} {{ at }} {{ edge }} {{ edge }} {{ top }} 1)

.control
tran {{ t_max }} {{ t_stop }} 0 {{ t_max }}
let vload = v(pout) - v(board)
meas tran kick_first_pp_v pp vload from={{ first[0] }} to={{ first[1] }}
meas tran kick_last_pp_v pp vload from={{ last[0] }} to={{ last[1] }}

* ngspice measures a window past the end of the run as a swing of zero, so the run's end is checked too
let kick_end = time[length(time) - 1]
if kick_end < {{ end }}
  echo kick_decay not printed: the run stopped at $&kick_end s
else
  * below the floor kick_decay is left out, so the row reads it as not measured
  if kick_first_pp_v > {{ floor }}
    let kick_decay = kick_last_pp_v/kick_first_pp_v
    echo kick_decay = $&kick_decay
  else
    echo kick_decay not printed: the first window swings less than {{ floor }} V
  end
end
.endc
.end
