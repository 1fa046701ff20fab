"""Decks that serve one mismatched die: the stage with the break-point paths in sequence, the latch
thresholds and the whole converter, each with the signature of the die's draws."""

import adc_codes
import stage_deck
import trim_table

NAME = "d"
PATHS = [trim_table.PATHS[name] for name in trim_table.PATHS]
READS = dict(zip(trim_table.PATHS, stage_deck.sequence_reads(PATHS)))
# the held input and the first residue of every path, for the model's sample, offset and reference terms
FIRST_READS = {path: (start + stage_deck.read_time(0), start + stage_deck.read_time(1))
               for path, start in zip(trim_table.PATHS, stage_deck.sequence_starts(PATHS))}
END = max(READS.values()) + 20e-9

# The signature is the stage's differential output in the closed-loop reset that follows the release of
# rst_n at 1 us. It is read 300 ns after the release and 28 ns before the pin phi2 of that period falls,
# the last instant at which the stage, the threshold and the converter decks still hold the stage in the
# same state: the sequence's hold enable, set just before, acts only from the next phi1, the input and
# the latch plates are off the outputs in phi2, and the converter tracks until its first sample.
SIGNATURE_TIME = 1.30e-6

# Nodes that the network's AC runs force, with the network bench's DC levels. The resistors are 1 TOhm in
# the transient, about as much as the shunt on every node, and 1 mOhm in the AC runs, which follow the
# transient in the same session, so the die keeps its draws. phi2 is held high so that the latch gates are
# reset at the operating point. vcmi is forced too: the top plates' switch to vcmi is closed in phi2, and
# with vcmi left to the bias mirror Cf read 12 % low on the nominal stage.
FORCED = {"xp": (f"x{NAME}.xp", "{vdd/2-0.05}"), "xn": (f"x{NAME}.xn", "{vdd/2-0.05}"),
          "op": (f"outp{NAME}", "{vdd/2}"), "on": (f"outn{NAME}", "{vdd/2}"),
          "sbp": (f"x{NAME}.sbp", "{vdd/2}"), "sbn": (f"x{NAME}.sbn", "{vdd/2}"),
          "hp": (f"x{NAME}.hp", "{vdd/2}"), "hn": (f"x{NAME}.hn", "{vdd/2}"),
          "bp": (f"x{NAME}.bp", "{vdd/2}"), "bn": (f"x{NAME}.bn", "{vdd/2}"),
          "gp": (f"x{NAME}.gp", "{vdd/2-0.05}"), "gn": (f"x{NAME}.gn", "{vdd/2-0.05}"),
          "vcmi": (f"vcmi{NAME}", "{vdd/2-0.05}"), "phi2": ("phi2", "{vdd}")}
TRANSIENT_OHMS = 1e12
AC_OHMS = 1e-3
# The macro's operating point for the AC runs failed on a mismatch die, with every stepping method, while
# the shunt on every node was 1 TOhm; with 1 GOhm it converged in a few hundred iterations. The shunt on
# the trim network's floating series node then leaks about a thousandth of its susceptance at 1 MHz,
# which moves the imaginary current that is read by about a millionth.
AC_SHUNT = 1e9


def saves(outp=f"outp{NAME}", outn=f"outn{NAME}", analog=f"x{NAME}", vcmi=f"vcmi{NAME}"):
    """Outputs, CMFB and bias nodes of one macro instance."""
    return (f"v({outp}) v({outn}) v(vcm) v({analog}.xcore.cmfb) v({analog}.vbp) v({analog}.vbn) v({vcmi})")


def signature_lines(positive, negative):
    return [f"let die_output = {positive}-{negative}",
            f"meas tran signature find die_output at={SIGNATURE_TIME:.7g}",
            "let signature_uv = 1e6*signature",
            "print signature_uv"]


def stage_netlist(include, code):
    """The die's stage deck without its control section: one macro instance running ua, ub, la and lb in
    sequence, and the network's forcing sources on its nodes. Decks of one die differ in code alone."""
    reset = stage_deck.sequence_reset(PATHS)
    lines = [stage_deck.STAGE_OPTIONS] + [reset if line.startswith("vrst ") else line
                                          for line in stage_deck.common(include, code)]
    lines += ["* network forcing, open in the transient"]
    for key, (node, level) in FORCED.items():
        lines += [f"rf{key} {node} f{key} {TRANSIENT_OHMS:g}", f"vf{key} f{key} 0 dc {level} ac 0"]
    lines += stage_deck.sequence(NAME, PATHS)
    return lines


