# Oscillator: signoff did not find the coil loaded through [spice] include

With `coil.sp` given only in `[spice] include`, `signoff sim` stopped with "the schematic of vco has no .subckt coil, which vco uses". It looks up each subcircuit of a cell in the cell's own schematic files, in other cells and in the kit, and not in the included files.

A configuration that simulates the oscillator gives it both files and leaves out the include:

    [[cell]]
    name = "vco"
    schematic = ["spice/vco.sp", "spice/coil.sp"]
