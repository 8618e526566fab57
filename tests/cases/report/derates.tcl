# Written for the report tests in the form of `hidrift age views`; the factors are made up.

# sky130_fd_sc_hd__lpflow_inputisolatch_1
set_timing_derate -cell_delay -late 1.060122 [get_lib_cells {hidrift_lpflow_tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputisolatch_1}]
set_timing_derate -cell_delay -early 0.995209 [get_lib_cells {hidrift_lpflow_tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputisolatch_1}]
set_timing_derate -cell_check -late 1.061872 [get_lib_cells {hidrift_lpflow_tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputisolatch_1}]
set_timing_derate -cell_check -early 1.392040 [get_lib_cells {hidrift_lpflow_tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputisolatch_1}]
# optimistic: sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B->D hold_falling fall_constraint: early optimistic by up to 167.12 ps at 0.01, 1.5

# sky130_fd_sc_hd__lpflow_isobufsrc_4
set_timing_derate -cell_delay -late 1.099191 [get_lib_cells {hidrift_lpflow_tt_025C_1v80/sky130_fd_sc_hd__lpflow_isobufsrc_4}]
set_timing_derate -cell_delay -early 0.740530 [get_lib_cells {hidrift_lpflow_tt_025C_1v80/sky130_fd_sc_hd__lpflow_isobufsrc_4}]
# optimistic: sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP->X combinational when A cell_fall: early optimistic by up to 6.80 ps at 1.5, 0.0005
