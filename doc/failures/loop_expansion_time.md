# Netlist expansion time

A deck with sixteen DCOs, each with its bias cell and kit-gate loads, spent 155 s before its transient started. ngspice expands every kit transistor as a subcircuit, and the expansion time grows with the square of the device count (2000 transistors took 81 s, 500 took 6 s, in a deck of plain nfet_01v8 instances at tt). The loop bench therefore samples four bands and fits the rest, and finds the locked code in one core that steps its DAC code, not in several cores side by side.
