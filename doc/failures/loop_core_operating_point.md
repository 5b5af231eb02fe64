# Operating point of the whole core

The open-loop core deck at tt (`benches/loop.py`, coarse code run) never finished its operating point. Source stepping failed, and the transient operating point that ngspice falls back to was still running after five minutes. The rings and latches of the DCO, interpolator and counter have no single stable DC state. Every core deck now skips the operating point (`uic`) and ramps the supply from zero over 2 ns, so the circuits start as they would at power-up.
