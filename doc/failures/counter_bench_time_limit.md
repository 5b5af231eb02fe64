# Counter bench stopped at its time limit under CI load

In the clean-clone run of `bash .ci/run` on commit aa5946c (2026-12-21) the counter bench was stopped at its 5-minute
limit at tt, slow and fast, after five or six of its seven sweep steps, while the divider lanes, the dco bench at
the supply and temperature crossings and the loop bench kept eleven or more simulations on the eight cores. The same
deck had taken 160 to 190 s a corner in development runs beside three to six other simulations, and 201.6 to 223.6 s
in the clean-clone run of commit c8844be, before the dco bench ran at the crossings. The fault check then reported
that counter_speed failed without its fault, because the bench gave no figure.

The sweep now starts at the row's 1000 MHz and steps by 500 MHz to 2000 MHz, with one step of 250 MHz below the first
failure, so a passing corner runs three clock steps after the characterisation in place of seven. It read 2000 MHz at
tt, slow and fast in 250.2, 196.2 and 223.7 s (`signoff sim signoff/pll.toml counter --corner CORNER`, 2026-12-21,
beside a clean-clone CI run, about fifteen other simulations on the eight cores). The bench's limit is now 6 minutes,
the longest of those runs with a third more.
