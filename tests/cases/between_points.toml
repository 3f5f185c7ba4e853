# Table entries between index points where a committed Liberty was found faster than ngspice by more than 5 % or
# 2 ps: the first eight in the Liberty of NLDM run reference-23ac21e1e68b-d66d8b563af8-9c778e69b588 and use-case run
# reference-23ac21e1e68b-d66d8b563af8-87a213fe2a10-use-cases, the last in that of NLDM run
# reference-23ac21e1e68b-d66d8b563af8-c1f62a6d3de7 and use-case run
# reference-23ac21e1e68b-d66d8b563af8-fc6432fbdf37-use-cases. Each names a committed Liberty file, the timing groups
# by their when ("" for the default group), the table, the index values (ns, pF) and the PVT point at which OpenSTA
# reads the file (set_pvt scales a use case's tables there) and ngspice runs the cell. A case that still misses
# carries the figure as miss, and the test lists it.

[[case]]
liberty = "clvtbench__tt_025C_1v80"
cell = "sky130_fd_sc_hd__inv_4"
pin = "A"
groups = [""]
kind = "cell_fall"
slew = 1.5
loads = [0.012318, 0.014505, 0.01888, 0.023255]
vdd = 1.80
temp = 25

[[case]]
liberty = "clvtbench__tt_n30C_1v80"
cell = "sky130_fd_sc_hd__inv_4"
pin = "A"
groups = [""]
kind = "cell_fall"
slew = 1.5
loads = [0.006925, 0.014505]
vdd = 1.80
temp = -30

[[case]]
liberty = "clvtbench__tt_100C_1v80"
cell = "sky130_fd_sc_hd__inv_4"
pin = "A"
groups = [""]
kind = "cell_fall"
slew = 1.5
loads = [0.01888]
vdd = 1.80
temp = 100

[[case]]
liberty = "clvtbench__tt_n30C_1v80"
cell = "sky130_fd_sc_hd__nor2_2"
pin = "B"
groups = [""]
kind = "cell_fall"
slew = 1.404
loads = [0.004048]
vdd = 1.80
temp = -30

[[case]]
liberty = "clvtbench__tt_025C_1v80"
cell = "sky130_fd_sc_hd__a21oi_1"
pin = "B1"
groups = ["", "!A1&!A2", "!A1&A2"]
kind = "cell_fall"
slew = 1.5
loads = [0.003087]
vdd = 1.80
temp = 25

[[case]]
liberty = "clvtbench__hot_low_supply"
cell = "sky130_fd_sc_hd__inv_4"
pin = "A"
groups = [""]
kind = "cell_fall"
slew = 0.1304
loads = [0.01888]
vdd = 1.515
temp = 101

[[case]]
liberty = "clvtbench__hot_low_supply"
cell = "sky130_fd_sc_hd__nor2_2"
pin = "B"
groups = [""]
kind = "rise_transition"
slew = 0.1304
loads = [0.0005]
vdd = 1.515
temp = 101

[[case]]
liberty = "clvtbench__cold_nominal"
cell = "sky130_fd_sc_hd__inv_4"
pin = "A"
groups = [""]
kind = "cell_fall"
slew = 0.0637
loads = [0.01888]
vdd = 1.815
temp = -12

[[case]]
liberty = "clvtbench__cold_nominal"
cell = "sky130_fd_sc_hd__nor2_2"
pin = "B"
groups = [""]
kind = "rise_transition"
slew = 0.108015
loads = [0.0005]
vdd = 1.81
temp = -6
