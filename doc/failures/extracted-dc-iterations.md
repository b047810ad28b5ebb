# mult_dc runs twice as long with the drawn leaves extracted

With every leaf of mult_dc drawn and simulated from its merged extraction, one nominal run of the five-sweep deck at tt took 24.5 s against 13.6 s on the schematics (ngspice alone, 8 cores shared). Swapping one extracted leaf at a time back to its schematic showed the OTA as the main cause: with it alone extracted the run needed 3,910 Newton iterations against 2,264. The sense divider of the OTA is drawn as 20 series rppd segments a side, and the same split written into the schematic gave 4,061 iterations, so the segments cost the iterations, not the wiring capacitance or the floating resistor bodies (removing the 1e15 Ohm body resistors and their capacitors left 3,910). The bias string, cut into 28 segments, adds a smaller share. The layout is kept as drawn, since a 1940 um rppd needs the segments. The run time is held instead by the lean deck for the extracted offset, by moving the device margins into the nominal bench mult_sat, and by merging parallel fingers, which makes every transient bench faster than before the leaves were drawn (run-time record, section 4).
