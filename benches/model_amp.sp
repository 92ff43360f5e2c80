* lichen-cyclic: noise and supply rejection of stage 1 amplifying in configuration a, D = +1

* supplies and references
vdda vdda 0 dc {vdd} ac 0
vddd vddd 0 {vddd}
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 50
vrefpsrc vrefpsrc 0 dc 1.2 ac 0
vrefnsrc vrefnsrc 0 0.6
rrefp vrefpsrc vrefp 50
rrefn vrefnsrc vrefn 50
xref vrefp vrefn vcm thp thn vcmi vdly vdda 0 refnet
xbias vbp vbpc vbn vbnc vdda 0 bias

* stage 1 core from its parts, cmfb switches open as in the amplify phase
xcore sumn sump outp outn cmc gnp gnn gpp gpn fp fn sp sn vbp vbn vdda 0 ota_core
xnboost fp fn gnp gnn vbn vbp vbnc vdda 0 ota_nboost
xpboost sp sn gpp gpn vbn vbp vbnc vbpc vdda 0 ota_pboost
xcmfb outp outn cmc vcm vbn 0 0 0 ota_cmfb

* configuration a: c1 in feedback, c2 on the dac at vrefp and vrefn
xown vcm vcm sump sumn outp outn vrefp vrefn vcm vcmi
+ 0 vddd 0 vddd 0 0 vddd vddd 0 0 vddd
+ 0 vddd 0 vddd 0 vddd vddd 0 0 vddd 0 vddd 0 vdda 0 pcea_sc

* stage 2 as the load: c1 samples the output with both summing plates at vcmi, its ota held
* in reset, and its comparators sit on the same bus
xnext outp outn nsump nsumn noutp noutn vrefp vrefn vcm vcmi
+ vddd 0 0 vddd vddd vddd 0 0 vddd 0 vddd
+ 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd vddd vdda 0 pcea_sc
xcomph outp outn thp thn 0 qh qhb vdda 0 comp
xcompl outp outn thn thp 0 ql qlb vdda 0 comp
cws1p outp 0 40f
cws1n outn 0 40f

* quiescent point
* The summing nodes float between capacitors, so they reach VCMI and the cmfb node its balance
* value through 1 GH, which is open above 1 kHz, as in the ota bench.
lsump sump vcmi 1e9
lsumn sumn vcmi 1e9
bcmset cmset 0 v = max(0, min(v(vdda), v(vbn) + 20*(0.5*(v(outp) + v(outn)) - v(vcm))))
lcmset cmset cmc 1e9

* one 125 fF unit of the capacitor array, for its value at this corner
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75

.control
set num_threads=1

* Every node is kept, because a save list also drops the vectors of the noise analysis.

* KLU stops the noise analysis, so the sparse solver is set before the operating point
option sparse
op
let differential = v(outp) - v(outn)
let common = 0.5*(v(outp) + v(outn))
echo "record quiescent differential $&differential common $&common"

* Output noise from 1 kHz, where the summing nodes' dc paths are open, to 10 GHz. A summary at
* every point keeps each device's integrated share, which is printed so that the resistors'
* part can be checked. The input source only names a port, because only the output is used.
noise v(outp,outn) vrefpsrc dec 20 1k 10g 1
setplot noise2
echo "record noise total $&onoise_total"
print all
setplot noise1
let density_10k = onoise_spectrum[20]
let density_1meg = onoise_spectrum[60]
let density_100meg = onoise_spectrum[100]
echo "record noise density $&density_10k $&density_1meg $&density_100meg"

* supply rejection at the ripple frequency, with the unit capacitor driven alongside
* An AC run is used because two transients at VDDA 5 mV apart would differ by about 3 uV, less
* than the fitted offsets move between stage runs that differ only in how they start.
alter @vdda[acmag] = 1
ac lin 1 1.1meg 1.1meg
let response = v(outp) - v(outn)
let response_real = real(response)
let response_imag = imag(response)
let unit_current = imag(i(vunit))
echo "record supply $&response_real $&response_imag"
echo "record unit $&unit_current"
.endc
.end
