* converter held in reset at its operating point
* The latches would otherwise sit at their metastable points: comparator decisions clear, the
* input multiplexer on the input. Each cmfb control node floats at DC, so it starts at
* cmc_start, which the deck sets to VBN, its balance, from an operating point of the bias.
.param cmc_start=0.7
.ic v(d1h)=0 v(d1l)=0 v(d2h)=0 v(d2l)=0
.ic v(xadc.xs1.hb)={vdd} v(xadc.xs1.lb)={vdd} v(xadc.xs2.hb)={vdd} v(xadc.xs2.lb)={vdd}
.ic v(xadc.xmux.sel)={vddd} v(xadc.xmux.sel_b)=0
.ic v(xadc.xs1.xcore.cmc)={cmc_start} v(xadc.xs2.xcore.cmc)={cmc_start}
* Both amplifiers' outputs start at VCM. With no DC feedback around the amplifiers, the operating
* point leaves their outputs wherever offset and the cmfb start put them (a 1.4 V common mode at
* ss_cold), and working that charge off the cmfb capacitors took more than six periods.
.ic v(xadc.s1p)=0.9 v(xadc.s1n)=0.9 v(xadc.s2p)=0.9 v(xadc.s2n)=0.9
