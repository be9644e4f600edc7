"""Lifetime record with level restores and recalibration passes on the fitted model."""

import itertools
from dataclasses import dataclass, field

import aged
import model
import modelfit
import residual
from aged import (ACTIVATION_K, LOSS_10Y_FC, LOSS_EXPONENT, MAX_PULSES, STEP_FC, TRIP_ERROR_V, reads_at_target,
                  reads_below_bound)
from aged import PLAUSIBILITY_V as BOUND_V
from trimsearch import SimulationError, worst_abs

YEARS = 10.0
CHECK_INTERVAL_YEARS = 0.5

# Sequencer timing at 10 MHz with the hardened PULSE_CYCLES
CLOCK_S = 100e-9
PULSE_CYCLES = 50_000
FIRST_CLOSED_CYCLES = 32
PULSE_START_CYCLES = 1
SETTLE_CYCLES = 27
OPEN_CYCLES = 64
RESTORE_SETTLE_CYCLES = 64
TUN_HIGH_V = 3.3

# A pulse may add its nominal charge (STEP_FC x the charge scale) within this fraction
STEP_TOLERANCE = 0.01

# Limits of the record
RESIDUAL_LIMIT_V = 4e-3
WINDOW_V = 0.25
RISE_LIMIT_V = 30e-3


@dataclass(frozen=True)
class Timing:
    """Times (s) of one decision: the pulse, the start of the open phase and the sample."""
    pulse_on: float
    pulse_off: float
    open_at: float
    sample_at: float


def decision_timing(pulse):
    """The first decision has 32 closed cycles; a later one 1 + PULSE_CYCLES + 27, pulsed from cycle 1."""
    closed = PULSE_START_CYCLES + PULSE_CYCLES + SETTLE_CYCLES if pulse else FIRST_CLOSED_CYCLES
    return Timing(PULSE_START_CYCLES * CLOCK_S, (PULSE_START_CYCLES + PULSE_CYCLES) * CLOCK_S,
                  closed * CLOCK_S, (closed + OPEN_CYCLES) * CLOCK_S)


def restore_timing():
    """A restore pulse from cycle 1 for PULSE_CYCLES, then its settling cycles, with the follower closed."""
    end = (PULSE_START_CYCLES + PULSE_CYCLES + RESTORE_SETTLE_CYCLES) * CLOCK_S
    return Timing(PULSE_START_CYCLES * CLOCK_S, (PULSE_START_CYCLES + PULSE_CYCLES) * CLOCK_S,
                  end + CLOCK_S, end)


def tun_rate(scale):
    """Tunnelling rate (fC/us) that gives scale x 2 fC in one hardened pulse."""
    return scale * STEP_FC / (PULSE_CYCLES * CLOCK_S * 1e6)


# The model follower as the pass runs it: cal_switch's two positions as an ideal blend, the
# inverting input on OUT while OPEN is low and on the INP pin while OPEN is high, and the
# sequencer's TUN_A and TUN_B as sources at VDD level. The pass's comparator is taken as ideal,
# since its 10 mV trip error maps to under 50 uV at the input after the open phase.
PASS_FOLLOWER = """
.param dq=0 inject=0 age=0 age_temp=125 loss_ratio=1 raise_a=0 raise_b=0 tun_rate=0
.param pulse_a=0 pulse_b=0 t_on=100n t_off=200n t_open=3.2u
vsupply vdd 0 {vdd}
vcm in 0 {vcm}
vinject source in {inject}
rsource source inp 1k
vopen open 0 pwl(0 0 {t_open} 0 {t_open + 1n} 1)
binm inm 0 v = v(out) + v(open) * (v(in) - v(out))
vtun_a tun_a 0 pwl(0 0 {t_on} 0 {t_on + 1n} {pulse_a} {t_off} {pulse_a} {t_off + 1n} 0)
vtun_b tun_b 0 pwl(0 0 {t_on} 0 {t_on + 1n} {pulse_b} {t_off} {pulse_b} {t_off + 1n} 0)
xamp vdd 0 inp inm out fg_a fg_b 0 tun_a tun_b trimbuf_model q0={q0} dq={dq}
+ age={age} age_temp={age_temp} loss_ratio={loss_ratio} raise_a={raise_a} raise_b={raise_b} tun_rate={tun_rate}
cload out 0 2p
"""


