"""Tap headroom deck writer"""

import sys
from pathlib import Path

from leodub.rate import UNIT

DECK = Path(__file__).with_name("tap_headroom.sp")
UNIT_PS = UNIT * 1e12
EDGE_PS = 25
START_PS = 1500
SWING = 0.3

# every tap at the clamp, which is held in code units: pre 8, main 15, post1 15, post2 8, post3 10 make
# 32 + 150 + 90 + 48 + 40 = 360 units of 1/15 of the first design's milliampere (26.4 mA at the present currents)
CODES = [8, 15, 15, 8, 10]

# codes for the sg13_lv check and the trained intrinsic Vbc: every tap at 0, then the trained codes (sign, code)
ZERO_CODES = [(0, 0)] * 5
OPERATING_CODES = [(1, 2), (0, 15), (0, 13), (1, 9), (1, 2)]
QUADS = [f"q{tap}{half}" for tap in range(5) for half in "abcd"]
SHORT_STOP_PS = 3500

# serial data after the static worst pattern, runs of eight around an isolated 1 and an isolated 0
STREAM = [0] * 8 + [1] + [0] * 8 + [1] * 8 + [0] + [1] * 8 + [0, 1, 0, 0, 1, 1, 0, 1]
ISOLATED_ONE = 8
ISOLATED_ZERO = 25


def tap_bits(tap):
    """Bits of tap k, which carries the stream k UI after the pre tap; the static pattern fills the lead-in."""
    return [1] * tap + STREAM[:len(STREAM) - tap]


def picoseconds(value):
    """A time in ps as a SPICE value, with no trailing zeros."""
    return f"{value:.10g}p"


def pwl(bits, high, low):
    """PWL body from a bit list, one bit a UI from START_PS after a lead-in at 1, with linear edges."""
    points = [f"0 {{{high}}}"]
    level = 1
    for index, bit in enumerate(bits):
        if bit != level:
            moment = START_PS + index * UNIT_PS
            points += [f"{picoseconds(moment)} {{{high if level else low}}}",
                       f"{picoseconds(moment + EDGE_PS)} {{{high if bit else low}}}"]
            level = bit
    return "PWL(" + " ".join(points) + ")"


def data_sources():
    lines = []
    for tap in range(5):
        bits = tap_bits(tap)
        lines += [f"V{tap}p src{tap}p 0 DC {{vcc}} " + pwl(bits, "vcc", f"vcc-{SWING}"),
                  f"V{tap}n src{tap}n 0 DC {{vcc-{SWING}}} " + pwl(bits, f"vcc-{SWING}", "vcc"),
                  f"R{tap}p src{tap}p q{tap + 1}p 50", f"R{tap}n src{tap}n q{tap + 1}n 50"]
    return lines


