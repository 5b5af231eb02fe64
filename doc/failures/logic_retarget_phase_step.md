# An in-band channel step never relocked to 14.5

On the RTL of commit d1bd77d the logic bench's step from 15.125 to 14.5 never brought lock back. At the retarget the
DAC moved to the new preset one reference cycle before the accumulator counted with the new N.f, so the count of that
cycle ran at the new frequency and the old modulus, a phase step of about 1.8 ns. The filter then shifted gear near
cycle 600 with about 400 ps left, and tracking swung by ±2.3 ns with a period of about 1300 cycles; 60 µs after the
write lock had not returned.

Fix (commit 79a179c): the sequencer hands the new N.f to the accumulator one cycle before the DAC moves. The bench
reads lock back 8.8 µs after the step and the phase error within 100 ps from 5.6 µs (doc/logic.md, Logic bench).
