# Band search judged a monitor count from before its own restart

In the first logic bench run (2026-12-23, RTL of commit 761ea40) the start-up at 15.125 ended in cal_fail on band 8.
Band search and gain trim took the frequency monitor's `done` strobe as the end of their window, but the monitor
runs its windows back to back, so the first strobe after a band or code change could close a window that had started
before the change. The search then compared a count of the previous band against N.f × 8 and walked the wrong way.

Fix (commit a6c5610): both modules take only a count whose window started after their own restart of the monitor.
The logic bench's start-up and band search cases (260 channels over four scaled band tables) lock on the right band
since.
