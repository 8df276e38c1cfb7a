import numpy as np
import pytest

from ilcm.bench_bias import check_plain_newton, load_device, read_print, spread
from ilcm.spice import SimulationError

NETLIST = """.subckt idac vdd vss iref r0 itune
Nref iref iref vdd vdd pmos_lvt l=40n nfin=90 asej=6.075e-14 $ reference diode
Nsrc0 x0 iref vdd vdd pmos_lvt l=40n nfin=1
.ends idac
.subckt s2d vdd vss iconv tail
Nbias iconv iconv vdd vdd pmos_lvt l=40n nfin=12
Ntail tail iconv mid vdd pmos_lvt l=40n nfin=64
.ends s2d
"""

CLEAN_LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
i(vref) = 3.059370e-05
i(vconv) = 5.650930e-05
Total iterations = 11
"""


# spread over seeds

def test_spread_gives_mean_sigma_and_worst():
    figures = spread([1.0, 2.0, 3.0, 4.0, 10.0])
    assert figures["mean"] == pytest.approx(4.0)
    assert figures["sigma"] == pytest.approx(np.sqrt(12.5))
    assert figures["worst"] == 10.0


@pytest.mark.parametrize("values, worst", [
    ([10.0, 11.0, 12.0, 20.0], 20.0),
    ([20.0, 12.0, 11.0, 10.0], 20.0),
    ([0.0, 10.0, 11.0, 12.0], 0.0),
    ([12.0, 11.0, 10.0, 0.0], 0.0),
])
def test_worst_is_furthest_from_the_mean_on_either_side_in_either_order(values, worst):
    assert spread(values)["worst"] == worst


def test_sigma_is_a_sample_sigma():
    assert spread([1.0, 3.0])["sigma"] == pytest.approx(np.sqrt(2.0))


@pytest.mark.parametrize("values", [[30e-6], [30e-6, float("nan")], []])
def test_spread_refuses_too_few_or_missing_values(values):
    with pytest.raises(SimulationError):
        spread(values)


# reading the log

def test_read_print_takes_the_named_value():
    assert read_print(CLEAN_LOG, "i(vref)") == pytest.approx(30.5937e-6)
    assert read_print(CLEAN_LOG, "i(vconv)") == pytest.approx(56.5093e-6)


@pytest.mark.parametrize("log", ["", "i(vconv) = 5.6e-05\n", "i(vref) = nan\n", "i(vref) = 3.0e-05abc\n"])
def test_read_print_refuses_a_missing_or_garbled_value(log):
    with pytest.raises(SimulationError):
        read_print(log, "i(vref)")


def test_plain_newton_log_gives_its_iterations():
    assert check_plain_newton(CLEAN_LOG) == 11


@pytest.mark.parametrize("note", [
    "Note: Transient op started\nNote: Transient op finished successfully\n",
    "Warning: Dynamic gmin stepping failed\n",
    "Note: Starting source stepping\n",
])
def test_any_stepping_fails_the_operating_point(note):
    with pytest.raises(SimulationError):
        check_plain_newton(note + CLEAN_LOG)


def test_a_log_without_iterations_fails():
    with pytest.raises(SimulationError):
        check_plain_newton("i(vref) = 3.0e-05\n")


# loads copied from the other blocks

def test_load_device_copies_the_diode_onto_the_bench_node():
    line = load_device(NETLIST, "idac", "Nref", "iref_load", "Nload_ref")
    assert line.startswith("Nload_ref iref_load iref_load vdd vdd pmos_lvt l=40n nfin=90 asej=6.075e-14")
    line = load_device(NETLIST, "s2d", "Nbias", "iconv_load", "Nload_conv")
    assert "nfin=12" in line and "nfin=90" not in line


def test_load_device_refuses_a_missing_device_or_one_off_the_rails():
    with pytest.raises(SimulationError):
        load_device(NETLIST, "idac", "Nbias", "iref_load", "Nload_ref")
    with pytest.raises(SimulationError):
        load_device(NETLIST, "s2d", "Ntail", "iconv_load", "Nload_conv")
