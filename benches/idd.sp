supply current of the channel with the converter in place: channel mode from power-up with vddd missing, channel mode with vddd present, and converting
.include circuits/talus_converter.spice
.include circuits/converter.spice
.include circuits/output_load.spice
.include benches/conv_logic_cosim.spice

* two channels in one run, each with its own supplies and input resistors, sharing only the clock source.
* xdut: vdd and vddd present from an operating point, its logic in d_cosim, channel mode and then a conversion.
* xup: vdd rises from 0 V in 5 us with no initial condition anywhere, vddd missing, and conv and rsti at
* 0 V as the unpowered logic leaves them; en rises at 10 us.

* the clock, each corner one number (scripts/clock_pwl.py)
.param period=10u
.include benches/clock_pwl.spice

* xdut
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vsupd vddd_src 0 {vddd}
rsupd vddd_src vddd 1
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src en 1k
vvcm vcm_src 0 0.8
rvcm vcm_src vcm 1k
* logic inputs: reset released at 2 us, a conversion at n = 32 started at the clk fall of 50 us
vrstn rstn 0 pwl(0 0 2u 0 2.002u {vddd})
vstart start 0 pwl(0 0 45u 0 45.002u {vddd} 55u {vddd} 55.002u 0)
vnsel1 nsel1 0 0
vnsel0 nsel0 0 0
xdut vdd 0 en clk vcm out vddd conv rsti clkd bd talus_converter

* xup
vsupu vdd_up_src 0 pwl(0 0 5u {vdd})
rsupu vdd_up_src vdd_up 1
vsupdu vddd_up 0 0
rclku clk_src clk_up 1k
venu en_up_src 0 pwl(0 0 10u 0 10.005u {vdd})
renu en_up_src en_up 1k
vvcmu vcm_up_src 0 0.8
rvcmu vcm_up_src vcm_up 1k
vconvu conv_up 0 0
vrstiu rsti_up 0 0
xup vdd_up 0 en_up clk_up vcm_up out_up vddd_up conv_up rsti_up clkd_up bd_up talus_converter
xwclkdu clkd_up 0 cparasitic c=5f
xwbdu bd_up 0 cparasitic c=5f

* xdut starts enabled in the transfer phase, the filter at its settled output
.ic v(out)=0.855 v(xdut.vg)=0.8 v(xdut.xphase.s)=0 v(xdut.xphase.seen)={vdd}

* plates that float with their switches open get 10 TOhm to ground, which leaves the solution alone
.option rshunt=1e13
* xdut's integrators sit unbiased and open while convh is low, and the operating point failed in q2 until
* their nodes were given vcm
.ic v(xdut.xconv.v1)=0.8 v(xdut.xconv.vg1)=0.8 v(xdut.xconv.v2)=0.8 v(xdut.xconv.vg2)=0.8
* the converter's idle integrators and latches take more newton iterations than the default to an operating point
.option itl1=3000
* ngspice cuts trtol to 1 when a deck holds xspice devices, which took 43 s a clock cycle here; the channel's trtol is kept
.option xtrtol=10
* a coarser charge tolerance than the channel's, since only mean currents are read
.option chgtol=1e-15

.control
set num_threads=1
save i(vsup) i(vsupd) i(vsupu) v(vdd) v(out) v(conv) v(rsti) v(done) v(xdut.xconv.convh)
+ v(vdd_up) v(out_up) v(xup.xconv.convh) v(xup.xconv.rstih)
tran 100n 110u 0 100n

* channel mode with vddd present over three cycles, converting over five
meas tran idd_idle avg i(vsup) from=10u to=40u
meas tran idd_conv avg i(vsup) from=60u to=110u
meas tran iddd_idle avg i(vsupd) from=10u to=40u
meas tran iddd_conv avg i(vsupd) from=60u to=110u
let idd_channel_ua = -(idd_idle + iddd_idle)*1e6
let idd_converting_ua = -(idd_conv + iddd_conv)*1e6
let iddd_converting_ua = -iddd_conv*1e6

* channel mode from power-up with vddd missing, five whole clock cycles from 60 us
meas tran idd_up avg i(vsupu) from=60u to=110u
let idd_channel_vddd_off_ua = -idd_up*1e6
print idd_channel_vddd_off_ua idd_channel_ua idd_converting_ua iddd_converting_ua

* the row takes the largest case, and no figure at all if xdut never converted or xup's converter came on
meas tran conv_low min v(xdut.xconv.convh) from=60u to=110u
meas tran conv_before max v(xdut.xconv.convh) from=10u to=45u
meas tran convh_up max v(xup.xconv.convh) from=60u to=110u
meas tran rstih_up min v(xup.xconv.rstih) from=60u to=110u
let convh_vddd_off_max_v = convh_up
let rstih_vddd_off_min_v = rstih_up
print convh_vddd_off_max_v rstih_vddd_off_min_v
let idd_ua = idd_channel_vddd_off_ua
if idd_channel_ua > idd_ua
  let idd_ua = idd_channel_ua
end
if idd_converting_ua > idd_ua
  let idd_ua = idd_converting_ua
end
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let ok = 1
if conv_low < 0.5*vdd_end or conv_before > 0.1
  echo "error: convh was not low in channel mode and high while converting"
  let ok = 0
end
if convh_vddd_off_max_v > 0.1 or rstih_vddd_off_min_v < 0.5*vdd_end
  echo "error: convh was not held low and rstih high after power-up with vddd missing"
  let ok = 0
end
if ok > 0
  print idd_ua
end
.endc
.end
