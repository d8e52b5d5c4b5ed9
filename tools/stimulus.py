"""Pin stimulus and expected reads for the sram32x8 transistor benches."""
import json
import sys
from pathlib import Path

from slicenets import slice_net

PERIOD_NS = 10.0
EDGE_NS = 0.1          # source edge; the kit buffers then give the pins their own edges
HOLD_NS = 0.3          # inputs move this long after a rise
SETUP_NS = 0.5         # the access bench moves them this long before a rise
STROBE_NS = 0.2        # Q is sampled this long before the next rise
Q_HOLD_NS = 0.1        # read data stays on Q this long after the next rise
FIRST_RISE_NS = 10.0

PINS = (["clk", "csb", "web", "pd", "rstb"] + [f"a{i}" for i in range(5)]
        + [f"d{i}" for i in range(8)])

# sleep bench: CLK held until the rails settle (about 60 us at ff), then running for a
# short window, its first rises left out of the average
SLEEP_HELD_NS = 120000.0
CLOCK_RUN_RISES = 20
CLOCK_SKIP_RISES = 4

# sequencer: reset into SETTLE, two counted rises, RDY at the second, ISO off at the next fall
WAKE_IDLE_RISES = 3


def checkerboard(addr, inverse=False):
    """Physical checkerboard: 0xFF where A1 xor A0, else 0x00 (bits interleave by A0)."""
    bit = ((addr >> 1) ^ addr) & 1
    return 0xFF if bit != inverse else 0x00


def address_word(addr):
    """A word unique to its address, with bits of both polarities: {~A[2:0], A[4:0]}."""
    return ((~addr & 0x7) << 5) | (addr & 0x1F)


