* RPPD SEGMENT LENGTH
* Length of each of the b + 1 segments of an rppd of resistance r and width w,
* for the benches' own loads. The fits are 509.5 ohm/um with about 250 ohm of
* heads and bends at 0.5 um, and 260 ohm per 1.006 um with 70 ohm of heads at
* 1 um, which reads about 0.6% low against the kit's model. The drawn leaves
* take their lengths from model/rppd_segments.py instead. Any other width
* gives a negative length, which the kit's model refuses.
.func rppd_length(r, w, b) = { w == 0.5u ? (r - 250) / 509.5 * 1u / (b + 1)
+ : w == 1u ? (r - 70) * 1.006u / 260 / (b + 1) : -1u }
