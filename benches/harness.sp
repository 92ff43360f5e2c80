* converter in its bench: supplies, reset, clock, references and output loads
* the including deck sets period, duty, powered, release, first, ripple_amp, ripple_phase and ripple_step

* supplies up from the operating point, or ramping from 0 V in 1 us where powered is 0, and
* VDDA with its ripple from the first conversion on
vddad vdda_dc 0 pwl(0 {powered*vdd} 1u {vdd})
bripple vdda vdda_dc v = {ripple_amp}*(time >= {first})*sin(2*pi*1.1meg*(time - {first})
+ + pi/180*({ripple_phase} + {ripple_step}*(time >= {ripple_switch})))
vddd vddd 0 pwl(0 {powered*vddd} 1u {vddd})

* The ripple phase steps where sin(x) equals sin(x + ripple_step), the last such point before the
* ninth conversion, so that the supply stays continuous and conversions nine to sixteen start at
* phases between those of the first eight.
.param ripple_degrees={360*1.1meg*8*6*period + ripple_phase}
.param ripple_switch={first + (90 - ripple_step/2 - ripple_phase
+ + 180*floor((ripple_degrees - 90 + ripple_step/2)/180))/(360*1.1meg)}

* first conversion on the rising edge after the release of reset
vrst rst 0 pwl(0 0 {release} 0 {release + 1n} {vddd})
rrst rst rst_n 50
vclk clk 0 pulse(0 {vddd} 10n 1n 1n {duty*period - 1n} {period})
rclk clk clk_in 50

* references through 50 ohm
vrefp refp 0 1.2
vrefn refn 0 0.6
vcm cm 0 0.9
rrefp refp vrefp 50
rrefn refn vrefn 50
rcm cm vcm 50

rinp inp vinp 100
rinn inn vinn 100

xadc vinp vinn vrefp vrefn vcm clk_in rst_n d1h d1l d2h d2l soc vdda vddd 0 adc

* each digital output drives a gate
xld1h d1h 0 0 vddd vddd nc1 sky130_fd_sc_hd__inv_1
xld1l d1l 0 0 vddd vddd nc2 sky130_fd_sc_hd__inv_1
xld2h d2h 0 0 vddd vddd nc3 sky130_fd_sc_hd__inv_1
xld2l d2l 0 0 vddd vddd nc4 sky130_fd_sc_hd__inv_1
xlsoc soc 0 0 vddd vddd nc5 sky130_fd_sc_hd__inv_1
