Input noise per decision, an estimate from .noise on a tracking cell
.include ../cells/bias.spice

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

* FRONT END WITH CELL A TRACKING
* Cell B's gate switch is closed as well, so its memory node has a DC path; with
* no input switch it carries no current and adds no noise to cell A.
xgm vdd 0 ibgm vin vbl vi in cal cal_b gm_stage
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
noise v(xdl.ga) vsrc dec 20 1k 20G
setplot noise2

* PER SAMPLE AND PER DECISION
* The memory gate holds the whole noise band at the switch opening, referred to the
* input by the low-frequency gain; a decision takes the difference of two samples.
let noise_sample_mv = 1000 * onoise_total / ac1.gain
let noise_decision_mv = sqrt(2) * noise_sample_mv
let gain_mv_per_mv = ac1.gain
print gain_mv_per_mv noise_sample_mv noise_decision_mv
.endc
.end
