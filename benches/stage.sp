* lichen-cyclic: residue gain and settling of both stages, from the voltages across their capacitors
.include ../spice/stage.sp
.include ../spice/adc.sp
.include harness.sp
.include held.sp

* CLK at 45% duty puts stage 2's configuration a (P2) in the short half
.param period=416.6667n duty=0.45 powered=1 ripple_amp=0 ripple_phase=0 ripple_step=0
.param first={10n + period}
.param release={first - period/2}
.param lsb={1.2/1024}

* two conversions, stopped once stage 2's C2 holds stage 1's last residue
.param tstop={first + 11*period + period/4}
.csparam period={period} first={first} tstop={tstop}

* levels at the centres of codes 114 and 973
* Ideal stages give stage 2 the inputs -0.332, -0.127, 0.094 and -0.225 V, then 0.482, 0.127,
* -0.094 and 0.225 V, and stage 1 -0.466, -0.063, -0.253, 0.187 and 0.150 V, then 0.541, 0.363,
* 0.253, -0.188 and -0.150 V. With mismatch each stage has an offset of up to about 20 mV, which
* doubles with every decision, so from D5 on the inputs land almost anywhere. The levels are
* chosen so that D1 to D3 give stage 1 every band and D2 gives stage 2 both outer bands. Stage 2's
* middle band rests on the pairs at -0.127 and 0.127 V (D4) and -0.094 and 0.094 V (D6). An offset
* moves both members of a pair the same way, so it seldom takes both out of the band.
* The input steps in P1 of the first conversion's last period, while stage 1 amplifies and
* leaves its bus alone.
.param vin1={(114 - 511.5)*lsb/2}
.param vin2={(973 - 511.5)*lsb/2}
.param change={first + 5*period + 10n}
vinp inp 0 pwl(0 {0.9 + vin1} {change} {0.9 + vin1} {change + 10n} {0.9 + vin2})
vinn inn 0 pwl(0 {0.9 - vin1} {change} {0.9 - vin1} {change + 10n} {0.9 - vin2})

.control
set num_threads=1

* cmfb control nodes start at VBN
op
let vbn_start = v(xadc.vbn)
alterparam cmc_start = $&vbn_start
reset

save v(d1h) v(d1l) v(d2h) v(d2l) v(vddd) v(xadc.s1p) v(xadc.s1n) v(xadc.s2p) v(xadc.s2n)
+ v(xadc.p1) v(xadc.p2) v(xadc.p3) v(xadc.p4) v(xadc.p1e) v(xadc.p2e) v(xadc.p3e) v(xadc.p4e)
+ v(xadc.xs2.xcore.xsc_plate1p) v(xadc.xs2.xcore.xsc_sum1p) v(xadc.xs2.xcore.xsc_plate1n) v(xadc.xs2.xcore.xsc_sum1n)
+ v(xadc.xs2.xcore.xsc_plate2p) v(xadc.xs2.xcore.xsc_sum2p) v(xadc.xs2.xcore.xsc_plate2n) v(xadc.xs2.xcore.xsc_sum2n)
+ v(xadc.xs1.xcore.xsc_plate1p) v(xadc.xs1.xcore.xsc_sum1p) v(xadc.xs1.xcore.xsc_plate1n) v(xadc.xs1.xcore.xsc_sum1n)
+ v(xadc.xs1.xcore.xsc_plate2p) v(xadc.xs1.xcore.xsc_sum2p) v(xadc.xs1.xcore.xsc_plate2n) v(xadc.xs1.xcore.xsc_sum2n)
* The settling fit needs a tighter truncation-error tolerance than the converter benches. At
* trtol 14 the trapezoidal steps rang by 0.2 mV after a phase edge in two of ten ff_hot samples,
* and the fit found no exponential tail. At 10 every sample fits, with the figures of trtol 7.
option trtol=10
tran 0.5n $&tstop 0 2n

