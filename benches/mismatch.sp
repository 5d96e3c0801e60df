core and filter core offsets over temperature, one mismatch sample
.include circuits/output_load.spice
.include circuits/next_stage.spice

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
ven en_src 0 {vdd}
ren en_src en 1k
vvcm vcm_src 0 0.8
rvcm vcm_src vcm 1k

* hold phase, switches held through the driver impedance
vhi hi 0 {vdd}
rp1 hi p1 1k
rp1e hi p1e 1k
rp2 p2 0 1k
rp2e p2e 0 1k
rrst rst 0 1k

xcore vdd 0 en vbe1 vbe2 ibias pb pc ptat_core
xfc vdd 0 en vbe1 vbe2 vcm ibias p1 p1e p2 p2e rst out out vg filter_core
xload out vdd output_load
xnext out vcm p1 p2 0 next_stage

* unity feedback for the operating point only, open at any frequency of interest
lfb out vg 1e9

.control
set num_threads=1
* a temperature sweep starts each point from the last, so no sample jumps to another operating point of the self-biased core
dc temp 0 70 17.5
let dvbe_uv = (v(vbe1) - v(vbe2))*1e6
let offset_uv = (v(out) - v(vcm))*1e6
let k = 0
while k < length(dvbe_uv)
  let celsius = 17.5*k
  let dvbe_k = dvbe_uv[k]
  let offset_k = offset_uv[k]
  echo "$&celsius $&dvbe_k $&offset_k" >> mismatch.dat
  let k = k + 1
end
.endc
.end
