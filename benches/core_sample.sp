Delay line and path mirrors: sample error of I_C at X
.include ../cells/bias.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref ref 0 1.2
xrref ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1
xbias vdd 0 ibias bgm ibdl ibpm bdac bcmp bbuf bias
vgm bgm 0 0.6
vdac bdac 0 0.6
vcmp bcmp 0 0.6
vbuf bbuf 0 0.6

* CLOCK AND RESET
vclk clkraw 0 pulse(0 {vdd} 0 0.1n 0.1n 12.4n 25n)
xclk clkraw 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})

* INPUT CURRENT
* 5 uA, the cell current on the baseline, then a ramp of 2.5 uA a period
* from 600 to 1000 ns, then 45 uA, near the top of a 0.4 V pulse.
iin vdd in pwl(0 5u 600n 5u 1000n 45u)
cw_in in 0 20f  $ wire load, as in the transconductor

* CORE
* X is held at the comparator's reset level, and its source takes I_C.
xdl vdd 0 ibdl in x pin ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum delay_line
xpm vdd 0 ibpm pin x px px_b pd pd_b path_mirrors
xpg vdd 0 clk rst_n ck cb ps rot rot_b ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum px px_b pd pd_b rst rst_b phase_gen
vx x 0 0.84

.save i(vx) v(rst)
* Gear with a tight charge tolerance; a 0.2 ns step cap keeps the core offset
* within 1 nA of a run at 0.05 ns (schematic, tt).
.options method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n 1400n 0 0.2n

.control
run

* I_C IN EACH COMPARE WINDOW
* The comparator integrates from its release to the RISE latch at T/2.
let ic = vector(56)
let k = 0
while k < 56
  let t0 = k * 25n + 5n
  let t1 = k * 25n + 12n
  meas tran icw avg i(vx) from=$&t0 to=$&t1
  let ic[k] = icw
  let k = k + 1
end
let baseline = mean(ic[16,23])
let ramp = mean(ic[26,37])
let plateau = mean(ic[48,55])
let offset_na = baseline * 1e9
let ramp_error_pct = 100 * (ramp - baseline - 2.5u) / 2.5u
let gain_difference_pct = 100 * (plateau - baseline) / 40u
print offset_na ramp_error_pct gain_difference_pct
.endc
.end
