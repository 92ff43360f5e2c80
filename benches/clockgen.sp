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

* the real consumers: the two stages' switch logic with the switches it drives, the cmfb
* switches, the input multiplexer, the sequencer and the four comparators
xlogic1 P2 P3 P4 P1 P2E P3E soc last 0 VDDD 0 VDDD
+ s1_sig1 s1_sig1b s1_sig2 s1_sig2b s1_sp1 s1_sp2 s1_ser s1_fb1 s1_fb1b s1_fb2 s1_fb2b
+ s1_up1 s1_up1b s1_mid1 s1_mid1b s1_dn1 s1_dn1b s1_up2 s1_up2b s1_mid2 s1_mid2b s1_dn2 s1_dn2b
+ s1_rst s1_ckab s1_ckbb VDDD 0 stage_logic
xsc1 busp busn VCMI VCMI VCM VCM VREFP VREFN VCM VCMI
+ s1_sig1 s1_sig1b s1_sig2 s1_sig2b s1_sp1 s1_sp2 s1_ser s1_fb1 s1_fb1b s1_fb2 s1_fb2b
+ s1_up1 s1_up1b s1_mid1 s1_mid1b s1_dn1 s1_dn1b s1_up2 s1_up2b s1_mid2 s1_mid2b s1_dn2 s1_dn2b
+ s1_rst VDDA 0 pcea_sc
xcmfb1 VCM VCM cmc VCM cmc P2 P3 0 ota_cmfb
xlogic2 P4 P1 P2 P3 P4E P1E 0 0 0 VDDD 0 VDDD
+ s2_sig1 s2_sig1b s2_sig2 s2_sig2b s2_sp1 s2_sp2 s2_ser s2_fb1 s2_fb1b s2_fb2 s2_fb2b
+ s2_up1 s2_up1b s2_mid1 s2_mid1b s2_dn1 s2_dn1b s2_up2 s2_up2b s2_mid2 s2_mid2b s2_dn2 s2_dn2b
+ s2_rst s2_ckab s2_ckbb VDDD 0 stage_logic
xsc2 VCM VCM VCMI VCMI VCM VCM VREFP VREFN VCM VCMI
+ s2_sig1 s2_sig1b s2_sig2 s2_sig2b s2_sp1 s2_sp2 s2_ser s2_fb1 s2_fb1b s2_fb2 s2_fb2b
+ s2_up1 s2_up1b s2_mid1 s2_mid1b s2_dn1 s2_dn1b s2_up2 s2_up2b s2_mid2 s2_mid2b s2_dn2 s2_dn2b
+ s2_rst VDDA 0 pcea_sc
xcmfb2 VCM VCM cmc VCM cmc P4 P1 0 ota_cmfb
vcmc cmc 0 0.7

* The sequencer is released in period 1, so LAST holds through its P3 and SOC comes in period 2,
* and the multiplexer switches both ways within the run.
vrst rsts 0 pwl(0 0 {10n + 1.3*period} 0 {10n + 1.3*period + 1n} {vddd})
rrst rsts rst_n 50
xseq P4 rst_n soc last VDDD 0 adc_seq
vin in 0 0.9
xmux in in in in busp busn P3 P4 soc last VDDD 0 inmux
.ic v(xmux.sel)=0 v(xmux.sel_b)={vddd}
cbusp busp 0 40f
cbusn busn 0 40f

cwp1 P1 0 30f
cwp2 P2 0 30f
cwp3 P3 0 30f
cwp4 P4 0 30f

vcmp cmpp 0 0.95
vcmn cmpn 0 0.85
xcomp1h cmpp cmpn THP THN L1 q1h q1hb VDDA 0 comp
xcomp1l cmpp cmpn THN THP L1 q1l q1lb VDDA 0 comp
xcomp2h cmpp cmpn THP THN L2 q2h q2hb VDDA 0 comp
xcomp2l cmpp cmpn THN THP L2 q2l q2lb VDDA 0 comp

.control
set num_threads=1
save CLK VDDD P1 P2 P3 P4 P1E P2E P3E P4E L1 L2
+ s1_sp1 s1_sp2 s1_ser s1_fb1 s1_fb1b s1_fb2 s1_fb2b s1_sig1 s1_sig1b s1_sig2 s1_sig2b
+ s1_dn1 s1_dn1b s1_dn2 s1_dn2b s1_rst
+ s2_sp1 s2_sp2 s2_ser s2_fb1 s2_fb1b s2_fb2 s2_fb2b s2_sig1 s2_sig1b s2_sig2 s2_sig2b
+ s2_dn1 s2_dn1b s2_dn2 s2_dn2b s2_rst
+ xmux.in_gate xmux.in_gate_b xmux.s2_gate xmux.s2_gate_b

