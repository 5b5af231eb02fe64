# PLL logic

`pll_logic` is the digital part of the PLL. It calibrates the DCO after reset (bias wait, band search, gain trim and
DAC preset), releases the counter, runs the loop filter and the fractional accumulator, holds the loop gain in
tracking, reports lock, and gives you an APB register block. Every module is synthesisable SystemVerilog in `rtl/`,
one module a file.

| Module | Clock | Function |
|---|---|---|
| `pll_logic` | all | top level, wires the modules below |
| `pll_sequencer` | `ref_d` | state machine from reset to tracking, counter and filter resets, N.f changes |
| `pll_band_search` | `ref_d` | binary search of the band at mid code, then the neighbouring band across the target |
| `pll_gain_trim` | `ref_d` | K_DCO at two codes around the expected preset, DAC preset, gain scale, band move rule |
| `pll_loop_filter` | `ref_d` | PI filter, gear shift and delta-sigma to the DAC (Loop logic and model, Loop filter) |
| `pll_gain_adapt` | `ref_d` | loop gain from the correlation of the decisions with a known perturbation |
| `pll_lock_detect` | `ref_d` | lock, sticky loss of lock and the headroom flag |
| `pll_freq_monitor` | `clk_mon`, `ref_d` | counts `clk_mon` over windows of 64, 256, 1024 or 2048 reference cycles |
| `pll_frac_accum` | `fdiv` | interpolator target and counter modulus (Loop logic and model, Fractional accumulator) |
| `pll_regs` | `pclk`, `ref_d` | APB slave, control handshake to `ref_d`, status back to `pclk` |

