* compose_deck.sp : a deck for the composition test
.include $ROOT/levels/dapwatt.spice
V1 a 0 {vdd}
.end
