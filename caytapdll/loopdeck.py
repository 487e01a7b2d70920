# Whole-loop decks

THERM_CELLS = 63
BINARY_BITS = 4
CODE_BITS = 10
CODE_MAX = 1023
TAPS = 17
RESET_CYCLES = 4
KIT_POWER = "0 0 vdd vdd"
RAIL = {True: "vdd", False: "0"}
BUFFER = "sky130_fd_sc_hd__buf_1"
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_4"

# With the logic's outputs 200 ps after its inputs, the Icarus shim no longer stops on a time
# reversal (tests/logic/cosim_reset.cir), so XSPICE's truncation tolerance can stay at 7.
SEARCH_OPTIONS = ".options klu xtrtol=7"
LOGIC_DELAY = "200p"
HOLD_OPTIONS = ".options klu"

# Reference duty cycle unless the bench is given one, and the source's edge time
DUTY = 0.5
REFERENCE_EDGE = 1e-9


class DeckError(Exception):
    pass


def names(prefix, count):
    return [f"{prefix}{index}" for index in range(count)]


def continued(words, width=96):
    lines = []
    line = "+"
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def code_levels(code):
    if not isinstance(code, int) or not 0 <= code <= CODE_MAX:
        raise DeckError(f"code {code!r} is not a whole number from 0 to {CODE_MAX}")
    therm = [code // 16 > index for index in range(THERM_CELLS)]
    binary = [bool(code >> bit & 1) for bit in range(BINARY_BITS)]
    return therm, binary


def check_duty(duty, fref):
    # the pulse source needs its 1 ns edges inside both halves of the period
    if not isinstance(duty, (int, float)) or not 0 < duty < 1:
        raise DeckError(f"reference duty cycle {duty!r} is not a number between 0 and 1")
    if min(duty, 1 - duty) / fref <= REFERENCE_EDGE:
        raise DeckError(f"reference duty cycle {duty:g} leaves no room for the 1 ns edges at "
                        f"{fref / 1e6:g} MHz")


def top_lines(header, netlist, top, fref, supply, bench_supply="vsup", code=None, duty=DUTY):
    check_duty(duty, fref)

    # A held code ties the IDAC inputs and the boost input to the rails, which the supply steps
    # still reach.
    if code is None:
        therm = names("therm", THERM_CELLS)
        binary = names("bin", BINARY_BITS)
        boost = "boost"
    else:
        therm, binary = ([RAIL[on] for on in levels] for levels in code_levels(code))
        boost = RAIL[False]
    taps_p = names("tap_p", TAPS)
    taps_n = names("tap_n", TAPS)
    lines = [f".include {header}",
             f".include {netlist}",
             f".include {top}",
             f".param fref={fref:.9g}",
             f".param duty={duty:.9g}",
             "",
             "* supply through its source impedance",
             f"vsup vsup 0 {supply}",
             "rsup vsup vdd 2",
             "",
             "* reference through 50 ohm with 1 ns edges",
             "vref refs 0 pulse(0 {vdd} 2n 1n 1n {duty/fref-1n} {1/fref})",
             "rref refs ref 50",
             "",
             "* bench reference current with its source impedance",
             f"iiref {bench_supply} iref 10u",
             "riref iref 0 20meg",
             "ciref iref 0 1p",
             "",
             "* loop under test",
             "xdut vdd 0 ref iref"]
    lines += continued(therm + binary + taps_p + taps_n + ["late", "clk_s", boost, "dll"])

    lines += ["", "* next-stage input on every tap, estimated"]
    for tap in range(TAPS):
        lines += [f"cnp{tap} tap_p{tap} 0 10f", f"cnn{tap} tap_n{tap} 0 10f"]

    lines += ["", "* kit-cell loads at the boundary: samplers on every tap (16 a dummy), "
                  "detector output, clock"]
    lines += [f"xs{tap} tap_p{tap} {KIT_POWER} tap{tap} {BUFFER}" for tap in range(TAPS)]
    lines += [f"xslate late {KIT_POWER} lateb {BUFFER}",
              f"xsclk clk_s {KIT_POWER} clk {CLOCK_BUFFER}"]

    if code is not None:
        return lines

    # Kit buffers stay on the logic's outputs: fed through 3 kohm from the bridges, the IDAC
    # inputs took 12 to 18 % less time a step but flipped a trial at its threshold (doc/lock.rst).
    lines += ["", "* kit-cell drivers of the IDAC inputs"]
    lines += [f"xdt{index} therma{index} {KIT_POWER} therm{index} {BUFFER}"
              for index in range(THERM_CELLS)]
    lines += [f"xdb{bit} bina{bit} {KIT_POWER} bin{bit} {BUFFER}" for bit in range(BINARY_BITS)]
    return lines


def logic_lines(root, vvp="dll_ctrl_cosim.vvp"):
    # d_cosim wants one input and one output vector; the order is that of rtl/dll_ctrl_cosim.sv
    inputs = (["tie"] * 11 + [f"tap{tap}" for tap in range(15, -1, -1)]
              + ["lateb", "rst_n", "clk"])
    digital_in = ([f"d_tc{bit}" for bit in range(9, -1, -1)] + ["d_force"]
                  + [f"d_tap{tap}" for tap in range(15, -1, -1)] + ["d_late", "d_rst_n", "d_clk"])
    digital_out = (["d_boost"] + [f"d_code{bit}" for bit in range(CODE_BITS - 1, -1, -1)]
                   + ["d_locked"]
                   + [f"d_bin{bit}" for bit in range(BINARY_BITS - 1, -1, -1)]
                   + [f"d_therm{index}" for index in range(THERM_CELLS - 1, -1, -1)])
    driven = (["d_locked"] + [f"d_therm{index}" for index in range(THERM_CELLS)]
              + [f"d_bin{bit}" for bit in range(BINARY_BITS)]
              + [f"d_code{bit}" for bit in range(CODE_BITS)] + ["d_boost"])
    analog = (["locked"] + names("therma", THERM_CELLS) + names("bina", BINARY_BITS)
              + names("code", CODE_BITS) + ["boosta"])

    lines = ["", "* reset released after four reference cycles through a kit buffer",
             f"vrst rsts 0 pwl(0 0 {{{RESET_CYCLES}/fref}} 0 {{{RESET_CYCLES}/fref+1n}} {{vdd}})",
             "rrst rsts rsta 50",
             f"xbrst rsta {KIT_POWER} rst_n {BUFFER}",
             "",
             "* logic in Icarus; bridges at 50 ps in place of the 1 ns default",
             f'.model dll_logic d_cosim simulation="ivlng" '
             f'sim_args=["{root}/build/logic/{vvp}"] delay={LOGIC_DELAY}',
             ".model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p)",
             ".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} "
             "t_rise=50p t_fall=50p)",
             "rtie tie 0 1k",
             "ain ["]
    lines += continued(inputs) + ["+ ] ["] + continued(digital_in) + ["+ ] to_logic"]
    lines += ["alogic ["] + continued(digital_in) + ["+ ] ["] + continued(digital_out)
    lines += ["+ ] dll_logic", "aout ["] + continued(driven) + ["+ ] ["] + continued(analog)
    lines += ["+ ] to_analog", "clocked locked 0 5f"]
    lines += [f"ccode{bit} code{bit} 0 1f" for bit in range(CODE_BITS)]
    lines += ["", "* kit-cell driver of the line's pbias boost",
              f"xdboost boosta {KIT_POWER} boost {BUFFER}"]
    return lines
