* lichen-cyclic: residues, settling and clock phases of both stages for the model
.include ../spice/stage.sp
.include ../spice/adc.sp
.include harness.sp
.include held.sp

* CLK at 45% duty puts stage 2's configuration a (P2) in the short half
.param period=416.6667n duty=0.45 powered=1 ripple_amp=0 ripple_phase=0 ripple_step=0

* One period runs ahead of the first conversion, as in the stage bench. The amplifier outputs
* start at VCM, so three periods fit the same gains at ss_cold within 0.002%.
.param first={10n + period}
.param release={first - period/2}

* Stops once stage 2's C2 holds its eighth residue, in P3 of the second conversion's period 4,
* because stage 2 fills its points more slowly than stage 1.
.param tstop={first + 10*period + duty*period + 100n}
.csparam period={period} first={first} tstop={tstop}

* two levels, 0.5815 V and -0.563 V differential
* Ideal stages give stage 1 the inputs 0.582, 0.526, 0.304, 0.016 and 0.064 V, then -0.563,
* -0.452, -0.008 and -0.032 V, and stage 2 0.563, 0.452, 0.008 and 0.032 V, then -0.526, -0.304,
* -0.016 and -0.064 V. Each stage sees every band at least twice, and no input comes within
* 86 mV of a threshold, so a comparator that trips late still leaves the bands filled.
* The input steps in P1 of the first conversion's last period, while stage 1 amplifies and
* leaves its bus alone.
.param vin1={0.5815/2}
.param vin2={-0.563/2}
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
+ v(xadc.p1) v(xadc.p2) v(xadc.p3) v(xadc.p4) v(xadc.p1e) v(xadc.p2e) v(xadc.p3e) v(xadc.p4e) v(xadc.l1)
+ v(xadc.xs2.xcore.xsc_plate1p) v(xadc.xs2.xcore.xsc_sum1p) v(xadc.xs2.xcore.xsc_plate1n) v(xadc.xs2.xcore.xsc_sum1n)
+ v(xadc.xs2.xcore.xsc_plate2p) v(xadc.xs2.xcore.xsc_sum2p) v(xadc.xs2.xcore.xsc_plate2n) v(xadc.xs2.xcore.xsc_sum2n)
+ v(xadc.xs1.xcore.xsc_plate1p) v(xadc.xs1.xcore.xsc_sum1p) v(xadc.xs1.xcore.xsc_plate1n) v(xadc.xs1.xcore.xsc_sum1n)
+ v(xadc.xs1.xcore.xsc_plate2p) v(xadc.xs1.xcore.xsc_sum2p) v(xadc.xs1.xcore.xsc_plate2n) v(xadc.xs1.xcore.xsc_sum2n)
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
let vh = vsup/2
echo "record vdd $&vsup"

* residues, read as the stage bench reads them
* A capacitor's charge is fixed when its summing-plate switch opens on the early phase. Its
* voltage is read 0.75 ns later, while the signal switch still holds the driven plate.

* stage 1 points, D1 to D9 of the first conversion and D1 to D7 of the second
let index = 0
foreach conversion 0 1
  set cycles = ( 0 1 2 3 4 )
  if $conversion eq 1
    set cycles = ( 0 1 2 3 )
  end
  foreach cycle $cycles
    let edge = first + (6*$conversion + $cycle)*period
    let middle = edge + period/2
    let next = edge + period
    let t1 = 0
    let t2 = 0
    let t3 = 0
    let t4 = 0
    meas tran t1 when v(xadc.p2e)=$&vh fall=1 from=$&edge
    meas tran t2 when v(xadc.p3e)=$&vh fall=1 from=$&edge
    meas tran t3 when v(xadc.p4e)=$&vh fall=1 from=$&middle
    meas tran t4 when v(xadc.p1e)=$&vh fall=1 from=$&next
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
    let high = vh
    let low = vh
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

