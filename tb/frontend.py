"""The model as the analog front end of eight DQs, driving the logic's ck1g and data."""

import numpy as np
import cocotb
from cocotb.triggers import RisingEdge, Timer

from maywake import measurements, prbs

DQS = 8
SLICES = 4
WORD_BITS = 16
FRAME = 0x000000FF
FRAME_BITS = 32
# the strobe toggles this many bits ahead of the first burst bit
PREAMBLE_BITS = 16
FLIP_BLOCK = 4096

BURST, VTT, PRBS = 0, 1, 2

PRBS_BITS = np.array(prbs.prbs7(127), dtype=np.uint8)
FRAME_ARRAY = np.array([(FRAME >> index) & 1 for index in range(FRAME_BITS)], dtype=np.uint8)


def ck1g_half_ps(ui_ps):
    """Half of ck1g's period of 16 UI in whole ps, the simulator's step: 500 ps at 16 Gb/s
    and 444 ps at 18 Gb/s, where ck1g runs at 1.126 GHz rather than 1.125 GHz."""
    return round(8 * ui_ps)


def strobe_period_ps(ui_ps):
    return 2 * ui_ps


def burst_bits(start, count):
    """Bits start .. start+count-1 of a read burst: line low before it, the frame word,
    then PRBS7 data."""
    index = np.arange(start, start + count)
    bits = PRBS_BITS[np.mod(index - FRAME_BITS, 127)]
    in_frame = (index >= 0) & (index < FRAME_BITS)
    bits = np.where(in_frame, FRAME_ARRAY[np.clip(index, 0, FRAME_BITS - 1)], bits)
    return np.where(index < 0, 0, bits).astype(np.uint8)


def prbs_bits(start, count):
    return PRBS_BITS[np.mod(np.arange(start, start + count), 127)]


def field(value, index, width):
    return (value >> (index * width)) & ((1 << width) - 1)


def dfe_codes(value):
    """dfe[5:0] as (branch 0 code, branch 1 code)."""
    return field(value, 0, 3), field(value, 1, 3)


def fine_values(value, dq):
    """Signed fine values [slice][branch] of one DQ from fine[319:0]."""
    return tuple(tuple(measurements.fine_value(field(value, 8 * dq + 2 * k + branch, 5)) for branch in range(2))
                 for k in range(SLICES))


def forced_branch(value):
    """force[1:0] as the branch that every select takes, or None when free."""
    if value == 3:
        raise ValueError("force[1:0] = 3 forces both branches at once")
    return {0: None, 1: 0, 2: 1}[value]


class Lane:
    """One DQ: its ck1g, its words, and the error draws of its present codes."""

    def __init__(self, byte, index, seed, latency_ps):
        self.dq = byte.dq(index)
        self.index = index
        self.link = self.dq.link
        self.rng = np.random.default_rng(seed)
        self.latency_ps = latency_ps
        self.flips = {}
        self.position = {}
        self.sent = []
        self.cycle = 0

    def start_delay_ps(self, code):
        strobe = self.link.corner.strobe
        added = self.link.added_delay_ps(code)
        return (self.latency_ps + strobe.insertion_ps + added + self.link.skew_ps
                + strobe.settle_cycles * strobe_period_ps(self.link.ui_ps))

    def draw_flips(self, code, dfe, trims, fines):
        key = (code, dfe, tuple(trims), fines)
        position = self.position.get(key, FLIP_BLOCK)
        if position + WORD_BITS > FLIP_BLOCK:
            flips = self.dq.receive([0] * FLIP_BLOCK, code, dfe, list(trims), self.rng, fines)
            self.flips[key] = np.array(flips, dtype=np.uint8)
            position = 0
        self.position[key] = position + WORD_BITS
        return self.flips[key][position:position + WORD_BITS]

    def entry(self, pattern, code, dfe, trims, fines=None, force=None):
        """The 16 bits of the present ck1g cycle, data0 the oldest."""
        if pattern == VTT:
            bits = []
            for _ in range(WORD_BITS // SLICES):
                bits += self.dq.decide_at_vtt(list(trims), self.rng, dfe, fines, force)
            bits = np.array(bits, dtype=np.uint8)
            self.sent.append(None)
        else:
            start = WORD_BITS * self.cycle - PREAMBLE_BITS + self.dq.boundary_bits(code)
            ideal = burst_bits(start, WORD_BITS) if pattern == BURST else prbs_bits(start, WORD_BITS)
            bits = ideal ^ self.draw_flips(code, dfe, trims, fines)
            self.sent.append((start, ideal))
        self.cycle += 1
        return int(np.dot(bits.astype(np.int64), 1 << np.arange(WORD_BITS)))


class ByteFrontEnd:
    """ck1g of each DQ runs only while en is high and the gate is open, from a strobe
    latency after the gate opens; a DQ whose code lost its pulses, or a silent DQ,
    gives no ck1g."""

    def __init__(self, dut, byte, seed=1, latency_ps=3000, phase_ps=None):
        self.dut = dut
        self.byte = byte
        phase_ps = phase_ps or [0.0] * DQS
        self.lanes = [Lane(byte, index, seed * 100 + index, latency_ps + phase_ps[index])
                      for index in range(DQS)]
        self.ck1g = 0
        self.data = 0
        self.openings = 0
        self.words = [0] * DQS

    def set_latency(self, latency_ps, phase_ps=None):
        for lane in self.lanes:
            lane.latency_ps = latency_ps + (phase_ps[lane.index] if phase_ps else 0.0)

    def start(self):
        self.dut.ck1g.value = 0
        self.dut.data.value = 0
        cocotb.start_soon(self.watch_gate())

    def open(self):
        return int(self.dut.en.value) == 1 and int(self.dut.gate.value) == 1

    async def watch_gate(self):
        while True:
            await RisingEdge(self.dut.gate)
            if int(self.dut.en.value) != 1:
                continue
            self.openings += 1
            opening = self.openings
            deskew = int(self.dut.deskew.value)
            for lane in self.lanes:
                code = field(deskew, lane.index, 6)
                if not lane.dq.pulses_lost(code):
                    cocotb.start_soon(self.run_ck1g(lane, code, opening))

    async def run_ck1g(self, lane, code, opening):
        await Timer(round(lane.start_delay_ps(code)), unit="ps")
        lane.cycle = 0
        lane.sent = []
        bit = 1 << lane.index
        half_ps = ck1g_half_ps(lane.link.ui_ps)
        while self.open() and self.openings == opening:
            pattern = int(self.dut.pattern.value)
            trims = [field(int(self.dut.trim.value), 4 * lane.index + k, 5) for k in range(SLICES)]
            dfe = dfe_codes(int(self.dut.dfe.value))
            fines = fine_values(int(self.dut.fine.value), lane.index)
            force = forced_branch(int(self.dut.force.value))
            word = lane.entry(pattern, code, dfe, trims, fines, force)
            self.data = (self.data & ~(0xFFFF << (16 * lane.index))) | (word << (16 * lane.index))
            self.dut.data.value = self.data
            self.words[lane.index] += 1
            await Timer(half_ps, unit="ps")
            self.ck1g |= bit
            self.dut.ck1g.value = self.ck1g
            await Timer(half_ps, unit="ps")
            self.ck1g &= ~bit
            self.dut.ck1g.value = self.ck1g
