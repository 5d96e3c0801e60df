channel error after two-point trim
.include benches/channel_fixture.spice

.control
set num_threads=1
save v(out) v(vcm) v(xdut.p1e)
foreach celsius 0 17.5 35 52.5 70
  let dvbe_uv = 1.018*179.21*($celsius + 273.15)
  alterparam pre_uv = $&dvbe_uv
  reset
  option temp=$celsius
  tran 100n 205u 0 100n
  wrdata channel_$celsius v(out) v(vcm) v(xdut.p1e)
end
.endc
.end