class Program:
    def __init__(self, name, early_inputs=False):
        self.name = name
        self.early_inputs = early_inputs
        self.time = FIRST_RISE_NS          # next rise
        initial = {"csb": 1, "web": 1}
        self.events = {pin: [(0.0, initial.get(pin, 0))] for pin in PINS}
        self.rises = []
        self.clock_held = []               # (from, to) with CLK low
        self.reads = []
        self.wakes = []
        self.quiet = []
        self.accesses = None
        self.window = None
        self.settle = None
        self.clock_window = None
        self.start_retained = False
        self.ic_lines = []
        self.collapsed = None
        self.state = {pin: initial.get(pin, 0) for pin in PINS}
        self.last_q = 0

    # pin changes
    def set_now(self, t, **levels):
        for pin, level in levels.items():
            if self.state[pin] != level:
                if t == 0.0 and len(self.events[pin]) == 1:
                    self.events[pin] = [(0.0, level)]
                    self.state[pin] = level
                    continue
                if t <= self.events[pin][-1][0]:
                    raise ValueError(f"{pin} changes at {t} ns, not after its last change")
                self.events[pin].append((t, level))
                self.state[pin] = level

    def input_time(self):
        if self.early_inputs:
            return self.time - SETUP_NS
        return self.previous_rise() + HOLD_NS

    def previous_rise(self):
        return self.rises[-1] if self.rises else 0.0

    def rise(self):
        t = self.time
        self.rises.append(t)
        self.time += PERIOD_NS
        return t

    # operations
    def cycle(self, csb, web, addr=0, data=None):
        t_in = self.input_time()
        levels = dict(csb=csb, web=web)
        for i in range(5):
            levels[f"a{i}"] = (addr >> i) & 1
        if data is not None:
            for i in range(8):
                levels[f"d{i}"] = (data >> i) & 1
        self.set_now(t_in, **levels)
        return self.rise()

    def idle(self, count=1):
        for _ in range(count):
            t = self.cycle(1, 1, 0)
        return t

    def reset(self):
        """RSTB low over the first rise, then the sequencer's settle into RUN. RSTB starts high
        and falls after t = 0: the co-simulated RTL sees no edge on a level held from t = 0."""
        self.set_now(0.0, rstb=1)
        self.set_now(1.0, rstb=0)
        self.rise()
        self.set_now(self.previous_rise() + HOLD_NS, rstb=1)
        self.idle(WAKE_IDLE_RISES)

    def write(self, addr, data):
        return self.cycle(0, 0, addr, data)

    def read(self, addr, expect, group):
        t = self.cycle(0, 1, addr)
        self.reads.append({"t_clk": t, "t_strobe": t + PERIOD_NS - STROBE_NS,
                           "addr": addr, "expect": expect, "group": group})
        if self.accesses is not None:
            self.accesses.append({"t_clk": t, "before": self.last_q, "after": expect})
        self.last_q = expect
        return t

    def held(self, op, group):
        """A deselected cycle or a write, with Q still showing the last read."""
        t = op()
        self.reads.append({"t_clk": t, "t_strobe": t + PERIOD_NS - STROBE_NS,
                           "addr": None, "expect": self.last_q, "group": group})
        return t

    def power_down(self, hold_ns, edge_op=None, edge_group=None):
        """PD sampled with edge_op at one rise; one more high pulse; CLK held low hold_ns;
        PD released, CLK restarted, idle until RDY, then the wake record for the next read."""
        self.set_now(self.input_time(), pd=1)
        if edge_op is None:
            self.idle()
        else:
            edge_op()
        if edge_group is not None:
            self.reads[-1]["group"] = edge_group
        self.idle()                                    # the pulse after RDY fell
        self.quiet_from = None
        held_from = self.previous_rise() + PERIOD_NS / 2
        release = held_from + hold_ns
        self.clock_held.append((held_from, release))
        self.release_pd(release)

    def release_pd(self, release):
        self.set_now(release, pd=0, csb=1, web=1)
        self.time = release + PERIOD_NS - HOLD_NS      # the worst case: PD just after an edge
        self.idle(WAKE_IDLE_RISES)
        self.pending_wake = release
        self.last_q = 0

    def retained_start(self, hold_ns, pattern):
        """Begin in RETAIN with collapsed rails: no reset, CLK low, PD high. The cells hold
        pattern(addr) on VDD and the raised VSSA; VDDP, bitlines and data lines sit at 0 V."""
        self.start_retained = True
        self.ic_lines = collapsed_ic(pattern)
        self.collapsed = {"t": hold_ns, "low": COLLAPSED_LOW, "high": {"v(xcore.vssa)": VSSA_HIGH}}
        self.set_now(0.0, rstb=1, pd=1)
        self.clock_held.append((0.0, hold_ns))
        self.release_pd(hold_ns)

    def first_read_after_wake(self, addr, expect, group):
        release = self.pending_wake
        t = self.read(addr, expect, group)
        self.wakes.append({"t_release": release, "t_clk": t, "expect": expect})
        self.quiet.append({"from": release, "to": t})
        return t

    # output
    def clock_events(self):
        points = [(0.0, 0)]
        for t in self.rises:
            points += [(t, 1), (t + PERIOD_NS / 2, 0)]
        return points

    def end_time(self):
        return self.time + PERIOD_NS

    def pwl(self, events):
        """PWL text with EDGE_NS edges and levels in units of {vdd}."""
        items = []
        level = events[0][1]
        items.append(f"0 {self.volts(level)}")
        for t, new in events[1:]:
            if new == level:
                continue
            items.append(f"{t:.4f}n {self.volts(level)}")
            items.append(f"{t + EDGE_NS:.4f}n {self.volts(new)}")
            level = new
        return " ".join(items)

    @staticmethod
    def volts(level):
        return "{vdd}" if level else "0"

    def write_files(self, folder, figures):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        lines = [f"* stimulus '{self.name}', generated by tools/stimulus.py: do not edit"]
        for pin in PINS:
            events = self.clock_events() if pin == "clk" else self.events[pin]
            lines.append(f"vstim_{pin} s_{pin} 0 pwl({self.pwl(events)})")
        lines.append(f".csparam tstop={self.end_time() * 1e-9:.6e}")
        lines += self.ic_lines
        (folder / f"{self.name}.sp").write_text("\n".join(lines) + "\n")
        expect = {"bench": self.name, "period_ns": PERIOD_NS, "end_ns": self.end_time(),
                  "reads": self.reads, "wakes": self.wakes, "quiet": self.quiet,
                  "accesses": self.accesses, "window": self.window, "settle": self.settle,
                  "clock_window": self.clock_window,
                  "start_retained": self.start_retained, "clock_held": self.clock_held,
                  "collapsed": self.collapsed,
                  "figures": figures}
        (folder / f"{self.name}.json").write_text(json.dumps(expect, indent=1) + "\n")


