Readout buffer settling, offset, open-loop gain and current
.include ../cells/bias.spice
.include ../cells/readout_buffer.spice
.include sampling_stage.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vref ref 0 1.2
xr ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib1 vdd ibias1 vsense 1
fib2 vdd ibias2 vsense 1
xbias1 vdd 0 ibias1 0 0 0 0 0 ibo1 bias
xbias2 vdd 0 ibias2 0 0 0 0 0 ib2 bias
vib ibo1 ib1 0

* FOLLOWER, INPUT STEP
vin src1 0 pulse(0.7 1.1 100n 0.2n 0.2n 1u 2u)
xrs1 src1 inp1 0 sky130_fd_pr__res_high_po w=0.69 l=1.5
xch1 inp1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xbuf1 vddb 0 ib1 inp1 out1 out1 readout_buffer
xstage1 vdd 0 out1 vdd 0 sampling_stage
cw1 out1 0 30f  $ wire load, output line and switch junctions

* OPEN LOOP AT 1.1 V
vin2 src2 0 1.1
xrs2 src2 inp2 0 sky130_fd_pr__res_high_po w=0.69 l=1.5
xch2 inp2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xbuf2 vdd 0 ib2 inp2 inn2 out2 readout_buffer
vprobe inn2 out2 dc 0 ac 1
xstage2 vdd 0 out2 vdd 0 sampling_stage
cw2 out2 0 30f  $ wire load, output line and switch junctions

.control
save inp1 out1 inn2 out2 vddb#branch vib#branch

* OFFSET
dc vin 0.7 1.1 0.2
let offset = (v(out1) - v(inp1))*1000
let offset_mv = offset[0]
print offset_mv
let offset_mv = offset[1]
print offset_mv
let offset_mv = offset[2]
print offset_mv

* OPEN-LOOP GAIN
* Voltage injection alone is exact here because INN is a gate and draws no current at 10 Hz.
ac lin 1 10 10
let gain_db = db(v(out2)/v(inn2))
print gain_db

* SETTLING AND CURRENT
tran 0.1n 600n
meas tran supply_a avg i(vddb) from=50n to=100n
meas tran bias_a avg i(vib) from=50n to=100n
meas tran final_v avg v(out1) from=550n to=600n
let error = abs(v(out1) - final_v)
meas tran settled_s when error=1e-4 cross=last
let current_ua = (bias_a - supply_a)*1e6
let settle_ns = (settled_s - 100.1e-9)*1e9
print settle_ns
print current_ua
.endc
.end
