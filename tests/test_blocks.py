# Model block measurement decks and parameter assembly

import re

import numpy

from sonde_tally import blocks, model


def caps_deck(tmp_path):
    setting = {"header": "header.spice", "netlist": "cells.spice"}
    path, names = blocks.write_caps_deck(setting, tmp_path)
    return path.read_text(), names


def test_caps_deck_has_one_instance_of_each_array(tmp_path):
    print("blocks: the capacitor deck holds one dac_caps and one int2_caps")
    text, names = caps_deck(tmp_path)
    cells = re.findall(r"(?m)^X\S+ .* (\w+)$", text)
    assert sorted(cells) == ["dac_caps", "int2_caps"]
    assert len(names) == 20 and len(set(names)) == 20


def test_caps_deck_drives_one_port_at_a_time(tmp_path):
    print("blocks: each AC run drives one port and reads the other plate on the same instance")
    text, names = caps_deck(tmp_path)
    driven = set()
    lines = text.splitlines()
    runs = [i for i, line in enumerate(lines) if line.startswith("ac ")]
    assert len(runs) == len(names)
    for number, i in enumerate(runs):
        on = re.fullmatch(r"alter @v(\w+?)_(\w+)\[acmag\] = 1", lines[i - 1])
        read = re.fullmatch(r"let current_(\w+) = imag\(i\(v(\w+?)_(\w+)\)\)", lines[i + 1])
        off = re.fullmatch(r"alter @v(\w+?)_(\w+)\[acmag\] = 0", lines[i + 3])
        assert on and read and off
        assert read[1] == names[number]
        assert on[1] == read[2] == off[1] and on[2] == off[2] and on[2] != read[3]
        driven.add(on.groups())
    assert len(driven) == len(names)

    # Check that every source starts with no AC drive
    sources = re.findall(r"(?m)^V\w+ \w+ 0 dc 0 ac (\S+)$", text)
    assert sources and set(sources) == {"0"}


def test_caps_deck_units_share_the_top_plate_port(tmp_path):
    print("blocks: the seven units of a side all carry their current into the same top-plate source")
    text, _ = caps_deck(tmp_path)
    reads = dict(re.findall(r"(?m)^let current_(\w+) = imag\(i\((\w+)\)\)$", text))
    assert {reads[f"unit_p{i}"] for i in range(7)} == {"vdac_stp"}
    assert {reads[f"unit_n{i}"] for i in range(7)} == {"vdac_stn"}
    assert reads["ci_p"] == "vdac_fip" and reads["ci2_n"] == "vint2_fin"


def test_parameters_from_blocks():
    print("blocks: measured blocks, thresholds, full scale and noise make a valid parameter set")
    measured = blocks.Blocks(
        gain={"ota1_gain_db": 65.0, "ota2_gain_db": 64.0}, capacitors={}, a1=0.9996, a2=1.0,
        units=numpy.full(7, 157.26e-15),
        settle={"int1_tau": 25e-9, "int1_slew": 7.6e6, "int2_tau": 72e-9, "int2_slew": 4.0e6, "time": 455e-9})
    thresholds = numpy.array([(2 * j - 6) / 7 for j in range(7)])
    parameters = blocks.parameters(measured, thresholds, 0.798, 0.0, 1)
    model.check_parameters(parameters)
    assert parameters.int1_tau_ns == 25.0 and parameters.int2_slew_v_per_us == 4.0
    assert parameters.int1_time_ns == parameters.int2_time_ns == 455.0
    assert parameters.units_ff[0] == 157.26 and parameters.noise_uvrms == 0.0
