* weakfield: the chain at -25 dBm into 1 Mohm, preset on a linear ramp to an estimated output
.include benches/board.spice

* preset near the end of two 6 us runs at fast_hot_low; a gate net one node step below its cathode
* is far from where the RF coupling takes it, and the first run spent its 6 us getting there
.param dbm=-25 vguess=0.3 goffset=-0.17
.param amplitude={sqrt(8 * 50 * 1e-3 * pwr(10, dbm / 10))}
.param step={vguess / 12}

VRF emf 0 sin(0 {amplitude} 915meg)
Xboard emf rf 0 board
Xdut rf vout 0 rectifier
RLOAD vout 0 1meg

* the guess as a node, so the control block can check that the presets took effect
VGUESS guess 0 {vguess}

* string nodes at their shares of the guess, each gate net goffset from its cathode
.ic v(vout)={vguess}
.ic v(xdut.n1)={1 * step} v(xdut.n2)={2 * step} v(xdut.n3)={3 * step} v(xdut.n4)={4 * step}
.ic v(xdut.n5)={5 * step} v(xdut.n6)={6 * step} v(xdut.n7)={7 * step} v(xdut.n8)={8 * step}
.ic v(xdut.n9)={9 * step} v(xdut.n10)={10 * step} v(xdut.n11)={11 * step}
.ic v(xdut.g2)={goffset + 2 * step} v(xdut.g3)={goffset + 3 * step} v(xdut.g4)={goffset + 4 * step} v(xdut.g5)={goffset + 5 * step}
.ic v(xdut.g6)={goffset + 6 * step} v(xdut.g7)={goffset + 7 * step} v(xdut.g8)={goffset + 8 * step} v(xdut.g9)={goffset + 9 * step}
.ic v(xdut.g10)={goffset + 10 * step} v(xdut.g11)={goffset + 11 * step}

* 80 steps per RF cycle, as in the pce bench
.options method=gear reltol=1e-4
.control
save v(guess) v(vout) v(rf) v(xdut.n2) v(xdut.n5) v(xdut.n8) v(xdut.n11) v(xdut.g2) v(xdut.g5) v(xdut.g8) v(xdut.g11)
tran 13.66p 6u 0 13.66p

* A failed measure keeps an old value, so each starts from -100 and is checked.
let vout_start_v = -100
let vout_early_v = -100
let vout_late_v = -100
let vguess_v = -100
meas tran vguess_v find v(guess) at=0
meas tran vout_start_v find v(vout) at=0
meas tran vout_early_v avg v(vout) from=3.7814u to=4u
meas tran vout_late_v avg v(vout) from=5.7814u to=6u
if vguess_v < -99 or vout_start_v < -99 or vout_early_v < -99 or vout_late_v < -99
  echo "weakfield: output not measured"
  quit 1
end
if abs(vout_start_v - vguess_v) > 0.01
  echo "weakfield: the presets did not take effect, so the operating point failed"
  quit 1
end
let vout_drift_mv_us = 1000 * (vout_late_v - vout_early_v) / 2

* gate offsets gK - nK over the last 200 cycles, and their drift over the last 2 us
let offset_drift_max_mv_us = 0
foreach k 2 5 8 11
  let offset = v(xdut.g$k) - v(xdut.n$k)
  let early = -100
  let late = -100
  meas tran early avg offset from=3.7814u to=4u
  meas tran late avg offset from=5.7814u to=6u
  if early < -99 or late < -99
    echo "weakfield: gate offset of g$k not measured"
    quit 1
  end
  let drift = 1000 * (late - early) / 2
  echo "gate_offset_g$k = $&late"
  echo "gate_drift_g$k = $&drift"
  if abs(drift) > abs(offset_drift_max_mv_us)
    let offset_drift_max_mv_us = drift
  end
end

* string nodes and the RF swing over the last 200 cycles, for review
foreach k 2 5 8 11
  let level = -100
  meas tran level avg v(xdut.n$k) from=5.7814u to=6u
  if level < -99
    echo "weakfield: level of n$k not measured"
    quit 1
  end
  echo "node_n$k = $&level"
end
let rf_high = -100
let rf_low = -100
meas tran rf_high max v(rf) from=5.7814u to=6u
meas tran rf_low min v(rf) from=5.7814u to=6u
if rf_high < -99 or rf_low < -99
  echo "weakfield: RF swing not measured"
  quit 1
end
let rf_swing_v = rf_high - rf_low
echo "rf_swing_v = $&rf_swing_v"

echo "vout_v = $&vout_late_v"
echo "vout_drift_mv_us = $&vout_drift_mv_us"
echo "gate_drift_max_mv_us = $&offset_drift_max_mv_us"
.endc
.end
