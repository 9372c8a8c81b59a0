Held capacitor leakage with the select and the readout buffer on
.include ../cells/bias.spice
.include ../cells/sample_hold.spice
.include ../cells/readout_buffer.spice
.include sampling_stage.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref ref 0 1.2
xr ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1
xbias vdd 0 ibias bgm bdl bpm bdac bcmp ibuf bias
vgm bgm 0 0.6
vdl bdl 0 0.6
vpm bpm 0 0.6
vdac bdac 0 0.6
vcmp bcmp 0 0.6

* FROZEN HOLD
* Both capacitors are open, A is selected to the buffer, and VI is back at the
* baseline. vca holds CA and takes the current that leaves it.
vi vi 0 0.7
von on 0 {vdd}
voff off 0 0
xdut vdd 0 vi bufin off on off on on off off on off on sample_hold
vca xdut.ca 0 0.7
xbuf vdd 0 ibuf bufin vout vout readout_buffer
xstage vdd 0 vout vdd 0 sampling_stage

.control
op
let leak_700_pa = i(vca) * 1e12
print leak_700_pa
alter vca dc = 1.1
op
let leak_1100_pa = i(vca) * 1e12
print leak_1100_pa
.endc
.end
