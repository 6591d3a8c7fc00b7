"""Decoder: mode table, netlist and bench figures"""

import math

import pytest

from ditlay import build, checks, design, devices, spice
from ditlay.blocks import decoder
from ditlay.measure import decoder_bench

VDD = 3.3


def dc_text(values=None, open_inputs=(0.0007, 0.0007), open_outputs=None):
    """What a DC run prints for a decoder whose outputs follow the mode table, with changes."""
    lines = []
    for (b1, b0) in decoder.MODES:
        for output, high in decoder.expected(b1, b0).items():
            value = (values or {}).get((output, b1, b0), VDD if high else 0.0)
            lines.append(f"{output.lower()}_{b1}{b0} = {value!r}")
    lines += [f"open_b1 = {open_inputs[0]!r}", f"open_b0 = {open_inputs[1]!r}"]
    for output, high in decoder.expected(0, 0).items():
        value = (open_outputs or {}).get(output, VDD if high else 0.0)
        lines.append(f"{output.lower()}_open = {value!r}")
    return "\n".join(lines) + "\n"


def tran_text(delays=None):
    """What a delay run prints, 0.5 ns for every change unless given."""
    lines = []
    for index, _, output in decoder_bench.changes():
        value = (delays or {}).get((index, output), 0.5)
        lines.append(f"delay_{index}_{output.lower()}_ns = {value!r}")
    return "\n".join(lines) + "\n"


# Mode table


def test_mode_table_follows_the_architecture():
    # RXSE = !B1 & B0, TXSE = B1 & !B0, CALSE = B1 & B0, RXSH = !B0, TXSH = !TXSE, CALSH = !CALSE
    for (b1, b0) in decoder.MODES:
        levels = decoder.expected(b1, b0)
        print(f"B1 B0 = {b1}{b0}: {levels}", flush=True)
        assert levels["RXSE"] == int(not b1 and b0)
        assert levels["TXSE"] == int(b1 and not b0)
        assert levels["CALSE"] == int(b1 and b0)
        assert levels["RXSH"] == int(not b0)
        assert levels["TXSH"] == 1 - levels["TXSE"]
        assert levels["CALSH"] == 1 - levels["CALSE"]


def test_idle_turns_every_shunt_on_and_every_series_arm_off():
    assert decoder.expected(0, 0) == {"RXSE": 0, "TXSE": 0, "CALSE": 0, "RXSH": 1, "TXSH": 1, "CALSH": 1}


def test_delay_run_changes_one_bit_at_a_time_and_covers_both_edges_of_each():
    edges = set()
    for before, after in zip(decoder_bench.SEQUENCE, decoder_bench.SEQUENCE[1:]):
        changed = [index for index in (0, 1) if before[index] != after[index]]
        assert len(changed) == 1
        edges.add((changed[0], after[changed[0]], before[1 - changed[0]]))
    print(f"edges of the delay run (bit, new level, other bit): {sorted(edges)}", flush=True)
    assert len(edges) == 8


def test_pulldown_value_and_current():
    value = devices.rppd_resistance(decoder.PULLDOWN.width, decoder.PULLDOWN.length) * decoder.PULLDOWN.units
    print(f"pull-down {value / 1e3:.1f} kOhm, {VDD / value * 1e6:.1f} uA at {VDD} V", flush=True)
    assert value >= 100e3
    assert VDD / value == pytest.approx(16.2e-6, rel=0.02)


# Bench figures


def test_dc_figures_of_a_correct_decoder():
    figures = decoder_bench.dc_figures(dc_text(values={("RXSE", 0, 1): 3.25, ("TXSH", 1, 0): 0.04}), VDD)
    print(f"figures: {figures}", flush=True)
    assert figures["truth_errors"] == 0
    assert figures["open_input_errors"] == 0
    assert figures["high_drop_V"] == pytest.approx(0.05)
    assert figures["low_level_V"] == pytest.approx(0.04)
    assert figures["open_input_V"] == pytest.approx(0.0007)


@pytest.mark.parametrize("first, second", [(0.03, 0.07), (0.07, 0.03)])
def test_low_level_takes_the_worst_in_either_order(first, second):
    values = {("RXSE", 0, 0): first, ("CALSE", 1, 0): second}
    assert decoder_bench.dc_figures(dc_text(values=values), VDD)["low_level_V"] == pytest.approx(0.07)


