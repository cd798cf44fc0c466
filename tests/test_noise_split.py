import math
from pathlib import Path

import numpy as np
import pytest

from quosam import MeasurementError, integrate_density, read_wrdata
from quosam.noise import assign_groups, device_densities, input_density, split_check
from quosam.spice import read_probes

CASES = Path(__file__).parent / "cases"
BAND = math.sqrt(5e6 - 1e3)
M1 = "xdet.xm1.msky130_fd_pr__nfet_01v8"
PRE = "xpre.xm3.msky130_fd_pr__nfet_01v8"


@pytest.fixture
def plot():
    return read_wrdata(CASES / "noise_devices.txt")


# DEVICES OF A NOISE1 PLOT
def test_device_totals_without_their_sources(plot):
    densities = device_densities(plot)
    assert sorted(densities) == sorted([M1, "xdet.xr1.rbody", "xdet.xr1r.rbody", PRE, "rsrc"])
    assert densities[M1] == "onoise.m.xdet.xm1.msky130_fd_pr__nfet_01v8"
    assert densities["rsrc"] == "onoise_rsrc"


def test_devices_add_up_to_the_spectrum(plot):
    densities = device_densities(plot)
    added = sum(integrate_density(plot["frequency"], plot[name], 1e3, 5e6) ** 2
                for name in densities.values())
    total = integrate_density(plot["frequency"], plot["onoise_spectrum"], 1e3, 5e6) ** 2
    assert added == pytest.approx(total, rel=1e-6)


def test_plot_without_devices_fails():
    plot = {"frequency": [1e3, 1e7], "onoise_spectrum": [1e-9, 1e-9], "inoise_spectrum": [1e-9] * 2}
    with pytest.raises(MeasurementError, match="last argument"):
        device_densities(plot)


def test_misnamed_vector_fails():
    with pytest.raises(MeasurementError, match="not named"):
        device_densities({"frequency": [1.0], "onoisem1": [1e-9]})


# GROUPS
def groups():
    return [("Rg, detector", ["xdet.xr1"]), ("Rg, replica", ["xdet.xr1r"]),
            ("M1, detector", ["xdet.xm1"]), ("preamplifier", ["xpre"])]


def test_groups_by_instance(plot):
    members = assign_groups(list(device_densities(plot)), groups())
    # xdet.xr1 must not take the replica's xdet.xr1r
    assert members["Rg, detector"] == ["xdet.xr1.rbody"]
    assert members["Rg, replica"] == ["xdet.xr1r.rbody"]
    assert members["preamplifier"] == [PRE]
    assert members["other"] == ["rsrc"]


def test_group_powers_known(plot):
    densities = device_densities(plot)
    members = assign_groups(list(densities), groups())
    power = {name: sum(integrate_density(plot["frequency"], plot[densities[path]], 1e3, 5e6) ** 2
                       for path in paths) for name, paths in members.items()}
    assert math.sqrt(power["Rg, detector"]) == pytest.approx(12e-9 * BAND, rel=1e-9)
    assert math.sqrt(power["Rg, replica"]) == pytest.approx(9e-9 * BAND, rel=1e-9)
    assert math.sqrt(power["M1, detector"]) == pytest.approx(5e-9 * BAND, rel=1e-9)
    assert math.sqrt(power["other"]) == pytest.approx(0.9e-9 * BAND, rel=1e-9)


def test_renamed_device_fails(plot):
    renamed = groups() + [("M2, detector", ["xdet.xm2"])]
    with pytest.raises(MeasurementError, match="no device at xdet.xm2"):
        assign_groups(list(device_densities(plot)), renamed)


def test_device_in_two_groups_fails(plot):
    overlapping = groups() + [("detector", ["xdet"])]
    with pytest.raises(MeasurementError, match="in groups"):
        assign_groups(list(device_densities(plot)), overlapping)


def test_empty_group_fails(plot):
    with pytest.raises(MeasurementError, match="no devices"):
        assign_groups(list(device_densities(plot)), [("bias", [])])


# REFERRAL AND SPLIT
def test_input_density_follows_the_gain():
    gain = np.array([4.0, 2.0, 1.0])
    output = np.array([8e-9, 6e-9, 3e-9])
    device = np.array([4e-9, 2e-9, 3e-9])
    referred = input_density(device, output / gain, output)
    assert referred == pytest.approx([1e-9, 1e-9, 3e-9])


def test_input_density_rejects_zero_output():
    with pytest.raises(MeasurementError, match="positive"):
        input_density([1e-9, 1e-9], [1e-9, 1e-9], [1e-9, 0.0])


def test_split_within_one_percent():
    assert split_check({"a": 0.6, "b": 0.395}, 1.0) == pytest.approx(0.995)
    assert split_check({"a": 0.395, "b": 0.6}, 1.0) == pytest.approx(0.995)


def test_split_off_by_two_percent_fails():
    with pytest.raises(MeasurementError, match="0.9800"):
        split_check({"a": 0.6, "b": 0.38}, 1.0)
    with pytest.raises(MeasurementError, match="1.0200"):
        split_check({"a": 0.38, "b": 0.64}, 1.0)
    with pytest.raises(MeasurementError, match="not a number"):
        split_check({"a": "garbled"}, 1.0)


# BAND EDGE
def test_dec_sweep_integrated_to_five_megahertz():
    # dec 40 from 1 kHz to 6 MHz, as the noise decks sweep it; its last point is 5.96 MHz
    freq = 10 ** (3 + np.arange(152) / 40)
    assert freq[-1] > 5e6
    white, corner = 20e-9, 50e3
    density = white * np.sqrt(1 + corner / freq)
    expected = white * math.sqrt(5e6 - 1e3 + corner * math.log(5e6 / 1e3))
    assert integrate_density(freq, density, 1e3, 5e6) == pytest.approx(expected, rel=1e-4)


def test_sweep_stopping_short_of_the_band_fails():
    # dec 40 to 5meg ends at 4.73 MHz, which would count the band 5 % short in power
    freq = 10 ** (3 + np.arange(148) / 40)
    assert freq[-1] < 4.8e6
    with pytest.raises(MeasurementError, match="not covered"):
        integrate_density(freq, np.full(freq.size, 20e-9), 1e3, 5e6)


# PROBES
def test_probes_lists_and_words():
    probes = read_probes(CASES / "probes.inc")
    assert probes["comparator_inputs"] == ("xm_inp", "xm_inn", "xm_refp", "xm_refn")
    assert probes["comparator_stage_p"] == "gain_p"
    assert probes["noise_replica_follower"][0] == "xm6r"


def test_project_probes_name_every_group():
    probes = read_probes(Path(__file__).parent.parent / "benches" / "probes.inc")
    for side in ("detector", "replica"):
        for key in ("rg", "m1", "rs", "rl1", "m3", "m2", "second_stage", "follower"):
            assert probes[f"noise_{side}_{key}"]


def test_probes_garbled(tmp_path):
    path = tmp_path / "probes.inc"
    path.write_text("set inputs = ( xm_inp xm_inn\n")
    with pytest.raises(MeasurementError, match="not a list"):
        read_probes(path)
    path.write_text("let inputs = 1\n")
    with pytest.raises(MeasurementError, match="not a set line"):
        read_probes(path)
    path.write_text("set a = x\nset a = y\n")
    with pytest.raises(MeasurementError, match="twice"):
        read_probes(path)
    with pytest.raises(MeasurementError, match="no such file"):
        read_probes(tmp_path / "absent.inc")
