# Hold buffers that fail the kit's DRC

The first routed controller met every timing and routing check of the stock flow, but Magic's
full DRC of its GDS, run once by hand, reported 22 licon.8a errors, two in each of the 11
clkdlybuf4s15_1 cells that port and hold repair had inserted. The detailed router's DRC does not
look inside standard cells, so the flow's own report was clean. That cell is on the kit's list
of cells that fail its layout rules (drc_exclude.cells of sky130_fd_sc_hd).

Fix: flow/levwake_ctrl/config.mk passes that list to the flow as cells not to use, and stops if
the file is missing. Magic then reported no error on the routed controller. Magic's DRC is not
part of scripts/ctrl_flow.sh or of the violations it counts.
