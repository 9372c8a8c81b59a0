Newest-sample mirror: DC current gain from 5 to 45 uA
.include ../cells/bias.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vref ref 0 1.2
xrref ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1
xbias vdd 0 ibias bgm bdl ibpm bdac bcmp bbuf bias
vgm bgm 0 0.6
vdl bdl 0 0.6
vdac bdac 0 0.6
vcmp bcmp 0 0.6
vbuf bbuf 0 0.6

* STEERING TO X
vpx px 0 {vdd}
vpxb pxb 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}

* MIRROR
* The cell is a current sink on PIN, and X sits at the comparator's reset level.
xdut vdd 0 ibpm pin x px pxb pd pdb path_mirrors
vx x 0 0.88
iin pin 0 5u

.control
op
let out5 = i(vx)
alter iin dc = 45u
op
let out45 = i(vx)
let gain_error_pct = 100 * ((out45 - op1.out5) / 40u - 1)
let offset_5ua_na = (op1.out5 - 5u) * 1e9
print gain_error_pct offset_5ua_na
.endc
.end
