# inv_4 cell_fall (A rising) at 1.5 ns and 0.0005 pF around hot_low_supply (1.50 V, 95 C), in ns. The base
# value is the entry of clvtbench__tt_095C_1v50.lib from NLDM run reference-23ac21e1e68b-d66d8b563af8-623f3caffb7d,
# and the points are the rows of this entry in window study run
# reference-23ac21e1e68b-d66d8b563af8-7fa6dd9c4fa4-window-study (sky130_fd_sc_hd__inv_4.hot_low_supply.csv).
# The entry falls by about 5 ps every 10 mV and turns negative at 1.56 V and 71 C.
base = 0.0268706
points = [
    [1.44, 71, 0.05998088],
    [1.44, 79, 0.0578741],
    [1.44, 87, 0.05650122],
    [1.44, 95, 0.055816880000000006],
    [1.44, 103, 0.05577058],
    [1.44, 111, 0.056305],
    [1.44, 119, 0.057359799999999996],
    [1.46, 71, 0.04801724],
    [1.46, 79, 0.04650497],
    [1.46, 87, 0.0456931],
    [1.46, 95, 0.04553108],
    [1.46, 103, 0.04595846],
    [1.46, 111, 0.04691802],
    [1.46, 119, 0.04835037],
    [1.48, 71, 0.03680453],
    [1.48, 79, 0.03586047],
    [1.48, 87, 0.035577450000000004],
    [1.48, 95, 0.03589695],
    [1.48, 103, 0.03675733],
    [1.48, 111, 0.038098929999999996],
    [1.48, 119, 0.0398656],
    [1.5, 71, 0.02631605],
    [1.5, 79, 0.0259078],
    [1.5, 87, 0.026114870000000002],
    [1.5, 103, 0.02812138],
    [1.5, 111, 0.029803480000000004],
    [1.5, 119, 0.031865],
    [1.52, 71, 0.016519429999999998],
    [1.52, 79, 0.01660831],
    [1.52, 87, 0.01726097],
    [1.52, 95, 0.01841399],
    [1.52, 103, 0.02000823],
    [1.52, 111, 0.02198996],
    [1.52, 119, 0.0243105],
    [1.54, 71, 0.007375497],
    [1.54, 79, 0.007918660000000001],
    [1.54, 87, 0.008972828],
    [1.54, 95, 0.010477229999999999],
    [1.54, 103, 0.012377180000000002],
    [1.54, 111, 0.01462497],
    [1.54, 119, 0.017167579999999998],
    [1.56, 71, -0.001157604],
    [1.56, 79, -0.00020465769999999998],
    [1.56, 87, 0.0012098649999999999],
    [1.56, 95, 0.003021251],
    [1.56, 103, 0.005184091],
    [1.56, 111, 0.007653184],
    [1.56, 119, 0.010389009999999999],
]
