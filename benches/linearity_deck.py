# ==============================================================================
# linearity_deck.py: writes benches/linearity.sp
# ==============================================================================
"""Writes the linearity deck: 3 operating points of one circuit, one mismatch draw.

Run `python3 benches/linearity_deck.py` after any change here; the deck is committed.
"""
import os

SEGMENTS = 15
UNITS = range(1, SEGMENTS + 1)

# driver's static levels on the switch gates; the driver's low level may change
GATE_LOW = "0"
GATE_HIGH = "{vdd}"

# CPU seconds of this ngspice run ($$ is ngspice's own process id; ngspice's rusage
# prints wall time only, so the kernel's count is read)
CPU_LINE = ("shell python3 -c \"import os; f = open('/proc/$$/stat').read().rsplit(')', 1)[1].split(); "
            "print(chr(10) + 'cpu_s', '=', round((int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'), 2))\"")


# ---- probes inside dac_array ----
# The schematic keeps hierarchical names: node xarr.xl1.mid, device xarr.xl1.xm2. The
# extracted array is flat, its names joined by "_" (xarr.xl1_mid, xarr.xm3_xu16_xm2); an
# extraction that renumbers devices keeps the net names only. ARRAY_NAMES picks the form
# ("layout" while signoff/dac.toml simulates the drawn array, "schematic" for runs with
# --schematic), and these two functions are the one place that spells the names.
ARRAY_NAMES = "layout"


def array_path(unit, name):
    joint = "." if ARRAY_NAMES == "schematic" else "_"
    return f"xarr.{unit.replace('.', joint)}{joint}{name}"


def array_net(unit, net):
    """Voltage of a net inside one unit of the array; unit is xl3 or xm3.xu16."""
    return f"v({array_path(unit, net)})"


def array_vdss(unit, device):
    """PSP saturation voltage of a unit's device: xm1 source, xm2 cascode."""
    return f"@n.{array_path(unit, device)}.nsg13_lv_nmos[vdss]"


def switch_vdss(switch):
    """PSP saturation voltage of a switch's outp device (on at full scale)."""
    return f"@n.{switch}.xmp.nsg13_lv_nmos[vdss]"


def probed_units():
    """(unit, tail) pairs: every LSB unit, the first and last unit of every segment."""
    pairs = [(f"xl{k}", f"tl{k}") for k in UNITS]
    for k in UNITS:
        pairs += [(f"xm{k}.xu1", f"tm{k}"), (f"xm{k}.xu16", f"tm{k}")]
    return pairs


def switches():
    """(switch instance, tail) pairs."""
    return [(f"xsl{k}", f"tl{k}") for k in UNITS] + [(f"xsm{k}", f"tm{k}") for k in UNITS]


# ---- deck sections ----
def header():
    rule = "* " + "=" * 78
    return [
        "linearity bench: static linearity and full scale, 3 states of one circuit",
        rule,
        "* linearity.sp: static linearity and full scale of the DAC",
        rule,
        "* Written by benches/linearity_deck.py; edit that file and run it again, not this deck.",
        "* DNL and INL are computed from the printed currents by analysis/post_linearity.py.",
        "",
    ]


