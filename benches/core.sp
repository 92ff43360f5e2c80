lichen-cyclic core: differential loop margin of the drawn amplifier in configuration b of stage 2, fed back and loaded by drawn pcea_sc
.include ../spice/ota.sp
.include ../spice/bias.sp
.include ../spice/refnet.sp
.include ../spice/comp.sp
.include ../spice/inmux.sp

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

* stage 1's amplifier on the same bias, held in reset
xtwin vcmi vcmi twinp twinn vcm vddd vddd vbp vbpc vbn vbnc vdda 0 ota
rtwinp twinp vcm 1k
rtwinn twinn vcm 1k

* amplifier leaves, cmfb switches open as in the amplify phase
xcore inp inn outp outn cmc gnp gnn gpp gpn fp fn sp sn vbp vbn vdda 0 ota_core
xnboost fp fn gnp gnn vbn vbp vbnc vdda 0 ota_nboost
xpboost sp sn gpp gpn vbn vbp vbnc vbpc vdda 0 ota_pboost
xcmfb outp outn cmc vcm vbn 0 0 0 ota_cmfb

* own capacitors in configuration b: c2 in feedback, c1 on the dac at vcm, series switches closed
xown vcm vcm sump sumn outp outn vrefp vrefn vcm vcmi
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

* wires outside stage_core
cws2p outp 0 60f
cws2n outn 0 60f
cwbusp busp 0 40f
cwbusn busn 0 40f

* quiescent point
* the summing nodes reach VCMI and the cmfb node its balance value through 1 GH, open above 1 kHz
lsump sump vcmi 1e9
lsumn sumn vcmi 1e9
bcmset cmset 0 v = max(0, min(v(vdda), v(vbn) + 20*(0.5*(v(outp) + v(outn)) - v(vcm))))
lcmset cmset cmc 1e9

* loop-break probes between pcea_sc's summing nodes and the input pair, double injection
vbrkp inp sumn dc 0 ac 0
vbrkn inn sump dc 0 ac 0
ibrkp 0 inp dc 0 ac 0
ibrkn 0 inn dc 0 ac 0

.control
op
let ocm_mv = 1000*(0.5*(v(outp) + v(outn)) - 0.9)
echo "note: output cm offset $&ocm_mv mV"

* differential voltage injection
alter @vbrkp[acmag] = 1
alter @vbrkn[acmag] = 1
alter @vbrkn[acphase] = 180
ac dec 20 10 10g
let aol = (v(outp) - v(outn))/(v(inp) - v(inn))

* differential current injection
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @ibrkp[acmag] = 1
alter @ibrkn[acmag] = 1
alter @ibrkn[acphase] = 180
ac dec 20 10 10g
let tv = -ac1.v(sumn)/ac1.v(inp)
let ti = i(vbrkp)/(1 - i(vbrkp))
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = db(t)
let tph = 180*ph(t)/pi
let amag = db(ac1.aol)

* figures, each from a measure that is checked
let fc = -1
meas ac fc when tmag=0 fall=1
let a0 = amag[0]
let phc = -1000
if fc > 0
  meas ac phc find tph at=$&fc
end
if phc > -999
  let pm = 180 + phc
  if pm > 180
    let pm = pm - 360
  end
  let fcm = fc/1e6
  echo "pm_deg = $&pm"
  echo "note: loop gain crosses 0 dB at $&fcm MHz, open-loop dc gain $&a0 dB"
else
  echo "error: no phase at a differential loop crossing"
end
.endc
.end
