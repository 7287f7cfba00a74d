.subckt kolstep vdd vddio vss iref iout vtrim code6 code5 code4 code3 code2 code1 code0 wr_en
+ clk rst_n trim_start trim_load trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_done

xcore vdd vddio vss iref iout vtrim code6 code5 code4 code3 code2 code1 code0
+ trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 half wr_en cmp kolstep_core

* trim logic, co-simulated in Icarus from the compiled RTL
abridge_in [clk rst_n trim_start trim_load trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 cmp]
+ [clk_d rst_n_d start_d load_d in4_d in3_d in2_d in1_d in0_d cmp_d] kolstep_to_logic
.model kolstep_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}

asar [clk_d rst_n_d start_d load_d in4_d in3_d in2_d in1_d in0_d cmp_d]
+ [code4_d code3_d code2_d code1_d code0_d half_d done_d] kolstep_trim_sar
.model kolstep_trim_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kolstep_trim_sar.vvp"]

abridge_out [code4_d code3_d code2_d code1_d code0_d half_d done_d]
+ [code4_a code3_a code2_a code1_a code0_a half_a done_a] kolstep_from_logic
.model kolstep_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* output drive of the logic
xbuf4 code4_a vss vss vdd vdd trim_code4 sky130_fd_sc_hd__buf_2
xbuf3 code3_a vss vss vdd vdd trim_code3 sky130_fd_sc_hd__buf_2
xbuf2 code2_a vss vss vdd vdd trim_code2 sky130_fd_sc_hd__buf_2
xbuf1 code1_a vss vss vdd vdd trim_code1 sky130_fd_sc_hd__buf_2
xbuf0 code0_a vss vss vdd vdd trim_code0 sky130_fd_sc_hd__buf_2
xbufh half_a vss vss vdd vdd half sky130_fd_sc_hd__buf_2
xbufd done_a vss vss vdd vdd trim_done sky130_fd_sc_hd__buf_2

.ends kolstep