def circuit(outputs=None):
    """The linearity circuit; outputs replaces the two loads (with their 0 V sources and
    capacitors) by other lines, as the model's block run does."""
    tails = " ".join(f"tl{k}" for k in UNITS) + " " + " ".join(f"tm{k}" for k in UNITS)
    lines = [
        "* driver's static gate levels",
        f".param gate_low={GATE_LOW} gate_high={GATE_HIGH}",
        "vgatelow gatelow 0 {gate_low}",
        "vgatehigh gatehigh 0 {gate_high}",
        "",
        "vdd avdd 0 {vdd}",
        "* reference: 0.4 V through 1 kohm with 20 pF (DR-2)",
        "vrefs vrs 0 0.4",
        "rref vrs vref 1k",
        "cref vref 0 20p",
        "* rppd return through a 0 V source: i(vrtn) = Irppd",
        "vrtn rtn 0 0",
        "xvi vref x x rtn vcas vcs avdd 0 dac_vi",
        "xbias vcas vcs avdd 0 dac_bias",
        f"xarr {tails} vcas vcs 0 dac_array",
    ]
    lines += [f"xsl{k} tl{k} gpl{k} gnl{k} outp outn 0 dac_switch n=1" for k in UNITS]
    lines += [f"xsm{k} tm{k} gpm{k} gnm{k} outp outn 0 dac_switch n=16" for k in UNITS]
    lines += outputs or [
        "* loads; 0 V sources at their tops: i(vtp) = current of outp",
        "xld outp outn topp topn 0 dac_load",
        "vtp avdd topp 0",
        "vtn avdd topn 0",
        "cop outp 0 0.5p",
        "con outn 0 0.5p",
    ]
    lines += [
        "* temperature in C as a node",
        "btk tk 0 v=temper",
        "* state number: 0 all off, 1 all on. `alter` sets it with an `op` after each, so there is",
        "* no re-parse and every state shares one mismatch draw (DR-3).",
        "vsel sel 0 0",
        "* switch gates at the driver's levels: gp high and gn low while the pairs are on",
    ]
    on = "u(v(sel) - 0.5)"
    for side in ("l", "m"):
        for k in UNITS:
            lines.append(f"bgp{side}{k} gp{side}{k} 0 v = v(gatelow) + (v(gatehigh) - v(gatelow))*{on}")
            lines.append(f"bgn{side}{k} gn{side}{k} 0 v = v(gatehigh) - (v(gatehigh) - v(gatelow))*{on}")
    return lines + [""]


def state_off():
    # The bias loop's nodes start near their typical values: from zero, gmin stepping hung on
    # one tt sample with the default solver and failed on one ff_hot sample with KLU.
    return [
        "* start of the first operating point: typical bias levels (a guide only)",
        ".nodeset v(x)=0.4 v(vcas)=0.55 v(vcs)=0.37 v(xvi.gp)=0.67 v(xvi.s4)=0.78 "
        "v(xvi.s8)=0.78 v(xvi.vbc)=0.2",
        ".control",
        "set num_threads=1",
        "* state 0: all off",
        "op",
        "set p0 = $curplot",
        "let vh = v(avdd)",
        "let t = v(tk)",
        "echo \"vdd_v = $&vh\"",
        "echo \"temp_c = $&t\"",
    ]


def state_full_scale():
    lines = ["* full scale: all 30 on", "alter vsel dc = 1"]
    lines += [
        "op",
        "let ifs = i(vtp)",
        "let irppd = i(vrtn)",
        "let fs_ma = ifs*1e3",
        "let irppd_ua = irppd*1e6",
        "let fs_error_pct = 100*(ifs/(16*irppd) - 1)",
        "echo \"fs_ma = $&fs_ma\"",
        "echo \"irppd_ua = $&irppd_ua\"",
        "echo \"fs_error_pct = $&fs_error_pct\"",
    ]
    return lines


def keep_least(name, expression):
    """nutmeg has no two-argument min: (a + b - |a - b|)/2."""
    return [f"let x = {expression}", f"let {name} = ({name} + x - abs({name} - x))/2"]


def keep_greatest(name, expression):
    return [f"let x = {expression}", f"let {name} = ({name} + x + abs({name} - x))/2"]


