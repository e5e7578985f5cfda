# Shared by the layout scripts (layout/vco_*.tcl): painting, labelling and placing in microns.
# Each script runs in its own folder under build/layout/ (Magic, batch mode, the kit's magicrc);
# THULC8_LAYOUT_OUT names the GDS it writes. Coordinates are in um, on the 5 nm grid.

# A rectangle of one layer.
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A port: metal drawn and labelled in the top cell, in the schematic's port order (index).
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# The kit's KLayout PCells (layout/pcells.py), written to pcells.gds and read unchanged
# (gds readonly), for devices whose Magic generator leaves layers out: SPECS is a list of
# {name pcell k=v,k=v}.
proc kit_pcells {specs} {
    set arg [join [lmap s $specs {join $s :}] ";"]
    exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -r $::env(THULC8_LAYOUT_DIR)/pcells.py -rd out=pcells.gds -rd cells=$arg
    gds readonly true
    gds rescale false
    gds read pcells.gds
}

# An instance of CELL named NAME with the cell's own origin at (x, y) um, turned by ORIENT
# (Magic's: 0, 90, 180, 270, v, h, 90v, ...).
proc place {cell name x y {orient 0}} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    return $name
}

# Write the top cell's GDS and stop.
proc finish {top} {
    select top cell
    gds write $::env(THULC8_LAYOUT_OUT)
    quit -noprompt
}
