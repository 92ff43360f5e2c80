* lichen-cyclic: supply power over three conversions at 400 kS/s, references excluded
.include ../spice/stage.sp
.include ../spice/adc.sp
.include harness.sp
.include held.sp

.param period=416.6667n duty=0.5 powered=1 ripple_amp=0 ripple_phase=0 ripple_step=0
.param lsb={1.2/1024}
.param first={10n + period}
.param release={first - 160n}
.param tstop={first + 3*6*period}
.param vin={100.5*lsb/2}
.csparam first={first} tstop={tstop}

vinp inp 0 {0.9 + vin}
vinn inn 0 {0.9 - vin}

.control
set num_threads=1

* cmfb control nodes start at VBN
op
let vbn_start = v(xadc.vbn)
alterparam cmc_start = $&vbn_start
reset

save i(vddad) i(vddd) v(vdda) v(vddd)
tran 0.5n $&tstop 0 2n
let supply = -(v(vdda)*i(vddad) + v(vddd)*i(vddd))
meas tran energy integ supply from=$&first to=$&tstop
let power_mw = 1e3*energy/(tstop - first)
echo "power_mw = $&power_mw"
.endc
.end