def stored_lines():
    nodes = f"v(x{NAME}.bp) v(x{NAME}.hp) v(x{NAME}.bn) v(x{NAME}.hn)"
    lines = [f"save {saves()} {nodes}", f"tran 5n {END:.7g} uic"]
    lines += signature_lines(f"v(outp{NAME})", f"v(outn{NAME})")
    lines.append(f"let stored = {stage_deck.residue_expression(NAME)[0]}")
    for path, read in READS.items():
        lines += [f"meas tran r_{path} find stored at={read:.7g}", f"print r_{path}"]
    for path, (held, first) in FIRST_READS.items():
        lines += [f"meas tran r0_{path} find stored at={held:.7g}", f"meas tran r1_{path} find stored at={first:.7g}",
                  f"print r0_{path} r1_{path}"]
    return lines


def network_lines(vdd):
    """The trim network's capacitances by AC on the forced nodes: current into xp from the output (Cf
    with the trim) at every code, and from sbp (Cs) once, since the trim sits on Cf alone."""
    frequency = trim_table.FREQUENCY
    lines = ["delete all", "save i(vfxp)", f"option rshunt={AC_SHUNT:g}"]
    lines += [f"alter rf{key} = {AC_OHMS:g}" for key in FORCED]
    runs = [(code, "f") for code in trim_table.CODES] + [(trim_table.ANCHOR, "s")]
    for code, plate in runs:
        for bit in range(5):
            lines.append(f"alter vtrim{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        source, other = ("vfop", "vfsbp") if plate == "f" else ("vfsbp", "vfop")
        name = f"cf_{code}" if plate == "f" else "cs"
        lines += [f"alter {source} ac = 1", f"alter {other} ac = 0", f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let {name} = abs(imag(i(vfxp)))/(2*pi*{frequency:g})", f"print {name}"]
    return lines


def network_gain(values):
    """Gain 1 + Cs/Cf of every code."""
    needed = [f"cf_{code}" for code in trim_table.CODES] + ["cs"]
    if missing := [name for name in needed if name not in values]:
        raise adc_codes.MeasurementError(f"no {missing[0]} in the network run")
    if min(values[name] for name in needed) <= 0:
        raise adc_codes.MeasurementError("a network capacitance is not positive")
    return {code: 1 + values["cs"] / values[f"cf_{code}"] for code in trim_table.CODES}


def die_body(include, vdd, code=trim_table.ANCHOR):
    """Anchor transient at code, then the network by AC, in one session."""
    return "\n".join(stage_netlist(include, code) + [".control", "set num_threads=1"] + stored_lines()
                     + network_lines(vdd) + [".endc"])


def check_body(include, code):
    """The same netlist at the chosen code, transient only."""
    return "\n".join(stage_netlist(include, code) + [".control", "set num_threads=1"] + stored_lines() + [".endc"])


# Latch thresholds of the die: the macro first, then both latches on held bench inputs, fed by the macro's
# own phases and vcmi. Each halving runs from the start with rst_n low for 1 us and takes the decision of
# the first phi1 after the release, read 90 ns after phi1 falls as in the threshold bench.
HALVINGS = 7
# At the stage decks' reltol of 5e-4 the first halving on die 1 stopped with a timestep too small at the
# release of rst_n, where the macro's outputs carry no latch.
THRESHOLD_OPTIONS = ".option reltol=3e-4 abstol=1e-10 rshunt=1e12 klu"
DECISION_TIME = 2 * stage_deck.PERIOD + 323.3e-9 + 90e-9


def threshold_body(include, code):
    d = NAME
    lines = stage_deck.common(include, code)
    lines += [".param vd_h=0.125 vd_l=-0.125",
              f"vin{d}p in{d}ps 0 {{vdd/2}}", f"vin{d}n in{d}ns 0 {{vdd/2}}",
              f"rin{d}p in{d}ps in{d}p 1k", f"rin{d}n in{d}ns in{d}n 1k",
              f"ibias{d} bsrc ibias{d} 10u",
              f"vhold{d} hold{d} 0 0", f"vamp{d} amp{d} 0 0",
              f"vqh{d} qh{d} 0 0", f"vqhb{d} qhb{d} 0 {{vdd}}", f"vql{d} ql{d} 0 0", f"vqlb{d} qlb{d} 0 {{vdd}}",
              "* held latch inputs, 1 kOhm each side",
              "vhp hsp 0 {vdd/2+vd_h/2}", "vhn hsn 0 {vdd/2-vd_h/2}", "rhp hsp inph 1k", "rhn hsn innh 1k",
              "vlp lsp 0 {vdd/2+vd_l/2}", "vln lsn 0 {vdd/2-vd_l/2}", "rlp lsp inpl 1k", "rln lsn innl 1k",
              "* the macro's analog blocks",
              f"x{d} in{d}p in{d}n vrefp vcm vrefn ibias{d} phi1 phi2 rst_n trim4 trim3 trim2 trim1 trim0",
              f"+ hold{d} amp{d} qh{d} qhb{d} ql{d} qlb{d} outp{d} outn{d} vcmi{d}",
              f"+ p1e{d} p1eb{d} p1{d} p1b{d} p2{d} p2b{d} strobe{d} vdd 0 adc_analog",
              f"xlh inph innh vcm vcmi{d} vrefn vrefp vdd p1e{d} p1eb{d} p1{d} p1b{d} p2{d} p2b{d} strobe{d} qh qbh vdd 0 latch_sa",
              f"xll inpl innl vcm vcmi{d} vrefp vrefn vdd p1e{d} p1eb{d} p1{d} p1b{d} p2{d} p2b{d} strobe{d} ql qbl vdd 0 latch_sa",
              "* logic loads",
              "xlh1 nqh qh vdd 0 sg13g2_inv_1", "xlh2 nqbh qbh vdd 0 sg13g2_inv_1",
              "xll1 nql ql vdd 0 sg13g2_inv_1", "xll2 nqbl qbl vdd 0 sg13g2_inv_1",
              THRESHOLD_OPTIONS,
              ".control", "set num_threads=1",
              f"save v(qh) v(qbh) v(ql) v(qbl) {saves()}",
              "let lo_h = -0.025", "let hi_h = 0.275", "let lo_l = -0.275", "let hi_l = 0.025",
              "let ones_h = 0", "let ones_l = 0", "let undecided = 0", "let step = 0",
              "set signature_text = \"none\"",
              f"while step < {HALVINGS}",
              "  let mid_h = (lo_h + hi_h) / 2",
              "  let mid_l = (lo_l + hi_l) / 2",
              "  alterparam vd_h = $&mid_h",
              "  alterparam vd_l = $&mid_l",
              "  reset",
              f"  tran 5n {DECISION_TIME:.7g} uic",
              "  if step = 0"]
    lines += ["    " + line for line in signature_lines(f"v(outp{d})", f"v(outn{d})")[:3]]
    lines += ["    set signature_text = \"$&signature_uv\"",
              "  end",
              "  let last = length(v(qh)) - 1",
              "  let dh = v(qh)[last] - v(qbh)[last]",
              "  let dl = v(ql)[last] - v(qbl)[last]",
              "  set dh_text = \"$&dh\"",
              "  set dl_text = \"$&dl\"",
              "  destroy all",
              "  let dh = $dh_text",
              "  let dl = $dl_text",
              "  if abs(dh) < 0.5",
              "    let undecided = undecided + 1",
              "  end",
              "  if abs(dl) < 0.5",
              "    let undecided = undecided + 1",
              "  end",
              "  if dh > 0",
              "    let hi_h = mid_h",
              "    let ones_h = ones_h + 1",
              "  else",
              "    let lo_h = mid_h",
              "  end",
              "  if dl > 0",
              "    let hi_l = mid_l",
              "    let ones_l = ones_l + 1",
              "  else",
              "    let lo_l = mid_l",
              "  end",
              "  let step = step + 1",
              "end",
              "let signature_uv = $signature_text",
              "print signature_uv",
              "let valid = 1",
              "if undecided > 0",
              "  let valid = 0",
              "  echo threshold: $&undecided undecided decisions",
              "end",
              f"if ones_h = 0 or ones_h = {HALVINGS} or ones_l = 0 or ones_l = {HALVINGS}",
              "  let valid = 0",
              "  echo threshold: a bracket held no transition",
              "end",
              "if valid = 1",
              "  let thr_h_mv = 500 * (lo_h + hi_h)",
              "  let thr_l_mv = 500 * (lo_l + hi_l)",
              "  print thr_h_mv",
              "  print thr_l_mv",
              "end",
              ".endc"]
    return "\n".join(lines)


def converter_body(body):
    """A whole-converter deck of converter_deck.body with the signature of its macro instance added."""
    lines = body.splitlines()
    for anchor in ("set num_threads=1", ".endc"):
        if lines.count(anchor) != 1:
            raise ValueError(f"the converter deck has {lines.count(anchor)} lines '{anchor}'")
    at = lines.index("set num_threads=1") + 1
    lines[at:at] = ["save " + saves("xadc.outp", "xadc.outn", "xadc.xanalog", "xadc.vcmi")]
    end = lines.index(".endc")
    lines[end:end] = signature_lines("v(xadc.outp)", "v(xadc.outn)")
    return "\n".join(lines) + "\n"
