Delay line and path mirrors: sample error of I_C at X over the input range
.include ../cells/bias.spice
.include ../cells/phase_gen.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref ref 0 1.2
xrref ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1
xbias vdd 0 ibias bgm ibdl ibpm bdac ibcmp bbuf bias
vgm bgm 0 0.6
vdac bdac 0 0.6
vbuf bbuf 0 0.6

* CLOCK AND RESET
vclk clkraw 0 pulse(0 {vdd} 0 0.1n 0.1n 12.4n 25n)
xclk clkraw 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})

* INPUT CURRENT
* 5 uA, the cell current on the baseline, long enough for both cells to settle
* from reset at ss_cold. Then a ramp of 2.5 uA a period to 45 uA, near the top of
* a 0.4 V pulse, 55 uA above it, and 22 uA in the middle of the range.
iin vdd in pwl(0 5u 1500n 5u 1900n 45u 2300n 45u 2300.1n 55u 2600n 55u 2600.1n 22u)
cw_in in 0 20f  $ wire load, as in the transconductor

* LEVEL OF X
* The comparator's first stage in reset sets the level that X holds in the channel.
* A copy held in reset gives that level, and the source on X takes it before the run.
vhold hold 0 {vdd}
vholdb holdb 0 0
xlevel vdd 0 ibcmp xl hold holdb lout comparator

* CORE
* X is held at the comparator's reset level, and its source takes I_C.
xdl vdd 0 ibdl in x pin ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum delay_line
xpm vdd 0 ibpm pin x px px_b pd pd_b path_mirrors
xpg vdd 0 clk rst_n ck cb ps rot rot_b ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum px px_b pd pd_b rst rst_b phase_gen
vx x 0 0.9

.save i(vx) v(xl)
* Gear with a tight charge tolerance; a 0.2 ns step cap keeps the core offset
* within 1 nA of a run at 0.05 ns (schematic, tt).
.options method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n 2900n 0 0.2n

.control
op
let x_level = v(xl)
alter vx dc = $&x_level
run

* I_C IN EACH COMPARE WINDOW
* The comparator integrates from its release to the RISE latch at T/2. Each
* level is read over eight periods, so both cells count on each path.
let ic = vector(116)
let k = 0
while k < 116
  let t0 = k * 25n + 5n
  let t1 = k * 25n + 12n
  meas tran icw avg i(vx) from=$&t0 to=$&t1
  let ic[k] = icw
  let k = k + 1
end
let baseline = mean(ic[52,59])
let ramp = mean(ic[64,71])
let at45 = mean(ic[84,91])
let at55 = mean(ic[96,103])
let at22 = mean(ic[108,115])
let offset_na = baseline * 1e9
let ramp_error_pct = 100 * (ramp - baseline - 2.5u) / 2.5u
let gain_22_pct = 100 * (at22 - baseline) / 17u
let gain_45_pct = 100 * (at45 - baseline) / 40u
let gain_55_pct = 100 * (at55 - baseline) / 50u
let slope_45_55_pct = 100 * (at55 - at45) / 10u

* The row holds the gain difference at its worst level.
let gain_difference_pct = gain_22_pct
if abs(gain_45_pct) gt abs(gain_difference_pct)
  let gain_difference_pct = gain_45_pct
end
if abs(gain_55_pct) gt abs(gain_difference_pct)
  let gain_difference_pct = gain_55_pct
end
let x_level = v(xl)[length(v(xl)) - 1]
print x_level offset_na ramp_error_pct gain_22_pct gain_45_pct gain_55_pct slope_45_55_pct gain_difference_pct
.endc
.end
