# Oscillator: signoff did not find the coil loaded through [spice] include

## Symptom

With `coil.sp` given only in `[spice] include`, `signoff sim` stopped with "the schematic of vco has no .subckt coil, which vco uses".

## Cause

`signoff` looks up each subcircuit of a cell in the cell's own schematic files, in other cells and in the kit, and not in the included files.

## Fix

A configuration that simulates the oscillator gives it both files and leaves out the include, as `signoff/pll.toml`, `signoff/qdiv.toml` and `signoff/crossings.toml` do:

    [[cell]]
    name = "vco"
    schematic = ["spice/vco.sp", "spice/coil.sp"]
