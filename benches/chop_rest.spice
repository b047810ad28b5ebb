* =============================================================================
* chop_rest.spice : chopper gates at rest in phase A, for the DC decks
* =============================================================================

* ga to avss and gb to avdd, where chop_drive holds them with chop low. The
* zero-volt sources are ties.
Vga_rest ga 0    0
Vgb_rest gb avdd 0
