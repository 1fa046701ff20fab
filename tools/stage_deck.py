"""Residue-stage testbenches: the converter's analog part with its enables and decisions set by the bench.

Each path is one instance of adc_analog that tracks a DC input in P11 and P0 and then runs the listed
cycles with forced decisions. The latches stay on the outputs as load and strobe as in the converter.
"""

PERIOD = 666.7e-9
PHI2_START = 328.3e-9
# P11 and P0 track the input; the cycles start in the third period
FIRST_CYCLE = 2
DECISIONS = {+1: (1, 1), 0: (0, 1), -1: (0, 0)}
# rst_n is released after 1 us, once vcmi has settled from a dead start at ss_cold
RESET_END = 1.0e-6


def cycle_start(cycle):
    return (FIRST_CYCLE + cycle) * PERIOD


def read_time(cycles):
    """Middle of the phi1 after the last cycle: Ch holds the last residue and drives the output."""
    return cycle_start(cycles) + 250e-9


def _pwl(changes, initial):
    """PWL text of a logic level that takes each (time, level) with a 1 ns edge."""
    points, level = [f"0 {{{'vdd' if initial else 0}}}"], initial
    for time, new in changes:
        if new != level:
            points += [f"{time:.5g} {{{'vdd' if level else 0}}}", f"{time + 1e-9:.5g} {{{'vdd' if new else 0}}}"]
            level = new
    return "pwl(" + " ".join(points) + ")"


def common(include, trim, strobe=True):
    lines = [f".include {include}",
             "vdd vdd 0 {vdd}",
             "vcm vcm 0 {vdd/2}",
             "vrefp vrefp 0 {vdd/2+0.25}",
             "vrefn vrefn 0 {vdd/2-0.25}",
             "vbsrc bsrc 0 {vdd}",
             f"vphi1 phi1s 0 pulse(0 {{vdd}} 0 1n 1n 322.3n {PERIOD})",
             f"vphi2 phi2s 0 pulse(0 {{vdd}} 328.3n 1n 1n 332.3n {PERIOD})",
             "rphi1 phi1s phi1 100",
             "rphi2 phi2s phi2 100",
             f"vrst rsts 0 pwl(0 0 {RESET_END:.5g} 0 {RESET_END + 1e-9:.5g} {{vdd}})",
             "rrst rsts rst_n 100"]
    lines += [f"vtrim{bit} trim{bit} 0 {{{'vdd' if (trim >> bit) & 1 else '0'}}}" for bit in range(5)]
    return lines


def clock(name, periods, stretch, hold_stretch=0.0):
    """Pin clock sources phi1<name>, phi2<name> whose phases in the first cycle last longer: phi1 by
    hold_stretch and phi2 by stretch."""
    lines = []
    for phase, rise, width in (("1", 0.0, 322.3e-9), ("2", PHI2_START, 332.3e-9)):
        points = []
        for period in range(periods):
            shift = (hold_stretch if period > FIRST_CYCLE or phase == "2" and period == FIRST_CYCLE else 0) + \
                (stretch if period > FIRST_CYCLE else 0)
            start = period * PERIOD + rise + shift
            high = width
            if period == FIRST_CYCLE:
                high += hold_stretch if phase == "1" else stretch
            points += [(start, "0"), (start + 1e-9, "{vdd}"), (start + 1e-9 + high, "{vdd}"), (start + 2e-9 + high, "0")]
        text = " ".join(f"{time:.7g} {level}" for time, level in points)
        lines += [f"vphi{phase}{name} phi{phase}{name}s 0 pwl({text})",
                  f"rphi{phase}{name} phi{phase}{name}s phi{phase}{name} 100"]
    return lines


def warp(time, stretch, hold_stretch):
    """A bench event time moved with the stretched phases of the first cycle."""
    if time > cycle_start(0) + 2e-9:
        time += hold_stretch
    if time > cycle_start(0) + hold_stretch + PHI2_START + 2e-9:
        time += stretch
    return time