def code_sources():
    lines = []
    for tap, code in enumerate(CODES):
        lines += [f"Vc{tap}{bit} code{tap}_{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(4)]
        lines.append(f"Vs{tap} sign{tap} 0 0")
    return lines


def extremes():
    lines = []
    for tap in range(5):
        lines += [
            f"let quad_vbc_max = mx(quad_vbc_max, vecmax((mx(v(xffe.pre{tap}p), v(xffe.pre{tap}n))-pad_low)*win+below))",
            f"let quad_vce_max = mx(quad_vce_max, vecmax((pad_high-mn(v(xffe.tp{tap}), v(xffe.tm{tap})))*win+below))",
            f"let pre_vbc_max = mx(pre_vbc_max, vecmax((mx(v(xffe.xpre{tap}.base_p)-v(xffe.pre{tap}n), "
            f"v(xffe.xpre{tap}.base_n)-v(xffe.pre{tap}p)))*win+below))",
            f"let pre_vce_min = mn(pre_vce_min, vecmin((mn(v(xffe.pre{tap}n), v(xffe.pre{tap}p))-v(xffe.xpre{tap}.emit))*win+above))",
            f"let pre_tail_vds_min = mn(pre_tail_vds_min, vecmin(v(xffe.xpre{tap}.emit)*win+above))",
            f"let dac_vds_min = mn(dac_vds_min, vecmin(v(xffe.xdac{tap}.sum)*win+above))"]
    return lines


def low_voltage_nodes():
    """Nodes that any sg13_lv terminal in the FFE reaches, besides the supplies and code inputs."""
    nodes = []
    for tap in range(5):
        nodes += [f"xffe.tp{tap}", f"xffe.tm{tap}", f"xffe.xdac{tap}.sum", f"xffe.xpre{tap}.emit"]
        nodes += [f"xffe.xdac{tap}.gate{bit}" for bit in range(4)]
    return nodes


def low_voltage_run(label, settings):
    """Transient at other codes, then the widest spread of the sg13_lv nodes against ground."""
    lines = [f"echo tap_headroom: sg13_lv voltages with {label}"]
    for tap, (sign, code) in enumerate(settings):
        lines += [f"alter @vc{tap}{bit}[dc] = {'$vdd_level' if code >> bit & 1 else 0}" for bit in range(4)]
        lines.append(f"alter @vs{tap}[dc] = {'$vdd_level' if sign else 0}")
    lines += [f"tran 1p {SHORT_STOP_PS}p",
              "let win = time gt 0.3n",
              "let lv_high = vecmax(v(vdd))",
              "let lv_low = 0",
              f"let emitter_{label}_v = 0"]
    for node in low_voltage_nodes():
        lines += [f"let lv_high = mx(lv_high, vecmax(v({node})*win))",
                  f"let lv_low = mn(lv_low, vecmin(v({node})*win))"]
    for tap in range(5):
        lines.append(f"let emitter_{label}_v = mx(emitter_{label}_v, vecmax(mx(v(xffe.tp{tap}), v(xffe.tm{tap}))*win))")
    lines += [f"let lv_{label}_v = lv_high-lv_low", f"print emitter_{label}_v", f"print lv_{label}_v",
              f"set lv_{label} = $&lv_{label}_v"]
    return lines


def data_level(tap, bit):
    """alter lines that put tap's data source pair at one bit, at the levels held in data_high and data_low."""
    high, low = ("data_high", "data_low") if bit else ("data_low", "data_high")
    return [f"alter @v{tap}p[dc] = ${high}", f"alter @v{tap}n[dc] = ${low}"]


def intrinsic_case(label, pattern):
    """An operating point and the intrinsic Vbc and collector current of every quad device, echoed for the post."""
    lines = ["op"]
    for quad in QUADS:
        device = f"@q.xffe.xout.x{quad}.qnpn13g2v"
        lines += [f"let vbci = {device}[vbc]", f"let collector = {device}[ic]",
                  f"echo vbci {label} {pattern} {quad} $&vbci $&collector"]
    return lines


def intrinsic():
    """The clamp's worst static pattern, then the trained codes with every tap's current on padn and on padp.

    A conducting device's junction is most forward where its own pad is lowest, which is where every
    other tap pulls the same pad. Each operating point takes the sources' DC values, so the data
    sources are altered at DC and the transients that follow still run their PWL.
    """
    lines = ["echo tap_headroom: intrinsic Vbc of the quads at the clamp and at the trained codes",
             "let high = v(vcc)[0]",
             f"let low = high-{SWING}",
             "set data_high = $&high",
             "set data_low = $&low",
             *[line for tap in range(5) for line in data_level(tap, 1)],
             *intrinsic_case("clamp", 0)]
    for tap, (sign, code) in enumerate(OPERATING_CODES):
        lines += [f"alter @vc{tap}{bit}[dc] = {'$vdd_level' if code >> bit & 1 else 0}" for bit in range(4)]
        lines.append(f"alter @vs{tap}[dc] = {'$vdd_level' if sign else 0}")

    # a tap's current goes to padn at data 1 with sign 0 and at data 0 with sign 1
    for pattern, pad in enumerate(("padn", "padp")):
        lines.append(f"echo tap_headroom: trained codes, every tap's current on {pad}")
        for tap, (sign, _) in enumerate(OPERATING_CODES):
            lines += data_level(tap, 1 - sign if pattern == 0 else sign)
        lines += intrinsic_case("trained", pattern)
    return lines + [line for tap in range(5) for line in data_level(tap, 1)]


def settling():
    """Main predriver's isolated bits against the runs before them; the main tap is one UI after pre."""
    one = (START_PS + (ISOLATED_ONE + 1) * UNIT_PS) * 1e-12
    zero = (START_PS + (ISOLATED_ZERO + 1) * UNIT_PS) * 1e-12
    window = (UNIT_PS + 60) * 1e-12
    return [
        "let main_in = v(xffe.pre1p)-v(xffe.pre1n)",
        f"meas tran run_low find main_in at={one - 5e-12:.4g}",
        f"meas tran one_peak max main_in from={one:.4g} to={one + window:.4g}",
        f"meas tran run_high find main_in at={zero - 5e-12:.4g}",
        f"meas tran zero_peak min main_in from={zero:.4g} to={zero + window:.4g}",
        "let settle_one = 100*(one_peak-run_low)/(run_high-run_low)",
        "let settle_zero = 100*(run_high-zero_peak)/(run_high-run_low)",
        "let pre_settle_pct = mn(settle_one, settle_zero)",
        "let pre_swing_v = (run_high-run_low)/2"]


def deck():
    stop_ps = START_PS + (len(STREAM) + 2) * UNIT_PS
    lines = ["* Tap headroom at the clamp",
             f"* written by benches/{Path(__file__).name} from its bit lists; edit that and run it again",
             "",
             ".include $ROOT/spice/ffe.spice",
             "",
             "* supplies and bias",
             "Vvcc vcc 0 {vcc}",
             "Vvdd vdd 0 {vdd}",
             "Iref 0 iref 100u",
             "Xbias iref vbn vcc vdd 0 bias",
             "",
             "* probe a unit tail at vbn",
             "Vprobe probe 0 0.4",
             "Xunit probe vbn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1",
             "",
             "* drive each tap one UI after the last through 50 ohm, at collector levels",
             *data_sources(),
             "",
             "* hold the codes at the clamp, every sign positive",
             *code_sources(),
             "",
             "* load the FFE with the far-end termination",
             "xffe q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n "
             + " ".join(f"code{tap}_0 code{tap}_1 code{tap}_2 code{tap}_3 sign{tap}" for tap in range(5))
             + " padp padn vcc vdd 0 vbn ffe",
             "Rload padp padn 100",
             "",
             ".option method=gear",
             "",
             ".control",
             "set num_threads=1",
             "define mx(x, y) (x+y+abs(x-y))/2",
             "define mn(x, y) (x+y-abs(x-y))/2",
             "",
             "* run the static worst pattern, then the stream",
             "echo tap_headroom: transient with every tap at the clamp",
             f"tran 1p {picoseconds(stop_ps)}",
             "let win = time gt 0.3n",
             "let below = -10*(1-win)",
             "let above = 10*(1-win)",
             "let pad_low = mn(v(padp), v(padn))",
             "let pad_high = mx(v(padp), v(padn))",
             "",
             "* find quad, predriver and DAC extremes",
             "let quad_vbc_max = -10",
             "let quad_vce_max = -10",
             "let pre_vbc_max = -10",
             "let pre_vce_min = 10",
             "let pre_tail_vds_min = 10",
             "let dac_vds_min = 10",
             *extremes(),
             "",
             "* settle the main predriver into the main quad",
             *settling(),
             "",
             "* read static levels and currents",
             "let pre_high = mx(v(xffe.pre1p), v(xffe.pre1n))",
             "meas tran pre_high_static find pre_high at=1.4n",
             "meas tran vcc_static find v(vcc) at=1.4n",
             "meas tran icc find i(vvcc) at=1.4n",
             "meas tran idd find i(vvdd) at=1.4n",
             "meas tran iunit find i(vprobe) at=1.4n",
             "let pre_high_below_vcc_v = vcc_static-pre_high_static",
             "let vcc_ma = -1000*icc",
             "let vdd_ma = -1000*idd",
             "let bias_unit_ua = -1e6*iunit",
             *[f"print {name}" for name in ("quad_vbc_max", "quad_vce_max", "pre_vbc_max", "pre_vce_min",
                                             "pre_tail_vds_min", "dac_vds_min", "pre_settle_pct", "settle_one",
                                             "settle_zero", "pre_swing_v", "pre_high_below_vcc_v", "vcc_ma",
                                             "vdd_ma", "bias_unit_ua")],
             "",
             "* bound sg13_lv voltages by node spread, bulks at the rails",
             "let supply = v(vdd)[0]",
             "set vdd_level = $&supply",
             "",
             "* read the intrinsic junctions at DC before the power-up ramp is set",
             *intrinsic(),
             "",
             "* Reach these operating points by ramping the supplies, as at power-up, so that an emitter",
             "* without a bleed keeps the charge that the ramp leaves on it.",
             "optran 0 0 0 100p 20n 0",
             *low_voltage_run("zero", ZERO_CODES),
             *low_voltage_run("operating", OPERATING_CODES),
             "let lv_max_v = mx($lv_zero, $lv_operating)",
             "print lv_max_v",
             "rusage time",
             ".endc",
             "",
             ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    text = deck()
    if "--check" in sys.argv:
        if not DECK.is_file() or DECK.read_text() != text:
            print(f"{DECK} differs from what {Path(__file__).name} writes")
            sys.exit(1)
        print(f"{DECK.name} is up to date")
    else:
        DECK.write_text(text)
        print(f"wrote {DECK}")
