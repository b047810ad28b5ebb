# Model fault: a halved DAC copy raised the SNDR

The first planted fault for the model row sndr halved the DAC current (the DAC's copy of the master current, one finger of two). The bench `model` fitted I_DAC at half its value, and the model's SNDR at tt rose from 53.7 dB to 55.3 dB instead of falling. The model's integrators have no clipping: with full scale now beyond the DAC's range the loop should overload, but the model's states grow without bound while the comparator keeps its sign right, and the larger ratio of input to DAC current lifts the signal in the band more than the noise. The fault did not fail the row, so it caught nothing.

Fix: the fault was changed to a slip whose effect the model carries through its equations: the zero resistors of the second integrator drawn with l = 29.1 um instead of 291 um, a decimal point moved, which puts the loop zero at 0.15 clock instead of 1.5 and makes the loop unstable. A run of the Python loop with the zero at 0.15 clock gave an SNDR of -3 dB against 82.8 dB at 1.5. The model still does not clip its integrators; that is a limitation of the model, stated in the text of its loop simulation, and not a limit of the specification.
