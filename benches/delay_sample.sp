Delay line: held current of each path against the input
.include ../cells/bias.spice
.include ../cells/phase_gen.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref ref 0 1.2
xrref ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1
xbias vdd 0 ibias bgm ibdl bpm bdac bcmp bbuf bias
vgm bgm 0 0.6
vpm bpm 0 0.6
vdac bdac 0 0.6
vcmp bcmp 0 0.6
vbuf bbuf 0 0.6

* CLOCK AND RESET
vclk clkraw 0 pulse(0 {vdd} 0 0.1n 0.1n 12.4n 25n)
xclk clkraw 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})

* INPUT AND OUTPUTS
* 5 uA on the baseline, 25 uA from 500 ns. PIN and X are held at the levels
* that the mirror's common gate and the comparator give them.
iin vdd in pwl(0 5u 500n 5u 500.1n 25u)
cw_in in 0 20f  $ wire load, as in the transconductor
vpin pin 0 0.68
vx x 0 0.88

* DELAY LINE
xdut vdd 0 ibdl in x pin ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum delay_line
xpg vdd 0 clk rst_n ck cb ps rot rot_b ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum px px_b pd pd_b rst rst_b phase_gen

.save i(vx) i(vpin)
* Gear with a tight charge tolerance, as in the core bench.
.options method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n 800n 0 0.2n

.control
run

* HELD CURRENTS IN THE COMPARE WINDOW
* Four windows on each level, so both cells count on each path.
let x5 = 0
let p5 = 0
let x25 = 0
let p25 = 0
let k = 0
while k < 4
  let t0 = 400n + k * 25n + 5n
  let t1 = t0 + 7n
  let t2 = t0 + 300n
  let t3 = t1 + 300n
  meas tran xa avg i(vx) from=$&t0 to=$&t1
  meas tran pa avg i(vpin) from=$&t0 to=$&t1
  meas tran xb avg i(vx) from=$&t2 to=$&t3
  meas tran pb avg i(vpin) from=$&t2 to=$&t3
  let x5 = x5 - xa / 4
  let p5 = p5 - pa / 4
  let x25 = x25 - xb / 4
  let p25 = p25 - pb / 4
  let k = k + 1
end

* CELL SHARE OF THE PATH GAIN DIFFERENCE
* The same cells are read on PIN as newest and on X as previous, so what
* differs is their output conductance at the two levels and the switches.
let cell_difference_pct = 100 * ((p25 - p5) - (x25 - x5)) / 20u
let previous_5ua = x5 * 1e6
let newest_5ua = p5 * 1e6
let previous_25ua = x25 * 1e6
let newest_25ua = p25 * 1e6
print previous_5ua newest_5ua previous_25ua newest_25ua cell_difference_pct
.endc
.end
