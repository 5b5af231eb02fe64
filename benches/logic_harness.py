"""Logic bench harness around the plant"""

import math

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from model.loop import TREF
from model.plant import RELEASE_DELAY, Plant, monitor_half_period

FS = 1e-15
TREF_FS = round(TREF / FS)
FIRST_REF_FS = 20_000_000
DAC_LAG = 5e-9
STEP_FS = FIRST_REF_FS + round(DAC_LAG / FS)
SAMPLE_LEAD = 1e-9
SETTLE_FS = 1000

# Register map
CTRL, NF, KP, KI, SHIFT, STATUS, CLEAR, MONITOR, KDCO, TRIM, WINDOW, ADAPT, GAIN, SCALE = (
    0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18, 0x1C, 0x20, 0x24, 0x28, 0x2C, 0x30, 0x34)
RUN, ADAPT_ON = 1, 2
STATE_NAMES = ("OFF", "BIAS", "SEARCH", "TRIM", "RELEASE", "ACQUIRE", "TRACK", "RETARGET", "FAIL")

OUTPUTS = ("prdata", "pready", "pslverr", "en", "div_rst_n", "band", "dac", "target", "n", "plus1",
           "lock", "cal_fail", "headroom", "gear")
RECORDED = ("en", "div_rst_n", "band", "dac", "lock", "cal_fail", "gear", "headroom", "early")
PROBE = (("en", 1), ("div_rst_n", 1), ("band", 4), ("dac", 10), ("lock", 1), ("cal_fail", 1), ("gear", 1),
         ("headroom", 1), ("early", 1))


class BenchError(Exception):
    """A check that the bench could not make."""


def now_fs():
    return int(get_sim_time("fs"))


def nf_word(nf_int, nf_frac):
    return (nf_int << 16) | nf_frac


def signed(value, bits):
    return value - (1 << bits) if value >> (bits - 1) else value


