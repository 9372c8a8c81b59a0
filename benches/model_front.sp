Transconductor into a tracking cell: static current and the lags of the current path
.include ../cells/bias.spice
.include ../cells/gm_stage.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref ref 0 1.2
xrref ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1
xbias vdd 0 ibias ibgm ibdl ibpm ibdac ibcmp ibbuf bias
vpm ibpm 0 0.6
vdac ibdac 0 0.6
vcmp ibcmp 0 0.6
vbuf ibbuf 0 0.6

* INPUT
vsrc src 0 dc 0.7 ac 1
rsrc src vin 1k
vbl vbl 0 0.7
vcal cal 0 0
vcalb cal_b 0 {vdd}
vrstn rst_n 0 {vdd}

* FRONT END WITH CELL A TRACKING
* The cell current is read in vcell between the flip mirror's output and the
* delay line. Cell B's gate switch is closed too, so its memory node has a DC path.
xgm vdd 0 ibgm vin vbl vi in cal cal_b rst_n gm_stage
vcell in cellin 0
xdl vdd 0 ibdl cellin x pin on off on off on off off on off on off on off on off delay_line
von on 0 {vdd}
voff off 0 0
vx x 0 0.84
vpin pin 0 0.9

.control
* STATIC CURRENT FROM 0.7 TO 1.2 V
let k = 0
while k < 6
  let level = 0.7 + 0.1 * k
  alter vsrc dc = $&level
  op
  let cell = i(vcell) * 1e9
  if k eq 0
    let cell_na_700 = cell
    print cell_na_700
  end
  if k eq 1
    let cell_na_800 = cell
    print cell_na_800
  end
  if k eq 2
    let cell_na_900 = cell
    print cell_na_900
  end
  if k eq 3
    let cell_na_1000 = cell
    print cell_na_1000
  end
  if k eq 4
    let cell_na_1100 = cell
    print cell_na_1100
  end
  if k eq 5
    let cell_na_1200 = cell
    print cell_na_1200
  end
  let k = k + 1
end

* LAGS AT 10 MHZ, AT THE BASELINE AND AT 1.1 V
* The transconductor's lag is read from the phase of the cell current against
* the source, the cell's own from the memory gate against the cell current.

alter vsrc dc = 0.7
op
ac lin 1 10meg 10meg
let front_tau_ns = tan(-ph(i(vcell)/v(src))) / 6.2831853e7 * 1e9
let cell_tau_low_ns = tan(-ph(v(xdl.ga)/i(vcell))) / 6.2831853e7 * 1e9
print front_tau_ns cell_tau_low_ns
alter vsrc dc = 1.1
op
ac lin 1 10meg 10meg
let cell_tau_high_ns = tan(-ph(v(xdl.ga)/i(vcell))) / 6.2831853e7 * 1e9
let front_tau_high_ns = tan(-ph(i(vcell)/v(src))) / 6.2831853e7 * 1e9
print cell_tau_high_ns front_tau_high_ns
.endc
.end
