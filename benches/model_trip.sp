Core with comparator on the baseline: trip current of each rotation by successive approximation
.include ../cells/bias.spice
.include ../cells/phase_gen.spice

* SUPPLIES AND BIAS
vdd vdd 0 pwl(0 0 50n {vdd})
vbench vbench 0 {vdd}
vref ref 0 1.2
xrref ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1
xbias vdd 0 ibias ibgm ibdl ibpm ibdac ibcmp ibbuf bias
vbuf ibbuf 0 0.6

* CLOCK AND RESET
vclk clkraw 0 pulse(0 {vdd} 0 0.1n 0.1n 12.4n 25n)
xclk clkraw 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_n 0 pwl(0 0 200n 0 200.2n {vdd})

* BASELINE INPUT
* The input switch is held on VBL as in calibration, and the DAC at code 16.
vin vin 0 0.7
vbl vbl 0 0.7
vcal cal 0 {vdd}
vcalb cal_b 0 0
vc4 c4 0 {vdd}
vc0 c0 0 0

* SUCCESSIVE APPROXIMATION
* Each rotation has its own test current into X, kept in volts as uA on an
* integrating capacitor. From 500 ns, each decision moves its own rotation's
* current down after RISE and up after a quiet clock, by a step that halves
* every two clocks from 1.28 uA. The update falls in the sample phase, while
* the comparator is held in reset.
.param tstart = 500n
.param range = 2.56
vwin win 0 pulse(0 1 {tstart + 15n} 0.1n 0.1n 4.8n 25n)
bstep step 0 v = (time > {tstart}) * {range} * exp(-0.693147 * (floor((time - {tstart}) / 50n) + 1))
bacca 0 acca i = 1n * ((v(rise) > {vdd / 2}) ? -1 : 1) * v(step) * v(win) * (v(ap) > {vdd / 2}) / 5n
baccb 0 accb i = 1n * ((v(rise) > {vdd / 2}) ? -1 : 1) * v(step) * v(win) * (v(ap) < {vdd / 2}) / 5n
cacca acca 0 1n
caccb accb 0 1n
racca acca 0 1e12
raccb accb 0 1e12
btest 0 x i = 1u * ((v(ap) > {vdd / 2}) ? v(acca) : v(accb))

* FRONT END, CORE AND COMPARATOR
xgm vdd 0 ibgm vin vbl vi in cal cal_b rst_n gm_stage
xdl vdd 0 ibdl in x pin ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum delay_line
xpm vdd 0 ibpm pin x px px_b pd pd_b path_mirrors
xdac vdd 0 ibdac x c0 c0 c0 c0 c4 level_dac
xcmp vdd 0 ibcmp x rst rst_b cmp comparator
xpg vdd 0 clk rst_n ck cb ps rot rot_b ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum px px_b pd pd_b rst rst_b phase_gen
xrl cb cmp 0 0 vdd vdd rise sky130_fd_sc_hd__dfxtp_1

.ic v(acca)=0 v(accb)=0
.save v(acca) v(accb) v(rise) v(ap)
* Gear with a tight charge tolerance, as in the channel benches.
.options method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n 1110n 0 0.2n

.control
run

* TRIP CURRENTS
* The test current that each rotation's comparator just trips on, at code 16.
* Rotation A is the one with cell A newest (AP high through the whole period).
meas tran test_a find v(acca) at=1110n
meas tran test_b find v(accb) at=1110n
let trip_test_a_na = test_a * 1000
let trip_test_b_na = test_b * 1000
print trip_test_a_na trip_test_b_na
.endc
.end