* stage 2 points, D2 to D8 of each conversion
let index = 0
foreach conversion 0 1
  foreach cycle 1 2 3 4
    let edge = first + (6*$conversion + $cycle)*period
    let previous = edge - period/2
    let t1 = 0
    let t2 = 0
    let t3 = 0
    let t4 = 0
    meas tran t1 when v(xadc.p4e)=$&vh fall=1 from=$&previous
    meas tran t2 when v(xadc.p1e)=$&vh fall=1 from=$&edge
    meas tran t3 when v(xadc.p2e)=$&vh fall=1 from=$&edge
    meas tran t4 when v(xadc.p3e)=$&vh fall=1 from=$&edge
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
    let high = vh
    let low = vh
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

* phase widths and aperture
* Ten periods of main phases from the first conversion on, at half of VDDD. The aperture runs
* from the fall of P2E in period 0, which opens stage 1's summing plates on the input, to the rise
* of the latch clock that fires stage 1's comparators.
let count = 0
let origin = first
while count < 40
  let phase = count - 4*floor(count/4) + 1
  let rise = 0
  let fall = 0
  meas tran rise when v(xadc.p$&phase)=$&vh rise=1 from=$&origin
  meas tran fall when v(xadc.p$&phase)=$&vh fall=1 from=$&rise
  if rise <= origin or fall <= rise
    echo "error: P$&phase not found after $&origin"
    quit 1
  end
  let width = fall - rise
  echo "record phase $&phase start $&rise width $&width"
  let origin = fall
  let count = count + 1
end
foreach conversion 0 1
  let edge = first + 6*$conversion*period
  let opened = 0
  let fired = 0
  meas tran opened when v(xadc.p2e)=$&vh fall=1 from=$&edge
  meas tran fired when v(xadc.l1)=$&vh rise=1 from=$&opened
  if opened <= edge or fired <= opened
    echo "error: no latch clock after the sampling edge of conversion $conversion"
    quit 1
  end
  let aperture = fired - opened
  echo "record aperture $&aperture"
end

* settling waveforms
* Each amplifying phase whose residue is read is printed every 0.5 ns for 30 ns from its start,
* as the distance from its value 0.5 ns before its early phase falls. Stage 1 amplifies in P4
* (configuration a) and P1 (b), stage 2 in P2 (a) and P3 (b).
set uneven = $curplot
linearize out1 out2
set even = $curplot
setplot $uneven
let grid = 0.5n
foreach conversion 0 1
  foreach cycle 0 1 2 3 4
    let edge = first + (6*$conversion + $cycle)*period
    set phases = ( 4 1 2 3 )
    if $cycle eq 0
      set phases = ( 4 1 )
    end
    if $conversion eq 1 and $cycle eq 4
      set phases = ( 2 3 )
    end
    foreach phase $phases
      let origin = edge
      if $phase eq 4
        let origin = edge + period/2
      end
      if $phase eq 1
        let origin = edge + period
      end
      let start = 0
      let stop = 0
      meas tran start when v(xadc.p$phase)=$&vh rise=1 from=$&origin
      meas tran stop when v(xadc.p{$phase}e)=$&vh fall=1 from=$&start
      if start <= origin or stop <= start
        echo "error: P$phase not found after $&origin"
        quit 1
      end
      let first_index = ceil(start/grid)
      let end_index = floor(stop/grid) - 1
      let last_index = first_index + 60
      if last_index > end_index
        let last_index = end_index
      end
      let begin = first_index*grid
      set stage = 1
      set out = out1
      if $phase eq 2 or $phase eq 3
        set stage = 2
        set out = out2
      end
      set config = a
      if $phase eq 1 or $phase eq 3
        set config = b
      end
      let wave = {$even}.{$out}[first_index,last_index] - {$even}.{$out}[end_index]
      echo record settle stage $stage config $config start $&begin step $&grid values $&wave
    end
  end
end
.endc
.end
