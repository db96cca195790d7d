# Implants of the column pair's tap rows

nsd.5a asks nsdm to enclose the diffusion and tap that it dopes by 0.125 um. The C diffusion of a
bit cell (pull-down and write access of qb) starts 0.105 um over the cell's lower edge, right over
the tap row's right ptap. When that ptap's psdm ran over the whole height of the tap row, the C
diffusion had only 0.105 um of nsdm below it: four markers, in column 0 and the replica over the
bottom and the middle tap row (scripts/implant_rules.py on the drawing of commit 7a9b9b7; the
same four places as a KLayout report of that rule on the same commit gave). Neither
Magic's rules nor the kit's KLayout deck on this machine holds an implant enclosure rule, so
signoff's DRC passed it.

Fix: the right ptap's psdm stops 0.125 um over the tap (psd.5a) and nsdm fills the 0.175 um strip
above it (scripts/draw_colpair.py, bittap). The first cut put that strip into every tap row, and
in the top row, with no cell above, it stood alone at the array's edge, under nsdm.2's width of
0.38 um: signoff's DRC refused it at two places. The top tap row is now the same cell mirrored,
so the strip lies against the dummy row's nsdm. The wells, taps and wires did not move, and the
extraction is the same byte for byte, so no simulated figure changes.

Check: scripts/implant_rules.py runs nsd.5a and psd.5a in `make test`; the planted fault
tests/faults/tap_implant.patch draws the ptap's psdm over the whole row again and must give the
four nsd.5a markers.