* differential voltage across each capacitor and at each output
let c1s2 = v(xadc.xs2.xcore.xsc_plate1p) - v(xadc.xs2.xcore.xsc_sum1p) - v(xadc.xs2.xcore.xsc_plate1n) + v(xadc.xs2.xcore.xsc_sum1n)
let c2s2 = v(xadc.xs2.xcore.xsc_plate2p) - v(xadc.xs2.xcore.xsc_sum2p) - v(xadc.xs2.xcore.xsc_plate2n) + v(xadc.xs2.xcore.xsc_sum2n)
let c1s1 = v(xadc.xs1.xcore.xsc_plate1p) - v(xadc.xs1.xcore.xsc_sum1p) - v(xadc.xs1.xcore.xsc_plate1n) + v(xadc.xs1.xcore.xsc_sum1n)
let c2s1 = v(xadc.xs1.xcore.xsc_plate2p) - v(xadc.xs1.xcore.xsc_sum2p) - v(xadc.xs1.xcore.xsc_plate2n) + v(xadc.xs1.xcore.xsc_sum2n)
let out1 = v(xadc.s1p) - v(xadc.s1n)
let out2 = v(xadc.s2p) - v(xadc.s2n)

let vsup = 0
meas tran vsup find v(vddd) at=$&tstop
echo "record vdd $&vsup"

* A capacitor's charge is fixed when its summing-plate switch opens on the early phase. Its
* voltage is read 0.75 ns later, while the signal switch still holds the driven plate, because
* once that plate floats too, the signal switch's charge moves the voltage across the capacitor
* through the summing plate's parasitic without changing the stored charge.

* stage 1 points, D1 to D9
* Stage 1 takes its input in P2 (C1) and P3 (C2) and gives its residue to stage 2 in P4 (C1) and
* the next P1 (C2). In period 0 it tracks the input, and both summing plates open on P2's early
* edge, so both capacitors are read then.
let index = 0
foreach conversion 0 1
  foreach cycle 0 1 2 3 4
    let edge = first + (6*$conversion + $cycle)*period
    let middle = edge + period/2
    let next = edge + period
    let t1 = 0
    let t2 = 0
    let t3 = 0
    let t4 = 0
    meas tran t1 when v(xadc.p2e)=0.9 fall=1 from=$&edge
    meas tran t2 when v(xadc.p3e)=0.9 fall=1 from=$&edge
    meas tran t3 when v(xadc.p4e)=0.9 fall=1 from=$&middle
    meas tran t4 when v(xadc.p1e)=0.9 fall=1 from=$&next
    if t1 <= edge or t2 <= t1 or t3 <= t2 or t4 <= t3
      echo "error: early phase edges not found after $&edge"
      quit 1
    end
    if $cycle eq 0
      let t2 = t1
    end
    let t1 = t1 + 0.75n
    let t2 = t2 + 0.75n
    let t3 = t3 + 0.75n
    let t4 = t4 + 0.75n
    let tlatch = edge + 0.9*period
    let input1 = vsup
    let input2 = vsup
    let residue1 = vsup
    let residue2 = vsup
    let high = vsup/2
    let low = vsup/2
    meas tran input1 find c1s1 at=$&t1
    meas tran input2 find c2s1 at=$&t2
    meas tran residue1 find c1s2 at=$&t3
    meas tran residue2 find c2s2 at=$&t4
    meas tran high find v(d1h) at=$&tlatch
    meas tran low find v(d1l) at=$&tlatch
    let input = (input1 + input2)/2
    let residue = (residue1 + residue2)/2
    let index = index + 1
    echo "record stage 1 point $&index input $&input residue $&residue high $&high low $&low"
  end
end

* stage 2 points, D2 to D8
* Stage 2 takes its input from stage 1 in P4 (C1) and P1 (C2) and gives its residue to stage 1 in
* P2 (C1) and P3 (C2), in periods 1 to 4 of each conversion.
let index = 0
foreach conversion 0 1
  foreach cycle 1 2 3 4
    let edge = first + (6*$conversion + $cycle)*period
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
    echo "record stage 2 point $&index input $&input residue $&residue high $&high low $&low"
  end
