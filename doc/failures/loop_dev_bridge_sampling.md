# Behavioural detector locked 25 ps late

The first behavioural stage of the development deck (`benches/loop_dev.py --stage behavioural`, tt) locked with fdiv 20 to 30 ps late at the detector inputs, while the model locks within ±5 ps. The XSPICE bridges in front of the detector's `d_dff` see the reference and fdiv only at accepted time points, which lay 26 ps apart through both edges because neither the B-source fdiv nor the kit buffer on the reference forced smaller steps. When both edges fell in the same step, the flop took the new fdiv level and read early. The deck now places the corners of an unloaded PWL source every 2 ps for 60 ps on either side of each expected reference edge, and the same run locks within 3.3 ps and follows the model within 7.5 ps.
