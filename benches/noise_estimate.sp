Input noise per decision, an estimate from .noise on a tracking cell
.include ../cells/bias.spice
.include ../cells/gm_stage.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref ref 0 1.2
xrref ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1
xbias vdd 0 ibias ibgm ibdl ibpm ibdac ibcmp ibbuf bias
vpm ibpm 0 0.6
vdac ibdac 0 0.6
vcmp ibcmp 0 0.6
vbuf ibbuf 0 0.6

* INPUT
vsrc src 0 dc 0.7 ac 1
rsrc src vin 1k
vbl vbl 0 0.7
vcal cal 0 0
vcalb cal_b 0 {vdd}
vrstn rst_n 0 {vdd}

* FRONT END WITH CELL A TRACKING
* Cell B's gate switch is closed as well, so its memory node has a DC path; with
* no input switch it carries no current and adds no noise to cell A.
xgm vdd 0 ibgm vin vbl vi in cal cal_b rst_n gm_stage
xdl vdd 0 ibdl in x pin on off on off on off off on off on off on off on off delay_line
von on 0 {vdd}
voff off 0 0
vx x 0 0.84
vpin pin 0 0.9

.options sparse
.control
op
ac lin 1 1k 1k
let gain = abs(v(xdl.ga))

* HELD NOISE BELOW 2 GHZ
* A decision takes the difference of two samples one period apart, whose
* variance weights the spectrum by 4 sin^2(pi f T). The grid of 0.25 MHz
* resolves that weight, which repeats every 40 MHz.
noise v(xdl.ga) vsrc lin 8000 0.25meg 2G
setplot noise1
let f = frequency
let s2 = onoise_spectrum * onoise_spectrum
let w = 4 * sin(pi * f * 25n) * sin(pi * f * 25n)
let df = f[1] - f[0]
let held_low = mean(s2) * length(s2) * df
let diff_low = mean(s2 * w) * length(s2) * df

* HELD NOISE ABOVE 2 GHZ
* There the weight averages to 2.
noise v(xdl.ga) vsrc dec 20 2G 20G
setplot noise4
let held_high = onoise_total * onoise_total

* PER SAMPLE AND PER DECISION
* Referred to the input by the low-frequency gain to the memory gate.
let noise_sample_mv = 1000 * sqrt(noise1.held_low + held_high) / ac1.gain
let noise_decision_mv = 1000 * sqrt(noise1.diff_low + 2 * held_high) / ac1.gain
let gain_mv_per_mv = ac1.gain
print gain_mv_per_mv noise_sample_mv noise_decision_mv
.endc
.end
