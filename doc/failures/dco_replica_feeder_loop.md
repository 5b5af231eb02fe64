# Replica bias with a feeder cascoded from its own output

The DAC's cascode gate vcas comes from a replica: a PMOS copy of 32 units feeds a regular-threshold diode MRC on top
of a 48-unit replica cell MRB, so that MRB's drain sits just below the knee of a cell. The copy's NMOS feeder drained near
0.9 V while the replica cell sat near 0.1 V, and at this length that difference moved the feed by several percent and
rx by 30 to 90 mV over the supply. A low-threshold cascode was put on the feeder with its gate on vcas, to hold the
feeder's drain near the cells'.

In scratch DC points of the DAC with the bias cell (2026-12-22) that version found its zero-current state at every
corner tried: with vcas low the feeder's cascode is off, the copy carries nothing and vcas stays low, so cs sat at 0 V
and the head diode carried no DAC current. It is the same loop that kept the earlier cascoded DAC from starting
(dco_dac_start_up.md). The feeder now has no cascode, and the ratio of the replica cell to its feed is 3 to 2,
far enough from one that the feeder's few percent cannot carry the replica cell into saturation. vcas then depends on
ibias alone and cs sits at 0.21 to 0.31 V over the corners and crossings, against 0.20 to 0.37 V with the diode bias it
replaced.
