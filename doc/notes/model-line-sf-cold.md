# Model code against the slice's at sf_cold, a tie in the race itself

At sf_cold and -40 C the search's trial at code 6 is decided by less than a picosecond. With the
firing track drawn, but the controller still at three cycles a step, the model gave code 4 and
the slice 5, and the row model_code failed by one code (`signoff sim` model at sf_cold, extracted
column pair). The replica's onset there is 15 to 19 ps later than in the landing before the
firing track (t_WL 175.0 and 257.2 ps at codes 0 and 15, against 159.9 and 238.6 ps), which moved
the crossing of SE and TRIP from code 6.19 to 5.99.

A race of the timing path at codes 5, 6 and 7 in a fire cycle at -40 C (fire.sp on the run's
header and netlists) showed the model's share of it:

| code | SE, race (ps) | SE, model (ps) | TRIP, race (ps) | TRIP, model (ps) | SE less TRIP, race (ps) | SE less TRIP, model (ps) |
|---|---|---|---|---|---|---|
| 5 | 985.5 | 978.3 | 952.3 | 949.5 | 33.2 | 28.9 |
| 6 | 959.7 | 951.8 | 955.1 | 952.1 | 4.6 | -0.2 |
| 7 | 935.3 | 928.4 | 957.3 | 954.4 | -22.1 | -26.0 |

The model's line through codes 0 and 15 is 7.9 ps early at code 6 there, within the model's own
error of 11.4 ps, so the bench flags the decision as a tie.

With the one-cycle search the slice itself no longer decides code 6 one way. The colpair
configuration's slice and the model bench's slice run the same margin deck at sf_cold, and their
TRIP at code 6 lies 867.0 and 867.4 ps after TWL with SE within 0.1 ps of each other, yet the
first took code 6 as late (code 5) and the second as early (code 4). The model gives 4 and agrees
with the slice of its own bench (model_code 0 at sf_cold in the clean-clone CI run), while the
macro bench searched 4 as well.

Tried: the line alone's departure from its equation at each code, measured on line.sp at the
corner's temperature, was added to the model's line as a share. It removed the 7.9 ps and put the
model at code 5, one above its own bench's slice, so the correction was taken back. The model's
code at sf_cold rests on a trial that the transistors decide by less than their own run-to-run
spread, and any change of a picosecond can move either side.
