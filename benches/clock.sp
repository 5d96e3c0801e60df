channel reading against clock frequency
.include benches/channel_fixture.spice

.control
set num_threads=1
save v(out) v(vcm) v(xdut.p1e) v(xdut.p2e) v(xdut.vbe1) v(xdut.vbe2)
let dvbe_uv = 1.018*179.21*($temp + 273.15)
alterparam pre_uv = $&dvbe_uv
* precharged at the expected output, the filter needs ten cycles at each clock before the extrapolation,
* plus the half period of low clock ahead of the first edge
foreach khz 90 100 110
  let period = 1e-3/$khz
  let stop = 10.5*period
  alterparam period = $&period
  reset
  tran 100n $&stop 0 100n
  wrdata clock_$khz v(out) v(vcm) v(xdut.p1e)
  wrdata core_$khz v(xdut.vbe1) v(xdut.vbe2) v(xdut.p1e) v(xdut.p2e)
end
.endc
.end
