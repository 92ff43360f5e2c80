* lichen-cyclic: 16 dc levels at code centres, one conversion each
.include ../spice/stage.sp
.include ../spice/adc.sp
.include harness.sp
.include held.sp

.param period=416.6667n duty=0.5 powered=1 ripple_amp=0 ripple_phase=0 ripple_step=0
.param lsb={1.2/1024}
.param first={10n + period}
.param release={first - 160n}
.param conversion={6*period}
.param tstop={first + 16*conversion + 10n}
.csparam period={period} first={first} tstop={tstop}

* codes 9 + 67 i: their low bits differ, so every decision is exercised
.param c0=9 c1=76 c2=143 c3=210 c4=277 c5=344 c6=411 c7=478
.param c8=545 c9=612 c10=679 c11=746 c12=813 c13=880 c14=947 c15=1014

* each level is applied in period 3 of the conversion before its own
.func vin(c) {(c - 511.5)*lsb/2}
.func at(i) {first + i*conversion - 3*period}
vinp inp 0 pwl(0 {0.9+vin(c0)}
+ {at(1)} {0.9+vin(c0)} {at(1)+1n} {0.9+vin(c1)}
+ {at(2)} {0.9+vin(c1)} {at(2)+1n} {0.9+vin(c2)}
+ {at(3)} {0.9+vin(c2)} {at(3)+1n} {0.9+vin(c3)}
+ {at(4)} {0.9+vin(c3)} {at(4)+1n} {0.9+vin(c4)}
+ {at(5)} {0.9+vin(c4)} {at(5)+1n} {0.9+vin(c5)}
+ {at(6)} {0.9+vin(c5)} {at(6)+1n} {0.9+vin(c6)}
+ {at(7)} {0.9+vin(c6)} {at(7)+1n} {0.9+vin(c7)}
+ {at(8)} {0.9+vin(c7)} {at(8)+1n} {0.9+vin(c8)}
+ {at(9)} {0.9+vin(c8)} {at(9)+1n} {0.9+vin(c9)}
+ {at(10)} {0.9+vin(c9)} {at(10)+1n} {0.9+vin(c10)}
+ {at(11)} {0.9+vin(c10)} {at(11)+1n} {0.9+vin(c11)}
+ {at(12)} {0.9+vin(c11)} {at(12)+1n} {0.9+vin(c12)}
+ {at(13)} {0.9+vin(c12)} {at(13)+1n} {0.9+vin(c13)}
+ {at(14)} {0.9+vin(c13)} {at(14)+1n} {0.9+vin(c14)}
+ {at(15)} {0.9+vin(c14)} {at(15)+1n} {0.9+vin(c15)})
vinn inn 0 pwl(0 {0.9-vin(c0)}
+ {at(1)} {0.9-vin(c0)} {at(1)+1n} {0.9-vin(c1)}
+ {at(2)} {0.9-vin(c1)} {at(2)+1n} {0.9-vin(c2)}
+ {at(3)} {0.9-vin(c2)} {at(3)+1n} {0.9-vin(c3)}
+ {at(4)} {0.9-vin(c3)} {at(4)+1n} {0.9-vin(c4)}
+ {at(5)} {0.9-vin(c4)} {at(5)+1n} {0.9-vin(c5)}
+ {at(6)} {0.9-vin(c5)} {at(6)+1n} {0.9-vin(c6)}
+ {at(7)} {0.9-vin(c6)} {at(7)+1n} {0.9-vin(c7)}
+ {at(8)} {0.9-vin(c7)} {at(8)+1n} {0.9-vin(c8)}
+ {at(9)} {0.9-vin(c8)} {at(9)+1n} {0.9-vin(c9)}
+ {at(10)} {0.9-vin(c9)} {at(10)+1n} {0.9-vin(c10)}
+ {at(11)} {0.9-vin(c10)} {at(11)+1n} {0.9-vin(c11)}
+ {at(12)} {0.9-vin(c11)} {at(12)+1n} {0.9-vin(c12)}
+ {at(13)} {0.9-vin(c12)} {at(13)+1n} {0.9-vin(c13)}
+ {at(14)} {0.9-vin(c13)} {at(14)+1n} {0.9-vin(c14)}
+ {at(15)} {0.9-vin(c14)} {at(15)+1n} {0.9-vin(c15)})

.control
set num_threads=1

* cmfb control nodes start at VBN
op
let vbn_start = v(xadc.vbn)
alterparam cmc_start = $&vbn_start
reset

save v(soc) v(d1h) v(d1l) v(d2h) v(d2l) v(vddd)
tran 0.5n $&tstop 0 2n
echo "record level 0 9"
echo "record level 1 76"
echo "record level 2 143"
echo "record level 3 210"
echo "record level 4 277"
echo "record level 5 344"
echo "record level 6 411"
echo "record level 7 478"
echo "record level 8 545"
echo "record level 9 612"
echo "record level 10 679"
echo "record level 11 746"
echo "record level 12 813"
echo "record level 13 880"
echo "record level 14 947"
echo "record level 15 1014"
.endc
.include record.sp
.end
