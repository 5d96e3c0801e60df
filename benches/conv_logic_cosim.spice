* conv_logic in Icarus, from build/rtl/conv_logic.vvp, which iverilog builds from rtl/conv_logic_cosim.sv and
* rtl/conv_logic.sv with conv_logic_cosim as its top. A missing file only prints 'Unable to open input file'
* and leaves every output at 0, so a deck must check done as well as result.

* logic inputs at vddd/2
aconv_logic_in [clkd rstn start nsel1 nsel0 bd]
+ [logic_clk logic_rstn logic_start logic_nsel1 logic_nsel0 logic_b] conv_logic_in
.model conv_logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n

* din and dout, most significant bit first
aconv_logic [logic_clk logic_rstn logic_start logic_nsel1 logic_nsel0 logic_b]
+ [logic_result15 logic_result14 logic_result13 logic_result12 logic_result11 logic_result10 logic_result9
+ logic_result8 logic_result7 logic_result6 logic_result5 logic_result4 logic_result3 logic_result2 logic_result1
+ logic_result0 logic_done logic_rsti logic_conv] conv_logic_model
.model conv_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conv_logic.vvp"] delay=1n

* outputs at vddd levels
aconv_logic_out [logic_result15 logic_result14 logic_result13 logic_result12 logic_result11 logic_result10
+ logic_result9 logic_result8 logic_result7 logic_result6 logic_result5 logic_result4 logic_result3 logic_result2
+ logic_result1 logic_result0 logic_done logic_rsti logic_conv]
+ [result15 result14 result13 result12 result11 result10 result9 result8 result7 result6 result5 result4
+ result3 result2 result1 result0 done rsti conv] conv_logic_out
.model conv_logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=1n t_fall=1n