def decision_control(state, temperature, timing, cell=None):
    """Control lines of one decision, with a pulse on cell if one is named."""
    values = dict(state, pulse_a=TUN_HIGH_V if cell == "a" else 0, pulse_b=TUN_HIGH_V if cell == "b" else 0,
                  t_on=f"{timing.pulse_on:.6e}", t_off=f"{timing.pulse_off:.6e}", t_open=f"{timing.open_at:.6e}")
    lines = [residual.alterations(**values).rstrip(), f"option temp = {temperature}",
             f"tran {CLOCK_S:.3e} {timing.sample_at:.6e} 0 1e-6",
             "let difference = v(out) - v(in)", "let last = length(difference) - 1",
             "let sampled = difference[last]", "let moved_a = v(fg_a)[last] - v(fg_a)[0]",
             "let moved_b = v(fg_b)[last] - v(fg_b)[0]", "echo decision $&sampled $&moved_a $&moved_b"]
    return "\n".join(lines)


@dataclass(frozen=True)
class Decision:
    sampled: float
    moved_a: float
    moved_b: float


def read_decision(text, capacitance):
    """The sampled OUT - INP (V) and the charge (fC) that each cell gained, from a decision's output.

    The deck echoes each cell's change rather than its two voltages, since echo keeps six
    digits: 10 uV on a cell of 1 V would be 1 % of a pulse at half the charge.
    """
    rows = modelfit.read_table(text, "decision", 3)
    if len(rows) != 1:
        raise SimulationError(f"{len(rows)} decision lines in one decision's output")
    sampled, moved_a, moved_b = rows[0]
    return Decision(sampled, moved_a * capacitance * 1e15, moved_b * capacitance * 1e15)


@dataclass
class PassResult:
    cell: str
    start: float
    pulses: int = 0
    charge_fc: float = 0.0
    outcome: str = "CAL_DONE"


def check_pulse(gained, cell, step_fc):
    """Fail unless a pulse on cell added step_fc to it within 1 % and nothing to the other cell."""
    other = "b" if cell == "a" else "a"
    if abs(gained[cell] - step_fc) > STEP_TOLERANCE * step_fc:
        raise SimulationError(f"a pulse on cell {cell} added {gained[cell]:.4f} fC, not {step_fc:.4f}")
    if abs(gained[other]) > STEP_TOLERANCE * step_fc:
        raise SimulationError(f"a pulse on cell {cell} moved cell {other} by {gained[other]:.4f} fC")


def run_pass(decide, cell, step_fc, max_pulses=MAX_PULSES):
    """One pass as the sequencer runs it on decide(pulse_cell) -> Decision.

    The first decision has no pulse. A start sign that the named cell can't correct ends the
    pass at once; otherwise every later decision follows a pulse on the named cell, until the
    sign changes (CAL_DONE) or max_pulses pulses have not changed it (CAL_FAIL). Each pulse
    must add step_fc to the named cell within 1 % and nothing to the other.
    """
    first = decide(None)
    if first.sampled == 0:
        raise SimulationError("OUT - INP exactly zero at the first sample, no start sign")
    start = 1 if first.sampled > 0 else -1
    result = PassResult(cell, first.sampled)
    if aged.RAISED_CELL[start] != cell:
        return result
    while result.pulses < max_pulses:
        decision = decide(cell)
        result.pulses += 1
        check_pulse({"a": decision.moved_a, "b": decision.moved_b}, cell, step_fc)
        result.charge_fc += decision.moved_a if cell == "a" else decision.moved_b
        if decision.sampled * start < 0:
            return result
    result.outcome = "CAL_FAIL"
    return result


@dataclass
class RestoreResult:
    cell: str
    target: float
    start: float
    pulses: int = 0
    charge_fc: float = 0.0
    outcome: str = "PASS"
    cause: str = ""


