import importlib.util
import pathlib

import pytest

SPEC = importlib.util.spec_from_file_location(
    "device_voltages", pathlib.Path(__file__).parent.parent / "scripts" / "device_voltages.py")
device_voltages = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(device_voltages)

NETLIST = """
.subckt inner a b vss
XM1 a b mid vss sg13_lv_nmos w=1u l=1u
XM2 mid b a mid sg13_hv_pmos w=1u l=0.4u ; well on mid
.ends
.subckt outer x y vss
Xi x y vss inner
XN0 y y vss vss sg13_hv_nmos w=1u
+ l=1u
XR y vss vss rhigh w=0.5u l=10u
.ends
.subckt isolated p q vss
XD1 vss vss q vss sg13_hv_nmos w=1u l=1u
Xiso vss p vss isolbox w=5u l=5u
.ends
.subckt tub v q vss
XD1 v v q pw sg13_hv_nmos w=2u l=0.45u
XRw pw vss vss rhigh w=0.5u l=2u
XM2 q v vss vss sg13_lv_nmos w=1u l=1u
.ends
"""


def flat(cell, ports):
    cells = device_voltages.subcircuits(NETLIST)
    return device_voltages.flatten(cells, cell, "xtop", ports, [])


def test_nets_map_through_ports_and_keep_inner_names():
    devices = {device["name"]: device for device in flat("outer", ["in", "out", "0"])}
    assert set(devices) == {"xtop.xi.xm1", "xtop.xi.xm2", "xtop.xn0"}
    assert devices["xtop.xi.xm1"]["nodes"] == ["in", "out", "xtop.xi.mid", "0"]
    assert devices["xtop.xn0"]["nodes"] == ["out", "out", "0", "0"]


def test_nmos_on_an_isolbox_well_is_isolated():
    devices = {device["name"]: device for device in flat("isolated", ["vrect", "n1", "0"])}
    assert devices["xtop.xd1"]["isolated"]
    assert devices["xtop.xiso"]["nodes"] == ["0", "vrect", "0"]


def test_nmos_on_a_p_well_net_of_its_own_is_isolated():
    devices = {device["name"]: device for device in flat("tub", ["vldo", "ac", "0"])}
    assert devices["xtop.xd1"]["isolated"]
    assert devices["xtop.xd1"]["nodes"][3] == "xtop.pw"
    assert not devices["xtop.xm2"]["isolated"]


def test_tub_junction_is_not_a_substrate_diffusion():
    devices = flat("tub", ["vldo", "ac", "0"])
    rows = {}
    for index, device in enumerate(devices):
        if device["name"] == "xtop.xd1":
            rows[index] = [1.0, 0.0, 1.0, 0.0, -0.9, -0.1]
        else:
            rows[index] = [0.5, 0.5, 0.5, -0.2, 0.0, 0.0]
    figures = device_voltages.worst(devices, {"deck": rows})
    assert figures["well_min_v"][0] == -0.2
    assert abs(figures["isolated_junction_forward_v"][0] - 0.8) < 1e-12


def test_substrate_diffusion_sets_the_lowest_well_voltage():
    devices = flat("outer", ["in", "out", "0"]) + flat("isolated", ["vrect", "n1", "0"])
    rows = {}
    for index, device in enumerate(devices):
        if device["model"] == "isolbox":
            rows[index] = [-2.5, 2.5]
        elif device["name"] == "xtop.xd1":
            rows[index] = [3.0, 0.0, 3.0, 0.0, -0.9, 0.0]
        elif device["name"] == "xtop.xi.xm1":
            rows[index] = [1.3, 0.2, 1.1, -0.05, 0.0, 0.0]
        else:
            rows[index] = [0.5, 0.5, 0.5, 0.0, 0.0, 0.1]
    figures = device_voltages.worst(devices, {"deck": rows})
    assert figures["well_min_v"][0] == -0.05
    assert figures["isolated_junction_forward_v"][0] == 0.9
    assert figures["isolated_well_forward_v"][0] == -2.5
    assert figures["lv_gs_max_v"][0] == 1.3
    assert figures["hv_gs_max_v"][0] == 3.0
    assert figures["hv_short_max_v"][0] == 0.5


def test_lengths_read_with_and_without_a_suffix():
    assert device_voltages.netlist_value("0.45u") == 0.45e-6
    assert device_voltages.netlist_value("4.5e-07") == 4.5e-07


def test_running_deck_is_checked_at_its_notch():
    body = ".param pin_dbm=10 rail0=2.6 t_notch=1.5u\n.tran 5n 3.5u 0 65p\n"
    assert device_voltages.running_time("device_carrier", body) == 1.5e-6
    assert device_voltages.running_time("device_pdcarrier", body) is None
    text = device_voltages.control(flat("tub", ["vldo", "ac", "0"]), ".tran 5n 3.5u 0 65p", [("whole", None, None)], 1.5e-6)
    assert "meas tran vldo_running find v(vldo) at=1.5e-06" in text
    with pytest.raises(SystemExit, match="t_notch"):
        device_voltages.running_time("device_carrier", ".param pin_dbm=10 rail0=2.6\n")


def test_running_check_passes_only_a_regulating_macro():
    device_voltages.check_running("deck", "running 1.098 1.097\n")
    for output in ("running 0.98 0.97\n", "running 1.1 0.02\n", "running 1.1\n", "running 1.1 nan_text\n", ""):
        with pytest.raises(SystemExit):
            device_voltages.check_running("deck", output)


def test_carrier_deck_splits_at_power_down_release():
    body = ".param pin_dbm=10 rail0=2.2 t_release=2u t_notch=13u\n.tran 5n 15u 0 100p uic\n"
    assert device_voltages.windows("device_carrier", body) == [("power-down", None, 2e-6), ("running", 2e-6, None)]
    assert device_voltages.windows("device_release", body) == [("whole", None, None)]
    with pytest.raises(SystemExit, match="t_release"):
        device_voltages.windows("device_carrier", ".param pin_dbm=10 t_notch=13u\n")


def test_each_state_is_measured_inside_its_window_only():
    devices = flat("tub", ["vldo", "ac", "0"])
    text = device_voltages.control(devices, ".tran 5n 15u 0 100p uic", [("power-down", None, 2e-6), ("running", 2e-6, None)])
    assert "let inside = (time lt 2e-06)" in text
    assert "let inside = (time ge 2e-06)" in text
    assert 'echo "mos 0 1 $&gs' in text
    assert "vecmin(v(ac) + 1e3*(1 - inside))" in text
    assert "vecmax(abs(v(vldo) - v(ac))*inside)" in text


def test_worst_state_wins_in_either_order():
    devices = flat("tub", ["vldo", "ac", "0"])
    low = {index: [0.4, 0.4, 0.4, -0.1, 0.0, 0.0] for index in range(len(devices))}
    high = {index: [1.4, 0.4, 0.4, -0.25, 0.0, 0.0] for index in range(len(devices))}
    for order in ((("deck (power-down)", low), ("deck (running)", high)),
                  (("deck (running)", high), ("deck (power-down)", low))):
        figures = device_voltages.worst(devices, dict(order))
        assert figures["lv_gs_max_v"] == (1.4, "xtop.xm2 in deck (running)")
        assert figures["well_min_v"][0] == -0.25
