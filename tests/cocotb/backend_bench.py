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
READ_POINT_NS = PERIOD_NS / 2 + READ_DELAY_NS   # after the rising edge
SETTLE_PS = 10              # after an EN edge, before the outputs are read
RESET_CYCLES = 3
OUTPUTS = ("code", "over", "under", "valid", "boost", "scan_out")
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
    and its code stands after edge s + 2.

    Cycle n is the n-th rising edge after EN rose. EN reaches the clock gate through two
    flops, so the gated clock starts on cycle 3 and the wake-up counter holds k after
    cycle k + 2. VALID and the first code come on cycle WAKE_CYCLES + 3, and BOOST falls
    on cycle BOOST_CYCLES + 2."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = 0
        self.mismatches = []
        self.edge = 0
        self.rises = 0          # rising edges so far, counted at the edge itself
        self.samples = {}       # slot: Sample
        self.references = {}    # slot: model's reference code
        self.patterns = {}      # slot: model's {coarse, fine}
        self.scan = {}          # edge: scan_out after it
        self.read_back = {}     # edge: every output after it
        self.low_edges = set()  # edges that sampled rst_n low
        self.en_high = False
        self.en_rise = None     # rising edges before EN last rose
        self.clock = None
        self.valid_cycle = int(dut.dut.WAKE_CYCLES.value) + 3
        self.boost_cycle = int(dut.dut.BOOST_CYCLES.value) + 2

    @classmethod
    async def start(cls, dut, name):
        bench = cls(dut, name)
        await bench.power_up()
        return bench

    async def power_up(self):
        """Clock running, EN raised after two edges low, rst_n low for the first edges
        after it, and the stream starting once VALID is high."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.test_mode.value = 0
        dut.strobe.value = 0
        dut.raw_select.value = 0
        dut.raw_fine.value = 0
        dut.raw_coarse.value = 0
        dut.vin.value = 32.5 * LSB - 0.5
        await self.set_en(0)
        self.start_clock()
        for _ in range(2):
            await self.next_edge()
        await self.set_en(1, READ_DELAY_NS)
        for _ in range(RESET_CYCLES):
            await self.next_edge()
        self.low_edges = set()
        dut.rst_n.value = 1
        for _ in range(2):
            await self.next_edge()
        while self.cycle(self.edge) < self.valid_cycle:
            await self.next_edge()

    def start_clock(self):
        self.clock = Clock(self.dut.clk, PERIOD_NS, unit="ns")
        self.clock.start()

    def cycle(self, edge):
        return edge - self.en_rise if self.en_high else None

    def outputs(self):
        return {name: read(getattr(self.dut, name)) for name in OUTPUTS}

    # ENABLE
    async def set_en(self, level, delay_ns=0):
        """Drives EN after delay_ns and checks the outputs that must follow it at once.
        Returns the outputs just before the change."""
        if delay_ns:
            await Timer(delay_ns, unit="ns")
        before = self.outputs()
        self.dut.en.value = level
        self.en_high = bool(level)
        if level:
            self.en_rise = self.rises
        await Timer(SETTLE_PS, unit="ps")
        after = self.outputs()
        when = f"EN {'rise' if level else 'fall'} after edge {self.rises}"
        for name in OUTPUTS:
            want = int(name == "boost" and bool(level))
            self.compare(f"{name} at once after the {when}", after[name], want)
        if level:
            self.compare(f"boost before the {when}", before["boost"], 0)
        return before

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
        self.rises += 1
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
        self.read_back[edge] = self.outputs()

        # POWER-DOWN AND WAKE-UP
        # VALID marks the codes of conversions, so it also waits for a reset to clear.
        cycle = self.cycle(edge)
        if cycle is None:
            for name in OUTPUTS:
                self.compare(f"{name} with EN low at edge {edge}", read(getattr(dut, name)), 0)
            return
        awake = cycle >= self.valid_cycle
        converting = awake and edge not in self.low_edges and edge - 1 not in self.low_edges
        self.compare(f"valid at edge {edge}, cycle {cycle}", read(dut.valid), int(converting))
        self.compare(f"boost at edge {edge}, cycle {cycle}", read(dut.boost), int(cycle < self.boost_cycle))

        # The first edge after a reset decodes the cleared registers: code 0 and no flag.
        if edge in self.low_edges:
            for name in ("code", "under", "over", "scan_out"):
                self.compare(f"{name} in reset at edge {edge}", read(getattr(dut, name)), 0)
        elif edge - 1 in self.low_edges:
            for name in ("code", "under", "over"):
                self.compare(f"{name} on the first edge after reset ({edge})", read(getattr(dut, name)), 0)
        elif not awake:
            for name in ("code", "under", "over"):
                self.compare(f"{name} while waking at edge {edge}, cycle {cycle}", read(getattr(dut, name)), 0)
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

    def check_scan(self, source, loaded_slot, strobe_slot, bits=SCAN_BITS):
        """The first bits of the word registered at loaded_slot, read from the edge after
        the strobe on, holding while test mode is off."""
        word = self.samples[loaded_slot].raw
        if word is None:
            word = self.patterns[loaded_slot]
        slot = strobe_slot
        for bit in range(bits):
            if bit > 0:
                slot += 1
                while not self.samples[slot].test_mode:
                    self.compare(f"{source} word bit {bit - 1} held at edge {slot + 1}",
                                 self.scan[slot + 1], None if word is None else word >> bit - 1 & 1)
                    slot += 1
            self.compare(f"{source} word bit {bit} at edge {slot + 1}", self.scan[slot + 1],
                         None if word is None else word >> bit & 1)

    def finish(self):
        with open(os.environ["LOGIC_CHECKS"], "a") as handle:
            handle.write(f"{self.name} {self.checks} {len(self.mismatches)}\n")
        for line in self.mismatches[:20]:
            self.dut._log.error(line)
        if self.mismatches:
            raise AssertionError(f"{len(self.mismatches)} of {self.checks} checks failed")


@cocotb.test()
async def en_low_clock_stopped(dut):
    bench = Bench(dut, "en_low_clock_stopped")

    # POWER-UP
    # Every flop starts unknown. EN low with CLK held low must clear every output with
    # no clock edge, and EN high alone may only raise BOOST.
    dut.clk.value = 0
    dut.rst_n.value = 1
    dut.test_mode.value = 0
    dut.strobe.value = 0
    dut.raw_select.value = 1
    dut.raw_fine.value = 0xFFFF
    dut.raw_coarse.value = 0x3F
    await bench.set_en(0, 1)
    await Timer(1, unit="us")
    for name, value in bench.outputs().items():
        bench.compare(f"{name} 1 us after EN fell with CLK stopped", value, 0)
    await bench.set_en(1)
    await Timer(1, unit="us")
    for name, value in bench.outputs().items():
        bench.compare(f"{name} 1 us after EN rose with CLK stopped", value, int(name == "boost"))

    # STOPPED AFTER CONVERTING
    # A code above 0 and the scan register loaded with ones, then CLK stopped low or
    # high before EN falls.
    for stop_high in (False, True):
        await bench.power_up()
        await bench.run([Sample(20.5, raw=(1 << SCAN_BITS) - 1, checked=False),
                         Sample(45.5, test_mode=True, strobe=True), Sample(45.5)])
        if stop_high:
            await Timer(PERIOD_NS - READ_POINT_NS + 1, unit="ns")
        bench.clock.stop()
        await Timer(2 * PERIOD_NS, unit="ns")
        level = "high" if stop_high else "low"
        bench.compare(f"CLK stopped {level}", read(dut.clk), int(stop_high))
        before = await bench.set_en(0)
        bench.compare(f"code before EN fell, CLK {level}", before["code"], 45)
        bench.compare(f"scan_out before EN fell, CLK {level}", before["scan_out"], 1)
        bench.compare(f"valid before EN fell, CLK {level}", before["valid"], 1)
        await Timer(1, unit="us")
        for name, value in bench.outputs().items():
            bench.compare(f"{name} 1 us after EN fell, CLK {level}", value, 0)
    bench.finish()


@cocotb.test()
async def en_rise_phases(dut):
    bench = await Bench.start(dut, "en_rise_phases")
    draw = random.Random(SEED + 3)

    # EN falls in the low phase, stays low for three edges and rises at eight points of
    # the period. The first code must be the sample of cycle WAKE_CYCLES + 1.
    wake_cycles = bench.valid_cycle - 3
    for step in range(8):
        phase = (step + 0.5) * PERIOD_NS / 8
        await bench.set_en(0, READ_DELAY_NS)
        await bench.run([Sample(0.5, checked=False)])
        rise = cocotb.start_soon(bench.set_en(1, (phase - READ_POINT_NS) % PERIOD_NS))
        await bench.run([Sample(draw.randrange(1, CODES) + 0.5) for _ in range(bench.valid_cycle + 4)])
        await rise
        first = bench.en_rise
        where = f"EN rising {phase:g} ns after edge {first}"
        valid_edges = [edge for edge in range(first + 1, bench.edge + 1) if bench.read_back[edge]["valid"] == 1]
        boost_edges = [edge for edge in range(first + 1, bench.edge + 1) if bench.read_back[edge]["boost"] == 1]
        bench.compare(f"first VALID cycle, {where}", valid_edges[0] - first if valid_edges else None,
                      bench.valid_cycle)
        bench.compare(f"last BOOST cycle, {where}", boost_edges[-1] - first if boost_edges else None,
                      bench.boost_cycle - 1)
        bench.compare(f"first code, {where}", bench.read_back[first + bench.valid_cycle]["code"],
                      bench.references[first + wake_cycles + 1])
    bench.finish()


@cocotb.test()
async def en_fall_mid_conversion(dut):
    bench = await Bench.start(dut, "en_fall_mid_conversion")
    draw = random.Random(SEED + 4)

    # EN falls just after a rising edge, in the high phase and in the low phase, while
    # codes above 0 stream out. Each time the stream goes on through the wake-up.
    for delay in (PERIOD_NS - READ_POINT_NS + 0.2, PERIOD_NS - READ_POINT_NS + 2.5, 2.0):
        stream = [Sample(draw.randrange(1, CODES) + 0.5) for _ in range(8)]
        fall = cocotb.start_soon(bench.set_en(0, 3 * PERIOD_NS + delay))
        await bench.run(stream)
        before = await fall
        where = f"EN falling {(READ_POINT_NS + delay) % PERIOD_NS:g} ns after an edge"
        bench.compare(f"valid before {where}", before["valid"], 1)
        bench.allow(f"code before {where}", before["code"], set(range(1, CODES)))
        await bench.run(centres(draw, 3))
        await bench.set_en(1, READ_DELAY_NS)
        await bench.run(centres(draw, bench.valid_cycle + 8))
    bench.finish()


@cocotb.test()
async def en_fall_mid_scan(dut):
    bench = await Bench.start(dut, "en_fall_mid_scan")
    draw = random.Random(SEED + 5)

    # A word of ones is strobed and shifted out for eight edges when EN falls. With EN
    # high again and test mode kept, the register shifts zeros until a new strobe.
    shifts_before = 8
    loaded = Sample(20.5, raw=(1 << SCAN_BITS) - 1, test_mode=True, checked=False)
    strobe = Sample(30.5, test_mode=True, strobe=True)
    shifts = [Sample(draw.randrange(CODES) + 0.5, test_mode=True) for _ in range(SCAN_BITS)]
    strobe_slot = bench.edge + 2
    fall = cocotb.start_soon(bench.set_en(0, (shifts_before + 2) * PERIOD_NS + 1.5))
    await bench.run([loaded, strobe] + shifts)
    before = await fall
    bench.compare("scan_out before EN fell", before["scan_out"], 1)
    bench.check_scan("ones", strobe_slot - 1, strobe_slot, bits=shifts_before)

    await bench.set_en(1, READ_DELAY_NS)
    await bench.run([Sample(draw.randrange(CODES) + 0.5, test_mode=True) for _ in range(bench.valid_cycle)])
    cleared = [bench.scan[edge] for edge in range(strobe_slot + shifts_before + 1, bench.edge + 1)]
    bench.compare("scan_out from EN falling to the new strobe", cleared, [0] * len(cleared))

    # NEW WORD
    lead = Sample(draw.randrange(CODES) + 0.5, test_mode=True)
    loaded = Sample(20.5, raw=draw.getrandbits(SCAN_BITS), test_mode=True, checked=False)
    strobe = Sample(draw.randrange(CODES) + 0.5, test_mode=True, strobe=True)
    shifts = [Sample(draw.randrange(CODES) + 0.5, test_mode=True) for _ in range(SCAN_BITS)]
    first = bench.edge + 1
    await bench.run([lead, loaded, strobe] + shifts)
    bench.check_scan("random after wake-up", first + 1, first + 2)
    await bench.run(centres(draw, 8))
    bench.finish()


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
        bench.check_scan(source, loaded_slot, strobe_slot)
    bench.finish()
