[[arc]]
corner = "tt_025C_1v80"
cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"
related_pin = "A"
pin = "Y"
index_1 = [0.01, 0.2, 0.1]
index_2 = [0.0005, 0.01]
