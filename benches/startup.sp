lichen-cyclic start-up: bias lines and output common modes after the supplies ramp from 0 V
.include ../spice/ota.sp
.include ../spice/stage.sp
.include ../spice/adc.sp
.include harness.sp

.param period=416.6667n duty=0.5 powered=0 release=3.1u ripple_amp=0 ripple_phase=0 ripple_step=0
.param first={10n + 8*period}
.param tstop=6u
.csparam period={period} tstop={tstop}

vinp inp 0 0.9
vinn inn 0 0.9

* a second bias with its supply already up, held at zero current by .ic, so that only its
* start-up circuit can bring it up
vddb vddb 0 {vdd}
xbiasb vbpb vbpcb vbnb vbncb vddb 0 bias
.ic v(vbpb)={vdd} v(vbpcb)={vdd} v(vbnb)=0 v(vbncb)=0 v(xbiasb.src)=0

* its load: two otas held in reset, as in the converter, with their common modes from a
* reference network fed through 50 ohm
vrefpb refpb 0 1.2
vrefnb refnb 0 0.6
vcmbsrc cmb 0 0.9
rrefpb refpb vrefpb 50
rrefnb refnb vrefnb 50
rcmb cmb vcmb 50
xrefb vrefpb vrefnb vcmb thpb thnb vcmib vdlyb vddb 0 refnet
xotab1 vcmib vcmib ob1p ob1n vcmb vddb vddb vbpb vbpcb vbnb vbncb vddb 0 ota
xotab2 vcmib vcmib ob2p ob2n vcmb vddb vddb vbpb vbpcb vbnb vbncb vddb 0 ota
rob1p ob1p vcmb 1k
rob1n ob1n vcmb 1k
rob2p ob2p vcmb 1k
rob2n ob2n vcmb 1k

.control
set num_threads=1
save v(xadc.vbp) v(xadc.vbpc) v(xadc.vbn) v(xadc.vbnc) v(vbpb) v(vbpcb) v(vbnb) v(vbncb)
+ v(xadc.s1p) v(xadc.s1n) v(xadc.s2p) v(xadc.s2n) v(xadc.xs1.ser) v(xadc.xs2.ser)
tran 0.5n $&tstop 0 2n

* bias ready: the last time a line is off its final value by more than 1%
let missing = 0
let bias_ready = 0
foreach line xadc.vbp xadc.vbpc xadc.vbn xadc.vbnc vbpb vbpcb vbnb vbncb
  let final = v($line)[length(v($line)) - 1]
  let off = abs(v($line) - final) gt 0.01*abs(final)
  if off[0] = 0
    echo "error: $line starts within 1% of its final value"
    let missing = missing + 1
  end
  let tlast = vecmax(time*off)
  if tlast > bias_ready
    let bias_ready = tlast
  end
end

* common mode of each ota 40 ns into configuration b (stage 1, P1) and 5 ns before the end of
* configuration a (stage 2, P2), in every period where the ota amplifies; ready when it stays
* within 1% of its last value
let cm_s1 = v(xadc.s1p)/2 + v(xadc.s1n)/2
let cm_s2 = v(xadc.s2p)/2 + v(xadc.s2n)/2
let ser_s1 = v(xadc.xs1.ser)
let ser_s2 = v(xadc.xs2.ser)
let cm_ready = 0
foreach stage 1 2
  let offset = 40n
  if $stage = 2
    let offset = period/2 - 5n
  end
  foreach pass 1 2
    let edge = 10n
    while edge + period < tstop
      let at = edge + offset
      let amplifying = 0
      meas tran amplifying find ser_s$stage at=$&at
      if amplifying > 0.9
        let value = 0
        meas tran value find cm_s$stage at=$&at
        if $pass = 1
          let last = value
        else
          if abs(value - last) > 0.01*last
            if at > cm_ready
              let cm_ready = at
            end
          end
        end
      end
      let edge = edge + period
    end
  end
end

* a line still moving in the last 2 us of the run has not been shown to settle
if bias_ready > tstop - 2u
  echo "error: a bias line is still moving at $&bias_ready s"
  let missing = missing + 1
end
if cm_ready > tstop - 2u
  echo "error: an output common mode is still moving at $&cm_ready s"
  let missing = missing + 1
end
if missing = 0
  let bias_ready_us = bias_ready*1e6
  let cm_ready_us = cm_ready*1e6
  echo "bias_ready_us = $&bias_ready_us"
  echo "cm_ready_us = $&cm_ready_us"
end
.endc
.end
