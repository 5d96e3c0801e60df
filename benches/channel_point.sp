channel output at one temperature
.include benches/channel_fixture.spice

.control
set num_threads=1
save v(out) v(vcm) v(xdut.p1e)
let dvbe_uv = 1.018*179.21*($temp + 273.15)
alterparam pre_uv = $&dvbe_uv
reset
tran 100n 205u 0 100n
wrdata channel_point v(out) v(vcm) v(xdut.p1e)
.endc
.end
