* comparator decision bench
.include ../cells/bias.spice
.include ../cells/comparator.spice

* The release delay is 2.5 ns at low supply, the slow case, and 2 ns otherwise.
.param dly = {vdd < 1.7 ? 2.5n : 2n}
.param period = 25n
.param start = 10n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcmp vdd vddc 0
vref ref 0 1.2
xr ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1
xbias vdd 0 ibias bgm bdl bpm bdac ibo bbuf bias
vib ibo ibc 0

* unused bias outputs
vgm bgm 0 0.6
vdl bdl 0 0.6
vpm bpm 0 0.6
vdac bdac 0 0.6
vbuf bbuf 0 0.6

* CLOCK AND RESET
vclk clk 0 pulse(0 {vdd} {start} 0.15n 0.15n {period/2-0.15n} {period})
vcl cl 0 pulse(0 {vdd} {start+dly} 0.15n 0.15n {period/2-0.15n} {period})
xinvclk clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1
xinvrst cl 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1
xinvrstb rst 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_1

* PATH SOURCES ON X
iprf pr 0 20u
xpcr pr vcp prc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr prc pr vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo pc pr vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpc px vcp pc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vcp vcp 0 {vdd-1.1}
vsp px x 0

inrf vdd nr 20u
xncr nr vcn nrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnr nrc nr 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno nc nr 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc nx vcn nc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
vcn vcn 0 0.95
vsn x nx 0

cwx x 0 25f  $ wire load with the DAC and switches

* TEST CURRENT
* The paths connect at each rising CLK edge and leave at the start of reset.
* vseq gives the current of each window in amperes (as volts). Window 0 is
* the search window, then +1 LSB, -1 LSB, -20 uA, +1 LSB, +20 uA, -1 LSB.
vwin win 0 pulse(0 1 {start} 0.1n 0.1n {period/2+dly-0.1n} {period})
vseq seq 0 pwl(0 0 34n 0 34.1n 50n 59n 50n 59.1n -50n 84n -50n 84.1n -20u
+ 109n -20u 109.1n 50n 134n 50n 134.1n 20u 159n 20u 159.1n -50n)
vlev lev 0 0
btest 0 x i = (v(seq) + v(lev)) * v(win)
itrim 0 x 0

* COMPARATOR AND LOAD
xdut vddc 0 ibc x rst rstb out comparator
xlatch clkb out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

* With the default tolerances this deck stops at a falling CLK edge with a
* time step too small, even with the comparator removed. The trouble follows
* the ideal cascode bias sources of the paths and goes away with these values.
.option reltol=1e-4 chgtol=1e-16

.control
save v(x) v(out) v(q) v(rst) v(vdd) i(vcmp) i(vib) i(vsp) i(vsn)

* PATH IMBALANCE
* The two path sources differ by 5 to 80 nA. A bench current cancels that at
* the reset level, so the search below finds the comparator's own trip.
op
let half = v(vdd) / 2
set half = $&half
let trim = i(vsn) - i(vsp)
alter itrim dc = $&trim
op
let x_reset_v = v(x)
set x_reset_v = $&x_reset_v

* DECISION SEQUENCE
* The step is held at 20 ps because a coarser one moves the trip current by several nA.
tran 0.02n 185n 0 0.02n
* OUT is forced high at the latch instant so the measure always ends, and a
* missed decision reads as 10 ns or more instead of voiding the run.
let out_capped = v(out) + 2 * $half * (time gt 47.5n)
meas tran t_decision trig v(rst) val=$half fall=2 targ out_capped val=$half rise=1 td=35n
meas tran q1 find v(q) at=55n
meas tran q2 find v(q) at=80n
meas tran q4 find v(q) at=130n
meas tran q6 find v(q) at=180n
meas tran i_supply avg i(vcmp) from=35n to=60n
meas tran i_bias avg i(vib) from=35n to=60n
let decision_ns = t_decision * 1e9
let decision_ok = (q1 gt $half) + (q2 lt $half) + (q4 gt $half) + (q6 lt $half)
let current_ua = (i_supply + i_bias) * 1e6
print decision_ns decision_ok current_ua

* TRIP CURRENT SEARCH
set low = -500e-9
set high = 500e-9
repeat 10
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter vlev dc = $middle
  tran 0.02n 32n 0 0.02n
  let qend = v(q)[length(v(q)) - 1]
  if qend gt $half
    set high = $middle
  else
    set low = $middle
  end
end
let trip_na = ($low + $high) / 2 * 1e9
print trip_na
echo "x_reset_v = $x_reset_v"
.endc
.end
