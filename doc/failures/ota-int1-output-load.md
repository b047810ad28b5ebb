# ota: virtual-ground capacitance loads the int1 output

The int1 OTA output sees C1 in series with everything on the virtual ground, so the icmfb coupling capacitors and the multiplier drains raised the output load and pulled the second-stage pole in. The differential margin fell to 58 degrees at the fast corner. The second stage now runs at 40 uA a side instead of 30 uA, which restores 71 degrees at the fast corner within the int2 budget.
