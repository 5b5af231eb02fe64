# Lock flag dropped on a locked loop by the slip rule

The lock detector took a 64-cycle block with more than 48 decisions of one sign as a slip, which dropped lock and set
the sticky loss bit. In tracking the proportional step is small, so the phase wanders slowly round zero, and where the
detector's noise is smaller than that wander the decisions come in long runs of one sign. A block of more than 48 of
64 then means a phase that stayed a few ps on one side, not a slip. The logic bench did not show it, because its detector
added 8 ps rms to every decision, which kept every block balanced near zero phase error, and its plant had no DCO
noise.

## Case

Hold cases of the logic bench (`benches/logic_cases.py`): start-ups at 12.0, 15.125 and 16.0 at tt, slow and fast
with no detector noise and the DCO's phase walking 3.2 ps rms a reference cycle, then 2048 cycles after lock (project
row lock_hold_quiet). With the cases run first (`LOGIC_ONLY`, 2026-12-25), 6 of the 9 dropped lock and set the loss
bit 950 to 2038 cycles after lock, at 12.0 and 15.125 at tt and 12.0 and 16.0 at slow and fast, while the phase error
stayed within 27.7 to 37.2 ps. In the whole run, with the cases last, 12.0 at tt and at slow dropped lock 950 and 1334
cycles after it rose (`.venv/bin/python benches/logic.py` with `LOGIC_RTL` on a copy of the RTL with the slip rule,
2026-12-25).

## Cause

The signs of the decisions carry no magnitude, so no count of them tells a phase that stays a few ps late from a
phase that runs away.

## Fix

The slip rule is gone. From the count that asserts lock the detector adds up every 64-cycle monitor count less
N.f × 8 (doc/logic.md, Lock detector). The counts since lock add up to the difference of two samples of the monitor's
counter, so while the phase holds the sum stays within one count, and loss is set beyond 1.5 counts, a drift of at
least 4 DCO periods. The blocks of signs now only assert lock. With the same cases, all nine held lock with no loss
(`signoff sim signoff/pll.toml logic`, 2026-12-25), and the 0.5% slip case sets loss 188 cycles into the slip (178
with the slip rule, within the 1088 that the case allows). The drift adds 15 flops and 1883 µm² to the detector.
