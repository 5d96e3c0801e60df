channel settling from enable with the filter in reset
.include circuits/talus_channel.spice
.include circuits/output_load.spice

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclk clk_src clk 1k
ven en_src 0 pulse(0 {vdd} 12u 5n 5n 2 4)
ren en_src en 1k
vvcm vcm_src 0 0.8
rvcm vcm_src vcm 1k

xdut vdd 0 en clk vcm out talus_channel
xnext out 0 cap_cmim w=36.4u l=36.4u

.control
set num_threads=1
save v(out) v(vcm) v(xdut.p1) v(en)
tran 20n 1.212m
wrdata settle.dat v(out) v(vcm) v(xdut.p1) v(en)
.endc
.end
