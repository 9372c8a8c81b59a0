Hold droop after one 0.4 V capture, into the 2 pF sampling stage
.include sampling_stage.spice
.include ../tests/cases/hold_pulse.spice
.include ../cells/phase_gen.spice
.include ../cells/flag_logic.spice

* SUPPLIES AND BIAS
vdd vdd 0 pwl(0 0 50n {vdd})
vbench vbench 0 {vdd}
vref ref 0 1.2
xrref ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1
xbias vdd 0 ibias bgm bdl bpm bdac bcmp ibuf bias
vgm bgm 0 0.6
vdl bdl 0 0.6
vpm bpm 0 0.6
vdac bdac 0 0.6
vcmp bcmp 0 0.6

* CLOCK, RESET AND DECISIONS
* CMP stands for the comparator: high while the pulse rises, low from 3 ns
* after the peak, so the flag logic arms and freezes as in the channel.
vclk clkraw 0 pulse(0 {vdd} 0 0.1n 0.1n 12.4n 25n)
xclk clkraw 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_n 0 pwl(0 0 200n 0 200.2n {vdd})
vcmp_raw cmpraw 0 pwl(0 0 500n 0 500.2n {vdd} 1120n {vdd} 1120.2n 0)
xcmp cmpraw 0 0 vbench vbench cmp sky130_fd_sc_hd__buf_1
vclr clr 0 0
vblock block 0 0

* INPUT
xsrc src 0 hold_pulse
rsrc src vi 1k
cw_vi vi 0 30f  $ wire load, transconductor input

* TIMING, FLAG, HOLD AND READOUT
xpg vdd 0 clk rst_n ck cb ps rot rot_b ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum px px_b pd pd_b rst rst_b phase_gen
xfl vdd 0 ck cb ps ag bg rot_b cmp rst_n clr block rise flag sa sa_b sb sb_b sela sela_b selb selb_b fol fol_b flag_logic
xsh vdd 0 vi bufin sa sa_b sb sb_b sela sela_b selb selb_b fol fol_b sample_hold
xbuf vdd 0 ibuf bufin vout vout readout_buffer
xstage vdd 0 vout vdd 0 sampling_stage

.save v(flag) v(vout) v(vdd) v(src)
* Gear with a tight charge tolerance; a 0.2 ns step cap keeps the core offset
* within 1 nA of a run at 0.05 ns (schematic, tt).
.options method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n 3400n 0 0.2n

.control
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
set half = $&half
meas tran t_flag when v(flag)=$half rise=1
meas tran top max v(src) from=900n to=1300n
let t_start = t_flag + 100n
let t_end = t_flag + 2100n
meas tran v_start find v(vout) at=$&t_start
meas tran v_end find v(vout) at=$&t_end
let droop_mv = abs(v_end - v_start) * 1000
let held_error_mv = (v_start - top) * 1000
let flag_ns = t_flag / 1n
print droop_mv held_error_mv flag_ns
.endc
.end
