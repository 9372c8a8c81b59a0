Readout buffer loop gain, sampling stage connected and open
.include ../cells/bias.spice
.include ../cells/readout_buffer.spice
.include sampling_stage.spice


* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vref ref 0 1.2
xr ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib1 vdd ibias1 vsense 1
fib2 vdd ibias2 vsense 1
xbias1 vdd 0 ibias1 0 0 0 0 0 ib1 bias
xbias2 vdd 0 ibias2 0 0 0 0 0 ib2 bias

* INPUT
vin src 0 1.1
xrs1 src inp1 0 sky130_fd_pr__res_high_po w=0.69 l=1.5
xch1 inp1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrs2 src inp2 0 sky130_fd_pr__res_high_po w=0.69 l=1.5
xch2 inp2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* STAGE CONNECTED
xbuf1 vdd 0 ib1 inp1 inn1 out1 readout_buffer
vz1 inn1 out1 dc 0 ac 1
iz1 0 out1 dc 0 ac 0
xstage1 vdd 0 out1 vdd 0 sampling_stage
cw1 out1 0 30f  $ wire load, output line and switch junctions

* STAGE OPEN
xbuf2 vdd 0 ib2 inp2 inn2 out2 readout_buffer
vz2 inn2 out2 dc 0 ac 1
iz2 0 out2 dc 0 ac 0
xstage2 vdd 0 out2 0 vdd sampling_stage
cw2 out2 0 30f  $ wire load, output line and switch junctions

.control
save out1 inn1 out2 inn2 vz1#branch vz2#branch
op
ac dec 40 1 10g
alter @vz1[acmag]=0
alter @vz2[acmag]=0
alter @iz1[acmag]=1
alter @iz2[acmag]=1
ac dec 40 1 10g

* MIDDLEBROOK DOUBLE INJECTION
let tv1 = -ac1.v(out1)/ac1.v(inn1)
let ti1 = (1 + i(vz1))/(-i(vz1))
let loop1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -ac1.v(out2)/ac1.v(inn2)
let ti2 = (1 + i(vz2))/(-i(vz2))
let loop2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let mag1 = abs(loop1)
let mag2 = abs(loop2)
let phase1 = 180 + cph(loop1)*180/pi
let phase2 = 180 + cph(loop2)*180/pi

* FIGURES
meas ac ugf_connected when mag1=1 fall=1
meas ac margin_connected find phase1 at=$&ugf_connected
meas ac ugf_open when mag2=1 fall=1
meas ac margin_open find phase2 at=$&ugf_open
let phase_margin_deg = margin_connected
let ugf_mhz = ugf_connected/1e6
let gain_db = db(mag1[0])
print phase_margin_deg
print ugf_mhz
print gain_db
let phase_margin_deg = margin_open
let ugf_mhz = ugf_open/1e6
let gain_db = db(mag2[0])
print phase_margin_deg
print ugf_mhz
print gain_db
.endc
.end