def run_restore(read, pulse, cell, target, step_fc, max_pulses=MAX_PULSES):
    """One cell's level restore as the sequencer runs it on read() -> V(fg) and pulse() -> fC by cell.

    A cell that reads at its target takes no pulse (PASS). One that reads below the bound at
    the first decision takes none either and fails. Otherwise each pulse is followed by a
    decision, until the cell reads at its target (PASS) or max_pulses pulses have not got it
    there (FAIL). Each pulse must add step_fc to the cell within 1 % and nothing to the other.
    """
    level = read()
    result = RestoreResult(cell, target, level)
    if reads_at_target(level, target):
        return result
    if reads_below_bound(level, target):
        result.outcome = "FAIL"
        result.cause = f"{(target - level) * 1e3:.1f} mV below its reading at the first decision"
        return result
    while result.pulses < max_pulses:
        gained = pulse()
        result.pulses += 1
        check_pulse(gained, cell, step_fc)
        result.charge_fc += gained[cell]
        if reads_at_target(read(), target):
            return result
    result.outcome = "FAIL"
    result.cause = f"{max_pulses} pulses"
    return result


@dataclass(frozen=True)
class Profile:
    name: str
    storage_temp: float
    interval: float = None
    pass_temps: tuple = ()

    def times(self):
        """Years of the passes, or of the checks when there is no pass."""
        step = self.interval or CHECK_INTERVAL_YEARS
        count = round(YEARS / step)
        return [step * number for number in range(1, count + 1)]

    def pass_temp(self, number):
        return self.pass_temps[(number - 1) % len(self.pass_temps)]


PROFILES = (
    Profile("125 C, no pass", 125.0),
    Profile("125 C, a pass every six months", 125.0, 0.5, (125.0,)),
    Profile("125 C, a pass every month", 125.0, 1 / 12, (125.0,)),
    Profile("27 C, no pass", 27.0),
    Profile("27 C, a pass every six months", 27.0, 0.5, (27.0,)),
    Profile("27 C, a pass every month", 27.0, 1 / 12, (27.0,)),
    Profile("125 C, a pass every six months, alternately at 125 and -40 C", 125.0, 0.5, (125.0, -40.0)),
)


@dataclass(frozen=True)
class Part:
    name: str
    inject_mv: float
    loss_ratio: float


# loss_ratio is cell a's loss over cell b's. A positive injection is trimmed by raising cell b.
PARTS = (
    Part("+15 mV trim, cell b named, cell a loses 10 % more", 15.0, 1.1),
    Part("-15 mV trim, cell a named, cell a loses 10 % more", -15.0, 1.1),
    Part("+2 mV trim, cell b named, cell a loses 10 % more", 2.0, 1.1),
)
CHARGE_SCALES = (1.0, 0.5, 1.5)


@dataclass
class Row:
    years: float
    pass_temp: float = None
    pulses: int = None
    outcome: str = ""
    cell_a: float = 0.0
    cell_b: float = 0.0
    before: float = 0.0
    after: float = None
    flags: list = field(default_factory=list)
    restores: list = field(default_factory=list)

    @property
    def worst(self):
        return worst_abs([self.before] if self.after is None else [self.before, self.after])

    @property
    def levels(self):
        """Every cell voltage that the row read: at each restore's first decision, and after the pass."""
        return [restore.start for restore in self.restores] + [self.cell_a, self.cell_b]

    def restore(self, cell):
        return next((restore for restore in self.restores if restore.cell == cell), None)


@dataclass
class Life:
    part: Part
    profile: Profile
    scale: float
    cell: str
    trimmed: tuple
    v0: float
    rows: list = field(default_factory=list)

    @property
    def scheduled(self):
        return self.profile.interval is not None

    @property
    def failures(self):
        return [f"{row.years:.2f} y: {flag}" for row in self.rows for flag in row.flags]

    def summary(self):
        """Worst figures over the life."""
        index = 0 if self.cell == "a" else 1
        named = [(row.cell_a, row.cell_b)[index] for row in self.rows]
        restores = [restore.pulses for row in self.rows for restore in row.restores]
        return {
            "passes": sum(row.pulses is not None for row in self.rows),
            "pulses": sum(row.pulses or 0 for row in self.rows),
            "restore_pulses": sum(restores),
            "restore_largest": max(restores, default=0),
            "residual": worst_abs(row.worst for row in self.rows),
            "rise": max(named) - self.trimmed[index],
            "lowest": min(min(row.levels) for row in self.rows),
            "highest": max(max(row.levels) for row in self.rows),
        }


