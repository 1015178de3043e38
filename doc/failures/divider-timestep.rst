Divider mis-toggles at a coarse time step
=========================================

On the slow range the benches first ran with a 500 ps maximum step. The divide-by-two then missed or added toggles now and then, so single fout periods came out at 0.75, 1.5 or 2 times the settled one and the slow-range linearity read 4 to 30%. The clock node of the toggle flop switches in about 50 ps, and at that step the integration resolved the master and slave race wrongly. The core was clean throughout. At 200 ps and below the periods agree within 0.2%, so the slow-range transients now run at a 100 ps maximum step (a debug deck of the 90% slow-range point at tt, run at 500, 200 and 100 ps, schematic).
