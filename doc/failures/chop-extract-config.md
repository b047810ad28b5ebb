# make extracted could not extract the choppers

Once chop_in and chop_out joined DRAWN in the Makefile, `make extracted` stopped with "chop_in is not in library.cells and has no [[cell]] entry", because the extraction named signoff/dapwatt.toml, which does not list the choppers yet. The choppers are now extracted through their own configuration, signoff/chop.toml, with the same empty `merged` entry, and the other leaves through dapwatt.toml as before.
