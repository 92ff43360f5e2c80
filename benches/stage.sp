* lichen-cyclic: residue gain of stage 2, from the voltages across its own capacitors and the next stage's
.include ../spice/stage.sp
.include ../spice/adc.sp
.include harness.sp

* CLK at 45% duty puts stage 2's configuration a (P2) in the short half
.param period=416.6667n duty=0.45 release=2.1u ripple_amp=0 ripple_phase=0 ripple_step=0
.param lsb={1.2/1024}
.param first={10n + 6*period}
.param tstop={first + 5*period + 10n}
.csparam period={period} first={first} tstop={tstop}

* code 969 gives stage 2 the inputs 0.472, 0.089, -0.244 and 0.225 V, in all three bands
.param vin={(969 - 511.5)*lsb/2}
vinp inp 0 {0.9 + vin}
vinn inn 0 {0.9 - vin}

.control
set num_threads=1
save v(d2h) v(d2l) v(vddd) v(xadc.p1e) v(xadc.p2e) v(xadc.p3e) v(xadc.p4e)
+ v(xadc.xs2.xsc.plate1p) v(xadc.xs2.xsc.sum1p) v(xadc.xs2.xsc.plate1n) v(xadc.xs2.xsc.sum1n)
+ v(xadc.xs2.xsc.plate2p) v(xadc.xs2.xsc.sum2p) v(xadc.xs2.xsc.plate2n) v(xadc.xs2.xsc.sum2n)
+ v(xadc.xs1.xsc.plate1p) v(xadc.xs1.xsc.sum1p) v(xadc.xs1.xsc.plate1n) v(xadc.xs1.xsc.sum1n)
+ v(xadc.xs1.xsc.plate2p) v(xadc.xs1.xsc.sum2p) v(xadc.xs1.xsc.plate2n) v(xadc.xs1.xsc.sum2n)
tran 0.5n $&tstop

* differential voltage across each capacitor
let c1s2 = v(xadc.xs2.xsc.plate1p) - v(xadc.xs2.xsc.sum1p) - v(xadc.xs2.xsc.plate1n) + v(xadc.xs2.xsc.sum1n)
let c2s2 = v(xadc.xs2.xsc.plate2p) - v(xadc.xs2.xsc.sum2p) - v(xadc.xs2.xsc.plate2n) + v(xadc.xs2.xsc.sum2n)
let c1s1 = v(xadc.xs1.xsc.plate1p) - v(xadc.xs1.xsc.sum1p) - v(xadc.xs1.xsc.plate1n) + v(xadc.xs1.xsc.sum1n)
let c2s1 = v(xadc.xs1.xsc.plate2p) - v(xadc.xs1.xsc.sum2p) - v(xadc.xs1.xsc.plate2n) + v(xadc.xs1.xsc.sum2n)

let vsup = 0
meas tran vsup find v(vddd) at=$&tstop
echo "record vdd $&vsup"

* A capacitor's charge is fixed when its summing-plate switch opens on the early phase. Its
* voltage is read 0.75 ns later, while the signal switch still holds the driven plate, because
* once that plate floats too, the signal switch's charge moves the voltage across the capacitor
* through the summing plate's parasitic without changing the stored charge.
* stage 2 takes its input from stage 1 in P4 (C1) and P1 (C2) and gives its residue to
* stage 1 in P2 (C1) and P3 (C2), in periods 1 to 4 of the conversion
let index = 0
foreach conversion 0
  foreach period 1 2 3 4
    let edge = first + ($conversion + $period)*period
    let previous = edge - period/2
    let t1 = 0
    let t2 = 0
    let t3 = 0
    let t4 = 0
    meas tran t1 when v(xadc.p4e)=0.9 fall=1 from=$&previous
    meas tran t2 when v(xadc.p1e)=0.9 fall=1 from=$&edge
    meas tran t3 when v(xadc.p2e)=0.9 fall=1 from=$&edge
    meas tran t4 when v(xadc.p3e)=0.9 fall=1 from=$&edge
    if t1 <= previous or t2 <= edge or t3 <= t2 or t4 <= t3
      echo "error: early phase edges not found after $&previous"
      quit 1
    end
    let t1 = t1 + 0.75n
    let t2 = t2 + 0.75n
    let t3 = t3 + 0.75n
    let t4 = t4 + 0.75n
    let tlatch = edge + 0.4*period
    let input1 = vsup
    let input2 = vsup
    let residue1 = vsup
    let residue2 = vsup
    let high = vsup/2
    let low = vsup/2
    meas tran input1 find c1s2 at=$&t1
    meas tran input2 find c2s2 at=$&t2
    meas tran residue1 find c1s1 at=$&t3
    meas tran residue2 find c2s1 at=$&t4
    meas tran high find v(d2h) at=$&tlatch
    meas tran low find v(d2l) at=$&tlatch
    let input = (input1 + input2)/2
    let residue = (residue1 + residue2)/2
    let index = index + 1
    echo "record point $&index input $&input residue $&residue high $&high low $&low"
  end
end
.endc
.end
