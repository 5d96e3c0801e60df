supply current of the channel with the converter in place, in channel mode and converting
.include circuits/talus_converter.spice
.include circuits/converter.spice
.include circuits/output_load.spice
.include benches/conv_logic_cosim.spice

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
* vddd missing until 40 us, then up within 1 us
vsupd vddd_src 0 pwl(0 0 40u 0 41u {vddd})
rsupd vddd_src vddd 1
* the clock, each corner one number (scripts/clock_pwl.py)
.param period=10u
.include benches/clock_pwl.spice
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src en 1k
vvcm vcm_src 0 0.8
rvcm vcm_src vcm 1k

* logic inputs: reset released at 42 us, a conversion at n = 32 started at the clk fall of 90 us
vrstn rstn 0 pwl(0 0 42u 0 42.002u {vddd})
vstart start 0 pwl(0 0 85u 0 85.002u {vddd} 95u {vddd} 95.002u 0)
vnsel1 nsel1 0 0
vnsel0 nsel0 0 0

xdut vdd 0 en clk vcm out vddd conv rsti clkd bd talus_converter

* start enabled in the transfer phase, the filter at its settled output
.ic v(out)=0.855 v(xdut.vg)=0.8 v(xdut.xphase.s)=0 v(xdut.xphase.seen)={vdd}

* plates that float with their switches open get 10 TOhm to ground, which leaves the solution alone
.option rshunt=1e13
* the converter's integrators sit unbiased and open while convh is low, and the operating point failed in q2 until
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
save i(vsup) i(vsupd) v(vdd) v(out) v(conv) v(rsti) v(done) v(xdut.xconv.convh)
* three settled cycles in each case: channel mode without vddd, channel mode with it, and converting
tran 100n 130u 0 100n
meas tran idd_off avg i(vsup) from=10u to=40u
meas tran idd_idle avg i(vsup) from=50u to=80u
meas tran idd_conv avg i(vsup) from=100u to=130u
meas tran iddd_idle avg i(vsupd) from=50u to=80u
meas tran iddd_conv avg i(vsupd) from=100u to=130u
let idd_channel_vddd_off_ua = -idd_off*1e6
let idd_channel_ua = -(idd_idle + iddd_idle)*1e6
let idd_converting_ua = -(idd_conv + iddd_conv)*1e6
let iddd_converting_ua = -iddd_conv*1e6
print idd_channel_vddd_off_ua idd_channel_ua idd_converting_ua iddd_converting_ua

* the row takes the largest case, and no figure at all if the converting case never converted
meas tran conv_low min v(xdut.xconv.convh) from=100u to=130u
meas tran conv_before max v(xdut.xconv.convh) from=10u to=85u
let idd_ua = idd_channel_vddd_off_ua
if idd_channel_ua > idd_ua
  let idd_ua = idd_channel_ua
end
if idd_converting_ua > idd_ua
  let idd_ua = idd_converting_ua
end
if conv_low > 0.5*v(vdd)[length(v(vdd)) - 1] and conv_before < 0.1
  print idd_ua
else
  echo "error: convh was not low in channel mode and high while converting"
end
.endc
.end
