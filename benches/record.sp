* digit record, one line a period: SOC, stage 2's latch in P2, stage 1's latch in P4
* needs first, period and tstop as vectors
.control
let vsup = 0
meas tran vsup find v(vddd) at=$&tstop
echo "record vdd $&vsup"
let index = 0
let edge = first - period
while edge + period < tstop
  let vsoc = vsup/2
  let vd1h = vsup/2
  let vd1l = vsup/2
  let vd2h = vsup/2
  let vd2l = vsup/2
  let tsoc = edge + 0.25*period
  let tstage2 = edge + 0.4*period
  let tstage1 = edge + 0.9*period
  meas tran vsoc find v(soc) at=$&tsoc
  meas tran vd2h find v(d2h) at=$&tstage2
  meas tran vd2l find v(d2l) at=$&tstage2
  meas tran vd1h find v(d1h) at=$&tstage1
  meas tran vd1l find v(d1l) at=$&tstage1
  echo "record period $&index soc $&vsoc d1h $&vd1h d1l $&vd1l d2h $&vd2h d2l $&vd2l"
  let index = index + 1
  let edge = edge + period
end
.endc
