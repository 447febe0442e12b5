from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "* made by tests/cases/make_cases.py"

LSB = 1.2 / 256  # gain-1 step of a 1.2 V reference
OFFSET = 0.0012
CODES = range(256)


def ramp():
    return [OFFSET + code * LSB for code in CODES]


def from_dnl(widths):
    volts = ramp()
    for code in range(17, 256):
        volts[code] = volts[code - 1] + LSB * (1.0 + widths.get(code, 0.0))
    return volts


def bow(peak):
    volts = ramp()
    for code in range(16, 256):
        volts[code] += peak * LSB * (code - 16) * (255 - code) / 14280.0  # 14280 at codes 135 and 136
    return volts


def displaced(shifts):
    volts = ramp()
    for code, shift in shifts.items():
        volts[code] += shift * LSB
    return volts


def rows(volts, order=CODES):
    return [f"{code} {volts[code]:.12g}" for code in order]


def write(name, lines):
    (HERE / name).write_text("\n".join([HEADER] + lines) + "\n")


def replace(lines, code, text):
    lines = list(lines)
    lines[code] = text
    return lines


# KNOWN BOW
write("bow_plus.txt", rows(bow(0.3)))
write("bow_minus.txt", rows(bow(-0.3)))

floor = bow(0.3)
for code in range(16):
    floor[code] = 0.25
write("floor.txt", rows(floor))

# MONOTONICITY
step_down = displaced({100: -1.5})
write("step_down.txt", rows(step_down))
write("step_down_reversed.txt",
      ["# same points as step_down.txt, highest code first", ""] + rows(step_down, reversed(CODES)))

flat = ramp()
flat[17] = flat[16]
write("flat_17.txt", rows(flat))

# WORST PICKS
write("inl_pick_a.txt", rows(displaced({60: 0.4, 200: -0.3})))
write("inl_pick_b.txt", rows(displaced({60: -0.3, 200: 0.4})))
write("inl_pick_c.txt", rows(displaced({60: -0.4, 200: 0.3})))
write("inl_pick_d.txt", rows(displaced({60: 0.3, 200: -0.4})))

write("dnl_pick_a.txt", rows(from_dnl({60: 0.4, 200: -0.3, 201: -0.1})))
write("dnl_pick_b.txt", rows(from_dnl({60: -0.3, 61: -0.1, 200: 0.4})))
write("dnl_pick_c.txt", rows(from_dnl({60: -0.4, 200: 0.3, 201: 0.1})))
write("dnl_pick_d.txt", rows(from_dnl({60: 0.3, 61: 0.1, 200: -0.4})))

# KNOWN DNL
write("wide_step.txt", rows(displaced({100: 0.5})))
write("wide_step_shifted.txt", rows(displaced({code: 0.5 for code in range(100, 256)})))

# SLOPE RATIO
write("ratio_gain2.txt", rows([2.0 * volts + 0.0045 for volts in bow(0.3)]))
write("ratio_gain2_error.txt", rows([2.0 * 1.005 * volts + 0.0045 for volts in bow(0.3)]))

# GARBLED INPUT
good = rows(ramp())
write("truncated.txt", good[:200])
write("non_numeric.txt", replace(good, 120, "120 0.56.37"))
write("three_fields.txt", replace(good, 120, "120 0.5637 0.0001"))
write("one_field.txt", replace(good, 120, "120"))
write("duplicate.txt", good + ["120 0.5637"])
write("not_a_number.txt", replace(good, 120, "120 nan"))
write("infinite.txt", replace(good, 120, "120 inf"))
write("fractional_code.txt", replace(good, 120, "120.5 0.5637"))
write("code_out_of_range.txt", good + ["256 1.2012"])
write("empty.txt", [])
write("falling.txt", rows(list(reversed(ramp()))))
write("flat.txt", rows([0.6] * 256))

# BUFFER NODES
NODES = ["tail", "fd", "fo", "mg", "x", "ld", "lo", "vbn", "vbnc", "vpc", "pk", "nk", "z"]


def node_rows(changes=None):
    changes = changes or {}
    lines = ["vdd 3.3", "nodes " + " ".join(NODES)]
    for gain in (1, 2):
        for code in CODES:
            volts = [0.3 + 2.3 * index / (len(NODES) - 1) for index in range(len(NODES))]
            for name, value in changes.get((gain, code), {}).items():
                volts[NODES.index(name)] = value
            lines.append(f"{gain} {code} " + " ".join(f"{value:.6g}" for value in volts))
    return lines


write("nodes_clean.txt", node_rows({(1, 0): {"nk": -0.45}, (2, 255): {"pk": 3.75}}))
write("nodes_below_vss.txt", node_rows({(2, 37): {"x": -620.0, "tail": -43.0}}))
write("nodes_above_vdd.txt", node_rows({(1, 200): {"mg": 3.85}}))
write("nodes_garbled.txt", replace(node_rows(), 300, "2 42 0.3 0.49 0.68 abc 1.07 1.26 1.45 1.65 1.84 2.03 2.22 2.42 2.6"))
write("nodes_short_row.txt", replace(node_rows(), 300, "2 42 0.3 0.49"))
write("nodes_missing_code.txt", node_rows()[:-1])