def path(name, vin, decisions, strobe=True, clock_name="", stretch=0.0, hold_stretch=0.0):
    """One stage instance: input vin (differential volts), then one cycle for each decision in the list.

    With a clock_name the instance runs on that clock, whose first hold and amplify phases last
    hold_stretch and stretch longer.
    """
    cycles = len(decisions)

    def moved(changes):
        return [(warp(time, stretch, hold_stretch), level) for time, level in changes]

    # hold is a phi1 enable, set in the phi2 before; amp a phi2 enable, set in phi1
    hold = [(cycle_start(0) - PERIOD + PHI2_START + 100e-9, 1)]
    amp = [(cycle_start(0) + 100e-9, 1), (cycle_start(cycles) + 100e-9, 0)]
    bits = {"qh": [], "ql": []}
    for cycle, decision in enumerate(decisions):
        high, low = DECISIONS[decision]
        bits["qh"].append((cycle_start(cycle) + 150e-9, high))
        bits["ql"].append((cycle_start(cycle) + 150e-9, low))
    hold, amp = moved(hold), moved(amp)
    bits = {key: moved(value) for key, value in bits.items()}
    phi1, phi2 = (f"phi1{clock_name}", f"phi2{clock_name}") if clock_name else ("phi1", "phi2")
    return [f"* path {name}: input {vin} V, decisions {decisions}"] + instance(name, vin, hold, amp, bits, strobe, phi1, phi2)


def _level(vin, side):
    return f"{{vdd/2{side * vin / 2:+.6g}}}"


def _input_pwl(steps, side):
    """PWL text of one input side that takes each (time, differential volts) with a 1 ns edge."""
    (_, first), *changes = steps
    points, value = [f"0 {_level(first, side)}"], first
    for time, new in changes:
        if new != value:
            points += [f"{time:.7g} {_level(value, side)}", f"{time + 1e-9:.7g} {_level(new, side)}"]
            value = new
    return "pwl(" + " ".join(points) + ")"


def instance(name, vin, hold, amp, bits, strobe=True, phi1="phi1", phi2="phi2", ramp=False):
    """adc_analog with both latches on its outputs, its enables and decisions from (time, level) lists
    through kit buffers, and its input and bias current from the bench. vin is a DC input or a list of
    (time, volts) steps starting at 0. With ramp the input follows the supply node, which then ramps.

    ngspice draws every device's mismatch in netlist order, so adc_analog and its latches come before
    the bench's own kit cells, in the order of the converter's netlist."""
    if ramp:
        lines = [f"ein{name}p in{name}ps 0 vdd 0 {{0.5{vin / 2:+.6g}/vdd}}",
                 f"ein{name}n in{name}ns 0 vdd 0 {{0.5{-vin / 2:+.6g}/vdd}}"]
    elif isinstance(vin, (list, tuple)):
        lines = [f"vin{name}p in{name}ps 0 {_input_pwl(vin, +1)}",
                 f"vin{name}n in{name}ns 0 {_input_pwl(vin, -1)}"]
    else:
        lines = [f"vin{name}p in{name}ps 0 {_level(vin, +1)}",
                 f"vin{name}n in{name}ns 0 {_level(vin, -1)}"]
    lines += [f"rin{name}p in{name}ps in{name}p 1k",
              f"rin{name}n in{name}ns in{name}n 1k",
              f"ibias{name} bsrc ibias{name} 10u",
              f"vhold{name} hold{name}s 0 {_pwl(hold, 0)}",
              f"vamp{name} amp{name}s 0 {_pwl(amp, 0)}"]
    lines += [f"v{bit}{name} {bit}{name}s 0 {_pwl(bits[bit], 0)}" for bit in ("qh", "ql")]

    # the macro's analog blocks
    strobe_net = f"strobe{name}" if strobe else "0"
    lines += [f"x{name} in{name}p in{name}n vrefp vcm vrefn ibias{name} {phi1} {phi2} rst_n trim4 trim3 trim2 trim1 trim0",
              f"+ hold{name} amp{name} qh{name} qhb{name} ql{name} qlb{name} outp{name} outn{name} vcmi{name}",
              f"+ p1e{name} p1eb{name} p1{name} p1b{name} p2{name} p2b{name} strobe{name} vdd 0 adc_analog",
              f"xlh{name} outp{name} outn{name} vcm vcmi{name} vrefn vrefp vdd p1e{name} p1eb{name} p1{name} p1b{name}",
              f"+ p2{name} p2b{name} {strobe_net} lhq{name} lhqb{name} vdd 0 latch_sa",
              f"xll{name} outp{name} outn{name} vcm vcmi{name} vrefp vrefn vdd p1e{name} p1eb{name} p1{name} p1b{name}",
              f"+ p2{name} p2b{name} {strobe_net} llq{name} llqb{name} vdd 0 latch_sa"]

    # bench cells
    lines += [f"xbh{name} hold{name} hold{name}s vdd 0 sg13g2_buf_1",
              f"xba{name} amp{name} amp{name}s vdd 0 sg13g2_buf_1"]
    for bit in ("qh", "ql"):
        lines += [f"xb{bit}{name} {bit}{name} {bit}{name}s vdd 0 sg13g2_buf_1",
                  f"xi{bit}{name} {bit}b{name} {bit}{name} vdd 0 sg13g2_inv_1"]
    lines += [f"xlhl{name} lhl{name} lhq{name} vdd 0 sg13g2_inv_1",
              f"xlhm{name} lhm{name} lhqb{name} vdd 0 sg13g2_inv_1",
              f"xlll{name} lll{name} llq{name} vdd 0 sg13g2_inv_1",
              f"xllm{name} llm{name} llqb{name} vdd 0 sg13g2_inv_1"]
    return lines


