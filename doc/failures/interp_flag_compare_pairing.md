# Interpolator: move flag compare paired with the wrong borrow

In the first form of the registered move flag, the OAI22 that finds (C - T) mod 32 in 4 to 7 paired the
no-borrow branch with the compare against T[4:2] + 2 and the borrow branch with T[4:2] + 1, the other way
round. A one-sub-step move (15.875 after 15 + 63/64) then kept the flag set and went once more round the
whole period, so two counts came out one DCO period short (-1322.7 and -1332.8 ps in
`signoff sim signoff/pll.toml divider --corner tt --out /work/runs/interp/a1_tt`, 2026-12-21, working tree
after d58e4c0, lane 1). The bench stopped there because the next code change fell after its strobe.

The no-borrow branch (C[1:0] >= T[1:0]) now tests C[4:2] against T[4:2] + 1 and the borrow branch
against T[4:2] + 2. A switch-level evaluation of the netlisted engine against the rule (400 random codes,
targets, flag and strobe states) now finds no difference, where it found 22 on the first form.
