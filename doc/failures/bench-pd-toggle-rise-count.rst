pd_toggle testbench skipped the last bias_ok rise
=================================================

What failed
-----------

The first pd_toggle testbench printed rises = 4 at tt but measured the output
error at only three of the four bias_ok rises. The rise after the 5 us pulse
was never checked, and the row still passed.

Cause
-----

The rise count was taken as the mean of a 0/1 edge vector times its length.
Rounding left it a hair under 4, echo printed it as 4, and the loop's test
"edge <= rises" dropped the fourth edge.

Fix
---

The count is rounded to the nearest whole number before it is used, and the
run log now holds one error measurement for each output at each of the four
rises (24 in all).