end

* settling time constants
* Three samples 10 ns apart, from 10 ns into each amplifying phase whose residue is read, give
* tau = h/ln((v1 - v0)/(v2 - v1)). The largest over the run is printed for each configuration.
* Stage 1 amplifies in P4 of periods 0 to 4 and P1 of periods 1 to 5, and stage 2 in P2 and P3
* of periods 1 to 4. A phase that moves less than 1 mV between its first two samples has next to
* nothing left to settle and is left out, because its estimate is set by the solver's error. This
* happens to stage 1's configuration b after D1, where C1 and C2 hold the same input, and to a
* residue near zero. Stage 2 needs at least four phases of each configuration.
let h = 10n
let taua1 = 0
let taub1 = 0
let taua2 = 0
let taub2 = 0
let used2a = 0
let used2b = 0
let skipped = 0
foreach conversion 0 1
  foreach cycle 1 2 3 4 5
    let edge = first + (6*$conversion + $cycle)*period
    set phases = ( 4 1 2 3 )
    if $cycle eq 5
      set phases = ( 4 1 )
    end
    foreach phase $phases
      let origin = edge
      if $phase eq 4
        let origin = edge - period/2
      end
      let start = 0
      meas tran start when v(xadc.p$phase)=0.9 rise=1 from=$&origin
      if start <= origin or start >= origin + period/2
        echo "error: P$phase not found after $&origin"
        quit 1
      end
      let t0 = start + h
      let t1 = start + 2*h
      let t2 = start + 3*h
      let v0 = 0
      let v1 = 0
      let v2 = 0
      if $phase eq 4 or $phase eq 1
        meas tran v0 find out1 at=$&t0
        meas tran v1 find out1 at=$&t1
        meas tran v2 find out1 at=$&t2
      else
        meas tran v0 find out2 at=$&t0
        meas tran v1 find out2 at=$&t1
        meas tran v2 find out2 at=$&t2
      end
      let first_rise = v1 - v0
      let second_rise = v2 - v1
      if abs(first_rise) < 1e-3
        echo "settling P$phase $&start left out, samples $&v0 $&v1 $&v2"
        let skipped = skipped + 1
      else
        if first_rise*second_rise <= 0 or abs(second_rise) >= abs(first_rise)
          if $phase eq 2 or $phase eq 3
            echo "error: no exponential settling in P$phase after $&start, samples $&v0 $&v1 $&v2"
            quit 1
          end
          echo "settling P$phase $&start left out, samples $&v0 $&v1 $&v2"
          let skipped = skipped + 1
        else
          let tau = h/ln(first_rise/second_rise)
          echo "settling P$phase $&start tau $&tau samples $&v0 $&v1 $&v2"
          if $phase eq 4 and tau > taua1
            let taua1 = tau
          end
          if $phase eq 1 and tau > taub1
            let taub1 = tau
          end
          if $phase eq 2
            let used2a = used2a + 1
            if tau > taua2
              let taua2 = tau
            end
          end
          if $phase eq 3
            let used2b = used2b + 1
            if tau > taub2
              let taub2 = tau
            end
          end
        end
      end
    end
  end
end
if used2a < 4 or used2b < 4
  echo "error: stage 2 settles visibly in only $&used2a phases of configuration a and $&used2b of b"
  quit 1
end
let taua1 = 1e9*taua1
let taub1 = 1e9*taub1
let taua2 = 1e9*taua2
let taub2 = 1e9*taub2
echo "note: stage 1 settles with tau $&taua1 ns in configuration a (P4) and $&taub1 ns in b (P1)"
echo "note: stage 2 used $&used2a and $&used2b phases of configurations a and b, $&skipped of all 36 left out"
echo "tau_a_ns = $&taua2"
echo "tau_b_ns = $&taub2"
.endc
.end
