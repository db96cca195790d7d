# Replica trim after the wordline crossings were drawn

The column pair carries RWL and WWL as continuous metal3 tracks over column 0, the replica column
and every load and trim column, so each read bitline has the 32 crossings that an array gives it.
TWL runs on metal4 over the replica's vdd rail, and the replica's write-bitline track beside rblr
is a vss shield. Extracted (`signoff run signoff/colpair.toml --only lvs,pex`, sums of Magic's
capacitors), the read bitlines moved as follows.

| net | before the tracks (fF) | one trim column (fF) | three trim columns (fF) |
|---|---|---|---|
| rbl | 10.6 | 13.2 | 13.2 |
| rblr | 49.4 | 69.8 | 86.1 |
| rblr to twl | 4.00 | 0.77 | 0.77 |

The 0.77 fF left between rblr and TWL is the four firing cells' own wordline crossings, which a
real column has for its selected row.

With one trim column the replica missed its row at fs_hot. replica_ratio was 1.404 there and
1.450 at tt (`signoff sim signoff/colpair.toml slice`, no mismatch), against 1.52 and 1.57 before. The
crossings are a larger share of column 0's load than of the replica's, which is mostly device
junctions and sense-gate copies, so they slowed the column more than TRIP. TWL's kick on rblr,
which had delayed TRIP, is gone as well. Two trim columns gave 1.490 at tt, too little for
fs_hot.

Fix: three trim columns. The slice then gives the ratios below, with search_in_range met at every
corner (same bench, extracted, no mismatch).

| corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| replica_ratio | 1.560 | 1.632 | 1.556 | 1.590 | 1.556 |

Over the margin bench's 30 mismatch samples at ff_hot (`signoff sim signoff/levwake.toml margin
--corner ff_hot --samples 30`) the least ratio is 1.457 and its mean 1.572, over the 29 samples
whose search raised READY.

The calibrated code falls to 0 at every corner with this trim, which is the subject of
delay-line-range-after-crossings.md.
