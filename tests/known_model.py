from fosgami.model_fit import Ladder, Unit

# unit laws near the kit's tt fit, at the model testbench's three temperatures
UNITS = {
    27.0: Unit(1.32e-6, 0.587, 1.115, 3.0, -0.47, 0.0018, 0.059),
    -40.0: Unit(0.845e-6, 0.630, 1.055, 3.0, -0.74, 0.0030, 0.056),
    105.0: Unit(1.815e-6, 0.5225, 1.209, 3.0, -0.25, 0.0008, 0.058),
}
DRAIN = {-40.0: 0.282, 27.0: 0.307, 105.0: 0.347}
# bypass switch and lp-high difference near the tt ladder run
LADDER = Ladder(6353.0, 0.02177, 1.0, 170e-6, 0.4e-6, 13.9, 6.0e-3, 1.0e-5, 13.8, 5.9e-3, 1.0e-5, -27.6, -0.093, -1.4e-4)
