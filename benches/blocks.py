"""Block decks for the model benches, built from the project's own block benches."""

import re

from benches import fine_noise as fine_noise_post
from benches import measure, whole
from model import noise

ELEMENT = re.compile(r"^\s*([a-z]\S*)", re.IGNORECASE)


def bench_text(name):
    """A block bench with its includes inlined and its title line dropped."""
    lines = (whole.ROOT / "benches" / name).read_text().splitlines()
    return whole.inline_text("\n".join(lines[1:]))


def split_control(text):
    """The circuit of a deck and its control block; a deck without one is refused."""
    start = text.find(".control")
    end = text.find(".endc")
    if start < 0 or end < start:
        raise ValueError("the deck has no .control block")
    return text[:start], text[start + len(".control"):end]


def renamed(text, suffix, nodes):
    """Circuit lines with every instance and the given nodes renamed with a suffix, for a second copy."""
    names = "|".join(re.escape(node) for node in nodes)
    pattern = re.compile(rf"(?<![\w.])({names})(?![\w.])", re.IGNORECASE)
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*") or not ELEMENT.match(line):
            lines.append(line)
            continue
        line = ELEMENT.sub(lambda match: match.group(1) + suffix, line, count=1)
        lines.append(pattern.sub(lambda match: match.group(1) + suffix, line))
    return "\n".join(lines)


def run(name, title, body, control, required):
    """One block deck under signoff's header and cells; the figures it printed, every required one present."""
    printed = whole.run(name, whole.deck(title, {}, body, control, options=whole.BLOCK_OPTIONS))
    return measure.figures(printed, required)


def fine_legs(name="fine_legs"):
    """Both legs' fine buffers, chopped, each as fine_offset loads it: OUT less IN in each state of CH, in volts."""
    circuit, _ = split_control(bench_text("fine_offset.sp"))
    circuit = circuit.replace(".end\n", "\n")
    shared, marker, leg = circuit.partition("* buffer in unity gain")
    if not marker:
        raise ValueError("fine_offset has no buffer section")
    bias = "xbias VDDA 0 IB VDDA VDDA VDDA VDDA VDDA VDDA VDDA vocms bias_gen"
    if bias not in shared:
        raise ValueError("fine_offset's bias line has changed")
    shared = shared.replace(bias, "xbias VDDA 0 IBP IBN VDDA VDDA VDDA VDDA VDDA VDDA vocms bias_gen")
    local = ["IB", "OUT", "plate", "right"]
    body = "\n".join([shared, renamed(marker + leg, "P", local), renamed(marker + leg, "N", local)])

    # CH is high from 0 to 32 us and every 64 us after; each average skips the 2 us after an edge
    windows = {"high": [(66, 96), (130, 160)], "low": [(98, 128), (162, 192)]}
    lines = ["save v(OUTP) v(OUTN) v(IN) v(VOCM)", "tran 10n 192u 0 50n"]
    for leg_name in ("p", "n"):
        lines.append(f"let error{leg_name} = v(OUT{leg_name.upper()}) - v(IN)")
        for state, spans in windows.items():
            for index, (start, stop) in enumerate(spans):
                lines.append(f"meas tran {leg_name}{state}{index} avg error{leg_name} from={start}u to={stop}u")
            lines.append(f"let {leg_name}_{state} = ({leg_name}{state}0 + {leg_name}{state}1) / 2")
            lines.append(f'echo "fine_{leg_name}_{state}_v = $&{leg_name}_{state}"')
    lines += ["meas tran vocm_end find v(VOCM) at=190u", 'echo "fine_vocm_v = $&vocm_end"']
    required = [f"fine_{leg}_{state}_v" for leg in ("p", "n") for state in windows] + ["fine_vocm_v"]
    values = run(name, "both fine buffers, chopped, for the model", body, "\n".join(lines), required)
    if not 1.0 < values["fine_vocm_v"] < 1.8:
        raise RuntimeError(f"{name}: bias_gen did not start, vocm {values['fine_vocm_v']:.3f} V")
    return {leg: (values[f"fine_{leg}_high_v"], values[f"fine_{leg}_low_v"]) for leg in ("p", "n")}


def chopped(high, low):
    """A chopped offset's mean over both states and half their difference."""
    return (high + low) / 2, (high - low) / 2


