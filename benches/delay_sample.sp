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
* 5 uA on the baseline until both cells have settled from reset at ss_cold, then
* 22, 45 and 55 uA. PIN and X are held at the levels that the mirror's input and
* the comparator give them.
iin vdd in pwl(0 5u 1500n 5u 1500.1n 22u 1800n 22u 1800.1n 45u 2100n 45u 2100.1n 55u)
cw_in in 0 20f  $ wire load, as in the transconductor
vpin pin 0 0.68
vx x 0 0.88

* DELAY LINE
xdut vdd 0 ibdl in x pin ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum delay_line
xpg vdd 0 clk rst_n ck cb ps rot rot_b ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum px px_b pd pd_b rst rst_b phase_gen

.save i(vx) i(vpin)
* Gear with a tight charge tolerance, as in the core bench.
.options method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n 2400n 0 0.2n

.control
run

* HELD CURRENTS IN THE COMPARE WINDOW
* Eight windows on each level, so both cells count on each path.
let held = vector(8)
let m = 0
foreach level 1300n 1600n 1900n 2200n
  let xs = 0
  let ps = 0
  let k = 0
  while k < 8
    let t0 = $level + k * 25n + 5n
    let t1 = t0 + 7n
    meas tran xa avg i(vx) from=$&t0 to=$&t1
    meas tran pa avg i(vpin) from=$&t0 to=$&t1
    let xs = xs - xa / 8
    let ps = ps - pa / 8
    let k = k + 1
  end
  let held[m] = xs
  let held[m + 1] = ps
  let m = m + 2
end

* CELL SHARE OF THE PATH GAIN DIFFERENCE
* The same cells are read on PIN as newest and on X as previous, so what differs
* is the level each path holds their drains at, and the switches.
let previous_5ua = held[0] * 1e6
let newest_5ua = held[1] * 1e6
let newest_less_previous_5_na = (held[1] - held[0]) * 1e9
let newest_less_previous_22_na = (held[3] - held[2]) * 1e9
let newest_less_previous_45_na = (held[5] - held[4]) * 1e9
let newest_less_previous_55_na = (held[7] - held[6]) * 1e9
let cell_difference_pct = 100 * ((held[5] - held[4]) - (held[1] - held[0])) / 40u
print previous_5ua newest_5ua newest_less_previous_5_na newest_less_previous_22_na newest_less_previous_45_na newest_less_previous_55_na cell_difference_pct
.endc
.end