def saturation_margins():
    """Worst Vds - vdss of source, cascode and on-switch over the probed devices."""
    lines = [
        "* saturation margins at full scale: worst Vds - vdss over the probed devices",
        "let cs_least = 10",
        "let cas_least = 10",
        "let sw_least = 10",
        "let cs_vdss = 0",
        "let cas_vdss = 0",
        "let sw_vdss = 0",
    ]
    for unit, tail in probed_units():
        mid = array_net(unit, "mid")
        lines += keep_least("cs_least", f"{mid} - {array_vdss(unit, 'xm1')}")
        lines += keep_least("cas_least", f"v({tail}) - {mid} - {array_vdss(unit, 'xm2')}")
        lines += keep_greatest("cs_vdss", array_vdss(unit, "xm1"))
        lines += keep_greatest("cas_vdss", array_vdss(unit, "xm2"))
    for switch, tail in switches():
        lines += keep_least("sw_least", f"v(outp) - v({tail}) - {switch_vdss(switch)}")
        lines += keep_greatest("sw_vdss", switch_vdss(switch))
    lines += [
        "let cs_vds_margin_mv = 1e3*cs_least",
        "let cas_vds_margin_mv = 1e3*cas_least",
        "let sw_vds_margin_mv = 1e3*sw_least",
        "let vdsat_cs_mv = 1e3*cs_vdss",
        "let vdsat_cas_mv = 1e3*cas_vdss",
        "let vdsat_sw_mv = 1e3*sw_vdss",
        "let tail_v = v(tl1)",
        "let outp_low_v = v(outp)",
        "let vcs_v = v(vcs)",
        "let vcas_v = v(vcas)",
    ]
    for name in ("cs_vds_margin_mv", "cas_vds_margin_mv", "sw_vds_margin_mv", "vdsat_cs_mv",
                 "vdsat_cas_mv", "vdsat_sw_mv", "tail_v", "outp_low_v", "vcs_v", "vcas_v"):
        lines.append(f"echo \"{name} = $&{name}\"")
    return lines


def state_off_again():
    """DR-3: the all-off state repeated; outn current and Irppd against state 0, ppm."""
    return [
        "* all off again (DR-3): change of the outn current and of Irppd against state 0, ppm",
        "alter vsel dc = 0",
        "op",
        "let r1 = abs(i(vtn)/{$p0}.vtn#branch - 1)",
        "let r2 = abs(i(vrtn)/{$p0}.vrtn#branch - 1)",
        "let dr3_repeat_ppm = 1e6*(r1 + r2 + abs(r1 - r2))/2",
        "echo \"dr3_repeat_ppm = $&dr3_repeat_ppm\"",
    ]


def switch_current(switch):
    """Drain current of a switch's outp device (on at full scale), uA."""
    return f"@n.{switch}.xmp.nsg13_lv_nmos[ids]*1e6"


def unit_currents():
    """Each LSB unit's and each segment's current, read at full scale as its on switch's drain
    current. Reading each one alone instead (30 more operating points, each through gmin
    stepping at the cold corners) gave DNL and INL within 0.00015 LSB on ss_cold sample 1,
    tt sample 12 and ff_cold sample 5: every current 140 to 150 ppm lower at the full-scale
    output level (ss_cold sample 1), a common factor."""
    lines = ["* unit and segment currents at full scale, uA", f"let il = vector({SEGMENTS})",
             f"let ism = vector({SEGMENTS})"]
    for vector, name, kind in (("il", "i_lsb", "l"), ("ism", "i_seg", "m")):
        for k in UNITS:
            lines += [f"let x = {switch_current(f'xs{kind}{k}')}", f"let {vector}[{k - 1}] = x",
                      f"echo \"{name}{k} = $&x\""]
    lines += [
        "let lsb_spread_pct = 100*(vecmax(il) - vecmin(il))/mean(il)",
        "echo \"lsb_spread_pct = $&lsb_spread_pct\"",
    ]
    return lines


def deck():
    lines = header() + circuit() + state_off() + state_full_scale() + unit_currents()
    lines += saturation_margins() + state_off_again()
    lines += ["* CPU seconds of this run", CPU_LINE, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "linearity.sp")
    with open(path, "w") as handle:
        handle.write(deck())


if __name__ == "__main__":
    main()
