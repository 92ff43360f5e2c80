* lichen-cyclic: residue gain of stage 2, from the voltages across its own capacitors and the next stage's
.include ../spice/stage.sp
.include ../spice/adc.sp
.include harness.sp

* CLK at 45% duty puts stage 2's configuration a (P2) in the short half
.param period=416.6667n duty=0.45 release=2.1u ripple_amp=0 ripple_phase=0
.param lsb={1.2/1024}
.param first={10n + 6*period}
.param tstop={first + 12*period}
.csparam period={period} first={first} tstop={tstop}

* codes 53 and 969 put stage 2's inputs in all three bands within two conversions
.param c0=53 c1=969
.func vin(c) {(c - 511.5)*lsb/2}
vinp inp 0 pwl(0 {0.9+vin(c0)} {first+3*period} {0.9+vin(c0)} {first+3*period+1n} {0.9+vin(c1)})
vinn inn 0 pwl(0 {0.9-vin(c0)} {first+3*period} {0.9-vin(c0)} {first+3*period+1n} {0.9-vin(c1)})

.control
set num_threads=1
save v(d2h) v(d2l) v(vddd) v(xadc.p1) v(xadc.p3)
+ v(xadc.xs2.xsc.plate1p) v(xadc.xs2.xsc.sum1p) v(xadc.xs2.xsc.plate1n) v(xadc.xs2.xsc.sum1n)
+ v(xadc.xs2.xsc.plate2p) v(xadc.xs2.xsc.sum2p) v(xadc.xs2.xsc.plate2n) v(xadc.xs2.xsc.sum2n)
+ v(xadc.xs1.xsc.plate1p) v(xadc.xs1.xsc.sum1p) v(xadc.xs1.xsc.plate1n) v(xadc.xs1.xsc.sum1n)
+ v(xadc.xs1.xsc.plate2p) v(xadc.xs1.xsc.sum2p) v(xadc.xs1.xsc.plate2n) v(xadc.xs1.xsc.sum2n)
tran 0.5n $&tstop

* mean differential voltage across C1 and C2 of each stage
let held2 = (v(xadc.xs2.xsc.plate1p) - v(xadc.xs2.xsc.sum1p) - v(xadc.xs2.xsc.plate1n) + v(xadc.xs2.xsc.sum1n)
+ + v(xadc.xs2.xsc.plate2p) - v(xadc.xs2.xsc.sum2p) - v(xadc.xs2.xsc.plate2n) + v(xadc.xs2.xsc.sum2n))/2
let held1 = (v(xadc.xs1.xsc.plate1p) - v(xadc.xs1.xsc.sum1p) - v(xadc.xs1.xsc.plate1n) + v(xadc.xs1.xsc.sum1n)
+ + v(xadc.xs1.xsc.plate2p) - v(xadc.xs1.xsc.sum2p) - v(xadc.xs1.xsc.plate2n) + v(xadc.xs1.xsc.sum2n))/2

let vsup = 0
meas tran vsup find v(vddd) at=$&tstop
echo "record vdd $&vsup"

* periods 1 to 4 of each conversion: stage 2 holds its input once P1 has fallen, and stage 1
* holds stage 2's residue once P3 has fallen, each for the 3 ns gap before it amplifies
let index = 0
foreach conversion 0 6
  foreach period 1 2 3 4
    let edge = first + ($conversion + $period)*period
    let tinput = 0
    let tresidue = 0
    meas tran tinput when v(xadc.p1)=0.9 fall=1 from=$&edge
    meas tran tresidue when v(xadc.p3)=0.9 fall=1 from=$&edge
    if tinput <= edge or tresidue <= tinput
      echo "error: phase edges not found after $&edge"
      quit 1
    end
    let tinput = tinput + 1n
    let tresidue = tresidue + 1n
    let tlatch = edge + 0.4*period
    let input = vsup
    let residue = vsup
    let high = vsup/2
    let low = vsup/2
    meas tran input find held2 at=$&tinput
    meas tran residue find held1 at=$&tresidue
    meas tran high find v(d2h) at=$&tlatch
    meas tran low find v(d2l) at=$&tlatch
    let index = index + 1
    echo "record point $&index input $&input residue $&residue high $&high low $&low"
  end
end
.endc
.end
