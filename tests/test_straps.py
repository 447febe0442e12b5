import pytest

from coqladder.straps import StrapError, insert, leg_paths, read_network, resistance, worst_path

BITS = 8


def chain_network(vref_segment=0.5, vss_segment=0.25, link=1.0, extra=None):
    """Straps from each rail along the legs from 7 down to 0, then the terminating leg."""
    lines = ["* strap network for a test"]
    previous = "VREF"
    for k in reversed(range(BITS)):
        lines.append(f"Rvref{k} {previous} VREF_{k} {vref_segment}")
        previous = f"VREF_{k}"
    previous = "VSS"
    for k in reversed(range(BITS)):
        lines.append(f"Rvss{k} {previous} VSS_{k} {vss_segment}")
        previous = f"VSS_{k}"
    lines.append(f"Rvsst {previous} VSS_T {vss_segment}")
    for k in range(BITS):
        lines.append(f"Rlink{k} L{k}_SW L{k} {(extra or {}).get(k, link)}")
    lines.append(f"Rlinkt LT_SW LT {link}")
    return "\n".join(lines) + "\n"


def write(tmp_path, text, name="straps.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def core_netlist(swap=False, drop=None):
    lines = [".subckt r2r_core VREF OUT REF_ON0 REF_ON1 REF_ON2 REF_ON3 REF_ON4 REF_ON5 REF_ON6 REF_ON7",
             "+ GND_ON0 GND_ON1 GND_ON2 GND_ON3 GND_ON4 GND_ON5 GND_ON6 GND_ON7 VDRV VSS"]
    for k in range(BITS):
        ref = ["VREF", f"L{k}"][::-1 if swap else 1]
        if drop != f"REF_ON{k}":
            lines.append(f"X{2 * k} {ref[0]} REF_ON{k} {ref[1]} VSS sg13_hv_nmos w=2.8u l=0.6u")
        if drop != f"GND_ON{k}":
            lines.append(f"X{2 * k + 1} L{k} GND_ON{k} VSS VSS sg13_hv_nmos w=1.2u l=0.6u")
        top = "OUT" if k == BITS - 1 else f"N{k}"
        lines.append(f"X{100 + k} L{k} M{k} VSS rppd w=2e-6 l=200e-6 b=0")
        lines.append(f"X{110 + k} M{k} {top} VSS rppd w=2e-6 l=200e-6 b=0")
        if k:
            lines.append(f"X{120 + k} {top} N{k - 1} VSS rppd w=2e-6 l=200e-6 b=0")
    lines += ["X130 LT MT VSS rppd w=2e-6 l=200e-6 b=0", "X131 MT N0 VSS rppd w=2e-6 l=200e-6 b=0",
              "X99 LT VDRV VSS VSS sg13_hv_nmos w=1.2u l=0.6u", "C1 L7 VSS 1.5f", ".ends"]
    return "* extracted\n" + "\n".join(lines) + "\n"


# NETWORK

def test_chain_resistances(tmp_path):
    network = read_network(write(tmp_path, chain_network()))
    assert resistance(network, "VREF", "VREF_7") == pytest.approx(0.5)
    assert resistance(network, "VREF", "VREF_0") == pytest.approx(4.0)
    assert resistance(network, "VSS", "VSS_T") == pytest.approx(2.25)


def test_parallel_straps_halve(tmp_path):
    text = chain_network() + "Rvrefb VREF VREF_7 0.5\n"
    network = read_network(write(tmp_path, text))
    assert resistance(network, "VREF", "VREF_7") == pytest.approx(0.25)


def test_leg_paths(tmp_path):
    paths = leg_paths(read_network(write(tmp_path, chain_network())))
    assert paths["leg 0 reference side"] == pytest.approx(5.0)
    assert paths["leg 7 reference side"] == pytest.approx(1.5)
    assert paths["leg 0 ground side"] == pytest.approx(3.0)
    assert paths["terminating leg"] == pytest.approx(3.25)


@pytest.mark.parametrize("leg", [0, 7])
def test_worst_path_in_either_place(tmp_path, leg):
    network = read_network(write(tmp_path, chain_network(vref_segment=0.01, vss_segment=0.01,
                                                         extra={leg: 9.0})))
    name, ohms = worst_path(network)
    assert name == f"leg {leg} reference side"
    assert ohms == pytest.approx(9.0 + 0.01 * (BITS - leg))


BAD_NETWORKS = [
    ("Rvref7 VREF VREF_7\n", "expected"),
    ("Rvref7 VREF VREF_7 abc\n", "not a resistance"),
    ("Rvref7 VREF VREF_7 -1\n", "must be positive"),
    ("Cvref7 VREF VREF_7 1\n", "expected"),
]


@pytest.mark.parametrize("line, message", BAD_NETWORKS)
def test_garbled_network_fails(tmp_path, line, message):
    with pytest.raises(StrapError, match=message):
        read_network(write(tmp_path, chain_network() + line))


def test_network_missing_a_tap_fails(tmp_path):
    text = "".join(line + "\n" for line in chain_network().splitlines() if "VREF_3" not in line)
    with pytest.raises(StrapError, match="VREF_3"):
        read_network(write(tmp_path, text))


def test_missing_and_empty_report(tmp_path):
    with pytest.raises(StrapError, match="cannot read"):
        read_network(tmp_path / "absent.spice")
    with pytest.raises(StrapError, match="no strap resistor"):
        read_network(write(tmp_path, "* nothing\n"))


# INSERTION

@pytest.mark.parametrize("swap", [False, True])
def test_switches_move_onto_their_taps(tmp_path, swap):
    network = read_network(write(tmp_path, chain_network()))
    lines = insert(core_netlist(swap=swap), network).splitlines()
    ref7 = next(line.split() for line in lines if line.startswith("X14 "))
    gnd7 = next(line.split() for line in lines if line.startswith("X15 "))
    term = next(line.split() for line in lines if line.startswith("X99 "))
    assert sorted([ref7[1], ref7[3]]) == ["L7_SW", "VREF_7"]
    assert gnd7[1:5] == ["L7_SW", "GND_ON7", "VSS_7", "VSS"]
    assert term[1:5] == ["LT_SW", "VDRV", "VSS_T", "VSS"]
    unit = next(line.split() for line in lines if line.startswith("X107 "))
    assert unit[1:3] == ["L7", "M7"]
    assert "Rstrap_Rvref0 VREF_1 VREF_0 0.5" in lines
    assert lines[-1] == ".ends"


def test_port_line_continuation_is_kept(tmp_path):
    network = read_network(write(tmp_path, chain_network()))
    header = next(line for line in insert(core_netlist(), network).splitlines() if line.startswith(".subckt"))
    assert header.split()[-1] == "VSS"


def test_switch_missing_for_a_tap_fails(tmp_path):
    network = read_network(write(tmp_path, chain_network()))
    with pytest.raises(StrapError, match="VSS_3"):
        insert(core_netlist(drop="GND_ON3"), network)


def test_netlist_without_the_core_fails(tmp_path):
    network = read_network(write(tmp_path, chain_network()))
    with pytest.raises(StrapError, match="no subcircuit r2r_core"):
        insert(core_netlist().replace("r2r_core", "other_cell"), network)
    with pytest.raises(StrapError, match="no .ends"):
        insert(core_netlist().replace(".ends", ""), network)


def test_name_clash_fails(tmp_path):
    network = read_network(write(tmp_path, chain_network()))
    with pytest.raises(StrapError, match="already has nets named L7_SW"):
        insert(core_netlist().replace("C1 L7 VSS", "C1 L7_SW VSS"), network)


def test_tap_apart_from_its_rail_fails(tmp_path):
    text = chain_network().replace("Rvref0 VREF_1 VREF_0 0.5", "Rvref0 FLOATING VREF_0 0.5")
    with pytest.raises(StrapError, match="VREF and VREF_0 are not joined"):
        leg_paths(read_network(write(tmp_path, text)))


def test_inner_nets_in_lower_case(tmp_path):
    network = read_network(write(tmp_path, chain_network()))
    netlist = core_netlist().replace(" L7 ", " l7 ").replace(" LT ", " lt ")
    lines = insert(netlist, network).splitlines()
    ref7 = next(line.split() for line in lines if line.startswith("X14 "))
    term = next(line.split() for line in lines if line.startswith("X99 "))
    assert ref7[1:4] == ["VREF_7", "REF_ON7", "L7_SW"]
    assert term[1] == "LT_SW"


# NODE TRACKS

M7_TRACK = "RM7_STUB_9 M7 M7_L7 1.3\nRM7_TRACK_17 M7 M7_TRACK_17 1.5\nRM7_STUB_17 M7_TRACK_17 M7_OUT 1.3\n"


def test_unit_ends_move_onto_their_stubs(tmp_path):
    network = read_network(write(tmp_path, chain_network() + M7_TRACK))
    lines = insert(core_netlist().replace(" M7 ", " m7 "), network).splitlines()
    unit_a = next(line.split() for line in lines if line.startswith("X107 "))
    unit_b = next(line.split() for line in lines if line.startswith("X117 "))
    assert unit_a[1:4] == ["L7", "M7_L7", "VSS"]
    assert unit_b[1:4] == ["M7_OUT", "OUT", "VSS"]
    assert "Rstrap_RM7_TRACK_17 M7 M7_TRACK_17 1.5" in lines


def test_loose_end_of_the_network_fails(tmp_path):
    network = read_network(write(tmp_path, chain_network() + M7_TRACK.replace("M7_OUT", "M7_N9")))
    with pytest.raises(StrapError, match="M7_N9 reach no device"):
        insert(core_netlist(), network)


def test_unit_bypassing_its_stub_fails(tmp_path):
    network = read_network(write(tmp_path, chain_network() + M7_TRACK))
    netlist = core_netlist().replace(".ends", "X140 M7 N3 VSS rppd w=2e-6 l=200e-6 b=0\n.ends")
    with pytest.raises(StrapError, match="X140 of r2r_core meets net M7 without its stub"):
        insert(netlist, network)


def test_unit_bypassing_its_stub_beside_a_tracked_net_fails(tmp_path):
    # M7 has a stub only towards OUT, and OUT's own ends all go onto stubs, so unit A's end
    # on M7 meets the track without one
    tracks = "RM7_STUB_17 M7 M7_OUT 1.3\nROUT_STUB_13 OUT OUT_N6 1.0\nROUT_TRACK_17 OUT OUT_M7 0.7\n"
    network = read_network(write(tmp_path, chain_network() + tracks))
    with pytest.raises(StrapError, match="X107 of r2r_core meets net M7 without its stub"):
        insert(core_netlist(), network)