def coarse_legs(name="coarse_legs"):
    """Both legs' coarse buffers at unity gain on their sampling loads: OUT less IN, in volts."""
    circuit, _ = split_control(bench_text("coarse_offset.sp"))
    circuit = circuit.replace(".end\n", "\n")
    head, marker, leg = circuit.partition("xbuf ")
    if not marker:
        raise ValueError("coarse_offset has no buffer instance")
    # ib1 feeds the positive leg, ib3 the negative one, as in the channel
    if "xl3 VDDA ib3 ibload" not in head:
        raise ValueError("coarse_offset's ib3 load has changed")
    head = head.replace("xl3 VDDA ib3 ibload", "")
    leg = marker + leg
    positive = renamed(leg, "P", ["OUT", "plate", "right"])
    negative = renamed(leg, "N", ["OUT", "plate", "right", "ib1"]).replace("ib1N", "ib3")
    body = "\n".join([head, positive, negative])
    control = "\n".join([
        "op",
        "let offsetp = v(outp) - v(in)",
        "let offsetn = v(outn) - v(in)",
        'echo "coarse_p_v = $&offsetp"',
        'echo "coarse_n_v = $&offsetn"',
        'echo "coarse_vocm_v = $&v(vocm)"',
    ])
    values = run(name, "both coarse buffers for the model", body, control, ["coarse_p_v", "coarse_n_v", "coarse_vocm_v"])
    if not 1.0 < values["coarse_vocm_v"] < 1.8:
        raise RuntimeError(f"{name}: bias_gen did not start, vocm {values['coarse_vocm_v']:.3f} V")
    return values["coarse_p_v"], values["coarse_n_v"]


# int1's and int2's OTAs are two instances of one deck, each measured in turn while the other is held open on
# its own common mode. The kit draws every mismatch of a deck from one seeded sequence, so each arrangement of the
# text gives its OTA another draw: at tt sample 13 of commit bb4474f int1 read -1.804 mV, int2 +1.365 mV, and
# ota_offset's own deck at that seed 0.220 mV
PARKED_OTA = """xpark VDDA 0 ib6 PARKIN PARKIN PARKP PARKN PARKCM PH1 PH1B PH2 PH2B ota_fd
vparkcm PARKCM 0 {vdd / 2}
vparkin PARKIN 0 {vdd / 2 - 0.5}
rparkp PARKP PARKCM 100k
rparkn PARKN PARKCM 100k
rparkc xpark.vcmc PARKCM 1e9"""


def ota_pair(name="ota_pair"):
    """int1's and int2's OTA offsets, INP less INN at balance, in volts."""
    text = bench_text("ota_offset.sp")
    instance = "xota VDDA 0 IB INP INN OUTP OUTN VOCM PH1 PH1B PH2 PH2B ota_fd"
    if instance not in text or "xl6 VDDA ib6 ibload" not in text:
        raise ValueError("ota_offset's OTA or ib6 load has changed")
    text = text.replace("xl6 VDDA ib6 ibload", "")
    circuit, control = split_control(text)
    circuit = circuit.replace(".end\n", "\n")
    offsets = []
    for stage, arranged in (("int1", instance + "\n" + PARKED_OTA), ("int2", PARKED_OTA + "\n" + instance)):
        values = run(f"{name}_{stage}", f"{stage} ota offset for the model", circuit.replace(instance, arranged),
                     control, ["offset_mv"])
        offsets.append(values["offset_mv"] * 1e-3)
    return tuple(offsets)


def comparator():
    """The comparator's trip point, INP less INN, in volts."""
    circuit, control = split_control(bench_text("comparator_offset.sp"))
    values = run("comparator", "comparator trip point for the model", circuit.replace(".end\n", "\n"), control,
                 ["offset_mv", "hysteresis_mv"])
    return values["offset_mv"] * 1e-3


def settle():
    """The settle bench's end residues, signed, as the share of each 1.0 V step still missing."""
    circuit, control = split_control(bench_text("settle.sp"))
    control += "\n".join(["",
                          "let rise_signed = tran1.rise_end - tran2.rise_ref_end",
                          "let fall_signed = tran3.fall_end - fall_ref_end",
                          'echo "rise_residue_v = $&rise_signed"',
                          'echo "fall_residue_v = $&fall_signed"'])
    values = run("settle", "input leg settling for the model", circuit.replace(".end\n", "\n"), control,
                 ["rise_residue_v", "fall_residue_v", "precharge_rise_mv", "precharge_fall_mv", "error_uv"])
    return values


def ota_gain():
    """The integrator OTA's DC gain in dB, from its own bench."""
    circuit, control = split_control(bench_text("ota_gain.sp"))
    values = run("ota_gain", "ota gain for the model", circuit.replace(".end\n", "\n"), control, ["gain_db"])
    return values["gain_db"]


UNIT = re.compile(r"^x(c[1-5])p1\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", re.IGNORECASE | re.MULTILINE)


def unit_shapes():
    """Width and length of one unit of each array, from the integrator netlist."""
    shapes = {array.lower(): (width, length)
              for array, width, length in UNIT.findall((whole.ROOT / "analog/integrator.spice").read_text())}
    missing = [array for array in ("c1", "c2", "c3", "c4", "c5") if array not in shapes]
    if missing:
        raise ValueError(f"no unit of {', '.join(missing)} in the integrator netlist")
    return shapes


