Shifter reference fails to converge at ss
=========================================

The first bias reference of vfc_shifter used nfet_01v8 devices of W = 0.42 um and L = 20 um as triode resistors. At ss_cold and ss_hot the operating point failed with a singular matrix, because the ss models break down at that geometry. The devices were widened to W = 1 um at the same length, five in series, which converges at every corner (bench bias, schematic).
