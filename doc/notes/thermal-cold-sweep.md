# Trip sweep at -40 C on the fast corner

The thermal bench first ran the margin deck unchanged for its calibration at -40 C on the fast
process at 1.98 V. The transient ran to its end and the slice searched its code, but the DC sweep
of the sense inverter's trip point that follows it did not converge: dynamic gmin stepping
failed at each point, true gmin stepping took over, and ngspice then aborted the sweep ("dc
simulation(s) aborted"), so the bench exited with an error (`signoff sim` thermal at ff_hot,
extracted column pair). The same sweep converges at 125 C and at the five corners.

Only the gaps need the trip point, and the calibrating run needs only the code. Fix: the
calibrating run leaves the sweep out, and the run at 125 C with the code held keeps it. The
model bench's own slice run leaves it out too, which also shortens it.

The sweep has since left the margin deck altogether. Both benches take the trip point from a DC
deck of the sense inverter alone, which converges at -40 C on the fast corner (948.1 mV), so the
thermal bench's runs no longer differ from the margin bench's in this respect.
