Level DAC at the comparator's level: LSB and pedestal
.include ../cells/bias.spice
.include ../cells/level_dac.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref ref 0 1.2
xrref ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1
xbias vdd 0 ibias ibgm ibdl ibpm ibdac ibcmp ibbuf bias
vgm ibgm 0 0.6
vdl ibdl 0 0.6
vpm ibpm 0 0.6
vcmp ibcmp 0 0.6
vbuf ibbuf 0 0.6

* DAC ON X
* X is held at the comparator's reset level; vx takes the net current into X.
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
xdac vdd 0 ibdac x c0 c1 c2 c3 c4 level_dac
vx x 0 0.84

.control
op
let code_0 = i(vx)
alter vc0 dc = {vdd}
alter vc1 dc = {vdd}
alter vc2 dc = {vdd}
alter vc3 dc = {vdd}
alter vc4 dc = {vdd}
op
let code_31 = i(vx)
let pedestal_na = op1.code_0 * 1e9
let lsb_na = (op1.code_0 - code_31) / 31 * 1e9
print pedestal_na lsb_na
.endc
.end
