# M_A saturation margin lost to the input common-mode tolerance

With xcm at 1.60 V and ycm at 2.25 V the gap between the inputs is 0.65 V, and the top segment of M_A in the worst cell sat 22 mV into triode at tt (28 mV at the fast corner), because the follower M_AS at W/L 12 ran at gm/ID near 12.6 with a VGS of 0.95 V. M_AS was widened to W/L 72 (144 um by 2 um), which moves it into weak inversion, lowers its VGS to 0.87 V and lifts the worst margin above the 25 mV row at every corner (49, 52 and 45 mV at tt, slow and fast in the CI run of commit 4451b2b). Note that the grid deviation at that common-mode pair rises from 0.74 to 0.81% FS at tt, because the old figure was flattered by M_A leaving saturation at the grid corners.
