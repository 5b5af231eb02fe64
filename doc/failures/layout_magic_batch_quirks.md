# Magic batch quirks met drawing the interpolator

Two faults of the first top-level runs of layout/interp.tcl came from Magic's Tcl interface, not from the layout.

`port make` did nothing and returned an empty error when it was called as `::port`. The top script's own label
proc had been named `interp::port`, which hid Magic's command inside the namespace, and the fully qualified call
then failed silently, although `namespace origin port` names the same command. Fix: the proc is `interp::terminal`,
and Magic's command is called as plain `port`.

The output stage and the bias cell were drawn at a device's size when every part was drawn in one session with a
selection and a GDS write between parts. Their device procs took the generated cell's name from `what -list`, which
then named another cell. Fix: they take it from `instance list celldef` after selecting the new instance, and the top
script draws every part before it places any. `make layout` also empties build/layout first, because Magic reads a
stale part's .mag from its working folder in place of drawing it afresh.