# Paths in sequence on one instance. Each takes P11 and P0 to track its input, its cycles, and the phi1
# after them, where its stored residue is read.
INPUT_AFTER_READ = 20e-9


def sequence_periods(decisions):
    return FIRST_CYCLE + len(decisions) + 1


def sequence_starts(paths):
    """Start time of each (vin, decisions) path of a sequence."""
    starts, time = [], 0.0
    for _, decisions in paths:
        starts.append(time)
        time += sequence_periods(decisions) * PERIOD
    return starts


def sequence_reads(paths):
    """Time at which each path's stored residue is read, in the phi1 after its last cycle."""
    return [start + read_time(len(decisions)) for start, (_, decisions) in zip(sequence_starts(paths), paths)]


def sequence_reset(paths):
    """rst_n source of a sequence: low for RESET_END from the start of every path. The CMFB's precharge
    then sets the same common mode for every path, which otherwise drifts by several millivolts over the
    first ten microseconds after a release and moves the residues of later paths."""
    changes = []
    for start in sequence_starts(paths):
        if start > 0:
            changes.append((start, 0))
        changes.append((start + RESET_END, 1))
    return f"vrst rsts 0 {_pwl(changes, 0)}"


def sequence(name, paths, strobe=True):
    """One instance that runs the (vin, decisions) paths one after another on the pin clock. The sequencer's
    enables follow each path as in a short conversion: hold from P0's phi2 to the read's phi2, amp from the
    first cycle's phi1 to the read's phi1. Each input arrives just after the read of the path before."""
    starts, reads = sequence_starts(paths), sequence_reads(paths)
    hold, amp, bits, steps = [], [], {"qh": [], "ql": []}, []
    for start, read, (vin, decisions) in zip(starts, reads, paths):
        cycles = len(decisions)
        hold += [(start + cycle_start(0) - PERIOD + PHI2_START + 100e-9, 1),
                 (start + cycle_start(cycles) + PHI2_START + 100e-9, 0)]
        amp += [(start + cycle_start(0) + 100e-9, 1), (start + cycle_start(cycles) + 100e-9, 0)]
        for cycle, decision in enumerate(decisions):
            high, low = DECISIONS[decision]
            bits["qh"].append((start + cycle_start(cycle) + 150e-9, high))
            bits["ql"].append((start + cycle_start(cycle) + 150e-9, low))
        steps.append((0.0 if not steps else previous + INPUT_AFTER_READ, vin))
        previous = read
    text = ", ".join(f"{vin} V {decisions}" for vin, decisions in paths)
    return [f"* sequence {name}: {text}"] + instance(name, steps, hold, amp, bits, strobe)


def residue_expression(name):
    """Differential residue stored on Ch: (b - h) on side p less the same on side n."""
    return (f"(v(x{name}.bp)-v(x{name}.hp))-(v(x{name}.bn)-v(x{name}.hn))",
            f"v(outp{name})-v(outn{name})")