let duties = vector(2)
let duties[0] = 0.45
let duties[1] = 0.55
let k = 0
while k < 2
  let dk = duties[k]
  alterparam duty = $&dk
  reset
  tran 0.1n 1.3u 0 1n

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

  * the first decisions after the release: stage 1 on the input at the end of period 0, stage 2
  * on stage 1's first configuration a
  meas tran tdecide1 when v(CLK)=$&vh fall=3
  meas tran tdecide2 when v(CLK)=$&vh rise=4
  meas tran d1r when v(L1)=$&vh rise=1 td=$&tdecide1
  meas tran d2r when v(L2)=$&vh rise=1 td=$&tdecide2
  meas tran s1sig1 when v(s1_sig1)=$&vh fall=1 td=$&tdecide1
  meas tran s1sp1 when v(s1_sp1)=$&vh fall=1 td=$&tdecide1
  meas tran s2fb1 when v(s2_fb1)=$&vh fall=1 td=$&tdecide1
  meas tran s2ser when v(s2_ser)=$&vh fall=1 td=$&tdecide1
  meas tran s2sig1 when v(s2_sig1)=$&vh fall=1 td=$&tdecide2
  meas tran s2sp1 when v(s2_sp1)=$&vh fall=1 td=$&tdecide2
  meas tran s1fb1 when v(s1_fb1)=$&vh fall=1 td=$&tdecide2
  meas tran s1ser when v(s1_ser)=$&vh fall=1 td=$&tdecide2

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
  * latch clock after the last switch that ends the sampled value: the stage's own c1 switches
  * and the previous stage's configuration-a switches
  let opened = vector(4)
  let opened[0] = s1sig1
  let opened[1] = s1sp1
  let opened[2] = s2fb1
  let opened[3] = s2ser
  let latchns = (d1r - vecmax(opened))*1e9
  let opened[0] = s2sig1
  let opened[1] = s2sp1
  let opened[2] = s1fb1
  let opened[3] = s1ser
  if (d2r - vecmax(opened))*1e9 < latchns
    let latchns = (d2r - vecmax(opened))*1e9
  end
  echo "duty $&dk: d rising $&drise falling $&dfall, phase gap $&gapns ns"

  * Switch gates that must never be closed together. A switch is on while its nmos gate is
  * above half of vddd or its pmos gate below, and on_x is that margin, positive when on.
  foreach s s1 s2
    foreach x sp1 sp2 ser rst
      let on_{$s}_{$x} = v({$s}_{$x}) - vh
    end
    foreach x fb1 fb2 sig1 sig2 dn1 dn2
      let a = v({$s}_{$x}) - vh
      let b = vh - v({$s}_{$x}b)
      let on_{$s}_{$x} = (a + b + abs(a - b))/2
    end
  end
  let a = v(xmux.in_gate) - vh
  let b = vh - v(xmux.in_gate_b)
  let on_in = (a + b + abs(a - b))/2
  let a = v(xmux.s2_gate) - vh
  let b = vh - v(xmux.s2_gate_b)
  let on_s2 = (a + b + abs(a - b))/2

  * smallest time from one switch opening to the other closing, in both orders, from the
  * second period on; an overlap counts as a negative gap
  set alist = ( s1_sp1 s1_sp2 s1_fb1 s1_fb2 s1_fb1 s1_fb2 s1_dn1 s1_sig2 s1_rst )
  set blist = ( s1_ser s1_ser s1_fb2 s1_sig2 s1_dn1 s1_dn2 s1_sig1 s1_dn2 s1_ser )
  set alist = ( $alist s2_sp1 s2_sp2 s2_fb1 s2_fb2 s2_fb1 s2_fb2 s2_dn1 s2_sig2 s2_rst in )
  set blist = ( $blist s2_ser s2_ser s2_fb2 s2_sig2 s2_dn1 s2_dn2 s2_sig1 s2_dn2 s2_ser s2 )
  let switchns = 1000
  let window = time gt tcr
  let i = 1
  while i <= 19
    set first = $alist[$&i]
    set second = $blist[$&i]
    let start = tcr
    if i = 19
      let start = 20n
      let window = time gt 20n
    end
    let both = (on_$first + on_$second - abs(on_$first - on_$second))/2
    if vecmax(both*window) > 0
      echo "note: $first and $second are closed together"
      let switchns = -1
    end
    foreach order 1 2
      set opening = $first
      set closing = $second
      if $order = 2
        set opening = $second
        set closing = $first
      end
      foreach n 1 2
        let topen = -1
        let tclose = -1
        meas tran topen when on_$opening=0 fall=$n td=$&start
        if topen > start
          meas tran tclose when on_$closing=0 rise=1 td=$&topen
          if tclose > topen
            let gap = (tclose - topen)*1e9
            echo "note: $opening opens, $closing closes $&gap ns later"
            if gap < switchns
              let switchns = gap
            end
          end
        end
      end
    end
    let i = i + 1
  end
  echo "note: smallest switch gap $&switchns ns"
  if switchns < gapns
    let gapns = switchns
  end

  * the sequencer's clock pins against the 1.5 ns that the kit characterises
  let vlow = 0.2*vdh
  let vhigh = 0.8*vdh
  meas tran seqfall trig v(P4) val=$&vhigh fall=1 td=$&tcr targ v(P4) val=$&vlow fall=1 td=$&tcr
  meas tran seqrise trig v(P4) val=$&vlow rise=1 td=$&tcr targ v(P4) val=$&vhigh rise=1 td=$&tcr
  let seqns = seqfall*1e9
  if seqrise > seqfall
    let seqns = seqrise*1e9
  end

  echo "d_ns = $&dns"
  echo "gap_ns = $&gapns"
  echo "early_ns = $&earlyns"
  echo "latch_ns = $&latchns"
  echo "seq_clock_ns = $&seqns"
  let k = k + 1
end
.endc

.end
