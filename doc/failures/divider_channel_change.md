# Count after a channel change

With the channels run one after another, the first count of a channel carries the tail of the previous channel's last
sub-step. In a run of the bench at tt with an earlier channel order (15.125, 12 + 1/64, 15.5 and 12.0 in one
transient, 2026-12-20, working tree after 32b5e77), the count of 15.5 that followed a 31-code move of 12 + 1/64 in a
count of 13 was 14.2 ps short, against +3.8 and −5.4 ps on the judged counts of 15.5. The 31-code move takes eight
sub-steps and ends in the last period of its count, and a sub-step settles over a little more than one period.

Each channel therefore starts with a lead-in count that is not judged, so that every judged count follows a count of
its own channel as it does in the loop. A lead-in is left out only where the previous count has no move and is as long
as the loop's own count before the channel's first count (15 + 63/64 after 16.0, 12 + 1/64 after 12.0).
