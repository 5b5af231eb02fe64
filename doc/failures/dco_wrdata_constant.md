# DCO bench current vector named i

A run of the one-DCO deck finished its transient and then stopped in `wrdata` with "Option 'singlescale' not possible". The deck had stored the supply current as `let i = vsense#branch`, and `i` is the imaginary unit of ngspice's control language, a vector of length one, so `wrdata` met vectors of different lengths. The current is now the vector `idd`.
