# int2: R2 and Rz with the OTA input capacitance

With R2 = 250 kOhm and Rz = 150 kOhm, the parallel resistance of about 94 kOhm and some 0.3 pF on each virtual ground made a pole near 5.6 MHz in the feedback factor, and the differential margin was 51 to 55 degrees. The resistors were halved (125 kOhm, 75 kOhm) and C2 doubled to 20 pF, which keeps both time constants and gives 71 degrees or more at every corner.
