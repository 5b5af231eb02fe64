# Gain of the mirrored LSB section set by drain voltages

Bits 0 to 4 reach cs through a PMOS copy of the unit current, a 32-unit diode and a 2-unit output, while bits 5 to 9
are unit cells at cs. Any ratio error in that chain is a gain error of the 31 LSB of the section, which shows at the
carry 31/32 and every carry above it. The first drawing read dnl_lsb of -2.24 LSB at tt and +13.4 LSB at ss, -40 C,
1.71 V in scratch runs of the dco bench (2026-12-22). Its NMOS switches into the diode, whose source sits near 0.75 V,
were nearly off at ss and cold, and the PMOS copies lost their headroom.

With low-threshold switches the error fell to -0.11 to +0.99 LSB over seven corners and crossings in scratch DC points
of the bench's 31 codes. What remained came from drain voltages, because the cells sit only 20 to 120 mV above their
knee and their current moves by about 1% for 20 mV there. The PMOS copies drained at vl while their diode sat one Vsg
below vdd, so the copies gained with the supply and the temperature. The feeder's drain and the diode's drain sat a
few tens of millivolts off cs, set by the density of their cascodes.

Each PMOS device now has a PMOS cascode whose gate pcg comes from a long diode, so every copy drains at about 0.2 V
under vdd. The feeder's cascode (8 um) and the diode's cascode (32 um) run near the density of the main cascode MCAS,
which puts their drains at cs. The widths were stepped in the same DC points (feeder 1.7, 3, 4, 6, 7, 8 and 10 um,
diode 8 to 48 um). 8 and 32 um centre the error, which reads -0.37 to +0.37 LSB over the seven corners and crossings,
largest at ss, -40 C, 1.71 V and at ff, 125 C, 1.89 V.
