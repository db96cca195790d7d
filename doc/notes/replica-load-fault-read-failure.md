# Replica-load fault ends in a failed read

The planted fault tests/faults/replica_load.patch leaves all five of the replica's load columns
out of the drawing and the schematic together. Before the wordline crossings were drawn it failed
replica_ratio at every corner. With the crossings drawn, the replica without its load trips so
early that the search runs to the top of the delay line, and at tt, ss_cold and fs_hot SE then
comes before column 0's bitline reaches the trip point. The selected-zero read returns a one, the
slice's figure script stops on the missing access time, and signoff counts the run as a crash,
which is no catch. At ff_hot and sf_cold the runs complete with replica_ratio at 0.853 and 0.981
and search_in_range at 0 (`signoff run signoff/colpair.toml`, fault replica_load).

The design is not at fault here: a replica that fast is exactly what the replica_ratio row exists
to refuse, and the slice shows it as a wrong read. Fix: the figure script counts a read whose Q
still holds the wrong level at the end of its cycle as reads_wrong, judged by an own row of the
colpair configuration (slice_reads_wrong, at most 0), and goes on to print replica_ratio. With
that, the five-column fault fails replica_ratio at every corner (0.843 to 0.958), and signoff run
signoff/colpair.toml catches all four faults, on the tree with six loads on the delay line's ramp.
A second fault, tests/faults/replica_load_column.patch, leaves out one load column alone. Its
reads still work, and in the same run it fails replica_ratio at two corners (1.426 to 1.515 over
the five corners, against 1.554 to 1.625 without it).
