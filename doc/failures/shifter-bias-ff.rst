Shifter bias over 2 uA at ff_cold
=================================

A reference of four triode nfets gave 2.4 uA of shifter bias at ff_cold, over the 2 uA that vin may sink. A fifth device and a source mirrored at 0.9 of the reference bring it to 1.85 uA. The reference follows the supply, so the bias falls to 0.73 uA at ss_cold and 0.55 uA at ss_hot, which still holds the overdrive targets (bench bias, schematic).