## Ports of pll_logic

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref_d` | in | 1 | reference as the detector retimes it, clocks the loop logic |
| `rst_n` | in | 1 | power-on reset, asynchronous, active low |
| `early` | in | 1 | detector decision at each `ref_d` edge, 1 when fdiv was early |
| `fdiv` | in | 1 | divider output, clocks `pll_frac_accum` |
| `clk_mon` | in | 1 | DCO/8 from div8, counted by `pll_freq_monitor` |
| `pclk` | in | 1 | APB clock |
| `presetn` | in | 1 | APB reset, asynchronous, active low |
| `psel`, `penable`, `pwrite` | in | 1 | APB control |
| `paddr` | in | 8 | byte address |
| `pwdata` | in | 32 | write data |
| `prdata` | out | 32 | read data |
| `pready` | out | 1 | always 1, no wait states |
| `pslverr` | out | 1 | refused write, or an access to an unmapped address |
| `en` | out | 1 | bias and DCO enable |
| `div_rst_n` | out | 1 | counter reset, active low, released on a `ref_d` edge |
| `band` | out | 4 | DCO band, 0 is the fastest |
| `dac` | out | 10 | DCO DAC code, a higher code is faster |
| `target` | out | 5 | interpolator target for the next count |
| `n` | out | 3 | counter modulus less 12 |
| `plus1` | out | 1 | count one more edge |
| `lock` | out | 1 | lock flag |
| `cal_fail` | out | 1 | no band reaches the target |
| `headroom` | out | 1 | the integral is within 32 codes of either DAC end |
| `gear` | out | 1 | 0 acquisition, 1 tracking |

`rst_n` resets every `ref_d`, `fdiv` and `clk_mon` register, and passes a two-flop synchroniser on `ref_d` before
it reaches the loop logic, so the logic leaves reset on the second `ref_d` edge after `rst_n` rises. `presetn`
resets the registers of the `pclk` side. Both resets must be applied at power-up.

## Registers

Every register is a 32-bit word at a byte address. Bits not listed read as 0 and ignore writes.

| Address | Name | Access | Bits | Reset | Function |
|---|---|---|---|---|---|
| 0x00 | CTRL | rw | [0] run | 0 | 1 starts the sequence from the bias wait, 0 holds the core off |
| | | | [1] adapt | 1 | gain adaptation in tracking |
| | | | [2] dither | 0 | reserved, reads 0 (see Limits) |
| 0x04 | NF | rw | [20:16] nf_int, [15:0] nf_frac | 0x000F2000 (15.125) | N.f, refused unless 12.0 ≤ N.f ≤ 16.0 |
| 0x08 | KP | rw | [15:0] | 1024 | nominal tracking KP, 12 fraction bits below the DAC LSB, 0 refused |
| 0x0C | KI | rw | [15:0] | 16 | nominal tracking KI, 0 refused |
| 0x10 | SHIFT | rw | [4:0] shift_bound, [25:16] shift_limit | 4, 512 | the filter's gear-shift rule |
| 0x14 | STATUS | ro | see Status | | |
| 0x18 | CLEAR | wo | [1] loss, [5] refused | | write 1 to clear that sticky bit |
| 0x1C | MONITOR | ro | [15:0] count, [17:16] window | 0 | last count of the frequency monitor, window 0 to 3 for 64, 256, 1024 and 2048 cycles |
| 0x20 | KDCO | ro | [11:0] difference, [27:16] preset | 0 | gain trim's count difference (signed) and the preset it kept (signed) |
| 0x24 | TRIM | rw | [11:0] kref | 864 (54.0) | expected count difference at N.f = 16.0, 4 fraction bits, 0 refused |
| 0x28 | WINDOW | rw | [9:0] low, [25:16] high | 188, 835 | preset window, refused unless low < high |
| 0x2C | ADAPT | rw | [10:0] goal | 53 | correlation goal of gain adaptation over 1024 cycles, 0 refused |
| 0x30 | GAIN | ro | [15:0] KP, [31:16] KI | 0 | gains that the filter uses now |
| 0x34 | SCALE | ro | [15:0] | 0 | gain scale from trim and adaptation, 8 fraction bits |

A write that is refused sets STATUS bit 5, raises `pslverr` in its access phase and changes no register, so the
running loop is left untouched. A write to a read-only or unmapped address is refused in the same way. A read of an
unmapped address returns 0 with `pslverr`.

### Status

| Bit | Name | Function |
|---|---|---|
| 0 | lock | lock flag |
| 1 | loss | loss of lock, sticky until cleared through CLEAR |
| 2 | cal_fail | no band reaches the target |
| 3 | headroom | the integral is within 32 codes of either DAC end |
| 4 | gear | 0 acquisition, 1 tracking |
| 5 | refused | a write was refused, sticky until cleared through CLEAR |
| 11:8 | band | band code |
| 15:12 | state | sequencer state (Sequence) |
| 25:16 | dac | DAC code |

### Clock crossings

The controls (CTRL, NF, KP, KI, SHIFT, TRIM, WINDOW, ADAPT and the clear of the loss bit) pass from `pclk` to
`ref_d` by a toggle handshake. The `pclk` side copies them into a held word and flips a request bit, and the `ref_d`
side takes the word two edges after it sees the flip and returns an acknowledge bit. A write that comes while a
transfer is under way is sent as soon as the acknowledge returns, so you never see a wait state. A write therefore
reaches the loop 3 to 4 `ref_d` edges after its access, or up to twice that when it follows another write closely.

Status returns the same way in the other direction. The single bits lock, loss, cal_fail, headroom and gear pass
through two-flop synchronisers, and the multi-bit fields (band, state, dac, MONITOR, KDCO, GAIN, SCALE) come from a
word that the `ref_d` side holds while its handshake is under way. They are a few `ref_d` cycles old when you read
them.

## Sequence

The sequencer is clocked by `ref_d`. You start it by setting CTRL bit 0 (run), and clearing the bit takes it back to
OFF from any state.

| State | Code | en | div_rst_n | Filter | What happens | Length in `ref_d` cycles |
|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | reset | core off | until run |
| BIAS | 1 | 1 | 0 | reset | bias and DCO settle | 64 |
| SEARCH | 2 | 1 | 0 | reset | band search at code 512 | 6 windows of 8 + 64 |
| TRIM | 3 | 1 | 0 | reset | gain trim and preset, one band move at most | 72 + 2 × 1032 + 70, twice after a band move |
| RELEASE | 4 | 1 | 0 | reset, preset loaded | counter and filter leave reset on the same edge | 1 |
| ACQUIRE | 5 | 1 | 1 | acquisition gear | the loop pulls in | until the filter shifts gear |
| TRACK | 6 | 1 | 1 | tracking gear | gain adaptation, lock detection | until N.f is written |
| RETARGET | 7 | 1 | 1 | running | new preset for an N.f written while the loop runs | about 35 |
| FAIL | 8 | 1 | 0 | reset | cal_fail, the DCO stays at the last code tried | until N.f is written or run is cleared |

Every window of the frequency monitor begins 8 cycles after the band or code has been set, so that the off plates
of the band bank have settled and the counter's synchroniser holds the new frequency.
