"""Four-port of the switch from its parts"""

import math
from functools import reduce

import numpy
import pytest
from two_port_models import IMPEDANCE, LEAK, OMEGA, OPEN, pad, series

from ditlay import fourport


def arms(rx_on=10.0, tx_on=30.0, cal_on=5.0, shunt_on=2.0, series_off=LEAK):
    """Every arm as (on, off): resistors when on; an off shunt arm is open, an off series arm series_off."""
    result = {"rx_series": (series(1 / rx_on), series_off), "tx_series": (series(1 / tx_on), series_off),
              "cal_series": (series(1 / cal_on), LEAK)}
    for instance in ("rx_shunt", "tx_shunt", "cal_shunt"):
        result[instance] = (series(1 / shunt_on), OPEN)
    return result


# Chain matrices of the textbook, an independent route to S21


def chain_series(impedance):
    return numpy.array([[1, impedance], [0, 1]], dtype=complex)


def chain_shunt(admittance):
    return numpy.array([[1, 0], [admittance, 1]], dtype=complex)


def chain_pad(loss_db):
    gamma = loss_db / 20 * math.log(10)
    return numpy.array([[math.cosh(gamma), IMPEDANCE * math.sinh(gamma)],
                        [math.sinh(gamma) / IMPEDANCE, math.cosh(gamma)]], dtype=complex)


def chain_loss(*stages):
    """Loss in dB of a cascade between two 50 Ohm ports."""
    (a, b), (c, d) = reduce(numpy.matmul, stages)
    return -20 * math.log10(abs(2 / (a + b / IMPEDANCE + c * IMPEDANCE + d)))


# Scattering


@pytest.mark.parametrize("resistance, reflection", [(50.0, 0.0), (150.0, 0.5), (25.0, -1 / 3)])
def test_shunt_resistor_reflects_as_the_textbook(resistance, reflection):
    s = fourport.scattering(numpy.array([[1 / resistance]], dtype=complex))
    print(f"{resistance:g} Ohm to ground: S11 = {s[0, 0]:.6g}, hand {reflection:.6g}", flush=True)
    assert s[0, 0] == pytest.approx(reflection, abs=1e-12)


def test_series_resistor_between_two_ports():
    s = fourport.scattering(fourport.matrix(series(1 / 30.0)))
    assert s[1, 0] == pytest.approx(100 / 130, abs=1e-12)
    assert s[0, 0] == pytest.approx(30 / 130, abs=1e-12)


def test_reciprocal_network_gives_equal_transfers():
    # Series resistor with a shunt on one side only, so the two ends differ
    y = numpy.array([[1 / 30 + 1 / 80, -1 / 30], [-1 / 30, 1 / 30]], dtype=complex)
    s = fourport.scattering(y)
    print(f"S21 {s[1, 0]:.6g}, S12 {s[0, 1]:.6g}, S11 {s[0, 0]:.6g}, S22 {s[1, 1]:.6g}", flush=True)
    assert s[1, 0] == pytest.approx(s[0, 1], abs=1e-12)
    assert abs(s[0, 0] - s[1, 1]) > 0.1


def test_switch_four_port_is_reciprocal():
    y = fourport.admittance(arms(series_off=series(1j * OMEGA * 50e-15)), OPEN, series(1.0), pad(20), "rx")
    s = fourport.scattering(y)
    assert y.shape == (4, 4)
    assert numpy.allclose(s, s.T, atol=1e-12)


# Hand checks of the figures


def test_insertion_loss_of_series_resistors():
    result = fourport.figures(arms(rx_on=10.0, tx_on=30.0), OPEN, series(1.0), pad(20))
    print(f"IL Ant-Rx {result['il_ant_rx_db']:.4f} dB, hand {20 * math.log10(1.1):.4f}; "
          f"IL Tx-Ant {result['il_tx_ant_db']:.4f} dB, hand {20 * math.log10(1.3):.4f}", flush=True)
    assert result["il_ant_rx_db"] == pytest.approx(20 * math.log10(1 + 10 / 100), abs=1e-6)
    assert result["il_tx_ant_db"] == pytest.approx(20 * math.log10(1 + 30 / 100), abs=1e-6)
    assert result["rl_ant_rxmode_db"] == pytest.approx(-20 * math.log10(10 / 110), abs=1e-6)
    assert result["rl_tx_txmode_db"] == pytest.approx(-20 * math.log10(30 / 130), abs=1e-6)


def test_isolation_through_an_off_arm():
    # Rx mode: Tx shunted on, the Tx series arm off, the antenna port loading the middle
    capacitance, shunt_on, rx_on = 50e-15, 3.0, 10.0
    result = fourport.figures(arms(rx_on=rx_on, shunt_on=shunt_on, series_off=series(1j * OMEGA * capacitance)),
                              OPEN, series(1.0), pad(20))
    hand = chain_loss(chain_shunt(1 / shunt_on), chain_series(1 / (1j * OMEGA * capacitance)),
                      chain_shunt(1 / IMPEDANCE), chain_series(rx_on))
    print(f"Tx-Rx isolation in Rx mode {result['iso_tx_rx_rxmode_db']:.3f} dB, hand {hand:.3f} dB", flush=True)
    assert result["iso_tx_rx_rxmode_db"] == pytest.approx(hand, abs=1e-6)


def test_cal_loss_through_block_pad_and_arm():
    result = fourport.figures(arms(cal_on=5.0), OPEN, series(1 / 2.0), pad(19))
    hand = chain_loss(chain_series(2.0), chain_pad(19), chain_series(5.0))
    print(f"Cal loss {result['loss_cal_rx_db']:.4f} dB, hand {hand:.4f} dB", flush=True)
    assert result["loss_cal_rx_db"] == pytest.approx(hand, abs=1e-6)


# Gate lines


@pytest.mark.parametrize("mode, high", [
    ("idle", {"rxsh", "txsh", "calsh"}),
    ("rx", {"rxse", "txsh", "calsh"}),
    ("tx", {"txse", "rxsh", "calsh"}),
    ("cal", {"calse", "txsh"}),
])
def test_gate_lines_of_each_mode(mode, high):
    assert fourport.gate_lines(mode) == high


# Refused parts


def test_unknown_mode_fails():
    with pytest.raises(fourport.FourPortError, match="unknown mode"):
        fourport.admittance(arms(), OPEN, series(1.0), pad(20), "standby")


def test_two_port_without_y21_fails():
    part = {key: value for key, value in series(1.0).items() if key != "y21"}
    with pytest.raises(fourport.FourPortError, match="y21"):
        fourport.figures(arms(), OPEN, part, pad(20))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), complex(0, float("-inf"))])
def test_two_port_with_a_figure_that_is_not_finite_fails(value):
    with pytest.raises(fourport.FourPortError, match="not finite"):
        fourport.matrix({**series(1.0), "y12": value})


def test_missing_arm_fails():
    incomplete = arms()
    del incomplete["cal_shunt"]
    with pytest.raises(fourport.FourPortError, match="cal_shunt"):
        fourport.figures(incomplete, OPEN, series(1.0), pad(20))
