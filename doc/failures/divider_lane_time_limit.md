# Divider stopped at its time limit after its lanes shared their start-up

With the lanes sharing their start-up and the channel 15 + 30/32 added, the divider runs two transients of 596 and
661 ns at each corner instead of shorter ones. In the clean-clone run of 67d92d9 (2026-12-23, load average 14 to 16
on the 8 cores) the bench took 3590 s at tt and 3428 s at slow, and at fast its first lane took 3459 s and signoff
stopped the bench at its limit of 62 minutes with the second lane unfinished, so the divider rows at fast had no
figure. The limit was set from the shorter lanes of an earlier run. It is now 86 minutes, the second lane at fast
scaled from the first by its length with a third more. A third lane would bring the wall time down to the longest
lane's share; no run has tried it.