STRETCH = 1e-6
HOLD_INPUT = 0.47
# Stage decks once ran at reltol 1e-3: the stored residue moved by about 10 uV against 1e-4, at half the CPU.
# Trapezoidal integration stopped the step pairs at ss_cold with a timestep too small on phi1. Without the
# 1 TOhm shunt the wake deck and a trim anchor at ff_hot stopped the same way near a phase edge, and so did
# the long twins on the extracted stage with a 20 ns step limit. With the default current tolerance of
# 1 pA the short settle paths at tt stopped at a phase edge at 2.01 us and the code-16 trim deck at ss_cold
# at 16 ns; gmin 1e-11, itl4 100 and maxord 2 did not help, and abstol 100 pA let both finish, with the
# stored residues within 16 uV of a run at reltol 1e-4 and 44 % less CPU. The KLU solver took 17 % less CPU
# than Sparse 1.3 on the code-16 trim deck at ss_cold, with the residues within 25 uV, which is the spread
# that reltol 1e-3 itself leaves between runs. At reltol 1e-3 seven of the 32 stage decks of a whole run
# still stopped, and a settle figure mixed 1e-3 and 1e-4 (0.157 mV at tt against 0.012 mV with all three
# decks at 5e-4). At reltol 5e-4 one of the same 32 decks stopped, for about a fifth more CPU a deck.
STAGE_OPTIONS = ".option reltol=5e-4 abstol=1e-10 rshunt=1e12 klu"
# The settle decks make one figure between them, so a stop of one reruns all three. With the macro's
# instances first, the short deck stopped at tt at 1.675 us on phi1 at 5e-4 (CI run of commit 8fe2f97),
# and the three reruns at 3e-4 cost more than running them there from the start.
SETTLE_OPTIONS = ".option reltol=3e-4 abstol=1e-10 rshunt=1e12 klu"

# settle pairs: input, decision, and the long twin's amplify and hold stretch
STEP_PAIRS = {"p": (0.0, +1), "n": (0.0, -1)}
HOLD_PAIR = {"h": (HOLD_INPUT, +1)}
KICKS = {"ka": 0.130, "kb": 0.120}


def _stored(names, read, late):
    """Control lines that save and read the residue stored on Ch of each path."""
    saves = " ".join(f"v(x{name}.bp) v(x{name}.hp) v(x{name}.bn) v(x{name}.hn)" for name in names)
    # tran's 5 ns step is also the step limit. A 20 ns limit moved the hold pair's short twin by 30 uV.
    lines = [".control", "set num_threads=1", f"save {saves}", f"tran 5n {max(read, late) + 20e-9:.7g} uic"]
    for name in names:
        at = late if name[0] == "l" else read
        lines += [f"let stored_{name} = {residue_expression(name)[0]}", f"meas tran r_{name} find stored_{name} at={at:.7g}",
                  f"print r_{name}"]
    return lines + [".endc"]


def long_twins(include, pairs, clock_name, stretch, hold_stretch):
    """Paths whose first-cycle phases last longer in all by STRETCH. They give the final value of each
    short path's stored residue."""
    lines = [SETTLE_OPTIONS] + common(include, 16) + clock(clock_name, FIRST_CYCLE + 3, stretch, hold_stretch)
    for end, (vin, decision) in pairs.items():
        lines += path("l" + end, vin, [decision], clock_name=clock_name, stretch=stretch, hold_stretch=hold_stretch)
    return "\n".join(lines + _stored(["l" + end for end in pairs], 0, read_time(1) + STRETCH))


def short_paths(include):
    """The short twins on the pin clock, and the kickback pairs: hold outputs 5 mV either side of latch
    H's threshold, with the latches strobed and not strobed."""
    lines = [SETTLE_OPTIONS] + common(include, 16)
    names = []
    for end, (vin, decision) in {**STEP_PAIRS, **HOLD_PAIR}.items():
        lines += path("s" + end, vin, [decision])
        names.append("s" + end)
    for name, vin in KICKS.items():
        lines += path(name + "s", vin, [+1]) + path(name + "u", vin, [+1], strobe=False)
        names += [name + "s", name + "u"]
    return "\n".join(lines + _stored(names, read_time(1), 0))


def settle_decks(include):
    """The settle bench's decks by name. They run as separate processes, so that each transient steps
    only on its own clock's edges and runs no longer than its paths need."""
    return {"settle_short": short_paths(include),
            "settle_long": long_twins(include, STEP_PAIRS, "long", STRETCH, 0.0),
            "settle_hold": long_twins(include, HOLD_PAIR, "hold", STRETCH / 2, STRETCH / 2)}


def settle_figures(values):
    """error_mv, the worst settling error of all pairs, and kick_mv, the worse kickback, from the r_ values."""
    figures = {}
    for end in list(STEP_PAIRS) + list(HOLD_PAIR):
        figures[f"error_{end}_mv"] = 1000 * abs(values[f"r_s{end}"] - values[f"r_l{end}"])
    figures["error_mv"] = max(figures.values())
    figures["kick_mv"] = max(1000 * abs(values[f"r_{name}s"] - values[f"r_{name}u"]) for name in KICKS)
    return figures


