import os
import random
from dataclasses import dataclass

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import Logic

LSB = 0.015625              # V differential
PERIOD_NS = 10
READ_DELAY_NS = 1           # after the falling edge, once the comparators have decided
RESET_CYCLES = 3
CODES = 64
FINE_BITS = 16
SCAN_BITS = 22
SEED = 11


@dataclass
class Sample:
    x: float                    # input in LSB, taken by the model at its sampling edge
    fine_flip: int = 0          # bits inverted in the model's comparator states
    coarse_flip: int = 0
    raw: int | None = None      # {coarse, fine} replacing the model's states
    tolerance: int = 0          # codes the output may stand off the model's
    checked: bool = True
    reset: bool = False         # rst_n low at the edge that registers this sample
    test_mode: bool = False
    strobe: bool = False
    label: str = ""

    def drives_raw(self):
        return self.raw is not None or self.fine_flip != 0 or self.coarse_flip != 0


def read(handle, signed=False):
    value = handle.value
    if isinstance(value, int):
        return value
    if not value.is_resolvable:
        return None
    if isinstance(value, Logic):
        return int(value)
    return value.to_signed() if signed else value.to_unsigned()


def centres(draw, count):
    return [Sample(draw.randrange(CODES) + 0.5) for _ in range(count)]


class Bench:
    """Streams one sample per clock through the model and the back end. Slot s is the
    model's sample at rising edge s; its comparator states are registered at edge s + 1
    and its code stands after edge s + 2."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = 0
        self.mismatches = []
        self.edge = 0
        self.samples = {}       # slot: Sample
        self.references = {}    # slot: model's reference code
        self.patterns = {}      # slot: model's {coarse, fine}
        self.scan = {}          # edge: scan_out after it
        self.low_edges = set()  # edges that sampled rst_n low

    @classmethod
    async def start(cls, dut, name):
        bench = cls(dut, name)
        dut.rst_n.value = 0
        dut.test_mode.value = 0
        dut.strobe.value = 0
        dut.raw_select.value = 0
        dut.raw_fine.value = 0
        dut.raw_coarse.value = 0
        dut.vin.value = 32.5 * LSB - 0.5
        Clock(dut.clk, PERIOD_NS, unit="ns").start()
        for _ in range(RESET_CYCLES):
            await bench.next_edge()
        bench.low_edges = set()
        dut.rst_n.value = 1
        for _ in range(2):
            await bench.next_edge()
        return bench

    # STREAM
    async def run(self, samples):
        first = self.edge + 1
        for number, sample in enumerate(samples):
            self.samples[first + number] = sample
        for _ in range(len(samples) + 2):
            upcoming = self.samples.get(self.edge + 1)
            if upcoming is not None:
                self.dut.vin.value = upcoming.x * LSB - 0.5
            self.drive(self.samples.get(self.edge))
            await self.next_edge()
        self.drive(None)

    def drive(self, sample):
        dut = self.dut
        if sample is None:
            dut.raw_select.value = 0
            dut.rst_n.value = 1
            dut.test_mode.value = 0
            dut.strobe.value = 0
            return
        pattern = self.patterns[self.edge]
        if sample.raw is not None:
            word = sample.raw
        elif pattern is None:
            self.compare(f"model comparator states at slot {self.edge}", pattern, "known")
            word = 0
        else:
            word = pattern ^ (sample.coarse_flip << FINE_BITS) ^ sample.fine_flip
        dut.raw_fine.value = word & 0xFFFF
        dut.raw_coarse.value = word >> FINE_BITS
        dut.raw_select.value = int(sample.drives_raw())
        dut.rst_n.value = int(not sample.reset)
        dut.test_mode.value = int(sample.test_mode)
        dut.strobe.value = int(sample.strobe)

    async def next_edge(self):
        dut = self.dut
        await RisingEdge(dut.clk)
        if not dut.rst_n.value:
            self.low_edges.add(self.edge + 1)
        await FallingEdge(dut.clk)
        await Timer(READ_DELAY_NS, unit="ns")
        self.edge += 1
        edge = self.edge

        fine = read(dut.model_fine)
        coarse = read(dut.model_coarse)
        self.references[edge] = read(dut.reference_code, signed=True)
        self.patterns[edge] = None if fine is None or coarse is None else coarse << FINE_BITS | fine
        self.scan[edge] = read(dut.scan_out)

        # The first edge after a reset decodes the cleared registers: code 0 and no flag.
        if edge in self.low_edges:
            for name in ("code", "under", "over", "scan_out"):
                self.compare(f"{name} in reset at edge {edge}", read(getattr(dut, name)), 0)
        elif edge - 1 in self.low_edges:
            for name in ("code", "under", "over"):
                self.compare(f"{name} on the first edge after reset ({edge})", read(getattr(dut, name)), 0)
        elif edge - 2 in self.samples:
            self.check_code(edge - 2)

    # CHECKS
    def compare(self, what, got, want):
        self.checks += 1
        if got != want:
            self.mismatches.append(f"{what}: {got}, expected {want}")

    def allow(self, what, got, allowed):
        self.checks += 1
        if got not in allowed:
            self.mismatches.append(f"{what}: {got}, expected one of {sorted(allowed)}")

    def check_code(self, slot):
        sample = self.samples[slot]
        if not sample.checked:
            return
        dut = self.dut
        reference = self.references[slot]
        what = f"{sample.label or 'x'}={sample.x:g} (slot {slot})"
        code, under, over = read(dut.code), read(dut.under), read(dut.over)
        if reference is None:
            self.compare(f"{what} model reference code", reference, "a number")
            return
        if sample.tolerance == 0:
            self.compare(f"{what} code", code, reference)
            self.compare(f"{what} under", under, int(sample.x < 0))
            self.compare(f"{what} over", over, int(sample.x >= CODES))
            return
        near = set(range(reference - sample.tolerance, reference + sample.tolerance + 1))
        self.allow(f"{what} code", code, near & set(range(CODES)))
        self.allow(f"{what} under", under, {0, 1} if 0 in near else {0})
        self.allow(f"{what} over", over, {0, 1} if CODES - 1 in near else {0})

    def finish(self):
        with open(os.environ["LOGIC_CHECKS"], "a") as handle:
            handle.write(f"{self.name} {self.checks} {len(self.mismatches)}\n")
        for line in self.mismatches[:20]:
            self.dut._log.error(line)
        if self.mismatches:
            raise AssertionError(f"{len(self.mismatches)} of {self.checks} checks failed")


@cocotb.test()
async def every_code(dut):
    bench = await Bench.start(dut, "every_code")
    draw = random.Random(SEED)

    # CODE CENTRES
    ascending = [Sample(k + 0.5) for k in range(CODES)]
    shuffled = list(ascending)
    draw.shuffle(shuffled)
    await bench.run(ascending + shuffled)

    # OFF CENTRE
    # Close to both transitions of each code next to a coarse threshold, then at random
    # points kept 0.02 LSB clear of every transition.
    near = [k + offset for k in (0, 7, 8, 15, 16, 23, 24, 31, 32, 39, 40, 47, 48, 55, 56, 63)
            for offset in (0.1, 0.9)]
    spread = []
    while len(spread) < 100:
        x = draw.uniform(0.0, CODES)
        if abs(x - round(x)) > 0.02:
            spread.append(x)
    await bench.run([Sample(x) for x in near + spread])
    bench.finish()


@cocotb.test()
async def bubbles(dut):
    bench = await Bench.start(dut, "bubbles")

    # One fine bit inverted at each place of each code. A bit that is three or more
    # places from the edge is removed, and one at the edge may move the code by one.
    samples = []
    for k in range(CODES):
        edge_bit = k % FINE_BITS                  # last bit equal to t_0
        for bit in range(FINE_BITS):
            distance = (bit - edge_bit) % FINE_BITS
            samples.append(Sample(k + 0.5, fine_flip=1 << bit,
                                  tolerance=0 if 3 <= distance <= 14 else 1,
                                  label=f"bit {bit} flipped, x"))
    await bench.run(samples)
    bench.finish()


@cocotb.test()
async def out_of_range(dut):
    bench = await Bench.start(dut, "out_of_range")
    points = [-200.0, 32.5, -1.0, 300.0, 0.5, 64.5, 63.5, -200.0, 300.0, -1.0, 64.5, 31.5]
    await bench.run([Sample(x) for x in points])
    for slot, sample in bench.samples.items():
        if sample.x < 0 or sample.x >= CODES:
            bench.compare(f"model reference at x={sample.x:g}", bench.references[slot],
                          0 if sample.x < 0 else CODES - 1)
    bench.finish()


@cocotb.test()
async def range_end_flags(dut):
    bench = await Bench.start(dut, "range_end_flags")

    # The coarse comparator at 0 or 64 is inverted so that it disagrees with t_0. A flag
    # must still follow the side of the range that t_0 gives, in either order.
    ends = [(0.2, 0), (-0.2, 0), (63.8, 5), (64.2, 5)]
    samples = []
    for order in range(2):
        for x, bit in ends:
            pair = [Sample(x, label="agreeing, x"),
                    Sample(x, coarse_flip=1 << bit, label=f"coarse {bit} disagreeing, x")]
            samples += pair if order == 0 else pair[::-1]
            samples.append(Sample(32.5))
    await bench.run(samples)

    # The model's own end comparator must agree with its t_0, so that the inverted one
    # really disagrees.
    for slot, sample in bench.samples.items():
        if sample.x == 32.5:
            continue
        pattern = bench.patterns[slot]
        bit = 0 if sample.x < 32 else 5
        if pattern is None:
            bench.compare(f"model comparator states at x={sample.x:g}", pattern, "known")
        else:
            bench.compare(f"model coarse {bit} against t_0 at x={sample.x:g}",
                          pattern >> (FINE_BITS + bit) & 1, pattern & 1)
    bench.finish()


@cocotb.test()
async def reset_mid_conversion(dut):
    bench = await Bench.start(dut, "reset_mid_conversion")
    draw = random.Random(SEED + 1)

    # Scan register loaded with ones, so scan_out is high when the reset arrives.
    before = [Sample(45.5), Sample(-200.0), Sample(20.5, raw=(1 << SCAN_BITS) - 1, checked=False),
              Sample(63.5, test_mode=True, strobe=True), Sample(12.5), Sample(300.0), Sample(300.0)]
    held = [Sample(50.5, reset=True), Sample(-200.0, reset=True), Sample(40.5, reset=True)]
    after = centres(draw, 12)
    await bench.run(before + held + after)

    bench.compare("scan_out high before the reset", bench.scan[min(bench.low_edges) - 1], 1)
    bench.compare("edges held in reset", len(bench.low_edges), len(held))
    bench.finish()


@cocotb.test()
async def scan_readout(dut):
    bench = await Bench.start(dut, "scan_readout")
    draw = random.Random(SEED + 2)

    # A random word, then the model's states at x = 37.5. The strobe edge loads the word
    # registered at the edge before it, and each later edge in test mode shifts it by one.
    # The second word is read with a pause out of test mode, in which it must hold.
    words = []
    for source in ("random", "model"):
        if source == "random":
            loaded = Sample(20.5, raw=draw.getrandbits(SCAN_BITS), test_mode=True, checked=False)
        else:
            loaded = Sample(37.5, test_mode=True)
        lead = Sample(draw.randrange(CODES) + 0.5, test_mode=True)
        strobe = Sample(draw.randrange(CODES) + 0.5, test_mode=True, strobe=True)
        pause = 3 if source == "model" else 0
        shifts = [Sample(draw.randrange(CODES) + 0.5, test_mode=True)
                  for _ in range(SCAN_BITS + pause)]
        for sample in shifts[6:6 + pause]:
            sample.test_mode = False
        first = bench.edge + 1
        await bench.run([lead, loaded, strobe] + shifts)
        words.append((source, first + 1, first + 2))

    # NORMAL MODE AGAIN
    await bench.run(centres(draw, 16))

    for source, loaded_slot, strobe_slot in words:
        word = bench.samples[loaded_slot].raw
        if word is None:
            word = bench.patterns[loaded_slot]
        slot = strobe_slot
        for bit in range(SCAN_BITS):
            if bit > 0:
                slot += 1
                while not bench.samples[slot].test_mode:
                    bench.compare(f"{source} word bit {bit - 1} held at edge {slot + 1}",
                                  bench.scan[slot + 1], None if word is None else word >> bit - 1 & 1)
                    slot += 1
            bench.compare(f"{source} word bit {bit} at edge {slot + 1}", bench.scan[slot + 1],
                          None if word is None else word >> bit & 1)
    bench.finish()
