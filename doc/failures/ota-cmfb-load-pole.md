# ota: first-stage load gates slow the CMFB loop

With the first-stage loads at 32/4 um, the gate capacitance on pcm put a pole near the CMFB crossing, and the CMFB margin of the OTA was 56 degrees at the fast corner. The loads and the CMFB diodes were shortened to L = 2 um at a quarter of the gate area, which moved the margin to 75 degrees or more at every corner.
