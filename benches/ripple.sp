* lichen-cyclic: 30 mVpp 1.1 MHz ripple on VDDA, input at the centre of code 512 plus a quarter LSB
.include ../spice/stage.sp
.include ../spice/adc.sp
.include harness.sp
.include held.sp

* ripple_step comes from the row, in degrees
.param period=416.6667n duty=0.5 powered=1 ripple_amp=15m ripple_phase=0
.param lsb={1.2/1024}
.param first={10n + period}
.param release={first - 160n}
.param tstop={first + 16*6*period + 10n}
.param vin={0.75*lsb/2}
.csparam period={period} first={first} tstop={tstop}

vinp inp 0 {0.9 + vin}
vinn inn 0 {0.9 - vin}

.control
set num_threads=1

* cmfb control nodes start at VBN
op
let vbn_start = v(xadc.vbn)
alterparam cmc_start = $&vbn_start
reset

save v(soc) v(d1h) v(d1l) v(d2h) v(d2l) v(vddd)
tran 0.5n $&tstop 0 2n
echo "record level 0 512"
echo "record level 1 512"
.endc
.include record.sp
.end
