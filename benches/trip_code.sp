Core with comparator on the baseline: trip code from a current ramp into X
.include ../cells/bias.spice

* SUPPLIES AND BIAS
vdd vdd 0 pwl(0 0 50n {vdd})
vbench vbench 0 {vdd}
vref ref 0 1.2
xrref ref rs 0 sky130_fd_pr__res_high_po w=0.69 l=254
vsense rs 0 0
fib vdd ibias vsense 1
xbias vdd 0 ibias ibgm ibdl ibpm ibdac ibcmp ibbuf bias
vbuf ibbuf 0 0.6

* CLOCK AND RESET
vclk clkraw 0 pulse(0 {vdd} 0 0.1n 0.1n 12.4n 25n)
xclk clkraw 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst rst_n 0 pwl(0 0 200n 0 200.2n {vdd})

* BASELINE INPUT
* The input switch is held on VBL as in calibration, and the DAC at code 16.
vin vin 0 0.7
vbl vbl 0 0.7
vcal cal 0 {vdd}
vcalb cal_b 0 0
vc4 c4 0 {vdd}
vc0 c0 0 0

* TEST CURRENT
* From 700 ns the current into X falls by 50 nA (1 LSB) a clock, from +1.5 to
* -1.5 uA, in steps at the rising clock edges.
.param istart = 1.5u
.param istep = 50n
itest 0 x pwl(0 {istart} 700n {istart}
+ 700.1n {istart-1*istep} 725n {istart-1*istep} 725.1n {istart-2*istep} 750n {istart-2*istep}
+ 750.1n {istart-3*istep} 775n {istart-3*istep} 775.1n {istart-4*istep} 800n {istart-4*istep}
+ 800.1n {istart-5*istep} 825n {istart-5*istep} 825.1n {istart-6*istep} 850n {istart-6*istep}
+ 850.1n {istart-7*istep} 875n {istart-7*istep} 875.1n {istart-8*istep} 900n {istart-8*istep}
+ 900.1n {istart-9*istep} 925n {istart-9*istep} 925.1n {istart-10*istep} 950n {istart-10*istep}
+ 950.1n {istart-11*istep} 975n {istart-11*istep} 975.1n {istart-12*istep} 1000n {istart-12*istep}
+ 1000.1n {istart-13*istep} 1025n {istart-13*istep} 1025.1n {istart-14*istep} 1050n {istart-14*istep}
+ 1050.1n {istart-15*istep} 1075n {istart-15*istep} 1075.1n {istart-16*istep} 1100n {istart-16*istep}
+ 1100.1n {istart-17*istep} 1125n {istart-17*istep} 1125.1n {istart-18*istep} 1150n {istart-18*istep}
+ 1150.1n {istart-19*istep} 1175n {istart-19*istep} 1175.1n {istart-20*istep} 1200n {istart-20*istep}
+ 1200.1n {istart-21*istep} 1225n {istart-21*istep} 1225.1n {istart-22*istep} 1250n {istart-22*istep}
+ 1250.1n {istart-23*istep} 1275n {istart-23*istep} 1275.1n {istart-24*istep} 1300n {istart-24*istep}
+ 1300.1n {istart-25*istep} 1325n {istart-25*istep} 1325.1n {istart-26*istep} 1350n {istart-26*istep}
+ 1350.1n {istart-27*istep} 1375n {istart-27*istep} 1375.1n {istart-28*istep} 1400n {istart-28*istep}
+ 1400.1n {istart-29*istep} 1425n {istart-29*istep} 1425.1n {istart-30*istep} 1450n {istart-30*istep}
+ 1450.1n {istart-31*istep} 1475n {istart-31*istep} 1475.1n {istart-32*istep} 1500n {istart-32*istep}
+ 1500.1n {istart-33*istep} 1525n {istart-33*istep} 1525.1n {istart-34*istep} 1550n {istart-34*istep}
+ 1550.1n {istart-35*istep} 1575n {istart-35*istep} 1575.1n {istart-36*istep} 1600n {istart-36*istep}
+ 1600.1n {istart-37*istep} 1625n {istart-37*istep} 1625.1n {istart-38*istep} 1650n {istart-38*istep}
+ 1650.1n {istart-39*istep} 1675n {istart-39*istep} 1675.1n {istart-40*istep} 1700n {istart-40*istep}
+ 1700.1n {istart-41*istep} 1725n {istart-41*istep} 1725.1n {istart-42*istep} 1750n {istart-42*istep}
+ 1750.1n {istart-43*istep} 1775n {istart-43*istep} 1775.1n {istart-44*istep} 1800n {istart-44*istep}
+ 1800.1n {istart-45*istep} 1825n {istart-45*istep} 1825.1n {istart-46*istep} 1850n {istart-46*istep}
+ 1850.1n {istart-47*istep} 1875n {istart-47*istep} 1875.1n {istart-48*istep} 1900n {istart-48*istep}
+ 1900.1n {istart-49*istep} 1925n {istart-49*istep} 1925.1n {istart-50*istep} 1950n {istart-50*istep}
+ 1950.1n {istart-51*istep} 1975n {istart-51*istep} 1975.1n {istart-52*istep} 2000n {istart-52*istep}
+ 2000.1n {istart-53*istep} 2025n {istart-53*istep} 2025.1n {istart-54*istep} 2050n {istart-54*istep}
+ 2050.1n {istart-55*istep} 2075n {istart-55*istep} 2075.1n {istart-56*istep} 2100n {istart-56*istep}
+ 2100.1n {istart-57*istep} 2125n {istart-57*istep} 2125.1n {istart-58*istep} 2150n {istart-58*istep}
+ 2150.1n {istart-59*istep} 2175n {istart-59*istep} 2175.1n {istart-60*istep})

* FRONT END, CORE AND COMPARATOR
xgm vdd 0 ibgm vin vbl vi in cal cal_b rst_n gm_stage
xdl vdd 0 ibdl in x pin ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum delay_line
xpm vdd 0 ibpm pin x px px_b pd pd_b path_mirrors
xdac vdd 0 ibdac x c0 c0 c0 c0 c4 level_dac
xcmp vdd 0 ibcmp x rst rst_b cmp comparator
xpg vdd 0 clk rst_n ck cb ps rot rot_b ag ag_b bg bg_b ain bin ax ax_b bx bx_b ap ap_b bp bp_b dum px px_b pd pd_b rst rst_b phase_gen
xrl cb cmp 0 0 vdd vdd rise sky130_fd_sc_hd__dfxtp_1

.save v(rise) v(vdd)
* Gear with a tight charge tolerance, as in the channel benches.
.options method=gear chgtol=1e-13 reltol=1e-4
.tran 0.1n 2200n 0 0.2n

.control
run

* FIRST QUIET CLOCK
* RISE is latched at the middle of each period, so clock k of the ramp is read
* at 712.5 + 25 k ns plus the latch delay.
let half = v(vdd)[length(v(vdd)) - 1] / 2
let first = -1
let k = 0
while k < 60
  let tq = 700n + k * 25n + 20n
  meas tran rk find v(rise) at=$&tq
  if (rk lt half) and (first lt 0)
    let first = k
  end
  let k = k + 1
end
* offset_na is the net current into X at code 16, so the smallest quiet code is
* 16 plus that current in LSB.
let offset_na = (first - 30) * 50 + 25
let trip_code = 16 + offset_na / 50
print first offset_na trip_code
.endc
.end
