import argparse
import math
import sys
from pathlib import Path

from levwake.schedule import ROOT, ROWS, WORD_BITS, Entry, Schedule, check

COMMAND = "python3 -m levwake.stimulus"

PERIOD_NS = 20.0
FIRST_RISE_NS = 50.0
EDGE_NS = 0.1
SETTLE_NS = 3.0  # inputs and WAKE move this long after a falling edge
# one falling edge with WAKE low resets the controller
POWER_UP_CYCLES = 1
# READY rises on the 8th falling edge after WAKE, the 10th after a check of code 0
CALIBRATION_CYCLES = 8
STOPPED_PERIODS = 2
SLEEP_NS = 40.0
ABORT_RISE = 5  # WAKE falls on this rising edge after the aborted wake rises
ABORT_DELAY_NS = 3.0
ABORT_LOW_CYCLES = 2
# two reads after READY repeat one word, so Q is seen to hold
WARM_UP_READS = CALIBRATION_CYCLES + 2
END_CYCLES = 0
ENERGY_READS = 8
HOLD_NS = 1.0  # the datasheet's hold time after the falling edge
# the datasheet's setup time is 1 ns. The bench's clock buffer is slower than its data buffers,
# so the inputs leave their sources 0.9 ns ahead to arrive no more than 1 ns ahead at the pins
SETUP_NS = 0.9

# the zero is read on the row whose RWL the macro bench finds latest against TWL at ff_hot, where
# the zero gap is narrowest; the margin deck's .ic lines must store its one on MARGIN_ONE_ROW
MARGIN_ZERO_ROW = 10
MARGIN_ONE_ROW = 14

CHECKERBOARD = (0x5555, 0xAAAA)
WORD_MASK = (1 << WORD_BITS) - 1
ADDRESS_BITS = 4

CONTROL_PINS = ["clk", "wake", "ce", "we"] + [f"a{bit}" for bit in range(ADDRESS_BITS)]
MACRO_PINS = CONTROL_PINS + [f"d{bit}" for bit in range(WORD_BITS)]
MARGIN_PINS = CONTROL_PINS


class Sequence:
    def __init__(self, memory=None, hold_ns=HOLD_NS):
        self.entries = []
        self.memory = dict(memory or {})
        self.hold_ns = hold_ns
        self.next_rise = FIRST_RISE_NS
        self.running = True
        self.count = 0

    @property
    def last_fall(self):
        return self.next_rise - PERIOD_NS / 2

    def cycle(self, op, phase, address=None, data=None, inputs="settle"):
        if not self.running:
            raise ValueError("cycle while the clock is stopped")
        if op == "write":
            self.memory[address] = data
        elif op == "read":
            data = self.memory[address]
        entry = Entry(self.count, self.next_rise, op, address, data, phase, inputs)
        self.entries.append(entry)
        self.count += 1
        self.next_rise += PERIOD_NS
        return entry

    def event(self, op, t_ns, phase):
        self.entries.append(Entry(None, t_ns, op, phase=phase))

    def stop_clock(self, phase):
        self.event("clock_stop", self.last_fall, phase)
        self.running = False

    def start_clock(self, not_before_ns, phase):
        # restart on the original grid of rising edges
        slots = math.ceil((not_before_ns - FIRST_RISE_NS) / PERIOD_NS - 1e-9)
        self.next_rise = FIRST_RISE_NS + slots * PERIOD_NS
        self.running = True
        self.event("clock_start", self.next_rise, phase)

    def schedule(self):
        schedule = Schedule(list(self.entries), PERIOD_NS, self.next_rise, SETTLE_NS, self.hold_ns, SETUP_NS)
        check(schedule)
        return schedule


def wake_and_calibrate(sequence):
    for _ in range(POWER_UP_CYCLES):
        sequence.cycle("idle", "power_up")
    sequence.event("wake_up", sequence.last_fall + SETTLE_NS, "wake1")
    for _ in range(CALIBRATION_CYCLES):
        sequence.cycle("idle", "wake1")


