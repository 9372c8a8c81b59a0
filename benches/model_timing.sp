Phase generator and flag logic: switch, latch and flag instants after the clock edges
.include ../cells/phase_gen.spice
.include ../cells/flag_logic.spice
* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK, RESET AND DECISIONS
* CMP stands for the comparator: high on four falling edges, then low, so the
* flag logic arms and freezes once.
vclk clkraw 0 pulse(0 {vdd} 0 0.1n 0.1n 12.4n 25n)
xclk clkraw 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_n 0 pwl(0 0 50n 0 50.2n {vdd})
vcmp_raw cmpraw 0 pwl(0 0 150n 0 150.2n {vdd} 250n {vdd} 250.2n 0)
xcmp cmpraw 0 0 vbench vbench cmp sky130_fd_sc_hd__buf_1
vclr clr 0 0
vblock block 0 0

* TIMING AND FLAG
xpg vdd 0 clk rst_n ck cb ps rot rot_b ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum px px_b pd pd_b rst rst_b phase_gen
xfl vdd 0 ck cb ps ag bg rot_b cmp rst_n clr block rise flag sa sa_b sb sb_b sela sela_b selb selb_b fol fol_b flag_logic

* LOADS
* The switch gates of the core and the hold, as wire and gate capacitance.
cag ag 0 10f
cbg bg 0 10f
csa sa 0 60f
csb sb 0 60f
csab sa_b 0 60f
csbb sb_b 0 60f
crst rst 0 10f

.save v(ag) v(sa) v(cb) v(rst) v(flag) v(vdd)
.options method=gear reltol=1e-4
.tran 0.05n 300n 0 0.1n

.control
run

* INSTANTS AFTER THE EDGES
* CLK crosses half the supply 0.05 ns after each multiple of 25 ns and 12.55 ns after it.
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_ag_rise when v(ag)=$&half rise=1 td=100n
meas tran t_ag_fall when v(ag)=$&half fall=1 td=100n
meas tran t_sa_rise when v(sa)=$&half rise=1 td=100n
meas tran t_sa_fall when v(sa)=$&half fall=1 td=100n
meas tran t_cb_rise when v(cb)=$&half rise=1 td=100n
meas tran t_rst_fall when v(rst)=$&half fall=1 td=100n
meas tran t_flag when v(flag)=$&half rise=1 td=100n
let track_start_ns = (t_ag_rise - floor((t_ag_rise - 12.55n) / 25n) * 25n - 12.55n) / 1n
let track_end_ns = (t_ag_fall - floor((t_ag_fall - 0.05n) / 25n) * 25n - 0.05n) / 1n
let hold_start_ns = (t_sa_rise - floor((t_sa_rise - 12.55n) / 25n) * 25n - 12.55n) / 1n
let hold_end_ns = (t_sa_fall - floor((t_sa_fall - 0.05n) / 25n) * 25n - 0.05n) / 1n
let latch_ns = (t_cb_rise - floor((t_cb_rise - 12.55n) / 25n) * 25n - 12.55n) / 1n
let release_ns = (t_rst_fall - floor((t_rst_fall - 0.05n) / 25n) * 25n - 0.05n) / 1n
let flag_ns = (t_flag - floor((t_flag - 0.05n) / 25n) * 25n - 0.05n) / 1n
let flag_at_ns = t_flag / 1n
print track_start_ns track_end_ns hold_start_ns hold_end_ns latch_ns release_ns flag_ns flag_at_ns
.endc
.end
