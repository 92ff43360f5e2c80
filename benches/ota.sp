lichen-cyclic ota: open-loop gain, differential and common-mode loop margins in configuration b of stage 2
.include ../spice/ota.sp

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 50
vrefpsrc vrefpsrc 0 1.2
vrefnsrc vrefnsrc 0 0.6
rrefp vrefpsrc vrefp 50
rrefn vrefnsrc vrefn 50
xref vrefp vrefn vcm thp thn vcmi vdly vdda 0 refnet

xbias vbp vbpc vbn vbnc vdda 0 bias

* second ota on the same bias, held in reset
* both cmfb phases are closed, so its control node sits at VBN and its outputs at VCM
xtwin vcmi vcmi twinp twinn vcm vddd vddd vbp vbpc vbn vbnc vdda 0 ota
rtwinp twinp vcm 1k
rtwinn twinn vcm 1k

* ota from its parts, cmfb switches open as in the amplify phase
xcore inp inn outp outn cmc gnp gnn gpp gpn fp fn sp sn vbp vbn vdda 0 ota_core
xnboost fp fn gnp gnn vbn vbp vbnc vdda 0 ota_nboost
xpboost sp sn gpp gpn vbn vbp vbnc vbpc vdda 0 ota_pboost
xcmfb outp outn cmcfb vcm vbn 0 0 0 ota_cmfb

* own capacitors in configuration b: c2 in feedback, c1 on the dac at vcm
xown vcm vcm fbn fbp outp outn vrefp vrefn vcm vcmi
+ 0 vddd 0 vddd 0 0 vddd 0 vddd vddd 0
+ 0 vddd vddd 0 0 vddd 0 vddd 0 vddd 0 vddd 0 vdda 0 pcea_sc

* stage 1 as the load: the input multiplexer, held on stage 2 by its reset inputs, passes the
* outputs to the bus, where the comparators and c2, in its second sampling phase, take them
xmux vcm vcm outp outn busp busn 0 vddd vddd 0 vddd 0 inmux
xnext busp busn nsump nsumn noutp noutn vrefp vrefn vcm vcmi
+ 0 vddd vddd 0 0 vddd 0 0 vddd 0 vddd
+ 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd vddd vdda 0 pcea_sc
xcomph busp busn thp thn 0 qh qhb vdda 0 comp
xcompl busp busn thn thp 0 ql qlb vdda 0 comp
cws2p outp 0 60f
cws2n outn 0 60f
cwbusp busp 0 40f
cwbusn busn 0 40f

* quiescent point
* the summing nodes reach VCMI and the cmfb node its balance value through 1 GH, open above 1 kHz
lsump fbp vcmi 1e9
lsumn fbn vcmi 1e9
bcmset cmset 0 v = max(0, min(v(vdda), v(vbn) + 20*(0.5*(v(outp) + v(outn)) - v(vcm))))
lcmset cmset cmc 1e9

* loop-break probes, middlebrook double injection
vbrkp inp fbp dc 0 ac 0
vbrkn inn fbn dc 0 ac 0
ibrkp 0 inp dc 0 ac 0
ibrkn 0 inn dc 0 ac 0
vbrkc cmc cmcfb dc 0 ac 0
ibrkc 0 cmc dc 0 ac 0

.control
op
let cmc_offset_mv = 1000*(v(cmc) - v(vbn))
let ocm_mv = 1000*(0.5*(v(outp) + v(outn)) - 0.9)
echo "note: cmc - vbn $&cmc_offset_mv mV, output cm offset $&ocm_mv mV"

* differential voltage injection
alter @vbrkp[acmag] = 1
alter @vbrkn[acmag] = 1
alter @vbrkn[acphase] = 180
ac dec 20 10 10g
let vdm = v(inp) - v(inn)
let aol = (v(outp) - v(outn))/vdm

* differential current injection
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @ibrkp[acmag] = 1
alter @ibrkn[acmag] = 1
alter @ibrkn[acphase] = 180
ac dec 20 10 10g
let tv = -ac1.v(fbp)/ac1.v(inp)
let ti = i(vbrkp)/(1 - i(vbrkp))
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = db(t)
let tph = 180*ph(t)/pi
let amag = db(ac1.aol)

* common-mode voltage and current injection at the cmfb node
alter @ibrkp[acmag] = 0
alter @ibrkn[acmag] = 0
alter @vbrkc[acmag] = 1
ac dec 20 10 10g
alter @vbrkc[acmag] = 0
alter @ibrkc[acmag] = 1
ac dec 20 10 10g
let tvc = -ac3.v(cmcfb)/ac3.v(cmc)
let tic = i(vbrkc)/(1 - i(vbrkc))
let tc = (tvc*tic - 1)/(tvc + tic + 2)
let tcmag = db(tc)
let tcph = 180*ph(tc)/pi
let tmag = ac2.tmag
let tph = ac2.tph
let amag = ac2.amag

* figures, each from a measure that is checked
* ugf_mhz is where the open-loop gain under the full load falls to 0 dB, and pm_deg is taken
* from the loop gain through the stage's own switches and capacitors. tau_ns, the settling time
* constant that the loop crossing predicts, is compared with the stage bench's transient.
let fc = -1
let fu = -1
let fcc = -1
meas ac fc when tmag=0 fall=1
meas ac fu when amag=0 fall=1
meas ac fcc when tcmag=0 fall=1
let a0 = amag[0]
echo "dc_gain_db = $&a0"
if fu > 0
  let ugf = fu/1e6
  echo "ugf_mhz = $&ugf"
else
  echo "error: open-loop gain never crosses 0 dB"
end
let phc = -1000
if fc > 0
  meas ac phc find tph at=$&fc
end
if phc > -999
  let pm = 180 + phc
  if pm > 180
    let pm = pm - 360
  end
  echo "pm_deg = $&pm"
  let tau = 1e9/(2*pi*fc)
  echo "tau_ns = $&tau"
else
  echo "error: no phase at a differential loop crossing"
end
let phcc = -1000
if fcc > 0
  meas ac phcc find tcph at=$&fcc
end
if phcc > -999
  let cmpm = 180 + phcc
  if cmpm > 180
    let cmpm = cmpm - 360
  end
  echo "cm_pm_deg = $&cmpm"
else
  echo "error: no phase at a common-mode loop crossing"
end
.endc
.end