def check(row, trimmed, cell, v0):
    """Flags of one row against the record's limits."""
    flags = []
    for label, value in (("before the pass", row.before), ("after the pass", row.after)):
        if value is not None and abs(value) > RESIDUAL_LIMIT_V:
            where = "" if row.after is None else f" {label}"
            flags.append(f"residual {value * 1e3:+.2f} mV{where}, over 4 mV")
    for restore in row.restores:
        if abs(restore.start - v0) > WINDOW_V:
            flags.append(f"cell {restore.cell} at {restore.start:.4f} V before the restore, outside V0 +/- 0.25 V")
    for name, value in (("a", row.cell_a), ("b", row.cell_b)):
        if abs(value - v0) > WINDOW_V:
            flags.append(f"cell {name} at {value:.4f} V, outside V0 +/- 0.25 V")
    rise = (row.cell_a if cell == "a" else row.cell_b) - (trimmed[0] if cell == "a" else trimmed[1])
    if rise > RISE_LIMIT_V:
        flags.append(f"cell {cell} {rise * 1e3:.1f} mV above its trimmed voltage, over 30 mV")
    for restore in row.restores:
        if restore.outcome != "PASS":
            flags.append(f"restore of cell {restore.cell} {restore.outcome}, {restore.cause}")
    if row.outcome == "CAL_FAIL":
        flags.append("CAL_FAIL")
    return flags


class Engine:
    """The trimmed model follower of one part, with its passes and sweeps."""

    def __init__(self, spice, conditions, capacitance):
        self.spice = spice
        self.conditions = conditions
        self.capacitance = capacitance
        self.v0 = conditions["q0"] * 1e-15 / capacitance
        self.follower = residual.circuit(conditions, model.MODEL_FOLLOWER)
        self.pass_body = residual.circuit(conditions, PASS_FOLLOWER)
        self.count = itertools.count()
        self.trims = {}

    def name(self, tag):
        return f"{tag}_{next(self.count)}"

    def trim(self, inject):
        """The production trim at 27 C, searched once for each injected offset."""
        if inject not in self.trims:
            self.trims[inject] = residual.trim(self.spice, self.follower, inject)
        return self.trims[inject]

    def cells(self, dq, inject, state):
        _, cell_a, cell_b = residual.state_at(self.spice, self.follower, dq, inject, self.name("cells"),
                                              residual.TRIM_TEMP, **state)
        return cell_a, cell_b

    def worst_residual(self, dq, inject, state):
        points = residual.sweep(self.spice, self.follower, dq, inject, self.name("sweep"), **state)
        return worst_abs(value for _, value in points)

    def decider(self, dq, inject, state, temperature, rate):
        """decide(cell) for one pass. Each decision starts from the charge that the pulses
        before it in the pass have added, as the cells hold it between decisions."""
        carried = dict(state, dq=dq, inject=inject, tun_rate=rate)

        def decide(cell):
            timing = decision_timing(cell is not None)
            control = decision_control(carried, temperature, timing, cell)
            decision = read_decision(self.spice.run(self.name("decision"), self.pass_body, control),
                                     self.capacitance)
            carried["raise_a"] += decision.moved_a
            carried["raise_b"] += decision.moved_b
            return decision
        return decide

    def restorer(self, dq, inject, state, temperature, rate, cell):
        """read() and pulse() for one cell's restore, each from the charge that the pulses before
        it have added. A decision reads V(fg) by an operating point at the temperature of the
        pass, and a pulse is a transient of the hardened pulse and its settling cycles."""
        carried = dict(state)

        def read():
            _, cell_a, cell_b = residual.state_at(self.spice, self.follower, dq, inject, self.name("level"),
                                                  temperature, **carried)
            return cell_a if cell == "a" else cell_b

        def pulse():
            values = dict(carried, dq=dq, inject=inject, tun_rate=rate)
            control = decision_control(values, temperature, restore_timing(), cell)
            decision = read_decision(self.spice.run(self.name("restore"), self.pass_body, control),
                                     self.capacitance)
            carried["raise_a"] += decision.moved_a
            carried["raise_b"] += decision.moved_b
            return {"a": decision.moved_a, "b": decision.moved_b}
        return read, pulse


