lichen-cyclic ota: gain-booster loop margins, differential and common mode
.include ../spice/ota.sp

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 50
vcmi vcmi 0 0.5
vdac dac 0 0.9

xbias vbp vbpc vbn vbnc vdda 0 bias

* second ota on the same bias, held in reset
* both cmfb phases are closed, so its control node sits at VBN and its outputs at VCM
xtwin vcmi vcmi twinp twinn vcm vddd vddd vbp vbpc vbn vbnc vdda 0 ota
rtwinp twinp vcm 1k
rtwinn twinn vcm 1k

* ota from its parts, booster outputs reach the cascode gates through the probes
xcore inp inn outp outn cmc gnp gnn gpp gpn fp fn sp sn vbp vbn vdda 0 ota_core
xnboost fp fn gnpb gnnb vbn vbp vbnc vdda 0 ota_nboost
xpboost sp sn gppb gpnb vbn vbp vbnc vbpc vdda 0 ota_pboost
xcmfb outp outn cmc vcm vbn 0 0 0 ota_cmfb

* feedback network and next-stage load as in the ota bench
xc1p outp inn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc2p inn dac sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc1n outn inp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc2n inp dac sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp outp vcmi sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn outn vcmi sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcqp outp vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcqn outn vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* quiescent point, through 1 GH as in the ota bench
lsump inp vcmi 1e9
lsumn inn vcmi 1e9
bcmset cmset 0 v = max(0, min(v(vdda), v(vbn) + 20*(0.5*(v(outp) + v(outn)) - v(vcm))))
lcmset cmset cmc 1e9

* loop-break probes, middlebrook double injection
vbnp gnp gnpb dc 0 ac 0
vbnn gnn gnnb dc 0 ac 0
ibnp 0 gnp dc 0 ac 0
ibnn 0 gnn dc 0 ac 0
vbpp gpp gppb dc 0 ac 0
vbpn gpn gpnb dc 0 ac 0
ibpp 0 gpp dc 0 ac 0
ibpn 0 gpn dc 0 ac 0

.control
op

* nmos booster, differential then common mode
alter @vbnp[acmag] = 1
alter @vbnn[acmag] = 1
alter @vbnn[acphase] = 180
ac dec 20 1k 10g
alter @vbnp[acmag] = 0
alter @vbnn[acmag] = 0
alter @ibnp[acmag] = 1
alter @ibnn[acmag] = 1
alter @ibnn[acphase] = 180
ac dec 20 1k 10g
let tv = -ac1.v(gnpb)/ac1.v(gnp)
let ti = i(vbnp)/(1 - i(vbnp))
let tnd = (tv*ti - 1)/(tv + ti + 2)
alter @ibnp[acmag] = 0
alter @ibnn[acmag] = 0
alter @vbnp[acmag] = 1
alter @vbnn[acmag] = 1
alter @vbnn[acphase] = 0
ac dec 20 1k 10g
alter @vbnp[acmag] = 0
alter @vbnn[acmag] = 0
alter @ibnp[acmag] = 1
alter @ibnn[acmag] = 1
alter @ibnn[acphase] = 0
ac dec 20 1k 10g
let tv = -ac3.v(gnpb)/ac3.v(gnp)
let ti = i(vbnp)/(1 - i(vbnp))
let tnc = (tv*ti - 1)/(tv + ti + 2)
alter @ibnp[acmag] = 0
alter @ibnn[acmag] = 0

* pmos booster, differential then common mode
alter @vbpp[acmag] = 1
alter @vbpn[acmag] = 1
alter @vbpn[acphase] = 180
ac dec 20 1k 10g
alter @vbpp[acmag] = 0
alter @vbpn[acmag] = 0
alter @ibpp[acmag] = 1
alter @ibpn[acmag] = 1
alter @ibpn[acphase] = 180
ac dec 20 1k 10g
let tv = -ac5.v(gppb)/ac5.v(gpp)
let ti = i(vbpp)/(1 - i(vbpp))
let tpd = (tv*ti - 1)/(tv + ti + 2)
alter @ibpp[acmag] = 0
alter @ibpn[acmag] = 0
alter @vbpp[acmag] = 1
alter @vbpn[acmag] = 1
alter @vbpn[acphase] = 0
ac dec 20 1k 10g
alter @vbpp[acmag] = 0
alter @vbpn[acmag] = 0
alter @ibpp[acmag] = 1
alter @ibpn[acmag] = 1
alter @ibpn[acphase] = 0
ac dec 20 1k 10g
let tv = -ac7.v(gppb)/ac7.v(gpp)
let ti = i(vbpp)/(1 - i(vbpp))
let tpc = (tv*ti - 1)/(tv + ti + 2)

* phase margin of each loop, from checked measures
let worst = 1000
let missing = 0
let tmag = db(ac2.tnd)
let tph = 180*ph(ac2.tnd)/pi
let fx = -1
meas ac fx when tmag=0 fall=1
let phx = 1000
if fx > 0
  meas ac phx find tph at=$&fx
end
if phx < 999
  let pm = 180 + phx
  if pm > 180
    let pm = pm - 360
  end
  let fxm = fx/1e6
  echo "note: loop nd crosses at $&fxm MHz with $&pm deg"
  if pm < worst
    let worst = pm
  end
else
  echo "error: loop nd has no 0 dB crossing"
  let missing = missing + 1
end
let tmag = db(ac4.tnc)
let tph = 180*ph(ac4.tnc)/pi
let fx = -1
meas ac fx when tmag=0 fall=1
let phx = 1000
if fx > 0
  meas ac phx find tph at=$&fx
end
if phx < 999
  let pm = 180 + phx
  if pm > 180
    let pm = pm - 360
  end
  let fxm = fx/1e6
  echo "note: loop nc crosses at $&fxm MHz with $&pm deg"
  if pm < worst
    let worst = pm
  end
else
  echo "error: loop nc has no 0 dB crossing"
  let missing = missing + 1
end
let tmag = db(ac6.tpd)
let tph = 180*ph(ac6.tpd)/pi
let fx = -1
meas ac fx when tmag=0 fall=1
let phx = 1000
if fx > 0
  meas ac phx find tph at=$&fx
end
if phx < 999
  let pm = 180 + phx
  if pm > 180
    let pm = pm - 360
  end
  let fxm = fx/1e6
  echo "note: loop pd crosses at $&fxm MHz with $&pm deg"
  if pm < worst
    let worst = pm
  end
else
  echo "error: loop pd has no 0 dB crossing"
  let missing = missing + 1
end
let tmag = db(ac8.tpc)
let tph = 180*ph(ac8.tpc)/pi
let fx = -1
meas ac fx when tmag=0 fall=1
let phx = 1000
if fx > 0
  meas ac phx find tph at=$&fx
end
if phx < 999
  let pm = 180 + phx
  if pm > 180
    let pm = pm - 360
  end
  let fxm = fx/1e6
  echo "note: loop pc crosses at $&fxm MHz with $&pm deg"
  if pm < worst
    let worst = pm
  end
else
  echo "error: loop pc has no 0 dB crossing"
  let missing = missing + 1
end
if missing = 0
  echo "pm_deg = $&worst"
end
.endc
.end
