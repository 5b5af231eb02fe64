# First reference edge 40 ps later than planned

In the first behavioural stage of the development deck (tt), which placed the reference as the loop bench does, fdiv was 61 ps late at the detector at cycle 0 instead of 100 ps. The loop bench times the reference path from the mid-swing crossing of the PWL source to the buffered reference, but then starts the ramp of the first edge at the time where that crossing should be, so the reference arrives half an edge (40 ps of the 80 ps ramp) late. The development deck subtracts the measured half edge, and its cycle 0 then starts within 0.5 ps of 100 ps in every stage. The transistor loop bench started 60 ps late in the same way (its first run on 2026-12-20 shows 60 ps at cycle 0), and now times the reference path from the start of the calibration ramp.
