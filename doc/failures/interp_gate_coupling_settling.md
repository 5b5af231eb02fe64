# Interpolator: AC-coupled pair gates settle too slowly

In the first shaping network the pair gates were AC-coupled through a MIM capacitor and biased by a
150k resistor. A 16 ns static run at tt (scratch deck of the analog path, codes 0 to 31) showed codes on
phases 4 to 7 22 ps earlier than codes on phases 0 to 3, because the 30 ns bias time constant had not
settled and the two halves of each differential phase pair sat at different levels. The gates are now
DC-coupled through a divider (R1 to the buffer, R2 to vdd), which sets the common mode near 0.7 vdd with
no time constant longer than the shaping itself.
