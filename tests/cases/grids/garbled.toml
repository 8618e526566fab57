[[arc]]
corner = "tt_025C_1v80"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
index_1 = [0.01, 0.2
