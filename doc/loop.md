# Loop logic and model

The loop logic that acts while the PLL runs consists of two modules. `pll_loop_filter` turns each early/late decision of the detector into a DAC code, and `pll_frac_accum` turns N.f into the interpolator target and the counter modulus of every count. Both are synthesisable SystemVerilog in `rtl/`. In the transistor loop they run as RTL in Icarus under ngspice's `d_cosim`, wrapped by `benches/loop_logic.sv`. The phase-domain model in `model/` repeats their arithmetic bit for bit at the reference rate.

## Loop filter

The filter is clocked by the rising edge of `ref_d`, which samples `early`. Every decision steps the integral by ±KI and adds a proportional step of ±KP on top. `early` = 1 lowers the code. The integral and the proportional step are fixed-point numbers with 12 fraction bits below the DAC LSB, so KP = 1024 is 0.25 LSB. The sum passes through a first-order delta-sigma (error feedback of the 12 fraction bits) to the 10-bit DAC, at the reference rate.

The new code is registered on the same `ref_d` edge that samples the decision. A decision taken by the detector at reference edge k therefore moves the DAC about 5 ns later (4 ns of `ref_d` delay, a flop and the kit buffers) and is first seen by the detector at edge k+1. This is one cycle of loop latency, and the model includes it.

| Quantity | Format | Range |
|---|---|---|
| Integral | unsigned, 10 integer and 12 fraction bits | clamped to 0 .. 1024 − 2⁻¹² LSB |
| Proportional step | signed, 12 fraction bits | ±KP in the active gear |
| Delta-sigma residue | 12 fraction bits | 0 .. 1 − 2⁻¹² LSB |
| DAC code | 10 bits, integer part of integral + step + residue | clamped to 0 .. 1023 |
| Window mean | unsigned, 10 integer and 12 fraction bits | same as the integral |
| Window slope | signed, 21 bits, 12 fraction bits | ±16 KI |
| Decision history and depth | 16 bits and 5 bits | the last 16 acquisition decisions, 0 to 16 of them valid |
| Window balance | signed, 6 bits | sum of the decisions' signs, −16 to +16 |
| Balanced windows | 16 bits | whether each of the last 16 windows was balanced |
| Acquisition cycles | 10 bits | saturates at 1023 |
| Crossed | 1 bit | set by the first decision unlike the one before it |
| Run and last decision | 10 bits and 1 bit | equal decisions in a row, saturating at 1023, and their sign |
| Middle | unsigned, 10 integer and 12 fraction bits | the integral after decision ⌈n/2⌉ of the present run of n |

Until the first `ref_d` edge after reset the DAC shows `dac_preset` and the integral starts from it, so the preset can come from a port without an asynchronous load. The band code passes `band_preset` through.

### Gears

The filter starts in acquisition after reset and shifts to tracking once, on its own decisions. Acquisition multiplies KP by 4 and KI by 16 with shifts. The first ratios tried, 2.5 and 6.25, gave only 2.5 MHz in acquisition, against the 4 MHz that the loop is planned for, and a bench twice as long.

The filter sums the signs of the decisions in its 16-cycle window (late +1, early −1). A window is balanced when it holds 16 decisions and its sum lies within ±`shift_bound`. The filter shifts on the edge at which the window is balanced and the window that ended 16 cycles earlier was balanced too, so the first possible shift is at edge 31 after reset or a clamp. It also shifts on the edge at which `shift_limit` acquisition cycles have passed, whatever the windows say, and a limit of 0 never shifts. `shift_auto` = 0 turns off the balance rule and leaves the limit, which is how a bench or the sequencer holds the loop in acquisition. The first tracking cycle loads the window mean (below), and `gear` reports the shift. The shift is sticky until reset.

A shift at a cycle fixed in advance fell on the descent at some channels and loaded the mean of an integral that was still moving. The tracking integral, at KI = 1/256 LSB a cycle, then took about 250 cycles to remove the residue, and the model of the whole tt deck continued past the judged window went 92 to 313 ps off (Design review of the architecture, fifth review, V1). A window whose sum stays balanced means that the acquisition limit cycle has centred itself on the locked code, so its mean is the right integral to load. A bound of ±4 over two windows came from the plan's model at K_DCO 206 ppm/LSB: ±2 and ±3 shifted at cycles 50 to 77 and left at most 6.9 ps after the shift, ±4 at 46 to 58 with 6.7 ps, and ±6 at 45 to 57 with 10.6 ps (`scripts/loop_plan.py --kdco-ppm 206 --lock-code 375.4 --shift-bound B --both-signs --no-bandwidth`, 2026-12-23).

| Gear | KP | KI | Loop gain g at σ = 8 ps | Model bandwidth | Model peaking |
|---|---|---|---|---|---|
| Tracking | 1024 (0.25 LSB) | 16 (KP/64) | 0.103 | 0.96 MHz | 0.98 dB |
| Acquisition | 4096 | 256 | 0.411 | 4.26 MHz | 1.20 dB |