def restore_levels(engine, dq, inject, state, temperature, scale, trimmed):
    """Restore cell a, then cell b, to the production reading, adding the charge to state."""
    restores = []
    for index, cell in enumerate("ab"):
        read, pulse = engine.restorer(dq, inject, state, temperature, tun_rate(scale), cell)
        restore = run_restore(read, pulse, cell, trimmed[index], scale * STEP_FC)
        state[f"raise_{cell}"] += restore.charge_fc
        restores.append(restore)
    return restores


def live(engine, part, profile, scale, log=print):
    """Trim the part at 27 C, then store it for ten years with the profile's passes."""
    inject = part.inject_mv * 1e-3
    dq = engine.trim(inject)
    cell = aged.named_cell(dq)
    state = {"age": 0.0, "age_temp": profile.storage_temp, "loss_ratio": part.loss_ratio,
             "raise_a": 0.0, "raise_b": 0.0}
    trimmed = engine.cells(dq, inject, state)
    life = Life(part, profile, scale, cell, trimmed, engine.v0)
    fresh = engine.worst_residual(dq, inject, state)
    life.rows.append(Row(0.0, cell_a=trimmed[0], cell_b=trimmed[1], before=fresh))
    log(f"{part.name}; {profile.name}; charge x{scale:g}: cell {cell} named, cells {trimmed[0]:.4f} and "
        f"{trimmed[1]:.4f} V, fresh residual {fresh * 1e3:+.3f} mV")

    step = scale * STEP_FC
    for number, years in enumerate(profile.times(), 1):
        state["age"] = years
        row = Row(years, before=engine.worst_residual(dq, inject, state))
        if profile.interval is not None:
            row.pass_temp = profile.pass_temp(number)
            row.restores = restore_levels(engine, dq, inject, state, row.pass_temp, scale, trimmed)
            result = run_pass(engine.decider(dq, inject, state, row.pass_temp, tun_rate(scale)), cell, step)
            state[f"raise_{cell}"] += result.charge_fc
            row.pulses, row.outcome = result.pulses, result.outcome
            row.after = engine.worst_residual(dq, inject, state)
        row.cell_a, row.cell_b = engine.cells(dq, inject, state)
        row.flags = check(row, trimmed, cell, engine.v0)
        life.rows.append(row)
        restored = "".join(f"restore {restore.cell} {restore.pulses} {restore.outcome}, " for restore in row.restores)
        passed = "" if row.pulses is None else f"pass at {row.pass_temp:g} C {row.pulses} pulses {row.outcome}, "
        after = "" if row.after is None else f", after {row.after * 1e3:+.3f} mV"
        log(f"  {years:6.3f} y  {restored}{passed}cells {row.cell_a:.4f} {row.cell_b:.4f} V, residual before "
            f"{row.before * 1e3:+.3f} mV{after}{'  ' + '; '.join(row.flags) if row.flags else ''}")
    return life


def record_failures(lives):
    """Failures that fail the record: those of every life with passes.

    A life with no pass is the reference that shows what the schedule prevents, so its rows
    are flagged in the tables but do not fail the record.
    """
    return [f"{life.part.name}; {life.profile.name}; charge x{life.scale:g}: {failure}"
            for life in lives if life.scheduled for failure in life.failures]


def simple_table(header, rows):
    """An RST simple table, one line a row."""
    columns = [header, *rows]
    widths = [max(len(str(row[index])) for row in columns) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule]) + "\n"


