# Model code one below the slice's at sf_cold

With the firing track drawn and the held read's firing cells on again, the model's code equals
the slice's at nine of the ten points, but at sf_cold and its own temperature of -40 C the model
gives 4 and the slice 5 (`signoff sim` model at sf_cold, extracted column pair). The replica's
onset there is 15 to 19 ps later than in the landing before the firing track (t_WL 175.0 and
257.2 ps at codes 0 and 15, against 159.9 and 238.6 ps), and the crossing of SE and TRIP moved
from code 6.19 to 5.99. The decision at code 6 is then closer than the model's error.

A race of the timing path at codes 5, 6 and 7 in a fire cycle at -40 C (fire.sp on the run's
header and netlists) shows where the error lies:

| code | SE, race (ps) | SE, model (ps) | TRIP, race (ps) | TRIP, model (ps) | SE less TRIP, race (ps) | SE less TRIP, model (ps) |
|---|---|---|---|---|---|---|
| 5 | 985.5 | 978.3 | 952.3 | 949.5 | 33.2 | 28.9 |
| 6 | 959.7 | 951.8 | 955.1 | 952.1 | 4.6 | -0.2 |
| 7 | 935.3 | 928.4 | 957.3 | 954.4 | -22.1 | -26.0 |

The race finds SE late at code 6, as the slice does. The model's TRIP is 2.9 to 3.1 ps early,
and its line 6.9 to 7.9 ps early, so the line's equation through codes 0 and 15 carries most of
the error (its largest error against the line alone over the 16 codes is 0.83% there). The bench
flags the decision as a tie, with SE less TRIP of -0.24 ps against a model error of 11.4 ps.

Open: the row model_code fails at sf_cold by one code. The line alone departs from its own
equation through codes 0 and 15 by 7.5 ps at code 6 at sf_cold. Added to the model's line at each
code, that departure would give code 5 at sf_cold and leave the codes at the other four corners as
they are (worked from the printed line delays and margins of these runs, not simulated). The line
deck runs at the corner's temperature alone, so the other end of the junction range and the
thermal bench would need a line deck of their own. The race above took 1.5 CPU minutes for its
three codes.
