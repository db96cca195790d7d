# Calibrated code ran into the top of its range

Once the arbiter judged SE after a copy of the column's sense-enable gate, as the column flops
see it, SE reached the arbiter two gate delays later than before. With the delay line's ramp
loaded by six columns, every code at ff_hot and sf_cold then came after TRIP, so the search
ended at code 15 and stopped at 14 after the guard step (tables/delay_line.csv as it stood, and
one plain margin run at ff_hot, schematic). The calibration no longer had a step left to follow
a hotter macro.

Fix: the ramp now carries four columns' load instead of six. The calibrated code is 5 to 10 over
the five corners in tables/delay_line.csv and 4 to 8 in `signoff sim` runs of the macro bench
(both schematic), and one code step stays within 5% of
the delay from code 2 up at every corner.