def summary_table(lives):
    header = ["part", "profile", "charge", "passes", "pass pulses", "restore pulses", "largest restore",
              "worst residual (mV)", "named cell rise (mV)", "lowest cell (V)", "highest cell (V)", "verdict"]
    rows = []
    for life in lives:
        figures = life.summary()
        verdict = "meets" if not life.failures else f"{len(life.failures)} flags"
        if not life.scheduled and life.failures:
            verdict += " (no pass: reference)"
        rows.append([life.part.name.split(",")[0], life.profile.name.replace(",", ";"), f"x{life.scale:g}",
                     figures["passes"], figures["pulses"], figures["restore_pulses"], figures["restore_largest"],
                     f"{figures['residual'] * 1e3:+.3f}", f"{figures['rise'] * 1e3:+.1f}",
                     f"{figures['lowest']:.4f}", f"{figures['highest']:.4f}", verdict])
    return simple_table(header, rows)


def restore_cells(row, cell):
    """The cell's voltage at the restore's first decision, and the restore's pulses and end."""
    restore = row.restore(cell)
    if restore is None:
        return "-", "-"
    end = "" if restore.outcome == "PASS" else f" {restore.outcome}"
    return f"{restore.start:.4f}", f"{restore.pulses}{end}"


def life_table(life):
    header = ["years", "pass at (C)", "cell a before (V)", "cell b before (V)", "restore a", "restore b",
              "pass pulses", "end", "cell a (V)", "cell b (V)", "residual before (mV)", "residual after (mV)",
              "flags"]
    rows = []
    for row in life.rows:
        (start_a, pulses_a), (start_b, pulses_b) = restore_cells(row, "a"), restore_cells(row, "b")
        rows.append([f"{row.years:.3f}", "-" if row.pass_temp is None else f"{row.pass_temp:g}",
                     start_a, start_b, pulses_a, pulses_b,
                     "-" if row.pulses is None else row.pulses, row.outcome or "-", f"{row.cell_a:.4f}",
                     f"{row.cell_b:.4f}", f"{row.before * 1e3:+.3f}",
                     "-" if row.after is None else f"{row.after * 1e3:+.3f}", flag_codes(row.flags)])
    return simple_table(header, rows)


FLAG_CODES = (("residual", "R"), ("outside", "W"), ("above its trimmed", "U"), ("restore of", "L"),
              ("CAL_FAIL", "F"))


def flag_codes(flags):
    """Short codes of a row's flags for the tables: R residual, W window, U named cell up, L restore
    FAIL, F CAL_FAIL."""
    codes = "".join(code for word, code in FLAG_CODES if any(word in flag for flag in flags))
    return codes or "-"


def life_heading(life):
    return f"{life.part.name}; {life.profile.name}; charge x{life.scale:g}"


