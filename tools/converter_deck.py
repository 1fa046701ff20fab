"""The whole-converter testbench: DC inputs, one after another, at one trim code."""

import re

import adc_codes

PERIOD = 666.7e-9
PERIODS = 12
CONVERSION = PERIODS * PERIOD
# rst_n is held low for 1 us, longer than the wake-up time. The sequencer then waits in P11 until the release
# has passed its two flip-flops, so the first sample is taken at the end of phi2 of this period.
RESET_END = 1.0e-6
FIRST_SAMPLE_PERIOD = 3
SAMPLE_IN_PERIOD = 661.6e-9
# drdy rises about 10 periods after a conversion's sample
READY_PERIODS = 10.5
# the bits are read this long after drdy rises
READ_DELAY = 150e-9


# A Newton iterate that overshoots at a fast edge can leave NaN in the solution, and ngspice starts every
# shorter retry from it, so the step falls to delmin with the cause unrecorded. 100 aF on every node (cshunt)
# gives nodes without capacitance of their own a term in every retry's matrix; with 10 aF a deck still
# stopped once at a strobe edge at ss_cold (design notes).
OPTIONS = ".option reltol=2e-3 abstol=1e-10 rshunt=1e12 cshunt=1e-16 klu"


def sample_time(index):
    return (FIRST_SAMPLE_PERIOD + index * PERIODS) * PERIOD + SAMPLE_IN_PERIOD


def decision_time(index, cycle):
    """A time inside the hold phase of cycle 1 to 10 of conversion index, before its latch decision."""
    return sample_time(index) - SAMPLE_IN_PERIOD + cycle * PERIOD + 100e-9


