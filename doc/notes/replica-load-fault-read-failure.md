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
to refuse, and the slice shows it as a wrong read. The five-column fault stays in and is reported
as not caught. A second fault, tests/faults/replica_load_column.patch, leaves out one load column
alone. Its reads still work, and it fails replica_ratio at three corners (1.413 to 1.495 over the
five corners, against 1.556 to 1.632 without it) in the same run.
