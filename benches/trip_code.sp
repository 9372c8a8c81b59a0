Core with comparator on the baseline: trip code from a current ramp into X, in steps of the DAC's own LSB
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
* The input switch is held on VBL as in calibration.
vin vin 0 0.7
vbl vbl 0 0.7
vcal cal 0 {vdd}
vcalb cal_b 0 0

* LEVEL DAC
* The first pass (lsbpass = 1) measures the LSB of this DAC with its output held
* at the comparator's level, at code 0 up to 550 ns and at code 31 after. The DAC
* current comes up only 250 to 400 ns after the supply, so the pass runs to 700 ns.
* The second pass holds code 16 with the output on X.
.param lsbpass = 1
vc4 c4 0 pwl(0 {vdd * (1 - lsbpass)} 550n {vdd * (1 - lsbpass)} 550.2n {vdd})
vclow clow 0 pwl(0 0 550n 0 550.2n {vdd * lsbpass})
xdac vdd 0 ibdac xd clow clow clow clow c4 level_dac
rdx xd x {1 + 1e12 * lsbpass}
rdh xd xh {1 + 1e12 * (1 - lsbpass)}
vdh xh 0 0.84

* TEST CURRENT
* From 700 ns the current into X falls by one LSB every two clocks, from +30 LSB,
* so each level is seen with both cells as the newest sample. istep is set to the
* LSB of the first pass before the second.
.param istep = 50n
btest 0 x i = {istep} * (30 - (time > 700n) * (floor((time - 700n) / 50n) + 1))

* FRONT END, CORE AND COMPARATOR
xgm vdd 0 ibgm vin vbl vi in cal cal_b rst_n gm_stage
xdl vdd 0 ibdl in x pin ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum delay_line
xpm vdd 0 ibpm pin x px px_b pd pd_b path_mirrors
xcmp vdd 0 ibcmp x rst rst_b cmp comparator
xpg vdd 0 clk rst_n ck cb ps rot rot_b ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum px px_b pd pd_b rst rst_b phase_gen
xrl cb cmp 0 0 vdd vdd rise sky130_fd_sc_hd__dfxtp_1

.save v(rise) v(vdd) i(vdh)
* Gear with a tight charge tolerance, as in the channel benches.
.options method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n 3700n 0 0.2n

.control
* DAC LSB
tran 0.1n 700n 0 0.2n
meas tran dac_0 avg i(vdh) from=500n to=550n
meas tran dac_31 avg i(vdh) from=650n to=700n
let lsb = (dac_0 - dac_31) / 31
let lsb_na = lsb * 1e9
alterparam istep = $&lsb
alterparam lsbpass = 0
reset
tran 0.1n 3700n 0 0.2n

* FIRST QUIET LEVEL
* RISE is latched at the middle of each period. A level is quiet when RISE stays
* low on both of its clocks, as the calibration's 16 clocks demand; the first
* level with one quiet clock shows how far the two rotations differ.
let half = v(vdd)[length(v(vdd)) - 1] / 2
let both = -1
let either = -1
let k = 0
while k < 60
  let ta = 700n + k * 50n + 20n
  let tb = ta + 25n
  meas tran ra find v(rise) at=$&ta
  meas tran rb find v(rise) at=$&tb
  if (ra lt half) and (rb lt half) and (both lt 0)
    let both = k
  end
  if ((ra lt half) or (rb lt half)) and (either lt 0)
    let either = k
  end
  let k = k + 1
end

* offset_na is the net current into X at code 16, so the smallest quiet code is
* 16 plus that current in LSB. A level that is never quiet reads as 60.
let both = both + 61 * (both lt 0)
let either = either + 61 * (either lt 0)
let lsb_na = tran1.lsb_na
let offset_na = (both - 29.5) * lsb_na
let trip_code = 16 + offset_na / lsb_na
let rotation_lsb = both - either
print lsb_na both either offset_na trip_code rotation_lsb
.endc
.end
