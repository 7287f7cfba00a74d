.subckt tb_code_buffers vdd_tb a6 a5 a4 a3 a2 a1 a0 y6 y5 y4 y3 y2 y1 y0
x6 a6 0 0 vdd_tb vdd_tb y6 sky130_fd_sc_hd__buf_2
x5 a5 0 0 vdd_tb vdd_tb y5 sky130_fd_sc_hd__buf_2
x4 a4 0 0 vdd_tb vdd_tb y4 sky130_fd_sc_hd__buf_2
x3 a3 0 0 vdd_tb vdd_tb y3 sky130_fd_sc_hd__buf_2
x2 a2 0 0 vdd_tb vdd_tb y2 sky130_fd_sc_hd__buf_2
x1 a1 0 0 vdd_tb vdd_tb y1 sky130_fd_sc_hd__buf_2
x0 a0 0 0 vdd_tb vdd_tb y0 sky130_fd_sc_hd__buf_2
.ends tb_code_buffers

.subckt tb_trim_buffers vdd_tb a4 a3 a2 a1 a0 ahalf y4 y3 y2 y1 y0 yhalf
x4 a4 0 0 vdd_tb vdd_tb y4 sky130_fd_sc_hd__buf_2
x3 a3 0 0 vdd_tb vdd_tb y3 sky130_fd_sc_hd__buf_2
x2 a2 0 0 vdd_tb vdd_tb y2 sky130_fd_sc_hd__buf_2
x1 a1 0 0 vdd_tb vdd_tb y1 sky130_fd_sc_hd__buf_2
x0 a0 0 0 vdd_tb vdd_tb y0 sky130_fd_sc_hd__buf_2
xh ahalf 0 0 vdd_tb vdd_tb yhalf sky130_fd_sc_hd__buf_2
.ends tb_trim_buffers

