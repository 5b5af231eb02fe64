# Loop logic and model

The loop logic that acts while the PLL runs consists of two modules. `pll_loop_filter` turns each early/late decision of the detector into a DAC code, and `pll_frac_accum` turns N.f into the interpolator target and the counter modulus of every count. Both are synthesisable SystemVerilog in `rtl/`. In the transistor loop they run as RTL in Icarus under ngspice's `d_cosim`, wrapped by `benches/loop_logic.sv`. The phase-domain model in `model/` repeats their arithmetic bit for bit at the reference rate.

## Loop filter

The filter is clocked by the rising edge of `ref_d`, which samples `early`. Every decision steps the integral by ±KI and adds a proportional step of ±KP on top. `early` = 1 lowers the code. The integral and the proportional step are fixed-point numbers with 12 fraction bits below the DAC LSB, so KP = 1280 is 0.3125 LSB. The sum passes through a first-order delta-sigma (error feedback of the 12 fraction bits) to the 10-bit DAC, at the reference rate.

The new code is registered on the same `ref_d` edge that samples the decision. A decision taken by the detector at reference edge k therefore moves the DAC about 5 ns later (4 ns of `ref_d` delay, a flop and the kit buffers) and is first seen by the detector at edge k+1. This is one cycle of loop latency, and the model includes it.

| Quantity | Format | Range |
|---|---|---|
| Integral | unsigned, 10 integer and 12 fraction bits | clamped to 0 .. 1024 − 2⁻¹² LSB |
| Proportional step | signed, 12 fraction bits | ±KP in the active gear |
| Delta-sigma residue | 12 fraction bits | 0 .. 1 − 2⁻¹² LSB |
| DAC code | 10 bits, integer part of integral + step + residue | clamped to 0 .. 1023 |

Until the first `ref_d` edge after reset the DAC shows `dac_preset` and the integral starts from it, so the preset can come from a port without an asynchronous load. The band code passes `band_preset` through.

### Gears

`gear` = 0 selects acquisition and `gear` = 1 tracking. Acquisition multiplies KP by 4 and KI by 16 with shifts. The first ratios tried, 2.5 and 6.25, gave only 2.5 MHz in acquisition, against the 4 MHz that the loop is planned for, and a bench twice as long. In `loop_logic` the gear shifts after `GEAR_CYCLE` rising edges of `ref_d` have been counted since reset, so edge number `GEAR_CYCLE` (counted from 0) is the first one in tracking.

| Gear | KP | KI | Loop gain g at σ = 8 ps | Model bandwidth | Model peaking |
|---|---|---|---|---|---|
| Tracking | 1280 (0.3125 LSB) | 20 (KP/64) | 0.100 | 0.95 MHz | 1.05 dB |
| Acquisition | 5120 | 320 | 0.399 | 4.04 MHz | 1.15 dB |

The loop gain is g = 0.8·δ/σ, with δ the proportional step of the feedback edge in one cycle (20 ns × K_DCO × KP). The bandwidths and peaking come from `scripts/loop_plan.py --preset-offset -2 --phase-ps 100` (K_DCO = 160 ppm/LSB at 756.25 MHz, σ = 8 ps, 5 ns from edge to DAC). σ = 8 ps is a placeholder until the DCO jitter has been measured, and gain trim will rescale KP and KI from the measured K_DCO.

