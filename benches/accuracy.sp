* lichen-cyclic: one conversion at the configured tolerances and at reltol 1e-5 and trtol 1, compared
.include ../spice/stage.sp
.include ../spice/adc.sp
.include harness.sp
.include held.sp

.param period=416.6667n duty=0.5 powered=1 ripple_amp=0 ripple_phase=0 ripple_step=0
.param lsb={1.2/1024}
.param first={10n + period}
.param release={first - 160n}
.param tstop={first + 6*period + 10n}
.param vin={(612 - 511.5)*lsb/2}
.csparam period={period} first={first} tstop={tstop} lsb={lsb}

vinp inp 0 {0.9 + vin}
vinn inn 0 {0.9 - vin}

.control
set num_threads=1

* cmfb control nodes start at VBN
op
let vbn_start = v(xadc.vbn)
alterparam cmc_start = $&vbn_start
reset

save v(d1h) v(d1l) v(d2h) v(d2l) v(xadc.s1p) v(xadc.s1n) v(xadc.s2p) v(xadc.s2n)

* residues 5 ns before the end of each configuration a, digits as in the digit record; the
* first run has the converter benches' step limit of 2 ns, the second 0.5 ns
foreach run 1 2
  set tag = a
  let tmax = 2n
  if $run = 2
    set tag = b
    option reltol=1e-5
    option trtol=1
    let tmax = 0.5n
  end
  tran 0.5n $&tstop 0 $&tmax
  let points = length(time)
  echo "note: run $run took $&points time points"
  let residue1 = v(xadc.s1p) - v(xadc.s1n)
  let residue2 = v(xadc.s2p) - v(xadc.s2n)
  foreach period 0 1 2 3 4 5
    let edge = first + $period*period
    let at1 = edge + period - 5n
    let at2 = edge + period/2 - 5n
    let atd1 = edge + 0.9*period
    let atd2 = edge + 0.4*period
    meas tran r1$tag$period find residue1 at=$&at1
    meas tran r2$tag$period find residue2 at=$&at2
    meas tran h1$tag$period find v(d1h) at=$&atd1
    meas tran l1$tag$period find v(d1l) at=$&atd1
    meas tran h2$tag$period find v(d2h) at=$&atd2
    meas tran l2$tag$period find v(d2l) at=$&atd2
  end
end

* residues referred to the input: stage 1's residue in period p follows decision 2p+1 and
* stage 2's follows decision 2p; stage 2's residue in period 0 belongs to no conversion
let worst = 0
let differ = 0
foreach period 0 1 2 3 4 5
  let change = abs(tran1.r1a$period - tran2.r1b$period)/2^(2*$period + 1)
  if change > worst
    let worst = change
  end
  let flips = abs((tran1.h1a$period gt 0.9) - (tran2.h1b$period gt 0.9)) + abs((tran1.l1a$period gt 0.9) - (tran2.l1b$period gt 0.9))
  let differ = differ + flips
end
foreach period 1 2 3 4 5
  let change = abs(tran1.r2a$period - tran2.r2b$period)/2^(2*$period)
  if change > worst
    let worst = change
  end
  let flips = abs((tran1.h2a$period gt 0.9) - (tran2.h2b$period gt 0.9)) + abs((tran1.l2a$period gt 0.9) - (tran2.l2b$period gt 0.9))
  let differ = differ + flips
end
let worst_lsb = worst/lsb
echo "residue_change_lsb = $&worst_lsb"
echo "digits_changed = $&differ"
.endc
.end