def finish(sequence):
    for _ in range(END_CYCLES):
        sequence.cycle("idle", "end")
    return sequence.schedule()


def macro_schedule():
    sequence = Sequence()
    wake_and_calibrate(sequence)

    # checkerboard with the inputs valid only around the edges, then its inverse written and read
    # back with the inputs moving at the hold time
    for row in range(ROWS):
        sequence.cycle("write", "checker_write", row, CHECKERBOARD[row % 2], inputs="window")
    for row in range(ROWS):
        sequence.cycle("read", "checker_read", row, inputs="window")
    for row in range(ROWS):
        sequence.cycle("write", "inverse_write", row, CHECKERBOARD[row % 2] ^ WORD_MASK, inputs="hold")
    sequence.cycle("read", "pre_sleep_read", 1, inputs="hold")

    # sleep: clock first, then WAKE
    sequence.stop_clock("sleep")
    sleep_start = sequence.last_fall + STOPPED_PERIODS * PERIOD_NS + SETTLE_NS
    sequence.event("wake_down", sleep_start, "sleep")

    # wake aborted during its search
    sequence.start_clock(sleep_start + SLEEP_NS, "abort")
    sequence.cycle("idle", "abort")
    sequence.event("wake_up", sequence.last_fall + SETTLE_NS, "abort")
    for _ in range(ABORT_RISE - 1):
        sequence.cycle("idle", "abort")
    abort = sequence.cycle("abort", "abort")
    sequence.event("wake_down", abort.t_ns + ABORT_DELAY_NS, "abort")
    for _ in range(ABORT_LOW_CYCLES):
        sequence.cycle("idle", "abort")

    # second wake, read at once
    sequence.event("wake_up", sequence.last_fall + SETTLE_NS, "wake2")
    for _ in range(WARM_UP_READS):
        sequence.cycle("read", "wake2_read", 0, inputs="hold")
    for row in range(1, ROWS):
        sequence.cycle("read", "inverse_read", row, inputs="hold")
    return finish(sequence)


def energy_schedule():
    sequence = Sequence(memory={0: 0x0000})
    wake_and_calibrate(sequence)
    for _ in range(ENERGY_READS):
        sequence.cycle("read", "energy_read", 0)
    return finish(sequence)


def margin_schedule():
    sequence = Sequence(memory={MARGIN_ZERO_ROW: 0x0000, MARGIN_ONE_ROW: WORD_MASK})
    wake_and_calibrate(sequence)
    sequence.cycle("read", "selected_zero", MARGIN_ZERO_ROW)
    sequence.cycle("read", "selected_one", MARGIN_ONE_ROW)
    return finish(sequence)


def hold_order():
    """Rows in pairs r, 15 - r: every address bit and, with checkerboard data, every data bit moves."""
    return [row for pair in range(0, ROWS, 2) for row in (pair, ROWS - 1 - pair)]


def write_hold_schedule(hold_ns=HOLD_NS):
    sequence = Sequence(hold_ns=hold_ns)
    for _ in range(POWER_UP_CYCLES):
        sequence.cycle("idle", "power_up", inputs="hold")
    sequence.event("wake_up", sequence.last_fall + SETTLE_NS, "wake1")
    for _ in range(CALIBRATION_CYCLES):
        sequence.cycle("idle", "wake1", inputs="hold")
    order = hold_order()

    # back-to-back writes: A and D move at the hold time
    for row in order:
        sequence.cycle("write", "hold_write", row, CHECKERBOARD[row % 2], inputs="hold")

    # each row read, then written inverted; the next read drops WE at the hold time
    for row in order:
        sequence.cycle("read", "hold_read", row, inputs="hold")
        sequence.cycle("write", "hold_inverse_write", row, CHECKERBOARD[row % 2] ^ WORD_MASK, inputs="hold")

    for row in order:
        sequence.cycle("read", "inverse_read", row, inputs="hold")
    for _ in range(END_CYCLES):
        sequence.cycle("idle", "end", inputs="hold")
    return sequence.schedule()