# collapsed retention state: VSSA starts above the highest settled value of the sleep bench
VSSA_IC = 0.7
VSSA_HIGH = 0.3       # still raised when PD is released, or the wake is not from collapse
COLLAPSED_LOW = ["v(xcore.vddp)", "v(xcore.bl0)", "v(xcore.blb15)", "v(xcore.dl0)"]


def cell_node(addr, bit, node):
    """A cell's node: column 0 of each bit is in the drawn slice, column 1 a schematic."""
    row, column = addr >> 1, addr & 1
    if column == 0:
        return slice_net(bit, "xcol", f"xc{row}", node)
    return f"v(xcore.xcolumn{bit}.xc{row}.{node})"


def collapsed_ic(pattern):
    lines = ["* collapsed retention state"]
    lines.append(f".ic v(xcore.vddp)=0 v(xcore.vssa)={VSSA_IC}")
    # the co-simulated outputs read 0 until the first time step: hold the modes meanwhile
    lines.append(".ic v(sleep)={vdd} v(b_sleep)={vdd} v(xcore.xpower.sleepb)=0 "
                 "v(xcore.xpower.hg)={vdd} v(foot)=0 v(b_foot)=0 v(iso)={vdd} v(qclr)={vdd}")
    lines.append(".ic " + " ".join(f"v(xcore.bl{c})=0 v(xcore.blb{c})=0" for c in range(16)))
    lines.append(".ic " + " ".join(f"v(xcore.dl{i})=0 v(xcore.dlb{i})=0" for i in range(8)))
    return lines + cell_ic(pattern, "vdd", VSSA_IC)


def cell_ic(pattern, high, low):
    """.ic lines holding pattern(addr) in every word's cells, a line a word."""
    lines = []
    for addr in range(32):
        word = pattern(addr)
        items = []
        for bit in range(8):
            one = (word >> bit) & 1
            items.append(f"{cell_node(addr, bit, 'q')}={{{high if one else low}}}")
            items.append(f"{cell_node(addr, bit, 'qb')}={{{low if one else high}}}")
        lines.append(".ic " + " ".join(items))
    return lines


def write_all(program, pattern, inverse, group):
    for addr in range(32):
        program.write(addr, pattern(addr, inverse))
    for addr in range(32):
        program.read(addr, pattern(addr, inverse), group)


def macro():
    p = Program("macro")
    p.reset()
    write_all(p, checkerboard, False, "cb")
    write_all(p, checkerboard, True, "icb")
    p.power_down(1000.0)
    p.first_read_after_wake(0, checkerboard(0, True), "retained")
    for addr in range(1, 32):
        p.read(addr, checkerboard(addr, True), "retained")
    p.idle()
    return p, {"bits_correct": ["cb", "icb", "retained"], "wake_ns": "wake"}


def patterns():
    p = Program("patterns")
    p.reset()
    write_all(p, checkerboard, False, "cb")
    write_all(p, checkerboard, True, "icb")
    # Q held through a deselected cycle and through a write between two reads
    p.read(5, checkerboard(5, True), "extra")
    p.held(lambda: p.idle(), "extra")
    p.held(lambda: p.write(6, 0x5A), "extra")
    p.read(6, 0x5A, "extra")
    p.idle()
    return p, {"bits_correct": ["cb", "icb"], "extra_bits_correct": ["extra"]}


