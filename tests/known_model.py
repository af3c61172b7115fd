from fosgami.model_fit import Ladder, Unit

# unit laws near the kit's tt fit, at the model testbench's three temperatures
UNITS = {
    27.0: Unit(1.0e-6, 0.560, 1.0, 2.5, -0.40, 0.003, 0.047),
    -40.0: Unit(0.68e-6, 0.610, 1.0, 2.5, -0.45, 0.001, 0.070),
    105.0: Unit(1.40e-6, 0.493, 1.0, 2.5, -0.03, 0.005, 0.041),
}
DRAIN = {-40.0: 0.282, 27.0: 0.307, 105.0: 0.347}
LADDER = Ladder(6353.0, 0.02177, 1.0, 170e-6, 0.4e-6, 13.9, 6.0e-3, 1.0e-5)