The loop gain is g = 0.8·δ/σ, with δ the proportional step of the feedback edge in one cycle (20 ns × K_DCO × KP). The bandwidths and peaking come from `scripts/loop_plan.py --preset-offset -1 --phase-ps 100 --kdco-ppm 206 --lock-code 512` (K_DCO = 206 ppm/LSB at 756.25 MHz, the dco bench's figure at tt, σ = 8 ps, 5 ns from edge to DAC, run on 2026-12-22). The gains were 1280 and 20 while K_DCO was near 160 ppm/LSB, and were scaled down with the DAC's wider span so that KP·K_DCO stays where the loop was planned. σ = 8 ps is a placeholder until the DCO jitter has been measured, and gain trim will rescale KP and KI from the measured K_DCO.

### Overshoot

At cold start the counter's release leaves fdiv 5 to 7 ns late, a quarter to a third of the reference period
(`doc/logic.md`, Sequence). From there the acquisition gear slews for about 200 cycles with every decision of one
sign, overshoots, and swings for several half-periods, each one a long run of equal decisions. Two rules deal with
such a swing. Both act only once the decisions have changed sign, because the first run is the slew from the start
phase, which begins at the preset's frequency. After that first change a run of 16 or more equal decisions is an
overshoot.

- Every window of 16 equal decisions restarts the count of acquisition cycles, so a shift at `shift_limit` comes
  that many cycles after the last overshoot and never loads the mean of an integral that still swings.
- When an overshoot ends, the decision that ends it starts from the middle value instead of the integral. Every step
  inside a run is 16 KI, so the integral after decision ⌈n/2⌉ of a run of n is its value where the phase error
  turned and the frequency error was zero. The filter keeps that value in its own register, which takes the integral
  at the first decision of a run and moves one step every second decision after it, clamped like the integral. The
  window restarts at such a turn as it does after a clamp.

Without these rules the filter shifted at its limit of 512 cycles with the integral still swinging, and the loop ran
440 to 1820 ppm off the channel, which the tracking gear cannot pull in. It then slipped for good
(`doc/failures/logic_cold_start_release_phase.md`). With them the sequence test locks 714 cycles after the release
and the logic bench's start-ups 64.8 to 71.6 µs after run (`doc/logic.md`). Near the acquisition gear's pull-in limit the
phase can wrap round the reference period inside a run, and the turn at the wrap then takes back half of what the
integral gained. The model's relock from 15.125 to 14.5 with the preset 5 LSB low, about 12.6 LSB from the channel's
code at tt, settled in 5 of 8 seeds with both rules, in 6 of 8 with the restart alone and in none without them
(`estimate.relock` on the tt table of `tests/cases` with the synthetic noise, 4096 cycles, 2026-12-24). A loop that
does not overshoot, such as the transistor deck's start from about 100 ps, never meets either rule, so its shift and run length are unchanged
(`scripts/loop_plan.py` over K_DCO 150 to 260 ppm/LSB and five locked codes gave the same shift cycles, settling cycle
and run length before and after the rules, 2026-12-24). The whole tt deck, run with the restart rule
(`signoff sim signoff/pll.toml loop --corner tt`, 2026-12-24, 3770 s), read the same figures as the clean-clone run of
d9ebc16: shift at the limit of 64, 19.72 ps worst and +7.70 ps mean in the window, 23.50 ps to cycle 600 and 21.11%
agreement. Its decisions held no run of 16 after the first crossing, so the turn, which needs such a run, does not
act in it either. The slow and fast runs of the same bench with both rules (`--corner slow` and `--corner fast`,
2026-12-24, 1843 and 2500 s side by side) read the figures of that clean-clone run too: shifts at cycles 54 and 48,
14.45 and 16.13 ps worst, +12.80 and −12.23 ps mean, 15.60 and 17.18 ps to cycle 600, count errors of 2.43 and 1.78
ps, no wrong sign, and 0.93% and 3.52% agreement.

### Mean load at the gear shift

In acquisition the integral swings by a few acquisition steps (16 KI, 0.0625 LSB at KI = 16) around the locked code. Whatever part of that swing is left in the integral at the shift is a frequency error that the tracking integral, at KI a cycle, needs 100 to 200 cycles to remove. Until then every decision has one sign, the proportional step just balances the error, and the phase error stays flat at 40 to 50 ps. The first tracking decision therefore starts from the mean of the integral over the last 16 acquisition cycles instead of its last value, and then adds the tracking step as usual.

| Acquisition cycles since reset, the last clamp or the last tracking cycle | Values averaged |
|---|---|
| 16 or more | the integral after each of the last 16 decisions |
| n, fewer than 16 | those n integrals, and the value the window started from (the preset, the clamped integral or the tracking integral) counted 16 − n times |

A clamp at either DAC end restarts the window at the clamped value, because a clamped step is not 16 KI. Every step inside the window is exactly ±16 KI, so the sum of the 16 values is a multiple of 16 and the mean is exact, with no rounding. The filter keeps the mean in its own register. Each acquisition cycle adds KI times the sum of the decision signs in the window, which is held in `slope` and updated with the newest decision and the one that leaves the window. In tracking the window is restarted on every cycle, so the mean equals the integral and the load changes nothing after the first tracking cycle. A return to acquisition starts a new window.

The mean lags the integral by 7.5 cycles. A shift taken while the acquisition integral is still moving toward the locked code loads a value from behind it, which can leave more error than no load at all. The balance rule shifts only once the integral has stopped moving.

This form costs 64 flops and two adders. In Yosys (`synth`, `dfflibmap`, `abc` and `stat` with `sky130_fd_sc_hd__tt_025C_1v80`, 2026-12-20, working tree after 32b5e77) the filter is 8,937 µm², against 4,304 µm² without the load. Subtracting KI times a weighted sum of the last 15 decisions at the shift is also exact, but its multiplier brought the filter to 13,225 µm². A plain history of 16 integrals needs 352 flops alone.

### Ports of pll_loop_filter

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref_d` | in | 1 | clock, the reference delayed by the detector |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `early` | in | 1 | detector decision, 1 when fdiv was high at the reference edge |
| `shift_auto` | in | 1 | 1 lets the filter shift once two windows in a row are balanced |
| `shift_bound` | in | 5 | largest sum of signs of a balanced window |
| `shift_limit` | in | 10 | acquisition cycles after which the filter shifts anyway, 0 never |
| `kp`, `ki` | in | 16 | tracking gains, 12 fraction bits below the DAC LSB |
| `dac_preset` | in | 10 | starting DAC code |
| `band_preset` | in | 4 | band code |
| `perturb` | in | 16, signed | added to the sum before the delta-sigma, 12 fraction bits, 0 outside gain adaptation |
| `dac` | out | 10 | DAC code |
| `band` | out | 4 | band code |
| `gear` | out | 1 | 0 acquisition, 1 tracking from the edge of the shift on |
| `integral` | out | 10 | integer part of the integral, the preset until the first decision |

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

## Logic around the loop

The sequencer, band search, gain trim, gain adaptation, lock detector, frequency monitor and register block are
described in the PLL logic guide. Gain adaptation drives `perturb`, and with `perturb` at 0 the filter behaves as it
did before the port was added, which a Yosys equivalence check of the two versions proved (PLL logic, Tests). The
loop bench's wrapper ties `perturb` to 0 and leaves `integral` open.

## Cosimulation

`benches/loop_logic.sv` wraps both modules for `d_cosim`. It keeps only the logic that acts during a loop bench run,
the filter and the accumulator, with the band, the preset, N.f and the gains as parameters, because the bench starts
each run at a preset and never runs the sequencer, band search, gain trim or gain adaptation of `pll_logic`, which
the logic bench closes around the model instead (PLL logic guide, Logic bench). It has one input vector and one output vector, because the cosimulation maps bits by position, most significant bit first.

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
| `KP`, `KI` | 1024, 16 | tracking gains |
| `SHIFT_AUTO`, `SHIFT_BOUND`, `SHIFT_LIMIT` | 1, 4, 0 | the filter's shift rule |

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

The `sim_args` path is relative to the directory in which ngspice runs. `rst_n` must start low, so that the registers see their reset. `make cosim-demo` runs `benches/cosim_demo.sp` at tt (pulse sources through the bridges into the logic, eight outputs into `sky130_fd_sc_hd__buf_2` loaded by `sky130_fd_sc_hd__inv_2`). It prints the delay from a `ref_d` edge to the buffered DAC bit (0.49 ns), from an `fdiv` edge to the buffered target (0.47 ns) and the gear shift, which it forces at the fourth edge with `SHIFT_AUTO` = 0 and `SHIFT_LIMIT` = 4, and fails unless all of them are right.

The loop bench compiles `benches/loop_cosim.sv` instead, which holds `loop_logic` and the bench's reference source in
the same Icarus run and adds `ref_src` as a 25th output bit. The source waits for fdiv edge `REF_EDGE` (counted from 0
after the counter leaves reset), waits `REF_DELAY` ns more, and then gives `REF_CYCLES` reference periods of
`REF_PERIOD` ns. Its output passes the same `dac_bridge` (80 ps edges) and a `sky130_fd_sc_hd__buf_2`, so the
reference reaches the core through a real source impedance, as a PWL source did before. The source is timed from an
fdiv edge because the phase of the ring at the release of reset is only known once it has been simulated, and this
removes the start run that the bench once needed. The bridge sees the buffered fdiv at the first time point after its
crossing, so the first reference edge lands up to one time step (26 ps) late, and each run measures its own first
error.

The cosimulation costs little. With a 9-stage kit inverter ring added to the demo to set the time step, 1 µs took 151 s of analysis with the cosimulation and 158 s with the logic replaced by pulse sources (tt, 10 ps step limit).

## Phase-domain model

`model/loop.py` steps once per reference edge. At edge k it takes the phase error x = t(fdiv) − t(ref), adds an optional Gaussian detector noise σ (seeded) and offset, and decides `early` = x < 0, wrapped to ±10 ns as the 50% fdiv does. `LoopFilter` then computes the DAC code exactly as the RTL does. The new code reaches the DCO `dac_lag` (5 ns) after the reference edge, and `extra_delay` adds whole cycles of latency for studies. Each count of 12 + n + delta/32 DCO periods, from `model/accumulator.py`, is integrated across the DAC change, with a linear DCO of K_DCO ppm/LSB around the locked code.

Bandwidth and peaking come from a small sinusoidal modulation of the reference edges (a quarter of σ near the bandwidth), one tone at a time over 16,384 cycles. The linearised discrete-time loop in `closed_form` serves as a check. The model agrees with it within 3% in bandwidth and 0.15 dB in peaking at loop latencies of 1, 2 and 3 cycles, once σ includes the loop's own wander (`tests/test_model.py`).

## Loop bench plan

`scripts/loop_plan.py` runs the model through the sequence of the transistor bench: reset, DAC preset 1 LSB below the rounded locked code, ±100 ps of phase error at the first edge, acquisition, the filter's own gear shift and tracking to cycle 600. It keeps the preset that the bench takes from its measured code and puts the DCO's locked code at four positions around it, 0.5 and 0.25 LSB below, on it and 0.25 LSB above, because the DCO driven as the loop drives it runs faster than its static curve. It prints for each the shift cycle, the worst |x| and mean x over the judged window, and the worst |x| from the shift to cycle 600. The judged window is the 16 cycles that start 8 cycles after the shift. The settling cycle is the last cycle of the first 16-cycle window whose worst |x| is within 100 ps, with every later window within it too.

The run length covers the latest shift of the four positions, the 8 cycles to the window, the window and 8 more cycles, rounded up to a multiple of 8. The bench sets the filter's cycle limit to the run length less 24, so that a transistor loop that shifts later than the model still shifts in time for its window to end inside the run.

The plan prints `shift_first`, `shift_last`, `settle_cycle`, `window_worst_ps`, `window_mean_ps` (the mean of largest magnitude, with its sign), `hold_ps` and `run_cycles`. The bench reruns it with the DCO gain and locked code of its own curve run:

    .venv/bin/python scripts/loop_plan.py --preset-offset -1 --phase-ps 100 --kdco-ppm 242.8 --lock-code 383.5 --shift-bound 4

The transistor bench starts with the DAC 1 LSB below the rounded locked code (the DCO slow) and fdiv 100 ps late, so that a loop that does nothing drifts further off. A start 2.5 LSB off, which the coarse code gave at tt, shifts at cycles 60 to 140 under the balance rule, because the acquisition integral overshoots by the distance it ramped and needs 20 to 30 cycles of mostly one sign to come back. A start 1 LSB below the locked code shifts at cycles 46 to 57 (`scripts/loop_plan.py --kdco-ppm 206 --lock-code 375.4 --preset-offset -3`, `-2` and `-1 --no-bandwidth`, 2026-12-23). A nearer preset shortens the whole deck only as long as a loop that does nothing still drifts past the 100 ps limit before the judged window, and the bench checks it. From the K_DCO and locked code it has measured, it computes the error of a loop that never corrects at the first cycle of the earliest window, and it fails if that error lies within the limit.

Add `--trace FILE` to write the noiseless run at `--lock-code` and `--phase-ps` cycle by cycle (phase error, decision, DAC code and gear) for comparison with the transistor run.

## Closed-loop bench

`benches/loop.py` is the command bench `loop`. It proves lock on transistors at every corner in one script. At tt it
runs the whole loop on transistors from a preset through acquisition and the gear shift. At slow and fast, where that
deck would take over 30 minutes, it runs the two-run form instead: a settling run with a behavioural oscillator,
interpolator and counter fitted to the bench's own measurements, and ten reference cycles of the whole transistor
loop. Every figure names its run in the bench's output.

### Measurements at the corner

1. A DCO with its bias cell and a kit inverter on every phase is stepped through bands 0, 5, 10 and 15 at code 512,
   and the band nearest the channel is taken from a fit of the period over the band code.
2. The coarse run steps a DCO with its surroundings from the core (its bias cell feeding the whole interpolator,
   targets and strobe held low and a kit inverter on each output, and the output converter, div8 on ph0, cml2cmos
   on ph0 and ph4 with its rated 100 fF) through codes 256, 512 and 768 of that band, and a quadratic
   through the three points gives the channel's code and K_DCO there. If the code falls outside 64 to 959 the bench
   moves one band. In scratch runs at tt (2026-12-20, working tree after 32b5e77) the DCO with these loads ran
   0.6 LSB from the same DCO in the core, where kit inverters had left it about 80 codes faster. The whole
   interpolator stands in since its phase drivers: four drivers with their outputs unloaded put a DCO at slow
   about 3 LSB from the core's, so that the model of the ten-cycle run read 73.68% from the transistor run
   (doc/failures/loop_driver_stand_in.md). The same run times
   two replicas of the reference path: a kit buf_2 into the core's buf_4 and the detector, from the start of an
   80 ps ramp to the detector pin, and the buffer that carries fdiv to the logic.
3. The curve run, started right after the coarse run and beside the fine run, steps the same DCO through the eleven
   codes around the coarse code, up and back down, 20 ns at
   each code, which is one reference period as in the loop, and takes the mean of the two visits. A straight line
   through the eleven codes gives K_DCO and the locked code, and the table keeps each code's own frequency and the
   time at which it was measured.
4. One after another, and beside the transistor run, three runs measure the blocks at the corner with the project's
   own bench decks: the detector's static offset and ref_d delay (`benches/bbpd.sp`, nominal), the counter's
   clock-to-fdiv delay (`benches/counter.sp` up to the end of its run at the channel, without its speed sweep) and
   the interpolator's INL on the real phase path (`benches/interp.sp`, with its band and code lines set to the
   channel's).
5. A creep run, first on the block runs' worker, holds the DCO in its surroundings at the coarse code for 15 windows
   of 20 ns from the release of the bias cell at 100 ns, 400 ns in all, and gives its frequency in each window. The
   model holds the creep flat beyond the last window, so the bench fails if the mean of the last five windows lies
   more than 0.1 LSB from that of the five before them. In the clean-clone run of 67d92d9 (2026-12-23), whose creep
   runs lasted as long as the transistor runs, the DCO at tt read +0.62 LSB above its settled frequency at 110 ns and
   +0.08 at 150 ns, and at slow +4.32, +1.44, +0.51 and +0.19 LSB at 110 to 170 ns: a time constant near 20 ns, and
   from 200 ns to 2 µs every window lay within 0.05 LSB of the settled value (window-to-window scatter 0.03 LSB at
   tt, 0.008 at slow). Those creep runs took 2636 and 2630 s; 400 ns takes about a fifth.
6. The driven run is made on request only, with `LOOP_DRIVEN=1` in the environment of `signoff sim`. It steps the
   same DCO through the DAC codes that the model gives for cycles 16 to 31 of the bench sequence (the acquisition
   limit cycle around the locked code), one a reference period, while the interpolator's target steps by the
   channel's move with a load strobe every period, as in the loop. For every DAC change that the run makes (from one
   code to the next, no change included) it gives the mean phase beyond the static curve over the period that the
   change starts, with each boundary's phase carried on from the edges before it; the run's mean frequency, against
   the static curve weighted by the time that each code held, is the DCO's offset in LSB when it is driven as the
   loop drives it. With the run, the bench prints the agreement of the model moved by that offset and of the model
   with the phase by change beside the figure, which stays the comparison on the static curve. Both moved the model
   away from the transistor run: at tt 40.23% and 54.52% against 22.62% on the static curve (2026-12-23, Results),
   so the run, which took 1638 s at tt in the clean-clone run of 67d92d9, no longer runs in CI.

The block runs (creep, detector, counter, INL) share one worker, the curve run and at slow and fast the settling run
after it a second, started right after the coarse run, and the transistor run a third, so the bench keeps at most
three ngspice processes busy beside the other benches.

`scripts/loop_plan.py` runs the model of the exact bench sequence with a measured K_DCO and locked code, and gives
the shift cycles, the settling cycle and the run length (Loop bench plan). The whole deck and the ten-cycle run start
from the locked code of a fine run, three codes 2 LSB apart around the coarse code (at 26 ps for the whole deck, at
the ten-cycle run's 13 ps at slow and fast), because a start from the coarse code alone lay 1.3 to 2.4 LSB off at tt
and would have shifted 20 to 80 cycles later; the settling run starts from the curve's.

### Whole transistor deck (tt)

The core of `spice/pll_core.spice` runs with every analog block on transistors and its kit buffers at the logic
boundary, the loop filter and accumulator as RTL in d_cosim, and the output clock into its rated 100 fF. The counter
is held in reset for 100 ns, and the DAC starts 1 LSB below the locked code. The reference source in the logic
(Cosimulation) times the first reference edge from fdiv edge 1, from the replicas' delays and the DCO period at the
preset, so that fdiv reaches the detector about 100 ps late at cycle 0. The loop acquires, the filter shifts gear on
its own decisions, and the deck runs to the model's run length. The bench reads the logic's `gear` output after every
reference edge and judges the 16 cycles that start 8 cycles after the shift. It prints:

| Figure | Meaning |
|---|---|
| `lock_error_ps` | worst \|t(fdiv) − t(ref)\| at the detector pins over the judged window |
| `lock_window_mean_ps` | mean of t(fdiv) − t(ref) over the same 16 cycles |
| `hold_error_ps` | worst \|t(fdiv) − t(ref)\| from the shift to cycle 600, the deck's own cycles and then the model continuing them |
| `shift_cycle` | first cycle in tracking gear, as the logic reported it |
| `power_mw` | supply power of the core over the last 16 reference periods of the run |
| `agreement_pct` | worst difference between the model and the transistor phase error over the acquisition cycles, as a share of the error at cycle 0 |

The bench fails if the logic does not shift in time for a whole window inside the run, or if its window starts
before the model's settling cycle. It prints the shift cycle of the deck and that of the model of the same run side
by side.

### Tracking past the window

A 16-cycle window cannot show whether tracking holds, so every closed-loop run (the whole deck at tt, the settling
run at slow and fast) continues in the model of the same run to reference cycle 600 (12 µs). The model's filter
replays the run's own decisions, takes the run's own phase error at each of its cycles, and checks that it gives the
same DAC code as the run at every one of them; the bench fails on any difference. From the run's last cycle on, the
model steps alone, with the measured curve and creep, the INL, the detector offset and the delays. The bench prints the worst error after the shift as `hold_error_ps` (project row `lock_hold`, at most 100 ps),
the cycle from which the continuation stays within 100 ps and within 10 ps, and the last 16 cycles.

The whole deck is the longest single run of the sign-off, and in a clean-clone CI run it shares the eight cores with
fifteen or more other simulations. The bench therefore starts its ngspice, and the band, coarse and fine runs that it
waits for, at niceness -10 where the user may raise the priority (CI runs as root), so that the deck keeps a core of
its own, and prints whether it runs as root. At slow and fast the band, coarse, fine, creep, curve and settling
runs, on which the bench's end waits, run at niceness -5. It
does not read back the priority that ngspice got. Every other run
keeps the priority it inherits. This moves no figure, because a run's result does not depend on its speed.

### Settling run and ten-cycle run (slow and fast)

The settling run keeps the core's kit buffers, the transistor detector, bias cell, div8 and cml2cmos and the RTL in
d_cosim, and replaces the oscillator, interpolator and counter with behavioural sources. The oscillator reads its
code from the buffered DAC lines and follows the measured table, each code referred to a common time through the
creep run, plus the creep itself. A phase integrator drives eight phases into div8 and cml2cmos. The divider counts
oscillator cycles from the release of reset and rises at the end of each count, the count lengths coming from the
accumulator model and each edge moved by the measured INL of the code that times it and by the counter's delay. The
run takes the same preset sequence and shift rule as the whole deck and prints `lock_error_ps`,
`lock_window_mean_ps`, `hold_error_ps` and `shift_cycle` in the same way.

The ten-cycle run is the whole transistor deck started at the locked code in acquisition gear, with fdiv about 150 ps
late, so that the error stays near 100 ps, far above the detector's offset and the interpolator's INL. It prints:

| Figure | Meaning |
|---|---|
| `count_error_ps` | worst error of the ten fdiv periods against their N.f in DCO periods measured across each; an extra or missing edge shows as about one DCO period |
| `wrong_sign_count` | decisions whose correction would not reduce the error, among the cycles whose error exceeds 20 ps |
| `agreement_pct` | worst difference between the model and the transistor phase error over the ten cycles, as a share of the error at cycle 0 |

### Comparison with the model

The comparison model starts from the transistor run's own first state: its cycle-0 phase error, DAC preset,
accumulator and gear, with the logic's own shift rule. It carries the measured DCO table moved by the creep since
each code was measured, the interpolator's INL at every code, the detector's offset, and a DAC delay of the ref_d
delay, 0.5 ns of logic and buffers and the counter's delay. With the driven run on request, the bench also prints the
agreement with the curve moved by the driven offset and with the phase by change. `python benches/loop.py --recompare FOLDER --shift-lsb 0.5` repeats the comparison of
a finished run with the model's curve shifted by 0.5 LSB, which shows how much the figure can see.

This comparison was made once, outside CI, on 2026-12-21, with `python benches/loop.py --recompare FOLDER
--shift-lsb S` for S = 0, +0.5 and −0.5 on the records of three runs of `signoff sim signoff/pll.toml loop --corner
CORNER`: tt from a run of the working tree after d863ece with the curve run ahead of the whole deck (its figures were
lock_error_ps 51.67 and lock_window_mean_ps +21.75), slow and fast from runs of the working tree that became d863ece.

| Corner and run | Unshifted | Curve +0.5 LSB | Curve −0.5 LSB | Worst cycle |
|---|---|---|---|---|
| tt, whole deck, 72 acquisition cycles | 145.06% | 194.01% | 74.39% | 20 |
| slow, ten-cycle run | 36.19% | 33.05% | 38.03% | 8 |
| fast, ten-cycle run | 76.36% | 76.56% | 53.65% | 9 |

Half an LSB moves the figure by about 50 points at tt, where 72 cycles let a frequency error build up, and by 2 to
23 points in the ten-cycle runs. The tt figure falls when the model's DCO is made faster, which agrees with the
transistor DCO running faster in the loop than its code-by-code curve (design failure note “DCO frequency settles
for tens of nanoseconds after a DAC step”). No shift of half an LSB brings any corner within the 20% limit, so the misses are not a
matter of the curve's offset alone.

### Results

The whole deck also prints the power of each block as power_BLOCK_mw (bias, dco, interp, counter, bbpd, div8, out
and boundary), averaged over the same 16 reference periods as power_mw. The deck runs a copy of the core
(pll_core_sensed.spice in its run folder) in which each block takes its supply from a pin of its own, and the bench
drives each of those pins from its own source with the same ramp as the main supply. power_mw is the sum of every
source, and what the blocks do not draw is put down to the kit's boundary cells, the core's loads and the bench's
drivers. A 0 V sense source in series with each block's supply inside the core was tried first and made the
closed-loop decks crawl at tt and fast (doc/failures/loop_sense_source_crawl.md).

### With the detector trimmed on the counter's edges

The bench was run at each corner (`signoff sim signoff/pll.toml loop --corner CORNER`, 2026-12-25, the three corners
side by side) with the detector's reference-path resistor at 0.6 um, which brings the detector's offset with the
counter's drive from about -11 ps to about -2 to -4 ps (doc/bbpd.md). The detector's own deck, which the bench runs
for the model, now reads +6.94, +3.76 and +10.37 ps, because its buf_4 edges are no longer the trimmed case.

| Figure | tt (whole deck) | slow | fast | Run |
|---|---|---|---|---|
| shift cycle, transistors | 64 (the cycle limit) | 55 | 48 | whole deck, settling run |
| lock_error_ps, 16 cycles from 8 after the shift | 10.02 | 3.35 | 25.39 | whole deck, settling run |
| lock_window_mean_ps | +3.19 | +1.39 | −19.73 | whole deck, settling run |
| hold_error_ps, to cycle 600 | 20.25 | 7.43 | 25.39 | model continuing the run's records |
| count_error_ps | | 2.43 | 1.78 | ten-cycle run at 13 ps |
| wrong_sign_count | | 0 | 0 | ten-cycle run |
| agreement_pct | 19.58 | 0.93 | 3.52 | whole deck's 64 acquisition cycles, ten-cycle run |
| power_mw, last 16 cycles | 7.176 | | | whole deck |
| bench (s) | 3802 | 2073 | 2702 | |

The ten-cycle runs at slow and fast read the figures of the clean-clone run of d9ebc16, because they judge counts and
signs 150 ps from lock. At fast the settling run holds about -20 ps after its shift, the residue of the shift in the
integral, which the detector's earlier offset of about -11 ps had partly hidden.

### With the short creep run

The clean-clone CI run of commit d9ebc16 (2026-12-23, `bash .ci/run`) ran the bench with the 400 ns creep run, the
curve beside the fine run and no driven run. Development runs of the same bench (`signoff sim signoff/pll.toml loop
--corner CORNER`, commit e3d04ed, three corners side by side) gave the same tt deck and ten-cycle runs to the last
digit; their settling runs still carried the creep's last slope on past its table
(doc/failures/loop_settling_creep_extrapolation.md) and are not quoted.

| Figure | tt (whole deck) | slow | fast | Run |
|---|---|---|---|---|
| shift cycle, transistors and model of the same run | 64 (the cycle limit) and 43 | 54 and 55 | 48 and 48 | whole deck, settling run |
| lock_error_ps, 16 cycles from 8 after the shift | 19.72 | 14.45 | 16.13 | whole deck, settling run |
| lock_window_mean_ps | +7.70 | +12.80 | −12.23 | whole deck, settling run |
| hold_error_ps, to cycle 600 | 23.50 | 15.60 | 17.18 | model continuing the run's records |
| count_error_ps | | 2.43 | 1.78 | ten-cycle run at 13 ps |
| wrong_sign_count | | 0 | 0 | ten-cycle run |
| agreement_pct | 21.11 | 0.93 | 3.52 | whole deck's 64 acquisition cycles, ten-cycle run |
| power_mw, last 16 cycles | 7.181 | | | whole deck |
| DCO held at the coarse code, 110 to 390 ns (LSB) | −0.50 | −4.48 | +0.01 | creep run |
| bench (s) | 3494 | 3095 | 3355 | |
| whole deck or ten-cycle run (s) | 2816 | 2033 | 1971 | |
| settling run (s) | | 421 | 558 | |

The tt figures of the deck are those of the runs before it, because the deck and its fine run did not change; only
the model's creep and the driven run's phase by change did. The comparison with the static curve and the 400 ns creep
read 21.11% against 22.62% with the creep of the whole run's length, still above the limit of 20%, and the
continuation 23.50 ps at cycle 125 against 20.07 ps with the driven run's phase by change. Every creep run ended
within 0.02 LSB of settled over its last ten windows.

### With the filter's own gear shift

The whole tt deck of `signoff sim signoff/pll.toml loop --corner tt` (2026-12-23, working tree of commit ea109bb,
beside eight to ten other simulations) started from the fine run's code 383.61 at code 383 with fdiv 104 ps late. Its
figures below were read from the run's folder with the record of commit 1f628df onward, which takes the ref_d edges
after the first reference edge (doc/failures/loop_ref_d_ramp_edge.md); the bench itself had stopped at the misread
window. The settling and ten-cycle runs at slow come from `signoff sim signoff/pll.toml loop --corner slow` on the
same day (working tree of commit ea109bb, with the ten-cycle run at 13 ps and its fine run at 26 ps).

| Figure | tt (whole deck) | slow, development run | slow, clean-clone run of 67d92d9 | Run at slow |
|---|---|---|---|---|
| shift cycle, transistors and model of the same run | 64 (the cycle limit) and 45 | 53 and 53 | 52 and 53 | settling run |
| lock_error_ps, 16 cycles from 8 after the shift | 19.72 | 14.80 | 14.21 | settling run |
| lock_window_mean_ps | +7.70 | +12.55 | +12.66 | settling run |
| hold_error_ps, to cycle 600 | 20.07 | 14.80 | 16.84 | model continuing the run's records |
| continuation within 10 ps from cycle | 142 | 123 | 121 | |
| codes of the model's replay that differ from the run's | 0 of 88 | 0 of 104 | 0 of 104 | |
| count_error_ps | | 2.60 | 2.43 | ten-cycle run at 13 ps |
| wrong_sign_count | | 0 | 0 | ten-cycle run |
| agreement_pct | 54.52 (58.60 in the clean-clone run) | 223.87, fine run at 26 ps | 0.78, fine run at 13 ps | ten-cycle run |
| power_mw, last 16 cycles | 7.181 | | | |
| deck (s) | 2782 (2928 in the clean-clone run) | 1356 (ten-cycle run) | 1865 (ten-cycle run) | |

The clean-clone run of 67d92d9 repeated the tt deck to the last digit (19.72 ps, +7.70 ps, 20.07 ps, 7.181 mW), with
the driven run on cycles 16 to 47, whose phase by change read 58.60%. The slow figures of that run come from a
settling run on the curve moved by the driven run's mean offset of +0.119 LSB (the settling run now follows the static
curve) and a ten-cycle run started from the fine run at 13 ps, which the model followed
within 0.78%.

At tt the deck locked within ±21 ps from cycle 20, but its limit cycle held a positive mean of about +8 ps with more
late decisions than early ones, so no two 16-cycle windows in a row summed within ±4 and the logic shifted at its cycle
limit of 64. The driven run explains the bias: every step down across the DAC's carry from 384 to 383 adds 12 to 13 ps
of phase (doc/failures/dco_dac_carry_kick.md), so an early decision that drops the code to 383 corrects far more than
a late one that raises it, and the balance of signs sits away from zero. The model with the kicks shifted at 45.

The comparison over the 64 acquisition cycles read 22.62% with the static curve, 40.23% with the driven run's mean
offset of +0.356 LSB and 54.52% with its phase by DAC change, all against the 20% limit. The DCO property that the
driven run measured, the phase kick at the carry, did not close the gap; with it the model shifts too early and
descends faster than the transistors between cycles 40 and 60.

At slow the ten-cycle run at 13 ps fell from 117 to -185 ps in ten cycles while the model of its 26 ps curve fell to
76 ps: a fine run at 13 ps put the channel at code 235.59 against 243.38 at 26 ps, so trap integration at 26 ps runs
the ring about 0.15% (7.8 LSB) slow. The ten-cycle run therefore now starts from a fine run at its own step and is
compared with that run's line. At fast the same fine run read 524.39 against 532.84.

### With the phase drivers

`signoff sim signoff/pll.toml loop --corner CORNER --out RUN` on 2026-12-22, in the working tree of the phase drivers,
with the whole interpolator beside the DCO of the corner measurements and their first code at 240 ns, each run beside
ten to fifteen other simulations:

| Figure | tt (whole deck) | slow | fast | Run at slow and fast |
|---|---|---|---|---|
| lock_error_ps | 57.54 | 14.44 | 7.62 | settling run |
| lock_window_mean_ps | −39.46, missed | +11.95 | −4.26 | settling run |
| power_mw | 7.166 | | | |
| count_error_ps | | 2.62 | 6.92, missed | ten-cycle run |
| wrong_sign_count | | 0 | 0 | ten-cycle run |
| agreement_pct | 28.82, missed | 2.44 | 22.08, missed | ten-cycle run |
| channel: band, locked code of the curve, K_DCO (ppm/LSB) | 4, 383.51, 243.8 | 1, 243.37, 229.3 | 11, 532.89, 237.7 | curve run |
| curve steps off the mean (LSB) | −0.12 to +0.08 | −0.06 to +0.05 | −0.12 to +0.13 | curve run |
| DCO held at the channel's code, 110 to 1630 ns (LSB) | −0.49 | −4.47 | +0.14 | creep run |
| worst INL at the channel's code (ps) | 2.78 | 1.68 | 5.01 | INL run, no mismatch |
| bench run time (s) | 3034 | 3036 | 3770 | |

Power by block at tt over the window (mW): bias 0.192, dco 2.170, interp 3.538, counter 0.368, bbpd 0.050, div8
0.116, output converter 0.700 and boundary 0.032. The interpolator's 3.54 mW is inside its budget of 7 mW; the four
phase drivers and their gate-level dividers draw about 1.9 mW of it by hand from their currents (140 uA and about
120 uA each at 1.8 V), against 2.85 mW for the whole block with the first cut's buffers.

At slow the model of the ten-cycle run follows the transistor run within 2.44% (138 to 99 ps against 138 to 99). Its
creep figure, -4.47 LSB, holds the DCO's settling after the bias cell starts, which the curve's first code now waits
out (doc/failures/loop_curve_settling.md); the loop goes through the same settling after its release at 100 ns. At
tt the window mean is missed: the model run over the same 80 cycles reads -33.7 ps, so the residue comes from where
the gear shift falls on the descent, not from the transistor blocks (doc/failures/loop_window_mean_phase_drivers.md).
At fast the ten-cycle run's count errors alternate in sign from count to count (-6.5, +3.2, +5.8, -5.4, +5.8,
-4.9, +6.8, +1.0, -6.9, +4.1 ps), so lock_count_error reads 6.92 ps against 5 (4.64 with the first cut's buffers),
while the divider bench reads at most 1.31 ps on the same channel at a 13 ps step. The transistor decks of the loop
bench keep the 26 ps step, at which the divider bench read the same codes up to 6.3 ps apart at fast; that is the
likely cause, not checked by a run. The model agreement at fast reads 22.08% against 10.61%.

### With the first cut's phase buffers

The figures below come from `signoff sim signoff/pll.toml loop --corner CORNER` on 2026-12-22, on the working tree
that became commit 64fd2bc (the revised bias cell, the DCO with its biased bank, raised DAC span and phase taps, and
the loop gains for K_DCO near 206 ppm/LSB). The tt run shared the machine with five to seven other simulations and
its whole deck ran at raised priority.

| Figure | tt (whole deck) | slow | fast | Run at slow and fast |
|---|---|---|---|---|
| lock_error_ps | 25.86 | 17.59 | 9.11 | settling run |
| lock_window_mean_ps | −11.42 | +13.37 | −6.27 | settling run |
| power_mw | 6.487 | | | |
| count_error_ps | | 2.09 | 4.64 | ten-cycle run |
| wrong_sign_count | | 0 | 0 | ten-cycle run |
| agreement_pct | 37.28 | 2.95 | 10.61 | ten-cycle run |
| channel: band, locked code of the curve, K_DCO (ppm/LSB) | 4, 375.41, 245.3 | 1, 232.94, 230.7 | 11, 527.22, 238.6 | curve run |
| curve steps off the mean (LSB) | −0.06 to +0.08 | −0.03 to +0.03 | −0.07 to +0.05 | curve run |
| DCO held at the channel's code, 110 to 1630 ns (LSB) | −0.04 | −0.07 | −0.04 | creep run |
| worst INL at the channel's code (ps) | 2.76 | 3.46 | 2.05 | INL run, no mismatch |
| whole deck or ten-cycle run (s) | 2737 | 504 | 1359 | |
| bench run time (s) | 2822 | 997 | 1632 | |

Power by block at tt over the same window (mW): bias 0.192, dco 2.169, interp 2.854, counter 0.368, bbpd 0.050, div8
0.116, output converter 0.700 and boundary 0.037.

At tt the coarse run put the channel near code 374.3, so the deck started at code 373, 2.4 LSB below the curve's
locked code, with fdiv 105 ps late. The transistor loop rose to 171 ps, turned at cycle 20 and crossed zero at cycle
58, two cycles after the gear shift, while the model of the same start peaked at 186 ps and was still at 23 ps at
cycle 55. The largest difference, 39 ps at cycle 52, is 37% of the starting error, so model_agreement is still
missed at tt. The transistor DCO still runs a little faster in the loop than the model of its curve: a frequency
error of 0.1 LSB alone builds up about 27 ps over 56 cycles at this K_DCO. The ten-cycle runs at slow and fast are too
short for that to show, and meet the row.

The earlier DCO (first-cut MIM bank with floating plates, stacked DAC) printed lock_error_ps 30.96, 64.69 and 17.23,
lock_window_mean_ps +6.82, −25.80 and −2.19, count_error_ps 12.39 and 10.59 and agreement_pct 237.03, 37.25 and
76.17 at tt, slow and fast in the clean-clone CI run of commit c8844be (2026-12-21).

## Tests

`tests/test_loop_figures.py` holds known answers for the loop bench's own measurements: the DCO table and its locked
code, the creep, the window figures, the sign of the corrections, the agreement and the cycle record read from
waveforms. `tests/test_model.py` holds known answers for the accumulator, the filter and the recursion, and the comparison with the linear loop. `tests/test_rtl_model.py` runs `loop_logic` in Icarus on the early/late sequences in `tests/cases/loop_*.txt` and compares every `ref_d` and `fdiv` cycle with the model, including the reset state. It also synthesises both modules with Yosys. `make model-test` runs both files, and `make rtl-check` (also `make synth`) synthesises every logic module alone.