def report(lives, failures):
    """The record's text: the method, the summary, the failures and every life's rows."""
    text = (
        "Each part is trimmed at 27 C by the differential charge search and then stored for "
        f"{YEARS:.0f} years at 125 C or at 27 C, its cells losing charge by the model's law, "
        f"{LOSS_10Y_FC:.0f} fC x (age / 10 years)^{LOSS_EXPONENT} at 125 C with an Arrhenius factor of "
        f"{ACTIVATION_K:.0f} K, cell a losing 10 % more than cell b. A profile runs no pass, a pass every "
        "six months or a pass every month, each at the profile's temperature, or six-monthly passes "
        "that alternate between 125 and -40 C with the storage at 125 C. Each pass raises the named cell "
        "only, the one that the production trim raised.\n\n"
        "Before every pass the host restores the level of cell a and then of cell b, as the sequencer "
        "runs it in test mode. The target of each cell is its FG voltage right after the production trim at "
        "27 C, the production reading. The readback buffer is not simulated: its static offset and the "
        "drain switch's coupling into the FG are common to the production reading and the field comparison "
        "and cancel, so each decision compares the cell's FG voltage, read by an operating point of the "
        "model at the temperature of the pass, with the target. The window comparator's trip error is "
        f"taken as the comparator_trip row's limit, {TRIP_ERROR_V * 1e3:.0f} mV (the datasheet gives 3.5 mV "
        "as the cmptrip bench's worst), on the side that leaves the cell lowest: a decision reads the cell "
        "at its target once "
        f"V(fg) is at least the target less {TRIP_ERROR_V * 1e3:.0f} mV, and below the plausibility bound "
        f"once V(fg) is more than {(BOUND_V - TRIP_ERROR_V) * 1e3:.0f} mV below the target "
        f"({BOUND_V * 1e3:.0f} mV less the trip error). The host's threshold error and the readback offset's "
        "drift between the two temperatures are not modelled. A cell read at its target ends the restore "
        "with PASS and no pulse. A cell below the bound at the first decision ends it with the cell's "
        "FAIL and no pulse. Otherwise the cell takes one pulse of PULSE_CYCLES at the record's charge per "
        f"pulse, a transient of {PULSE_START_CYCLES} + {PULSE_CYCLES:,} + {RESTORE_SETTLE_CYCLES} cycles "
        f"with TUN of that cell high for the {PULSE_CYCLES:,}, and the next decision follows. "
        f"{MAX_PULSES} pulses without reaching the target end it with FAIL. The differential pass runs "
        "after the restore of both cells, whatever their ends.\n\n"
        "A pass runs as the sequencer does, one decision at a time, each a transient of the model at "
        f"10 MHz with PULSE_CYCLES = {PULSE_CYCLES:,}: {FIRST_CLOSED_CYCLES} closed cycles for the first "
        f"decision, {PULSE_START_CYCLES} + {PULSE_CYCLES:,} + {SETTLE_CYCLES} for a later one with TUN of "
        f"the named cell high for the {PULSE_CYCLES:,} cycles, then {OPEN_CYCLES} open cycles with the "
        "inverting input on INP and the sample of OUT - INP. The pass's comparator is ideal, since its "
        "trip error maps to under 50 uV at the input after the open phase. A pulse, of the restore or of "
        f"the pass, adds {STEP_FC:g} fC at nominal charge, and the record fails if a pulse adds more than "
        "1 % off that or moves the other cell. The pass ends at the first decision of the other sign, with "
        "no pulse if the first decision has the sign that the named cell can't correct, or with CAL_FAIL "
        f"after {MAX_PULSES} pulses. The charge per pulse is also taken at half and one and a half times "
        "nominal for the two parts with a 15 mV trim.\n\n"
        "Each row gives the residual offset, the worst from -40 to 125 C, just before the restore (the "
        "drift since the last pass) and just after the pass, each cell's voltage at its restore's first "
        "decision, the pulses of each restore and of the pass, and both cell voltages after the pass. A "
        "row is flagged when a residual exceeds 4 mV, a cell leaves V0 +/- 0.25 V before its restore or "
        "after the pass, the named cell has risen more than 30 mV above its trimmed voltage, a restore "
        "ends in FAIL or the pass in CAL_FAIL. Flags of a profile with passes fail the record; a profile "
        "with no pass, checked every six months, is the reference that shows what the schedule prevents, "
        "and its flags do not. In the tables the flags are R (a residual over 4 mV), W (a cell outside "
        "its window), U (the named cell up more than 30 mV), L (a restore's FAIL) and F (CAL_FAIL).\n\n")
    text += "Summary\n-------\n\n" + summary_table(lives) + "\n"
    if failures:
        text += "The record fails. The first flag of each life with passes, and how many rows it flags:\n\n"
        for life in lives:
            if life.scheduled and life.failures:
                flagged = sum(bool(row.flags) for row in life.rows)
                text += f"- {life_heading(life)}: {life.failures[0]} ({flagged} rows)\n"
        text += "\n"
    else:
        text += "Every profile with passes meets the record's limits.\n\n"
    for life in lives:
        heading = life_heading(life)
        text += f"{heading}\n{'-' * len(heading)}\n\n"
        text += (f"Cell {life.cell} named, trimmed cells {life.trimmed[0]:.4f} and {life.trimmed[1]:.4f} V "
                 f"(the restore's targets), V0 {life.v0:.4f} V.\n\n")
        text += life_table(life) + "\n"
    return text
