# make extracted could not take Magic's netlists

The first `make extracted` ran `signoff extract signoff/dapwatt.toml` after the configuration had gained `extracted = "build/merged/{cell}.spice"` for every drawn leaf. signoff then looked for the merged netlists, which that same step was to write from Magic's output, and stopped with "there is no file build/merged/mult_core.spice" for all eight leaves. The path now comes from the entry `merged` of the configuration's [vars], and `make extracted` sets it empty (`signoff extract -D merged= ...`), so the extraction writes Magic's netlists to build/extracted, which layout/merge_fingers.py turns into build/merged.
