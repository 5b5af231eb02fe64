# DCO bench slot too short at the slow corner

The slow corner run of benches/dco.sp failed in its post script with only three rising edges in one band slot, because the slots had been sized from too high a guess of the slow-corner frequency. The slots are now sized from a lower guess for about six periods, and the script measures only the last 75% of each slot. A slot that still holds fewer than three whole periods makes the post script exit with an error, so a run can never pass on a partial slot.
