# make extracted could not extract the choppers

Once chop_in and chop_out joined DRAWN in the Makefile, `make extracted` stopped with "chop_in is not in library.cells and has no [[cell]] entry", because the extraction named signoff/dapwatt.toml, which does not list the choppers yet. dapwatt.toml now lists the choppers among its leaves, since the top level and mult_dc hold them, and every drawn leaf is extracted through it again.