def body(inputs, trim, logic_model, include, options=OPTIONS, decisions=False):
    """Deck text after the title: the macro, its bench sources, the run and the printed bit voltages. With
    decisions, also the differential output that the latches take at each of the ten decisions of every
    conversion, as d<conversion>_<cycle>."""
    # Whole conversions run at a loose reltol: the codes need about 0.1 LSB, and 1e-4 cost 1.6 times the CPU of 1e-3.
    # Trapezoidal integration saved a fifth of that but stopped a deck on the extracted stage at ss_cold with
    # a timestep too small, and so did a chgtol of 1e-13. The KLU solver saved 5 % of the CPU of a deck of two
    # conversions at ss_cold, with every bit the same. A current tolerance of 100 pA (the default is 1 pA)
    # took 13 % less CPU on the same deck, with the same codes and the supply current within 1 nA. A chgtol of
    # 1e-12 took a third of the time points but stopped both decks tried, 24 ns after a rise of phi1.
    # reltol 2e-3 took 18 % fewer Newton iterations at tt and 14 % fewer at ss_cold on a deck of two
    # conversions, with every bit and the supply current to 10 nA the same as at 1e-3.
    lines = [options,
             f".include {include}",
             f".model shortcycle_logic d_cosim simulation=\"ivlng\" sim_args=[\"{logic_model}\"]",
             ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}",
             ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n",
             "",
             "* supplies and references; the bias current has a supply of its own, so it is not counted",
             "vdd vdd 0 {vdd}",
             "vcm vcm 0 {vdd/2}",
             "vrefp vrefp 0 {vdd/2+0.25}",
             "vrefn vrefn 0 {vdd/2-0.25}",
             "vbsrc bsrc 0 {vdd}",
             "* half supply, the threshold for reading logic outputs",
             "vhalf half 0 {vdd/2}",
             "ibias bsrc ibias 10u",
             "",
             "* pin clock and reset through 100 Ohm, 1 ns edges",
             f"vphi1 phi1s 0 pulse(0 {{vdd}} 0 1n 1n 322.3n {PERIOD})",
             f"vphi2 phi2s 0 pulse(0 {{vdd}} 328.3n 1n 1n 332.3n {PERIOD})",
             "rphi1 phi1s phi1 100",
             "rphi2 phi2s phi2 100",
             f"vrst rsts 0 pwl(0 0 {RESET_END:.5g} 0 {RESET_END + 1e-9:.5g} {{vdd}})",
             "rrst rsts rst_n 100",
             ""]
    points_p, points_n = [], []
    for index, vin in enumerate(inputs):
        start = 0 if index == 0 else sample_time(index - 1) + 100e-9
        for time in ([0] if index == 0 else [start, start + 1e-9]):
            value = vin if time != start or index == 0 else inputs[index - 1]
            points_p.append(f"{time:.7g} {{vdd/2{value / 2:+.6g}}}")
            points_n.append(f"{time:.7g} {{vdd/2{-value / 2:+.6g}}}")
    lines += ["* differential input through 1 kOhm each side",
              "vinps inps 0 pwl(" + " ".join(points_p) + ")",
              "vinns inns 0 pwl(" + " ".join(points_n) + ")",
              "rinp inps vinp 1k",
              "rinn inns vinn 1k",
              ""]
    bits = [(trim >> bit) & 1 for bit in range(5)]
    lines += ["* trim code " + str(trim)]
    lines += [f"vtrim{bit} trim{bit} 0 {{{'vdd' if value else '0'}}}" for bit, value in enumerate(bits)]
    lines += ["",
              "xadc vinp vinn vrefp vcm vrefn ibias phi1 phi2 rst_n trim4 trim3 trim2 trim1 trim0",
              "+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy vdd 0 shortcycle_adc",
              ""]
    stop = sample_time(len(inputs) - 1) + READY_PERIODS * PERIOD
    # supply current over whole conversions, or up to the last read with a single input
    first = sample_time(0)
    last = first + (len(inputs) - 1) * CONVERSION if len(inputs) > 1 else stop
    probes = ["v(xadc.outp)", "v(xadc.outn)", "v(vcm)", "v(xadc.xanalog.xcore.cmfb)", "v(xadc.xanalog.vbp)",
              "v(xadc.xanalog.vbn)", "v(xadc.vcmi)"] + (["v(xadc.p1e)"] if decisions else [])
    lines += [".control", "set num_threads=1",
              "save v(drdy) v(half) " + " ".join(f"v(dout{bit})" for bit in range(10)) + " i(vdd) " + " ".join(probes),
              f"tran 5n {stop:.5g} uic",
              f"meas tran iavg avg i(vdd) from={first:.5g} to={last:.5g}",
              "let supply_current_ua = -1e6*iavg",
              "print supply_current_ua"]
    for index in range(len(inputs)):
        lines.append(f"meas tran tready{index + 1} when v(drdy)=v(half) rise={index + 1}")
        lines.append(f"let tread = tready{index + 1} + {READ_DELAY * 1e9:g}n")
        for bit in range(10):
            lines.append(f"meas tran bit{index + 1}_{bit} find v(dout{bit}) at=$&tread")
    if decisions:
        # The latches' input plates open on the fall of p1e, and the top plates of Cs and Cf open with them and
        # kick the output by a few mV within the edge, so the level is read 1 ns before the fall.
        lines.append("let vout = v(xadc.outp)-v(xadc.outn)")
        for index in range(len(inputs)):
            for cycle in range(1, 11):
                name = f"{index + 1}_{cycle}"
                lines += [f"meas tran open{name} when v(xadc.p1e)=v(half) fall=1 td={decision_time(index, cycle):.7g}",
                          f"let tdecide = open{name} - 1n",
                          f"meas tran d{name} find vout at=$&tdecide"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


STOP = re.compile(r"(?i)timestep too small; time = ([-+0-9.eE]+)")


def finished_codes(text, count, vdd):
    """Codes of the conversions that a deck stopped with a timestep too small had finished: those whose
    drdy came and whose bits were read before the time of the stop."""
    stop = STOP.search(text)
    if not stop:
        raise adc_codes.MeasurementError("the log of a stopped deck names no time of its stop")
    values = adc_codes.log_values(text)
    done = 0
    while done < count and values.get(f"tready{done + 1}", float("inf")) + READ_DELAY < float(stop[1]):
        done += 1
    return adc_codes.codes_from_log(text, done, vdd)
