# Column dummies had no state that a deck could set

The first clean-clone CI run with the extracted column pair failed three benches before they
simulated anything: standby, standby_high and energy all stopped at their `.ic` lines with
"IC on non-existent node" and then ".ic syntax error". Two causes met there.

- The energy deck still set row 0 of column 0 through xcol0, an instance that the column pair
  replaced.
- The standby decks set the dummy cells of column 0 through cd0_q and cd1_q. After extraction
  those nets had no names: the two dummies are wired alike, so LVS matched them without telling
  one from the other, and signoff carried over only the names it could place. The replica's cells
  had none either, but they are forced through their write ports and need no starting state. The
  dummies' write access is off, so with no starting state their latches are left to the operating
  point, which can rest at the metastable point and draw crowbar current in standby.

Fix: each dummy of column 0 has q tied to its vss contact on li, in the layout and the schematic
alike, so it holds 0 from power-up as the leakiest cells of the column do. The standby decks no
longer set the dummies, and the energy deck sets row 0 through the column pair's c0_q. DRC and
LVS of the column pair pass with the tie (`signoff run signoff/colpair.toml --only drc,lvs,pex`).