### Ports of pll_loop_filter

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref_d` | in | 1 | clock, the reference delayed by the detector |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `early` | in | 1 | detector decision, 1 when fdiv was high at the reference edge |
| `gear` | in | 1 | 0 acquisition, 1 tracking |
| `kp`, `ki` | in | 16 | tracking gains, 12 fraction bits below the DAC LSB |
| `dac_preset` | in | 10 | starting DAC code |
| `band_preset` | in | 4 | band code |
| `dac` | out | 10 | DAC code |
| `band` | out | 4 | band code |

Parameter `FRAC` (default 12) sets the number of fraction bits.

## Fractional accumulator

`pll_frac_accum` is clocked by the rising edge of `fdiv`, which starts every count. On that edge it adds `nf_frac` to the 16-bit accumulator and registers the outputs for the count that starts there. `target` is the new top five bits. `delta` is the change of the top five bits, carry included (0 to 32), and `plus1` is set whenever `delta` is not 0. The counter then counts 12 + n + plus1 interpolator edges while the interpolator moves (32 − delta) mod 32 codes back, so the count lasts 12 + n + delta/32 DCO periods. Over many counts this averages to N.f = `nf_int` + `nf_frac`/65536.

| Port | Direction | Width | Function |
|---|---|---|---|
| `fdiv` | in | 1 | clock, start of every count |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `nf_int` | in | 5 | integer part of N.f, 12 to 16 |
| `nf_frac` | in | 16 | fraction of N.f |
| `acc` | out | 16 | accumulator |
| `target` | out | 5 | interpolator target, top five bits of `acc` |
| `delta` | out | 7, signed | change of the top five bits in this count |
| `plus1` | out | 1 | count one more edge |
| `n` | out | 3 | `nf_int` − 12 |

Parameter `ACC_START` sets the accumulator after reset, and `target` resets to its top five bits. `n`, `delta` and `plus1` reset to 0. `delta` is signed so that a dither or self-test step can later move the code the other way. At present only 0 to 32 occurs.

## Cosimulation

`benches/loop_logic.sv` wraps both modules for `d_cosim`. It has one input vector and one output vector, because the cosimulation maps bits by position, most significant bit first.

| Vector | Bits, most significant first |
|---|---|
| `pins_in[3:0]` | `ref_d early fdiv rst_n` |
| `pins_out[23:0]` | `dac9 .. dac0 band3 .. band0 target4 .. target0 n2 n1 n0 plus1 gear` |

| Parameter | Default | Function |
|---|---|---|
| `BAND` | 8 | band preset |
| `DAC_PRESET` | 512 | DAC preset |
| `NF_INT`, `NF_FRAC` | 15, 0x2000 | N.f (756.25 MHz) |
| `ACC_START` | 0 | accumulator after reset |
| `KP`, `KI` | 1280, 20 | tracking gains |
| `GEAR_CYCLE` | 184 | `ref_d` edges in acquisition |

You set the parameters at compile time, for example:

    iverilog -g2012 -s loop_logic -Ploop_logic.DAC_PRESET=514 -Ploop_logic.BAND=6 \
      -o build/cosim/loop_logic.vvp benches/loop_logic.sv rtl/pll_loop_filter.sv rtl/pll_frac_accum.sv

In the deck, the analog signals enter through an `adc_bridge` and leave through a `dac_bridge` into kit buffers. The `d_cosim` output delay and the bridge edges default to 1 ns, so set them explicitly:

    aref [ref_d_a early_a fdiv_a rst_n_a] [ref_d early fdiv rst_n] to_logic
    .model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
    alogic [ref_d early fdiv rst_n]
    + [dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 band3 band2 band1 band0
    +  target4 target3 target2 target1 target0 n2 n1 n0 plus1 gear] loop_logic
    .model loop_logic d_cosim simulation="ivlng" sim_args=["build/cosim/loop_logic.vvp"] delay=300p
    aout [dac0 ...] [dac0_a ...] to_volts
    .model to_volts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=80p t_fall=80p

The `sim_args` path is relative to the directory in which ngspice runs. `rst_n` must start low, so that the registers see their reset. `make cosim-demo` runs `benches/cosim_demo.sp` at tt (pulse sources through the bridges into the logic, eight outputs into `sky130_fd_sc_hd__buf_2` loaded by `sky130_fd_sc_hd__inv_2`). It prints the delay from a `ref_d` edge to the buffered DAC bit (0.49 ns), from an `fdiv` edge to the buffered target (0.47 ns) and the gear shift, and fails unless all of them are right.

The cosimulation costs little. With a 9-stage kit inverter ring added to the demo to set the time step, 1 µs took 151 s of analysis with the cosimulation and 158 s with the logic replaced by pulse sources (tt, 10 ps step limit).

## Phase-domain model

`model/loop.py` steps once per reference edge. At edge k it takes the phase error x = t(fdiv) − t(ref), adds an optional Gaussian detector noise σ (seeded) and offset, and decides `early` = x < 0, wrapped to ±10 ns as the 50% fdiv does. `LoopFilter` then computes the DAC code exactly as the RTL does. The new code reaches the DCO `dac_lag` (5 ns) after the reference edge, and `extra_delay` adds whole cycles of latency for studies. Each count of 12 + n + delta/32 DCO periods, from `model/accumulator.py`, is integrated across the DAC change, with a linear DCO of K_DCO ppm/LSB around the locked code.

Bandwidth and peaking come from a small sinusoidal modulation of the reference edges (a quarter of σ near the bandwidth), one tone at a time over 16,384 cycles. The linearised discrete-time loop in `closed_form` serves as a check. The model agrees with it within 3% in bandwidth and 0.15 dB in peaking at loop latencies of 1, 2 and 3 cycles, once σ includes the loop's own wander (`tests/test_model.py`).

## Loop bench plan

`scripts/loop_plan.py` runs the model through the sequence of the transistor bench: reset, DAC preset 2 LSB off the locked code, ±100 ps of phase error at the first edge, acquisition, gear shift and tracking. It takes the worst case over four fractional positions of the locked code, because the bench only knows the code to the nearest LSB. The settling cycle is the last cycle of the first 16-cycle window whose worst |x| is within 100 ps, with every later window within it too. The gear shift is placed 8 cycles after the earliest shift that keeps the best settling, because a shift before the integral has converged leaves the slow tracking gear to pull it in. The run length adds the 16-cycle window and a margin of a fifth of the settling time, and ends at least 16 cycles after the gear shift, so that the window lies wholly in tracking.

The transistor bench starts with the DAC 2 LSB below the locked code (the DCO slow) and fdiv 100 ps late, so that a loop that does nothing drifts further off.

| Case (K_DCO 160 ppm/LSB, 756.25 MHz, preset −2 LSB, fdiv 100 ps late) | Gear shift | Settling cycle | Run |
|---|---|---|---|
| σ = 0 (transistor bench) | 64 | 42 | 80 cycles, 1.60 µs |
| σ = 8 ps | 64 | 42 | |

The bench reruns the plan with the DCO gain and locked code that it measures at its corner:

    .venv/bin/python scripts/loop_plan.py --preset-offset -2 --phase-ps 100 --kdco-ppm 152 --lock-code 498.3

Add `--trace FILE` to write the noiseless run at `--lock-code` and `--phase-ps` cycle by cycle (phase error, decision, DAC code and gear) for comparison with the transistor run.

## Closed-loop transistor bench

`benches/loop.py` is the command bench `loop`. It runs the whole loop with every analog block on transistors, the core
of `spice/pll_core.spice` with its kit buffers at the logic boundary, and the loop filter and accumulator as RTL in
d_cosim on Icarus. The reference enters through a kit buffer from a PWL source with 80 ps edges, and the output clock
drives its rated 100 fF.

1. Two decks of DCOs alone (each with its bias cell and a kit inverter on every phase) find the band. Four bands are
   measured at code 512 and the period is fitted over the band code, then the chosen band is measured at codes 256 and
   768. If the channel falls outside codes 64 to 959 the bench moves one band and measures again.
2. The open-loop core is run at two codes 32 apart around that estimate, with the counter running and the phases
   carrying their real loads. The locked code and K_DCO come from a straight line through the two points, and a second
   pair is run if the first had to extrapolate.
3. `scripts/loop_plan.py` runs the model of the exact sequence and gives the gear-shift cycle, the settling cycle and
   the run length.
4. A start run of the closed loop, with the reference held low, times the first fdiv edges and the reference path. The
   main run then places the first reference edge so that fdiv is 100 ps late at the detector, with the DAC preset 2 LSB
   below the locked code.
5. The main run goes on until the model's run length. The bench prints `lock_error_ps`, the worst of |t(fdiv) −
   t(ref)| at the detector inputs over the last 16 reference cycles, and `power_mw`, the supply power of the core over
   the same window. It fails if that window starts before the model's settling cycle.

Every deck holds the counter in reset for 100 ns while the bias cell and the DCO start. The decks use trap integration
with a 26 ps step limit (50 steps a period at 756 MHz) and KLU, and skip the operating point, because the rings and
latches of the core have none that ngspice finds. The DCO measurement and the loop use the same step limit, because the
integration error moves the DCO frequency by about 0.1%.

The closed-loop decks keep trtol at 7 with `set xtrtol=7`. ngspice otherwise lowers it to 1 as soon as XSPICE
devices are in the deck, which doubled the time points of the start run and rejected a quarter of them (13,749 points,
3,468 rejected, for 170 ns in the clean-clone run of commit 39a6e57). The DCO and core runs that set the preset have no
XSPICE device and run at 7, so the loop keeps the integration that its DCO was measured with.

### Results at tt

| Run (tt, 2026-12-20) | Locked code, preset | Phase error at cycle 0 | lock_error_ps | power_mw | Main run | Whole bench |
|---|---|---|---|---|---|---|
| `signoff sim signoff/pll.toml loop --corner tt`, commit 2d7cf22 with trtol 7 and 80 cycles | 593.81, 592 | 60 ps | 477.6, missed | 6.10 | 2847 s | 3521 s |
| the same command, commit abb0894 | 610.46, 608 | 99 ps | 41.0 | 6.09 | 3141 s | 3988 s |

The first run did not settle because the DAC was not monotonic (doc/failures/loop_first_transistor_run.md). In the
second run the phase error at the detector, in ps, went from 99 to −75 by cycle 17, crossed zero at cycle 34 and
stayed within ±45 ps from then on. The gear shift at cycle 64 gave one step of −41 ps, and the last 16 cycles lay
between −41 and −6 ps. The model of the same sequence settles at cycle 47.

The main run of 80 cycles (1.62 µs) took 71,392 time points (1,686 of them rejected) and 359,941 iterations, about
8.7 ms an iteration, with a CI run sharing the machine for its last 50 minutes. The DCO decks took 20 to 70 s, the two
core decks about 225 s each and the start run 305 s. A corner therefore takes about an hour, twice the 30-minute
line, and the bench is allowed 110 minutes in `signoff/pll.toml`.

The whole deck runs only at tt. At slow and fast the bench measures the DCO and runs the model, then fails with its
reason: a corner's whole deck is longer than the 30-minute line, and the specification's two-run form (a behavioural
settling run and ten cycles on transistors) is not built yet.

## Tests

`tests/test_model.py` holds known answers for the accumulator, the filter and the recursion, and the comparison with the linear loop. `tests/test_rtl_model.py` runs `loop_logic` in Icarus on the early/late sequences in `tests/cases/loop_*.txt` and compares every `ref_d` and `fdiv` cycle with the model, including the reset state. It also synthesises both modules with Yosys. `make model-test` runs both files, and `make rtl-check` runs the synthesis alone.
