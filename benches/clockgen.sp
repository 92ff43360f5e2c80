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

* stage_logic inputs: inv_2 gate loads stand in for two stage_logic cells, four a phase, until spice/stage_logic.sp exists
xl1a P1 0 0 VDDD VDDD nl1a sky130_fd_sc_hd__inv_2
xl1b P1 0 0 VDDD VDDD nl1b sky130_fd_sc_hd__inv_2
xl1c P1 0 0 VDDD VDDD nl1c sky130_fd_sc_hd__inv_2
xl1d P1 0 0 VDDD VDDD nl1d sky130_fd_sc_hd__inv_2
xl2a P2 0 0 VDDD VDDD nl2a sky130_fd_sc_hd__inv_2
xl2b P2 0 0 VDDD VDDD nl2b sky130_fd_sc_hd__inv_2
xl2c P2 0 0 VDDD VDDD nl2c sky130_fd_sc_hd__inv_2
xl2d P2 0 0 VDDD VDDD nl2d sky130_fd_sc_hd__inv_2
xl3a P3 0 0 VDDD VDDD nl3a sky130_fd_sc_hd__inv_2
xl3b P3 0 0 VDDD VDDD nl3b sky130_fd_sc_hd__inv_2
xl3c P3 0 0 VDDD VDDD nl3c sky130_fd_sc_hd__inv_2
xl3d P3 0 0 VDDD VDDD nl3d sky130_fd_sc_hd__inv_2
xl4a P4 0 0 VDDD VDDD nl4a sky130_fd_sc_hd__inv_2
xl4b P4 0 0 VDDD VDDD nl4b sky130_fd_sc_hd__inv_2
xl4c P4 0 0 VDDD VDDD nl4c sky130_fd_sc_hd__inv_2
xl4d P4 0 0 VDDD VDDD nl4d sky130_fd_sc_hd__inv_2
xe1a P1E 0 0 VDDD VDDD ne1a sky130_fd_sc_hd__inv_2
xe1b P1E 0 0 VDDD VDDD ne1b sky130_fd_sc_hd__inv_2
xe1c P1E 0 0 VDDD VDDD ne1c sky130_fd_sc_hd__inv_2
xe1d P1E 0 0 VDDD VDDD ne1d sky130_fd_sc_hd__inv_2
xe2a P2E 0 0 VDDD VDDD ne2a sky130_fd_sc_hd__inv_2
xe2b P2E 0 0 VDDD VDDD ne2b sky130_fd_sc_hd__inv_2
xe2c P2E 0 0 VDDD VDDD ne2c sky130_fd_sc_hd__inv_2
xe2d P2E 0 0 VDDD VDDD ne2d sky130_fd_sc_hd__inv_2
xe3a P3E 0 0 VDDD VDDD ne3a sky130_fd_sc_hd__inv_2
xe3b P3E 0 0 VDDD VDDD ne3b sky130_fd_sc_hd__inv_2
xe3c P3E 0 0 VDDD VDDD ne3c sky130_fd_sc_hd__inv_2
xe3d P3E 0 0 VDDD VDDD ne3d sky130_fd_sc_hd__inv_2
xe4a P4E 0 0 VDDD VDDD ne4a sky130_fd_sc_hd__inv_2
xe4b P4E 0 0 VDDD VDDD ne4b sky130_fd_sc_hd__inv_2
xe4c P4E 0 0 VDDD VDDD ne4c sky130_fd_sc_hd__inv_2
xe4d P4E 0 0 VDDD VDDD ne4d sky130_fd_sc_hd__inv_2

* input multiplexer on p3 and p4
vin in 0 0.9
xmux in in in in busp busn P3 P4 0 0 VDDD 0 inmux
cbusp busp 0 1.2p
cbusn busn 0 1.2p

* sequencer: five falling-edge flops clocked by p4
xseq1 P4 0 VDDD 0 0 VDDD VDDD nq1 sky130_fd_sc_hd__dfrtn_1
xseq2 P4 0 VDDD 0 0 VDDD VDDD nq2 sky130_fd_sc_hd__dfrtn_1
xseq3 P4 0 VDDD 0 0 VDDD VDDD nq3 sky130_fd_sc_hd__dfrtn_1
xseq4 P4 0 VDDD 0 0 VDDD VDDD nq4 sky130_fd_sc_hd__dfrtn_1
xseq5 P4 0 VDDD 0 0 VDDD VDDD nq5 sky130_fd_sc_hd__dfrtn_1

* two comparator latch inputs on each latch clock
cl1a L1 0 30f
cl1b L1 0 30f
cl2a L2 0 30f
cl2b L2 0 30f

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
