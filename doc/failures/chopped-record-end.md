# Chopped bench: the transient ended on its own last read

The first chopped transient stopped at 318.4 us, the time of its last read, 0.9 clock after edge 317. In floating point that read came out at 318.40000000000004 us, just past the record, and the window read refused the record after 22 CPU minutes of simulation ("the record does not hold both ramps of a window edge"). The modulator bench had always stopped 0.1 us after its last read, which is why it never met this.

Fix: both chopped decks end 0.1 us after their last read (298.5 us and 574.5 us), as the modulator's deck does. The figures of the failed run were read once by hand with the end moved by 1 ns, only to check the bench before it ran again.
