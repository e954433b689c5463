from pathlib import Path

import pytest

from olatap import coupling

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "coupling"
EXTRACTED = ROOT / "build" / "extracted" / "olatap_array.spice"


@pytest.mark.parametrize("name", ["clean.spice", "clean_reversed.spice"])
def test_known_couplings_in_both_orders(name):
    pairs = coupling.load(CASES / name)
    assert coupling.between(pairs, "CH0", "BUSP") == pytest.approx(0.25e-15)
    assert coupling.between(pairs, "BUSN", "CH0") == pytest.approx(0.25e-15)
    assert coupling.between(pairs, "INP", "RDB3") == pytest.approx(0.72e-15)
    assert coupling.between(pairs, "INN", "INP") == pytest.approx(1.07e-15)
    assert coupling.between(pairs, "RS", "INP") == 0.0
    assert ("VSS", "VSS") not in pairs
    assert coupling.drives(pairs) == ["CH0", "RDB3", "RS"]
    assert coupling.faults(pairs) == []


def test_unshielded_channel_is_caught():
    found = coupling.faults(coupling.load(CASES / "faulty.spice"))
    assert len(found) == 3
    assert any(line.startswith("RDB3 couples 12.766 fF to INP") for line in found)
    assert any(line.startswith("RD3 couples 0.748 fF to BUSP and 1.011 fF to BUSN") for line in found)
    assert any(line.startswith("CHB7 couples 0.007 fF to BUSP") for line in found)


def test_limits_sit_at_one_femtofarad_and_a_tenth():
    pairs = {("INP", "RD0"): 0.99e-15, ("INN", "RD1"): 1.01e-15, ("INP", "RD2"): 2.0e-15,
             ("BUSP", "RS"): 0.30e-15, ("BUSN", "RS"): 0.41e-15,
             ("BUSP", "RSB"): 0.50e-15, ("BUSN", "RSB"): 0.41e-15,
             ("BUSP", "CH3"): 0.52e-15, ("BUSN", "CH3"): 0.41e-15}
    assert coupling.faults(pairs) == [
        "CH3 couples 0.520 fF to BUSP and 0.410 fF to BUSN",
        "RD1 couples 1.010 fF to INN",
        "RD2 couples 2.000 fF to INP",
        "RS couples 0.300 fF to BUSP and 0.410 fF to BUSN",
    ]


@pytest.mark.parametrize("name", ["garbled.spice", "garbled_value.spice"])
def test_garbled_netlist_fails(name):
    with pytest.raises(coupling.CouplingError):
        coupling.load(CASES / name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(coupling.CouplingError):
        coupling.load(tmp_path / "olatap_array.spice")


def test_netlist_without_drives_fails():
    with pytest.raises(coupling.CouplingError):
        coupling.faults({("INN", "INP"): 1e-15})


def test_values_with_a_scale_suffix():
    assert coupling.value_of("1.07f") == pytest.approx(1.07e-15)
    assert coupling.value_of("2.5e-16") == pytest.approx(2.5e-16)
    assert coupling.value_of("0.3fF") == pytest.approx(0.3e-15)
    with pytest.raises(coupling.CouplingError):
        coupling.value_of("0.3 fF")


# the extraction is built by make before the tests, so a missing file is a failure
def test_extracted_array_shields_inputs_and_balances_buses():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make {EXTRACTED.relative_to(ROOT)}"
    pairs = coupling.load(EXTRACTED)
    assert len(coupling.drives(pairs)) == 34
    assert coupling.faults(pairs) == []
