# chop_drive: overlap under half a nanosecond

With the 60 um switches on its gates, the first cut of the drive gave an overlap of 0.58 ns at tt and 0.44 ns at fast in chop_edge (schematic), counted while both gates are under 1.0 V. Its NOR pull-ups, two 8 um PMOS in series, raised the gate of the opening pair almost as fast as the closing gate fell, so a little skew in the top-level wiring could have left the core's drains floating. The pull-ups are now 2 um wide. The closing gate still falls through the 2 um NMOS at the old speed, and the opening gate rises more slowly. The overlap is now 1.3 to 2.0 ns on the extracted choppers, and the gates move within 6 ns of chop.

The NOR drive was then replaced by the feed-forward drive of the note on the chopper drive's operating point. Its overlap, with the same count, is 1.19 to 1.40 ns at tt, slow and fast in chop_edge, the drive a schematic and the choppers extracted.