def ideal_decisions(vin, cycles=9, vref=0.5):
    """Decisions of an ideal stage with thresholds at +-Vref/4, cycle by cycle."""
    residue, decisions = vin, []
    for _ in range(cycles):
        decision = 1 if residue > vref / 4 else -1 if residue < -vref / 4 else 0
        decisions.append(decision)
        residue = 2 * residue - decision * vref
    return decisions


def first_p11(release):
    """Period of the first P11 after a release of rst_n that comes before phi2 falls in its period."""
    return int(release / PERIOD) + 1


def conversions(first, count, vin):
    """Enables and forced decisions of `count` conversions of vin as the sequencer gives them, with P11 of
    the first in period `first`: hold for phi1 of P1 to P10, amp for phi2 of P1 to P9."""
    hold, amp, bits = [], [], {"qh": [], "ql": []}
    for conversion in range(count):
        p11 = (first + 12 * conversion) * PERIOD
        p0 = p11 + PERIOD
        hold += [(p0 + PHI2_START + 100e-9, 1), (p0 + 10 * PERIOD + PHI2_START + 100e-9, 0)]
        amp += [(p0 + PERIOD + 100e-9, 1), (p0 + 10 * PERIOD + 100e-9, 0)]
        for cycle, decision in enumerate(ideal_decisions(vin), 1):
            high, low = DECISIONS[decision]
            bits["qh"].append((p0 + cycle * PERIOD + 150e-9, high))
            bits["ql"].append((p0 + cycle * PERIOD + 150e-9, low))
    return hold, amp, bits


# The startup and wake decks start from zero charge or a dead start, and signoff runs them as they are, with
# no second try. The ramp from zero charge stopped at reltol 1e-3 with a timestep too small on phi1, and with
# abstol 100 pA too, at 13 us (1e-3) and at 29.7 us (1e-3 and vntol 10 uV); the wake deck at ss_cold stopped
# at 3.69 us at reltol 1e-3 with abstol 100 pA. reltol 3e-4 with abstol 100 pA finished both at ss_cold, the
# startup deck in 320 s of CPU against 409 s at 1e-4, with the figure 30 uV apart; after the hold and reset
# switches were widened the startup deck stopped that way at 21.7 us at ss_cold (CI run of commit 102cb84)
# and went back to the sign-off's tolerances (reltol 1e-4). At reltol 5e-4 with abstol 100 pA the same
# netlist ran at all four corners in 264 to 287 s of CPU against about 409 s, with the figures within 60 uV of
# the run at 1e-4, so it runs there; a netlist change that makes it stop shows as a failed startup row, and
# the deck then goes back to 1e-4. The wake deck stays at reltol 3e-4 with abstol 100 pA.
WAKE_OPTIONS = ".option reltol=3e-4 abstol=1e-10 rshunt=1e12"
# The startup deck takes KLU and a 20 ns step limit (tran's 5 ns step set 5 ns before): about a quarter of
# its time points were 5 ns steps in the quiet part of each phase. trtol 20 halved the time points but
# stopped the deck at ss_cold, 25 ns after a rise of phi1 (design notes). Once the macro's instances came
# first in the deck, the stops moved from corner to corner with the tolerance and the step limit, and only
# reltol 3e-4 ran at all four (design notes, "Startup deck after the die order").
STARTUP_OPTIONS = ".option reltol=3e-4 abstol=1e-10 rshunt=1e12 klu"
STARTUP_STEP = 20e-9

STARTUP_TITLE = "* startup: supply ramp from zero charge, clocked, and the wake-up time (written by tools/stage_deck.py)"
RAMP = 10e-6
STARTUP_RELEASE = 11e-6
STARTUP_END = 30e-6
WAKE_BAND = 0.02


def wake_measure(name, start, stop, label):
    """Control lines that sample the output common mode at the end of every phase from start to stop and
    print the time from start until it last came back within WAKE_BAND of vcm (0 if it never left)."""
    return [f"let cm_{name} = (v(outp{name}) + v(outn{name}))/2 - v(vcm)",
            f"let t = {start + 310e-9:.7g}", f"let late_{label} = {start:.7g}",
            f"while t < {stop:.7g}",
            f"  meas tran sample find cm_{name} at=$&t",
            f"  if abs(sample) > {WAKE_BAND}",
            f"    let late_{label} = t + {PERIOD / 2:.5g}",
            "  end",
            f"  let t = t + {PERIOD / 2:.5g}",
            "end",
            f"let {label} = 1e6*(late_{label} - {start:.7g})",
            f"print {label}"]


