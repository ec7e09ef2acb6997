# Schematic generators

A leaf schematic with a script in tools/cells is generated, and its title says so. The script describes the cell with tools/schgen.py: the ports in .subckt order, then the devices section by section, each with its name, nets, sizes and the short reason printed beside it. MOSFETs take "drain gate source body" and carry the kit's junction-area expressions, resistors take "top bottom body" (res_generic_po has no body), MIM capacitors take "top bottom", and kit standard cells take their nets by pin name, with pin ends read from the kit's .sym files. The estimated wire loads come last and are placed as CW1, CW2 and so on under one text. Every pin end gets a net label, so the sheet contains no wires.

A generated schematic is not edited by hand. Edit its script, run `make schematics` to rewrite xschem/<cell>.sch for every script, then `make build/xschem/<cell>.spice` and read the netlist. A script given a folder (`python3 tools/cells/sq_bias.py /tmp/out`) writes there instead, so that the netlist of a change can be compared with the one in the tree first.