class Bench:
    """pll_logic closed around the plant, one step a reference cycle.

    While the counter is held the plant sleeps until an output it follows changes, so calibration costs no Python
    step a cycle. Taps, called at every step, see nothing while it sleeps, so a case that taps calibration clears
    `sleep`. clk_mon and the fdiv pulses are made by the shell from periods and delays that the plant sets.
    """

    active = []

    def __init__(self, dut, table, sigma=8e-12, seed=1, release_delay=RELEASE_DELAY["tt"], walk=0.0):
        self.dut = dut
        self.table = table
        self.plant = Plant(table, sigma, seed, release_delay, walk)
        self.records = {name: [] for name in RECORDED + ("freq",)}
        self.pin = {name: 0 for name in RECORDED}
        self.pinned = None
        self.placed = False
        self.task = None
        self.base = 0
        self.taps = []
        self.sleep = True
        self.running = False
        self.error = None
        self.mon_half = None
        self.handles = {name: getattr(dut, name) for name in OUTPUTS + ("probe", "words")}
        self.triggers = [self.handles["probe"].value_change]

    @property
    def cycle(self):
        return len(self.records["freq"])

    def ref_edge(self, cycle):
        return (FIRST_REF_FS + (self.base + cycle) * TREF_FS) * FS

    def step_fs(self, cycle):
        return STEP_FS + (self.base + cycle) * TREF_FS

    def read(self, name):
        value = self.handles[name].value
        if not value.is_resolvable:
            raise BenchError(f"{name} reads {value} at {now_fs() * FS * 1e9:.1f} ns")
        return int(value)

    def words(self):
        """n, plus1 and target that the logic gives the counter and interpolator."""
        words = self.read("words")
        return words & 7, words >> 3 & 1, words >> 4

    def frequency(self):
        """DCO frequency from the outputs, or the pinned frequency of a slip case."""
        if not self.pin["en"]:
            return 0.0
        if self.pinned is not None:
            return self.pinned
        return self.table.freq(self.pin["band"], self.pin["dac"])

    async def start(self):
        """Reset the logic, then start the plant from the next step."""
        await self.reset()
        Bench.active.append(self)
        self.base = max(0, math.ceil((now_fs() - STEP_FS) / TREF_FS))
        self.running = True
        self.task = cocotb.start_soon(self.run())

    async def stop(self):
        """End the plant's task at its next step and wait for it."""
        if self.task is not None:
            self.running = False
            await self.task
            self.task = None
        if self in Bench.active:
            Bench.active.remove(self)

    async def run(self):
        while self.running:
            try:
                await self.step()
            except (BenchError, ValueError) as error:
                self.error = error
                self.running = False

    async def step(self):
        plant, dut = self.plant, self.dut

        # Wait for the step after ref_d, or sleep while the counter is held
        target = self.step_fs(self.cycle)
        if plant.left is None and not self.placed and self.sleep:
            await First(*self.triggers, Timer(max(target - now_fs(), 1) + 64 * TREF_FS, "fs"))
            behind = max(0, math.ceil((now_fs() - STEP_FS) / TREF_FS)) - self.base
            while self.cycle < behind:
                self.record(plant.freq)
            target = self.step_fs(self.cycle)
        if target > now_fs():
            await Timer(target - now_fs(), "fs")
        now = now_fs() * FS

        # Read the outputs
        probe = self.read("probe")
        for name, width in PROBE:
            self.pin[name] = probe & ((1 << width) - 1)
            probe >>= width
        for tap in self.taps:
            tap(self)

        # Start the count of an edge placed in the last step, unless the counter went back into reset after it
        if self.placed and plant.rises and plant.rises[-1] <= now:
            if self.pin["div_rst_n"]:
                plant.start_count(*self.words())
            self.placed = False

        # Run the DCO at the new code
        freq = self.frequency()
        plant.set_frequency(now, freq)
        half = round(monitor_half_period(freq) / FS)
        if half != self.mon_half:
            dut.mon_half_fs.value = half
            self.mon_half = half

        # Hold or release the counter, which counts nothing while the DCO is stopped
        # div_rst_n rose on the ref_d edge of this cycle's reference edge, which times the first fdiv edge. At fast
        # that edge can fall before this step, and the shell then gives it at once.
        if not self.pin["div_rst_n"] or freq <= 0:
            if plant.left is not None:
                plant.hold(now)
                self.placed = False
        elif plant.left is None:
            plant.release(now, self.ref_edge(self.cycle), self.read("target"))

        # Move the running count by the DCO's random walk over this cycle
        plant.wander()

        # Place every fdiv edge before the next step
        step_end = now + TREF
        while True:
            rise = plant.next_rise() if not self.placed else None
            if rise is None or rise >= step_end:
                break
            fall = plant.fall_delay()
            plant.rise()
            dut.rise_fs.value = max(round((rise - now_fs() * FS) / FS), 0)
            dut.fall_fs.value = round(fall / FS)
            dut.rise_request.value = plant_request(len(plant.rises))
            self.placed = True

            # A second edge in the same step needs the words of this one, so wait 1 ps past it
            if rise + 12 / freq < step_end:
                await Timer(max(round((rise - now_fs() * FS) / FS), 0) + SETTLE_FS, "fs")
                plant.start_count(*self.words())
                self.placed = False

        # Move the detector's sample by its noise
        dut.sample_fs.value = round((SAMPLE_LEAD + plant.noise()) / FS)
        self.record(freq)

    def record(self, freq):
        for name in RECORDED:
            self.records[name].append(self.pin[name])
        self.records["freq"].append(freq)

    async def cycles(self, count):
        """Wait `count` reference cycles."""
        await Timer(count * TREF_FS, "fs")
        if self.error is not None:
            raise BenchError(f"plant stopped: {self.error}")

    async def until(self, name, value, limit, poll=16):
        """Wait until the recorded output `name` reads `value`; the cycle it did, or None within `limit` cycles."""
        start = self.cycle
        seen = start
        while self.cycle - start < limit:
            await self.cycles(poll)
            samples = self.records[name]
            for index in range(seen, len(samples)):
                if samples[index] == value:
                    return index
            seen = len(samples)
        return None

    def phase_errors(self, first, last):
        """fdiv phase error at each reference edge from cycle `first` up to `last` (s)."""
        return self.plant.phase_errors([self.ref_edge(k) for k in range(first, last)])

    async def access(self, address, data=None):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = data or 0
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await Timer(4, "ns")
        await ReadOnly()
        error = self.read("pslverr")
        value = self.read("prdata")
        await RisingEdge(dut.pclk)
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value, error

    async def write(self, address, data):
        """APB write; True when the block refused it."""
        _, error = await self.access(address, data)
        return bool(error)

    async def read_register(self, address):
        value, error = await self.access(address)
        if error:
            raise BenchError(f"read of 0x{address:02X} raised pslverr")
        return value

    async def status(self):
        word = await self.read_register(STATUS)
        return {
            "lock": word & 1, "loss": word >> 1 & 1, "cal_fail": word >> 2 & 1, "headroom": word >> 3 & 1,
            "gear": word >> 4 & 1, "refused": word >> 5 & 1, "band": word >> 8 & 0xF, "state": word >> 12 & 0xF,
            "dac": word >> 16 & 0x3FF,
        }

    async def reset(self):
        """Apply both resets with the clocks running, then release them."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.presetn.value = 0
        await self.cycles(4)
        dut.rst_n.value = 1
        dut.presetn.value = 1
        await self.cycles(4)


def plant_request(count):
    return count & 0xFFFFFFFF
