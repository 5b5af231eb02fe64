# Outputs unknown under reset

The Icarus testbench of `tests/test_rtl_model.py` first held `rst_n` low from time 0 by its declaration, and every output of `loop_logic` stayed unknown until the first clock. No falling edge of `rst_n` had occurred, so the asynchronous reset never ran. The testbench now drives `rst_n` high and then low. In the ngspice deck the `adc_bridge` output gives the reset its edge, which the demo checks by reading the band and DAC presets before the first clock.
