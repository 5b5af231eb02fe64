# Same codes, different period error

The same count, with the same codes and the same preceding count, does not give the same error from one period of the
code pattern to the next. Across periods 2 and 3 of a long run (2026-12-20, working tree after 32b5e77) it differed by
up to 1.2 ps on 15.875 at slow and up to 4.6 ps on 15.125 at tt. Lane 1 of the bench run on with a second period of
15.875 repeated the signoff run's first period to the last digit, and then read up to 2.8 ps differently at tt and up
to 6.3 ps at fast (target 17: −3.54 and +2.74 ps). The count at target 29 was the worst of its period both times
(−6.05 and −8.85 ps at tt, −11.92 and −10.02 ps at fast), so that count is set by its codes, not by its place after
the channel's first, unjudged count. The DCO period varies by only 0.1 ps rms at slow and 0.3 ps rms at fast, and fitting a cubic through four
points at each edge in place of a straight line moved the errors by less than 1 ps. At fast the interpolator outputs
and the counter edges cross in one or two time points of 26 ps and ring from point to point under the trapezoidal
rule. The interpolator bench found the settled edges at this step 1.5 ps rms (3.3 ps at worst) from a run at 6.6 ps
(failure note "Interpolator INL bench: settled edges scattered at 50 steps a period").

A single judged count therefore carries a few ps of numerical scatter at the bench's step, and the figures are worst
cases over it. In the interpolator bench a 13 ps step brought the scatter to 0.26 ps rms for 47% more time. The
divider bench is already over its budget at fast, so it keeps 26 ps and the scatter stays open.
