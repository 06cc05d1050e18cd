# ---------------------------------------------------------------------------
# wells.tcl               test layout of two wells for the extraction
# ---------------------------------------------------------------------------

# Run from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc wells.tcl
# The wells are drawn as plain rectangles so that their junction capacitance
# can be worked by hand.

cellname create wells
load wells
units microns
snap internal

# ---------------------------------------------------------------------------
# Rectifier-like PMOS in a 10 x 20 um well
# ---------------------------------------------------------------------------

box 2 2 2 2
magic::gencell sg13g2::sg13_lv_pmos xm1 w 8 l 0.2 nf 1 guard 1
select clear
box 0 0 10 20
paint nwell

# ---------------------------------------------------------------------------
# Tie-only well, 4 x 5 um
# ---------------------------------------------------------------------------

box 14 0 18 5
paint nwell
box 15.85 2.35 16.15 2.65
paint nsc
box grow c 0.07
paint nsd
box 15.8 2.3 16.2 2.7
paint m1

# ---------------------------------------------------------------------------
# MIM capacitor and substrate tie
# ---------------------------------------------------------------------------

box 22 0 22 0
magic::gencell sg13g2::cap_cmim xc1 w 10 l 10
select clear
box 27 5 28 6
paint m6
label top c m6
port make
box 0 -4 2 -3.7
sg13g2::subconn_draw
label vss c m1
port make

save wells
gds write wells.gds
quit -noprompt