def retention():
    p = Program("retention")
    # (b) wake from collapsed rails, cells loaded with the checkerboard by .ic
    p.retained_start(30.0, checkerboard)
    # the first read after a wake must raise Q bits: word 1 holds 0xFF
    p.first_read_after_wake(1, checkerboard(1), "retained_b")
    for addr in [0] + list(range(2, 32)):
        p.read(addr, checkerboard(addr), "retained_b")
    # a read accepted on the power-down edge stays on Q for the user's next edge
    p.power_down(30.0, edge_op=lambda: p.read(9, checkerboard(9), "pd_edge"))
    # QCLR clears Q after the rise that enters RETAIN: check the data is still there just after it
    edge = next(r for r in p.reads if r["group"] == "pd_edge")
    edge["t_strobe"] = edge["t_clk"] + PERIOD_NS + Q_HOLD_NS
    p.idle()
    # (a) the specified sequence: a write on the power-down edge (word 31 turns from 0x00 to
    # 0xFF over the checkerboard the array still holds), 1 us with CLK held, a wake, every bit
    # read back
    def after_a(addr):
        return 0xFF if addr == 31 else checkerboard(addr)

    p.power_down(1000.0, edge_op=lambda: p.write(31, 0xFF))
    p.first_read_after_wake(31, after_a(31), "retained_a")
    for addr in range(31):
        p.read(addr, after_a(addr), "retained_a")
    p.idle()
    return p, {"bits_retained": ["min", "retained_a", "retained_b"], "wake_ns": "wake",
               "pd_edge_read_bits": ["pd_edge"]}


def access():
    p = Program("access", early_inputs=True)
    p.reset()
    words = [(31, 0xFF), (0, 0x00), (17, 0xFF), (14, 0x00), (1, 0xFF), (30, 0x00)]
    for addr, data in words:
        p.write(addr, data)
    p.accesses = []
    for addr, data in words:
        p.read(addr, data, "access")
    p.idle()
    return p, {"access_ns": "access", "bits_correct": ["access"]}


def address():
    p = Program("address")
    p.reset()
    for addr in range(32):
        p.write(addr, address_word(addr))
    for addr in range(32):
        p.read(addr, address_word(addr), "address")
    p.idle()
    return p, {"bits_correct": ["address"]}


POWER_WORDS = (0x5A, 0xA5)    # both polarities in every word, complements of each other
POWER_PAIRS = 10


def power_address(k):
    """Write k of the window: a new row each time, A0 alternating."""
    return (((5 * k + 2) % 16) << 1) | (k & 1)


def power():
    p = Program("power")
    p.reset()

    # two words for the first read and for the Q that comes before it
    p.write(power_address(-2), POWER_WORDS[0])
    p.write(power_address(-1), POWER_WORDS[1])
    p.read(power_address(-2), POWER_WORDS[0], "power")

    # alternating write and read; each read takes the word written two cycles before, so Q
    # turns over every bit on every read, and the address moves in row and A0 every cycle
    start = p.time
    for k in range(POWER_PAIRS):
        p.write(power_address(k), POWER_WORDS[k % 2])
        p.read(power_address(k - 1), POWER_WORDS[(k - 1) % 2], "power")
    p.window = {"from": start, "to": start + 2 * POWER_PAIRS * PERIOD_NS}
    p.idle()
    return p, {"active_mw": "window", "bits_correct": ["power"]}


def sleep():
    p = Program("sleep")
    p.reset()
    for addr in range(4):
        p.write(addr, checkerboard(addr))
    # inputs held high through retention (R12); CLK held low after one more pulse
    p.set_now(p.input_time(), pd=1)
    p.idle()
    p.idle()
    held_from = p.previous_rise() + PERIOD_NS / 2
    p.set_now(held_from + 1.0, csb=1, web=1, **{f"a{i}": 1 for i in range(5)},
              **{f"d{i}": 1 for i in range(8)})
    settled = held_from + SLEEP_HELD_NS
    p.clock_held.append((held_from, settled))
    p.time = settled
    p.settle = {"window_ns": 10000.0, "share": 0.02, "end_ns": settled}

    # then CLK running with PD still high: the sequencer's gate holds its own clock
    for _ in range(CLOCK_RUN_RISES):
        p.rise()
    p.clock_window = {"from": settled + CLOCK_SKIP_RISES * PERIOD_NS,
                      "to": settled + CLOCK_RUN_RISES * PERIOD_NS}
    return p, {"idd_ua": "settle", "idd_clock_ua": "clock_window"}


BENCHES = {"macro": macro, "patterns": patterns, "retention": retention, "access": access,
           "address": address, "power": power, "sleep": sleep}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: stimulus.py OUTPUT_FOLDER")
    for name, build in BENCHES.items():
        program, figures = build()
        program.write_files(argv[1], figures)


if __name__ == "__main__":
    main(sys.argv)
