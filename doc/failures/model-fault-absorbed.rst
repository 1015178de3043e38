Mirror fault absorbed by the square-law refit
=============================================

With the PMOS mirror's diode and output as pfet_01v8 at L = 1 um (planted circuit fault 2), the pair runs short of drain headroom and its current bends below the square law at the top of the span (at tt the top grid point carries 5% less than without the fault). The model bench fitted the law through the pair current at every grid point, from 4% below the span to 6% above it, so the fit followed the bend by lowering beta and the threshold, and the model error at tt was only 2.03% of full scale on the fast range (1.19% with the earlier model of delay tables), under the 3% that model_fast allows. At ss_cold the same fault gave 6.62%. The law is now fitted on the grid points from vin_min to 70% of the span, where the pair keeps its headroom at every corner, and holds over the rest. With the fault the model error at tt is 3.23% on the fast range and 3.19% on the slow range, and 12.61% on the fast range at ss_cold, while the design without it stays at or under 2.13% on both ranges at the five corners.

The figures come from the model bench on the extracted core, at tt and ss_cold in a copy of the project with tests/faults/mirror_diode_length.patch applied, and at the five corners without it.
