# Zero gap of the thermal prediction

The thermal bench compares the model's gaps at 125 C, with the code calibrated at -40 C, against
the slice's at ff_hot. The first model discharged the selected column's bitline at the constant
effective current that sets its crossing time, so by SE the bitline had reached 0 V and the
predicted zero gap was the whole trip point: 1150.8 mV against the slice's 874.3 mV (thermal
bench, `signoff sim` at ff_hot, extracted column pair).

Below the trip point the read stack leaves saturation and its current falls with the bitline, so
the line slows down. Fix: the bitline follows the cell's DC read current I(V), t - t_WL = C_RBL
times the integral of dV / I(V) from V to VDD. In the CI run the model then predicts 968.0 mV
against the slice's 874.3 mV, at its own cold code of 6 where the slice searched 4 (thermal bench,
ff process, 1.98 V). The remaining 94 mV is mostly the wordline: the model's block run reads row 0,
whose RWL rises ahead of TWL, while the slice reads row 6, whose RWL rises latest. The pass or
fail of the margin agrees in both versions.