def unit_capacitors(name="unit_caps", frequency=1e6):
    """Each array's unit cap_cmim at the corner, in farads, from its AC current at 1 V."""
    shapes = unit_shapes()
    lines, control = [], [f"ac lin 1 {frequency:g} {frequency:g}"]
    for array, (width, length) in shapes.items():
        lines += [f"v{array} n{array} 0 dc 0 ac 1", f"x{array} n{array} 0 cap_cmim w={width} l={length}"]
        control += [f"let i{array} = mag(i(v{array}))", f'echo "{array}_a = $&i{array}"']
    values = run(name, "unit capacitors for the model", "\n".join(lines), "\n".join(control),
                 [f"{array}_a" for array in shapes])
    return {array: noise.capacitance(values[f"{array}_a"], frequency) for array in shapes}


def fine_noise(band_hz):
    """The fine buffer's input density at the chopping frequency (the fine_noise bench's figure, V/rtHz),
    and the rms of its output noise from there to 1 GHz without the source resistor's share, in volts."""
    circuit, _ = split_control(bench_text("fine_noise.sp"))
    control = "\n".join([
        "noise v(OUT) vin lin 1 15.625k 15.625k 1",
        "setplot noise1",
        "set filetype=ascii",
        "write fine_noise.raw",
        # a noise run leaves its integrated plot current
        "noise v(OUT) vin dec 10 15.625k 1g",
        'echo "fine_wide_v = $&onoise_total"',
    ])
    values = run("fine_noise", "fine buffer noise for the model", circuit.replace(".end\n", "\n"), control,
                 ["fine_wide_v"])
    folder = whole.environment()["SIGNOFF_DIR"]
    spot = fine_noise_post.read_raw(f"{folder}/fine_noise.raw")
    devices = fine_noise_post.buffer_devices(whole.environment()["SIGNOFF_NETLIST"])
    if not devices:
        raise ValueError("no transistor of buffer_fine in the simulated netlist")
    faults = fine_noise_post.thermal_faults(spot, devices)
    if faults:
        raise RuntimeError("; ".join(faults))
    share = fine_noise_post.source_share(spot)
    if not share < 1:
        raise RuntimeError(f"the source resistor gives {share:.6g} of the output noise")
    return fine_noise_post.input_noise(spot), values["fine_wide_v"] * (1 - share * share) ** 0.5


def ota_noise(low_hz, band_hz):
    """int1's OTA noise at its own input, which in PH2 C1 carries to the input unreduced as it does the offset
    (estimate): the in-band rms from low_hz to band_hz, flicker included, and the rms of the output noise from
    band_hz to 1 GHz over the in-band noise gain, in volts. Both are referred to a source in series with the
    OTA's input, because referring them through C1/C2 would count the noise gain of about 1.1 as a signal gain of
    0.11."""
    text = bench_text("ota_gain.sp")
    instance = "xota VDDA 0 IB INP INN OUTP OUTN VOCM PH1 PH1B PH2 PH2B ota_fd"
    sources = {"vdacp DACP 0 dc 1.0 ac 0.5": "vdacp DACP 0 dc 1.0", "vdacn DACN 0 dc 0 ac 0.5 180": "vdacn DACN 0 dc 0",
               instance: instance.replace(" INP ", " INPS ") + "\nvnoise INPS INP dc 0 ac 1"}
    for old, new in sources.items():
        if old not in text:
            raise ValueError(f"ota_gain's line {old!r} has changed")
        text = text.replace(old, new)
    circuit, _ = split_control(text)
    control = "\n".join([
        "op",
        "let balance = (v(outp) + v(outn)) / 2 - v(xota.vcmc) - v(vocm) + v(xota.vbn)",
        "let closure = max(abs(@lfbp[i]), max(abs(@lfbn[i]), abs(@lcmfb[i])))",
        'echo "ota_balance_v = $&balance"',
        'echo "ota_closure_a = $&closure"',
        f"noise v(OUTP,OUTN) vnoise dec 20 {low_hz:g} {band_hz:g}",
        'echo "ota_band_in_v = $&inoise_total"',
        'echo "ota_band_out_v = $&onoise_total"',
        f"noise v(OUTP,OUTN) vnoise dec 10 {band_hz:g} 1g",
        'echo "ota_wide_out_v = $&onoise_total"',
    ])
    required = ["ota_balance_v", "ota_closure_a", "ota_band_in_v", "ota_band_out_v", "ota_wide_out_v"]
    values = run("ota_noise", "int1 ota noise for the model", circuit.replace(".end\n", "\n"), control, required)
    if abs(values["ota_balance_v"]) > 2e-3 or values["ota_closure_a"] > 1e-9:
        raise RuntimeError(f"ota_noise: no true operating point (cmfb balance {values['ota_balance_v']:.3g} V, "
                           f"closure {values['ota_closure_a']:.3g} A)")
    gain = values["ota_band_out_v"] / values["ota_band_in_v"]
    return values["ota_band_in_v"], values["ota_wide_out_v"] / gain
