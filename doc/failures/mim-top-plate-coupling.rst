MiM top plates counted twice by the extraction
==============================================

The first drawing of the timing capacitors kept the generator's default top plate contact, which covers the whole unit in m4. Magic's sky130 extraction counts m4 over a MiM as m4 to m3 overlap on top of the MiM device itself, so it added 15.8 fF from sink_a to sink_b (6% of C_fast) and 148 fF from slow_a to slow_b. The full-scale frequency at ss_hot fell from 82.5 MHz on the schematic to 78.2 MHz with the extracted core, under the 80 MHz of core_fullscale. The MiM's own top plate lies between m4 and the bottom plate at m4's potential, so the coupling is an artefact of the extraction rules rather than of the silicon. Each unit's top plate contact is now 0.5 um wide, which leaves 7.5 fF and 63 fF and brings ss_hot to 80.3 MHz (bench fullscale, extracted core).