def input_changes(schedule, pins):
    """Level changes (t_ns, 0 or 1) of each pin; every pin starts low."""
    levels = {pin: 0 for pin in pins}
    changes = {pin: [] for pin in pins}

    def move(pin, t_ns, level):
        if pin in levels and levels[pin] != level:
            levels[pin] = level
            changes[pin].append((t_ns, level))

    half = schedule.period_ns / 2
    address = 0
    data = 0
    written = False
    before = None
    release = schedule.settle_ns
    timed = []
    for entry in schedule.entries:
        if entry.op == "wake_up":
            timed.append((entry.t_ns, "wake", 1))
        elif entry.op == "wake_down":
            timed.append((entry.t_ns, "wake", 0))
        elif entry.is_cycle:
            if entry.address is not None:
                address = entry.address
            if entry.op == "write":
                data = entry.data
            elif entry.inputs == "hold" and written:
                data ^= WORD_MASK
            written = entry.op == "write"
            values = {"ce": int(entry.op in ("read", "write")), "we": int(entry.op == "write")}
            values.update((f"a{bit}", (address >> bit) & 1) for bit in range(ADDRESS_BITS))
            values.update((f"d{bit}", (data >> bit) & 1) for bit in range(WORD_BITS))

            # the cycle before lets its inputs go release_ns after the falling edge
            free = entry.t_ns - half + release
            if entry.inputs == "window":
                arrive = entry.t_ns - schedule.setup_ns
                middle = (free + arrive) / 2
                if before is not None:
                    timed += [(free, pin, 1 - level) for pin, level in before.items()]
                timed += [(middle, pin, 1 - level) for pin, level in values.items()]
            else:
                arrive = free
            timed += [(arrive, pin, level) for pin, level in values.items()]
            timed.append((entry.t_ns, "clk", 1))
            timed.append((entry.t_ns + half, "clk", 0))
            before = values
            release = schedule.settle_ns if entry.inputs == "settle" else schedule.hold_ns
    for t_ns, pin, level in sorted(timed, key=lambda item: item[0]):
        move(pin, t_ns, level)
    return changes


def _time(t_ns):
    text = f"{t_ns:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("0", "-0") else text + "n"


def pwl_source(pin, changes):
    points = [("0", "0")]
    level = 0
    for t_ns, new in changes:
        points.append((_time(t_ns - EDGE_NS / 2), "{vdd}" if level else "0"))
        points.append((_time(t_ns + EDGE_NS / 2), "{vdd}" if new else "0"))
        level = new
    lines = [f"v{pin}_src {pin}_src 0 pwl("]
    for start in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{t} {v}" for t, v in points[start:start + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def stimulus_text(schedule, pins):
    changes = input_changes(schedule, pins)
    parts = [f"* generated by {COMMAND}, do not edit"]
    parts += [pwl_source(pin, changes[pin]) for pin in pins]
    return "\n".join(parts) + "\n"


BENCHES = {
    "macro": (macro_schedule, MACRO_PINS),
    "energy": (energy_schedule, MACRO_PINS),
    "margin": (margin_schedule, MARGIN_PINS),
    "write_hold": (write_hold_schedule, MACRO_PINS),
}


def generated_files():
    files = {}
    for name, (build, pins) in BENCHES.items():
        schedule = build()
        files[f"{name}_stim.inc"] = stimulus_text(schedule, pins)
        files[f"{name}_schedule.csv"] = schedule.text(COMMAND)
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--bench", type=Path, default=ROOT / "bench", help="output folder")
    arguments = parser.parse_args(argv)
    arguments.bench.mkdir(parents=True, exist_ok=True)
    for name, text in generated_files().items():
        (arguments.bench / name).write_text(text)
        print(arguments.bench / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
