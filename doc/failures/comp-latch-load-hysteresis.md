# Comparator: state-dependent load on the StrongARM outputs

The first comparator drove a NAND set-reset latch straight from the StrongARM outputs sb and rb. The gate capacitance each output saw depended on the state the latch held, so the StrongARM favoured the previous decision and gave the wrong answer at -5 mV after a +1 V decision (tt). Two equal inverters now buffer sb and rb ahead of a NOR latch, so both outputs see the same load in every state, and the comparator resolves +-1 mV at tt with no memory of a +-1 V case.
