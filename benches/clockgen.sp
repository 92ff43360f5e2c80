clockgen bench: delay, non-overlap, early phases and latch clocks at 45% and 55% duty

.param period=416.667n duty=0.45

* supplies and references
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vrefp refp 0 1.2
vrefn refn 0 0.6
vcm cm 0 0.9
rrefp refp VREFP 50
rrefn refn VREFN 50
rcm cm VCM 50
xref VREFP VREFN VCM THP THN VCMI VDLY VDDA 0 refnet

* clock from a 50 ohm source, 1 ns edges
vclk clks 0 pulse(0 {vddd} 10n 1n 1n {duty*period-1n} {period})
rclk clks CLK 50

xdut CLK VDLY P1 P2 P3 P4 P1E P2E P3E P4E L1 L2 VDDA VDDD 0 clockgen

* the real consumers: the two stages' switch logic, the input multiplexer, the sequencer and
* the four comparators
xlogic1 P2 P3 P4 P1 P2E P3E 0 0 0 VDDD 0 VDDD
+ logic1_sig1 logic1_sig1b logic1_sig2 logic1_sig2b logic1_sp1 logic1_sp2 logic1_ser logic1_fb1 logic1_fb1b logic1_fb2 logic1_fb2b logic1_up1 logic1_up1b logic1_mid1 logic1_mid1b logic1_dn1 logic1_dn1b logic1_up2 logic1_up2b logic1_mid2 logic1_mid2b logic1_dn2 logic1_dn2b logic1_rst logic1_ckab logic1_ckbb VDDD 0 stage_logic
xlogic2 P4 P1 P2 P3 P4E P1E 0 0 0 VDDD 0 VDDD
+ logic2_sig1 logic2_sig1b logic2_sig2 logic2_sig2b logic2_sp1 logic2_sp2 logic2_ser logic2_fb1 logic2_fb1b logic2_fb2 logic2_fb2b logic2_up1 logic2_up1b logic2_mid1 logic2_mid1b logic2_dn1 logic2_dn1b logic2_up2 logic2_up2b logic2_mid2 logic2_mid2b logic2_dn2 logic2_dn2b logic2_rst logic2_ckab logic2_ckbb VDDD 0 stage_logic

vin in 0 0.9
xmux in in in in busp busn P3 P4 0 0 VDDD 0 inmux
cbusp busp 0 1.2p
cbusn busn 0 1.2p
xseq P4 VDDD soc last VDDD 0 adc_seq

vcmp cmpp 0 0.95
vcmn cmpn 0 0.85
xcomp1h cmpp cmpn THP THN L1 q1h q1hb VDDA 0 comp
xcomp1l cmpp cmpn THN THP L1 q1l q1lb VDDA 0 comp
xcomp2h cmpp cmpn THP THN L2 q2h q2hb VDDA 0 comp
xcomp2l cmpp cmpn THN THP L2 q2l q2lb VDDA 0 comp

.control
set num_threads=1
save CLK VDDD P1 P2 P3 P4 P1E P2E P3E P4E L1 L2

let duties = vector(2)
let duties[0] = 0.45
let duties[1] = 0.55
let k = 0
while k < 2
  let dk = duties[k]
  alterparam duty = $&dk
  reset
  tran 0.1n 1.3u

  * edges of the second clock period, all at half of vddd
  meas tran vdh find v(VDDD) at=100n
  let vh = vdh/2
  meas tran tcr when v(CLK)=$&vh rise=2
  meas tran tcf when v(CLK)=$&vh fall=2
  meas tran p4f when v(P4)=$&vh fall=1 td=$&tcr
  meas tran p1r when v(P1)=$&vh rise=1 td=$&tcr
  meas tran p1f when v(P1)=$&vh fall=1 td=$&tcr
  meas tran p2r when v(P2)=$&vh rise=1 td=$&tcr
  meas tran p2f when v(P2)=$&vh fall=1 td=$&tcf
  meas tran p3r when v(P3)=$&vh rise=1 td=$&tcf
  meas tran p3f when v(P3)=$&vh fall=1 td=$&tcf
  meas tran p4r when v(P4)=$&vh rise=1 td=$&tcf
  meas tran e1f when v(P1E)=$&vh fall=1 td=$&tcr
  meas tran e2f when v(P2E)=$&vh fall=1 td=$&tcf
  meas tran e3f when v(P3E)=$&vh fall=1 td=$&tcf
  meas tran e4f when v(P4E)=$&vh fall=1 td=$&tcr
  meas tran l1r when v(L1)=$&vh rise=1 td=$&tcf
  meas tran l2r when v(L2)=$&vh rise=1 td=$&tcr

  * d between gap centres, the edge farther from the middle of 45..80 ns
  let drise = ((p1f + p2r) - (p4f + p1r))/2
  let dfall = ((p3f + p4r) - (p2f + p3r))/2
  let dns = drise*1e9
  if abs(dfall*1e9 - 62.5) > abs(drise*1e9 - 62.5)
    let dns = dfall*1e9
  end
  let gaps = vector(4)
  let gaps[0] = p1r - p4f
  let gaps[1] = p2r - p1f
  let gaps[2] = p3r - p2f
  let gaps[3] = p4r - p3f
  let gapns = vecmin(gaps)*1e9
  let leads = vector(4)
  let leads[0] = p1f - e1f
  let leads[1] = p2f - e2f
  let leads[2] = p3f - e3f
  let leads[3] = p4f - e4f
  let earlyns = vecmin(leads)*1e9
  let latchns = (l1r - tcf)*1e9
  if (l2r - tcr)*1e9 < latchns
    let latchns = (l2r - tcr)*1e9
  end
  echo "duty $&dk: d rising $&drise falling $&dfall"
  echo "d_ns = $&dns"
  echo "gap_ns = $&gapns"
  echo "early_ns = $&earlyns"
  echo "latch_ns = $&latchns"
  let k = k + 1
end
.endc

.end
