# mult_dc ran twice as long with the drawn leaves extracted

With every leaf of mult_dc drawn and simulated from its extraction with fingers merged, one nominal run of the five-sweep deck at tt took 24.5 s against 13.6 s on the schematics (ngspice alone, with other runs on the machine). Swapping one extracted leaf at a time back to its schematic showed the OTA as the main cause: with it alone extracted the run needed 3,910 Newton iterations against 2,264. Its sense divider is drawn as 20 series rppd segments a side, and the same split written into the schematic gave 4,061 iterations, so the segments cost the iterations, not the wiring capacitance or the floating resistor bodies (removing the 1e15 Ohm body resistors and their capacitors left 3,910). The bias string, cut into 28 segments, adds a smaller share.

The layout keeps its segments, since a 1940 um rppd needs them. layout/merge_fingers.py now joins series segments whose inner nodes touch nothing but the two segments and capacitors into one rppd of the summed length and shares each inner node's capacitors between the two ends. The four-sweep deck then takes 10.3 s at tt against 17.1 s with the segments apart (ngspice alone on the files of `signoff sim signoff/dapwatt.toml mult_dc --corner tt --samples 0`). The joined resistor leaves out the contact heads of its inner joints, 35 Ohm um / w each in the kit's model, or about 0.27 um of body a joint (1.1% of a 25 um unit), because signoff holds the joined length to the schematic's within 1%; the string taps then read as on the schematic (vcmi 2.0000 V against 1.9998 V with the segments apart, vcmo 1.5000 against 1.4997 V at tt).