def startup_deck():
    """A 10 us supply ramp from zero charge with rst_n low and the clock running, release at 11 us, then
    conversions of 0.0615 V. The output common mode 20 us after the ramp is the startup figure."""
    lines = [STARTUP_TITLE, STARTUP_OPTIONS, ".include ../spice/shortcycle_adc.spice",
             f"vdd vdd 0 pwl(0 0 {RAMP:.5g} {{vdd}})",
             "ecm vcm 0 vdd 0 0.5",
             "erefp vrefp 0 vdd 0 {0.5+0.25/vdd}",
             "erefn vrefn 0 vdd 0 {0.5-0.25/vdd}",
             "ebsrc bsrc 0 vdd 0 1"]
    for phase, rise, width in (("1", 0.0, 322.3e-9), ("2", PHI2_START, 332.3e-9)):
        lines += [f"vunit{phase} unit{phase} 0 pulse(0 1 {rise:.5g} 1n 1n {width:.5g} {PERIOD})",
                  f"ephi{phase} phi{phase}s 0 vol='v(vdd)*v(unit{phase})'",
                  f"rphi{phase} phi{phase}s phi{phase} 100"]
    lines += [f"vrst rsts 0 pwl(0 0 {STARTUP_RELEASE:.5g} 0 {STARTUP_RELEASE + 1e-9:.5g} {{vdd}})",
              "rrst rsts rst_n 100"]
    lines += [f"etrim{bit} trim{bit} 0 vdd 0 {(16 >> bit) & 1}" for bit in range(5)]
    hold, amp, bits = conversions(first_p11(STARTUP_RELEASE), 3, 0.0615)
    lines += ["* stage converting 0.0615 V once the release has passed the sequencer's two flip-flops"]
    lines += instance("st", 0.0615, hold, amp, bits, ramp=True)
    lines += [".control", "set num_threads=1",
              "save v(outpst) v(outnst) v(vcm) v(xst.xcore.cmfb) v(xst.vbp) v(xst.vbn) v(vcmist) v(vdd)",
              f"tran 5n {STARTUP_END:.5g} 0 {STARTUP_STEP:.5g} uic"]
    lines += wake_measure("st", RAMP, STARTUP_RELEASE, "wake_ramp_us")
    lines += wake_measure("st", STARTUP_RELEASE, STARTUP_END, "wake_release_us")
    lines += [f"meas tran cm_last avg cm_st from={STARTUP_END - PERIOD:.7g} to={STARTUP_END:.5g}",
              "let cm_error_mv = 1000*abs(cm_last)", "print cm_error_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


WAKE_TITLE = "* wake: recovery from a dead start with cmfb and the outputs at either rail (written by tools/stage_deck.py)"
WAKE_END = 4e-6


def wake_deck():
    """Two stages start with cmfb and both outputs at ground (dl) or at vdd (dh), rst_n low for
    RESET_END, then convert 0.0615 V. The figures are the times until the output common mode is back
    within the band, from the start and from the release."""
    lines = [WAKE_TITLE, WAKE_OPTIONS] + common("../spice/shortcycle_adc.spice", 16)
    hold, amp, bits = conversions(first_p11(RESET_END), 1, 0.0615)
    for name, level in (("dl", "0"), ("dh", "{vdd}")):
        lines += [f"* dead start at {'ground' if level == '0' else 'vdd'}"] + instance(name, 0.0615, hold, amp, bits)
        lines += [f".ic v(x{name}.xcore.cmfb)={level} v(outp{name})={level} v(outn{name})={level}"]
    lines += [".control", "set num_threads=1",
              "save " + " ".join(f"v(outp{name}) v(outn{name}) v(x{name}.xcore.cmfb) v(x{name}.vbp) v(vcmi{name})"
                                 for name in ("dl", "dh")) + " v(vcm)",
              f"tran 5n {WAKE_END:.5g} uic"]
    for name, side in (("dl", "low"), ("dh", "high")):
        lines += wake_measure(name, 0.0, RESET_END, f"dead_{side}_us")
        lines += wake_measure(name, RESET_END, WAKE_END, f"dead_{side}_release_us")
    lines += ["let release_us = max(dead_low_release_us, dead_high_release_us)", "print release_us", ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import sys

    sys.stdout.write({"startup": startup_deck, "wake": wake_deck}[sys.argv[1]]())