@pytest.mark.parametrize("value, errors", [(1.649, 1), (1.651, 0)])
def test_output_just_past_half_vdd_is_a_truth_error(value, errors):
    figures = decoder_bench.dc_figures(dc_text(values={("RXSH", 0, 0): value}), VDD)
    assert figures["truth_errors"] == errors


def test_open_input_that_reads_high_is_an_error():
    figures = decoder_bench.dc_figures(dc_text(open_outputs={"RXSE": VDD}), VDD)
    assert figures["open_input_errors"] == 1


@pytest.mark.parametrize("text", [
    dc_text().replace("rxse_01 = 3.3\n", ""),
    dc_text().replace("rxse_01 = 3.3", "rxse_01 = nan"),
    dc_text().replace("open_b0 = 0.0007", "open_b0 = low"),
    "",
])
def test_dc_figures_refuse_a_missing_or_garbled_run(text):
    with pytest.raises(decoder_bench.DecoderError):
        decoder_bench.dc_figures(text, VDD)


@pytest.mark.parametrize("where", ["first", "last"])
def test_worst_delay_is_taken_first_or_last(where):
    changes = decoder_bench.changes()
    index, _, output = changes[0] if where == "first" else changes[-1]
    figures = decoder_bench.tran_figures(tran_text({(index, output): 2.5}))
    print(f"{len(changes)} changes, slowest {where}: {figures}", flush=True)
    assert figures == {"delay_worst_ns": 2.5, "delays": len(changes)}


@pytest.mark.parametrize("text", [
    tran_text().splitlines()[0] + "\n",
    tran_text().replace("0.5", "-0.5", 1),
    tran_text().replace("0.5", "nan", 1),
    "",
])
def test_delay_figures_refuse_a_missing_negative_or_garbled_delay(text):
    with pytest.raises(decoder_bench.DecoderError):
        decoder_bench.tran_figures(text)


def test_gate_line_of_every_output_follows_the_design_point():
    point = design.read()
    deck = decoder_bench.dc_deck("header.spice", "decoder.spice", VDD)
    resistors = [line.split() for line in deck.splitlines() if line.startswith("rg")]
    print(f"design point: {point.stack} cells of {point.series.rg:g} Ohm; deck: {len(resistors)} gate resistors",
          flush=True)
    assert len(resistors) == len(decoder.OUTPUTS) * point.stack
    assert {float(fields[3]) for fields in resistors} == {point.series.rg}


def test_every_output_changes_somewhere_in_the_delay_run():
    outputs = {output for _, _, output in decoder_bench.changes()}
    assert outputs == set(decoder.OUTPUTS)


# Netlist and runs


def test_netlist_ports_and_prefixed_sizes(tmp_path):
    path = build.write_netlist(decoder.netlist(), tmp_path / "decoder.spice")
    circuits = checks.read_spice(path)
    block = circuits[decoder.NAME]
    print(f"decoder ports {block.ports}, instances {[item.name for item in block.instances]}", flush=True)
    assert tuple(block.ports) == decoder.PORTS
    assert checks.unprefixed_sizes(path) == []
    assert len(block.instances) == len(decoder.STAGES) + len(decoder.INPUTS)


def test_schematic_decodes_every_mode_and_idles_when_open(tmp_path):
    netlist = build.write_netlist(decoder.netlist(), tmp_path / "decoder.spice")
    figures = decoder_bench.measure(spice.corner_header(tmp_path), netlist, VDD, tmp_path / "run")
    print(f"decoder at tt: {figures}", flush=True)
    assert figures["truth_errors"] == 0
    assert figures["open_input_errors"] == 0
    assert figures["delays"] == len(decoder_bench.changes())
    assert 0 < figures["delay_worst_ns"] < 10
    assert math.isfinite(figures["low_level_V"])


def test_layout_labels_every_port(built):
    faults = checks.port_faults(built / "netlist" / "decoder.spice", built / "gds" / "decoder.gds", decoder.NAME)
    print(f"decoder ports: {faults or 'every port labelled'}", flush=True)
    assert faults == []
