set_timing_derate -cell_delay -early -clock 0.9700
set_timing_derate -cell_delay -early -data 0.9500
set_timing_derate -net_delay -early 0.9500
set_timing_derate -cell_delay -late -clock 1.0500
set_timing_derate -cell_delay -data -rise -late 1.0800
set_timing_derate -cell_delay -data -fall -late 1.0500
set_timing_derate -cell_check -late 1.0200
set_timing_derate -net_delay -late 1.0300
set_timing_derate -cell_delay -early 0.9800 [get_cells {r}]
set_timing_derate -cell_delay -early 0.9900 [get_lib_cells {sky130_fd_sc_hd__ss_100C_1v60/sky130_fd_sc_hd__buf_4}]
